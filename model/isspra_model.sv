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

  // Corner parameters, typical defaults
  real buffer_gain = 4.0;      // clock swing at div2a over input EMF, low frequency
  real buffer_pole = 6.0e9;    // Hz
  real clock_floor = 0.02;     // div2a minimum clock swing near self-oscillation, V pp
  real self_osc    = 3.1e9;    // div2a self-oscillation referred to the input, Hz
  real clock_rise  = 0.30;     // V pp per (fraction of self_osc)^2 away from it
  real idd_static  = 2.0e-3;   // A
  real idd_per_hz  = 0.45e-12; // A/Hz
  real delay_nom   = 260e-12;  // s, input crossing to out
  real delay_slope = -0.18e-9; // s/V of vdd
  real vdd_nom     = 1.8;

  // Load a corner's set, one "name value" a line
  initial begin
    int    file;
    string name;
    real   value;

    if (PARAMS != "") begin
      file = $fopen(PARAMS, "r");
      if (file == 0) $fatal(1, "isspra_model: can't read %s", PARAMS);
      while ($fscanf(file, "%s %f\n", name, value) == 2) begin
        case (name)
          "buffer_gain": buffer_gain = value;
          "buffer_pole": buffer_pole = value;
          "clock_floor": clock_floor = value;
          "self_osc":    self_osc = value;
          "clock_rise":  clock_rise = value;
          "idd_static":  idd_static = value;
          "idd_per_hz":  idd_per_hz = value;
          "delay_nom":   delay_nom = value;
          "delay_slope": delay_slope = value;
          "vdd_nom":     vdd_nom = value;
          default: $fatal(1, "isspra_model: unknown parameter %s", name);
        endcase
      end
      $fclose(file);
    end
  end

  // Sensitivity curve
  function automatic real gain(input real f);
    return buffer_gain / $sqrt(1.0 + (f / buffer_pole) ** 2);
  endfunction

  function automatic real clock_min(input real f);
    return clock_floor + clock_rise * ((f - self_osc) / self_osc) ** 2;
  endfunction

  function automatic real vin_min(input real f);
    return clock_min(f) / gain(f);
  endfunction

  // Supply current and delay
  assign idd   = idd_static + idd_per_hz * fin;
  assign delay = delay_nom + delay_slope * (vdd - vdd_nom);

  // Output clock at fin/DIVIDE; it stops low when the swing misses the curve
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
