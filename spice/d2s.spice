* differential to single-ended clock, ring level in, vdd level out

.subckt d2s inp inn en out vdd vss

* level shifter
xmn1 a inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; lvt, the ring swings to vring only
xmn2 b inn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; weak, the input pair must overpower it
xmp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park: en low holds a low, so b sits at vdd and the latch draws leakage alone
xmn8 a enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42           ; least width, outweighs mp1 off
xmn9 b vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42          ; twin's load, never on
xmn10 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp10 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* restoring inverters
xmn3 ia a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 ia a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4 ib b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 ib b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair centres the crossing of ia and ib
xmn5 ia ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp5 ia ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6 ib ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp6 ib ia vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output driver
xmn7 out ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; 25 ff of load
xmp7 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
ca a vss 2f
cb b vss 2f
cia ia vss 2f
cib ib vss 2f
cenb enb vss 2f
.ends
