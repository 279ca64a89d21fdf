dac off, leakage at out in both hold states and supply current

.include corner.spice
.include ../../spice/dac.spice

.param code=16
.param fv=0.515
.param hold=0

* supply
vdd vdd 0 {vdd}

* code and hold through 50 ohm, enable low
vc0 nc0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 nc1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 nc2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 nc3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 nc4 0 {vdd*floor(code/16)}
ven nen 0 0
vhold nhold 0 {vdd*hold}
rc0 nc0 code0 50
rc1 nc1 code1 50
rc2 nc2 code2 50
rc3 nc3 code3 50
rc4 nc4 code4 50
ren nen en 50
rhold nhold hold 50

* out held across the window, as the filter's dac node
vout out 0 {fv*vdd}

xdac code0 code1 code2 code3 code4 en hold out vdd 0 dac

.control
* current out of the dac into the held node in na, window in thousandths of vdd
foreach h 0 1
  let worst = 0
  let supply_worst = 0
  foreach c 0 16 31
    foreach v 290 515 740
      let fvv = $v/1000
      alterparam code = $c
      alterparam fv = $&fvv
      alterparam hold = $h
      reset
      op
      let lo = i(vout)*1e9
      let ls = -i(vdd)*1e9
      if abs(lo) > worst
        let worst = abs(lo)
      end
      if ls > supply_worst
        let supply_worst = ls
      end
      set name = leak_out_na_hold{$h}_code{$c}_at{$v}
      echo "$name = $&lo"
    end
  end
  set name = leak_out_worst_na_hold{$h}
  echo "$name = $&worst"
  set name = supply_off_worst_na_hold{$h}
  echo "$name = $&supply_worst"
end
.endc

.end
