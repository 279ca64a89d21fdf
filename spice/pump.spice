.subckt pump up upb dn dnb en vctl ipump vdd vss

* enable
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; enable inverter, static
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; enable inverter, static

* output leg switches, the leg current parks on dum while en is low so no bias node moves at enable
xmeu nup enb nupi vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; like msu, a larger switch adds to each pulse's charge error
xmku dum en nupi vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; copy of meu, holds nupi where it runs
xmed ndn en ndni vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; smallest tried, a larger switch adds to each pulse's charge error
xmkd dum enb ndni vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; copy of med, holds ndni where it runs

* bias from the converter's pump branch, always on
xmp0 ipump ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=36 mult=36 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; lvt diode keeps ipump high for the converter; 36 to the legs' 32 sets the loop bandwidth on 2.5 MHz
xmp2 nleg ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; dn mirror leg at a quarter of i_pump to save power
xmp2c vbn vbn nleg vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; lowers mp2's vsd toward mp0's, short and wide so mp2 stays saturated at ss, -40 c, 80 ua
xmn0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; quarter of mn1, long channel for matching

* up source and steering
xmp1 nupi ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 32 of mp0's 36, long channel
xmsu vctl upb nup vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; small drop at the window top
xmsud dum up nup vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; copy of msu

* dummy gates, so that up, upb, dn and dnb each see one steering pfet and one steering nfet
xmgu dum up dum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; copy of msd on up
xmgub dum upb dum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; copy of msd on upb
xmgd dum dn dum vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; copy of msu on dn
xmgdb dum dnb dum vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; copy of msu on dnb

* dn sink and steering
xmn1 ndni vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 4:1 on mn0 gives i_pump, long channel
xmsd vctl dn ndn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; small drop at the window bottom
xmsdd dum dnb ndn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; copy of msd

* replica amplifier, nfet input half for the window top
xma1 an vctl atn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; lvt reaches low vctl, l=2 against dibl offset
xma2 dum dum atn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; follower input, copy of ma1
xma3 an an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; load mirror, saturated at the window top
xma4 dum an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; copy of ma3
xma5 atn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; tail, half of i_pump

* replica amplifier, pfet input half for the window bottom
xma6 ap vctl atp atp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; lvt in its own well covers the window bottom
xma7 dum dum atp atp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; follower input, copy of ma6
xma8 ap ap vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; load mirror, saturated at the window bottom
xma9 dum ap vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; copy of ma8
xma10 atp ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; tail, half of i_pump

* dummy node hold
xcdum dum vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; holds dum through switching

* wire estimates
cenb enb vss 2f
cvbn vbn vss 2f
cnleg nleg vss 2f
cnupi nupi vss 2f
cndni ndni vss 2f
cnup nup vss 2f
cndn ndn vss 2f
cdum dum vss 2f
can an vss 2f
catn atn vss 2f
cap ap vss 2f
catp atp vss 2f
.ends pump
