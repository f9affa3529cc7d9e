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
  // The divided-clock domain is also reset at each start, so a run never inherits a window or count
  // that a stopped prescaler left behind. The done toggle that this reset may send back arrives
  // before the window closes, where done is ignored.
  logic [1:0] div_reset_sync;
  logic       div_clear;
  logic       div_arst_n;
  logic       div_rst_n;

  assign div_arst_n = rst_n && !div_clear;

  always_ff @(posedge clk_div or negedge div_arst_n)
    if (!div_arst_n) div_reset_sync <= 2'b00;
    else             div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign div_rst_n = div_reset_sync[1];

  // Window of WINDOW reference periods, opened on the rising edge of start
  localparam int WINDOW_BITS = $clog2(WINDOW + 1);
  localparam int TIMEOUT_BITS = $clog2(TIMEOUT + 1);

  typedef enum logic [1:0] {IDLE, CLEARING, COUNTING, WAITING} state_t;

  state_t                  state;
  logic [WINDOW_BITS-1:0]  window_left;
  logic [TIMEOUT_BITS-1:0] wait_left;
  logic                    window;
  logic                    start_last;
  logic                    done_seen;
  logic                    count_good;

  // The window opens one reference period after the clear is released, by which time the
  // divided-clock domain has left reset (at least 12 divided periods at 0.5 GHz in).
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state        <= IDLE;
      window_left  <= '0;
      wait_left    <= '0;
      window       <= 1'b0;
      start_last   <= 1'b0;
      div_clear    <= 1'b0;
      pass         <= 1'b0;
      fail         <= 1'b0;
      timeout      <= 1'b0;
    end else begin
      start_last <= start;
      case (state)
        IDLE: begin
          if (start && !start_last) begin
            state     <= CLEARING;
            div_clear <= 1'b1;
            pass      <= 1'b0;
            fail      <= 1'b0;
            timeout   <= 1'b0;
          end
        end
        CLEARING: begin
          div_clear <= 1'b0;
          if (!div_clear) begin
            state       <= COUNTING;
            window_left <= WINDOW_BITS'(WINDOW);
            window      <= 1'b1;
          end
        end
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
      endcase
    end

  assign busy = state != IDLE;

  // Window into the divided-clock domain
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
    end else begin
      counting_div <= window_sync[1];
      if (window_sync[1]) begin
        if (&count) overflow <= 1'b1;
        else        count <= count + 1'b1;
      end else if (counting_div) begin
        done_toggle <= ~done_toggle;
      end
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
