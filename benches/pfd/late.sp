pfd late output, threshold pulse width by bisection and checks at 0.8 ns and 1.2 ns
.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/pfd.spice
.options method=trap

* pe is the phase error in ns, positive when ref leads
.param pe=0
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

* rst clears the flops for the first nanosecond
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
* every run measures the second cycle, whose edges are at 26 ns and 26 ns + pe
* loop variables are made before the first analysis so that they outlive each run's plot
let fails = 0
let sgn = 1
let step = 0
let guess = 0
let width = 0
* a pulse runs from the edge that turns its pump switch pair toward vctl to the edge that turns it back:
* upb falling to up falling, and dn rising to dnb rising
set first = upb
set first_edge = fall
set last = up
set last_edge = fall
foreach side _up _dn

  * bisection on the phase error for the pulse width where late first reaches vdd/2
  let lo = 0.2
  let hi = 1.6
  let w_lo = -1
  let w_hi = -1
  let k = 0
  while k lt 8
    let mid = (lo + hi)/2
    let pv = sgn*mid
    alterparam pe = $&pv
    reset
    tran 5p 34n 0 10p
    let hv = v(vdd)[0]*0.5
    let t_r = -1
    let t_f = -1
    let late_peak = -1
    meas tran t_r when v($first)=$&hv $first_edge=1 td=25n
    meas tran t_f when v($last)=$&hv $last_edge=1 td=25n
    meas tran late_peak max v(late) from=25n to=34n
    if (t_r lt 0) | (t_f lt t_r) | (late_peak lt 0)
      let fails = fails + 1
      echo "late_bisection_run$side = failed"
    end
    let w = (t_f - t_r)*1e12
    if late_peak gt hv
      let hi = mid
      let w_hi = w
    else
      let lo = mid
      let w_lo = w
    end
    let k = k + 1
  end
  if (w_lo gt 0) & (w_hi gt 0)
    let threshold = (w_lo + w_hi)/2
    let spread = w_hi - w_lo
    echo "late_threshold_ps$side = $&threshold"
    echo "late_threshold_bracket_ps$side = $&spread"
  else
    let fails = fails + 1
    echo "late_threshold_ps$side = failed"
  end

  * pulses of 0.8 ns and 1.2 ns, two correction steps on the phase error
  foreach target 800 1200
    let guess = sgn*($target - 250)/1000
    let step = 0
    while step lt 3
      alterparam pe = $&guess
      reset
      tran 5p 34n 0 10p
      let hv = v(vdd)[0]*0.5
      let t_r = -1
      let t_f = -1
      let late_peak = -1
      meas tran t_r when v($first)=$&hv $first_edge=1 td=25n
      meas tran t_f when v($last)=$&hv $last_edge=1 td=25n
      meas tran late_peak max v(late) from=25n to=34n
      let width = (t_f - t_r)*1e12
      let guess = guess + sgn*($target - width)/1000
      let step = step + 1
    end
    if (t_r lt 0) | (t_f lt t_r) | (late_peak lt 0)
      let fails = fails + 1
      echo "late_check_at_$target$side = failed"
    else
      echo "pulse_width_ps_at_$target$side = $&width"
      echo "late_peak_v_at_$target$side = $&late_peak"
      if late_peak gt hv
        let t_lr = -1
        let t_lf = -1
        meas tran t_lr when v(late)=$&hv rise=1 td=25n
        meas tran t_lf when v(late)=$&hv fall=1 td=25n
        if (t_lr gt 0) & (t_lf gt t_lr)
          let t_in = t_lr + 100p
          let t_out = t_lf - 100p
          let t_after = t_lf + 100p
          let late_dip = -1
          let late_after = -1
          meas tran late_dip min v(late) from=$&t_in to=$&t_out
          meas tran late_after max v(late) from=$&t_after to=34n
          let rises = 1
          if late_dip lt hv
            let rises = rises + 1
          end
          if late_after gt hv
            let rises = rises + 1
          end
          let late_delay = (t_lr - t_r)*1e12
          let late_fall = (t_lf - t_f)*1e12
          echo "late_rises_at_$target$side = $&rises"
          echo "late_min_while_high_v_at_$target$side = $&late_dip"
          echo "late_rise_after_edge_ps_at_$target$side = $&late_delay"
          echo "late_fall_after_end_ps_at_$target$side = $&late_fall"
        else
          let fails = fails + 1
          echo "late_edges_at_$target$side = failed"
        end
      else
        echo "late_rises_at_$target$side = 0"
      end
    end
  end
  let sgn = -1
  set first = dn
  set first_edge = rise
  set last = dnb
  set last_edge = rise
end
echo "late_failures = $&fails"
.endc
.end
