// Model mode change bench

`timescale 1ps / 1fs

module model_mode_change_tb;

  real  vin = 0.5;
  real  fin = 2.0e9;
  real  vdd = 1.8;
  logic div8 = 1'b0;
  logic out;
  real  idd;
  real  delay;

  isspra_model dut (.vin(vin), .fin(fin), .vdd(vdd), .div8(div8), .out(out), .idd(idd), .delay(delay));

  // Log every edge of out
  always @(out) $display("edge %0.3f %b", $realtime, out);

  // Toggle div8 each way at eight phases spread over a q3 period, 40 ns apart
  initial begin
    for (int change = 0; change < 16; change++) begin
      #(20_000.0 + 40_000.0 * change + 500.0 * (change / 2) + 123.0 - $realtime);
      div8 = ~div8;
      $display("change %0.3f %b", $realtime, div8);
    end
    #(40_000.0);
    $finish;
  end

endmodule
