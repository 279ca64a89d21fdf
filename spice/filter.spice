* loop filter, n = 4 + band legs of r_f, c and c2

.subckt filter vctl vint dac band0 band1 band2 preset vdd vss

* control complements
xmn_pr presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; edge of a few ns is enough
xmp_pr presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; twice n for mobility
xmn_b0 band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; static during lock
xmp_b0 band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; twice n for mobility
xmn_b1 band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; static during lock
xmp_b1 band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; twice n for mobility
xmn_b2 band2b band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; static during lock
xmp_b2 band2b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; twice n for mobility

* preset switches
xmn_pc vctl preset dac vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    ; c2 alone settles in ns, small for leakage and c2
xmp_pc vctl presetb dac vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; twice n for the upper window
xmn_pi vint preset dac vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; lvt, 50 ohm with the p side at ss_hot mid-window
xmp_pi vint presetb dac vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=12 mult=12 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; lvt at its minimum length, carries the upper window

* base group, four legs always on
xr_base vctl vint vss sky130_fd_pr__res_high_po w=1.41 l=155.1 m=4 mult=4    ; 36 kohm a leg
xc_base vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.35 m=32          ; eight plates of 1.72 pf make 13.75 pf a leg
xc2_base vctl vss sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44 m=4         ; 0.18 pf a leg, the preset switches add the rest

* band0 group, one leg
xmn_a0 vctl band0 p0 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; about 1 % of a leg at ss_hot
xmp_a0 vctl band0b p0 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; twice n for the upper window
xmn_i0 q0 band0 vint vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; as the vctl side
xmp_i0 q0 band0b vint vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; as the vctl side
xmn_hp0 p0 band0b dac vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; half a series switch, so off legs follow the dac with the on ones
xmp_hp0 p0 band0 dac vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58      ; half a series switch, so off legs follow the dac with the on ones
xmn_hq0 q0 band0b dac vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; as the vctl side
xmp_hq0 q0 band0 dac vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58      ; as the vctl side
xr_0 p0 q0 vss sky130_fd_pr__res_high_po w=1.41 l=155.1 m=1           ; 36 kohm a leg
xc_0 q0 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.35 m=8                ; 13.75 pf a leg
xc2_0 p0 vss sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71 m=1              ; 0.12 pf a leg, its switches add 0.10 pf

* band1 group, two legs
xmn_a1 vctl band1 p1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; one unit a leg
xmp_a1 vctl band1b p1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; one unit a leg
xmn_i1 q1 band1 vint vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; one unit a leg
xmp_i1 q1 band1b vint vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; one unit a leg
xmn_hp1 p1 band1b dac vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; one unit a leg
xmp_hp1 p1 band1 dac vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58      ; one unit a leg
xmn_hq1 q1 band1b dac vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; one unit a leg
xmp_hq1 q1 band1 dac vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58      ; one unit a leg
xr_1 p1 q1 vss sky130_fd_pr__res_high_po w=1.41 l=155.1 m=2 mult=2           ; 36 kohm a leg
xc_1 q1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.35 m=16               ; 13.75 pf a leg
xc2_1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71 m=2              ; 0.12 pf a leg, its switches add 0.10 pf

* band2 group, four legs
xmn_a2 vctl band2 p2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; one unit a leg
xmp_a2 vctl band2b p2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; one unit a leg
xmn_i2 q2 band2 vint vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; one unit a leg
xmp_i2 q2 band2b vint vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; one unit a leg
xmn_hp2 p2 band2b dac vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; one unit a leg
xmp_hp2 p2 band2 dac vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58      ; one unit a leg
xmn_hq2 q2 band2b dac vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; one unit a leg
xmp_hq2 q2 band2 dac vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58      ; one unit a leg
xr_2 p2 q2 vss sky130_fd_pr__res_high_po w=1.41 l=155.1 m=4 mult=4           ; 36 kohm a leg
xc_2 q2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.35 m=32               ; 13.75 pf a leg
xc2_2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71 m=4              ; 0.12 pf a leg, its switches add 0.10 pf

* wire estimates
cw_presetb presetb vss 2f
cw_band0b band0b vss 2f
cw_band1b band1b vss 2f
cw_band2b band2b vss 2f
cw_p0 p0 vss 2f
cw_q0 q0 vss 2f
cw_p1 p1 vss 2f
cw_q1 q1 vss 2f
cw_p2 p2 vss 2f
cw_q2 q2 vss 2f

.ends filter
