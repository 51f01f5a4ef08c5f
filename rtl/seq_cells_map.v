module seq_clock_gate (
  input  clk,
  input  enable,
  output gated_clk
);

  sg13g2_lgcp_1 gate (
    .CLK (clk),
    .GATE(enable),
    .GCLK(gated_clk)
  );

endmodule

module seq_enable_filter (
  input  in,
  output out
);

  wire half;

  sg13g2_dlygate4sd3_1 first (
    .A(in),
    .X(half)
  );

  sg13g2_dlygate4sd3_1 second (
    .A(half),
    .X(out)
  );

endmodule
