.subckt converter vctl band0 band1 band2 en vring ipump vdd vss
* i_pump = n (vctl - 0.48) / 120k, ring current 50 times that
bcells cells vss v = 4 + (v(band0) + 2*v(band1) + 4*v(band2)) / {vdd}
rcells cells vss 1meg
bpump ipump vss i = v(cells) * max(v(vctl) - 0.48, 0) / 120k * v(en) / {vdd}
bring vdd vring i = 50 * v(cells) * max(v(vctl) - 0.48, 0) / 120k * v(en) / {vdd}
.ends converter
.subckt ring vring outp outn vss
* vring sits at 500 ohm times the ring current
rload vring vss 500
aosc vring clock law
.model law d_osc(cntl_array=[0.000 0.050 0.100 0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500 0.550 0.600 0.650 0.700 0.750 0.800 0.850 0.900 0.950 1.000 1.050 1.100 1.150 1.200 1.250 1.300 1.350 1.400 1.450 1.500 1.550 1.600 1.650 1.700 1.750 1.800 1.850 1.900 1.950 2.000]
+ freq_array=[8.0000e+05 1.0496e+08 1.7652e+08 2.3926e+08 2.9687e+08 3.5095e+08 4.0238e+08 4.5169e+08 4.9927e+08 5.4539e+08 5.9023e+08 6.3397e+08 6.7672e+08 7.1859e+08 7.5966e+08 8.0000e+08 8.3968e+08 8.7874e+08 9.1723e+08 9.5518e+08 9.9265e+08 1.0296e+09 1.0662e+09 1.1023e+09 1.1381e+09 1.1735e+09 1.2085e+09 1.2432e+09 1.2776e+09 1.3117e+09 1.3454e+09 1.3789e+09 1.4122e+09 1.4451e+09 1.4779e+09 1.5103e+09 1.5426e+09 1.5746e+09 1.6064e+09 1.6380e+09 1.6694e+09]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
ainv clock clockb inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
aout [clock clockb] [outp outn] behav_dac
.ends ring
.subckt vco vctl band0 band1 band2 en ipump outp outn vdd vss
* the drawn block's ports around the converter and ring stand-ins
xconverter vctl band0 band1 band2 en vring ipump vdd vss converter
xring vring outp outn vss ring
.ends vco
