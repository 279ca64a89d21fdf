* two-stage differential current-controlled ring

* one stage: two main inverters and a cross-coupled pair
.subckt ring_stage inp inn outp outn vring vss
xmn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; lvt for 1.2 ghz at ss_hot
xmp1 outn inp vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; 2 l_min for flicker
xmn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; lvt for 1.2 ghz at ss_hot
xmp2 outp inn vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; 2 l_min for flicker
xmn3 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; latch at half the main drive so the stage can flip it
xmp3 outn outp vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 outp outn vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt ring vring outp outn vss

* stages, crossed once around the loop
xa outn outp ap an vring vss ring_stage
xb ap an outp outn vring vss ring_stage

* wire estimates
cap ap vss 5f
can an vss 5f
coutp outp vss 5f
coutn outn vss 5f
.ends
