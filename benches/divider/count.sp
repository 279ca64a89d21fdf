divider count bench: input edges between out rising edges

.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/divcell.spice
.include ../../spice/divlogic.spice
.include ../../spice/divider.spice

* case
.param nsel=12 fin=800e6
.param tper={1/fin} trel={4.05/fin} nper=6
.param tstop={trel + (nper+1.5)*nsel*tper}
.options method=trap

* supplies
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* input clock through two kit inverters
vclk clk0 0 pulse(0 {vdd} {0.5*tper} 40p 40p {0.5*tper-40p} {tper})
xi1 clk0 0 0 vdd vdd clk1 sky130_fd_sc_hd__inv_2
xi2 clk1 0 0 vdd vdd in sky130_fd_sc_hd__inv_2

* reset released just after an input falling edge, through two kit inverters
vrst rst0 0 pwl(0 {vdd} {trel} {vdd} {trel+40p} 0)
xr1 rst0 0 0 vdd vdd rst1 sky130_fd_sc_hd__inv_2
xr2 rst1 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2

* modulus bits
.param b0={nsel-2*floor(nsel/2)} b1={floor(nsel/2)-2*floor(nsel/4)} b2={floor(nsel/4)-2*floor(nsel/8)}
.param b3={floor(nsel/8)-2*floor(nsel/16)} b4={floor(nsel/16)-2*floor(nsel/32)}
vn0 n0s 0 {vdd*b0}
vn1 n1s 0 {vdd*b1}
vn2 n2s 0 {vdd*b2}
vn3 n3s 0 {vdd*b3}
vn4 n4s 0 {vdd*b4}
rn0 n0s n0 50
rn1 n1s n1 50
rn2 n2s n2 50
rn3 n3s n3 50
rn4 n4s n4 50

* device under test
xdut in out n0 n1 n2 n3 n4 rst vdut 0 divider

* load: pfd input and logic
xl1 out 0 0 vdd vdd outl sky130_fd_sc_hd__inv_2
cl out 0 10f

.tran {tper/50} {tstop}
.csparam nper={nper} trel={trel} tper={tper} fin={fin} vhalf={vdd/2} nsel={nsel} vsup={vdd}

.control
run
let nmin = 1000
let nmax = 0
let fail = 0

* input edges in every output period after the first
let k = 1
while k < nper
  let k1 = k + 1
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&vhalf td=$&trel rise=$&k
  meas tran tb when v(out)=$&vhalf td=$&trel rise=$&k1
  if ta < 0 or tb < 0
    let fail = 1
  end
  let np = floor((tb - ta)*fin + 0.5)
  if np < nmin
    let nmin = np
  end
  if np > nmax
    let nmax = np
  end
  let k = k + 1
end

* delay from the last input edge before the last measured output edge
* this takes the delay to be under one input period, which the reset bench checks by edge count.
let tin = -1
let tout = -1
let t2 = -1
meas tran tout when v(out)=$&vhalf td=$&trel rise=$&nper
let tback = tout - tper
meas tran tin when v(in)=$&vhalf td=$&tback rise=1
if tin < 0 or tout < 0
  let fail = 1
end
let delay = (tout - tin)*1e12

* power over whole output periods
meas tran t2 when v(out)=$&vhalf td=$&trel rise=2
meas tran iavg avg i(vdut) from=$&t2 to=$&tout
if t2 < 0
  let fail = 1
end
let power = -iavg*vsup*1e3

if fail = 0
  echo "n_measured = $&nmin"
  echo "n_max = $&nmax"
  echo "delay_ps = $&delay"
  echo "power_mw = $&power"
else
  echo "error: an output edge is missing"
end
.endc
.end
