supply and device currents of the drawn block at one band and vctl
* run from a folder holding corner.spice (corner header), point.spice (.param band, vctl_set,
* settle) and cells.spice (the drawn block's merged extraction with a zero-volt sense source in
* the drain of each ring and mirror device, and the d2s), as benches/vco/currents.py writes them
.include corner.spice
.include point.spice
.include cells.spice

* supply, the block's own pins through sense sources
vdd vdd 0 {vdd}
vblk vdd vdd_blk 0
vss_blk vss_blk 0 0

* stimulus
vctl vctl 0 {vctl_set}
vb0 band0 0 {vdd*(band-2*floor(band/2))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd*floor(band/4)}

* pump diode stand-in, as in the tune deck
xmpump ipump_m ipump_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vipump ipump_m ipump 0

* device under test, the d2s and the wires as load
xtop vctl band0 band1 band2 vdd ipump outp outn vdd_blk vss_blk vco
xd2s outp outn vdd clk vdd 0 d2s
cclk clk 0 20f
cwp outp 0 5f
cwn outn 0 5f

* one latch state to start from
.ic v(xtop.xring_ap)=0 v(outp)=0

.csparam settle={settle}
.options method=trap
.tran 12p {settle+40n}

.control
run

* whole periods from the first outp rise after the settle to the last one
let t_first = -1
let t_second = -1
let t_last = -1
meas tran t_first when v(outp)=v(outn) rise=1 from=$&settle
meas tran t_second when v(outp)=v(outn) rise=2 from=$&settle
meas tran t_last when v(outp)=v(outn) rise=last from=$&settle
if (t_first < 0) | (t_second <= t_first) | (t_last <= t_second)
  echo "f_mhz = failed"
  quit 1
end
let periods = floor((t_last - t_first)/(t_second - t_first) + 0.5)
let f_mhz = 1e-6*periods/(t_last - t_first)
print periods f_mhz

* pin averages
meas tran i_vdd avg i(vblk) from=$&t_first to=$&t_last
meas tran i_vss avg i(vss_blk) from=$&t_first to=$&t_last
meas tran i_pump avg i(vipump) from=$&t_first to=$&t_last
let i_vdd_ma = 1e3*i_vdd
let i_vss_ma = 1e3*i_vss
let i_pump_ma = 1e3*i_pump
print i_vdd_ma i_vss_ma i_pump_ma

* device averages, each sense source oriented so that a device's drain current reads positive
foreach device n_main_0 n_latch_0 p_main_0 p_latch_0 n_main_1 n_latch_1 p_main_1 p_latch_1 n_main_2 n_latch_2 p_main_2 p_latch_2 n_main_3 n_latch_3 p_main_3 p_latch_3 mirror_diode mirror_ring
  meas tran i_$device avg i(v.xtop.vsense_$device) from=$&t_first to=$&t_last
  let i_{$device}_ma = 1e3*i_$device
  print i_{$device}_ma
end

* the window's two halves, for the settle
let t_middle = -1
let rise_middle = 1 + floor(periods/2)
meas tran t_middle when v(outp)=v(outn) rise=$&rise_middle from=$&settle
meas tran i_early avg i(vblk) from=$&t_first to=$&t_middle
meas tran i_late avg i(vblk) from=$&t_middle to=$&t_last
let drift_pct = 100*(i_late - i_early)/i_vdd
print drift_pct
rusage time
.endc
.end
