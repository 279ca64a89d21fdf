module ragwort_late_catch (
  input  logic ref_clk,
  input  logic rst_ni,
  input  logic late_i,
  output logic late_seen_o
);

  logic caught_q;
  logic set;
  logic first_q, second_q;

  // Late sets the catch flop at once, whatever the pulse width. The catch is
  // sampled and cleared on the falling edge of ref, because a late pulse of a
  // loop near lock starts after a rising edge or spans one and ends within
  // the PFD's reset delay of it: each pulse then counts in exactly one
  // cycle, and the set never releases near the edge that clears it. The
  // clear is synchronous and the set is gated by reset, because the cell
  // library has no flop that loads a data value asynchronously.
  assign set = late_i && rst_ni;

  always_ff @(negedge ref_clk or posedge set) begin
    if (set) caught_q <= 1'b1;
    else     caught_q <= 1'b0;
  end

  // two-stage synchroniser
  always_ff @(negedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      first_q  <= 1'b0;
      second_q <= 1'b0;
    end else begin
      first_q  <= caught_q;
      second_q <= first_q;
    end
  end

  assign late_seen_o = second_q;

endmodule
