`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        rst_ni = 1'bx;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic        div_clk = 1'b0, late = 1'b0;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [2:0]  band;
  logic [4:0]  code, n;
  logic        osc_en, cp_en, preset, dac_en, dac_hold, div_rst, pfd_rst, lock, irq;

  ragwort_ctrl dut (.*);

  always #10 ref_clk = ~ref_clk;

  logic [66:0] outputs, unknown;
  assign outputs = {prdata, pready, pslverr, band, code, n, osc_en, cp_en, preset, dac_en,
                    dac_hold, div_rst, pfd_rst, lock, irq};

  // an output bit counts once, however often it is unknown
  task automatic sample();
    for (int i = 0; i < $bits(outputs); i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    end
  endtask

  // an APB read after release, against the register's reset value
  int wrong = 0;

  task automatic read_back(input logic [7:0] address, input logic [31:0] expected,
                           input logic refused);
    @(posedge ref_clk);
    #2 psel = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge ref_clk);
    #2 penable = 1'b1;
    @(negedge ref_clk);
    #1 sample();
    if (prdata !== expected || pslverr !== refused || pready !== 1'b1) begin
      wrong++;
      $display("address %h reads %h, pslverr %b, after reset %h and %b", address, prdata,
               pslverr, expected, refused);
    end
    @(posedge ref_clk);
    #2 psel = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    unknown = '0;

    // reset asserted from an unknown level, held over a few edges, then
    // released with the logic disabled
    #2 rst_ni = 1'b0;
    #1 sample();
    repeat (4) @(posedge ref_clk);
    #1 sample();
    @(negedge ref_clk);
    #1 sample();
    rst_ni = 1'b1;
    repeat (8) begin
      @(posedge ref_clk);
      #1 sample();
      @(negedge ref_clk);
      #1 sample();
    end

    // every register, then the reserved addresses
    read_back(8'h00, 32'h0000_0000, 1'b0);
    read_back(8'h04, 32'h0000_0010, 1'b0);
    read_back(8'h08, 32'h0000_0000, 1'b0);
    read_back(8'h0c, 32'h0000_1004, 1'b0);
    read_back(8'h10, 32'h0000_0000, 1'b0);
    read_back(8'h14, 32'h0000_0000, 1'b1);
    read_back(8'hfc, 32'h0000_0000, 1'b1);

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset_value_errors = %0d", wrong);
    $finish;
  end

endmodule
