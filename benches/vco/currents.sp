supply currents of the drawn block at the top of its range
* run from a folder holding corner.spice (corner header) and cells.spice (the drawn block's
* merged extraction and the d2s), as make currents writes it: band 7, vctl at the dac's
* code-31 level, the d2s as load, currents averaged once the ring has settled
.include corner.spice
.include cells.spice

vdd vdd 0 {vdd}
* the block's own supply pins through sense sources
vblk vdd vdd_blk 0
vss_blk vss_blk 0 0
vctl vctl 0 {0.74*vdd}
xtop vctl vdd vdd vdd vdd ipump outp outn vdd_blk vss_blk vco
xd2s outp outn vdd clk vdd 0 d2s
* the pump branch fed from the supply, as in the tune deck
vipump vdd ipump 0
cclk clk 0 20f

* one latch state to start from
.ic v(outp)=0

.options method=trap
.tran 12p 80n
.control
run
meas tran i_vdd_a avg i(vblk) from=40n to=80n
meas tran i_vss_a avg i(vss_blk) from=40n to=80n
meas tran i_pump_a avg i(vipump) from=40n to=80n
* the mirror gives the ring five sixths of its vdd current
let i_ring_ma = i_vdd_a * 5 / 6 * 1e3
let i_converter_ma = (i_vss_a * 1e3) - i_ring_ma
print i_ring_ma i_converter_ma
rusage time
.endc
.end
