`timescale 1ns/1fs

// Ring nodes, in the order of the core's pins
//   0 tx_p  1 tx_n  2 ant_p  3 ant_n  4 rx_p  5 rx_n
//   6 s1_p  7 s1_n  8 m_p    9 m_n   10 s2_p 11 s2_n
//
// Node equations, second-order Gear at a fixed step h:
//   C dv/dt + G_sw(t) v + G_port v + sum(A_c i_c) = i_tx
//   M_c di_c/dt + R_c i_c = A_c' v                       for each coil pair c
// where A_c maps a pair's two windings onto their end nodes.

module circulator (
  input  logic clock_run,
  input  logic drv_en,
  output logic clk_i
);

  localparam int NODES = 12;
  localparam int SWITCHES = 8;
  localparam int PAIRS = 4;
  localparam int TABLE = 512;
  localparam real PI = 3.14159265358979;

  // tone at tx
  real tone_hz = 2.45e9;
  real tone_v = 0.4472;
  real theta_deg = 0.0;

  // parameters from the block runs
  real tm, h, port_ohm;
  real cap [NODES][NODES];
  real lead_cap_end;
  real coil_l1, coil_l2, coil_m, coil_r1, coil_r2;
  real table_start, table_step;
  real conductance [TABLE];
  int  table_size;
  real switch_scale [SWITCHES];
  real gate_rise [4], gate_fall [4], gate_tr [4], gate_tf [4], gate_high [4];
  real clock_start, driver_start;

  localparam int KEYS = 14;
  string key_names [KEYS] = '{"tm", "step", "port_ohm", "coil", "lead_cap_end", "cap", "conductance", "switch_scale",
                              "gate_i", "gate_ib", "gate_q", "gate_qb", "clock_start", "driver_start"};

  // ring topology
  int pair_from [PAIRS][2];
  int pair_to [PAIRS][2];
  int switch_a [SWITCHES];
  int switch_b [SWITCHES];
  int switch_gate [SWITCHES];

  // state; an origin of one second is never reached
  real v [NODES], v_last [NODES], v_new [NODES];
  real coil [PAIRS][2], coil_last [PAIRS][2];
  real k11, k12, k22;
  real fixed [NODES][NODES];
  real a [NODES][NODES+1];
  real t, emf_p, emf_n;
  real clock_origin = 1.0, driver_origin = 1.0;
  int   drive_node = 0;
  real gate [4];
  longint steps;

  function automatic real wrapped(input real x, input real period);
    wrapped = x - period * $floor(x / period);
  endfunction

  // gate level over one period: linear edges centred on the mid-rail crossings
  function automatic real trapezoid(input real x, input real rise, input real fall, input real tr, input real tf);
    real u, high;
    u = wrapped(x - rise, tm);
    high = wrapped(fall - rise, tm);
    if (u < tr / 2)
      trapezoid = 0.5 + u / tr;
    else if (u < high - tf / 2)
      trapezoid = 1.0;
    else if (u < high + tf / 2)
      trapezoid = 0.5 - (u - high) / tf;
    else if (u > tm - tr / 2)
      trapezoid = 0.5 - (tm - u) / tr;
    else
      trapezoid = 0.0;
  endfunction

  // switch conductance against gate overdrive over the channel's mean voltage
  function automatic real switch_conductance(input real overdrive);
    real position;
    int  index;
    position = (overdrive - table_start) / table_step;
    if (position <= 0.0)
      switch_conductance = conductance[0];
    else if (position >= table_size - 1)
      switch_conductance = conductance[table_size - 1];
    else begin
      index = $rtoi($floor(position));
      switch_conductance = conductance[index] + (position - index) * (conductance[index + 1] - conductance[index]);
    end
  endfunction

  // parameter file
  task automatic read_parameters(input string path);
    int    file, count, row, column, index, found;
    real   value [5];
    string key;
    int    seen [KEYS];
    foreach (seen[index])
      seen[index] = 0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "circulator: cannot open parameter file '%s'", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", key);
      if (count != 1)
        break;
      if (key.substr(0, 0) == "#") begin
        void'($fgets(key, file));
        continue;
      end
      found = -1;
      foreach (key_names[index])
        if (key_names[index] == key)
          found = index;
      if (found < 0)
        $fatal(1, "circulator: unknown parameter '%s' in %s", key, path);
      if (seen[found] != 0)
        $fatal(1, "circulator: %s given twice in %s", key, path);
      seen[found] = 1;
      // in the order of key_names
      case (found)
        0: count = $fscanf(file, "%f", tm) - 1;
        1: count = $fscanf(file, "%f", h) - 1;
        2: count = $fscanf(file, "%f", port_ohm) - 1;
        3: count = $fscanf(file, "%f %f %f %f %f", coil_l1, coil_l2, coil_m, coil_r1, coil_r2) - 5;
        4: count = $fscanf(file, "%f", lead_cap_end) - 1;
        5: begin
          count = 0;
          for (row = 0; row < NODES; row++)
            for (column = 0; column < NODES; column++)
            begin
              count += $fscanf(file, "%f", value[0]);
              cap[row][column] = value[0];
            end
          count -= NODES * NODES;
        end
        6: begin
          count = $fscanf(file, "%d %f %f", table_size, table_start, table_step) - 3;
          if (table_size < 2 || table_size > TABLE)
            $fatal(1, "circulator: conductance table of %0d points", table_size);
          for (index = 0; index < table_size; index++) begin
            count += $fscanf(file, "%f", value[0]) - 1;
            conductance[index] = value[0];
          end
        end
        7: begin
          count = 0;
          for (index = 0; index < SWITCHES; index++) begin
            count += $fscanf(file, "%f", value[0]);
            switch_scale[index] = value[0];
          end
          count -= SWITCHES;
        end
        8, 9, 10, 11: begin
          index = found - 8;
          count = $fscanf(file, "%f %f %f %f %f", value[0], value[1], value[2], value[3], value[4]) - 5;
          gate_rise[index] = value[0];
          gate_fall[index] = value[1];
          gate_tr[index] = value[2];
          gate_tf[index] = value[3];
          gate_high[index] = value[4];
        end
        12: count = $fscanf(file, "%f", clock_start) - 1;
        13: count = $fscanf(file, "%f", driver_start) - 1;
      endcase
      if (count != 0)
        $fatal(1, "circulator: parameter %s is short or not a number in %s", key, path);
    end
    $fclose(file);
    foreach (key_names[index])
      if (seen[index] == 0)
        $fatal(1, "circulator: parameter %s missing from %s", key_names[index], path);
    if (tm <= 0.0 || h <= 0.0 || h > tm / 100.0 || port_ohm <= 0.0 || coil_l1 <= 0.0 || coil_l2 <= 0.0)
      $fatal(1, "circulator: tm, step, port_ohm or coil out of range in %s", path);
  endtask

  // constant part of the node matrix
  task automatic setup();
    real det, diag1, diag2;
    int  row, column, pair, winding, other;

    // coil pair in companion form: (3M/2h + R)^-1
    diag1 = 3.0 * coil_l1 / (2.0 * h) + coil_r1;
    diag2 = 3.0 * coil_l2 / (2.0 * h) + coil_r2;
    det = diag1 * diag2 - (3.0 * coil_m / (2.0 * h)) ** 2;
    k11 = diag2 / det;
    k22 = diag1 / det;
    k12 = -3.0 * coil_m / (2.0 * h) / det;

    // every coil end adds its lead to the core's own capacitance
    for (pair = 0; pair < PAIRS; pair++)
      for (winding = 0; winding < 2; winding++) begin
        cap[pair_from[pair][winding]][pair_from[pair][winding]] += lead_cap_end;
        cap[pair_to[pair][winding]][pair_to[pair][winding]] += lead_cap_end;
      end

    for (row = 0; row < NODES; row++)
      for (column = 0; column < NODES; column++)
        fixed[row][column] = 3.0 / (2.0 * h) * cap[row][column];

    // tx, ant and rx legs end in the port resistance
    for (row = 0; row < 6; row++)
      fixed[row][row] += 1.0 / port_ohm;

    for (pair = 0; pair < PAIRS; pair++)
      for (winding = 0; winding < 2; winding++)
        for (other = 0; other < 2; other++)
          stamp_pair(pair_from[pair][winding], pair_to[pair][winding], pair_from[pair][other],
                     pair_to[pair][other], winding == other ? (winding == 0 ? k11 : k22) : k12);
  endtask

  // mutual admittance y from branch (a2, b2) into branch (a1, b1)
  task automatic stamp_pair(input int a1, input int b1, input int a2, input int b2, input real y);
    fixed[a1][a2] += y;
    fixed[a1][b2] -= y;
    fixed[b1][a2] -= y;
    fixed[b1][b2] += y;
  endtask

  // one step of the ring
  task automatic advance();
    int  row, column, pivot, pair, node, index;
    real factor, g, drive, history1, history2, branch1, branch2;
    real predicted [NODES];
    real history [PAIRS][2];

    t += h;
    emf_p = tone_v * $sin(2.0 * PI * tone_hz * t + theta_deg * PI / 180.0);
    emf_n = -emf_p;

    for (index = 0; index < 4; index++)
      gate[index] = (drv_en && t >= driver_origin && t >= clock_origin)
                  ? gate_high[index] * trapezoid(t - clock_origin, gate_rise[index], gate_fall[index],
                                                 gate_tr[index], gate_tf[index])
                  : 0.0;

    for (node = 0; node < NODES; node++)
      predicted[node] = 2.0 * v[node] - v_last[node];

    // matrix and right-hand side
    for (row = 0; row < NODES; row++) begin
      for (column = 0; column < NODES; column++)
        a[row][column] = fixed[row][column];
      a[row][NODES] = 0.0;
      for (column = 0; column < NODES; column++)
        a[row][NODES] += cap[row][column] * (4.0 * v[column] - v_last[column]) / (2.0 * h);
    end
    a[drive_node][NODES] += emf_p / port_ohm;
    a[drive_node + 1][NODES] += emf_n / port_ohm;

    for (index = 0; index < SWITCHES; index++) begin
      g = switch_scale[index] * switch_conductance(gate[switch_gate[index]]
                                                   - 0.5 * (predicted[switch_a[index]] + predicted[switch_b[index]]));
      a[switch_a[index]][switch_a[index]] += g;
      a[switch_b[index]][switch_b[index]] += g;
      a[switch_a[index]][switch_b[index]] -= g;
      a[switch_b[index]][switch_a[index]] -= g;
    end

    for (pair = 0; pair < PAIRS; pair++) begin
      history1 = (4.0 * coil[pair][0] - coil_last[pair][0]) / (2.0 * h);
      history2 = (4.0 * coil[pair][1] - coil_last[pair][1]) / (2.0 * h);
      history[pair][0] = k11 * (coil_l1 * history1 + coil_m * history2) + k12 * (coil_m * history1 + coil_l2 * history2);
      history[pair][1] = k12 * (coil_l1 * history1 + coil_m * history2) + k22 * (coil_m * history1 + coil_l2 * history2);
      for (index = 0; index < 2; index++) begin
        a[pair_from[pair][index]][NODES] -= history[pair][index];
        a[pair_to[pair][index]][NODES] += history[pair][index];
      end
    end

    // elimination; the matrix is symmetric and diagonally dominant, so no pivoting
    for (pivot = 0; pivot < NODES; pivot++)
      for (row = pivot + 1; row < NODES; row++) begin
        factor = a[row][pivot] / a[pivot][pivot];
        if (factor != 0.0)
          for (column = pivot; column <= NODES; column++)
            a[row][column] -= factor * a[pivot][column];
      end
    for (row = NODES - 1; row >= 0; row--) begin
      drive = a[row][NODES];
      for (column = row + 1; column < NODES; column++)
        drive -= a[row][column] * v_new[column];
      v_new[row] = drive / a[row][row];
    end

    // coil currents from the new branch voltages
    for (pair = 0; pair < PAIRS; pair++) begin
      branch1 = v_new[pair_from[pair][0]] - v_new[pair_to[pair][0]];
      branch2 = v_new[pair_from[pair][1]] - v_new[pair_to[pair][1]];
      coil_last[pair][0] = coil[pair][0];
      coil_last[pair][1] = coil[pair][1];
      coil[pair][0] = k11 * branch1 + k12 * branch2 + history[pair][0];
      coil[pair][1] = k12 * branch1 + k22 * branch2 + history[pair][1];
    end

    for (node = 0; node < NODES; node++) begin
      v_last[node] = v[node];
      v[node] = v_new[node];
    end
    clk_i = t >= clock_origin && trapezoid(t - clock_origin, gate_rise[0], gate_fall[0], h, h) > 0.5;
    steps++;
  endtask

  // cells tx-ant, ant-rx, s1-m, m-s2; winding one a_p to b_p, winding two b_n to a_n
  initial begin
    pair_from = '{'{0, 3}, '{2, 5}, '{6, 9}, '{8, 11}};
    pair_to   = '{'{2, 1}, '{4, 3}, '{8, 7}, '{10, 9}};

    // quad at tx on Q between tx and s1, quad at rx on I between rx and s2; gates I, Ib, Q, Qb
    switch_a    = '{0, 1, 0, 1, 4, 5, 4, 5};
    switch_b    = '{6, 7, 7, 6, 10, 11, 11, 10};
    switch_gate = '{2, 2, 3, 3, 0, 0, 1, 1};
  end

  initial begin
    string path;
    int    node;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "circulator: no +params=FILE");
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("tone_v=%f", tone_v));
    void'($value$plusargs("theta=%f", theta_deg));
    void'($value$plusargs("drive_node=%d", drive_node));
    if (drive_node != 0 && drive_node != 2)
      $fatal(1, "circulator: drive_node %0d is neither tx (0) nor ant (2)", drive_node);
    #0;
    read_parameters(path);
    setup();
    t = 0.0;
    steps = 0;
    for (node = 0; node < NODES; node++) begin
      v[node] = 0.0;
      v_last[node] = 0.0;
    end
    for (node = 0; node < PAIRS; node++)
      for (int winding = 0; winding < 2; winding++) begin
        coil[node][winding] = 0.0;
        coil_last[node][winding] = 0.0;
      end
    clk_i = 1'b0;

    // held high from the start: running already
    if (clock_run)
      clock_origin = 0.0;
    if (drv_en)
      driver_origin = 0.0;
    forever begin
      #(h * 1e9);
      advance();
    end
  end

  // the clock starts a fixed time after clock_run, the drivers after drv_en
  always @(posedge clock_run) clock_origin = $realtime * 1e-9 + clock_start;
  always @(negedge clock_run) clock_origin = 1.0;
  always @(posedge drv_en) driver_origin = $realtime * 1e-9 + driver_start;
  always @(negedge drv_en) driver_origin = 1.0;

endmodule
