clock buffer bench: edges, duty cycle and power into the tile load

.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/clkbuf.spice

* case
.param fin=800e6
.param tper={1/fin} tstop={12*tper} tfrom={6*tper}
.options method=trap

* supplies
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* input clock through two kit inverters, standing in for the d2s
vclk clk0 0 pulse(0 {vdd} {0.5*tper} 40p 40p {0.5*tper-40p} {tper})
xi1 clk0 0 0 vdd vdd clk1 sky130_fd_sc_hd__inv_2
xi2 clk1 0 0 vdd vdd in sky130_fd_sc_hd__inv_2

* device under test
xdut in out vdut 0 clkbuf

* tile load: one clkbuf_16 and its wire
xl1 out 0 0 vdd vdd outl sky130_fd_sc_hd__clkbuf_16
cl out 0 150f
cl2 outl 0 20f

.tran {tper/200} {tstop}
.csparam fin={fin} tfrom={tfrom} vsup={vdd} v10={0.1*vdd} v50={0.5*vdd} v90={0.9*vdd}

.control
run
let fail = 0
let r1 = -1
let r2 = -1
let f1 = -1
let f2 = -1
let ir = -1
let ir2 = -1
let or1 = -1
let of1 = -1
let or2 = -1

* output edges, 10 to 90 percent
meas tran r1 when v(out)=$&v10 td=$&tfrom rise=1
meas tran r2 when v(out)=$&v90 td=$&tfrom rise=1
meas tran f1 when v(out)=$&v90 td=$&tfrom fall=1
meas tran f2 when v(out)=$&v10 td=$&tfrom fall=1

* duty cycle at mid supply, input and output
meas tran ir when v(in)=$&v50 td=$&tfrom rise=1
meas tran ir2 when v(in)=$&v50 td=$&tfrom rise=2
meas tran or1 when v(out)=$&v50 td=$&tfrom rise=1
meas tran of1 when v(out)=$&v50 td=$&tfrom fall=1
meas tran or2 when v(out)=$&v50 td=$&tfrom rise=2
meas tran iavg avg i(vdut) from=$&or1 to=$&or2

if r1 < 0 or r2 < 0 or f1 < 0 or f2 < 0 or ir < 0 or ir2 < 0 or or1 < 0 or or2 < 0
  let fail = 1
end
let rise = (r2 - r1)*1e12
let fall = (f2 - f1)*1e12
let ifall = -1
meas tran ifall when v(in)=$&v50 td=$&ir fall=1
let ofall = -1
meas tran ofall when v(out)=$&v50 td=$&or1 fall=1
if ifall < 0 or ofall < 0
  let fail = 1
end
let duty_in = (ifall - ir)/(ir2 - ir)*100
let duty = (ofall - or1)/(or2 - or1)*100
let delay = (or1 - ir)*1e12
let power = -iavg*vsup*1e3

if fail = 0
  echo "rise_ps = $&rise"
  echo "fall_ps = $&fall"
  echo "duty_in_pct = $&duty_in"
  echo "duty_pct = $&duty"
  echo "delay_ps = $&delay"
  echo "power_mw = $&power"
else
  echo "error: a measurement failed"
end
.endc
.end
