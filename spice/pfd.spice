* tspc phase-frequency detector with delayed reset
.subckt pfd ref fb rst up upb dn dnb late vdd vss

* up flop, arm node
xup_arm_p1 up_s1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; arm pull-up, cut by reset
xup_arm_p2 up_s2 rst up_s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; arm pull-up, cut by rst
xup_arm_p3 up_arm ref up_s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; clock device next to arm keeps stack charge off it
xup_arm_n1 up_arm reset vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; clears arm inside the reset loop, wide for a short loop
xup_arm_n2 up_arm rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; holds arm low under rst, not timed
* up flop, evaluate node
xup_pre_p1 up_pre up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; restores pre inside the reset loop
xup_pre_n1 up_pre ref up_s3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; clock device next to pre, no charge sharing while armed
xup_pre_n2 up_s3 up_arm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; evaluate stack, sets clock-to-output delay
xup_pre_n3 up_pre up_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak keeper holds pre low while the other input is awaited
* up output chain
xup_buf_n up_buf up_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; small, keeps pre light
xup_buf_p up_buf up_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; small, keeps pre light
xup_lag_n up_lag up_buf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup_lag_p up_lag up_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_int_n up_int up_lag vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; drives both output branches and the late gate
xup_int_p up_int up_lag vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; drives both output branches and the late gate
* up complementary outputs
xup_inv_n up_inv up_int vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; sized against the pass gate so up and dn steer for equal times
xup_inv_p up_inv up_int vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08   ; sized against the pass gate so up and dn steer for equal times
xup_pass_n up_pass vdd up_int vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; always-on pass gate matches the inverter delay
xup_pass_p up_pass vss up_int vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; always-on pass gate matches the inverter delay
* nor pair, each output rises only after the other has fallen, so the pump's pfet pair makes before it breaks
xup_out_n1 up up_inv vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; fast fall steers the pump
xup_out_n2 up upb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xup_out_p1 up_s5 up_inv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; slow rise, same gate area as the nand
xup_out_p2 up upb up_s5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_outb_n1 upb up_pass vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; fast fall steers the pump
xup_outb_n2 upb up vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xup_outb_p1 up_s6 up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; slow rise, same gate area as the nand
xup_outb_p2 upb up up_s6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* up late delay
* timed by a short pfet into a pfet gate cap because that current moves least over corners
xup_slow_p up_slow up_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; short wide pfet charges the delay node, the flattest current over corners
xup_slow_n up_slow up_pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; empties the delay node at the end of the pulse
xup_slow_c vdd up_slow vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; pfet gate cap stays inverted over the swing, sets the 1 ns
xup_late_n1 up_late_n up_int up_s4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; strong pull-down puts the threshold near vt
xup_late_n2 up_s4 up_slow vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; strong pull-down puts the threshold near vt
xup_late_p1 up_late_n up_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; releases late promptly at the end of the pulse
xup_late_p2 up_late_n up_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak pull-up puts the threshold near vt

