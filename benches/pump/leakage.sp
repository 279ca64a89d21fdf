pump leakage into vctl with en low
.include corner.spice
.include ../../spice/pump.spice

.param ip=0

* supply
vdd vdd 0 {vdd}

* vctl across the window, 0.29 vdd to 0.74 vdd as x goes 0 to 1
vx x 0 0
ewin win 0 x 0 {0.45*vdd}
vlo ctl win {0.29*vdd}

* converter pump branch stand-in, run at 0 and at full current
ib ipump 0 {ip}

* static inputs through 50 ohm, en low
.param upv=0 dnv=0
vup upx 0 {upv*vdd}
vupb upbx 0 {vdd-upv*vdd}
vdn dnx 0 {dnv*vdd}
vdnb dnbx 0 {vdd-dnv*vdd}
rup upx up 50
rupb upbx upb 50
rdn dnx dn 50
rdnb dnbx dnb 50
ren 0 en 50

* device under test
xdut up upb dn dnb en vctl ipump vdd 0 pump
vs ctl vctl 0

.control
set noaskquit
let worst = 0
foreach ipv 0 80u
  foreach upv 0 1
    foreach dnv 0 1
      alterparam ip = $ipv
      alterparam upv = $upv
      alterparam dnv = $dnv
      reset
      dc vx 0 1 0.05
      let leak = 1e9 * i(vs)
      let lmax = vecmax(abs(leak))
      let ipu = $ipv * 1e6
      echo "ipump_ua = $&ipu"
      echo "up = $upv"
      echo "dn = $dnv"
      echo "leak_na = $&lmax"
      if lmax > worst
        let worst = lmax
      end
    end
  end
end
echo "leak_na_max = $&worst"
.endc
.end
