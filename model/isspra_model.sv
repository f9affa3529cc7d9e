// Isspra real-number model

`timescale 1ps / 1fs

module isspra_model #(
  parameter int    DIVIDE = 4,
  parameter string PARAMS = ""
) (
  input  real  vin,
  input  real  fin,
  input  real  vdd,
  output logic out,
  output real  idd,
  output real  delay
);

  // Typical set, fitted by the model bench in a signoff sim run at tt on 2026-12-21 (div2a extracted,
  // the other blocks as schematics)
  real gain_dc          = 7.901;      // buffer small-signal gain, clock pp at div2a over input EMF pp
  real gain_pole1       = 2.333e9;    // Hz
  real gain_pole2       = 4.665e9;    // Hz
  real swing_dc         = 1.125;      // buffer's limited output, V pp
  real swing_pole       = 4.320e9;    // Hz
  real clock_window     = 0.1727;     // div2a's least clock swing as f falls to zero, V pp
  real clock_self       = 2.745e9;    // div2a's own oscillation, referred to the input, Hz
  real clock_knee       = 3.432e9;    // Hz
  real clock_knee_swing = 0.07065;    // V pp
  real clock_floor      = -0.06506;   // V pp
  real clock_rise       = 3.003e8;    // V Hz
  real clock_limit      = 5.633e9;    // div2a's speed limit, Hz
  real idd_static       = 2.735e-3;   // A
  real idd_per_hz       = 8.713e-14;  // A/Hz
  real delay_nom        = 558.8e-12;  // s, input crossing to out rising
  real delay_slope      = -324.9e-12; // s/V, within 10 ns of a supply step
  real vdd_nom          = 1.8;        // V

  // Read a corner's set, one "name value" a line
  initial begin
    int    file;
    string line;
    string name;
    string rest;
    real   value;

    if (PARAMS != "") begin
      file = $fopen(PARAMS, "r");
      if (file == 0) $fatal(1, "isspra_model: can't read %s", PARAMS);
      while ($fgets(line, file) > 0) begin
        if (line == "\n") continue;
        if ($sscanf(line, "%s %g%s", name, value, rest) != 2)
          $fatal(1, "isspra_model: unreadable line in %s: %s", PARAMS, line);
        if      (name == "gain_dc")     gain_dc = value;
        else if (name == "gain_pole1")  gain_pole1 = value;
        else if (name == "gain_pole2")  gain_pole2 = value;
        else if (name == "swing_dc")    swing_dc = value;
        else if (name == "swing_pole")  swing_pole = value;
        else if (name == "clock_window") clock_window = value;
        else if (name == "clock_self")  clock_self = value;
        else if (name == "clock_knee")  clock_knee = value;
        else if (name == "clock_knee_swing") clock_knee_swing = value;
        else if (name == "clock_floor") clock_floor = value;
        else if (name == "clock_rise")  clock_rise = value;
        else if (name == "clock_limit") clock_limit = value;
        else if (name == "idd_static")  idd_static = value;
        else if (name == "idd_per_hz")  idd_per_hz = value;
        else if (name == "delay_nom")   delay_nom = value;
        else if (name == "delay_slope") delay_slope = value;
        else if (name == "vdd_nom")     vdd_nom = value;
        else $fatal(1, "isspra_model: unknown parameter %s in %s", name, PARAMS);
      end
      $fclose(file);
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
  // clock, so the swing grows in proportion to the detuning from clock_self on either side. Past the
  // knee the latch's speed limit sets it, unbounded at clock_limit.
  function automatic real clock_min(input real f);
    if (f >= clock_limit) return 1.0e30;
    if (f <= clock_self) return clock_window * (1.0 - f / clock_self);
    if (f < clock_knee) return clock_knee_swing * (f - clock_self) / (clock_knee - clock_self);
    return clock_floor + clock_rise / (clock_limit - f);
  endfunction

  // Sensitivity curve: the input whose limited clock swing, swing_max tanh(vin gain / swing_max),
  // just clears div2a's minimum
  function automatic real vin_min(input real f);
    real ratio;
    ratio = clock_min(f) / swing_max(f);
    if (ratio >= 1.0) return 1.0e30;
    return swing_max(f) / gain(f) * 0.5 * $ln((1.0 + ratio) / (1.0 - ratio));
  endfunction

  // Supply current and delay
  assign idd   = idd_static + idd_per_hz * fin;
  assign delay = delay_nom + delay_slope * (vdd - vdd_nom);

  // Output clock at fin/DIVIDE, held low while the input is under the curve
  initial out = 1'b0;

  always begin
    if (fin > 0.0 && vin >= vin_min(fin)) begin
      #(0.5e12 * DIVIDE / fin) out = ~out;
    end else begin
      out = 1'b0;
      @(vin or fin);
    end
  end

endmodule
