d2s duty cycle and delay, driven by the drawn ring at one band and vctl
* run from a folder holding corner.spice (corner header) and point.spice, e.g.
* .param band=4
* .param vctl_set=0.9
.include corner.spice
.include point.spice
.include ../../spice/vco.spice
.include ../../spice/d2s.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, the d2s on its own source
vconv vddc 0 {vdd}
vd2s vddd 0 {vdd}
vpump vddp 0 {vdd}
vload vddl 0 {vdd}

* stimulus
vctl vctl 0 {vctl_set}
ven en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren en_src en 50
vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_src 0 {vdd*floor(band/4)}
rb0 b0_src band0 50
rb1 b1_src band1 50
rb2 b2_src band2 50

* pump diode stand-in
xmpump ipump ipump vddp vddp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ring and device under test
xvco vctl band0 band1 band2 en ipump outp outn vddc 0 vco
xd2s outp outn en clk vddd 0 d2s

* load: divider and clock buffer inputs, wire
xl1 clk 0 0 vddl vddl y1 sky130_fd_sc_hd__inv_4
xl2 clk 0 0 vddl vddl y2 sky130_fd_sc_hd__inv_4
cy1 y1 0 2f
cy2 y2 0 2f
cwire clk 0 5f
cwp outp 0 5f
cwn outn 0 5f

* the ring's differential output, read at its zero crossing
bdiff diff 0 v = v(outp) - v(outn)

.ic v(xvco.xring.ap)=0 v(outp)=0
.csparam vddh={vdd/2}
.csparam vddv={vdd}
.options method=trap
.tran 5p 200n

.control
run
* ten cycles from the first clk rise after 120 ns
let t1 = -1
let t2 = -1
meas tran t1 when v(clk)=$&vddh rise=1 from=120n
meas tran t2 when v(clk)=$&vddh rise=11 from=120n
if (t1 < 0) | (t2 < 0)
  echo "f_mhz = failed"
  echo "duty_pct = failed"
  echo "delay_ps = failed"
  quit 1
end
let period = (t2 - t1)/10
let f_mhz = 1e-6/period
let high = 0
let drise = 0
let dfall = 0
let k = 1
while k le 10
  let tr = -1
  let tf = -1
  let xr = -1
  let xf = -1
  let from = t1 + (k - 1)*period - period/4
  meas tran tr when v(clk)=$&vddh rise=1 from=$&from
  meas tran tf when v(clk)=$&vddh fall=1 from=$&tr
  * input crossings, the last before each output edge
  let back = tr - period/2
  meas tran xr when v(diff)=0 rise=1 from=$&back
  let back = tf - period/2
  meas tran xf when v(diff)=0 fall=1 from=$&back
  if (tr < 0) | (tf < 0) | (xr < 0) | (xf < 0) | (xr > tr) | (xf > tf)
    echo "edge = failed"
    quit 1
  end
  let high = high + (tf - tr)
  let drise = drise + (tr - xr)
  let dfall = dfall + (tf - xf)
  let k = k + 1
end
let duty = 100*high/(10*period)
let dr = 1e12*drise/10
let df = 1e12*dfall/10
let dm = (dr + df)/2
echo "f_mhz = $&f_mhz"
echo "duty_pct = $&duty"
echo "delay_rise_ps = $&dr"
echo "delay_fall_ps = $&df"
echo "delay_ps = $&dm"
.endc
.end
