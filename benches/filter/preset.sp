preset settling, dac driving the filter at bands 7 and 0, 8 lsb steps

.include corner.spice
.include ../../spice/dac.spice
.include ../../spice/filter.spice

.param band=7
.param code_a=12
.param code_b=20
.param t_up=20n
.param t_down=1020n
.param lsb={0.45*vdd/31}

* supply
vdd vdd 0 {vdd}

* code steps a to b at t_up and back at t_down, 100 ps edges through 50 ohm
.param b0a={floor(code_a/1) - 2*floor(code_a/2)}  b0b={floor(code_b/1) - 2*floor(code_b/2)}
.param b1a={floor(code_a/2) - 2*floor(code_a/4)}  b1b={floor(code_b/2) - 2*floor(code_b/4)}
.param b2a={floor(code_a/4) - 2*floor(code_a/8)}  b2b={floor(code_b/4) - 2*floor(code_b/8)}
.param b3a={floor(code_a/8) - 2*floor(code_a/16)} b3b={floor(code_b/8) - 2*floor(code_b/16)}
.param b4a={floor(code_a/16)}                      b4b={floor(code_b/16)}
vc0 nc0 0 pwl(0 {vdd*b0a} {t_up} {vdd*b0a} {t_up+100p} {vdd*b0b} {t_down} {vdd*b0b} {t_down+100p} {vdd*b0a})
vc1 nc1 0 pwl(0 {vdd*b1a} {t_up} {vdd*b1a} {t_up+100p} {vdd*b1b} {t_down} {vdd*b1b} {t_down+100p} {vdd*b1a})
vc2 nc2 0 pwl(0 {vdd*b2a} {t_up} {vdd*b2a} {t_up+100p} {vdd*b2b} {t_down} {vdd*b2b} {t_down+100p} {vdd*b2a})
vc3 nc3 0 pwl(0 {vdd*b3a} {t_up} {vdd*b3a} {t_up+100p} {vdd*b3b} {t_down} {vdd*b3b} {t_down+100p} {vdd*b3a})
vc4 nc4 0 pwl(0 {vdd*b4a} {t_up} {vdd*b4a} {t_up+100p} {vdd*b4b} {t_down} {vdd*b4b} {t_down+100p} {vdd*b4a})
rc0 nc0 code0 50
rc1 nc1 code1 50
rc2 nc2 code2 50
rc3 nc3 code3 50
rc4 nc4 code4 50

* enable and preset held high, band bits, all through 50 ohm
vhigh nhigh 0 {vdd}
ren nhigh en 50
rpreset nhigh preset 50
vb0 nb0 0 {vdd*(band - 2*floor(band/2))}
vb1 nb1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 nb2 0 {vdd*floor(band/4)}
rb0 nb0 band0 50
rb1 nb1 band1 50
rb2 nb2 band2 50

xdac code0 code1 code2 code3 code4 en 0 dac vdd 0 dac
xfilter vctl vint dac band0 band1 band2 preset vdd 0 filter

* converter gates on vctl, about 1 pf of inverted nfet
xgates 0 vctl 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1.2 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.options method=trap
.control
set num_threads=1
* steps of 8 codes up and back, in the lower, middle and upper window
* band 7 holds the largest c, band 0 hangs the off legs on the dac node
compose starts values 4 12 20
foreach b 7 0
  alterparam band = $b
  let n = 0
  while n < 3
    let ca = starts[n]
    let cb = ca + 8
    alterparam code_a = $&cb
    alterparam code_b = $&cb
    reset
    op
    set v_b = $&v(vint)
    set vdd_v = $&v(vdd)
    alterparam code_a = $&ca
    alterparam code_b = $&cb
    reset
    op
    set v_a = $&v(vint)
    tran 0.2n 2020n
    let t_up_cross = 0
    let t_down_cross = 0
    let quarter = 0.45*$vdd_v/31/4
    let up_level = $v_b - quarter
    let down_level = $v_a + quarter
    meas tran t_up_cross when v(vint)=$&up_level cross=last from=20n to=1000n
    meas tran t_down_cross when v(vint)=$&down_level cross=last from=1020n to=2000n
    let settle_up_ns = (t_up_cross - 20n)*1e9
    let settle_down_ns = (t_down_cross - 1020n)*1e9
    let step_mv = ($v_b - $v_a)*1e3
    if settle_up_ns < 0 | settle_down_ns < 0
      echo "error: a settling measure did not run"
      quit 1
    end
    set c_a = $&ca
    set name_s = step_mv_band{$b}_code{$c_a}
    set name_u = settle_up_ns_band{$b}_code{$c_a}
    set name_d = settle_down_ns_band{$b}_code{$c_a}
    echo "$name_s = $&step_mv"
    echo "$name_u = $&settle_up_ns"
    echo "$name_d = $&settle_down_ns"
    let n = n + 1
  end
end
.endc

.end
