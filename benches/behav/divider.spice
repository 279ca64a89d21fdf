.subckt divider in out n0 n1 n2 n3 n4 rst vdd vss
* ripple of four toggles, so N = 16 alone
ain [in rst] [din drst] behav_adc
azero zero behav_zero
aone one behav_one
ainv din dinb inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
a1 one dinb zero drst q1 q1b toggle
a2 one q1b zero drst q2 q2b toggle
a3 one q2b zero drst q3 q3b toggle
a4 one q3b zero drst q4 q4b toggle
.model toggle d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
aout [q4] [out] behav_dac
.ends divider
