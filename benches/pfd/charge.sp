pfd into the pump at the lock point, charge per comparison over a feedback offset sweep
.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/pfd.spice
.include ../../spice/pump.spice
.options method=trap

* the feedback offset walks by step each cycle, positive when ref leads;
* the first two cycles are lead-in, the next 121 sweep -600 ps to +600 ps
.param tper=20n
.param tedge=6n
.param step=10p
.param first=-620p
.param ncyc=123
* lock point, the pump current of the n = 16 lock and vctl at half the supply
.param ip=30u
.param frac=0.5
* dc currents: ref held off for ten cycles so that dn stays on, then fb held off so that up does
.param t_dn={tedge+ncyc*tper-2n}
.param t_up={t_dn+10*tper}
.param tstop={t_up+11*tper}
.csparam tper={tper}
.csparam tedge={tedge}
.csparam step={step}
.csparam first={first}
.csparam ncyc={ncyc}
.csparam t_dn={t_dn}
.csparam t_up={t_up}
.csparam tstop={tstop}

* supplies
vdd vdd 0 {vdd}

* reference and divider output, 100 ps edges through 50 ohm and a kit inverter
vref_run ref_run 0 pulse({vdd} 0 {tedge} 100p 100p {tper/2-100p} {tper})
bref ref_src 0 v = (time >= t_dn) && (time < t_up) ? vdd : v(ref_run)
rref ref_src ref_drv 50
xref_inv ref_drv 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vfb_run fb_run 0 pulse({vdd} 0 {tedge+first} 100p 100p {tper/2-100p} {tper+step})
bfb fb_src 0 v = time >= t_up ? vdd : v(fb_run)
rfb fb_src fb_drv 50
xfb_inv fb_drv 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

* rst clears the flops for the first nanosecond
vrst_src rst_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)
rrst rst_src rst_drv 50
xrst_inv rst_drv 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2

* device under test, the pfd with the pump as its load
xpfd ref fb rst up upb dn dnb late vdd 0 pfd
xpump up upb dn dnb en vctl ipump vdd 0 pump
cwup up 0 5f
cwupb upb 0 5f
cwdn dn 0 5f
cwdnb dnb 0 5f

* pump enabled, its current from a source, vctl held at the lock point
ven en_src 0 {vdd}
ren en_src en 50
ib ipump 0 {ip}
vctl vctl 0 {frac*vdd}

* lock logic input and wire on late
xlate_load late 0 0 vdd vdd late_q sky130_fd_sc_hd__inv_2
cwlate late 0 5f

.control
* tmax is 10 ps as in the other pfd decks; the charge is the vctl source's current over each cycle
tran 5p $&tstop 0 10p
let hv = v(vdd)[0]*0.5
let fails = 0
let vc = v(vctl)[0]
echo "vctl_v = $&vc"
let ipn = @ib[dc]*1e6
echo "ipump_source_ua = $&ipn"

* dc currents with one switch pair held on, over the last 6 ns before each hold ends
let t1 = t_up - 8n
let t2 = t_up - 2n
let t3 = tstop - 8n
let t4 = tstop - 2n
let t5 = t_up - 48n
let t6 = t_up - 42n
let i_dn = 1
let i_up = -1
let i_dn_early = 1
meas tran i_dn avg i(vctl) from=$&t1 to=$&t2
meas tran i_dn_early avg i(vctl) from=$&t5 to=$&t6
meas tran i_up avg i(vctl) from=$&t3 to=$&t4
if (i_dn ge 0) | (i_up le 0)
  let fails = fails + 1
  echo "dc_currents = failed"
end
let i_dn = -i_dn
let i_pump = (i_up + i_dn)/2
let mis = (i_up - i_dn)/i_pump
let drift = 100*abs(i_dn + i_dn_early)/i_pump
let pu = i_up*1e6
let pd = i_dn*1e6
let pp = i_pump*1e6
let pm = 100*mis
echo "i_up_ua = $&pu"
echo "i_dn_ua = $&pd"
echo "i_pump_ua = $&pp"
echo "mismatch_pct = $&pm"
echo "dn_hold_drift_pct = $&drift"

