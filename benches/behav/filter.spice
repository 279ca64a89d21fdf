.subckt filter vctl vint dac band0 band1 band2 preset vdd vss
* legs fixed at n = 8, band bits ignored
rf vctl vint 4.5k
cf vint vss 110p
c2 vctl vss 1.8p
bpv vss vctl i = (v(dac) - v(vctl)) / 50 * v(preset) / {vdd}
bpi vss vint i = (v(dac) - v(vint)) / 50 * v(preset) / {vdd}
.ends filter
