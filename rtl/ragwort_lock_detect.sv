module ragwort_lock_detect (
  input  logic ref_clk,
  input  logic rst_ni,
  input  logic judge_i,
  input  logic clear_i,
  input  logic late_seen_i,
  output logic clean_o,
  output logic late_run_o
);

  localparam logic [4:0] CleanCycles = 5'd16;
  localparam logic [2:0] LateCycles  = 3'd4;

  logic [4:0] clean_q, clean_d;
  logic [2:0] late_q, late_d;

  always_comb begin
    clean_d = clean_q;
    late_d  = late_q;
    if (!judge_i || clear_i) begin
      clean_d = '0;
      late_d  = '0;
    end else if (late_seen_i) begin
      clean_d = '0;
      if (late_q != LateCycles) late_d = late_q + 3'd1;
    end else begin
      late_d = '0;
      if (clean_q != CleanCycles) clean_d = clean_q + 5'd1;
    end
  end

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      clean_q <= '0;
      late_q  <= '0;
    end else begin
      clean_q <= clean_d;
      late_q  <= late_d;
    end
  end

  assign clean_o    = (clean_q == CleanCycles);
  assign late_run_o = (late_q == LateCycles);

endmodule
