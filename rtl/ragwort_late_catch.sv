module ragwort_late_catch (
  input  logic ref_clk,
  input  logic rst_ni,
  input  logic late_i,
  output logic late_seen_o
);

  logic caught_q;
  logic set;
  logic first_q, second_q;

  // Late sets the catch flop at once, whatever the pulse width. Every ref
  // edge clears it while the first synchroniser stage takes its old value,
  // so no pulse is lost between the two. The clear is synchronous and the
  // set is gated by reset, because the cell library has no flop that loads
  // a data value asynchronously.
  assign set = late_i && rst_ni;

  always_ff @(posedge ref_clk or posedge set) begin
    if (set) caught_q <= 1'b1;
    else     caught_q <= 1'b0;
  end

  // two-stage synchroniser
  always_ff @(posedge ref_clk or negedge rst_ni) begin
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
