.subckt pump up upb dn dnb en vctl ipump vdd vss
* converter's pump branch draws its current through this sense source
vsense vdd ipump 0
bpump vdd vctl i = i(vsense) * (v(up) - v(dn)) / {vdd} * v(en) / {vdd}
.ends pump
