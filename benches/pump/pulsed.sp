pump in lock, the pfd at zero offset at 50 MHz into the loop filter
.include corner.spice
.include ../../spice/pump.spice
.include ../../spice/pfd.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param ip=30u
.param frac=0.515
.param v0={frac*vdd}
.options method=trap

* supplies, the pump on its own source for power
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
ven en 0 {vdd}

* converter pump branch stand-in
ib ipump 0 {ip}

* the pfd, reference and feedback edges together at 50 MHz through kit inverters
vref_src refs 0 pulse({vdd} 0 2n 100p 100p 10n 20n)
vfb_src fbs 0 pulse({vdd} 0 2n 100p 100p 10n 20n)
xir refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xif fbs 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
vrst rst 0 0
xpfd ref fb rst upd upbd dnd dnbd late vdd 0 pfd
cwl late 0 5f
vmu upd up 0
vmub upbd upb 0
vmd dnd dn 0
vmdb dnbd dnb 0

* wires between blocks, ahead of the input charge sense
cwu upd 0 5f
cwub upbd 0 5f
cwd dnd 0 5f
cwdb dnbd 0 5f
cwc vctl 0 5f
cwi ipump 0 5f

* device under test
xdut up upb dn dnb en vctl ipump vddp 0 pump
vq vctl vf 0

* dc copies for i_up and i_dn
vhold hold 0 {v0}
ibu ipu 0 {ip}
ibd ipd 0 {ip}
rupa vdd upa 50
rupba 0 upba 50
rdna 0 dna 50
rdnba vdd dnba 50
rupb 0 upb_b 50
rupbb vdd upbb_b 50
rdnb vdd dnb_b 50
rdnbb 0 dnbb_b 50
xcu upa upba dna dnba en vctlu ipu vdd 0 pump
vsu hold vctlu 0
xcd upb_b upbb_b dnb_b dnbb_b en vctld ipd vdd 0 pump
vsd vctld hold 0

* loop filter stand-in, 4.5 kohm and 110 pF, 2.8 pF on vctl
xr vf fm 0 sky130_fd_pr__res_high_po w=1.41 l=18.4
xc fm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=61
xc2 vf 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=23 m=2
.ic v(vf)={v0} v(fm)={v0}

.control
set noaskquit
let worst = 0
foreach ipv 15u 30u 80u
  foreach frac 0.29 0.515 0.74
    alterparam ip = $ipv
    alterparam frac = $frac
    reset
    tran 5p 242n
    let vh = v(vdd)[0]
    let vhalf = vh / 2
    meas tran q integ i(vq) from=82n to=242n
    meas tran wup trig v(up) val=$&vhalf rise=5 targ v(up) val=$&vhalf fall=5
    meas tran wdn trig v(dn) val=$&vhalf rise=5 targ v(dn) val=$&vhalf fall=5
    meas tran ivdd avg i(vddp) from=82n to=242n
    meas tran vstart find v(vctl) at=82n
    * each gate charges and discharges once a comparison, so half the moved charge is c v
    let au = abs(i(vmu))
    let aub = abs(i(vmub))
    let ad = abs(i(vmd))
    let adb = abs(i(vmdb))
    meas tran qu integ au from=81.9n to=83n
    meas tran qub integ aub from=81.9n to=83n
    meas tran qd integ ad from=81.9n to=83n
    meas tran qdb integ adb from=81.9n to=83n
    meas tran iup avg i(vsu) from=82n to=242n
    meas tran idn avg i(vsd) from=82n to=242n
    let ipn = $ipv
    * i_pump is the mean of the two legs, 32/36 of the branch
    let ipump = -(iup + idn) / 2
    let spe = 1e12 * (q / 8) / ipump
    let qfc = 1e15 * q / 8
    let ipu = ipn * 1e6
    let ipp = ipump * 1e6
    let pw = -1e6 * ivdd * vh
    let wu = 1e12 * wup
    let wd = 1e12 * wdn
    echo "branch_ua = $&ipu"
    echo "i_pump_ua = $&ipp"
    echo "vctl = $&vstart"
    echo "up_width_ps = $&wu"
    echo "dn_width_ps = $&wd"
    echo "q_fc = $&qfc"
    echo "spe_ps = $&spe"
    echo "power_uw = $&pw"
    let cu = 1e15 * qu / 2 / vh
    let cub = 1e15 * qub / 2 / vh
    let cd = 1e15 * qd / 2 / vh
    let cdb = 1e15 * qdb / 2 / vh
    echo "cin_up_ff = $&cu"
    echo "cin_upb_ff = $&cub"
    echo "cin_dn_ff = $&cd"
    echo "cin_dnb_ff = $&cdb"
    if abs(spe) > worst
      let worst = abs(spe)
    end
  end
end
echo "spe_ps_max = $&worst"
.endc
.end
