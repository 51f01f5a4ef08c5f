`timescale 1ns/1ps

module seq_powerup_tb;

  localparam real PERIOD = 1.22449;
  localparam int SEEDS = 4096;
  localparam int DRV_EN_EDGES = 34;
  localparam int READY_EDGES = 50;
  localparam real FILTER_DELAY = 0.7;

  logic en;
  logic clk_i;
  wire  rx_on, div_run, drv_en, ready;

  seq dut (.*);

  int failures = 0;
  int ready_at_start = 0;
  int drv_en_at_start = 0;
  int ready_early = 0;
  int drv_en_early = 0;
  int earliest_ready = READY_EDGES;

  task automatic fail(input string message);
    failures++;
    if (failures < 20)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // every flop and the clock-gate latch at random
  logic [1:0] sync_value;
  logic [3:0] count_value;
  logic       carry_value;
  logic [2:0] phase_value;
  logic       latch_value;

  task scramble(inout int seed);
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
  endtask

  real en_change = 0.0;

  always @(en) en_change = $realtime;

  // rx_on and div_run are checked once en has passed the enable filter
  task automatic check_known(input string label);
    if ($isunknown(drv_en) || $isunknown(ready))
      fail($sformatf("%s: drv_en %b ready %b", label, drv_en, ready));
    if (ready && !drv_en)
      fail($sformatf("%s: ready without drv_en", label));
    if ($realtime - en_change > FILTER_DELAY + 0.1 && (rx_on !== en || div_run !== en))
      fail($sformatf("%s: rx_on %b div_run %b with en %b", label, rx_on, div_run, en));
  endtask

  // rising clk_i edges until drv_en and ready, -1 where they never rise
  task automatic count_edges(input int limit, output int drv_en_edge, output int ready_edge);
    drv_en_edge = drv_en ? 0 : -1;
    ready_edge = ready ? 0 : -1;
    for (int edge_count = 1; edge_count <= limit; edge_count++) begin
      #(PERIOD / 2) clk_i = 1'b1;
      #0.001;
      check_known($sformatf("edge %0d", edge_count));
      if (drv_en && drv_en_edge < 0)
        drv_en_edge = edge_count;
      if (ready && ready_edge < 0)
        ready_edge = edge_count;
      #(PERIOD / 2 - 0.001) clk_i = 1'b0;
    end
  endtask

  // Power-up with en already high breaks the interface rule, as seq has no
  // power-on reset, so an early drv_en or ready is counted, not failed. The bench
  // fails on unknown outputs, ready without drv_en, or a bad count after en low.
  initial begin
    int seed;
    int drv_en_edge;
    int ready_edge;

    for (int i = 1; i <= SEEDS; i++) begin
      seed = i;
      en = 1'b1;
      clk_i = 1'b0;
      scramble(seed);
      #0.001;
      check_known($sformatf("seed %0d at power-up", i));
      ready_at_start += ready;
      drv_en_at_start += drv_en;

      count_edges(READY_EDGES + 4, drv_en_edge, ready_edge);
      if (ready_edge < 0)
        fail($sformatf("seed %0d: no ready within %0d edges", i, READY_EDGES + 4));
      if (ready_edge >= 0 && ready_edge < READY_EDGES) begin
        ready_early++;
        if (ready_edge < earliest_ready)
          earliest_ready = ready_edge;
      end
      if (drv_en_edge >= 0 && drv_en_edge < DRV_EN_EDGES)
        drv_en_early++;

      // one en-low pulse brings back the designed count
      #0.3 en = 1'b0;
      #1.0 en = 1'b1;
      #0.001;
      check_known($sformatf("seed %0d after the en pulse", i));
      count_edges(READY_EDGES + 4, drv_en_edge, ready_edge);
      if (drv_en_edge != DRV_EN_EDGES || ready_edge != READY_EDGES)
        fail($sformatf("seed %0d: after the en pulse drv_en on edge %0d, ready on edge %0d", i, drv_en_edge, ready_edge));
    end

    $display("powerup_seeds = %0d", SEEDS);
    $display("powerup_ready_at_start = %0d", ready_at_start);
    $display("powerup_drv_en_at_start = %0d", drv_en_at_start);
    $display("powerup_ready_early = %0d", ready_early);
    $display("powerup_drv_en_early = %0d", drv_en_early);
    $display("powerup_earliest_ready_edge = %0d", earliest_ready);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
