// Isspra real-number model

`timescale 1ps / 1fs

module isspra_model #(
  parameter int    DIVIDE = 4,
  parameter string PARAMS = ""
) (
  input  real  vin,
  input  real  fin,
  input  real  vdd,
  input  logic div8,
  output logic out,
  output real  idd,
  output real  delay
);

  // Typical set, fitted by the model and model_current benches in signoff sim runs at tt on 2026-12-21
  // (div2a extracted, the other blocks as schematics). The top level had no divide-by-8 blocks yet, so
  // the divide-by-8 current is the divide-by-4 one.
  real gain_dc          = 7.901;      // buffer small-signal gain, clock pp at div2a over input EMF pp
  real gain_pole1       = 2.333e9;    // Hz
  real gain_pole2       = 4.665e9;    // Hz
  real swing_dc         = 1.125;      // buffer's limited output, V pp
  real swing_pole       = 4.320e9;    // Hz
  real clock_window     = 0.1589;     // div2a's least clock swing as f falls to zero, V pp
  real clock_least      = 0.02044;    // div2a's least clock swing at its self-oscillation, V pp
  real clock_self       = 2.745e9;    // div2a's own oscillation, referred to the input, Hz
  real clock_knee       = 3.432e9;    // Hz
  real clock_knee_swing = 0.07065;    // V pp
  real clock_floor      = -0.06506;   // V pp
  real clock_rise       = 3.003e8;    // V Hz
  real clock_limit      = 5.633e9;    // div2a's speed limit, Hz
  real idd_static       = 2.747e-3;   // A
  real idd_per_hz       = 7.461e-14;  // A/Hz
  real idd_static_div8  = 2.747e-3;   // A, div8 high
  real idd_per_hz_div8  = 7.461e-14;  // A/Hz, div8 high
  real delay_nom        = 558.8e-12;  // s, input crossing to out rising
  real delay_slope      = -324.9e-12; // s/V, within 10 ns of a supply step
  real vdd_nom          = 1.8;        // V

  // Read one set, one "name value" a line
  task automatic read_set(input string path);
    int    file;
    string line;
    string name;
    string rest;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "isspra_model: can't read %s", path);
    while ($fgets(line, file) > 0) begin
      if (line == "\n") continue;
      if ($sscanf(line, "%s %g%s", name, value, rest) != 2)
        $fatal(1, "isspra_model: unreadable line in %s: %s", path, line);
      if      (name == "gain_dc")     gain_dc = value;
      else if (name == "gain_pole1")  gain_pole1 = value;
      else if (name == "gain_pole2")  gain_pole2 = value;
      else if (name == "swing_dc")    swing_dc = value;
      else if (name == "swing_pole")  swing_pole = value;
      else if (name == "clock_window") clock_window = value;
      else if (name == "clock_least") clock_least = value;
      else if (name == "clock_self")  clock_self = value;
      else if (name == "clock_knee")  clock_knee = value;
      else if (name == "clock_knee_swing") clock_knee_swing = value;
      else if (name == "clock_floor") clock_floor = value;
      else if (name == "clock_rise")  clock_rise = value;
      else if (name == "clock_limit") clock_limit = value;
      else if (name == "idd_static")  idd_static = value;
      else if (name == "idd_per_hz")  idd_per_hz = value;
      else if (name == "idd_static_div8") idd_static_div8 = value;
      else if (name == "idd_per_hz_div8") idd_per_hz_div8 = value;
      else if (name == "delay_nom")   delay_nom = value;
      else if (name == "delay_slope") delay_slope = value;
      else if (name == "vdd_nom")     vdd_nom = value;
      else $fatal(1, "isspra_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
  endtask

  // Read each set that PARAMS names, separated by spaces, later sets over earlier ones
  initial begin
    string names;
    int    first;

    names = PARAMS;
    first = 0;
    for (int i = 0; i <= names.len(); i++) begin
      if (i == names.len() || names[i] == " ") begin
        if (i > first) read_set(names.substr(first, i - 1));
        first = i + 1;
      end
    end
  end

  // Buffer: small-signal gain with two poles, limited to a swing with one pole
  function automatic real gain(input real f);
    return gain_dc / $sqrt((1.0 + (f / gain_pole1) ** 2) * (1.0 + (f / gain_pole2) ** 2));
  endfunction

  function automatic real swing_max(input real f);
    return swing_dc / $sqrt(1.0 + (f / swing_pole) ** 2);
  endfunction

  // div2a's least clock swing. Near its self-oscillation div2a runs as an oscillator locked to the
  // clock, so the swing grows in proportion to the detuning from clock_self on either side, rounded
  // at clock_self onto the floor clock_least that the transistors still need there. Past the knee the
  // latch's speed limit sets it, unbounded at clock_limit.
  function automatic real clock_min(input real f);
    real detuning;
    if (f >= clock_limit) return 1.0e30;
    if (f >= clock_knee) return clock_floor + clock_rise / (clock_limit - f);
    if (f <= clock_self) begin
      detuning = clock_window * (1.0 - f / clock_self);
      return $sqrt(clock_least ** 2 + detuning ** 2);
    end
    detuning = (f - clock_self) / (clock_knee - clock_self);
    return $sqrt(clock_least ** 2 + (clock_knee_swing ** 2 - clock_least ** 2) * detuning ** 2);
  endfunction

  // Sensitivity curve: the input whose limited clock swing, swing_max tanh(vin gain / swing_max),
  // just clears div2a's minimum
  function automatic real vin_min(input real f);
    real ratio;
    ratio = clock_min(f) / swing_max(f);
    if (ratio >= 1.0) return 1.0e30;
    return swing_max(f) / gain(f) * 0.5 * $ln((1.0 + ratio) / (1.0 - ratio));
  endfunction

  // Supply current in the selected mode, and delay
  assign idd   = div8 ? idd_static_div8 + idd_per_hz_div8 * fin : idd_static + idd_per_hz * fin;
  assign delay = delay_nom + delay_slope * (vdd - vdd_nom);

  // Divider state: q2 toggles every DIVIDE/2 input periods and q3 after each fall of q2. The select
  // takes div8 at a rise of q3 and hands it to the mux at the next fall, when q2 and q3 are both low,
  // so a change takes effect within one and a half periods of q3 and out keeps its level through it.
  // Under the curve q2, q3 and out stop low, and the select keeps its state.
  logic q2 = 1'b0;
  logic q3 = 1'b0;
  logic held = 1'b0;
  logic sel = 1'b0;

  initial out = 1'b0;

  always begin
    if (fin > 0.0 && vin >= vin_min(fin)) begin
      #(0.5e12 * DIVIDE / fin) q2 = ~q2;
      if (!q2) begin
        q3 = ~q3;
        if (q3) held = div8;
        else    sel = held;
      end
      out = sel ? q3 : q2;
    end else begin
      q2 = 1'b0;
      q3 = 1'b0;
      out = 1'b0;
      @(vin or fin);
    end
  end

endmodule
