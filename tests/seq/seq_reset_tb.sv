`timescale 1ns/1ps

module seq_reset_tb;

  localparam real PERIOD = 1.22449;
  localparam int SEEDS = 64;
  localparam real FILTER_DELAY = 0.7;

  logic en;
  logic clk_i;
  wire  rx_on, div_run, drv_en, ready;

  seq dut (.*);

  int unknown_outputs = 0;
  int wrong_outputs = 0;
  int checks = 0;

  // rx_on and div_run are checked once en has passed the enable filter
  task automatic check_outputs(input string label, input bit filtered = 1'b1);
    logic [3:0] outputs;
    outputs = {rx_on, div_run, drv_en, ready};
    checks++;
    for (int i = 0; i < (filtered ? 4 : 2); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN at %0.3f ns, %s: outputs %b", $realtime, label, outputs);
      end else if (outputs[i]) begin
        wrong_outputs++;
        $display("HIGH at %0.3f ns, %s: outputs %b", $realtime, label, outputs);
      end
  endtask

  // every flop and the clock-gate latch at random
  logic [1:0] sync_value;
  logic [3:0] count_value;
  logic       carry_value;
  logic [2:0] phase_value;
  logic       latch_value;

  // the netlist's flops are kit primitives that a force cannot reach
  task scramble(inout int seed);
`ifndef GATE_LEVEL
    sync_value = $random(seed);
    count_value = $random(seed);
    carry_value = $random(seed);
    phase_value = $random(seed);
    latch_value = $random(seed);
    force dut.sync = sync_value;
    force dut.count = count_value;
    force dut.carry = carry_value;
    force dut.phase = phase_value;
    force dut.clock_gate.enable_latched = latch_value;
    #0.001;
    release dut.sync;
    release dut.count;
    release dut.carry;
    release dut.phase;
    release dut.clock_gate.enable_latched;
`else
    #0.001;
`endif
  endtask

  task automatic run_clock(input int cycles);
    repeat (cycles) begin
      #(PERIOD / 2) clk_i = 1'b1;
      #(PERIOD / 2) clk_i = 1'b0;
    end
  endtask

  initial begin
    int seed;

    // power-up from unknown flops, en low, clock stopped low, high or floating
    en = 1'b0;
    clk_i = 1'b0;
    #0.001;
    check_outputs("unknown flops, clock low", 1'b0);
    #(FILTER_DELAY);
    check_outputs("unknown flops, clock low, filter passed");
    clk_i = 1'b1;
    #1;
    check_outputs("unknown flops, clock high");
    clk_i = 1'bz;
    #1;
    check_outputs("unknown flops, clock floating");
    clk_i = 1'bx;
    #1;
    check_outputs("unknown flops, clock unknown");
    clk_i = 1'b0;
    run_clock(4);
    check_outputs("unknown flops, clock running");

    // random flops with en low
    for (int i = 1; i <= SEEDS; i++) begin
      seed = i;
      en = 1'b0;
      clk_i = i[0];
      scramble(seed);
      #0.001;
      check_outputs($sformatf("seed %0d, en low", i));
      run_clock(2);
      check_outputs($sformatf("seed %0d, en low, clock running", i));
    end

    // random flops with en high and a running clock, then en low at a random time
    for (int i = 1; i <= SEEDS; i++) begin
      seed = 1000 + i;
      en = 1'b1;
      clk_i = 1'b0;
      scramble(seed);
      run_clock($urandom(seed) % 60);
      #($urandom(seed) % 1000 * 0.001);
      en = 1'b0;
      #0.001;
      check_outputs($sformatf("seed %0d, en falling", seed), 1'b0);
      #(FILTER_DELAY);
      check_outputs($sformatf("seed %0d, filter passed", seed));
      run_clock(3);
      check_outputs($sformatf("seed %0d, en low after it fell", seed));
    end

    $display("reset_checks = %0d", checks);
    $display("wrong_outputs = %0d", wrong_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
