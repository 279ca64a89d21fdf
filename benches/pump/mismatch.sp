pump dc mismatch, each switch forced on in turn
.include corner.spice
.include ../../spice/pump.spice

.param ip=30u

* supply
vdd vdd 0 {vdd}

* vctl across the window, 0.29 vdd to 0.74 vdd as x goes 0 to 1
vx x 0 0
ewin win 0 x 0 {0.45*vdd}
vlo ctl win {0.29*vdd}

* converter pump branch stand-ins
iba ipa 0 {ip}
ibb ipb 0 {ip}

* static switch levels through 50 ohm
vhi hi 0 {vdd}
rupa hi upa 50
rupba 0 upba 50
rdna 0 dna 50
rdnba hi dnba 50
rupb 0 upb 50
rupbb hi upbb 50
rdnb hi dnb 50
rdnbb 0 dnbb 50
ren hi en 50

* up forced on
xa upa upba dna dnba en vctla ipa vdd 0 pump
vsa ctl vctla 0
* dn forced on
xb upb upbb dnb dnbb en vctlb ipb vdd 0 pump
vsb vctlb ctl 0

.control
set noaskquit
let imax = 0
foreach ipv 15u 30u 80u
  alterparam ip = $ipv
  reset
  dc vx 0 1 0.05
  let iup = -i(vsa)
  let idn = -i(vsb)
  let ipn = $ipv
  let ipu = ipn * 1e6
  echo "branch_ua = $&ipu"
  * i_pump is the mean of the two legs, 32/36 of the branch
  let ipump = (iup + idn) / 2
  let mis = 100 * abs(iup - idn) / ipump
  let n = 0
  while n < length(mis)
    let pv = v(ctl)[n]
    let pu = 1e6 * iup[n]
    let pd = 1e6 * idn[n]
    let pm = mis[n]
    echo "vctl = $&pv"
    echo "i_up_ua = $&pu"
    echo "i_dn_ua = $&pd"
    echo "mismatch_pct = $&pm"
    let n = n + 1
  end
  let mx = vecmax(mis)
  echo "mismatch_pct_worst = $&mx"
  if mx > imax
    let imax = mx
  end
end
echo "mismatch_pct_max = $&imax"
.endc
.end
