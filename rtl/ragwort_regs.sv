module ragwort_regs
  import ragwort_pkg::*;
(
  input  logic             ref_clk,
  input  logic             rst_ni,

  input  logic             psel_i,
  input  logic             penable_i,
  input  logic             pwrite_i,
  input  logic [7:0]       paddr_i,
  input  logic [31:0]      pwdata_i,
  output logic [31:0]      prdata_o,
  output logic             pready_o,
  output logic             pslverr_o,

  input  logic             lock_i,
  input  logic             stale_i,
  input  logic             deep_i,
  input  state_e           state_i,
  input  logic [2:0]       band_i,
  input  logic [4:0]       code_i,
  input  logic [Flags-1:0] flag_set_i,

  output logic             enable_o,
  output logic             standby_o,
  output logic             deep_o,
  output logic             recal_o,
  output logic             div_write_o,
  output logic [4:0]       n_o,
  output logic             irq_o
);

  localparam logic [7:0] AddrCtrl   = 8'h00;
  localparam logic [7:0] AddrDiv    = 8'h04;
  localparam logic [7:0] AddrStatus = 8'h08;
  localparam logic [7:0] AddrCal    = 8'h0c;
  localparam logic [7:0] AddrIrqEn  = 8'h10;

  localparam logic [4:0] ResetN = 5'd16;

  logic             enable_q, enable_d;
  logic             standby_q, standby_d;
  logic             deep_q, deep_d;
  logic             recal_q, recal_d;
  logic             div_write_q, div_write_d;
  logic [4:0]       n_q, n_d;
  logic [Flags-1:0] flags_q, flags_d;
  logic [Flags-1:0] irq_en_q, irq_en_d;
  logic             irq_q, irq_d;

  logic access, write, n_legal, known;

  assign access  = psel_i && penable_i;
  assign write   = access && pwrite_i;
  assign n_legal = (pwdata_i >= 32'd8) && (pwdata_i <= 32'd16);

  // decode and refusals
  always_comb begin
    known     = 1'b1;
    pslverr_o = 1'b0;
    unique case (paddr_i)
      AddrCtrl, AddrStatus, AddrIrqEn: ;
      AddrDiv: pslverr_o = write && !n_legal;
      AddrCal: pslverr_o = write;
      default: known = 1'b0;
    endcase
    if (access && !known) pslverr_o = 1'b1;
  end

  assign pready_o = 1'b1;

  // read data
  always_comb begin
    prdata_o = '0;
    unique case (paddr_i)
      AddrCtrl:   prdata_o[2:0] = {deep_q, standby_q, enable_q};
      AddrDiv:    prdata_o[4:0] = n_q;
      AddrStatus: begin
        prdata_o[Flags-1:0] = flags_q;
        prdata_o[8]         = lock_i;
        prdata_o[12]        = stale_i;
        prdata_o[13]        = deep_i;
        prdata_o[18:16]     = state_i;
      end
      AddrCal:    begin
        prdata_o[2:0]  = band_i;
        prdata_o[12:8] = code_i;
      end
      AddrIrqEn:  prdata_o[Flags-1:0] = irq_en_q;
      default: ;
    endcase
  end

  // register writes
  always_comb begin
    enable_d    = enable_q;
    standby_d   = standby_q;
    deep_d      = deep_q;
    recal_d     = 1'b0;
    div_write_d = 1'b0;
    n_d         = n_q;
    irq_en_d    = irq_en_q;
    flags_d     = flags_q;

    if (write && !pslverr_o) begin
      unique case (paddr_i)
        AddrCtrl: begin
          enable_d  = pwdata_i[0];
          standby_d = pwdata_i[1];
          deep_d    = pwdata_i[2];
          recal_d   = pwdata_i[3];
        end
        AddrDiv: begin
          n_d         = pwdata_i[4:0];
          div_write_d = 1'b1;
        end
        AddrStatus: flags_d = flags_q & ~pwdata_i[Flags-1:0];
        AddrIrqEn:  irq_en_d = pwdata_i[Flags-1:0];
        default: ;
      endcase
    end

    // a new event wins over a clear in the same cycle
    flags_d = flags_d | flag_set_i;
    irq_d   = |(flags_d & irq_en_d);
  end

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q    <= 1'b0;
      standby_q   <= 1'b0;
      deep_q      <= 1'b0;
      recal_q     <= 1'b0;
      div_write_q <= 1'b0;
      n_q         <= ResetN;
      flags_q     <= '0;
      irq_en_q    <= '0;
      irq_q       <= 1'b0;
    end else begin
      enable_q    <= enable_d;
      standby_q   <= standby_d;
      deep_q      <= deep_d;
      recal_q     <= recal_d;
      div_write_q <= div_write_d;
      n_q         <= n_d;
      flags_q     <= flags_d;
      irq_en_q    <= irq_en_d;
      irq_q       <= irq_d;
    end
  end

  assign enable_o    = enable_q;
  assign standby_o   = standby_q;
  assign deep_o      = deep_q;
  assign recal_o     = recal_q;
  assign div_write_o = div_write_q;
  assign n_o         = n_q;
  assign irq_o       = irq_q;

endmodule
