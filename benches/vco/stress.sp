converter stress: b over the control window with the drawn diffusion lengths
* run from a folder holding corner.spice (corner header), as for the tuning deck
.include corner.spice

* tt lock point: v_lock_v of the lock bench at tt, band 4, code 16
.param v_lock=0.945

* drains at their loop voltages at the tt lock point in band 4, from an operating point of
* the converter with the pump's bias diode and the ring mirror: pump diode vdd - 0.625 v,
* mirror diode (dmir) vdd - 0.70 v
.param v_pump_drain={vdd-0.625}
.param v_ring_drain={vdd-0.70}

* sa and sb in um, diffusion edge to gate edge, read off the kit generator's cells in
* vco.gds and the .mag beside it. The pump's w 16 l 0.5 nf 1 finger has 0.29 of diffusion
* each side. The first ring nfet (w 32 l 0.5 nf 5) has 0.29 at each end and 0.29 between
* fingers, so finger k sits at sa = 0.29 + 0.79 k. The redrawn ring places the pump's cell
* ten times, each in its own diffusion, so every copy has 0.29 each side.
* stress=0 writes no sa or sb, as Magic's extraction does. The model then takes its own
* reference, sa = sb = 1.74 in the bin that l = 0.5 selects

* pump branch: one finger over ten segments and its switch
.subckt stress_pump d g on vss stress=1
xmnp d g s s sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 sa={0.29*stress} sb={0.29*stress} ad=4.64 as=4.64 pd=32.58 ps=32.58
xrp0 s p1 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp1 p1 p2 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp2 p2 p3 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp3 p3 p4 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp4 p4 p5 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp5 p5 p6 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp6 p6 p7 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp7 p7 p8 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp8 p8 p9 vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xrp9 p9 bp vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xmsp bp on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* ring branch as first drawn: five 32 um fingers sharing their inner diffusions
* five instances, not one nf=5 device: with nf the model averages 1/sa over the fingers
* before it computes the current, which puts b 0.12 % low at code 0
.subckt stress_ring_nf5 d g on vss stress=1
xmnr0 d g s s sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 sa={0.29*stress} sb={3.45*stress} ad=4.64 as=4.64 pd=32.29 ps=32.29
xmnr1 d g s s sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 sa={1.08*stress} sb={2.66*stress} ad=4.64 as=4.64 pd=32.29 ps=32.29
xmnr2 d g s s sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 sa={1.87*stress} sb={1.87*stress} ad=4.64 as=4.64 pd=32.29 ps=32.29
xmnr3 d g s s sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 sa={2.66*stress} sb={1.08*stress} ad=4.64 as=4.64 pd=32.29 ps=32.29
xmnr4 d g s s sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 sa={3.45*stress} sb={0.29*stress} ad=4.64 as=4.64 pd=32.29 ps=32.29
xrr s br vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xmsr br on vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends

* ring branch redrawn: ten copies of the pump's finger
.subckt stress_ring_copies d g on vss stress=1
xmnr d g s s sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 m=10 mult=10 sa={0.29*stress} sb={0.29*stress} ad=4.64 as=4.64 pd=32.58 ps=32.58
xrr s br vss sky130_fd_pr__res_high_po w=0.69 l=24.4
xmsr br on vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends

* control and switches
vctl vctl 0 {v_lock}
von on 0 {vdd}

* one unit's two branches, each drain on its own source
vpump_plain dp0 0 {v_pump_drain}
xpump_plain dp0 vctl on 0 stress_pump stress=0
vpump_drawn dp1 0 {v_pump_drain}
xpump_drawn dp1 vctl on 0 stress_pump stress=1
vring_nf5_plain dr0 0 {v_ring_drain}
xring_nf5_plain dr0 vctl on 0 stress_ring_nf5 stress=0
vring_nf5_drawn dr1 0 {v_ring_drain}
xring_nf5_drawn dr1 vctl on 0 stress_ring_nf5 stress=1
vring_copies_plain dr2 0 {v_ring_drain}
xring_copies_plain dr2 vctl on 0 stress_ring_copies stress=0
vring_copies_drawn dr3 0 {v_ring_drain}
xring_copies_drawn dr3 vctl on 0 stress_ring_copies stress=1

.csparam vddv={vdd}
.csparam v_lock_point={v_lock}

.control
set vdd_s = "$&vddv"

* codes 0 to 31 in steps of 4 and code 31, then the lock point and 0.5 v, below the window
let b_before = vector(11)
let b_after = vector(11)
echo "one unit at tt: i_ring / i_pump as extracted (no sa or sb) and with the drawn sa and sb,"
echo "and b with the drawn sa and sb over b as extracted, first as drawn before, then as redrawn"
echo "point, vctl v, i_pump ua, nf5 extracted, nf5 drawn, b before rel, copies extracted, copies drawn, b after rel"
let k = 0
while k < 11
  let code = 4*k
  if k = 8
    let code = 31
  end
  let vc = $vdd_s*(0.29+0.45*code/31)
  set tag = "code $&code"
  if k = 9
    let vc = $&v_lock_point
    set tag = "lock"
  end
  if k = 10
    let vc = 0.5
    set tag = "0.5 v"
  end
  set vc_s = "$&vc"
  alter vctl dc=$vc_s
  op

  let ip = floor(-1e8*i(vpump_drawn)+0.5)/100
  let nf5_plain = i(vring_nf5_plain)/i(vpump_plain)
  let nf5_drawn = i(vring_nf5_drawn)/i(vpump_drawn)
  let copies_plain = i(vring_copies_plain)/i(vpump_plain)
  let copies_drawn = i(vring_copies_drawn)/i(vpump_drawn)
  let b_before[k] = nf5_drawn/nf5_plain
  let b_after[k] = copies_drawn/copies_plain

  let vr = floor(1e3*vc+0.5)/1e3
  let r1 = floor(1e3*nf5_plain+0.5)/1e3
  let r2 = floor(1e3*nf5_drawn+0.5)/1e3
  let r3 = floor(1e4*b_before[k]+0.5)/1e4
  let r4 = floor(1e3*copies_plain+0.5)/1e3
  let r5 = floor(1e3*copies_drawn+0.5)/1e3
  let r6 = floor(1e4*b_after[k]+0.5)/1e4
  echo "$tag, $&vr, $&ip, $&r1, $&r2, $&r3, $&r4, $&r5, $&r6"
  let k = k + 1
end

* figures over the window, codes 0 to 31, and at the lock point
let before_code0 = b_before[0]
let before_code16 = b_before[4]
let before_code31 = b_before[8]
let before_lock = b_before[9]
let before_0v5 = b_before[10]
let after_lock = b_after[9]
let after_window_max = vecmax(abs(b_after[0,8]-1))
echo "b_before_rel_code0 = $&before_code0"
echo "b_before_rel_code16 = $&before_code16"
echo "b_before_rel_code31 = $&before_code31"
echo "b_before_rel_lock = $&before_lock"
echo "b_before_rel_0v5 = $&before_0v5"
echo "b_after_rel_lock = $&after_lock"
echo "b_after_rel_window_dev_max = $&after_window_max"
.endc
.end
