pump enable step with up and dn idle, vctl on the loop filter and the converter's pump branch
.include corner.spice
.include ../../spice/pump.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param frac=0.505
.param v0={frac*vdd}
.param ten=150n
.options method=trap

* supply
vdd vdd 0 {vdd}

* pfd stand-in, up and dn held low
xiu vdd 0 0 vdd vdd upd sky130_fd_sc_hd__inv_2
xiub 0 0 0 vdd vdd upbd sky130_fd_sc_hd__inv_2
xid vdd 0 0 vdd vdd dnd sky130_fd_sc_hd__inv_2
xidb 0 0 0 vdd vdd dnbd sky130_fd_sc_hd__inv_2

* en rises at ten, after the bias has settled with en low
vens enx 0 pulse({vdd} 0 {ten} 100p 100p 1 2)
xie enx 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* wires between blocks
cwu upd 0 5f
cwub upbd 0 5f
cwd dnd 0 5f
cwdb dnbd 0 5f
cwe en 0 5f
cwc vctl 0 5f
cwi ipump 0 5f

* device under test
xdut upd upbd dnd dnbd en vctl ipump vdd 0 pump

* converter pump branch at band 4, eight cells of one lvt nfet over ten 12 kohm segments
xmc ipump vctl sc sc sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8
xrc0 sc c1 0 sky130_fd_pr__res_high_po w=0.69 l=24.4 m=8 mult=8
xrc1 c1 c2 0 sky130_fd_pr__res_high_po w=0.69 l=24.4 m=8 mult=8
xrc2 c2 c3 0 sky130_fd_pr__res_high_po w=0.69 l=24.4 m=8 mult=8
xrc3 c3 c4 0 sky130_fd_pr__res_high_po w=0.69 l=24.4 m=8 mult=8
xrc4 c4 c5 0 sky130_fd_pr__res_high_po w=0.69 l=24.4 m=8 mult=8
xrc5 c5 c6 0 sky130_fd_pr__res_high_po w=0.69 l=24.4 m=8 mult=8
xrc6 c6 c7 0 sky130_fd_pr__res_high_po w=0.69 l=24.4 m=8 mult=8
xrc7 c7 c8 0 sky130_fd_pr__res_high_po w=0.69 l=24.4 m=8 mult=8
xrc8 c8 c9 0 sky130_fd_pr__res_high_po w=0.69 l=24.4 m=8 mult=8
xrc9 c9 0 0 sky130_fd_pr__res_high_po w=0.69 l=24.4 m=8 mult=8

* loop filter stand-in, 4.5 kohm and 110 pF, 2.8 pF on vctl
xr vctl fm 0 sky130_fd_pr__res_high_po w=1.41 l=18.4
xc fm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=61
xc2 vctl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=23 m=2
.ic v(vctl)={v0} v(fm)={v0}

.control
set noaskquit
let kick_worst = 0
let step_worst = 0
let failed = 0
foreach frac 0.29 0.505 0.74
  alterparam frac = $frac
  reset
  tran 10p 400n
  let vh = v(vdd)[0]
  let vhalf = vh / 2

  * a failed meas keeps the value it had, so each one starts from a marker
  let ten_cross = -1e3
  let vc0 = -1e3
  let ip0 = -1e3
  let vbn0 = -1e3
  let vcmax = -1e3
  let vcmin = -1e3
  let ipmax = -1e3
  let ipmin = -1e3
  let vbnmax = -1e3
  let vbnmin = -1e3
  let vc1 = -1e3
  meas tran ten_cross when v(en)=$&vhalf rise=1
  let t0 = ten_cross
  let tb = t0 - 1n
  let tk = t0 + 100n
  let ta = t0 + 200n
  meas tran vc0 find v(vctl) at=$&tb
  meas tran ip0 find v(ipump) at=$&tb
  meas tran vbn0 find v(xdut.vbn) at=$&tb
  meas tran vcmax max v(vctl) from=$&t0 to=$&tk
  meas tran vcmin min v(vctl) from=$&t0 to=$&tk
  meas tran ipmax max v(ipump) from=$&t0 to=$&tk
  meas tran ipmin min v(ipump) from=$&t0 to=$&tk
  meas tran vbnmax max v(xdut.vbn) from=$&t0 to=$&tk
  meas tran vbnmin min v(xdut.vbn) from=$&t0 to=$&tk
  meas tran vc1 find v(vctl) at=$&ta
  let missing = (ten_cross lt -100) + (vc0 lt -100) + (ip0 lt -100) + (vbn0 lt -100) + (vcmax lt -100) + (vcmin lt -100) + (ipmax lt -100) + (ipmin lt -100) + (vbnmax lt -100) + (vbnmin lt -100) + (vc1 lt -100)
  let failed = failed + missing

  let kick = 1e3 * (vcmax - vcmin + abs(vcmax + vcmin - 2 * vc0)) / 2
  let step = 1e3 * (vc1 - vc0)
  let ipsw = 1e3 * (ipmax - ipmin + abs(ipmax + ipmin - 2 * ip0)) / 2
  let vbnsw = 1e3 * (vbnmax - vbnmin + abs(vbnmax + vbnmin - 2 * vbn0)) / 2
  echo "vctl = $&vc0"
  echo "ipump_v = $&ip0"
  echo "kick_mv = $&kick"
  echo "step_mv = $&step"
  echo "ipump_swing_mv = $&ipsw"
  echo "vbn_swing_mv = $&vbnsw"
  if kick > kick_worst
    let kick_worst = kick
  end
  if abs(step) > step_worst
    let step_worst = abs(step)
  end
end
echo "meas_failed = $&failed"
echo "kick_mv_max = $&kick_worst"
echo "step_mv_max = $&step_worst"
.endc
.end
