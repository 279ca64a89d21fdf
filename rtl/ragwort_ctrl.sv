module ragwort_ctrl
  import ragwort_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_ni,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        div_clk,
  input  logic        late,

  output logic [2:0]  band,
  output logic [4:0]  code,
  output logic [4:0]  n,
  output logic        osc_en,
  output logic        cp_en,
  output logic        preset,
  output logic        dac_en,
  output logic        dac_hold,
  output logic        div_rst,
  output logic        pfd_rst,
  output logic        lock,
  output logic        irq
);

  logic                  enable, standby, deep, recal, div_write;
  logic [4:0]            n_register;
  logic [CountWidth-1:0] edges, count;
  logic                  count_start, count_settle, count_done;
  logic                  late_seen, judge, judge_clear, clean, late_run;
  logic                  stale, deep_in_force;
  logic [Flags-1:0]      flag_set;
  state_e                state;

  ragwort_regs u_regs (
    .ref_clk,
    .rst_ni,
    .psel_i      (psel),
    .penable_i   (penable),
    .pwrite_i    (pwrite),
    .paddr_i     (paddr),
    .pwdata_i    (pwdata),
    .prdata_o    (prdata),
    .pready_o    (pready),
    .pslverr_o   (pslverr),
    .lock_i      (lock),
    .stale_i     (stale),
    .deep_i      (deep_in_force),
    .state_i     (state),
    .band_i      (band),
    .code_i      (code),
    .flag_set_i  (flag_set),
    .enable_o    (enable),
    .standby_o   (standby),
    .deep_o      (deep),
    .recal_o     (recal),
    .div_write_o (div_write),
    .n_o         (n_register),
    .irq_o       (irq)
  );

  ragwort_edge_sync u_edge_sync (
    .div_clk,
    .ref_clk,
    .rst_ni,
    .edges_o (edges)
  );

  ragwort_window u_window (
    .ref_clk,
    .rst_ni,
    .start_i  (count_start),
    .settle_i (count_settle),
    .edges_i  (edges),
    .done_o   (count_done),
    .count_o  (count)
  );

  ragwort_late_catch u_late_catch (
    .ref_clk,
    .rst_ni,
    .late_i      (late),
    .late_seen_o (late_seen)
  );

  ragwort_lock_detect u_lock_detect (
    .ref_clk,
    .rst_ni,
    .judge_i     (judge),
    .clear_i     (judge_clear),
    .late_seen_i (late_seen),
    .clean_o     (clean),
    .late_run_o  (late_run)
  );

  ragwort_sequencer u_sequencer (
    .ref_clk,
    .rst_ni,
    .enable_i       (enable),
    .standby_i      (standby),
    .deep_i         (deep),
    .recal_i        (recal),
    .div_write_i    (div_write),
    .n_i            (n_register),
    .count_done_i   (count_done),
    .count_i        (count),
    .count_start_o  (count_start),
    .count_settle_o (count_settle),
    .clean_i        (clean),
    .late_run_i     (late_run),
    .judge_o        (judge),
    .judge_clear_o  (judge_clear),
    .state_o        (state),
    .band_o         (band),
    .code_o         (code),
    .n_o            (n),
    .osc_en_o       (osc_en),
    .cp_en_o        (cp_en),
    .preset_o       (preset),
    .dac_en_o       (dac_en),
    .dac_hold_o     (dac_hold),
    .div_rst_o      (div_rst),
    .pfd_rst_o      (pfd_rst),
    .lock_o         (lock),
    .stale_o        (stale),
    .deep_o         (deep_in_force),
    .flag_set_o     (flag_set)
  );

endmodule
