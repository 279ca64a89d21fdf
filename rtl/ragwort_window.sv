module ragwort_window
  import ragwort_pkg::*;
(
  input  logic                  ref_clk,
  input  logic                  rst_ni,
  input  logic                  start_i,
  input  logic                  settle_i,
  input  logic [CountWidth-1:0] edges_i,
  output logic                  done_o,
  output logic [CountWidth-1:0] count_o
);

  typedef enum logic [1:0] {Idle, Settle, Count} phase_e;

  localparam logic [5:0] SettleCycles = 6'd16;
  localparam logic [5:0] CountCycles  = 6'd63;  // 64 cycles, one at the start

  phase_e                phase_q, phase_d;
  logic [5:0]            timer_q, timer_d;
  logic [CountWidth-1:0] start_q, start_d;

  assign done_o  = (phase_q == Count) && (timer_q == '0);
  assign count_o = edges_i - start_q;

  always_comb begin
    phase_d = phase_q;
    timer_d = timer_q;
    start_d = start_q;

    if (start_i) begin
      if (settle_i) begin
        phase_d = Settle;
        timer_d = SettleCycles - 6'd1;
      end else begin
        phase_d = Count;
        timer_d = CountCycles;
        start_d = edges_i;
      end
    end else begin
      unique case (phase_q)
        Idle: ;
        Settle: begin
          if (timer_q == '0) begin
            phase_d = Count;
            timer_d = CountCycles;
            start_d = edges_i;
          end else begin
            timer_d = timer_q - 6'd1;
          end
        end
        Count: begin
          if (timer_q == '0) phase_d = Idle;
          else               timer_d = timer_q - 6'd1;
        end
        default: phase_d = Idle;
      endcase
    end
  end

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= Idle;
      timer_q <= '0;
      start_q <= '0;
    end else begin
      phase_q <= phase_d;
      timer_q <= timer_d;
      start_q <= start_d;
    end
  end

endmodule
