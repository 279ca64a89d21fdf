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
* every switch facing dac is standard-vt, since dac sits near vss in lock. at 125 c the p junctions
* feed vctl and vint about as much as the n ones drain them, so resize both sides together
xmn_pc vctl preset dac vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58    ; c2 alone settles in ns
xmp_pc vctl presetb dac vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 m=1 ad=7.25 as=7.25 pd=50.58 ps=50.58   ; for the upper window
xmn_pi vint preset dac vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 m=16 mult=16 ad=5.22 as=5.22 pd=36.58 ps=36.58  ; with the p side, 8 lsb settle in 16 cycles at ss_hot
xmp_pi vint presetb dac vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 m=24 mult=24 ad=7.25 as=7.25 pd=50.58 ps=50.58   ; carries the upper window

* base group, four legs always on
xr_base vctl vint vss sky130_fd_pr__res_high_po w=1.41 l=155.1 m=4 mult=4    ; 36 kohm a leg
xc_base vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.35 m=32          ; eight plates of 1.72 pf make 13.75 pf a leg
xc2_base vctl vss sky130_fd_pr__cap_mim_m3_1 w=9.32 l=9.32 m=4         ; 0.18 pf a leg, the preset switches add the rest

* band0 group, one leg
xmn_a0 vctl band0 p0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; about 2 % of a leg at ss_hot mid-window
xmp_a0 vctl band0b p0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; twice n for the upper window
xmn_i0 q0 band0 vint vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 m=1 ad=8.12 as=8.12 pd=56.58 ps=56.58     ; wide for the preset at ss_hot
xmp_i0 q0 band0b vint vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 m=1 ad=11.6 as=11.6 pd=80.58 ps=80.58    ; wide for the preset in the upper window
xmn_hp0 p0 band0b dac vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 m=1 ad=2.175 as=2.175 pd=15.58 ps=15.58     ; 7.5 um, narrower ones leak several times more at ff, 125 c
xmp_hp0 p0 band0 dac vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 m=1 ad=2.175 as=2.175 pd=15.58 ps=15.58      ; as the n side
xmn_hq0 q0 band0b dac vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; holds an off leg's c on dac within the preset
xmp_hq0 q0 band0 dac vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 m=1 ad=8.7 as=8.7 pd=60.58 ps=60.58      ; as the n side
xr_0 p0 q0 vss sky130_fd_pr__res_high_po w=1.41 l=155.1 m=1           ; 36 kohm a leg
xc_0 q0 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.35 m=8                ; 13.75 pf a leg
xc2_0 p0 vss sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1 m=1                ; 0.17 pf a leg, its switches add 0.065 pf

* band1 group, two legs
xmn_a1 vctl band1 p1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; one unit a leg
xmp_a1 vctl band1b p1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; one unit a leg
xmn_i1 q1 band1 vint vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 m=2 mult=2 ad=8.12 as=8.12 pd=56.58 ps=56.58     ; one unit a leg
xmp_i1 q1 band1b vint vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 m=2 mult=2 ad=11.6 as=11.6 pd=80.58 ps=80.58    ; one unit a leg
xmn_hp1 p1 band1b dac vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 m=2 mult=2 ad=2.175 as=2.175 pd=15.58 ps=15.58     ; one unit a leg
xmp_hp1 p1 band1 dac vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 m=2 mult=2 ad=2.175 as=2.175 pd=15.58 ps=15.58      ; one unit a leg
xmn_hq1 q1 band1b dac vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; one unit a leg
xmp_hq1 q1 band1 dac vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58      ; one unit a leg
xr_1 p1 q1 vss sky130_fd_pr__res_high_po w=1.41 l=155.1 m=2 mult=2           ; 36 kohm a leg
xc_1 q1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.35 m=16               ; 13.75 pf a leg
xc2_1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1 m=2                ; 0.17 pf a leg, its switches add 0.065 pf

* band2 group, four legs
xmn_a2 vctl band2 p2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; one unit a leg
xmp_a2 vctl band2b p2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; one unit a leg
xmn_i2 q2 band2 vint vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 m=4 mult=4 ad=8.12 as=8.12 pd=56.58 ps=56.58     ; one unit a leg
xmp_i2 q2 band2b vint vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 m=4 mult=4 ad=11.6 as=11.6 pd=80.58 ps=80.58    ; one unit a leg
xmn_hp2 p2 band2b dac vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 m=4 mult=4 ad=2.175 as=2.175 pd=15.58 ps=15.58     ; one unit a leg
xmp_hp2 p2 band2 dac vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 m=4 mult=4 ad=2.175 as=2.175 pd=15.58 ps=15.58      ; one unit a leg
xmn_hq2 q2 band2b dac vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; one unit a leg
xmp_hq2 q2 band2 dac vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 m=4 mult=4 ad=8.7 as=8.7 pd=60.58 ps=60.58      ; one unit a leg
xr_2 p2 q2 vss sky130_fd_pr__res_high_po w=1.41 l=155.1 m=4 mult=4           ; 36 kohm a leg
xc_2 q2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.35 m=32               ; 13.75 pf a leg
xc2_2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1 m=4                ; 0.17 pf a leg, its switches add 0.065 pf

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
