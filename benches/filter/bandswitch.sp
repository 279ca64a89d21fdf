band switching with the filter out of preset, charge step on vctl and vint

.include corner.spice
.include ../../spice/dac.spice
.include ../../spice/filter.spice

.param code=16

* supply
vdd vdd 0 {vdd}

* dac at a fixed code and enabled, through 50 ohm
vc0 nc0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 nc1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 nc2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 nc3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 nc4 0 {vdd*floor(code/16)}
ven nen 0 {vdd}
rc0 nc0 code0 50
rc1 nc1 code1 50
rc2 nc2 code2 50
rc3 nc3 code3 50
rc4 nc4 code4 50
ren nen en 50

* preset released at 1 us, then bands 3, 4 at 1.5 us, 7 at 2.5 us, 0 at 3.5 us, 100 ps edges
vpr npr 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
vb0 nb0 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0 2.5u 0 2.5001u {vdd} 3.5u {vdd} 3.5001u 0)
vb1 nb1 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0 2.5u 0 2.5001u {vdd} 3.5u {vdd} 3.5001u 0)
vb2 nb2 0 pwl(0 0 1.5u 0 1.5001u {vdd} 3.5u {vdd} 3.5001u 0)
rpr npr preset 50
rb0 nb0 band0 50
rb1 nb1 band1 50
rb2 nb2 band2 50

xdac code0 code1 code2 code3 code4 en 0 dac vdd 0 dac
xfilter vctl vint dac band0 band1 band2 preset vdd 0 filter

* converter gates on vctl, about 1 pf of inverted nfet, pump off
xgates 0 vctl 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1.2 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.options method=trap
.control
set num_threads=1
tran 0.2n 4.4u
meas tran vctl_0 find v(vctl) at=0.95u
meas tran vctl_1 find v(vctl) at=1.45u
meas tran vctl_2 find v(vctl) at=2.45u
meas tran vctl_3 find v(vctl) at=3.45u
meas tran vctl_4 find v(vctl) at=4.35u
meas tran vint_1 find v(vint) at=1.45u
meas tran vint_2 find v(vint) at=2.45u
meas tran vint_3 find v(vint) at=3.45u
meas tran vint_4 find v(vint) at=4.35u
let preset_release_mv = (vctl_1 - vctl_0)*1e3
let step_3to4_mv = (vctl_2 - vctl_1)*1e3
let step_4to7_mv = (vctl_3 - vctl_2)*1e3
let step_7to0_mv = (vctl_4 - vctl_3)*1e3
let step_vint_3to4_mv = (vint_2 - vint_1)*1e3
let step_vint_4to7_mv = (vint_3 - vint_2)*1e3
let step_vint_7to0_mv = (vint_4 - vint_3)*1e3
echo "preset_release_mv = $&preset_release_mv"
echo "step_3to4_mv = $&step_3to4_mv"
echo "step_4to7_mv = $&step_4to7_mv"
echo "step_7to0_mv = $&step_7to0_mv"
echo "step_vint_3to4_mv = $&step_vint_3to4_mv"
echo "step_vint_4to7_mv = $&step_vint_4to7_mv"
echo "step_vint_7to0_mv = $&step_vint_7to0_mv"
.endc

.end
