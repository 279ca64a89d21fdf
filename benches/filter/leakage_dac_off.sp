filter leakage onto vctl and vint with the dac disabled, as in lock

.include corner.spice
.include ../../spice/filter.spice
.include ../../spice/dac.spice

.param band=7
.param fv=0.515

* supply
vdd vdd 0 {vdd}

* vctl and vint held together
vhctl vctl 0 {fv*vdd}
vhint vint 0 {fv*vdd}

* preset off, dac disabled at code 16, band bits, all through 50 ohm
vlow nlow 0 0
vhigh nhigh 0 {vdd}
rpreset nlow preset 50
ren nlow en 50
rc0 nlow code0 50
rc1 nlow code1 50
rc2 nlow code2 50
rc3 nlow code3 50
rc4 nhigh code4 50
vb0 nb0 0 {vdd*(band - 2*floor(band/2))}
vb1 nb1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 nb2 0 {vdd*floor(band/4)}
rb0 nb0 band0 50
rb1 nb1 band1 50
rb2 nb2 band2 50

xfilter vctl vint dac band0 band1 band2 preset vdd 0 filter
xdac code0 code1 code2 code3 code4 en 0 dac vdd 0 dac

.control
set num_threads=1
* current into each node from the filter in na, window in thousandths of vdd
let worst_vctl = 0
let worst_vint = 0
foreach b 0 4 7
  foreach v 290 515 740
    let fvv = $v/1000
    alterparam band = $b
    alterparam fv = $&fvv
    reset
    op
    let lc = i(vhctl)*1e9
    let li = i(vhint)*1e9
    if abs(lc) > worst_vctl
      let worst_vctl = abs(lc)
    end
    if abs(li) > worst_vint
      let worst_vint = abs(li)
    end
    set name_c = leak_vctl_na_band{$b}_at{$v}
    set name_i = leak_vint_na_band{$b}_at{$v}
    set name_d = dac_node_v_band{$b}_at{$v}
    echo "$name_c = $&lc"
    echo "$name_i = $&li"
    echo "$name_d = $&v(dac)"
  end
end
echo "leak_vctl_worst_na = $&worst_vctl"
echo "leak_vint_worst_na = $&worst_vint"
.endc

.end
