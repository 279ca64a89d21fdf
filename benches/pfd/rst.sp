pfd rst, idle while held, release on a falling reference edge, clear during a pulse
.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/pfd.spice
.options method=trap

* pe is the phase error in ns, positive when ref leads; rst is high before t_off and after t_on
.param pe=2
.param t_off=36.3n
.param t_on=1
.param tedge=6n

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* reference and divider output, 100 ps edges through 50 ohm and a kit inverter
vref_src ref_src 0 pulse({vdd} 0 {tedge} 100p 100p 9.9n 20n)
rref ref_src ref_drv 50
xref_inv ref_drv 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vfb_src fb_src 0 pulse({vdd} 0 {tedge+pe*1n} 100p 100p 9.9n 20n)
rfb fb_src fb_drv 50
xfb_inv fb_drv 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

* rst from the logic, through 50 ohm and a kit inverter
vrst_src rst_src 0 pwl(0 0 {t_off} 0 {t_off+100p} {vdd} {t_on} {vdd} {t_on+100p} 0)
rrst rst_src rst_drv 50
xrst_inv rst_drv 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2

* device under test
xdut ref fb rst up upb dn dnb late vddp 0 pfd

* pump switch gates, one steering nfet and pfet on each output with its channel near vctl, and 5 fF of wire
vchan chan 0 {vdd/2}
xlup_n chan up chan 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlup_p chan up chan vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlupb_n chan upb chan 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlupb_p chan upb chan vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldn_n chan dn chan 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldn_p chan dn chan vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldnb_n chan dnb chan 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldnb_p chan dnb chan vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwup up 0 5f
cwupb upb 0 5f
cwdn dn 0 5f
cwdnb dnb 0 5f

* lock logic input and wire on late
xlate_load late 0 0 vdd vdd late_q sky130_fd_sc_hd__inv_2
cwlate late 0 5f

.control
* tmax is 10 ps because with tmax at the 5 ps step ngspice stopped on 'timestep too small'
* at a reference edge for some phase offsets
let fails = 0

* held from the start, released after a falling reference edge (ref high 26-36 ns, low 36-46 ns)
compose pes values 2 0 2 0
compose releases values 36.3 36.3 30.0 40.0
let i = 0
foreach tag ref_leads fb_leads early_release late_release
  let pv = pes[i]
  if i eq 1
    let pv = -2
  end
  if i eq 3
    let pv = -2
  end
  let tr = releases[i]*1e-9
  alterparam pe = $&pv
  alterparam t_off = $&tr
  alterparam t_on = 1
  reset
  tran 5p 60n 0 10p
  let hv = v(vdd)[0]*0.5

  * held: outputs low and both flops cleared
  let up_held = -1
  let dn_held = -1
  let late_held = -1
  let arm_up_held = -1
  let arm_dn_held = -1
  let t_rel = -1
  meas tran t_rel when v(rst)=$&hv fall=1
  meas tran up_held max v(up) from=2n to=$&tr
  meas tran dn_held max v(dn) from=2n to=$&tr
  meas tran late_held max v(late) from=2n to=$&tr
  meas tran arm_up_held max v(xdut.up_arm) from=2n to=$&tr
  meas tran arm_dn_held max v(xdut.dn_arm) from=2n to=$&tr

  * released: the next edges of ref and fb are the ones detected
  let t_ref = -1
  let t_fb = -1
  let t_up_r = -1
  let t_up_f = -1
  let t_dn_r = -1
  let t_dn_f = -1
  meas tran t_ref when v(ref)=$&hv rise=1 td=$&t_rel
  meas tran t_fb when v(fb)=$&hv rise=1 td=$&t_rel
  meas tran t_up_r when v(up)=$&hv rise=1 td=$&t_rel
  meas tran t_up_f when v(up)=$&hv fall=1 td=$&t_rel
  meas tran t_dn_r when v(dn)=$&hv rise=1 td=$&t_rel
  meas tran t_dn_f when v(dn)=$&hv fall=1 td=$&t_rel
  let ok = (t_rel gt 0) & (up_held gt -1) & (dn_held gt -1) & (late_held gt -1) & (arm_up_held gt -1) & (arm_dn_held gt -1)
  let ok = ok & (t_ref gt 0) & (t_fb gt 0) & (t_up_r gt 0) & (t_up_f gt t_up_r) & (t_dn_r gt 0) & (t_dn_f gt t_dn_r)
  if ok
    let up_delay = (t_up_r - t_ref)*1e12
    let dn_delay = (t_dn_r - t_fb)*1e12
    let up_w = (t_up_f - t_up_r)*1e12
    let dn_w = (t_dn_f - t_dn_r)*1e12
    let release = t_rel*1e9
    echo "rst_release_ns_$tag = $&release"
    echo "up_max_held_v_$tag = $&up_held"
    echo "dn_max_held_v_$tag = $&dn_held"
    echo "late_max_held_v_$tag = $&late_held"
    echo "arm_up_max_held_v_$tag = $&arm_up_held"
    echo "arm_dn_max_held_v_$tag = $&arm_dn_held"
    echo "first_up_after_next_ref_ps_$tag = $&up_delay"
    echo "first_dn_after_next_fb_ps_$tag = $&dn_delay"
    echo "first_up_width_ps_$tag = $&up_w"
    echo "first_dn_width_ps_$tag = $&dn_w"
  else
    let fails = fails + 1
    echo "rst_case_$tag = failed"
  end
  let i = i + 1
end

* rst raised in the middle of a 5 ns up pulse, held to 70 ns
alterparam pe = 5
alterparam t_off = 1n
alterparam t_on = 48n
reset
tran 5p 90n 0 10p
let hv = v(vdd)[0]*0.5
let t_set = -1
let t_clear = -1
let up_after = -1
let dn_after = -1
meas tran t_set when v(rst)=$&hv rise=1 td=40n
meas tran t_clear when v(up)=$&hv fall=1 td=47n
meas tran up_after max v(up) from=49n to=90n
meas tran dn_after max v(dn) from=49n to=90n
if (t_set gt 0) & (t_clear gt t_set) & (up_after gt -1) & (dn_after gt -1)
  let clear = (t_clear - t_set)*1e12
  echo "up_clear_after_rst_ps = $&clear"
  echo "up_max_after_clear_v = $&up_after"
  echo "dn_max_after_clear_v = $&dn_after"
else
  let fails = fails + 1
  echo "rst_clear_case = failed"
end
echo "rst_failures = $&fails"
.endc
.end
