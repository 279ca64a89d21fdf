module ragwort_edge_sync
  import ragwort_pkg::*;
(
  input  logic                  div_clk,
  input  logic                  ref_clk,
  input  logic                  rst_ni,
  output logic [CountWidth-1:0] edges_o
);

  logic [CountWidth-1:0] binary_q, binary_d;
  logic [CountWidth-1:0] gray_q;
  logic [CountWidth-1:0] first_q, second_q, held_q;
  logic [CountWidth-1:0] decoded, edges_q;

  // divider edge count, gray coded in the div_clk domain
  assign binary_d = binary_q + 1'b1;

  always_ff @(posedge div_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_d;
      gray_q   <= binary_d ^ (binary_d >> 1);
    end
  end

  // Captured on the falling edge of ref, half a period from the edges that
  // lock aligns, so a locked count never samples a moving code.
  always_ff @(negedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      first_q  <= '0;
      second_q <= '0;
    end else begin
      first_q  <= gray_q;
      second_q <= first_q;
    end
  end

  // gray to binary
  always_comb begin
    for (int i = 0; i < CountWidth; i++) begin
      decoded[i] = ^(held_q >> i);
    end
  end

  // Two rising-edge stages, one before the decode and one after it, so the
  // decode and then the window's subtraction and compares each get a whole
  // reference cycle at the slow corner. Both ends of a count move by the
  // same cycles, so the counts do not change.
  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      held_q  <= '0;
      edges_q <= '0;
    end else begin
      held_q  <= second_q;
      edges_q <= decoded;
    end
  end

  assign edges_o = edges_q;

endmodule
