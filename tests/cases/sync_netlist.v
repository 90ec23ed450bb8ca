// Two-flop synchroniser on hd cells with the counter's ports, for the equivalence proof's tests
module navdet_seq(clk, ok, rst_n);
  input clk;
  input ok;
  output rst_n;
  wire high;
  wire sync1;
  wire sync2;
  sky130_fd_sc_hd__conb_1 tie (
    .HI(high)
  );
  sky130_fd_sc_hd__dfrtp_1 first (
    .CLK(clk),
    .D(high),
    .Q(sync1),
    .RESET_B(ok)
  );
  sky130_fd_sc_hd__dfrtp_1 second (
    .CLK(clk),
    .D(sync1),
    .Q(sync2),
    .RESET_B(ok)
  );
  sky130_fd_sc_hd__and2_0 gate (
    .A(sync2),
    .B(ok),
    .X(rst_n)
  );
endmodule
