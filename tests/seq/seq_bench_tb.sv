`timescale 1ns/1fs

module seq_bench_tb;

  localparam int DRV_EN_EDGES = 34;
  localparam int READY_EDGES = 50;
  localparam real FOLLOW_NS = 0.9;
  localparam real AWAKE_NS = 160.0;
  localparam real ASLEEP_NS = 20.0;

  localparam real TONE_HZ = 2.45e9;
  localparam real TONE_V = 0.4472;
  localparam int TONE_CYCLES = 3;
  localparam real LEG_OHMS = 50.0;
  localparam int THETA_POINTS = 720;
  localparam real LOSS_BAND_DB = 0.5;
  localparam real ISOLATION_MIN_DB = 15.0;
  localparam int REFERENCE_WINDOWS = 4;
  localparam real SETTLED_DB = 0.05;
  localparam real PI = 3.14159265358979;

  logic en = 1'b0;
  wire  clk_i;
  wire  rx_on, div_run, drv_en, ready;

  seq dut (.*);

  circulator ring_000 (.clock_run(div_run), .drv_en(drv_en), .clk_i(clk_i));
  circulator ring_120 (.clock_run(div_run), .drv_en(drv_en), .clk_i());
  circulator ring_240 (.clock_run(div_run), .drv_en(drv_en), .clk_i());

  initial begin
    ring_000.theta_deg = 0.0;
    ring_120.theta_deg = 120.0;
    ring_240.theta_deg = 240.0;
    ring_000.tone_hz = TONE_HZ;
    ring_120.tone_hz = TONE_HZ;
    ring_240.tone_hz = TONE_HZ;
    ring_000.tone_v = TONE_V;
    ring_120.tone_v = TONE_V;
    ring_240.tone_v = TONE_V;
  end

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  typedef struct {
    real real_part;
    real imaginary_part;
  } complex;

  function automatic complex sum(input complex a, input complex b);
    sum.real_part = a.real_part + b.real_part;
    sum.imaginary_part = a.imaginary_part + b.imaginary_part;
  endfunction

  function automatic complex difference(input complex a, input complex b);
    difference.real_part = a.real_part - b.real_part;
    difference.imaginary_part = a.imaginary_part - b.imaginary_part;
  endfunction

  function automatic complex product(input complex a, input complex b);
    product.real_part = a.real_part * b.real_part - a.imaginary_part * b.imaginary_part;
    product.imaginary_part = a.real_part * b.imaginary_part + a.imaginary_part * b.real_part;
  endfunction

  function automatic complex scaled(input complex a, input real factor);
    scaled.real_part = a.real_part * factor;
    scaled.imaginary_part = a.imaginary_part * factor;
  endfunction

  function automatic complex conjugate(input complex a);
    conjugate.real_part = a.real_part;
    conjugate.imaginary_part = -a.imaginary_part;
  endfunction

  function automatic real squared(input complex a);
    return a.real_part * a.real_part + a.imaginary_part * a.imaginary_part;
  endfunction

  function automatic complex quotient(input complex a, input complex b);
    return scaled(product(a, conjugate(b)), 1.0 / squared(b));
  endfunction

  function automatic complex rotor(input real angle);
    rotor.real_part = $cos(angle);
    rotor.imaginary_part = $sin(angle);
  endfunction

  function automatic real absolute(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // phasors at the tone over one modulation period
  // row 0 is the tx EMF, rows 1 to 4 the ant_p, ant_n, rx_p and rx_n legs
  int     per_period = 0;
  int     samples = 0;
  longint sampled = 0;
  real    signal [3][5];
  complex accumulated [3][5];
  complex phasor [3][5];

  // one row a modulation period
  real    window_end [$];
  real    window_loss [$];
  real    window_isolation [$];
  int     window_file = 0;

  task automatic clear_sums();
    for (int run = 0; run < 3; run++)
      for (int row = 0; row < 5; row++)
        accumulated[run][row] = '{0.0, 0.0};
    samples = 0;
  endtask

  task automatic start_windows();
    string path;
    per_period = $rtoi(ring_000.tm / ring_000.h + 0.5);
    if (per_period < 8 || absolute(per_period * ring_000.h / ring_000.tm - 1.0) > 1e-6)
      $fatal(1, "seq_bench: the model's step is not Tm divided by an integer");
    if (absolute(ring_000.tone_hz * ring_000.tm - TONE_CYCLES) > 1e-6)
      $fatal(1, "seq_bench: the tone is not %0d cycles of one modulation period", TONE_CYCLES);
    if (ring_120.h != ring_000.h || ring_240.h != ring_000.h || ring_120.tm != ring_000.tm || ring_240.tm != ring_000.tm)
      $fatal(1, "seq_bench: the three instances read different steps");
    if ($value$plusargs("windows=%s", path)) begin
      window_file = $fopen(path, "w");
      if (window_file == 0)
        $fatal(1, "seq_bench: cannot write %s", path);
      $fdisplay(window_file, "end_ns loss_db isolation_db");
    end
    clear_sums();
  endtask

  // samples once all three instances have taken the same step
  always @(ring_000.steps or ring_120.steps or ring_240.steps)
    if (ring_000.steps == ring_120.steps && ring_000.steps == ring_240.steps && ring_000.steps > sampled) begin
      complex turn;
      sampled = ring_000.steps;
      if (per_period == 0)
        start_windows();
      if (ring_120.t != ring_000.t || ring_240.t != ring_000.t)
        $fatal(1, "seq_bench: the three instances are out of step");

      signal[0] = '{ring_000.emf_p - ring_000.emf_n, ring_000.v[2], ring_000.v[3], ring_000.v[4], ring_000.v[5]};
      signal[1] = '{ring_120.emf_p - ring_120.emf_n, ring_120.v[2], ring_120.v[3], ring_120.v[4], ring_120.v[5]};
      signal[2] = '{ring_240.emf_p - ring_240.emf_n, ring_240.v[2], ring_240.v[3], ring_240.v[4], ring_240.v[5]};
      turn = rotor(-2.0 * PI * ring_000.tone_hz * ring_000.t);
      for (int run = 0; run < 3; run++)
        for (int row = 0; row < 5; row++)
          accumulated[run][row] = sum(accumulated[run][row], scaled(turn, signal[run][row]));
      samples++;

      if (ring_000.steps % per_period == 0) begin
        if (samples != per_period)
          $fatal(1, "seq_bench: %0d samples in a modulation period of %0d steps", samples, per_period);
        for (int run = 0; run < 3; run++)
          for (int row = 0; row < 5; row++)
            phasor[run][row] = scaled(accumulated[run][row], 2.0 / samples);
        measure_window();
        clear_sums();
      end
    end

  // C, A and B of y = C + A e^{j theta} + B e^{-j theta} for each leg, from the three instances;
  // columns 0 to 2 of the system are C, A and B, columns 3 to 6 the four legs
  complex system [3][7];
  complex direct [4];
  complex image [4];

  task automatic solve_phases();
    int     best;
    complex swap, factor, value;
    complex solution [3][7];

    for (int pivot = 0; pivot < 3; pivot++) begin
      best = pivot;
      for (int row = pivot + 1; row < 3; row++)
        if (squared(system[row][pivot]) > squared(system[best][pivot]))
          best = row;
      for (int column = 0; column < 7; column++) begin
        swap = system[pivot][column];
        system[pivot][column] = system[best][column];
        system[best][column] = swap;
      end
      if (squared(system[pivot][pivot]) < 1e-12)
        $fatal(1, "seq_bench: the three instances do not determine C, A and B");
      for (int row = pivot + 1; row < 3; row++) begin
        factor = quotient(system[row][pivot], system[pivot][pivot]);
        for (int column = pivot; column < 7; column++)
          system[row][column] = difference(system[row][column], product(factor, system[pivot][column]));
      end
    end

    for (int row = 2; row >= 0; row--)
      for (int column = 3; column < 7; column++) begin
        value = system[row][column];
        for (int known = row + 1; known < 3; known++)
          value = difference(value, product(system[row][known], solution[known][column]));
        solution[row][column] = quotient(value, system[row][row]);
      end

    for (int leg = 0; leg < 4; leg++) begin
      direct[leg] = solution[1][leg + 3];
      image[leg] = solution[2][leg + 3];
    end
  endtask

  bit phases_checked = 1'b0;

  // the EMFs must step by 120 degrees, or the solve reads a wrong worst phase
  task automatic check_phases();
    complex ratio;
    real    step;
    for (int run = 1; run < 3; run++) begin
      ratio = quotient(phasor[run][0], phasor[run - 1][0]);
      step = $atan2(ratio.imaginary_part, ratio.real_part) * 180.0 / PI;
      if (step < 0.0)
        step += 360.0;
      if (absolute(step - 120.0) > 1.0)
        $fatal(1, "seq_bench: the EMF phase steps %0.2f deg between instances, not 120", step);
    end
    phases_checked = 1'b1;
  endtask

  // worst over the carrier phase of the power delivered to the two 50 ohm legs
  // of a port over the available power of the 100 ohm differential source
  task automatic measure_window();
    complex unit, turn, leg_value;
    real    scale, available, ant, rx, ant_least, rx_most, loss, isolation;

    if (!phases_checked)
      check_phases();
    scale = 0.0;
    for (int run = 0; run < 3; run++)
      scale += $sqrt(squared(phasor[run][0])) / 3.0;
    if (scale < 1e-3)
      $fatal(1, "seq_bench: the tx EMF is essentially zero");
    available = scale * scale / (8.0 * 2.0 * LEG_OHMS);

    for (int run = 0; run < 3; run++) begin
      unit = scaled(phasor[run][0], 1.0 / scale);
      system[run][0] = '{1.0, 0.0};
      system[run][1] = unit;
      system[run][2] = conjugate(unit);
      for (int leg = 0; leg < 4; leg++)
        system[run][leg + 3] = phasor[run][leg + 1];
    end
    solve_phases();

    ant_least = 1e30;
    rx_most = 0.0;
    for (int point = 0; point < THETA_POINTS; point++) begin
      turn = rotor(2.0 * PI * point / THETA_POINTS);
      ant = 0.0;
      rx = 0.0;
      for (int leg = 0; leg < 4; leg++) begin
        leg_value = sum(product(direct[leg], turn), product(image[leg], conjugate(turn)));
        if (leg < 2)
          ant += squared(leg_value) / (2.0 * LEG_OHMS);
        else
          rx += squared(leg_value) / (2.0 * LEG_OHMS);
      end
      if (ant < ant_least)
        ant_least = ant;
      if (rx > rx_most)
        rx_most = rx;
    end

    loss = -10.0 * $log10(ant_least / available + 1e-30);
    isolation = -10.0 * $log10(rx_most / available + 1e-30);
    window_end.push_back($realtime);
    window_loss.push_back(loss);
    window_isolation.push_back(isolation);
    if (window_file != 0)
      $fdisplay(window_file, "%0.4f %0.4f %0.4f", $realtime, loss, isolation);
  endtask

  // clk_i edges since en last rose
  int  edges = 0;
  int  drv_en_edge = -1;
  int  ready_edge = -1;
  int  drv_en_rises = 0;
  int  ready_rises = 0;
  real ready_time = 0.0;
  real drv_en_fall = -1.0;
  real ready_fall = -1.0;
  real en_change = 0.0;

  always @(posedge clk_i) edges++;

  always @(posedge drv_en) begin
    drv_en_rises++;
    if (drv_en_edge < 0)
      drv_en_edge = edges;
  end

  always @(posedge ready) begin
    ready_rises++;
    if (ready_edge < 0) begin
      ready_edge = edges;
      ready_time = $realtime;
    end
  end

  always @(negedge drv_en) drv_en_fall = $realtime;
  always @(negedge ready) ready_fall = $realtime;
  always @(posedge en or negedge en) en_change = $realtime;

  // rx_on and div_run move only to follow en, through the filter
  always @(posedge rx_on or negedge rx_on or posedge div_run or negedge div_run)
    if ($realtime > 0.0) begin
      if (rx_on !== en || div_run !== en)
        fail($sformatf("rx_on %b div_run %b moved away from en %b", rx_on, div_run, en));
      else if ($realtime - en_change > FOLLOW_NS)
        fail($sformatf("rx_on and div_run followed en %0.3f ns late", $realtime - en_change));
    end

  // drv_en and ready only while the divider runs, ready only with drv_en
  always @(posedge en or negedge en or posedge div_run or negedge div_run or posedge drv_en or negedge drv_en
           or posedge ready or negedge ready) begin
    #0.001;
    if ($isunknown({drv_en, ready}))
      fail($sformatf("unknown output drv_en %b ready %b", drv_en, ready));
    if (ready && !drv_en)
      fail("ready is high while drv_en is low");
    if ((drv_en || ready) && (!div_run || !en))
      fail($sformatf("drv_en %b ready %b with en %b div_run %b", drv_en, ready, en, div_run));
  end

  task automatic check_follow(input string label);
    if (rx_on !== en || div_run !== en)
      fail($sformatf("%s: rx_on %b div_run %b %0.1f ns after en went %b", label, rx_on, div_run, FOLLOW_NS, en));
  endtask

  // the worst of every wake-up
  real settle_worst = 0.0;
  real ready_worst = 0.0;
  real loss_worst = 0.0;
  real isolation_worst = 1e30;
  real en_rise = 0.0;

  task automatic wake_up();
    edges = 0;
    drv_en_edge = -1;
    ready_edge = -1;
    drv_en_rises = 0;
    ready_rises = 0;
    en_rise = $realtime;
    ready_time = en_rise;
    en = 1'b1;
    #(FOLLOW_NS);
    check_follow("wake-up");
  endtask

  // judged after AWAKE_NS with en still high
  task automatic judge_wake_up(input string label);
    real now, settle, loss_settled, isolation_settled, change;
    real loss [$];
    real isolation [$];
    real ends [$];
    int  first, count, at_ready;

    #(AWAKE_NS - FOLLOW_NS);
    now = $realtime;

    // sequence
    if (drv_en_edge != DRV_EN_EDGES || drv_en_rises != 1)
      fail($sformatf("%s: drv_en rose on edge %0d (%0d rises), not once on edge %0d", label, drv_en_edge, drv_en_rises,
                     DRV_EN_EDGES));
    if (ready_edge != READY_EDGES || ready_rises != 1)
      fail($sformatf("%s: ready rose on edge %0d (%0d rises), not once on edge %0d", label, ready_edge, ready_rises,
                     READY_EDGES));
    if (!drv_en || !ready)
      fail($sformatf("%s: drv_en %b ready %b before en falls", label, drv_en, ready));

    // circulator against ready
    for (int index = 0; index < window_end.size(); index++)
      if (window_end[index] > en_rise && window_end[index] <= now) begin
        ends.push_back(window_end[index]);
        loss.push_back(window_loss[index]);
        isolation.push_back(window_isolation[index]);
      end
    count = loss.size();
    if (count < 2 * REFERENCE_WINDOWS)
      $fatal(1, "seq_bench: %s holds %0d modulation periods, too few to judge", label, count);

    loss_settled = 0.0;
    isolation_settled = 0.0;
    for (int index = count - REFERENCE_WINDOWS; index < count; index++) begin
      loss_settled += loss[index] / REFERENCE_WINDOWS;
      isolation_settled += isolation[index] / REFERENCE_WINDOWS;
    end
    change = (loss[count - 1] + loss[count - 2] - loss[count - 3] - loss[count - 4]) / 2.0;
    if (absolute(change) > SETTLED_DB)
      fail($sformatf("%s: the loss still moves by %0.3f dB over the last %0d periods", label, change, REFERENCE_WINDOWS));
    change = (isolation[count - 1] + isolation[count - 2] - isolation[count - 3] - isolation[count - 4]) / 2.0;
    if (absolute(change) > SETTLED_DB)
      fail($sformatf("%s: the isolation still moves by %0.3f dB over the last %0d periods", label, change,
                     REFERENCE_WINDOWS));

    // settled from the period after the last one out of bounds
    first = 0;
    for (int index = 0; index < count; index++)
      if (isolation[index] < ISOLATION_MIN_DB || absolute(loss[index] - loss_settled) > LOSS_BAND_DB)
        first = index + 1;
    if (first == 0)
      fail($sformatf("%s: the circulator reads settled in the first period after en, so its wake-up is not seen", label));
    if (first > count - REFERENCE_WINDOWS)
      fail($sformatf("%s: the circulator has not settled %0d periods before the end", label, REFERENCE_WINDOWS));
    if (first >= count)
      first = count - 1;
    settle = ends[first] - en_rise;
    if (ready_edge >= 0 && ready_time < ends[first]) begin
      at_ready = 0;
      while (at_ready < count - 1 && ends[at_ready] < ready_time)
        at_ready++;
      fail($sformatf("%s: ready rose %0.3f ns before the circulator settled, in a period of %0.2f dB loss and %0.2f dB isolation",
                     label, ends[first] - ready_time, loss[at_ready], isolation[at_ready]));
    end

    $display("%s: settled %0.2f ns and ready %0.2f ns after en, loss %0.3f dB, isolation %0.2f dB", label, settle,
             ready_time - en_rise, loss_settled, isolation_settled);
    if (settle > settle_worst)
      settle_worst = settle;
    if (ready_time - en_rise > ready_worst)
      ready_worst = ready_time - en_rise;
    if (loss_settled > loss_worst)
      loss_worst = loss_settled;
    if (isolation_settled < isolation_worst)
      isolation_worst = isolation_settled;
  endtask

  // en low for width ns
  task automatic clear(input real width);
    string label;
    bit    drv_en_before, ready_before;
    label = $sformatf("%0g ns clear", width);
    drv_en_before = drv_en;
    ready_before = ready;
    drv_en_fall = -1.0;
    ready_fall = -1.0;
    en = 1'b0;
    #0.01;
    if (drv_en || ready)
      fail($sformatf("%s: drv_en %b ready %b not cleared by en low", label, drv_en, ready));
    if (drv_en_before && ready_before && drv_en_fall != ready_fall)
      fail($sformatf("%s: drv_en fell at %0.4f ns and ready at %0.4f ns", label, drv_en_fall, ready_fall));
    if (width > FOLLOW_NS) begin
      #(FOLLOW_NS - 0.01);
      check_follow(label);
      #(width - FOLLOW_NS);
    end else
      #(width - 0.01);
  endtask

  initial begin
    #(ASLEEP_NS);
    if (rx_on !== 1'b0 || div_run !== 1'b0 || drv_en !== 1'b0 || ready !== 1'b0)
      fail("outputs not low with en low");

    wake_up();
    judge_wake_up("first wake-up");
    clear(ASLEEP_NS);
    wake_up();
    judge_wake_up("wake-up after a long clear");
    clear(1.0);
    wake_up();
    judge_wake_up("wake-up after a 1 ns clear");
    clear(3.0);
    wake_up();
    judge_wake_up("wake-up after a 3 ns clear");
    clear(ASLEEP_NS);
    if (rx_on !== 1'b0 || div_run !== 1'b0 || drv_en !== 1'b0 || ready !== 1'b0)
      fail("outputs not low after the last clear");

    if (window_file != 0)
      $fclose(window_file);
    $display("settle_ns = %0.2f", settle_worst);
    $display("ready_ns = %0.2f", ready_worst);
    $display("loss_settled_db = %0.3f", loss_worst);
    $display("iso_settled_db = %0.2f", isolation_worst);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
