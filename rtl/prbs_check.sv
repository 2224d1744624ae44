// Self-synchronising PRBS checker, sixteen bits a clock.
`timescale 1ps/1fs

module prbs_check #(
  parameter int LOCK_WORDS = 3      // clean words before locked
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  order,
  input  logic        clear,
  input  logic [15:0] data,         // bit 0 first in time
  output logic        locked,
  output logic        error,        // sticky since clear
  output logic [15:0] error_count   // saturating
);

  localparam logic [1:0] PRBS7  = 2'd0;
  localparam logic [1:0] PRBS15 = 2'd1;  // 2 and 3 are PRBS31

  // Each bit is predicted from the bits received 7 and 6, 15 and 14, or 31 and 28 places before it,
  // so the check needs no seed and recovers 31 bits after a slip. An isolated bit error shows as
  // three mismatches. An all-zero stream satisfies the recursion, so it never counts as clean.
  logic [30:0] history;             // bit 30 newest
  logic [46:0] stream;
  logic [15:0] mismatches;
  logic [4:0]  mismatch_total;
  logic        silent;

  assign stream = {data, history};

  // PREDICTION
  logic [15:0] mismatch7, mismatch15, mismatch31;

  assign mismatch7  = data ^ stream[39:24] ^ stream[40:25];
  assign mismatch15 = data ^ stream[31:16] ^ stream[32:17];
  assign mismatch31 = data ^ stream[15:0]  ^ stream[18:3];

  always_comb
    case (order)
      PRBS7:  mismatches = mismatch7;
      PRBS15: mismatches = mismatch15;
      default:         mismatches = mismatch31;
    endcase

  assign mismatch_total = 5'($countones(mismatches));
  assign silent         = ~|stream[46:16];

  // LOCK
  // Lock is lost on a silent stream or a word with more than a quarter of its bits wrong, which
  // random data gives most of the time and a few bit errors never do.
  localparam int COUNT_WIDTH = $clog2(LOCK_WORDS + 1);

  logic [COUNT_WIDTH-1:0] clean_words;
  logic [1:0]             order_q;
  logic                   lost;

  assign lost = silent || mismatch_total > 5'd4 || order != order_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      order_q     <= PRBS7;
      clean_words <= '0;
      locked      <= 1'b0;
    end else begin
      history <= stream[46:16];
      order_q <= order;
      if (lost) begin
        clean_words <= '0;
        locked      <= 1'b0;
      end else if (mismatch_total != 5'd0) begin
        clean_words <= '0;
      end else if (clean_words != COUNT_WIDTH'(LOCK_WORDS)) begin
        clean_words <= clean_words + 1'b1;
      end else begin
        locked <= 1'b1;
      end
    end

  // ERRORS WHILE LOCKED
  // A word's mismatches are held one clock before they are added, which keeps the popcount and
  // the count's adder out of one clk100 period at the slow corner. Clear drops the held word too,
  // so the count and the sticky error are exactly what they were without the stage, a clock later.
  logic [4:0]  pending_total;
  logic        pending;
  logic [16:0] count_sum;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pending_total <= '0;
      pending       <= 1'b0;
    end else begin
      pending_total <= mismatch_total;
      pending       <= locked && mismatch_total != 5'd0 && !clear;
    end

  assign count_sum = {1'b0, error_count} + 17'(pending_total);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error       <= 1'b0;
      error_count <= '0;
    end else if (clear) begin
      error       <= 1'b0;
      error_count <= '0;
    end else if (pending) begin
      error       <= 1'b1;
      error_count <= count_sum[16] ? 16'hFFFF : count_sum[15:0];
    end

endmodule
