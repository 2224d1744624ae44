// Unit bench of bringup against scripted ZQ and training leaves.
`timescale 1ps/1fs

module bringup_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b1;
  logic [31:0] zq_limit = 32'd400;
  logic [31:0] train_limit = 32'd400;
  logic        zq_start, train_start;
  logic        zq_done = 1'b0, zq_out_of_range = 1'b0, zq_timeout = 1'b0, zq_fault = 1'b0;
  logic        train_done = 1'b0, train_fail = 1'b0, train_timeout = 1'b0;
  logic        align_start = 1'b0, align_fail = 1'b0;
  logic        hold, busy, done, fail;
  logic [2:0]  step;
  logic [7:0]  flags;
  logic [31:0] zq_cycles, train_cycles;
  int          zq_starts = 0, train_starts = 0, hold_cycles = 0;
  int          flags_at_restart = -1;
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
      zq_fault        <= 1'b0;
      if (scenario != "zq_hang")
        fork
          begin
            repeat (50) @(posedge clk);
            zq_done         <= 1'b1;
            zq_out_of_range <= scenario == "zq_range";
            zq_fault        <= scenario == "zq_fault";
          end
        join_none
    end

  // In align_restart the first run's alignment fails, and the second run ends its training without
  // starting the aligner, which keeps its fail flag as word_align does.
  always @(posedge clk)
    if (train_start) begin
      train_starts++;
      train_done <= 1'b0;
      train_fail <= 1'b0;
      if (scenario != "train_hang")
        fork
          begin
            if (scenario == "align_fail" || (scenario == "align_restart" && train_starts == 1)) begin
              repeat (40) @(posedge clk);
              align_start <= 1'b1;
              @(posedge clk);
              align_start <= 1'b0;
              align_fail  <= 1'b0;
              repeat (20) @(posedge clk);
              align_fail  <= 1'b1;
              repeat (19) @(posedge clk);
            end else begin
              repeat (80) @(posedge clk);
            end
            train_done <= 1'b1;
            train_fail <= scenario == "train_fail" || scenario == "align_fail" ||
                          (scenario == "align_restart" && train_starts == 1);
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
    $display("flags_at_restart = %0d", flags_at_restart);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", scenario)) $fatal(1, "bringup_tb: +case is missing");
    #20000 rst_n = 1'b1;
    wait (done || fail);
    repeat (4) @(posedge clk);

    // A second rising start runs the sequence again.
    if (scenario == "restart" || scenario == "align_restart") begin
      start = 1'b0;
      repeat (4) @(posedge clk);
      start = 1'b1;
      repeat (4) @(posedge clk);
      flags_at_restart = flags;
      wait (done || fail);
      repeat (4) @(posedge clk);
    end
    report();
    $finish;
  end

endmodule
