current_design ragwort_ctrl

# clocks
create_clock -name ref_clk -period 20 [get_ports ref_clk]
# 8 / (1.1 * 2.025 GHz) = 3.59 ns: N = 8 with the ring 10 % over its extracted top
create_clock -name div_clk -period 3.59 [get_ports div_clk]
set div_period [get_property [get_clocks div_clk] period]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# wire to the analog blocks and their switch gates, and to the bus
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Port budgets count from the mean arrival of ref_clk at the registers once
# the tree is built, so the flow reads this file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set ref_clock [at_mean_arrival ref_clk]

# APB, from and to the bus master's flops on ref_clk: 6 ns of the cycle on
# each side for its clock-to-q or setup and the wiring to this block
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay {*}$ref_clock -max 6 $apb_inputs
set_input_delay {*}$ref_clock -min 0.5 $apb_inputs
set_output_delay {*}$ref_clock -max 6 $apb_outputs
set_output_delay {*}$ref_clock -min 0 $apb_outputs

# reset, released by the tile's reset synchroniser on ref_clk
set_input_delay {*}$ref_clock -max 6 [get_ports rst_ni]
set_input_delay {*}$ref_clock -min 0.5 [get_ports rst_ni]

# lock and irq go to the system's status and interrupt flops on ref_clk
set_output_delay {*}$ref_clock -max 6 [get_ports {lock irq}]
set_output_delay {*}$ref_clock -min 0 [get_ports {lock irq}]

# The enables leave on the falling edge of ref and the analog blocks take
# them within the following half period: 5 ns to the pins, 5 ns in the blocks.
set enables [get_ports {osc_en cp_en preset dac_en dac_hold pfd_rst}]
set_output_delay {*}$ref_clock -max 5 $enables
set_output_delay {*}$ref_clock -min 0 $enables

# Band, code, N and the divider's reset leave on the rising edge and must
# settle at the analog blocks before the falling edge on which the enables
# that act on them are retimed: 5 ns to the pins, 5 ns in the blocks.
set settings [get_ports {band[*] code[*] n[*] div_rst}]
set_output_delay {*}$ref_clock -clock_fall -max 5 $settings
set_output_delay {*}$ref_clock -clock_fall -min 0 $settings

# The two clocks are asynchronous, and the Gray count is their one crossing:
# a data-path bound of one div_clk period, so at most one bit is in flight
# when the falling-edge flops sample it, and no hold check. No clock groups,
# because a group is a false path and would remove the bound.
set gray_capture [get_cells u_edge_sync.first_q*]
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to $gray_capture
set_false_path -hold -from [get_clocks div_clk] -to $gray_capture

# The divider's counter leaves reset while the divider itself is held in
# reset (div_rst rises with rst_ni low and falls on a later enable), so
# the release need only reach it within a ref cycle; no removal check.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_ni] -to [get_clocks div_clk]
set_false_path -hold -from [get_ports rst_ni] -to [get_clocks div_clk]

# late is an asynchronous pulse of 1 to 10 ns that only sets the catch flop
# asynchronously, which a two-flop synchroniser on ref samples. Its input
# delay only keeps check_setup clean, since the false path removes every path.
set_input_delay {*}$ref_clock 0 [get_ports late]
set_false_path -from [get_ports late]
