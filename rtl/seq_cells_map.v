module seq_clock_gate (
  input        clk,
  input  [3:0] stop,
  output       gated_clk
);

  wire enable;

  sg13g2_nand4_1 decode (
    .A(stop[0]),
    .B(stop[1]),
    .C(stop[2]),
    .D(stop[3]),
    .Y(enable)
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
