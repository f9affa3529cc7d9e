// Self-test counter bench

`timescale 1ps / 1fs

module selftest_tb;

  localparam int WINDOW = 64;
  localparam int TIMEOUT = 16;

  // The reference runs 14 ppm off 10 MHz by an irrational factor, so its edges slide through
  // every phase of the divided clock.
  localparam real REF_HALF = 50_000.0 * (1.0 + 1.0e-5 * 1.414_213_562);

  localparam real VIN_RUNNING = 0.5;
  localparam real VIN_STOPPED = 1.0e-3;
  localparam real TIME_LIMIT = 400.0e6;
  localparam int RESULT_CYCLES = WINDOW + TIMEOUT + 16;

  // Clocks
  logic clk_ref = 1'b0;

  always #(REF_HALF) clk_ref = ~clk_ref;

  real  vin = 0.0;
  real  fin = 0.5e9;
  real  vdd = 1.8;
  logic div8 = 1'b0;
  logic halve = 1'b0;
  logic out_by_4;
  logic out_by_2;
  logic clk_div;
  real  idd_by_4;
  real  idd_by_2;
  real  delay_by_4;
  real  delay_by_2;

  isspra_model #(.DIVIDE(4)) model_by_4 (
    .vin(vin), .fin(fin), .vdd(vdd), .div8(div8), .out(out_by_4), .idd(idd_by_4), .delay(delay_by_4)
  );

  isspra_model #(.DIVIDE(2)) model_by_2 (
    .vin(vin), .fin(fin), .vdd(vdd), .div8(1'b0), .out(out_by_2), .idd(idd_by_2), .delay(delay_by_2)
  );

  assign clk_div = halve ? out_by_2 : out_by_4;

  // Device under test
  `include "selftest_dut.svh"

  // Bookkeeping
  int    failures = 0;
  int    wrong = 0;
  string case_name;

  task automatic begin_case(input string name);
    case_name = name;
    wrong = 0;
  endtask

  task automatic expect_bit(input string what, input logic value, input logic wanted);
    if (value !== wanted) begin
      $display("  %s: %s is %b, should be %b", case_name, what, value, wanted);
      wrong++;
    end
  endtask

  task automatic expect_count(input int low, input int high);
    if ($isunknown(count) || count < low || count > high) begin
      $display("  %s: count is %0d, should be %0d to %0d", case_name, count, low, high);
      wrong++;
    end
  endtask

  task automatic expect_result(input logic want_pass, input logic want_fail, input logic want_timeout,
                              input logic want_overflow);
    expect_bit("pass", pass, want_pass);
    expect_bit("fail", fail, want_fail);
    expect_bit("timeout", timeout, want_timeout);
    expect_bit("overflow", overflow, want_overflow);
  endtask

  task automatic end_case();
    if (wrong == 0) begin
      $display("%s: right (count %0d)", case_name, count);
    end else begin
      $display("%s: WRONG in %0d checks", case_name, wrong);
      failures++;
    end
  endtask

  // Set the input and ratio (2, 4 or 8) and check that the model gives the divided clock the case
  // needs. The wait of three reference periods covers the model's change of mode.
  task automatic drive(input real frequency, input real amplitude, input int ratio);
    real first;
    real period;
    real wanted;

    fin = frequency;
    vin = amplitude;
    halve = ratio == 2;
    div8 = ratio == 8;
    repeat (3) @(negedge clk_ref);

    if (amplitude == VIN_STOPPED) begin
      fork
        begin
          @(posedge clk_div);
          $display("  %s: the divided clock still runs", case_name);
          wrong++;
        end
        repeat (2) @(negedge clk_ref);
      join_any
      disable fork;
      return;
    end

    @(posedge clk_div) first = $realtime;
    @(posedge clk_div) period = $realtime - first;
    wanted = 1.0e12 * ratio / frequency;
    if (period < 0.999 * wanted || period > 1.001 * wanted) begin
      $display("  %s: divided clock period %0.1f ps, should be %0.1f ps", case_name, period, wanted);
      wrong++;
    end
  endtask

  // Start a run and wait for its result
  task automatic run(input int wanted, input logic hold_start = 1'b0);
    bit finished = 0;

    expected = 12'(wanted);
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = hold_start;
    expect_bit("busy after start", busy, 1'b1);
    expect_bit("pass after start", pass, 1'b0);
    expect_bit("fail after start", fail, 1'b0);
    expect_bit("timeout after start", timeout, 1'b0);
    for (int cycle = 0; cycle < RESULT_CYCLES && !finished; cycle++) begin
      @(negedge clk_ref);
      finished = !busy;
    end
    if (!finished) begin
      $display("  %s: no result after %0d reference periods", case_name, RESULT_CYCLES);
      wrong++;
    end
  endtask

  task automatic expect_pass(input int wanted);
    expect_result(1'b1, 1'b0, 1'b0, 1'b0);
    expect_count(wanted - 1, wanted + 1);
  endtask

  // Check the result against the count it was read from
  task automatic expect_decision(input int wanted);
    logic good;

    good = !overflow && int'(count) >= wanted - 1 && int'(count) <= wanted + 1;
    expect_bit("pass for the count read", pass, good);
    expect_bit("fail for the count read", fail, !good);
    expect_bit("timeout", timeout, 1'b0);
  endtask

  task automatic expect_reset_values();
    expect_bit("busy", busy, 1'b0);
    expect_result(1'b0, 1'b0, 1'b0, 1'b0);
    expect_count(0, 0);
  endtask

  task automatic passing_case(input string name, input real frequency, input int wanted,
                              input int ratio = 4);
    begin_case(name);
    drive(frequency, VIN_RUNNING, ratio);
    run(wanted);
    expect_pass(wanted);
    end_case();
  endtask

  // Cases
  initial begin
    rst_n = 1'b0;
    #(3 * REF_HALF) rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);

    passing_case("pass at 0.5 GHz", 0.5e9, 800);
    passing_case("pass at 0.75 GHz", 0.75e9, 1200);
    passing_case("pass at 1.0 GHz", 1.0e9, 1600);
    passing_case("pass at 0.5 GHz, divide by 8", 0.5e9, 400, 8);
    passing_case("pass at 1.0 GHz, divide by 8", 1.0e9, 800, 8);

    // Set expected one count off 800, then two off 1600. The count may land one from its nominal
    // value, so the result is judged against the count that was read.
    begin_case("one count off");
    drive(0.5e9, VIN_RUNNING, 4);
    run(799);
    expect_count(799, 801);
    expect_decision(799);
    run(801);
    expect_count(799, 801);
    expect_decision(801);
    end_case();

    begin_case("two counts off");
    drive(1.0e9, VIN_RUNNING, 4);
    run(1598);
    expect_count(1599, 1601);
    expect_decision(1598);
    run(1602);
    expect_count(1599, 1601);
    expect_decision(1602);
    end_case();

    begin_case("stopped prescaler");
    drive(0.5e9, VIN_STOPPED, 4);
    run(800);
    expect_result(1'b0, 1'b1, 1'b1, 1'b0);
    expect_count(0, 0);
    end_case();

    begin_case("divide by 2");
    drive(0.5e9, VIN_RUNNING, 2);
    run(800);
    expect_result(1'b0, 1'b1, 1'b0, 1'b0);
    expect_count(1599, 1601);
    end_case();

    // The divide-by-2 model at 1.53 GHz stands in for a divider free-running at 3.06 GHz in,
    // because the model's sensitivity curve is only bound up to 2 GHz. Its 4896 counts would
    // wrap a 12-bit counter onto 800.
    begin_case("free-running divider");
    drive(1.53e9, VIN_RUNNING, 2);
    run(800);
    expect_result(1'b0, 1'b1, 1'b0, 1'b1);
    expect_count(4095, 4095);
    run(4095);
    expect_bit("pass with expected at full scale", pass, 1'b0);
    expect_bit("fail with expected at full scale", fail, 1'b1);
    expect_bit("overflow", overflow, 1'b1);
    expect_count(4095, 4095);
    end_case();

    // Stop the prescaler halfway through a window and bring it back only after the next window.
    // The second run saw no edge in its window, so it must time out even when expected matches
    // the count that the first run left behind.
    begin_case("stopped mid-window");
    drive(0.5e9, VIN_RUNNING, 4);
    fork
      run(800);
      begin
        repeat (WINDOW / 2) @(negedge clk_ref);
        vin = VIN_STOPPED;
      end
    join
    expect_bit("fail", fail, 1'b1);
    expect_bit("timeout", timeout, 1'b1);
    fork
      run(int'(count) + 2);
      begin
        repeat (WINDOW + 8) @(negedge clk_ref);
        vin = VIN_RUNNING;
      end
    join
    expect_bit("pass after a window with no edge", pass, 1'b0);
    expect_bit("fail after a window with no edge", fail, 1'b1);
    expect_bit("timeout after a window with no edge", timeout, 1'b1);
    drive(0.5e9, VIN_RUNNING, 4);
    run(800);
    expect_pass(800);
    end_case();

    // Change the mode halfway through a window, each way. The count lands between the two modes'
    // expected values, and the run must fail against the one it started with.
    begin_case("mode change mid-window");
    drive(1.0e9, VIN_RUNNING, 4);
    fork
      run(1600);
      begin
        repeat (WINDOW / 2) @(negedge clk_ref);
        div8 = 1'b1;
      end
    join
    expect_result(1'b0, 1'b1, 1'b0, 1'b0);
    expect_count(900, 1500);
    drive(1.0e9, VIN_RUNNING, 8);
    fork
      run(800);
      begin
        repeat (WINDOW / 2) @(negedge clk_ref);
        div8 = 1'b0;
      end
    join
    expect_result(1'b0, 1'b1, 1'b0, 1'b0);
    expect_count(900, 1500);
    end_case();

    // Hold start high through and after a run
    begin_case("start held high");
    drive(1.0e9, VIN_RUNNING, 4);
    run(1600, 1'b1);
    expect_pass(1600);
    repeat (8) @(negedge clk_ref);
    expect_bit("busy with start still high", busy, 1'b0);
    expect_bit("pass with start still high", pass, 1'b1);
    start = 1'b0;
    end_case();

    // Assert reset at an odd time in the middle of a window
    begin_case("reset mid-window");
    drive(0.75e9, VIN_RUNNING, 4);
    expected = 12'd1200;
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    repeat (WINDOW / 2) @(negedge clk_ref);
    #(12_345.678) rst_n = 1'b0;
    #(1_000.0);
    expect_reset_values();
    repeat (5) @(negedge clk_ref);
    #(7_654.321) rst_n = 1'b1;
    repeat (RESULT_CYCLES) @(negedge clk_ref);
    expect_reset_values();
    run(1200);
    expect_pass(1200);
    end_case();

    $display("failures = %0d", failures);
    $finish;
  end

  // Simulated-time limit
  initial begin
    #(TIME_LIMIT);
    $fatal(1, "time limit of %0.0f ns reached in case '%s'", TIME_LIMIT / 1000.0, case_name);
  end

endmodule
