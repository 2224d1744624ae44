// Unit bench of prbs_gen and prbs_check.
`timescale 1ps/1fs

module prbs_tb;

  parameter logic [30:0] SEED = 31'h1;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  order;
  logic [1:0]  check_order;
  logic        clear = 1'b0;
  logic [15:0] generated;
  logic [15:0] received;
  logic [15:0] flip = '0;
  logic        silence = 1'b0;
  logic        locked, error;
  logic [15:0] error_count;
  int          words;
  int          locked_after;

  assign received = silence ? 16'h0000 : generated ^ flip;

  prbs_gen #(.SEED(SEED)) generator (.clk, .rst_n, .order, .data(generated));
  prbs_check checker_dut (
    .clk, .rst_n, .order(check_order), .clear, .data(received), .locked, .error, .error_count
  );

  always #5000 clk = ~clk;

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  initial begin
    int value;
    if (!$value$plusargs("order=%d", value)) $fatal(1, "prbs_tb: +order is missing");
    order       = 2'(value);
    check_order = 2'(value);

    // GENERATED WORDS
    cycles(2);
    rst_n = 1'b1;
    @(posedge clk);
    locked_after = -1;
    for (words = 0; words < 40; words++) begin
      @(negedge clk);
      $display("word = %04h", generated);
      if (locked && locked_after < 0) locked_after = words;
    end

    // LOCK
    $display("locked_after_words = %0d", locked_after);
    $display("error_clean = %0d", error);
    $display("count_clean = %0d", error_count);

    // ONE FLIPPED BIT
    flip = 16'h0100;
    @(negedge clk);
    flip = '0;
    cycles(4);
    $display("error_flipped = %0d", error);
    $display("count_flipped = %0d", error_count);
    $display("locked_flipped = %0d", locked);

    // CLEAR
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    cycles(4);
    $display("error_cleared = %0d", error);
    $display("count_cleared = %0d", error_count);
    $display("locked_cleared = %0d", locked);

    // SILENT STREAM
    silence = 1'b1;
    cycles(40);
    $display("locked_silent = %0d", locked);
    silence = 1'b0;

    // WRONG ORDER
    check_order = (order == 2'd0) ? 2'd1 : 2'd0;
    cycles(40);
    $display("locked_wrong_order = %0d", locked);
    $finish;
  end

endmodule