* dn flop, arm node
xdn_arm_p1 dn_s1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; arm pull-up, cut by reset
xdn_arm_p2 dn_s2 rst dn_s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; arm pull-up, cut by rst
xdn_arm_p3 dn_arm fb dn_s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; clock device next to arm keeps stack charge off it
xdn_arm_n1 dn_arm reset vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; clears arm inside the reset loop, wide for a short loop
xdn_arm_n2 dn_arm rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; holds arm low under rst, not timed
* dn flop, evaluate node
xdn_pre_p1 dn_pre dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; restores pre inside the reset loop
xdn_pre_n1 dn_pre fb dn_s3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; clock device next to pre, no charge sharing while armed
xdn_pre_n2 dn_s3 dn_arm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; evaluate stack, sets clock-to-output delay
xdn_pre_n3 dn_pre dn_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak keeper holds pre low while the other input is awaited
* dn output chain
xdn_buf_n dn_buf dn_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; small, keeps pre light
xdn_buf_p dn_buf dn_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; small, keeps pre light
xdn_lag_n dn_lag dn_buf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn_lag_p dn_lag dn_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_int_n dn_int dn_lag vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; drives both output branches and the late gate
xdn_int_p dn_int dn_lag vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; drives both output branches and the late gate
* dn complementary outputs
xdn_inv_n dn_inv dn_int vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; sized against the pass gate so up and dn steer for equal times
xdn_inv_p dn_inv dn_int vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08   ; sized against the pass gate so up and dn steer for equal times
xdn_pass_n dn_pass vdd dn_int vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; always-on pass gate matches the inverter delay
xdn_pass_p dn_pass vss dn_int vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; always-on pass gate matches the inverter delay
* nand pair, each output falls only after the other has risen, so the pump's nfet pair makes before it breaks
xdn_out_p1 dn dn_inv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; fast rise steers the pump
xdn_out_p2 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_out_n1 dn_s5 dn_inv vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; slow fall, same gate area as the nor
xdn_out_n2 dn dnb dn_s5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn_outb_p1 dnb dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; fast rise steers the pump
xdn_outb_p2 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_outb_n1 dn_s6 dn_pass vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; slow fall, same gate area as the nor
xdn_outb_n2 dnb dn dn_s6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dn late delay
xdn_slow_p dn_slow dn_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; short wide pfet charges the delay node, the flattest current over corners
xdn_slow_n dn_slow dn_pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; empties the delay node at the end of the pulse
xdn_slow_c vdd dn_slow vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; pfet gate cap stays inverted over the swing, sets the 1 ns
xdn_late_n1 dn_late_n dn_int dn_s4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; strong pull-down puts the threshold near vt
xdn_late_n2 dn_s4 dn_slow vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; strong pull-down puts the threshold near vt
xdn_late_p1 dn_late_n dn_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; releases late promptly at the end of the pulse
xdn_late_p2 dn_late_n dn_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak pull-up puts the threshold near vt

* reset delay
* the pull-up is pfet-timed for the same reason, and its two stacks are mirrored
xreset_p1 reset_s1 up_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; pull-up stack charges reset once both flops have fired
xreset_p2 reset dn_pre reset_s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; pull-up stack charges reset once both flops have fired
xreset_p3 reset_s2 dn_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; mirror stack, same delay whichever flop fires last
xreset_p4 reset up_pre reset_s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; mirror stack, same delay whichever flop fires last
xreset_n1 reset up_pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; ends reset as soon as one flop is cleared
xreset_n2 reset dn_pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; ends reset as soon as one flop is cleared
xreset_c vdd reset vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98   ; pfet gate cap sets the pulse width with the pull-up, about 200 ps at the fastest crossing

* late output
xlate_n1 late up_late_n late_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; drives the lock logic input and wire
xlate_n2 late_s dn_late_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; drives the lock logic input and wire
xlate_p1 late up_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; drives the lock logic input and wire
xlate_p2 late dn_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; drives the lock logic input and wire

* wire estimates
cw_up_s1 up_s1 vss 2f
cw_up_s2 up_s2 vss 2f
cw_up_arm up_arm vss 2f
cw_up_pre up_pre vss 2f
cw_up_s3 up_s3 vss 2f
cw_up_buf up_buf vss 2f
cw_up_lag up_lag vss 2f
cw_up_int up_int vss 2f
cw_up_inv up_inv vss 2f
cw_up_pass up_pass vss 2f
cw_up_slow up_slow vss 2f
cw_up_late_n up_late_n vss 2f
cw_up_s4 up_s4 vss 2f
cw_up_s5 up_s5 vss 2f
cw_up_s6 up_s6 vss 2f
cw_dn_s1 dn_s1 vss 2f
cw_dn_s2 dn_s2 vss 2f
cw_dn_arm dn_arm vss 2f
cw_dn_pre dn_pre vss 2f
cw_dn_s3 dn_s3 vss 2f
cw_dn_buf dn_buf vss 2f
cw_dn_lag dn_lag vss 2f
cw_dn_int dn_int vss 2f
cw_dn_inv dn_inv vss 2f
cw_dn_pass dn_pass vss 2f
cw_dn_slow dn_slow vss 2f
cw_dn_late_n dn_late_n vss 2f
cw_dn_s4 dn_s4 vss 2f
cw_dn_s5 dn_s5 vss 2f
cw_dn_s6 dn_s6 vss 2f
cw_reset reset vss 2f
cw_reset_s1 reset_s1 vss 2f
cw_reset_s2 reset_s2 vss 2f
cw_late_s late_s vss 2f
.ends pfd
