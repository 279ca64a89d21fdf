vco tuning point: the drawn block's converter, ring and d2s at one band and vctl
* run from a folder holding corner.spice (corner header) and point.spice, e.g.
* .param band=4
* .param vctl_set={vdd*(0.29+0.45*16/31)}
.include corner.spice
.include point.spice
.include ../../spice/vco.spice
.include ../../spice/d2s.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, one source a block for power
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
xmpump ipump_m ipump_m vddp vddp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vipump ipump_m ipump 0

* device under test
* the drawn block's parts, its ring supply opened to read the ring current
xconv vctl ipump dmir en on0 on1 on2 vddc 0 vco_conv
xbias dmir vring_c en band0 band1 band2 on0 on1 on2 vddc 0 vco_bias
viring vring_c vring 0
xring vring outp outn 0 vco_ring
xd2s outp outn en clk vddd 0 d2s

* load: divider and clock buffer inputs, wire
xl1 clk 0 0 vddl vddl y1 sky130_fd_sc_hd__inv_4
xl2 clk 0 0 vddl vddl y2 sky130_fd_sc_hd__inv_4
cy1 y1 0 2f
cy2 y2 0 2f
cwire clk 0 5f
cwp outp 0 5f
cwn outn 0 5f

.ic v(xring.ap)=0 v(outp)=0
.csparam vddh={vdd/2}
.csparam vddv={vdd}
.options method=trap
.tran 10p 200n

.control
run
let t1 = -1
let t2 = -1
let tf = -1
meas tran t1 when v(clk)=$&vddh rise=1 from=120n
meas tran t2 when v(clk)=$&vddh rise=11 from=120n
meas tran tf when v(clk)=$&vddh fall=1 from=$&t1
let period = (t2-t1)/10
if t2 > 0
  let f_mhz = 1e-6/period
  let ip = -1
  let ir = -1
  let ic = -1
  let idd = -1
  meas tran ip avg i(vipump) from=t1 to=t2
  meas tran ir avg i(viring) from=t1 to=t2
  meas tran ic avg i(vconv) from=t1 to=t2
  meas tran idd avg i(vd2s) from=t1 to=t2
  let duty = 100*(tf-t1)/period
  echo "f_mhz = $&f_mhz"
  let i_pump_ua = ip*1e6
  let i_ring_ma = ir*1e3
  let b_ratio = ir/ip
  let power_mw = -ic*vddv*1e3
  let d2s_power_mw = -idd*vddv*1e3
  echo "i_pump_ua = $&i_pump_ua"
  echo "i_ring_ma = $&i_ring_ma"
  echo "b_ratio = $&b_ratio"
  echo "duty_pct = $&duty"
  echo "power_mw = $&power_mw"
  echo "d2s_power_mw = $&d2s_power_mw"
  meas tran vring_v avg v(vring) from=t1 to=t2
  echo "vring_v = $&vring_v"
else
  echo "f_mhz = fail"
end
.endc
.end
