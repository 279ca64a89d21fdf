divider reset bench: out held low in reset, input edges to the first out edge

.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/divcell.spice
.include ../../spice/divlogic.spice
.include ../../spice/divider.spice

* case
.param nsel=12 fin=800e6
* release time in input periods, with the input low from x.0 to x.5
.param tper={1/fin} trel={20.25/fin}
.param tstop={trel + 2.5*nsel*tper}
.options method=trap

* supplies
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* input clock through two kit inverters
vclk clk0 0 pulse(0 {vdd} {0.5*tper} 40p 40p {0.5*tper-40p} {tper})
xi1 clk0 0 0 vdd vdd clk1 sky130_fd_sc_hd__inv_2
xi2 clk1 0 0 vdd vdd in sky130_fd_sc_hd__inv_2

* reset held for 20 input periods, released while the input is low, through two kit inverters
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
.csparam trel={trel} fin={fin} vhalf={vdd/2} nsel={nsel} vsup={vdd} tper={tper}

.control
run
let fail = 0

* out in reset, after the first two input periods
let tfrom = 2*tper
meas tran outmax max v(out) from=$&tfrom to=$&trel

* input edges from the fall of rst at the pin to the first out edge
let trst = -1
let tin1 = -1
let tout1 = -1
meas tran trst when v(rst)=$&vhalf fall=1
meas tran tin1 when v(in)=$&vhalf td=$&trst rise=1
meas tran tout1 when v(out)=$&vhalf td=$&trst rise=1
let margin = (tin1 - trst)*1e12
if trst < 0 or tin1 < 0 or tout1 < 0
  let fail = 1
end
let nfirst = floor((tout1 - tin1)*fin) + 1
let tinn = -1
meas tran tinn when v(in)=$&vhalf td=$&trst rise=$&nfirst
if tinn < 0
  let fail = 1
end
let delay = (tout1 - tinn)*1e12
let outmax_v = outmax

if fail = 0
  echo "out_max_rst_v = $&outmax_v"
  echo "n_first = $&nfirst"
  echo "release_to_edge_ps = $&margin"
  echo "delay_ps = $&delay"
else
  echo "error: no out edge after release"
end
.endc
.end
