`timescale 1ns / 1ps

// Real-number model of the Kadwell analog core: cell currents against their
// node voltage, the load and sense nodes with one pole each, and the
// calibration comparator. Parameters come from block runs, read by load().
module kadwell_model (
    input  logic        clk,
    input  logic [14:0] d_unary,
    input  logic [5:0]  d_bin,
    input  logic [14:0] cal_sel,
    input  logic        cal_bin,
    input  logic [59:0] trim,
    input  logic        ped_on,
    input  logic        comp_en,
    input  logic        comp_az,
    input  logic        comp_fire,
    output logic        comp_out
);

  localparam int UNARY = 15;
  localparam int BINARY = 6;
  localparam int POINTS = 64;

  // The node voltages are refreshed this often between changes (ns).
  localparam real STEP = 0.1;

  // Cell parameters. The (volts, amps) points of unary cell i are row i,
  // those of binary cell j row UNARY + j.
  real iv_volts[UNARY + BINARY][POINTS];
  real iv_amps[UNARY + BINARY][POINTS];
  int  iv_points[UNARY + BINARY];
  real unary_steps[UNARY][4];
  real unary_pedestals[UNARY];
  real reference_current;

  // Node parameters
  real load_p, load_n, cap_p, cap_n;
  real sense_a, sense_b, sense_cap_a, sense_cap_b;
  real comp_offset, comp_noise;
  bit  loaded = 1'b0;

  // Node voltages with the poles applied
  real vout_p = 0.0;
  real vout_n = 0.0;
  real vcal_a = 0.0;
  real vcal_b = 0.0;

  // Each node moves from start_* at change_time towards target_*.
  real start_p = 0.0, start_n = 0.0, start_a = 0.0, start_b = 0.0;
  real target_p = 0.0, target_n = 0.0, target_a = 0.0, target_b = 0.0;
  realtime change_time = 0.0;

  int seed = 1;

  // Driver and pedestal latches, transparent on the falling edge
  logic [14:0] unary_q = '0;
  logic [5:0]  binary_q = '0;
  logic [14:0] select_q = '0;
  logic        select_bin_q = 1'b0;
  logic        pedestal_q = 1'b0;

  // Interpolation in one cell's (volts, amps) points, the end segments extended
  function automatic real interpolate(int row, real v);
    int k;
    if (iv_points[row] == 1)
      return iv_amps[row][0];
    k = 0;
    while (k < iv_points[row] - 2 && v > iv_volts[row][k + 1])
      k++;
    return iv_amps[row][k] + (iv_amps[row][k + 1] - iv_amps[row][k]) * (v - iv_volts[row][k])
           / (iv_volts[row][k + 1] - iv_volts[row][k]);
  endfunction

  function automatic real unary_current(int index, logic [3:0] code, logic pedestal, real volts);
    real current;
    current = interpolate(index, volts);
    for (int b = 0; b < 4; b++)
      if (code[b])
        current += unary_steps[index][b];
    if (pedestal)
      current += unary_pedestals[index];
    return current;
  endfunction

  function automatic real binary_current(int index, real volts);
    return interpolate(UNARY + index, volts);
  endfunction

  // Node currents as the latched switches route them
  function automatic real current_p(real volts);
    real sum = 0.0;
    for (int i = 0; i < UNARY; i++)
      if (!select_q[i] && unary_q[i])
        sum += unary_current(i, trim[4 * i +: 4], pedestal_q, volts);
    for (int j = 0; j < BINARY; j++)
      if (!select_bin_q && binary_q[j])
        sum += binary_current(j, volts);
    return sum;
  endfunction

  function automatic real current_n(real volts);
    real sum = 0.0;
    for (int i = 0; i < UNARY; i++)
      if (!select_q[i] && !unary_q[i])
        sum += unary_current(i, trim[4 * i +: 4], pedestal_q, volts);
    for (int j = 0; j < BINARY; j++)
      if (!select_bin_q && !binary_q[j])
        sum += binary_current(j, volts);
    return sum;
  endfunction

  function automatic real current_a(real volts);
    real sum = 0.0;
    for (int i = 0; i < UNARY; i++)
      if (select_q[i])
        sum += unary_current(i, trim[4 * i +: 4], pedestal_q, volts);
    return sum;
  endfunction

  function automatic real current_b(real volts);
    real sum = reference_current;
    for (int j = 0; j < BINARY; j++)
      if (select_bin_q)
        sum += binary_current(j, volts);
    return sum;
  endfunction

  // Node voltage after a time dt from its last change, one pole
  function automatic real abs(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function real relaxed(real start, real target, real tau, real dt);
    if (tau <= 0.0)
      return target;
    return target + (start - target) * $exp(-dt / tau);
  endfunction

  task refresh();
    real dt;
    dt = ($realtime - change_time) * 1e-9;
    vout_p = relaxed(start_p, target_p, load_p * cap_p, dt);
    vout_n = relaxed(start_n, target_n, load_n * cap_n, dt);
    vcal_a = relaxed(start_a, target_a, sense_a * sense_cap_a, dt);
    vcal_b = relaxed(start_b, target_b, sense_b * sense_cap_b, dt);
  endtask

  // Node current as the latched switches route it: 0 outp, 1 outn, 2 cal_a, 3 cal_b
  function automatic real node_current(int node, real volts);
    case (node)
      0: return current_p(volts);
      1: return current_n(volts);
      2: return current_a(volts);
      default: return current_b(volts);
    endcase
  endfunction

  // Settled node voltages, v = R * I(v) by fixed-point steps from the last
  // target; each step shrinks the error by R dI/dv, which is small, and 1 nV is
  // about 2e-6 LSB.
  function automatic real solved(int node, real resistance, real guess);
    real previous;
    for (int k = 0; k < 8; k++) begin
      previous = guess;
      guess = resistance * node_current(node, guess);
      if (abs(guess - previous) < 1e-9)
        break;
    end
    return guess;
  endfunction

  task automatic settle();
    refresh();
    start_p = vout_p;
    start_n = vout_n;
    start_a = vcal_a;
    start_b = vcal_b;
    change_time = $realtime;
    if (!loaded)
      return;
    target_p = solved(0, load_p, target_p);
    target_n = solved(1, load_n, target_n);
    target_a = solved(2, sense_a, target_a);
    target_b = solved(3, sense_b, target_b);
  endtask

  // One settle for every latch edge and every trim change
  always @(negedge clk) begin
    unary_q      = d_unary;
    binary_q     = d_bin;
    select_q     = cal_sel;
    select_bin_q = cal_bin;
    pedestal_q   = ped_on;
    settle();
  end

  always @(trim)
    settle();

  // Refreshed half a step off the grid, so that a bench reading at a round
  // time never races the refresh
  initial begin
    #(STEP / 2);
    forever begin
      refresh();
      #(STEP);
    end
  end

  // Comparator
  always @(posedge comp_fire or negedge comp_en) begin
    if (!comp_en)
      comp_out <= 1'b0;
    else begin
      if (!loaded)
        $fatal(1, "kadwell_model: the comparator fired with no parameters loaded");
      refresh();
      comp_out <= vcal_b - vcal_a + comp_offset + comp_noise * ($dist_normal(seed, 0, 1000000) / 1.0e6) > 0.0;
    end
  end

  initial comp_out = 1'b0;

  // Parameter file
  localparam int SCALARS = 11;
  string scalar_names[SCALARS] = '{"reference", "load_p", "load_n", "cap_p", "cap_n", "sense_a",
                                   "sense_b", "sense_cap_a", "sense_cap_b", "comp_offset", "comp_noise"};

  // Points are kept in order of voltage.
  task automatic insert_point(int row, real v, real a, string where);
    int k;
    if (iv_points[row] == POINTS)
      $fatal(1, "kadwell_model: %s has more than %0d points", where, POINTS);
    k = iv_points[row];
    while (k > 0 && iv_volts[row][k - 1] > v) begin
      iv_volts[row][k] = iv_volts[row][k - 1];
      iv_amps[row][k] = iv_amps[row][k - 1];
      k--;
    end
    if (k > 0 && iv_volts[row][k - 1] == v)
      $fatal(1, "kadwell_model: %s has two points at %g V", where, v);
    iv_volts[row][k] = v;
    iv_amps[row][k] = a;
    iv_points[row]++;
  endtask

  task automatic load(input string path);
    int    file;
    int    number;
    int    count;
    int    index;
    int    bit_index;
    real   first;
    real   second;
    string line;
    string key;
    string extra;
    bit    step_seen[UNARY][4];
    bit    pedestal_seen[UNARY];
    int    slot;
    bit    scalar_seen[SCALARS];

    // Old values cleared
    for (int row = 0; row < UNARY + BINARY; row++)
      iv_points[row] = 0;
    for (int k = 0; k < SCALARS; k++)
      scalar_seen[k] = 1'b0;
    for (int i = 0; i < UNARY; i++) begin
      unary_pedestals[i] = 0.0;
      pedestal_seen[i] = 1'b0;
      for (int b = 0; b < 4; b++) begin
        unary_steps[i][b] = 0.0;
        step_seen[i][b] = 1'b0;
      end
    end
    reference_current = 0.0;
    load_p = 0.0;
    load_n = 0.0;
    cap_p = 0.0;
    cap_n = 0.0;
    sense_a = 0.0;
    sense_b = 0.0;
    sense_cap_a = 0.0;
    sense_cap_b = 0.0;
    comp_offset = 0.0;
    comp_noise = 0.0;
    loaded = 1'b0;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "kadwell_model: cannot open parameter file %s", path);

    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      if ($sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#")
        continue;

      if (key == "unary_iv" || key == "binary_iv") begin
        count = $sscanf(line, "%s %d %f %f %s", key, index, first, second, extra);
        if (count != 4)
          $fatal(1, "kadwell_model: %s line %0d is not '%s CELL VOLTS AMPS'", path, number, key);
        if (key == "unary_iv") begin
          if (index < 0 || index >= UNARY)
            $fatal(1, "kadwell_model: %s line %0d: no unary cell %0d", path, number, index);
          insert_point(index, first, second, $sformatf("unary cell %0d", index));
        end else begin
          if (index < 0 || index >= BINARY)
            $fatal(1, "kadwell_model: %s line %0d: no binary cell %0d", path, number, index);
          insert_point(UNARY + index, first, second, $sformatf("binary cell %0d", index));
        end
      end else if (key == "unary_step") begin
        count = $sscanf(line, "%s %d %d %f %s", key, index, bit_index, first, extra);
        if (count != 4 || index < 0 || index >= UNARY || bit_index < 0 || bit_index > 3)
          $fatal(1, "kadwell_model: %s line %0d is not 'unary_step CELL BIT AMPS'", path, number);
        if (step_seen[index][bit_index])
          $fatal(1, "kadwell_model: %s line %0d repeats step %0d of cell %0d", path, number, bit_index, index);
        step_seen[index][bit_index] = 1'b1;
        unary_steps[index][bit_index] = first;
      end else if (key == "unary_pedestal") begin
        count = $sscanf(line, "%s %d %f %s", key, index, first, extra);
        if (count != 3 || index < 0 || index >= UNARY)
          $fatal(1, "kadwell_model: %s line %0d is not 'unary_pedestal CELL AMPS'", path, number);
        if (pedestal_seen[index])
          $fatal(1, "kadwell_model: %s line %0d repeats the pedestal of cell %0d", path, number, index);
        pedestal_seen[index] = 1'b1;
        unary_pedestals[index] = first;
      end else begin
        count = $sscanf(line, "%s %f %s", key, first, extra);
        if (count != 2)
          $fatal(1, "kadwell_model: %s line %0d is not 'KEY VALUE': %s", path, number, line);
        slot = -1;
        for (int k = 0; k < SCALARS; k++)
          if (key == scalar_names[k])
            slot = k;
        if (slot < 0)
          $fatal(1, "kadwell_model: %s line %0d: unknown key %s", path, number, key);
        if (scalar_seen[slot])
          $fatal(1, "kadwell_model: %s line %0d repeats %s", path, number, key);
        scalar_seen[slot] = 1'b1;
        case (slot)
          0:  reference_current = first;
          1:  load_p = first;
          2:  load_n = first;
          3:  cap_p = first;
          4:  cap_n = first;
          5:  sense_a = first;
          6:  sense_b = first;
          7:  sense_cap_a = first;
          8:  sense_cap_b = first;
          9:  comp_offset = first;
          10: comp_noise = first;
        endcase
      end
    end
    $fclose(file);

    // Every parameter present
    for (int i = 0; i < UNARY; i++) begin
      if (iv_points[i] == 0)
        $fatal(1, "kadwell_model: %s has no unary_iv for cell %0d", path, i);
      if (!pedestal_seen[i])
        $fatal(1, "kadwell_model: %s has no unary_pedestal for cell %0d", path, i);
      for (int b = 0; b < 4; b++)
        if (!step_seen[i][b])
          $fatal(1, "kadwell_model: %s has no unary_step %0d for cell %0d", path, b, i);
    end
    for (int j = 0; j < BINARY; j++)
      if (iv_points[UNARY + j] == 0)
        $fatal(1, "kadwell_model: %s has no binary_iv for cell %0d", path, j);
    for (int k = 0; k < SCALARS; k++)
      if (!scalar_seen[k])
        $fatal(1, "kadwell_model: %s has no %s", path, scalar_names[k]);

    loaded = 1'b1;
    settle();
  endtask

  initial begin
    string path;
    if ($value$plusargs("model_seed=%d", seed))
      $display("kadwell_model: comparator noise seed %0d", seed);
    if ($value$plusargs("model_params=%s", path))
      load(path);
  end

endmodule
