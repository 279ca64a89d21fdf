.subckt clkbuf in out vdd vss
ain [in] [din] behav_adc
aout [din] [out] behav_dac
.ends clkbuf
