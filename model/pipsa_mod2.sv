`timescale 1ns / 1fs

// Real-number model of the PIPSA loop: Gm1 and Gm2 integrate on C1 and C2, Gm3 closes the
// resonator, and DAC1, DAC2 and DAC0 feed back the comparator's decision through the retiming
// flip-flop. The model reads vin at each sampling instant and halfway between, and at each
// instant integrates both stages since the last one in fixed sub-steps, with Gm1's current
// interpolated quadratically through the three readings. A sub-step that holds a DAC edge uses
// each level for its share of the sub-step, so edge times finer than a sub-step count. At a DAC1
// or DAC2 edge the switch nodes take their share of x1 or x2.

module pipsa_mod2_model (input real vin, output logic clk, output logic dout);

  // 32 sub-steps gave the SNDR of 64 within 0.5 dB at ss_cold, 200 MHz; 16 missed the ideal loop by 0.7 dB (runs/cpu.md)
  localparam integer SUBSTEPS = 32;
  localparam integer TABLE_SIZE = 64;
  localparam integer QUEUE_SIZE = 4;
  localparam integer PARAMETER_COUNT = 32;

  // parameters
  real period, duty, jitter_rms, sampling_delay;
  real c1, c2, gm2, gm3, g1, g2, i1, i2, i0, r0, q_gain, switch_c1, switch_c2;
  real offset, hysteresis;
  integer seed;

  // parameter names
  string names [0:PARAMETER_COUNT-1] = '{
    "period", "duty", "jitter_rms", "sampling_delay", "c1", "c2", "gm2", "gm3", "g1", "g2", "i1",
    "i2", "i0", "r0", "gm1_input", "gm1_current", "offset", "hysteresis", "delay_magnitudes",
    "delays.dac1_rise", "delays.dac1_fall", "delays.dac2_rise", "delays.dac2_fall",
    "delays.dac0_rise", "delays.dac0_fall", "seed", "noise_frequencies", "input_noise", "dac_noise",
    "q_gain", "switch_c1", "switch_c2"};

  // tables: Gm1's curve, the delay magnitudes, then the delays of DAC1, DAC2 and DAC0, rising then falling
  localparam integer GM1_INPUT = 0, GM1_CURRENT = 1, MAGNITUDES = 2, DELAYS = 3;
  real tables [0:8][0:TABLE_SIZE-1];
  integer counts [0:8];

  // loop state, DAC index 0 is DAC1, 1 is DAC2, 2 is DAC0
  real x1, x2;
  real level [0:2];
  real d1, d2, d0, i_dac1, i_dac2;
  real edge_time [0:2][0:QUEUE_SIZE-1];
  real edge_level [0:2][0:QUEUE_SIZE-1];
  integer edge_head [0:2];
  integer edge_tail [0:2];
  real scheduled_level [0:2];

  // integration
  real time_at, next_edge, dx2;

  // Gm1's current at the last sampling instant, halfway to the next and at the next
  real i_gm1_before, i_gm1_middle, i_gm1_after, time_before;

  // front-end noise: line n holds v_noise at sampling instant n and n_dac over the period that ends there
  integer noise_file;
  real v_noise, v_noise_before, n_dac;

  // clock edges in s: this period's and the next
  real rise_time, fall_time, next_rise_time, next_fall_time;

  // comparator, and what the benches read at each sampling instant
  integer decision, previous, decision_count;
  real q_sample, x1_sample, x2_sample;
  event sampled;

  // forced mode, driven by the bench
  bit forced = 0;
  integer forced_decision = -1;

  // linear, held at the curve's ends
  function real gm1_current_at(input real u);
    integer k, last;
    last = counts[GM1_INPUT] - 1;
    if (u <= tables[GM1_INPUT][0]) return tables[GM1_CURRENT][0];
    if (u >= tables[GM1_INPUT][last]) return tables[GM1_CURRENT][last];
    k = 1;
    while (tables[GM1_INPUT][k] < u) k = k + 1;
    return tables[GM1_CURRENT][k-1] + (tables[GM1_CURRENT][k] - tables[GM1_CURRENT][k-1])
           * (u - tables[GM1_INPUT][k-1]) / (tables[GM1_INPUT][k] - tables[GM1_INPUT][k-1]);
  endfunction

  // log-linear in |q - offset|, held at the table's ends
  function real dac_delay(input integer dac, input bit rising, input real magnitude);
    integer k, row, last;
    real position;
    row = DELAYS + 2 * dac + (rising ? 0 : 1);
    last = counts[MAGNITUDES] - 1;
    if (magnitude <= tables[MAGNITUDES][0]) return tables[row][0];
    if (magnitude >= tables[MAGNITUDES][last]) return tables[row][last];
    k = 1;
    while (tables[MAGNITUDES][k] < magnitude) k = k + 1;
    position = $ln(magnitude / tables[MAGNITUDES][k-1]) / $ln(tables[MAGNITUDES][k] / tables[MAGNITUDES][k-1]);
    return tables[row][k-1] + position * (tables[row][k] - tables[row][k-1]);
  endfunction

  function real jitter();
    return jitter_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // parameter file
  task automatic read_list(input integer file, input string name, input integer row);
    integer k;
    real value;
    if ($fscanf(file, "%d", counts[row]) != 1) $fatal(1, "parameter %s: no count", name);
    if (counts[row] < 1 || counts[row] > TABLE_SIZE) $fatal(1, "parameter %s: %0d values", name, counts[row]);
    for (k = 0; k < counts[row]; k = k + 1) begin
      if ($fscanf(file, "%f", value) != 1) $fatal(1, "parameter %s: value %0d unreadable", name, k);
      tables[row][k] = value;
    end
  endtask

  task automatic skip_list(input integer file, input string name);
    integer count, k;
    real value;
    if ($fscanf(file, "%d", count) != 1 || count < 0) $fatal(1, "parameter %s: no count", name);
    for (k = 0; k < count; k = k + 1)
      if ($fscanf(file, "%f", value) != 1) $fatal(1, "parameter %s: value %0d unreadable", name, k);
  endtask

  task automatic read_scalar(input integer file, input string name, output real value);
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "parameter %s: value unreadable", name);
  endtask

  task read_parameters;
    string path, name;
    integer file, index, k;
    bit [PARAMETER_COUNT-1:0] seen;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
    seen = 0;
    while ($fscanf(file, "%s", name) == 1) begin
      for (index = 0; index < PARAMETER_COUNT && names[index] != name; index++) ;
      if (index == PARAMETER_COUNT) $fatal(1, "unknown parameter %s in %s", name, path);
      case (index)
        0: read_scalar(file, name, period);
        1: read_scalar(file, name, duty);
        2: read_scalar(file, name, jitter_rms);
        3: read_scalar(file, name, sampling_delay);
        4: read_scalar(file, name, c1);
        5: read_scalar(file, name, c2);
        6: read_scalar(file, name, gm2);
        7: read_scalar(file, name, gm3);
        8: read_scalar(file, name, g1);
        9: read_scalar(file, name, g2);
        10: read_scalar(file, name, i1);
        11: read_scalar(file, name, i2);
        12: read_scalar(file, name, i0);
        13: read_scalar(file, name, r0);
        14: read_list(file, name, GM1_INPUT);
        15: read_list(file, name, GM1_CURRENT);
        16: read_scalar(file, name, offset);
        17: read_scalar(file, name, hysteresis);
        18: read_list(file, name, MAGNITUDES);
        19: read_list(file, name, DELAYS);
        20: read_list(file, name, DELAYS + 1);
        21: read_list(file, name, DELAYS + 2);
        22: read_list(file, name, DELAYS + 3);
        23: read_list(file, name, DELAYS + 4);
        24: read_list(file, name, DELAYS + 5);
        25: if ($fscanf(file, "%d", seed) != 1) $fatal(1, "parameter seed: value unreadable");
        // the noise densities shape the noise file, which the driver writes
        26: skip_list(file, name);
        27: skip_list(file, name);
        28: skip_list(file, name);
        29: read_scalar(file, name, q_gain);
        30: read_scalar(file, name, switch_c1);
        31: read_scalar(file, name, switch_c2);
      endcase
      if (seen[index]) $fatal(1, "parameter %s given twice", name);
      seen[index] = 1;
    end
    if (!$feof(file)) $fatal(1, "unreadable text in the parameter file %s", path);
    $fclose(file);
    for (index = 0; index < PARAMETER_COUNT; index++)
      if (!seen[index]) $fatal(1, "parameter %s missing from %s", names[index], path);

    // checks
    if (!(period > 0.0) || !(duty > 0.0 && duty < 1.0)) $fatal(1, "period %g or duty %g out of range", period, duty);
    if (!(c1 > 0.0) || !(c2 > 0.0)) $fatal(1, "C1 %g and C2 %g must be positive", c1, c2);
    if (!(q_gain > 0.0)) $fatal(1, "q gain %g must be positive", q_gain);
    if (!(switch_c1 >= 0.0 && switch_c1 < c1) || !(switch_c2 >= 0.0 && switch_c2 < c2))
      $fatal(1, "switch capacitances %g and %g out of range", switch_c1, switch_c2);
    if (counts[GM1_INPUT] < 2 || counts[GM1_CURRENT] != counts[GM1_INPUT])
      $fatal(1, "Gm1's curve: %0d inputs and %0d currents", counts[GM1_INPUT], counts[GM1_CURRENT]);
    for (k = 1; k < counts[GM1_INPUT]; k = k + 1)
      if (!(tables[GM1_INPUT][k] > tables[GM1_INPUT][k-1])) $fatal(1, "gm1_input not rising at point %0d", k);
    if (!(tables[MAGNITUDES][0] > 0.0)) $fatal(1, "delay_magnitudes must be positive");
    for (k = 1; k < counts[MAGNITUDES]; k = k + 1)
      if (!(tables[MAGNITUDES][k] > tables[MAGNITUDES][k-1])) $fatal(1, "delay_magnitudes not rising at point %0d", k);
    for (k = DELAYS; k < DELAYS + 6; k = k + 1)
      if (counts[k] != counts[MAGNITUDES])
        $fatal(1, "a delay table holds %0d values, delay_magnitudes %0d", counts[k], counts[MAGNITUDES]);
  endtask

  task read_noise;
    if ($fscanf(noise_file, "%f %f", v_noise, n_dac) != 2)
      $fatal(1, "noise file ends or is unreadable at decision %0d", decision_count);
  endtask

  // earliest pending DAC edge
  task find_next_edge;
    integer k;
    next_edge = 1.0e300;
    for (k = 0; k < 3; k = k + 1)
      if (edge_head[k] != edge_tail[k] && edge_time[k][edge_head[k]] < next_edge)
        next_edge = edge_time[k][edge_head[k]];
  endtask

  // mean level of a DAC over [start, stop), taking the edges that fall before stop
  task dac_mean(input integer dac, input real start, input real stop, output real mean);
    real held_from;
    held_from = start;
    mean = 0.0;
    while (edge_head[dac] != edge_tail[dac] && edge_time[dac][edge_head[dac]] < stop) begin
      if (edge_time[dac][edge_head[dac]] > held_from) begin
        mean = mean + level[dac] * (edge_time[dac][edge_head[dac]] - held_from);
        held_from = edge_time[dac][edge_head[dac]];
      end
      level[dac] = edge_level[dac][edge_head[dac]];
      edge_head[dac] = (edge_head[dac] + 1) % QUEUE_SIZE;
    end
    mean = (mean + level[dac] * (stop - held_from)) / (stop - start);
  endtask

  // DAC currents of the equations between edges
  task dac_currents;
    i_dac1 = i1 * (1.0 + n_dac) * d1;
    i_dac2 = i2 * d2 + i0 * d0;
  endtask

  // both stages from the last sampling instant to the next, in SUBSTEPS equal sub-steps
  task advance(input real target);
    int k;
    real length, length_c1, length_c2, next, linear, square, i_gm1, i_gm1_change, i_gm1_curvature, dx1;
    real level_dac1, level_dac2;
    bit edge_step;

    // i_gm1 = i_gm1_before + linear x + square x^2 through the three readings, x from 0 to 1,
    // at each sub-step's middle by finite differences
    length = (target - time_before) / SUBSTEPS;
    length_c1 = length / c1;
    length_c2 = length / c2;
    linear = 4.0 * i_gm1_middle - 3.0 * i_gm1_before - i_gm1_after;
    square = 2.0 * (i_gm1_before + i_gm1_after - 2.0 * i_gm1_middle);
    i_gm1_curvature = 2.0 * square / (SUBSTEPS * SUBSTEPS);
    i_gm1 = i_gm1_before + linear / (2.0 * SUBSTEPS) + square / (4.0 * SUBSTEPS * SUBSTEPS);
    i_gm1_change = linear / SUBSTEPS + i_gm1_curvature;

    for (k = 0; k < SUBSTEPS; k++) begin
      next = time_at + length;
      edge_step = next > next_edge;
      if (edge_step) begin
        level_dac1 = level[0];
        level_dac2 = level[1];
        dac_mean(0, time_at, next, d1);
        dac_mean(1, time_at, next, d2);
        dac_mean(2, time_at, next, d0);
        dac_currents();
      end

      // C1 dx1/dt = i_gm1(u + v_noise) - I1 (1 + n_dac) d1 - Gm3 x2 - G1 x1
      // x2 is taken at the sub-step's middle, from the last sub-step's change, which keeps the resonator's
      // phase error second order in the sub-step at the cost of two operations.
      dx1 = (i_gm1 - i_dac1 - gm3 * (x2 + 0.5 * dx2) - g1 * x1) * length_c1;

      // C2 dx2/dt = Gm2 x1 - I2 d2 - I0 d0 - G2 x2, x1 at the sub-step's middle
      dx2 = (gm2 * (x1 + 0.5 * dx1) - i_dac2 - g2 * x2) * length_c2;

      x1 = x1 + dx1;
      x2 = x2 + dx2;
      time_at = next;
      i_gm1 = i_gm1 + i_gm1_change;
      i_gm1_change = i_gm1_change + i_gm1_curvature;

      if (edge_step) begin
        // At a DAC edge its switch nodes move from one output's voltage to the other's, which takes
        // their capacitance times the integrator's differential voltage.
        if (level[0] != level_dac1) x1 = x1 * (1.0 - switch_c1 / c1);
        if (level[1] != level_dac2) x2 = x2 * (1.0 - switch_c2 / c2);
        d1 = level[0];
        d2 = level[1];
        d0 = level[2];
        dac_currents();
        find_next_edge();
      end
    end
    time_at = target;
  endtask

  task schedule_edge(input integer dac, input real edge_at, input real now);
    integer last;
    if (decision == scheduled_level[dac]) return;
    if (edge_at <= now) $fatal(1, "DAC %0d edge at %g s falls before its decision at %g s", dac, edge_at, now);
    last = (edge_tail[dac] + QUEUE_SIZE - 1) % QUEUE_SIZE;
    if (edge_head[dac] != edge_tail[dac] && edge_at <= edge_time[dac][last])
      $fatal(1, "DAC %0d edges out of order at %g s", dac, edge_at);
    if ((edge_tail[dac] + 1) % QUEUE_SIZE == edge_head[dac])
      $fatal(1, "DAC %0d: more than %0d edges pending", dac, QUEUE_SIZE - 1);
    edge_time[dac][edge_tail[dac]] = edge_at;
    edge_level[dac][edge_tail[dac]] = decision;
    edge_tail[dac] = (edge_tail[dac] + 1) % QUEUE_SIZE;
    scheduled_level[dac] = decision;
  endtask

  task schedule_clock(input real rise, input real fall);
    clk <= #(rise * 1e9 - $realtime) 1'b1;
    clk <= #(fall * 1e9 - $realtime) 1'b0;
  endtask

  initial begin : loop
    string noise_path;
    integer k;
    real now, q, magnitude, edge_at;

    // set-up
    read_parameters();
    v_noise = 0.0;
    n_dac = 0.0;
    noise_file = 0;
    if ($value$plusargs("noise=%s", noise_path)) begin
      noise_file = $fopen(noise_path, "r");
      if (noise_file == 0) $fatal(1, "cannot open the noise file %s", noise_path);
    end
    // x1's start state, which the benches vary where a record's figure should not hang on it
    if (!$value$plusargs("x1_start=%f", x1)) x1 = 0.0;
    x2 = 0.0;
    for (k = 0; k < 3; k = k + 1) begin
      level[k] = -1.0;
      scheduled_level[k] = -1.0;
      edge_head[k] = 0;
      edge_tail[k] = 0;
    end
    d1 = -1.0;
    d2 = -1.0;
    d0 = -1.0;
    dac_currents();
    next_edge = 1.0e300;
    previous = -1;
    decision = -1;
    decision_count = 0;
    clk = 1'b0;
    dout = 1'b0;

    // clock, first rising edge one period in so that jitter never makes it negative
    rise_time = period + jitter();
    fall_time = period + duty * period + jitter();
    schedule_clock(rise_time, fall_time);

    forever begin
      now = rise_time + sampling_delay;

      // reading halfway
      if (decision_count > 0) begin
        #((time_before + now) / 2.0 * 1e9 - $realtime);
        v_noise_before = v_noise;
        if (noise_file != 0) read_noise();
        i_gm1_middle = gm1_current_at(vin + (v_noise_before + v_noise) / 2.0);
        dac_currents();
      end
      else if (noise_file != 0) begin
        read_noise();
      end

      // reading at the sampling instant
      #(now * 1e9 - $realtime);
      i_gm1_after = gm1_current_at(vin + v_noise);

      // integrators held at zero until the first sampling instant
      if (decision_count == 0) begin
        time_at = now;
        dx2 = 0.0;
      end
      else begin
        advance(now);
      end
      time_before = now;
      i_gm1_before = i_gm1_after;

      // q = k x2 - R0 I0 d0
      q = q_gain * x2 - r0 * i0 * level[2];
      q_sample = q;
      x1_sample = x1;
      x2_sample = x2;

      // comparator
      if (forced) decision = forced_decision;
      else decision = (q - offset + hysteresis * previous > 0.0) ? 1 : -1;
      magnitude = q - offset;
      if (magnitude < 0.0) magnitude = -magnitude;

      // retiming flip-flop and DAC edges, from the falling edge
      for (k = 0; k < 3; k = k + 1) begin
        edge_at = fall_time - period / 2.0 + dac_delay(k, decision > 0, magnitude);
        if (k == 0) dout <= #(edge_at * 1e9 - $realtime) (decision > 0);
        schedule_edge(k, edge_at, now);
      end
      find_next_edge();
      -> sampled;
      previous = decision;
      decision_count = decision_count + 1;

      // next period's clock
      next_rise_time = (decision_count + 1) * period + jitter();
      next_fall_time = (decision_count + 1 + duty) * period + jitter();
      if (!(next_rise_time + sampling_delay > now)) $fatal(1, "sampling instants out of order at %g s", now);
      schedule_clock(next_rise_time, next_fall_time);
      rise_time = next_rise_time;
      fall_time = next_fall_time;
    end
  end

endmodule
