.subckt d2s inp inn en out vdd vss
ain [inp] [dp] behav_adc
aout [dp] [out] behav_dac
.ends d2s
