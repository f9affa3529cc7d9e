// Self-test counter under test

logic        rst_n;
logic        start = 1'b0;
logic [11:0] expected = 12'd800;
logic        busy;
logic        pass;
logic        fail;
logic        timeout;
logic        overflow;
logic [11:0] count;

isspra_selftest #(.WINDOW(WINDOW), .TIMEOUT(TIMEOUT)) dut (
  .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .expected(expected), .clk_div(clk_div),
  .busy(busy), .pass(pass), .fail(fail), .timeout(timeout), .overflow(overflow), .count(count)
);
