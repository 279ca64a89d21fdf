dac transfer, thevenin resistance, linearity and power

.include corner.spice
.include ../../spice/dac.spice
.include ../../spice/filter.spice

.param code=16
.param iprobe=0

* supply
vdd vdd 0 {vdd}

* code, enable and hold through 50 ohm, output path closed
vc0 nc0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 nc1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 nc2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 nc3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 nc4 0 {vdd*floor(code/16)}
ven nen 0 {vdd}
vhold nhold 0 0
rc0 nc0 code0 50
rc1 nc1 code1 50
rc2 nc2 code2 50
rc3 nc3 code3 50
rc4 nc4 code4 50
ren nen en 50
rhold nhold hold 50

* thevenin probe
iprobe out 0 dc {iprobe}

xdac code0 code1 code2 code3 code4 en hold out vdd 0 dac

* load, filter in preset at band 7
vband nband 0 {vdd}
rb0 nband band0 50
rb1 nband band1 50
rb2 nband band2 50
rpreset nband preset 50
xfilter vctl vint out band0 band1 band2 preset vdd 0 filter

.control
let vout = vector(32)
let rth_max = 0
let k = 0
while k < 32
  alterparam code = $&k
  alterparam iprobe = 0
  reset
  op
  let vout[k] = v(out)
  echo "out_code$&k = $&v(out)"
  set v_k = $&v(out)
  if k = 16
    let p16 = -i(vdd)*v(vdd)
    set power_w = $&p16
  end

* thevenin resistance from a 100 ua step in load current
  alterparam iprobe = 100u
  reset
  op
  let rth = ($v_k - v(out))/100u
  if rth > rth_max
    let rth_max = rth
  end
  if k = 16
    set rth_v = $&rth
  end
  let k = k + 1
end

* power and thevenin resistance at code 16
let pmw = $power_w*1e3
echo "power_on_mw = $&pmw"
echo "rth_code16_ohm = $rth_v"
echo "rth_max_ohm = $&rth_max"

* linearity against the end points and against the ideal line
let vdd_v = $&vdd
let lsb = (vout[31] - vout[0])/31
let lsb_ideal = 0.45*vdd_v/31
let idx = vector(32)
let ideal = vdd_v*(0.29 + 0.45*idx/31)
let inl = (vout - vout[0] - idx*lsb)/lsb
let err = (vout - ideal)/lsb_ideal
let steps = vector(31)
let j = 0
while j < 31
  let steps[j] = (vout[j+1] - vout[j])/lsb - 1
  let j = j + 1
end
let dnl_max = vecmax(abs(steps))
let dnl_min_step = vecmin(steps) + 1
let inl_max = vecmax(abs(inl))
let err_max = vecmax(abs(err))
let lsb_mv = lsb*1e3
echo "lsb_mv = $&lsb_mv"
echo "dnl_max_lsb = $&dnl_max"
echo "min_step_lsb = $&dnl_min_step"
echo "inl_max_lsb = $&inl_max"
echo "error_vs_ideal_max_lsb = $&err_max"
.endc

.end
