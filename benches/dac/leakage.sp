dac disabled, park voltage, leakage at out and supply current

.include corner.spice
.include ../../spice/dac.spice

.param code=16
.param fv=0.515

* supply
vdd vdd 0 {vdd}

* code through 50 ohm, enable low
vc0 nc0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 nc1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 nc2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 nc3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 nc4 0 {vdd*floor(code/16)}
ven nen 0 0
rc0 nc0 code0 50
rc1 nc1 code1 50
rc2 nc2 code2 50
rc3 nc3 code3 50
rc4 nc4 code4 50
ren nen en 50

* out held across the window, as the filter's dac node
vhold out 0 {fv*vdd}

xdac code0 code1 code2 code3 code4 en out vdd 0 dac

.control
* current out of the dac into the held node in na, window in thousandths of vdd
let worst = 0
let supply_worst = 0
foreach c 0 16 31
  foreach v 290 515 740
    let fvv = $v/1000
    alterparam code = $c
    alterparam fv = $&fvv
    reset
    op
    let lo = i(vhold)*1e9
    let ls = -i(vdd)*1e9
    if abs(lo) > worst
      let worst = abs(lo)
    end
    if ls > supply_worst
      let supply_worst = ls
    end
    set name = leak_out_na_code{$c}_at{$v}
    echo "$name = $&lo"
    set i{$v} = $&lo
    set vdd_v = $&v(vdd)
  end
end
echo "leak_out_worst_na = $&worst"
echo "supply_off_worst_na = $&supply_worst"

* park resistance and open-circuit voltage from the end points, code 31
let r_off = 0.45*$vdd_v/(($i290 - $i740)*1e-9)
let v_open = 0.29*$vdd_v + $i290*1e-9*r_off
let r_off_mohm = r_off/1e6
echo "off_rth_mohm = $&r_off_mohm"
echo "off_out_open_v = $&v_open"

* supply current with out at its park voltage, as in deep standby
let fpark = v_open/$vdd_v
alterparam fv = $&fpark
reset
op
let supply_parked = -i(vdd)*1e9
echo "supply_off_parked_na = $&supply_parked"
.endc

.end
