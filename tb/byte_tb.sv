// Byte bring-up on the real-number front end, checked against the expected outcome.
`timescale 1ps/1fs

module byte_tb;

  import model_params::*;

  localparam int DQ = 8;
  localparam real CLK100_PS = 10000.0;
  localparam real STROBE_PS = 1250.0;
  localparam int RESET_CYCLES = 8;
  localparam real BRINGUP_LIMIT_PS = 1.0e9;  // past the time-outs of zq_cal and read_train
  localparam int FLUSH_WORDS = 16;
  localparam int SETTLE_CYCLES = 16;
  localparam int PRBS_LENGTH = 15;
  localparam int PRBS_TAP = 14;
  localparam int SENT_DEPTH = 64;                // words kept for the search of a received word
  localparam int OVERRIDE_WAIT_CYCLES = 64;      // before the first status poll after a delay write
  localparam int OVERRIDE_POLLS = 1000;
  localparam int WINDOWS = 3;                    // trained codes, the start code and code 0
  localparam real RON_LOW_OHM = 36.0;
  localparam real RON_HIGH_OHM = 44.0;
  localparam int LEGS = 6;

  // STATUS REGISTER
  localparam logic [7:0] STATUS = 8'h04;
  localparam int STEP_LSB = 13;                  // three bits, 3 while training
  localparam logic [2:0] STEP_TRAINING = 3'd3;
  localparam int ZQ_RANGE_BIT = 3;
  localparam int ZQ_FAULT_BIT = 16;
  localparam int ZQ_TIMEOUT_BIT = 4;
  localparam int TRAIN_FAIL_BIT = 5;
  localparam int TRAIN_TIMEOUT_BIT = 6;
  localparam int ZQ_LIMIT_BIT = 8;
  localparam int TRAIN_LIMIT_BIT = 9;
  localparam int TRAIN_BUSY_BIT = 11;
  localparam int ALIGN_BUSY_BIT = 12;

  // DELAY REGISTER
  localparam logic [7:0] DELAY = 8'h20;
  localparam int OVERRIDE_BIT = 16;

  // PLUSARGS
  string params_dir, mode, expect_outcome, phases_text;
  real rzq_ohm, zq_extra_offset_mv, strobe_shift_ps;
  int start_delay_code, no_eye, prbs_words;
  logic [4*DQ-1:0] divider_phases;

  initial begin
    if (!$value$plusargs("params=%s", params_dir)) $fatal(1, "byte_tb: +params=DIR is missing");
    if (!$value$plusargs("rzq=%f", rzq_ohm)) $fatal(1, "byte_tb: +rzq= is missing");
    if (!$value$plusargs("zq_extra_offset_mv=%f", zq_extra_offset_mv)) $fatal(1, "byte_tb: +zq_extra_offset_mv= is missing");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "byte_tb: +mode= is missing");
    if (!$value$plusargs("strobe_shift_ps=%f", strobe_shift_ps)) $fatal(1, "byte_tb: +strobe_shift_ps= is missing");
    if (!$value$plusargs("divider_phases=%s", phases_text)) $fatal(1, "byte_tb: +divider_phases= is missing");
    if (!$value$plusargs("start_delay_code=%d", start_delay_code)) $fatal(1, "byte_tb: +start_delay_code= is missing");
    if (!$value$plusargs("no_eye=%d", no_eye)) $fatal(1, "byte_tb: +no_eye= is missing");
    if (!$value$plusargs("expect=%s", expect_outcome)) $fatal(1, "byte_tb: +expect= is missing");
    if (!$value$plusargs("prbs_words=%d", prbs_words)) $fatal(1, "byte_tb: +prbs_words= is missing");

    if (mode != "zq" && mode != "full") $fatal(1, "byte_tb: +mode=%s is neither zq nor full", mode);
    if (expect_outcome != "converge" && expect_outcome != "zq_flag" && expect_outcome != "train_fail")
      $fatal(1, "byte_tb: +expect=%s is not converge, zq_flag or train_fail", expect_outcome);
    if (!(rzq_ohm > 0.0)) $fatal(1, "byte_tb: +rzq=%f is not a resistance", rzq_ohm);
    if (start_delay_code < 0 || start_delay_code > 255) $fatal(1, "byte_tb: +start_delay_code=%0d out of range", start_delay_code);
    if (no_eye != 0 && no_eye != 1) $fatal(1, "byte_tb: +no_eye=%0d is neither 0 nor 1", no_eye);
    if (prbs_words < 1) $fatal(1, "byte_tb: +prbs_words=%0d must be at least 1", prbs_words);

    // One digit a DQ, DQ 0 first.
    if (phases_text.len() != DQ) $fatal(1, "byte_tb: +divider_phases=%s needs %0d digits", phases_text, DQ);
    for (int i = 0; i < DQ; i++) begin
      if (phases_text[i] < "0" || phases_text[i] > "9") $fatal(1, "byte_tb: +divider_phases=%s is not digits", phases_text);
      divider_phases[4*i +: 4] = phases_text[i] - "0";
    end

    load(params_dir);
    if (no_eye) step_scale = 0.0;
  end

  // CLOCKS AND STROBE
  // clk100 and clk200 rise together on every 10 ns, and the strobe rises on a bit reference time plus
  // the shift of the test case.
  logic clk100 = 1'b1, clk200 = 1'b1, dqs = 1'b0;

  always #(CLK100_PS / 2.0) clk100 = !clk100;
  always #(CLK100_PS / 4.0) clk200 = !clk200;

  initial begin
    wait (loaded);
    #(strobe_shift_ps - STROBE_PS * $floor(strobe_shift_ps / STROBE_PS));
    forever begin
      dqs = 1'b1;
      #(STROBE_PS / 2.0);
      dqs = 1'b0;
      #(STROBE_PS / 2.0);
    end
  end

  // DUT
  logic rst_n = 1'b0;
  logic [7:0] reg_addr = '0;
  logic reg_write = 1'b0;
  logic [31:0] reg_wdata = '0, reg_rdata;
  logic [16*DQ-1:0] tx_data = '0, rx_data;
  logic rx_valid, done, fail;
  logic [8*DQ-1:0] ser_data, rx_word;
  logic [DQ-1:0] wclk;
  logic div_rst;
  logic [5:0] pu_code, pd_code, vref_code;
  logic [7:0] delay_code;
  logic [2:0] boost;
  logic zq_sel, zq_swap, zq_clk, zq_cmp;
  logic map_valid, map_pass;
  logic [5:0] map_vref;
  logic [7:0] map_delay;

  byte_phy #(.DQ(DQ)) dut (
    .clk100, .clk200, .rst_n, .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
    .tx_data, .rx_data, .rx_valid, .done, .fail, .ser_data, .wclk, .rx_word, .div_rst,
    .pu_code, .pd_code, .vref_code, .delay_code, .boost, .zq_sel, .zq_swap, .zq_clk, .zq_cmp,
    .map_valid, .map_vref, .map_delay, .map_pass
  );

  slice_model #(.DQ_COUNT(DQ)) front_end (
    .clk200, .ser_data, .div_rst, .pu_code, .pd_code, .vref_code, .delay_code(delay_code),
    .zq_sel, .zq_swap, .zq_clk, .dqs, .rzq_ohm, .zq_extra_offset_mv, .divider_phases,
    .zq_cmp, .wclk, .rx_word
  );

  // ASSERTIONS
  bit released = 0;
  int assertion_failures = 0;
  realtime zq_change_ps = 0.0, edge_ps;

  task automatic assertion(input string message);
    assertion_failures++;
    if (assertion_failures <= 10) $display("# assertion at %0.1f ns: %s", $realtime / 1000.0, message);
  endtask

  // The ZQ model has no settling, so the comparator may only be fired on a settled node.
  always @(pu_code or pd_code or zq_sel or zq_swap) zq_change_ps = $realtime;

  // Checked 1 ps late, so that a change on the same edge as zq_clk counts.
  always @(posedge zq_clk) begin
    edge_ps = $realtime;
    #1;
    if (rst_n && edge_ps - zq_change_ps < SETTLE_CYCLES * CLK100_PS)
      assertion($sformatf("zq_clk rose %0.1f ns after a code, sel or swap change", (edge_ps - zq_change_ps) / 1000.0));
  end

  // The step responses hold for the top boost only.
  always @(posedge clk100)
    if (rst_n && !div_rst && boost !== 3'd7) assertion($sformatf("boost is %0d while the slicers run", boost));

  always @(posedge clk200)
    if (released && ^{ser_data, div_rst, pu_code, pd_code, vref_code, delay_code, boost, zq_sel, zq_swap, zq_clk} === 1'bx)
      assertion("unknown value on a byte_phy output that drives the front end");

  // TRAINING TRACE
  int map_file, map_points = 0;

  initial begin
    map_file = $fopen("passmap.txt", "w");
    if (map_file == 0) $fatal(1, "byte_tb: cannot write passmap.txt");
  end

  always @(posedge clk100) if (map_valid) begin
    $fdisplay(map_file, "%0d %0d %0d", map_vref, map_delay, map_pass);
    map_points++;
  end

  // MISSION DATA
  // From the first done on, every DQ sends its own PRBS15 on tx_data, one numbered word a cycle. A
  // received byte must be the byte sent some cycles before it, the same cycle for every DQ, and the
  // next received byte the next one sent.
  logic [PRBS_LENGTH-1:0] tx_state [0:DQ-1];
  logic [16*DQ-1:0] sent [0:SENT_DEPTH-1];
  longint sent_count = 0;
  bit sending = 0, checking = 0, locked = 0;
  longint expected = 0, latency_words = -1;
  int word_errors = 0;
  longint prbs_bits = 0, prbs_errors = 0;

  initial for (int i = 0; i < DQ; i++) tx_state[i] = PRBS_LENGTH'(32'h1 + 32'h0bad * i);

  function automatic longint sent_index(input logic [16*DQ-1:0] byte_word);
    for (longint index = sent_count - 1; index >= 0 && index > sent_count - SENT_DEPTH; index--)
      if (sent[index % SENT_DEPTH] === byte_word) return index;
    return -1;
  endfunction

  // Receive before send, so that both see the same sent_count.
  always @(posedge clk100) begin
    logic [16*DQ-1:0] byte_word;
    logic next_bit;
    longint index;

    if (checking) begin
      prbs_bits += 16 * DQ;
      index = rx_valid ? sent_index(rx_data) : -1;
      if (!locked && index >= 0) begin
        locked = 1;
        expected = index;
        latency_words = sent_count - index;
      end
      if (!locked || !rx_valid) begin
        word_errors++;
        prbs_errors += 16 * DQ;
      end else begin
        if (rx_data !== sent[expected % SENT_DEPTH]) word_errors++;
        for (int position = 0; position < 16 * DQ; position++)
          if (rx_data[position] !== sent[expected % SENT_DEPTH][position]) prbs_errors++;
        expected++;
      end
    end

    if (done) sending = 1;
    if (sending) begin
      for (int i = 0; i < DQ; i++)
        for (int position = 0; position < 16; position++) begin
          next_bit = tx_state[i][PRBS_LENGTH-1] ^ tx_state[i][PRBS_TAP-1];
          tx_state[i] = {tx_state[i][PRBS_LENGTH-2:0], next_bit};
          byte_word[16*i + position] = next_bit;
        end
      tx_data <= byte_word;
      sent[sent_count % SENT_DEPTH] = byte_word;
      sent_count++;
    end
  end

  // Exactly prbs_words bytes after the FIFOs have flushed.
  task automatic check_window(output int errors, output longint latency);
    int errors_before;
    errors_before = word_errors;
    locked = 0;
    latency_words = -1;
    repeat (FLUSH_WORDS) @(posedge clk100);
    @(negedge clk100) checking = 1;
    repeat (prbs_words) @(posedge clk100);
    @(negedge clk100) checking = 0;
    errors = word_errors - errors_before;
    latency = latency_words;
  endtask

  // REGISTER ACCESS
  logic [31:0] status;

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk100) reg_addr = address;
    @(posedge clk100);
    @(posedge clk100);
    #1 value = reg_rdata;
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk100) begin
      reg_addr = address;
      reg_wdata = value;
      reg_write = 1'b1;
    end
    @(negedge clk100) reg_write = 1'b0;
  endtask

  // DELAY OVERRIDE
  // The write moves the line with the dividers running unless the logic holds them, so the bench
  // only waits until training and alignment are idle again with done raised.
  task automatic override_delay(input int code, output bit settled);
    logic [31:0] value;
    value = '0;
    value[OVERRIDE_BIT] = 1'b1;
    value[15:8] = 8'(code);
    write_register(DELAY, value);
    repeat (OVERRIDE_WAIT_CYCLES) @(posedge clk100);
    settled = 0;
    for (int poll = 0; poll < OVERRIDE_POLLS && !settled; poll++) begin
      read_register(STATUS, status);
      settled = done && !fail && !status[TRAIN_BUSY_BIT] && !status[ALIGN_BUSY_BIT] && delay_code == 8'(code);
    end
  endtask

  // SEQUENCE
  realtime release_ps, end_ps;
  bit ended, zq_out_of_range, zq_fault, zq_timeout, train_fail, train_timeout, converged;
  real ron_pu_ohm, ron_pd_ohm, training_time_us;
  logic [5:0] trained_vref;
  logic [7:0] trained_delay;
  int failures;
  int windows = 0;
  int window_errors [0:WINDOWS-1];
  longint window_latency [0:WINDOWS-1];
  bit start_settled = 1, zero_settled = 1;

  initial begin
    wait (loaded);
    repeat (RESET_CYCLES) @(posedge clk100);
    @(negedge clk100) rst_n = 1'b1;
    release_ps = $realtime;
    repeat (2) @(posedge clk100);
    released = 1;

    // Bring-up, or its ZQ step alone, within the limit
    ended = 0;
    while (!ended && $realtime - release_ps < BRINGUP_LIMIT_PS) begin
      repeat (16) @(posedge clk100);
      read_register(STATUS, status);
      ended = done || fail || (mode == "zq" && status[STEP_LSB +: 3] >= STEP_TRAINING);
    end
    end_ps = $realtime;
    training_time_us = (end_ps - release_ps) * 1.0e-6;
    read_register(STATUS, status);

    zq_out_of_range = status[ZQ_RANGE_BIT];
    zq_fault = status[ZQ_FAULT_BIT];
    zq_timeout = status[ZQ_TIMEOUT_BIT] || status[ZQ_LIMIT_BIT];
    train_fail = status[TRAIN_FAIL_BIT];
    train_timeout = status[TRAIN_TIMEOUT_BIT] || status[TRAIN_LIMIT_BIT];
    converged = done && !fail && mode == "full";
    ron_pu_ohm = leg_ohm(1, pu_code) / LEGS;
    ron_pd_ohm = leg_ohm(0, pd_code) / LEGS;
    trained_vref = vref_code;
    trained_delay = delay_code;

    // MISSION DATA ON THE TRAINED CODES
    if (converged) begin
      check_window(window_errors[0], window_latency[0]);
      windows = 1;
    end

    // DELAY STEP FROM THE START CODE TO 0
    if (converged && start_delay_code != 0) begin
      override_delay(start_delay_code, start_settled);
      check_window(window_errors[1], window_latency[1]);
      override_delay(0, zero_settled);
      check_window(window_errors[2], window_latency[2]);
      windows = 3;
    end

    failures = assertion_failures + outcome_failures();
    $fclose(map_file);

    $display("pu_code = %0d", pu_code);
    $display("pd_code = %0d", pd_code);
    $display("zq_out_of_range = %0d", zq_out_of_range);
    $display("zq_fault = %0d", zq_fault);
    $display("zq_timeout = %0d", zq_timeout);
    $display("ron_pu_model_ohm = %.3f", ron_pu_ohm);
    $display("ron_pd_model_ohm = %.3f", ron_pd_ohm);
    $display("converged = %0d", converged);
    $display("train_fail = %0d", train_fail);
    $display("train_timeout = %0d", train_timeout);
    $display("vref_code = %0d", trained_vref);
    $display("delay_code = %0d", trained_delay);
    $display("training_time_us = %.3f", training_time_us);
    $display("prbs_bits = %0d", prbs_bits);
    $display("prbs_errors = %0d", prbs_errors);
    $display("map_points = %0d", map_points);
    $display("word_errors = %0d", word_errors);
    $display("latency_words = %0d", windows > 0 ? window_latency[0] : -1);
    if (windows == WINDOWS) begin
      $display("latency_words_start_code = %0d", window_latency[1]);
      $display("latency_words_code0 = %0d", window_latency[2]);
    end
    $display("failures = %0d", failures);
    $finish;
  end

  // OUTCOME
  function automatic int outcome_failures();
    int count = 0;
    if (!ended) begin
      $display("# no end of bring-up within %0.0f us", BRINGUP_LIMIT_PS * 1.0e-6);
      count++;
    end
    if (expect_outcome == "converge") begin
      if (zq_out_of_range || zq_fault || zq_timeout) count += miss("ZQ flagged");
      if (ron_pu_ohm < RON_LOW_OHM || ron_pu_ohm > RON_HIGH_OHM) count += miss("pull-up RON out of range");
      if (ron_pd_ohm < RON_LOW_OHM || ron_pd_ohm > RON_HIGH_OHM) count += miss("pull-down RON out of range");
      if (mode == "full") begin
        if (!converged || train_fail || train_timeout) count += miss("training did not converge");
        if (prbs_bits != longint'(windows) * DQ * 16 * prbs_words) count += miss("mission words missing");
        for (int window = 0; window < windows; window++)
          if (window_errors[window] != 0 || window_latency[window] < 1)
            count += miss($sformatf("%0d of %0d bytes lost, duplicated, mixed or wrong in window %0d (latency %0d words)",
                                    window_errors[window], prbs_words, window, window_latency[window]));
        if (!start_settled || !zero_settled) count += miss("a delay override did not settle with done raised");
      end
    end else if (expect_outcome == "zq_flag") begin
      if (!zq_out_of_range || !fail) count += miss("out-of-range resistor not flagged");
      if (zq_fault) count += miss("comparator fault raised for a resistor out of range");
    end else begin
      if (!fail || done || !(train_fail || train_timeout)) count += miss("training did not raise its fail flag");
    end
    return count;
  endfunction

  function automatic int miss(input string message);
    $display("# expected %s: %s", expect_outcome, message);
    return 1;
  endfunction

endmodule
