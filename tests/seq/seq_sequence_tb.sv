`timescale 1ns/1ps

module seq_sequence_tb;

  localparam real PERIOD = 1.22449;
  localparam int DRV_EN_EDGES = 34;
  localparam int READY_EDGES = 50;
  localparam real FILTER_DELAY = 0.7;

  logic en = 1'b0;
  logic clk_i = 1'b0;
  wire  rx_on, div_run, drv_en, ready;

  seq dut (.*);

  always #(PERIOD / 2) clk_i = !clk_i;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // edge count since en last rose
  int  edges = 0;
  int  drv_en_edge = -1;
  int  ready_edge = -1;
  real drv_en_fall = -1.0;
  real ready_fall = -1.0;
  real en_change = 0.0;
  int  gated_edges = 0;
  bit  div_run_fell = 1'b0;

  always @(posedge en) begin
    edges = 0;
    drv_en_edge = -1;
    ready_edge = -1;
  end

  always @(posedge clk_i) edges++;
  always @(posedge drv_en) drv_en_edge = edges;
  always @(posedge ready) ready_edge = edges;
  always @(negedge drv_en) drv_en_fall = $realtime;
  always @(negedge ready) ready_fall = $realtime;
  always @(negedge div_run) div_run_fell = 1'b1;
  always @(en) en_change = $realtime;
  always @(posedge dut.gated_clock) gated_edges++;

  // invariants at every change
  // drv_en and ready must be low whenever the divider is held or restarting
  always @(en or rx_on or div_run or drv_en or ready) begin
    #0.001;
    if (rx_on !== div_run)
      fail($sformatf("rx_on %b and div_run %b differ", rx_on, div_run));
    if ($isunknown(drv_en) || $isunknown(ready))
      fail($sformatf("unknown output drv_en %b ready %b", drv_en, ready));
    if (ready && !drv_en)
      fail("ready is high while drv_en is low");
    if ((drv_en || ready) && !div_run)
      fail("drv_en or ready is high while div_run is low");
  end

  // rx_on and div_run follow en once the filter has passed it
  always @(posedge clk_i)
    if ($realtime - en_change > FILTER_DELAY + 0.1 && (rx_on !== en || div_run !== en))
      fail($sformatf("rx_on %b div_run %b do not follow en %b", rx_on, div_run, en));

  task automatic wake_up(input real offset, input string label);
    @(posedge clk_i);
    #(offset);
    en = 1'b1;
    repeat (READY_EDGES + 4) @(posedge clk_i);
    #0.001;
    if (drv_en_edge != DRV_EN_EDGES)
      fail($sformatf("%s: drv_en rose on edge %0d, not %0d", label, drv_en_edge, DRV_EN_EDGES));
    if (ready_edge != READY_EDGES)
      fail($sformatf("%s: ready rose on edge %0d, not %0d", label, ready_edge, READY_EDGES));
    if (!drv_en || !ready)
      fail($sformatf("%s: drv_en %b ready %b after the count", label, drv_en, ready));
  endtask

  task automatic check_gated(input string label);
    logic [9:0] state;
    state = {dut.sync, dut.count, dut.carry, dut.phase};
    gated_edges = 0;
    repeat (100) @(posedge clk_i);
    #0.001;
    if (gated_edges != 0)
      fail($sformatf("%s: %0d gated clock edges after ready", label, gated_edges));
    if ({dut.sync, dut.count, dut.carry, dut.phase} !== state)
      fail($sformatf("%s: state moved after ready", label));
  endtask

  // en low for width ns, starting offset ns after a rising clk_i edge
  task automatic pulse(input real offset, input real width, input string label);
    logic drv_en_before, ready_before;
    @(posedge clk_i);
    #(offset);
    drv_en_before = drv_en;
    ready_before = ready;
    drv_en_fall = -1.0;
    ready_fall = -1.0;
    div_run_fell = 1'b0;
    en = 1'b0;
    #0.001;
    if (drv_en || ready)
      fail($sformatf("%s: drv_en %b ready %b not cleared by en low", label, drv_en, ready));
    if (drv_en_before && ready_before && drv_en_fall != ready_fall)
      fail($sformatf("%s: drv_en fell at %0.3f, ready at %0.3f", label, drv_en_fall, ready_fall));
    #(width - 0.001);
    en = 1'b1;
    #(FILTER_DELAY + 0.1);
`ifndef GATE_LEVEL
    // the kit's cell models carry no delay, so only the RTL filters short pulses
    if (div_run_fell != (width > FILTER_DELAY / 2))
      fail($sformatf("%s: div_run %s", label, div_run_fell ? "fell" : "did not fall"));
`endif
    repeat (DRV_EN_EDGES - 4) @(posedge clk_i);
    #0.001;
    if (drv_en || ready)
      fail($sformatf("%s: drv_en %b ready %b before the new count", label, drv_en, ready));
    repeat (READY_EDGES - DRV_EN_EDGES + 8) @(posedge clk_i);
    #0.001;
    if (drv_en_edge != DRV_EN_EDGES || ready_edge != READY_EDGES)
      fail($sformatf("%s: recount reached drv_en on edge %0d and ready on edge %0d", label, drv_en_edge, ready_edge));
  endtask

  // en low for width ns once a new count reaches edge_count
  task automatic pulse_during_count(input int edge_count, input real width, input string label);
    en = 1'b0;
    #(3 * PERIOD);
    en = 1'b1;
    wait (edges == edge_count);
    pulse(0.2, width, label);
  endtask

  real offsets[4] = '{0.3, 0.6, 0.9, 1.223};

  initial begin
    #(5 * PERIOD);
    if (rx_on !== 1'b0 || div_run !== 1'b0 || drv_en !== 1'b0 || ready !== 1'b0)
      fail("outputs not low with en low");

    // wake-up from every clock phase
    wake_up(0.001, "en 1 ps after an edge");
    if (failures == 0)
      $display("drv_en_cycles = %0d\nready_cycles = %0d", drv_en_edge, ready_edge);
    check_gated("after the first wake-up");
    foreach (offsets[i]) begin
      en = 1'b0;
      #(3 * PERIOD);
      wake_up(offsets[i], $sformatf("en %0.3f ns after an edge", offsets[i]));
    end
    check_gated("after a late wake-up");

    // short en-low pulses once ready
    pulse(0.2, 0.1, "100 ps pulse while ready");
    check_gated("after the 100 ps recount");
    pulse(1.0, 1.0, "1 ns pulse across an edge while ready");
    check_gated("after the 1 ns recount");
    pulse(1.223, 0.1, "100 ps pulse on an edge while ready");

    // short pulses during the count
    pulse_during_count(40, 0.1, "100 ps pulse while drv_en");
    pulse_during_count(40, 1.0, "1 ns pulse while drv_en");
    pulse_during_count(20, 0.1, "100 ps pulse during the first count");
    pulse_during_count(2, 0.1, "100 ps pulse in the synchroniser");
    check_gated("after the pulses during the count");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
