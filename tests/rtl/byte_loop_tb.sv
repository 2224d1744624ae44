// Loopback bench of byte_phy on an ideal channel with a pass window in vref and delay codes.
`timescale 1ps/1fs

module byte_loop_tb;

  localparam int DQ        = 8;
  localparam int UI        = 625;
  localparam int HISTORY   = 256;   // serial bits kept a DQ
  localparam int PD_TRIP    = 30;   // the pull-down node falls below vhalf from this code on
  localparam int VREF_LOW   = 20;
  localparam int VREF_HIGH  = 44;
  localparam int DELAY_LOW  = 60;
  localparam int DELAY_HIGH = 140;

  logic             clk100 = 1'b0;
  logic             clk200 = 1'b1;  // rising edges on those of clk100
  logic             rst_n = 1'b0;
  logic [DQ-1:0]    wclk = '0;
  logic [7:0]       reg_addr = '0;
  logic             reg_write = 1'b0;
  logic [31:0]      reg_wdata = '0;
  logic [31:0]      reg_rdata;
  logic [16*DQ-1:0] tx_data = '0;
  logic [16*DQ-1:0] rx_data;
  logic             rx_valid, done, fail, div_rst;
  logic [8*DQ-1:0]  ser_data;
  logic [8*DQ-1:0]  rx_word = '0;
  logic [5:0]       pu_code, pd_code, vref_code, map_vref;
  logic [7:0]       delay_code, map_delay;
  logic [2:0]       boost;
  logic             zq_sel, zq_swap, zq_clk, map_valid, map_pass;
  logic             zq_cmp = 1'b0;

  int latency [DQ] = '{300, 900, 1700, 2100, 2900, 3300, 4100, 4800};   // ps
  int phase [DQ]   = '{700, 1311, 1922, 2533, 3144, 3755, 4366, 4977};  // ps of the first wclk
  int window;
  logic inject = 1'b0;              // flips one bit on DQ 3
  int pu_trip;                      // the ZQ pin rises above vhalf above this pull-up code
  int points = 0;

  byte_phy #(.DQ(DQ)) dut (.*);

  always #5000 clk100 = ~clk100;
  always #2500 clk200 = ~clk200;

  // SERIAL STREAMS
  // Every clk200 edge sends the serializer word, bit 0 first, so the newest bit sits at the top.
  logic [HISTORY-1:0] stream [DQ];
  longint             sent_bits = 0;
  longint             sent_time = 0;

  always @(posedge clk200) begin
    for (int i = 0; i < DQ; i++)
      stream[i] = {ser_data[8*i +: 8], stream[i][HISTORY-1:8]};
    sent_bits += 8;
    sent_time  = $time;
  end

  function automatic logic good_point();
    return window != 0 && vref_code >= VREF_LOW && vref_code <= VREF_HIGH
           && delay_code >= DELAY_LOW && delay_code <= DELAY_HIGH;
  endfunction

  // RECEIVERS
  // A word clock runs only while div_rst is low. Outside the window about one bit in four is
  // flipped.
  for (genvar i = 0; i < DQ; i++) begin : receiver
    initial begin
      #(phase[i]);
      forever
        if (div_rst) begin
          wclk[i] = 1'b0;
          #5000;
        end else begin
          wclk[i] = 1'b1;
          #2500 wclk[i] = 1'b0;
          #2500;
        end
    end

    always @(negedge wclk[i]) begin
      longint newest, top;
      logic [7:0] flips;
      newest = ($time + 2500 - latency[i]) / UI - 1;
      top    = (sent_time + 5000) / UI - 1;
      flips  = good_point() ? 8'h00 : 8'($urandom & $urandom);
      if (i == 3 && inject) begin
        flips[4] = ~flips[4];
        inject   = 1'b0;
      end
      rx_word[8*i +: 8] = stream[i][HISTORY - 8 - (top - newest) +: 8] ^ flips;
    end
  end

  // ZQ COMPARATOR
  always @(posedge zq_clk)
    zq_cmp <= zq_swap ^ (zq_sel ? pd_code < PD_TRIP : pu_code > pu_trip);

  always @(posedge clk100)
    if (map_valid) points++;

  task automatic read_register(input string name, input logic [7:0] address);
    @(negedge clk100);
    reg_addr = address;
    repeat (2) @(negedge clk100);
    $display("%s = %0d", name, reg_rdata);
  endtask

  // SEQUENCE
  initial begin
    int errors, previous, index, status;
    if (!$value$plusargs("window=%d", window)) $fatal(1, "byte_loop_tb: +window is missing");
    if (!$value$plusargs("pu_trip=%d", pu_trip)) $fatal(1, "byte_loop_tb: +pu_trip is missing");
    #20000 rst_n = 1'b1;
    fork
      wait (done || fail);
      #2_000_000_000;
    join_any
    reg_addr = 8'h04;
    repeat (2) @(posedge clk100);
    #100 status = reg_rdata;
    $display("done = %0d", done);
    $display("fail = %0d", fail);
    $display("pu_code = %0d", pu_code);
    $display("pd_code = %0d", pd_code);
    $display("vref_code = %0d", vref_code);
    $display("delay_code = %0d", delay_code);
    $display("points = %0d", points);
    $display("status = %0d", status);
    $display("time_us = %0d", $time / 1_000_000);

    // MISSION DATA
    // Each DQ sends its own numbered words, and all must come back in the same cycle and in order.
    errors = 0;
    previous = -1;
    for (int cycle = 0; cycle < 80; cycle++) begin
      @(posedge clk100);
      #100;
      for (int i = 0; i < DQ; i++)
        tx_data[16*i +: 16] = 16'(cycle * 16'h9E37 + i * 16'h1111);
      if (cycle >= 40) begin
        index = int'(rx_data[15:0] * 16'h7787 & 16'hFFFF);
        if (previous >= 0 && index != previous + 1) errors++;
        previous = index;
        for (int i = 0; i < DQ; i++)
          if (rx_data[16*i +: 16] - 16'(i * 16'h1111) !== rx_data[15:0] || !rx_valid)
            errors++;
      end
    end
    $display("mission_errors = %0d", errors);

    // PRBS THROUGH THE LOOP
    // The register override sends PRBS7 and clears the checkers, with start kept high so that
    // bring-up does not run again. One bit is flipped on DQ 3 halfway.
    @(negedge clk100);
    reg_addr  = 8'h00;
    reg_wdata = 32'h0000_0119;
    reg_write = 1'b1;
    @(negedge clk100);
    reg_write = 1'b0;
    repeat (100) @(negedge clk100);
    inject = 1'b1;
    repeat (100) @(negedge clk100);
    read_register("prbs_words", 8'h38);
    read_register("prbs_status", 8'h08);
    for (int i = 0; i < DQ; i++)
      read_register($sformatf("prbs_errors%0d", i), 8'(8'h40 + 4 * i));
    $finish;
  end

endmodule
