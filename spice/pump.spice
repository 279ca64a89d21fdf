.subckt pump up upb dn dnb en vctl ipump vdd vss

* enable
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; enable inverter, static
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; enable inverter, static

* supply switches, one per mirror leg so their drops match
xmh0 h0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58   ; l=0.5 for low leakage at 125 c
xmh1 h1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58   ; copy of mh0
xmh2 h2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; quarter of mh0 for a quarter current, same drop
xmf1 f1 en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; l=0.5 for low leakage at 125 c
xmf0 f0 en vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; quarter of mf1, same drop

* bias from the converter's pump branch
xmp0 ipump ipump h0 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; lvt diode keeps ipump high for the converter
xmtp vbp enb ipump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; gate line pass, no dc current
xmtn vbp en ipump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; gate line pass, no dc current
xmoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; pfet gates to vdd when disabled
xmp2 nleg vbp h2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; dn mirror leg at a quarter of i_pump to save power
xmp2c vbn vbn nleg vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; lowers mp2's vsd toward mp0's, centers the mismatch
xmn0 vbn vbn f0 vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; quarter of mn1, long channel for matching
xmoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; nfet gates to vss when disabled

* up source and steering
xmp1 nup vbp h1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 1:1 with mp0, long channel
xmsu vctl upb nup vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; small drop at the window top
xmsud dum up nup vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; copy of msu

* dn sink and steering
xmn1 ndn vbn f1 vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 4:1 on mn0 gives i_pump, long channel
xmsd vctl dn ndn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; small drop at the window bottom
xmsdd dum dnb ndn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; copy of msd

* replica amplifier, nfet input half for the window top
xma1 an vctl atn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; lvt reaches low vctl, l=2 against dibl offset
xma2 dum dum atn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; follower input, copy of ma1
xma3 an an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; load mirror, saturated at the window top
xma4 dum an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; copy of ma3
xma5 atn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; tail, half of i_pump

* replica amplifier, pfet input half for the window bottom
xma6 ap vctl atp atp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; lvt in its own well covers the window bottom
xma7 dum dum atp atp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; follower input, copy of ma6
xma8 ap ap vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; load mirror, saturated at the window bottom
xma9 dum ap vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; copy of ma8
xma10 atp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; tail, half of i_pump

* dummy node hold
xcdum dum vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; holds dum through switching

* wire estimates
cenb enb vss 2f
cvbp vbp vss 2f
cvbn vbn vss 2f
cnleg nleg vss 2f
ch0 h0 vss 2f
ch1 h1 vss 2f
ch2 h2 vss 2f
cf0 f0 vss 2f
cf1 f1 vss 2f
cnup nup vss 2f
cndn ndn vss 2f
cdum dum vss 2f
can an vss 2f
catn atn vss 2f
cap ap vss 2f
catp atp vss 2f
.ends pump
