.subckt converter vctl band0 band1 band2 en vring ipump vdd vss
* i_pump = n (vctl - 0.48) / 120k, ring current 50 times that
bcells cells vss v = 4 + (v(band0) + 2*v(band1) + 4*v(band2)) / {vdd}
rcells cells vss 1meg
bpump ipump vss i = v(cells) * max(v(vctl) - 0.48, 0) / 120k * v(en) / {vdd}
bring vdd vring i = 50 * v(cells) * max(v(vctl) - 0.48, 0) / 120k * v(en) / {vdd}
.ends converter
