oscillator range, drawn block alone

* the d2s, the block's load, is not drawn: its schematic comes from the project
.include $ROOT/spice/d2s.spice

vdd vdd 0 {vdd}

* top: band 7, vctl at the dac's code-31 level
vctl_top vctl_top 0 {0.74*vdd}
xtop vctl_top vdd vdd vdd vdd ipump_top outp outn vdd 0 vco
xd2s_top outp outn vdd clk vdd 0 d2s

* bottom: band 0, vctl at the dac's code-0 level
vctl_bottom vctl_bottom 0 {0.29*vdd}
xbottom vctl_bottom 0 0 0 vdd ipump_bottom outp_low outn_low vdd 0 vco
xd2s_bottom outp_low outn_low vdd clk_low vdd 0 d2s

* pump branches straight to the supply; the ring branch never sees them
vipump_top vdd ipump_top 0
vipump_bottom vdd ipump_bottom 0

* about the divider's and the buffer's inputs
cclk clk 0 20f
cclk_low clk_low 0 20f

* one latch state to start from
.ic v(outp)=0 v(outp_low)=0

.options method=trap
.tran 12p 110n

.control
run
let ring = v(outp) - v(outn)
let ring_low = v(outp_low) - v(outn_low)
* periods 20 to 40 at the top and 5 to 15 at the bottom, after start-up
meas tran t_first when ring=0 rise=20
meas tran t_last when ring=0 rise=40
meas tran t_first_low when ring_low=0 rise=5
meas tran t_last_low when ring_low=0 rise=15
meas tran clk_swing_v pp v(clk) from=t_first to=t_last
let f_max_mhz = 20 / (t_last - t_first) / 1e6
let f_min_mhz = 10 / (t_last_low - t_first_low) / 1e6
print f_max_mhz f_min_mhz
rusage time
.endc
.end
