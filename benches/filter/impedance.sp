filter impedance at vctl, bands 0, 4 and 7

.include corner.spice
.include ../../spice/filter.spice

.param band=0
.param vmid={0.515*vdd}

* supply
vdd vdd 0 {vdd}

* dac port held by a source, filter out of preset
vdac dac 0 {vmid}
vpreset npreset 0 0
rpreset npreset preset 50

* band bits through 50 ohm
vb0 nb0 0 {vdd*(band - 2*floor(band/2))}
vb1 nb1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 nb2 0 {vdd*floor(band/4)}
rb0 nb0 band0 50
rb1 nb1 band1 50
rb2 nb2 band2 50

* probe at vctl
vprobe vctl 0 dc {vmid} ac 1

xfilter vctl vint dac band0 band1 band2 preset vdd 0 filter

.control
set num_threads=1
foreach b 0 4 7
  alterparam band = $b
  reset
  ac lin 1 1k 1k
  let ylow = -i(vprobe)
  let ctot = imag(ylow)/(2*pi*1e3)
  set ctot = $&ctot
  ac lin 1 2.5meg 2.5meg
  let y = -i(vprobe)
  let w = 2*pi*2.5e6
  let g = real(y)
  let bb = imag(y)
  let x = g*g/(w*$ctot - bb)
  let c2 = (bb - x)/w
  let c = $ctot - c2
  let rf = g/(g*g + x*x)
  let r_f_kohm = rf/1e3
  let c_pf = c*1e12
  let c2_pf = c2*1e12
  echo "r_f_kohm_band$b = $&r_f_kohm"
  echo "c_pf_band$b = $&c_pf"
  echo "c2_pf_band$b = $&c2_pf"
end
.endc

.end
