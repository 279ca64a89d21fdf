vco start-up from both latch states and from all nodes equal
* run from a folder holding corner.spice and point.spice (band, vctl_set), as for the tuning deck
.include corner.spice
.include point.spice
.include ../../spice/vco.spice
.include ../../spice/d2s.spice

* supplies
vsup vdd 0 {vdd}

* stimulus
vctl vctl 0 {vctl_set}
ven en_src 0 {vdd}
ren en_src en 50
vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_src 0 {vdd*floor(band/4)}
rb0 b0_src band0 50
rb1 b1_src band1 50
rb2 b2_src band2 50

* four oscillators, each a drawn block with its own pump stand-in and d2s load
.subckt startup_osc vctl band0 band1 band2 en outp outn clk vdd vss
xmpump ipump ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvco vctl band0 band1 band2 en ipump outp outn vdd vss vco
xd2s outp outn en clk vdd vss d2s
cwp outp vss 5f
cwn outn vss 5f
cclk clk vss 25f
.ends
xs1 vctl band0 band1 band2 en p1 n1 clk1 vdd 0 startup_osc
xs2 vctl band0 band1 band2 en p2 n2 clk2 vdd 0 startup_osc
xs3 vctl band0 band1 band2 en p3 n3 clk3 vdd 0 startup_osc
xs4 vctl band0 band1 band2 en p4 n4 clk4 vdd 0 startup_osc

* initial states: stage a and stage b latched alike, latched opposite, all nodes equal, all nodes low
.ic v(p1)=1.2 v(n1)=0 v(xs1.xvco.xring.ap)=1.2 v(xs1.xvco.xring.an)=0
.ic v(p2)=0 v(n2)=1.2 v(xs2.xvco.xring.ap)=1.2 v(xs2.xvco.xring.an)=0
.ic v(p3)=0.6 v(n3)=0.6 v(xs3.xvco.xring.ap)=0.6 v(xs3.xvco.xring.an)=0.6
.ic v(p4)=0 v(n4)=0 v(xs4.xvco.xring.ap)=0 v(xs4.xvco.xring.an)=0
.csparam vddh={vdd/2}
.options method=trap
.tran 10p 200n

.control
run
let c1 = 0
let c2 = 0
let c3 = 0
let c4 = 0
meas tran c1 when v(clk1)=$&vddh rise=5 from=120n
meas tran c2 when v(clk2)=$&vddh rise=5 from=120n
meas tran c3 when v(clk3)=$&vddh rise=5 from=120n
meas tran c4 when v(clk4)=$&vddh rise=5 from=120n
if c1 > 120e-9
  echo "started_same = 1"
else
  echo "started_same = 0"
end
if c2 > 120e-9
  echo "started_opposite = 1"
else
  echo "started_opposite = 0"
end
if c3 > 120e-9
  echo "started_equal = 1"
else
  echo "started_equal = 0"
end
if c4 > 120e-9
  echo "started_low = 1"
else
  echo "started_low = 0"
end
.endc
.end
