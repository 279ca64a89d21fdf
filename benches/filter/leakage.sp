filter leakage onto vctl and vint, preset off

.include corner.spice
.include ../../spice/filter.spice

.param band=0
.param fv=0.515
.param fd=0.515

* supply
vdd vdd 0 {vdd}

* vctl and vint held together, dac port held apart
vhctl vctl 0 {fv*vdd}
vhint vint 0 {fv*vdd}
vdac dac 0 {fd*vdd}

* preset off, band bits through 50 ohm
vpreset npreset 0 0
rpreset npreset preset 50
vb0 nb0 0 {vdd*(band - 2*floor(band/2))}
vb1 nb1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 nb2 0 {vdd*floor(band/4)}
rb0 nb0 band0 50
rb1 nb1 band1 50
rb2 nb2 band2 50

xfilter vctl vint dac band0 band1 band2 preset vdd 0 filter

.control
set num_threads=1
* current into each node from the filter in na, window in thousandths of vdd
let worst_vctl = 0
let worst_vint = 0
foreach b 0 7
  foreach v 290 515 740
    foreach d 290 515 740
      let fvv = $v/1000
      let fdd = $d/1000
      alterparam band = $b
      alterparam fv = $&fvv
      alterparam fd = $&fdd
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
      if $v = $d
        set name_c = leak_vctl_na_band{$b}_at{$v}
        set name_i = leak_vint_na_band{$b}_at{$v}
        echo "$name_c = $&lc"
        echo "$name_i = $&li"
      end
    end
  end
end
echo "leak_vctl_worst_na = $&worst_vctl"
echo "leak_vint_worst_na = $&worst_vint"
.endc

.end
