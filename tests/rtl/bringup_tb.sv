// Unit bench of bringup against scripted ZQ and training leaves.
`timescale 1ps/1fs

module bringup_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b1;
  logic [31:0] zq_limit = 32'd400;
  logic [31:0] train_limit = 32'd400;
  logic        zq_start, train_start;
  logic        zq_done = 1'b0, zq_out_of_range = 1'b0, zq_timeout = 1'b0;
  logic        train_done = 1'b0, train_fail = 1'b0, train_timeout = 1'b0;
  logic        hold, busy, done, fail;
  logic [2:0]  step;
  logic [5:0]  flags;
  logic [31:0] zq_cycles, train_cycles;
  int          zq_starts = 0, train_starts = 0, hold_cycles = 0;
  string       scenario;

  bringup dut (.*);

  always #5000 clk = ~clk;

  always @(posedge clk) begin
    if (hold) hold_cycles <= hold_cycles + 1;
  end

  // SCRIPTED LEAVES
  // Each leaf clears its flags on start and raises done with its result after a fixed time, and
  // holds them, as zq_cal and read_train do.
  always @(posedge clk)
    if (zq_start) begin
      zq_starts++;
      zq_done         <= 1'b0;
      zq_out_of_range <= 1'b0;
      if (scenario != "zq_hang")
        fork
          begin
            repeat (50) @(posedge clk);
            zq_done         <= 1'b1;
            zq_out_of_range <= scenario == "zq_range";
          end
        join_none
    end

  always @(posedge clk)
    if (train_start) begin
      train_starts++;
      train_done <= 1'b0;
      train_fail <= 1'b0;
      if (scenario != "train_hang")
        fork
          begin
            repeat (80) @(posedge clk);
            train_done <= 1'b1;
            train_fail <= scenario == "train_fail";
          end
        join_none
    end

  task automatic report();
    $display("done = %0d", done);
    $display("fail = %0d", fail);
    $display("flags = %0d", flags);
    $display("step = %0d", step);
    $display("zq_starts = %0d", zq_starts);
    $display("train_starts = %0d", train_starts);
    $display("hold_cycles = %0d", hold_cycles);
    $display("zq_cycles = %0d", zq_cycles);
    $display("train_cycles = %0d", train_cycles);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", scenario)) $fatal(1, "bringup_tb: +case is missing");
    #20000 rst_n = 1'b1;
    wait (done || fail);
    repeat (4) @(posedge clk);

    // A second rising start runs the sequence again.
    if (scenario == "restart") begin
      start = 1'b0;
      repeat (4) @(posedge clk);
      start = 1'b1;
      repeat (4) @(posedge clk);
      wait (done || fail);
      repeat (4) @(posedge clk);
    end
    report();
    $finish;
  end

endmodule
