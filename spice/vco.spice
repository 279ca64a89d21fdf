* drawn oscillator block: converter, ring supply mirror and ring

* one band unit: a pump cell and a ring cell sharing the vctl gate
.subckt vco_unit vctl on ipump dmir vss
xmnp ipump vctl sp sp sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58          ; lvt in weak inversion keeps v(rs) up at code 0, body at source in its own p-well
xmnr dmir vctl sr sr sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 m=10 mult=10 ad=4.64 as=4.64 pd=32.58 ps=32.58     ; ten pump nfets, same current density
xrp0 sp p1 vss sky130_fd_pr__res_high_po w=0.69 l=24.4                                                  ; 12 kohm segment
xrp1 p1 p2 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp2 p2 p3 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp3 p3 p4 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp4 p4 p5 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp5 p5 p6 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp6 p6 p7 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp7 p7 p8 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp8 p8 p9 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp9 p9 bp vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrr sr br vss sky130_fd_pr__res_high_po w=0.69 l=24.4                                                   ; one segment under the ten-times nfet
xmsp bp on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   ; about 0.3 % of the cell resistance
xmsr br on vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58             ; ten pump switches' width, so b holds
.ends

* band units, n = 4 + band
.subckt vco_conv vctl ipump dmir en on0 on1 on2 vdd vss
xu0 vctl en ipump dmir vss vco_unit
xu1 vctl en ipump dmir vss vco_unit
xu2 vctl en ipump dmir vss vco_unit
xu3 vctl en ipump dmir vss vco_unit
xu4 vctl on0 ipump dmir vss vco_unit
xu5 vctl on1 ipump dmir vss vco_unit
xu6 vctl on1 ipump dmir vss vco_unit
xu7 vctl on2 ipump dmir vss vco_unit
xu8 vctl on2 ipump dmir vss vco_unit
xu9 vctl on2 ipump dmir vss vco_unit
xu10 vctl on2 ipump dmir vss vco_unit
.ends

* and of en with a band bit
.subckt vco_and a en y vdd vss
xmna yb a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     ; static logic
xmnb n1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpa yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb yb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmni y yb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpi y yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends

* band enables and the ring supply mirror, 1:5
.subckt vco_bias dmir vring en band0 band1 band2 on0 on1 on2 vdd vss
xand0 band0 en on0 vdd vss vco_and
xand1 band1 en on1 vdd vss vco_and
xand2 band2 en on2 vdd vss vco_and
xmd dmir dmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 m=4 mult=4 ad=14.5 as=14.5 pd=100.58 ps=100.58    ; lvt for 0.7 v at 0.65 ma at ss_hot, l=1 keeps b near 50 as vring moves; w=50 fingers as drawn
xmo vring dmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 m=20 mult=20 ad=14.5 as=14.5 pd=100.58 ps=100.58   ; five diodes
xmoff dmir en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26           ; holds the mirror off when en is low
.ends

* one ring stage: two main inverters and a cross-coupled pair
* fingers as drawn, so the extraction takes the same model bins
.subckt vco_stage inp inn outp outn vring vss
xmn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58        ; lvt for 1.2 ghz at ss_hot
xmp1 outn inp vring vring sky130_fd_pr__pfet_01v8 w=16 l=0.3 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58     ; 2 l_min for flicker
xmn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 outp inn vring vring sky130_fd_pr__pfet_01v8 w=16 l=0.3 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; latch at half the main drive so the stage can flip it
xmp3 outn outp vring vring sky130_fd_pr__pfet_01v8 w=16 l=0.3 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp4 outp outn vring vring sky130_fd_pr__pfet_01v8 w=16 l=0.3 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

* two stages, crossed once around the loop
.subckt vco_ring vring outp outn vss
xa outn outp ap an vring vss vco_stage
xb ap an outp outn vring vss vco_stage
.ends

.subckt vco vctl band0 band1 band2 en ipump outp outn vdd vss
xconv vctl ipump dmir en on0 on1 on2 vdd vss vco_conv
xbias dmir vring en band0 band1 band2 on0 on1 on2 vdd vss vco_bias
xring vring outp outn vss vco_ring
.ends