* reset delay at zero offset
let tz = tedge - first/step*tper - 1n
let t_up_r = -1
let t_up_f = -1
let t_dn_r = -1
let t_dn_f = -1
meas tran t_up_r when v(up)=$&hv rise=1 td=$&tz
meas tran t_up_f when v(up)=$&hv fall=1 td=$&tz
meas tran t_dn_r when v(dn)=$&hv rise=1 td=$&tz
meas tran t_dn_f when v(dn)=$&hv fall=1 td=$&tz
if (t_up_r lt 0) | (t_dn_r lt 0) | (t_up_f lt t_up_r) | (t_dn_f lt t_dn_r)
  let fails = fails + 1
  echo "reset_delay = failed"
end
let last_rise = t_up_r
if t_dn_r gt t_up_r
  let last_rise = t_dn_r
end
let first_fall = t_up_f
if t_dn_f lt t_up_f
  let first_fall = t_dn_f
end
let t_rst = first_fall - last_rise
let pr = t_rst*1e12
echo "reset_delay_ps = $&pr"

* steering times at zero offset, upb falling to up falling and dn rising to dnb rising
let t_upb_f = -1
let t_dnb_r = -1
meas tran t_upb_f when v(upb)=$&hv fall=1 td=$&tz
meas tran t_dnb_r when v(dnb)=$&hv rise=1 td=$&tz
if (t_upb_f lt 0) | (t_dnb_r lt 0)
  let fails = fails + 1
  echo "steering_times = failed"
end
let su = (t_up_f - t_upb_f)*1e12
let sd = (t_dnb_r - t_dn_r)*1e12
echo "up_steer_ps = $&su"
echo "dn_steer_ps = $&sd"

* charge per comparison, from 2 ns before one ref edge to 2 ns before the next,
* and the current still flowing in the last 4 ns of each cycle
let npts = ncyc - 2
let x = vector(npts)
let q = vector(npts)
let tail = 0
let k = 0
while k lt npts
  let t_a = tedge + (k + 2)*tper - 2n
  let t_b = t_a + tper
  let t_c = t_b - 4n
  let qk = 1
  let ik = 1
  meas tran qk integ i(vctl) from=$&t_a to=$&t_b
  meas tran ik avg i(vctl) from=$&t_c to=$&t_b
  if (qk eq 1) | (ik eq 1)
    let fails = fails + 1
    echo "charge_cycle = failed"
  end
  let x[k] = first + (k + 2)*step
  let q[k] = qk
  if abs(ik) gt tail
    let tail = abs(ik)
  end
  let px = x[k]*1e12
  let pq = qk*1e15
  let pe = qk/i_pump*1e12
  echo "offset_ps = $&px"
  echo "charge_fc = $&pq"
  echo "charge_over_ipump_ps = $&pe"
  let k = k + 1
end
let pt = tail*1e9
echo "tail_current_na_max = $&pt"

* offset of zero charge, the crossing nearest zero offset
let x0 = 1
let k = 0
while k lt npts - 1
  if (q[k] le 0) & (q[k + 1] gt 0)
    let xc = x[k] - q[k]*(x[k + 1] - x[k])/(q[k + 1] - q[k])
    if abs(xc) lt abs(x0)
      let x0 = xc
    end
  end
  let k = k + 1
end
if x0 eq 1
  let fails = fails + 1
  echo "zero_offset_ps = failed"
end

* least-squares slope over 150 ps either side of the zero, over i_pump, and over 60 ps
let w = abs(x - x0) le 150p
let n = mean(w)
let mx = mean(w*x)/n
let mq = mean(w*q)/n
let slope = mean(w*(x - mx)*(q - mq))/mean(w*(x - mx)*(x - mx))/i_pump
let fit = w*((q - mq)/i_pump - slope*(x - mx))
let resid = vecmax(abs(fit))*1e12
echo "slope_over_ipump = $&slope"
echo "fit_residual_ps = $&resid"
let w = abs(x - x0) le 60p
let n = mean(w)
let mx = mean(w*x)/n
let mq = mean(w*q)/n
let slope_near = mean(w*(x - mx)*(q - mq))/mean(w*(x - mx)*(x - mx))/i_pump
echo "slope_over_ipump_60ps = $&slope_near"

* zero of charge against the pump's own offset
let pz = x0*1e12
let pump_offset = -mis*t_rst*1e12
let limit = abs(mis)*t_rst*1e12 + 10
let off_skew = pz - pump_offset
echo "zero_offset_ps = $&pz"
echo "pump_offset_ps = $&pump_offset"
echo "zero_beyond_pump_ps = $&off_skew"
echo "zero_limit_ps = $&limit"
echo "charge_failures = $&fails"
.endc
.end
