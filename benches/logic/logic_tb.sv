`timescale 1ns / 1ps

module logic_tb (
  input  logic         rst_ni,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [7:0]   paddr,
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,
  input  logic [327:0] schedule,
  output logic [63:0]  observed
);

  localparam int Slots = 20;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       late = 1'b0;
  logic [2:0] band;
  logic [4:0] code, n;
  logic       osc_en, cp_en, preset, dac_en, dac_hold, div_rst, pfd_rst, lock, irq;

  ragwort_ctrl dut (.*);

  always #10 ref_clk = ~ref_clk;

  // Each reference cycle the testbench writes the delays, in ps from now, of
  // that cycle's divider edges and late pulses: slots 0 to 7 raise div_clk,
  // 8 to 15 lower it, 16 and 17 raise late, 18 and 19 lower it, 0 is unused.
  // The top byte changes every cycle so that a repeated pattern still counts.
  always @(schedule) begin
    for (int k = 0; k < Slots; k++) begin
      if (schedule[16*k +: 16] != 16'd0) begin
        if (k < 8)       div_clk <= #(schedule[16*k +: 16] / 1000.0) 1'b1;
        else if (k < 16) div_clk <= #(schedule[16*k +: 16] / 1000.0) 1'b0;
        else if (k < 18) late    <= #(schedule[16*k +: 16] / 1000.0) 1'b1;
        else             late    <= #(schedule[16*k +: 16] / 1000.0) 1'b0;
      end
    end
  end

  // the count that the sequencer takes at the next ref edge
  logic       done_fall = 1'b0;
  logic [9:0] count_fall = '0;

  always @(negedge ref_clk) begin
    #0.001;
    done_fall  = dut.u_window.done_o;
    count_fall = dut.u_window.count_o;
  end

  assign observed = {8'd0, dut.u_sequencer.refresh_q, dut.u_regs.standby_q,
                     dut.u_sequencer.timed_out_q, dut.u_late_catch.late_seen_o,
                     count_fall, done_fall, dut.u_regs.flags_q, dut.u_sequencer.stale_q,
                     dut.u_sequencer.failed_q, dut.u_sequencer.deep_q,
                     dut.u_sequencer.released_q, dut.u_sequencer.state_q, irq, lock, pfd_rst,
                     div_rst, dac_hold, dac_en, preset, cp_en, osc_en, n, code, band};

endmodule
