.subckt dac code0 code1 code2 code3 code4 en hold out vdd vss
bcode code vss v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / {vdd}
rcode code vss 1meg
* 500 ohm Thevenin source, open unless en is high and hold low
bout vss out i = ({vdd}*(0.29 + 0.45*v(code)/31) - v(out)) / 500 * v(en) / {vdd} * (1 - v(hold) / {vdd})
.ends dac
