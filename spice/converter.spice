* source-degenerated v-i converter, pump and ring branches

* one band unit: a pump cell and a ring cell sharing the vctl gate
.subckt converter_unit vctl on ipump dmir vss units=1
xmnp ipump vctl sp sp sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m={units} ; lvt in weak inversion keeps v(rs) up at code 0, body at source in its own p-well
xmnr dmir vctl sr sr sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 m={10*units} ad=4.64 as=4.64 pd=32.58 ps=32.58 ; ten pump nfets, same current density
xrp0 sp p1 vss sky130_fd_pr__res_high_po w=0.69 l=24.4 m={units}                                    ; 12 kohm segment
xrp1 p1 p2 vss sky130_fd_pr__res_high_po w=0.69 l=24.4 m={units}
xrp2 p2 p3 vss sky130_fd_pr__res_high_po w=0.69 l=24.4 m={units}
xrp3 p3 p4 vss sky130_fd_pr__res_high_po w=0.69 l=24.4 m={units}
xrp4 p4 p5 vss sky130_fd_pr__res_high_po w=0.69 l=24.4 m={units}
xrp5 p5 p6 vss sky130_fd_pr__res_high_po w=0.69 l=24.4 m={units}
xrp6 p6 p7 vss sky130_fd_pr__res_high_po w=0.69 l=24.4 m={units}
xrp7 p7 p8 vss sky130_fd_pr__res_high_po w=0.69 l=24.4 m={units}
xrp8 p8 p9 vss sky130_fd_pr__res_high_po w=0.69 l=24.4 m={units}
xrp9 p9 bp vss sky130_fd_pr__res_high_po w=0.69 l=24.4 m={units}
xrr sr br vss sky130_fd_pr__res_high_po w=0.69 l=24.4 m={units}                                     ; one segment under the ten-times nfet
xmsp bp on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units}     ; about 0.3 % of the cell resistance
xmsr br on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={10*units} ad=0.29 as=0.29 pd=2.58 ps=2.58  ; ten pump switches, so b holds

* wire estimates
csp sp vss 2f m={units}
csr sr vss 2f m={units}
cbp bp vss 2f m={units}
cbr br vss 2f m={units}
cp1 p1 vss 2f m={units}
cp2 p2 vss 2f m={units}
cp3 p3 vss 2f m={units}
cp4 p4 vss 2f m={units}
cp5 p5 vss 2f m={units}
cp6 p6 vss 2f m={units}
cp7 p7 vss 2f m={units}
cp8 p8 vss 2f m={units}
cp9 p9 vss 2f m={units}
.ends

* and of en with a band bit
.subckt converter_and a en y vdd vss
xmna yb a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     ; static logic
xmnb n1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpa yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb yb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmni y yb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpi y yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* wire estimates
cyb yb vss 2f
cn1 n1 vss 2f
.ends

.subckt converter vctl band0 band1 band2 en vring ipump vdd vss

* unit enables
xand0 band0 en on0 vdd vss converter_and
xand1 band1 en on1 vdd vss converter_and
xand2 band2 en on2 vdd vss converter_and

* band units, n = 4 + band
xbase vctl en ipump dmir vss converter_unit units=4
xband0 vctl on0 ipump dmir vss converter_unit units=1
xband1 vctl on1 ipump dmir vss converter_unit units=2
xband2 vctl on2 ipump dmir vss converter_unit units=4

* ring supply mirror, 1:5
xmd dmir dmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58      ; lvt for 0.7 v at 0.65 ma at ss_hot, l=1 keeps b near 50 as vring moves
xmo vring dmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=100 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; five diodes
xmoff dmir en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26           ; holds the mirror off when en is low

* wire estimates
con0 on0 vss 2f
con1 on1 vss 2f
con2 on2 vss 2f
cdmir dmir vss 2f
.ends
