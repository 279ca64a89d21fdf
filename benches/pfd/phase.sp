pfd sweep of the phase offset at 50 MHz, pulse widths, reset delay, output skews, late and power
.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/pfd.spice
.options method=trap

* pe is the phase error in ns, positive when ref leads
.param pe=0
.param tedge=6n

* supplies, the pfd on its own source for power
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* reference and divider output, 100 ps edges through 50 ohm and a kit inverter
vref_src ref_src 0 pulse({vdd} 0 {tedge} 100p 100p 9.9n 20n)
rref ref_src ref_drv 50
xref_inv ref_drv 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vfb_src fb_src 0 pulse({vdd} 0 {tedge+pe*1n} 100p 100p 9.9n 20n)
rfb fb_src fb_drv 50
xfb_inv fb_drv 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

* rst clears the flops for the first nanosecond, then the logic holds it low
vrst_src rst_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)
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
* errors are given as offsets so that compose sees no negative numbers
compose offsets values 0 1 2 2.5 3 3.5 4 5 6
let i = 0
let fails = 0
foreach tag m3ns m2ns m1ns m0p5ns 0ns p0p5ns p1ns p2ns p3ns
  let pv = offsets[i] - 3
  alterparam pe = $&pv
  reset
  tran 5p 100n 0 10p
  let hv = v(vdd)[0]*0.5

  * edges of the fourth cycle, a failed measure keeps the -1
  let t_ref = -1
  let t_fb = -1
  let t_up_r = -1
  let t_up_f = -1
  let t_upb_f = -1
  let t_upb_r = -1
  let t_dn_r = -1
  let t_dn_f = -1
  let t_dnb_f = -1
  let t_dnb_r = -1
  let late_peak = -1
  let up_peak = -1
  let dn_peak = -1
  meas tran t_ref when v(ref)=$&hv rise=1 td=60n
  meas tran t_fb when v(fb)=$&hv rise=1 td=60n
  meas tran t_up_r when v(up)=$&hv rise=1 td=60n
  meas tran t_up_f when v(up)=$&hv fall=1 td=60n
  meas tran t_upb_f when v(upb)=$&hv fall=1 td=60n
  meas tran t_upb_r when v(upb)=$&hv rise=1 td=60n
  meas tran t_dn_r when v(dn)=$&hv rise=1 td=60n
  meas tran t_dn_f when v(dn)=$&hv fall=1 td=60n
  meas tran t_dnb_f when v(dnb)=$&hv fall=1 td=60n
  meas tran t_dnb_r when v(dnb)=$&hv rise=1 td=60n
  meas tran late_peak max v(late) from=60n to=80n
  meas tran up_peak max v(up) from=60n to=80n
  meas tran dn_peak max v(dn) from=60n to=80n
  let ok = (t_ref gt 0) & (t_fb gt 0) & (t_up_r gt 0) & (t_up_f gt 0) & (t_upb_f gt 0) & (t_upb_r gt 0)
  let ok = ok & (t_dn_r gt 0) & (t_dn_f gt 0) & (t_dnb_f gt 0) & (t_dnb_r gt 0) & (late_peak gt 0)
  let ok = ok & (t_up_f gt t_up_r) & (t_dn_f gt t_dn_r) & (t_up_r lt 80n) & (t_dn_r lt 80n)

  if ok
    let up_w = (t_up_f - t_up_r)*1e12
    let dn_w = (t_dn_f - t_dn_r)*1e12
    let last_rise = t_up_r
    if t_dn_r gt t_up_r
      let last_rise = t_dn_r
    end
    let first_fall = t_up_f
    if t_dn_f lt t_up_f
      let first_fall = t_dn_f
    end
    let reset_delay = (first_fall - last_rise)*1e12

    * time both pump switches steer toward vctl, from the later of upb falling and dn rising
    * to the earlier of up falling and dnb rising
    let steer_on = t_upb_f
    if t_dn_r gt t_upb_f
      let steer_on = t_dn_r
    end
    let steer_off = t_up_f
    if t_dnb_r lt t_up_f
      let steer_off = t_dnb_r
    end
    let steer_overlap = (steer_off - steer_on)*1e12
    let s1 = (t_upb_f - t_up_r)*1e12
    let s2 = (t_upb_r - t_up_f)*1e12
    let s3 = (t_dnb_f - t_dn_r)*1e12
    let s4 = (t_dnb_r - t_dn_f)*1e12
    let d_up = (t_up_r - t_ref)*1e12
    let d_dn = (t_dn_r - t_fb)*1e12
    let late_w = 0
    if late_peak gt hv
      let t_late_r = -1
      let t_late_f = -1
      meas tran t_late_r when v(late)=$&hv rise=1 td=60n
      meas tran t_late_f when v(late)=$&hv fall=1 td=60n
      let late_w = (t_late_f - t_late_r)*1e12
      if (t_late_r lt 0) | (t_late_f lt t_late_r)
        let fails = fails + 1
        echo "late_width_ps_at_$tag = failed"
      end
    end
    echo "up_width_ps_at_$tag = $&up_w"
    echo "dn_width_ps_at_$tag = $&dn_w"
    echo "reset_delay_ps_at_$tag = $&reset_delay"
    echo "steer_overlap_ps_at_$tag = $&steer_overlap"
    echo "skew_up_rise_ps_at_$tag = $&s1"
    echo "skew_up_fall_ps_at_$tag = $&s2"
    echo "skew_dn_rise_ps_at_$tag = $&s3"
    echo "skew_dn_fall_ps_at_$tag = $&s4"
    let skew_max = abs(s1)
    if abs(s2) gt skew_max
      let skew_max = abs(s2)
    end
    if abs(s3) gt skew_max
      let skew_max = abs(s3)
    end
    if abs(s4) gt skew_max
      let skew_max = abs(s4)
    end
    echo "skew_max_ps_at_$tag = $&skew_max"
    echo "ref_to_up_ps_at_$tag = $&d_up"
    echo "fb_to_dn_ps_at_$tag = $&d_dn"
    echo "up_peak_v_at_$tag = $&up_peak"
    echo "dn_peak_v_at_$tag = $&dn_peak"
    echo "late_peak_v_at_$tag = $&late_peak"
    echo "late_width_ps_at_$tag = $&late_w"
  else
    let fails = fails + 1
    echo "phase_sweep_at_$tag = failed"
  end

  * supply power over three reference cycles in lock
  if pv eq 0
    let i_pfd = 1
    meas tran i_pfd avg i(vddp) from=40n to=100n
    if i_pfd lt 0
      let power = -i_pfd*v(vdd)[0]*1e6
      echo "power_uw_at_0ns = $&power"
    else
      let fails = fails + 1
      echo "power_uw_at_0ns = failed"
    end
  end
  let i = i + 1
end
echo "phase_sweep_failures = $&fails"
.endc
.end
