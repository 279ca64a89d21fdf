converter transfer, gate capacitance on vctl and residual currents with en low
* run from a folder holding corner.spice and point.spice (band, vctl_set), as for the tuning deck
.include corner.spice
.include point.spice
.include ../../spice/vco.spice

* supplies
vsup vdd 0 {vdd}

* stimulus
vctl vctl 0 dc {vctl_set} ac 1
ven en 0 {vdd}
vb0 band0 0 {vdd*(band-2*floor(band/2))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd*floor(band/4)}

* pump diode stand-in, ring held at a typical vring
xmpump ipump_m ipump_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vipump ipump_m ipump 0
vring vring 0 1.2

* the drawn block's converter and mirror, without its ring
xconv vctl ipump dmir en on0 on1 on2 vdd 0 vco_conv
xbias dmir vring en band0 band1 band2 on0 on1 on2 vdd 0 vco_bias

.csparam vddv={vdd}
.csparam vctl_point={vctl_set}

.control
* plots change with every analysis, so keep the numbers in variables
set vdd_s = "$&vddv"
set vctl_s = "$&vctl_point"

* gate capacitance at the point
op
ac lin 1 1e6 1e6
let c_vctl_pf = -imag(i(vctl))/(2*pi*1e6)*1e12
echo "c_vctl_pf = $&c_vctl_pf"

* gate capacitance and kappa = d v(rs) / d vctl across the base unit's pump chain, at codes 0, 16 and 31
foreach code 0 16 31
  let vc = $vdd_s*(0.29+0.45*$code/31)
  let vlo = vc-0.005
  let vhi = vc+0.005
  set vc_s = "$&vc"
  set vlo_s = "$&vlo"
  set vhi_s = "$&vhi"
  alter vctl dc=$vc_s
  op
  ac lin 1 1e6 1e6
  let c_pf = -imag(i(vctl))/(2*pi*1e6)*1e12
  echo "c_vctl_pf_code$code = $&c_pf"
  alter vctl dc=$vlo_s
  op
  let rs = v(xconv.xu0.sp)-v(xconv.xu0.bp)
  set rs_lo = "$&rs"
  let ip = i(vipump)
  set ip_lo = "$&ip"
  alter vctl dc=$vhi_s
  op
  let rs_hi = v(xconv.xu0.sp)-v(xconv.xu0.bp)
  let ip_hi = i(vipump)
  let kappa = (rs_hi-$rs_lo)/0.01
  let gm_rs = kappa/(1-kappa)
  let v_rs = (rs_hi+$rs_lo)/2
  let i_pump_ua = (ip_hi+$ip_lo)/2*1e6
  echo "kappa_code$code = $&kappa"
  echo "gm_rs_code$code = $&gm_rs"
  echo "v_rs_code$code = $&v_rs"
  echo "i_pump_ua_code$code = $&i_pump_ua"
end

* residual currents with en low
alter vctl dc=$vctl_s
alter ven dc=0
op
let i_pump_off_na = i(vipump)*1e9
let i_ring_off_na = i(vring)*1e9
let i_vdd_off_na = -i(vsup)*1e9
echo "i_pump_off_na = $&i_pump_off_na"
echo "i_ring_off_na = $&i_ring_off_na"
echo "i_vdd_off_na = $&i_vdd_off_na"
.endc
.end
