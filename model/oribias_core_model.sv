`timescale 1ns/1ps
// Real-number model of the oribias analog core, fitted to the drawn core at one process corner.
module oribias_core_model (
  input  logic pd,
  input  logic byp,
  input  logic off1_u,     // group lines, high turns a group off
  input  logic off1_1,
  input  logic off1_2,
  input  logic off1_4,
  input  logic off2_u,
  input  logic off2_1,
  input  logic off2_2,
  input  logic off2_4,
  input  logic off3_u,
  input  logic off3_1,
  input  logic off3_2,
  input  logic off3_4,
  input  logic off4_u,
  input  logic off4_1,
  input  logic off4_2,
  input  logic off4_4,
  input  real  temp_c,     // junction temperature, C
  input  real  vdda,       // analog supply, V
  output logic bias_ok,
  output real  iout1,      // sink currents, A
  output real  iout2,
  output real  iout3,
  output real  iout4
);

  // FITTED PARAMETERS
  // Read at time zero from the file named by +oribias_params, which the model bench writes
  // for one corner. +oribias_corner must name the same corner, so that a file left over
  // from another corner is refused.
  real i0;         // each output at code 3, 27 C and 1.8 V, A
  real a1;         // first-order temperature coefficient, 1/K
  real a2;         // second-order temperature coefficient, 1/K^2
  real s;          // supply coefficient, 1/V
  real t_start;    // pd falling to bias_ok rising, ns
  real t_lag;      // bias_ok rising to the outputs leaving zero, ns
  real tau;        // output approach with the filter bypassed, ns

  localparam real T_NOM = 27.0;
  localparam real V_NOM = 1.8;
  localparam real STEP  = 10.0;    // ns between output updates while settling

  string path, corner, want_corner;

  function automatic void load_parameters();
    int    file, count;
    string key, line, rest;
    real   value;
    bit    seen_corner, seen_i0, seen_a1, seen_a2, seen_s, seen_start, seen_lag, seen_tau;

    if (!$value$plusargs("oribias_params=%s", path))
      $fatal(1, "oribias_core_model: no +oribias_params file given");
    if (!$value$plusargs("oribias_corner=%s", want_corner))
      $fatal(1, "oribias_core_model: no +oribias_corner given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "oribias_core_model: cannot open %s", path);

    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
      if (line.substr(0, 6) == "corner ") begin
        count = $sscanf(line, "corner %s", corner);
        if (count != 1) $fatal(1, "oribias_core_model: garbled line in %s: %s", path, line);
        seen_corner = 1;
        continue;
      end
      count = $sscanf(line, "%s %f %s", key, value, rest);
      if (count != 2) $fatal(1, "oribias_core_model: garbled line in %s: %s", path, line);
      if      (key == "i0_a")       begin i0 = value;      seen_i0 = 1;    end
      else if (key == "a1_per_k")   begin a1 = value;      seen_a1 = 1;    end
      else if (key == "a2_per_k2")  begin a2 = value;      seen_a2 = 1;    end
      else if (key == "s_per_v")    begin s = value;       seen_s = 1;     end
      else if (key == "t_start_ns") begin t_start = value; seen_start = 1; end
      else if (key == "t_lag_ns")   begin t_lag = value;   seen_lag = 1;   end
      else if (key == "tau_ns")     begin tau = value;     seen_tau = 1;   end
      else $fatal(1, "oribias_core_model: unknown parameter %s in %s", key, path);
    end
    $fclose(file);

    if (!(seen_corner && seen_i0 && seen_a1 && seen_a2 && seen_s && seen_start && seen_lag && seen_tau))
      $fatal(1, "oribias_core_model: %s lacks a parameter", path);
    if (corner != want_corner)
      $fatal(1, "oribias_core_model: %s was fitted at corner %s, not %s", path, corner, want_corner);
    if (!(i0 > 0.0 && t_start > 0.0 && tau > 0.0 && t_lag >= 0.0))
      $fatal(1, "oribias_core_model: %s holds a current or time out of range", path);
  endfunction

  initial load_parameters();

  // STATIC CURRENT
  // I = I0 (1 + a1 dT + a2 dT^2)(1 + s (VDDA - 1.8)) at code 3, the same on every output
  function automatic real settled_current(real temperature, real supply);
    real dt;
    dt = temperature - T_NOM;
    return i0 * (1.0 + a1 * dt + a2 * dt * dt) * (1.0 + s * (supply - V_NOM));
  endfunction

  // WAKE-UP
  // bias_ok rises t_start after pd falls, at that exact time rather than on the update grid,
  // so that a clock edge never meets it in a race. t_lag later the outputs leave zero and
  // approach their settled value with the bypass time constant. They drop to zero in
  // power-down.
  realtime wake_time;
  real     output_current;

  initial begin
    bias_ok = 1'b0;
    output_current = 0.0;
  end

  always begin : run_flag
    wait (pd === 1'b0);
    wake_time = $realtime;
    fork : timer
      #(t_start) bias_ok = 1'b1;
      wait (pd !== 1'b0);
    join_any
    disable timer;
    wait (pd !== 1'b0);
    bias_ok = 1'b0;
  end

  real rising_for;

  always begin : outputs
    rising_for = $realtime - wake_time - t_start - t_lag;
    if (bias_ok === 1'b1 && rising_for > 0.0)
      output_current = settled_current(temp_c, vdda) * (1.0 - $exp(-rising_for / tau));
    else
      output_current = 0.0;
    fork : pause
      #(STEP);
      @(bias_ok);
    join_any
    disable pause;
  end

  // OUTPUT GROUPS
  // Each output carries n/4 of the code-3 current, where n counts its conducting units: the
  // unit that oe keeps on and the groups of 1, 2 and 4. A line that is not low counts as
  // off, as the level shifter's power-down default turns its group off.
  function automatic int units(input logic off_u, off_1, off_2, off_4);
    return (off_u === 1'b0) + (off_1 === 1'b0) + 2 * (off_2 === 1'b0) + 4 * (off_4 === 1'b0);
  endfunction

  always @(pd)
    if (pd === 1'b0 && (^{off1_u, off1_1, off1_2, off1_4, off2_u, off2_1, off2_2, off2_4,
                         off3_u, off3_1, off3_2, off3_4, off4_u, off4_1, off4_2, off4_4}) === 1'bx)
      $warning("oribias_core_model: a group line is unknown at the wake and its group is taken as off");

  assign iout1 = output_current * units(off1_u, off1_1, off1_2, off1_4) / 4.0;
  assign iout2 = output_current * units(off2_u, off2_1, off2_2, off2_4) / 4.0;
  assign iout3 = output_current * units(off3_u, off3_1, off3_2, off3_4) / 4.0;
  assign iout4 = output_current * units(off4_u, off4_1, off4_2, off4_4) / 4.0;

endmodule
