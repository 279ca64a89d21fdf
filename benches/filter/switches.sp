preset switch resistance across the control window

.include corner.spice
.include ../../spice/filter.spice

.param fv=0.515

* supply
vdd vdd 0 {vdd}

* vctl and vint held, dac 1 mv above
vhctl vctl 0 {fv*vdd}
vhint vint 0 {fv*vdd}
vdac dac 0 {fv*vdd + 1m}

* preset on at band 7 through 50 ohm
vhigh nhigh 0 {vdd}
rpreset nhigh preset 50
rb0 nhigh band0 50
rb1 nhigh band1 50
rb2 nhigh band2 50

xfilter vctl vint dac band0 band1 band2 preset vdd 0 filter

.control
set num_threads=1
* window in thousandths of vdd
let worst_vint = 0
let worst_vctl = 0
foreach v 290 350 400 450 515 550 600 650 700 740
  let fvv = $v/1000
  alterparam fv = $&fvv
  reset
  op
  let r_vint = 1m/i(vhint)
  let r_vctl = 1m/i(vhctl)
  if r_vint > worst_vint
    let worst_vint = r_vint
  end
  if r_vctl > worst_vctl
    let worst_vctl = r_vctl
  end
  set name_i = r_preset_vint_ohm_at{$v}
  set name_c = r_preset_vctl_ohm_at{$v}
  echo "$name_i = $&r_vint"
  echo "$name_c = $&r_vctl"
end
echo "r_preset_vint_worst_ohm = $&worst_vint"
echo "r_preset_vctl_worst_ohm = $&worst_vctl"
.endc

.end
