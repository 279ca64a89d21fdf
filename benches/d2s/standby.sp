d2s standby supply current, en low with the ring stopped, from either latch state and from balance
* run from a folder holding corner.spice and point.spice (band, vctl_set), as for the duty deck
.include corner.spice
.include point.spice
.include ../../spice/vco.spice
.include ../../spice/d2s.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, each d2s on its own source
vconv vddc 0 {vdd}
vlo vddlo 0 {vdd}
vhi vddhi 0 {vdd}
vbal vddbal 0 {vdd}
vpump vddp 0 {vdd}
vload vddl 0 {vdd}

* stimulus, en low throughout
vctl vctl 0 {vctl_set}
ven en_src 0 0
ren en_src en 50
vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_src 0 {vdd*floor(band/4)}
rb0 b0_src band0 50
rb1 b1_src band1 50
rb2 b2_src band2 50

* pump diode stand-in
xmpump ipump ipump vddp vddp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* stopped ring and three devices under test on its outputs
xvco vctl band0 band1 band2 en ipump outp outn vddc 0 vco
xlo outp outn en clklo vddlo 0 d2s
xhi outp outn en clkhi vddhi 0 d2s
xbal outp outn en clkbal vddbal 0 d2s
cwp outp 0 5f
cwn outn 0 5f

* loads: divider and clock buffer inputs, wire
.subckt d2s_load clk vddl
xl1 clk 0 0 vddl vddl y1 sky130_fd_sc_hd__inv_4
xl2 clk 0 0 vddl vddl y2 sky130_fd_sc_hd__inv_4
cy1 y1 0 2f
cy2 y2 0 2f
cwire clk 0 5f
.ends
xllo clklo vddl d2s_load
xlhi clkhi vddl d2s_load
xlbal clkbal vddl d2s_load

* initial states: a low (the parked state), a high, and every latch node at half the supply
.ic v(xlo.a)=0 v(xlo.b)={vdd} v(xlo.ia)={vdd} v(xlo.ib)=0
.ic v(xhi.a)={vdd} v(xhi.b)=0 v(xhi.ia)=0 v(xhi.ib)={vdd}
.ic v(xbal.a)={vdd/2} v(xbal.b)={vdd/2} v(xbal.ia)={vdd/2} v(xbal.ib)={vdd/2}
.csparam vddh={vdd/2}
.options method=trap
.tran 10p 200n

.control
run
* current over the last 50 ns, and the latch read at the end
let worst = 0
let parked = 1
let failed = 0
let idd = 1
let va = -1
let vb = -1
meas tran idd avg i(vlo) from=150n to=200n
meas tran va find v(xlo.a) at=200n
meas tran vb find v(xlo.b) at=200n
if (idd eq 1) | (va lt 0) | (vb lt 0)
  let failed = failed + 1
end
let ina = -1e9*idd
echo "standby_na_lo = $&ina"
echo "a_v_lo = $&va"
echo "b_v_lo = $&vb"
if (va > vddh) | (vb < vddh)
  let parked = 0
end
if ina > worst
  let worst = ina
end
let idd = 1
let va = -1
let vb = -1
meas tran idd avg i(vhi) from=150n to=200n
meas tran va find v(xhi.a) at=200n
meas tran vb find v(xhi.b) at=200n
if (idd eq 1) | (va lt 0) | (vb lt 0)
  let failed = failed + 1
end
let ina = -1e9*idd
echo "standby_na_hi = $&ina"
echo "a_v_hi = $&va"
echo "b_v_hi = $&vb"
if (va > vddh) | (vb < vddh)
  let parked = 0
end
if ina > worst
  let worst = ina
end
let idd = 1
let va = -1
let vb = -1
meas tran idd avg i(vbal) from=150n to=200n
meas tran va find v(xbal.a) at=200n
meas tran vb find v(xbal.b) at=200n
if (idd eq 1) | (va lt 0) | (vb lt 0)
  let failed = failed + 1
end
let ina = -1e9*idd
echo "standby_na_bal = $&ina"
echo "a_v_bal = $&va"
echo "b_v_bal = $&vb"
if (va > vddh) | (vb < vddh)
  let parked = 0
end
if ina > worst
  let worst = ina
end
if failed > 0
  echo "standby_na = failed"
  quit 1
end
echo "parked = $&parked"
echo "standby_na = $&worst"
.endc
.end
