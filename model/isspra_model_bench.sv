// Isspra model bench

`timescale 1ps / 1fs

// Icarus can't pass a string parameter of the bench on to the model, so the set's file comes as a
// macro (iverilog -DMODEL_PARAMS=\"FILE\").
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif

module isspra_model_bench;

  localparam int CYCLES = 32;

  real  vin;
  real  fin;
  real  vdd = 1.8;
  logic div8 = 1'b0;
  logic out;
  real  idd;
  real  delay;

  isspra_model #(.DIVIDE(4), .PARAMS(`MODEL_PARAMS)) dut (
    .vin(vin), .fin(fin), .vdd(vdd), .div8(div8), .out(out), .idd(idd), .delay(delay)
  );

  // Count correct output cycles at one input and ratio, as the divide bench does. At divide-by-8 the
  // count waits three periods of q3 more, for the select.
  task automatic count_cycles(input real amplitude, input real frequency, output int correct,
                              input int ratio = 4);
    real period;
    real t0;
    real edge_time;
    int  k;

    vin = amplitude;
    fin = frequency;
    div8 = ratio == 8;
    period = 1.0e12 / frequency;
    correct = 0;
    #((ratio == 8 ? 32 : 8) * period);
    fork
      begin
        @(posedge out);
        t0 = $realtime;
        for (k = 1; k <= CYCLES; k++) begin
          @(posedge out);
          edge_time = $realtime;
          if ($abs(edge_time - t0 - ratio * k * period) < 0.5 * period) correct++;
        end
      end
      #((ratio * CYCLES + 3 * ratio) * period);
    join_any
    disable fork;
    vin = 0.0;
    #(period);
  endtask

  function automatic bit passed(input int correct);
    return correct == CYCLES;
  endfunction

  real low;
  real high;
  int  correct;
  int  ratio;
  real frequency;
  real amplitude;

  initial begin
    // Check one point when asked, at divide-by-4 unless +div8=1
    if ($value$plusargs("vin=%g", amplitude) && $value$plusargs("fin=%g", frequency)) begin
      if (!$value$plusargs("div8=%d", ratio)) ratio = 0;
      ratio = ratio != 0 ? 8 : 4;
      count_cycles(amplitude, frequency, correct, ratio);
      fin = frequency;
      #1;
      $display("cycles = %0d", correct);
      $display("idd_ma = %.6g", idd * 1.0e3);
      $finish;
    end

    // Highest input frequency that divides at 200 mVpp, from 2 to 8 GHz
    low = 2.0e9;
    high = 8.0e9;
    count_cycles(0.2, low, correct);
    if (!passed(correct)) $fatal(1, "the model does not divide at 2 GHz and 200 mVpp");
    count_cycles(0.2, high, correct);
    if (passed(correct)) $fatal(1, "the model still divides at 8 GHz and 200 mVpp");
    while (high - low > 1.0e6) begin
      count_cycles(0.2, 0.5 * (low + high), correct);
      if (passed(correct)) low = 0.5 * (low + high);
      else high = 0.5 * (low + high);
    end
    $display("fmax_model_ghz = %.6g", low * 1.0e-9);

    // Least input that divides at 2.0 GHz, from 2 to 400 mVpp
    low = 0.002;
    high = 0.4;
    count_cycles(high, 2.0e9, correct);
    if (!passed(correct)) $fatal(1, "the model does not divide at 2 GHz and 400 mVpp");
    count_cycles(low, 2.0e9, correct);
    if (passed(correct)) $fatal(1, "the model divides at 2 GHz and 2 mVpp");
    while (high - low > 1.0e-5) begin
      count_cycles(0.5 * (low + high), 2.0e9, correct);
      if (passed(correct)) high = 0.5 * (low + high);
      else low = 0.5 * (low + high);
    end
    $display("vin_min_2ghz_mvpp = %.6g", high * 1.0e3);
    $finish;
  end

endmodule
