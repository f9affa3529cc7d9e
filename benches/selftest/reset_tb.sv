// Self-test counter reset test

`timescale 1ps / 1fs

module reset_tb;

  localparam int WINDOW = 64;
  localparam int TIMEOUT = 16;
  localparam real REF_HALF = 50_000.0 * (1.0 + 1.0e-5 * 1.414_213_562);
  localparam real VIN_RUNNING = 0.5;
  localparam real VIN_STOPPED = 1.0e-3;
  localparam real TIME_LIMIT = 100.0e6;

  // Clocks
  logic clk_ref = 1'b0;

  always #(REF_HALF) clk_ref = ~clk_ref;

  real  vin = VIN_STOPPED;
  real  fin = 0.5e9;
  real  vdd = 1.8;
  logic clk_div;
  real  idd;
  real  delay;

  isspra_model model (
    .vin(vin), .fin(fin), .vdd(vdd), .div8(1'b0), .out(clk_div), .idd(idd), .delay(delay)
  );

  // Device under test
  `include "selftest_dut.svh"

  // Count unknown output bits
  int   unknowns = 0;
  logic watching = 1'b0;
  string phase = "";

  task automatic sample(input string where);
    int bits;

    bits = $countbits({busy, pass, fail, timeout, overflow, count}, 1'bx, 1'bz);
    if (bits != 0) begin
      $display("  %s: %0d unknown output bits (busy %b pass %b fail %b timeout %b overflow %b count %b)",
               where, bits, busy, pass, fail, timeout, overflow, count);
      unknowns += bits;
    end
  endtask

  always @(negedge clk_ref)
    if (watching) sample(phase);

  task automatic reset_pulse(input string where, input int cycles);
    #(3_141.593) rst_n = 1'b0;
    #(500.0);
    watching = 1'b1;
    phase = {where, ", in reset"};
    sample({where, ", just after reset asserted"});
    repeat (cycles) @(negedge clk_ref);
    #(2_718.282) rst_n = 1'b1;
    phase = {where, ", after release"};
  endtask

  task automatic start_run();
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
  endtask

  // Steps
  initial begin
    rst_n = 1'b0;
    #(500.0);
    watching = 1'b1;
    phase = "power-up reset, divided clock stopped";
    sample("power-up reset before any clock edge");
    repeat (4) @(negedge clk_ref);
    #(2_718.282) rst_n = 1'b1;
    phase = "after power-up release, divided clock stopped";
    repeat (8) @(negedge clk_ref);
    $display("power-up reset with the divided clock stopped: done");

    phase = "run with the divided clock stopped";
    start_run();
    repeat (WINDOW + TIMEOUT + 8) @(negedge clk_ref);
    $display("run with the divided clock stopped: done");

    vin = VIN_RUNNING;
    phase = "run with the divided clock running";
    start_run();
    repeat (WINDOW / 2) @(negedge clk_ref);
    reset_pulse("reset mid-window, divided clock running", 4);
    repeat (8) @(negedge clk_ref);
    start_run();
    repeat (WINDOW + 8) @(negedge clk_ref);
    $display("reset mid-window with the divided clock running: done");

    vin = VIN_STOPPED;
    repeat (2) @(negedge clk_ref);
    reset_pulse("reset after a run, divided clock stopped", 4);
    repeat (8) @(negedge clk_ref);
    $display("reset after a run with the divided clock stopped: done");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // Simulated-time limit
  initial begin
    #(TIME_LIMIT);
    $fatal(1, "time limit of %0.0f ns reached during '%s'", TIME_LIMIT / 1000.0, phase);
  end

endmodule
