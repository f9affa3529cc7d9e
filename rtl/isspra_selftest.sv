// Isspra self-test counter

module isspra_selftest #(
  parameter int WINDOW = 64,
  parameter int TIMEOUT = 16
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] expected,
  input  logic        clk_div,
  output logic        busy,
  output logic        pass,
  output logic        fail,
  output logic        timeout,
  output logic        overflow,
  output logic [11:0] count
);

  // Reset release, clk_ref domain
  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];

  // Reset release, divided-clock domain
  logic [1:0] div_reset_sync;
  logic       div_rst_n;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) div_reset_sync <= 2'b00;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign div_rst_n = div_reset_sync[1];

  // Window of WINDOW reference periods, opened on start
  localparam int WINDOW_BITS = $clog2(WINDOW + 1);
  localparam int TIMEOUT_BITS = $clog2(TIMEOUT + 1);

  typedef enum logic [1:0] {IDLE, COUNTING, WAITING} state_t;

  state_t                  state;
  logic [WINDOW_BITS-1:0]  window_left;
  logic [TIMEOUT_BITS-1:0] wait_left;
  logic                    window;
  logic                    done_seen;
  logic                    count_good;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state        <= IDLE;
      window_left  <= '0;
      wait_left    <= '0;
      window       <= 1'b0;
      pass         <= 1'b0;
      fail         <= 1'b0;
      timeout      <= 1'b0;
    end else if (start && state != COUNTING) begin
      state        <= COUNTING;
      window_left  <= WINDOW_BITS'(WINDOW);
      window       <= 1'b1;
      pass         <= 1'b0;
      fail         <= 1'b0;
      timeout      <= 1'b0;
    end else begin
      case (state)
        COUNTING: begin
          window_left <= window_left - 1'b1;
          if (window_left == 1) begin
            state     <= WAITING;
            window    <= 1'b0;
            wait_left <= TIMEOUT_BITS'(TIMEOUT);
          end
        end
        WAITING: begin
          if (done_seen) begin
            state <= IDLE;
            pass  <= count_good;
            fail  <= !count_good;
          end else if (wait_left == 0) begin
            state   <= IDLE;
            fail    <= 1'b1;
            timeout <= 1'b1;
          end else begin
            wait_left <= wait_left - 1'b1;
          end
        end
        default: ;
      endcase
    end

  assign busy = state != IDLE;

  // Window into the divided-clock domain; its rising edge carries start
  logic [1:0] window_sync;

  always_ff @(posedge clk_div or negedge div_rst_n)
    if (!div_rst_n) window_sync <= '0;
    else            window_sync <= {window_sync[0], window};

  // Saturating count of divided-clock edges
  logic counting_div;
  logic done_toggle;

  always_ff @(posedge clk_div or negedge div_rst_n)
    if (!div_rst_n) begin
      count        <= '0;
      overflow     <= 1'b0;
      counting_div <= 1'b0;
      done_toggle  <= 1'b0;
    end else if (window_sync[1]) begin
      counting_div <= 1'b1;
      if (!counting_div) begin
        count    <= 12'd1;
        overflow <= 1'b0;
      end else if (&count) begin
        overflow <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end else if (counting_div) begin
      counting_div <= 1'b0;
      done_toggle  <= ~done_toggle;
    end

  // Done toggle back into the clk_ref domain
  logic [2:0] done_sync;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) done_sync <= '0;
    else            done_sync <= {done_sync[1:0], done_toggle};

  assign done_seen = done_sync[2] != done_sync[1];

  // Count within one of the expected value, read once done returns and the count is still
  assign count_good = !overflow
                   && ({1'b0, count} + 13'd1 >= {1'b0, expected})
                   && ({1'b0, count} <= {1'b0, expected} + 13'd1);

endmodule
