// ============================================================================
// passthrough.v  Two registers and a wire from input to output
// ============================================================================

module arosh_seq (clk, d, q, pass_in, pass_out);
  input  clk, d, pass_in;
  output q, pass_out;
  wire   first_q, middle_x;

  sky130_fd_sc_hd__dfxtp_1 first  (.CLK(clk), .D(d),        .Q(first_q));
  sky130_fd_sc_hd__buf_1   middle (.A(first_q), .X(middle_x));
  sky130_fd_sc_hd__dfxtp_1 second (.CLK(clk), .D(middle_x), .Q(q));

  assign pass_out = pass_in;
endmodule
