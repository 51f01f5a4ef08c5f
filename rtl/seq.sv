`timescale 1ns/1fs

module seq (
  input  logic en,
  input  logic clk_i,
  output logic rx_on,
  output logic div_run,
  output logic drv_en,
  output logic ready
);

  logic       en_filtered;
  logic       gated_clock;
  logic [1:0] sync;
  logic [3:0] count;
  logic [2:0] phase;
  logic       carry;
  logic       running;
  logic       clear_n;

  // the receiver and divider that make clk_i start on en itself
  seq_enable_filter enable_filter (
    .in (en),
    .out(en_filtered)
  );

  assign rx_on   = en_filtered;
  assign div_run = en_filtered;

  // The registers' clock lags the gate's by the gate and two tree buffers,
  // 0.44 ns at slow, which leaves room for one gate between the flops and the
  // gate's enable. The gate decodes ready itself, so no other logic loads it.
  seq_clock_gate clock_gate (
    .clk      (clk_i),
    .stop     ({sync[1], phase}),
    .gated_clk(gated_clock)
  );

  // state register
  // carry is registered one count early so that every path stays two gates deep
  assign running = sync[1];

  // the clear is a level in silicon, but a co-simulation that starts with en
  // already low gives the flops no edge, so simulation sees it 1 fs late
`ifdef SYNTHESIS
  assign clear_n = en;
`else
  assign #0.000001 clear_n = en;
`endif

  always_ff @(posedge gated_clock or negedge clear_n)
    if (!clear_n) begin
      sync  <= '0;
      count <= '0;
      carry <= 1'b0;
      phase <= '0;
    end else begin
      sync <= {sync[0], 1'b1};
      if (running)
        count <= count + 4'd1;
      carry <= running & (count == 4'd14);
      if (carry)
        phase <= {phase[1:0], 1'b1};
    end

  // output decode
  // ready is the gate's four stop bits, all that one gate can decode in time, so a
  // flop state left at power-up with en high matches it one time in 16.
  assign drv_en = sync[1] & phase[1] & phase[0];
  assign ready  = drv_en & phase[2];

endmodule

// holds gated_clk low once every stop bit is high; synthesis puts a kit nand and
// the kit's latch-based clock-gate cell in place of this module
module seq_clock_gate (
  input  logic       clk,
  input  logic [3:0] stop,
  output logic       gated_clk
);

  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched <= !(&stop);

  assign gated_clk = clk & enable_latched;

endmodule

// An en-low pulse too short to reset the flops (0.12 ns at typical, 0.16 ns at
// slow) must not reach the receiver or divider either, or the divider restarts
// under a raised drv_en. Two kit delay cells reject pulses under 0.2 to 0.3 ns and
// delay en by about 0.7 ns, and synthesis puts them in place of this model.
module seq_enable_filter (
  input  logic in,
  output logic out
);

`ifdef SYNTHESIS
  assign out = in;
`else
  logic passed;

  assign #0.25 passed = in;

  always @(passed)
    out <= #0.45 passed;
`endif

endmodule
