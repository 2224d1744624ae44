// Unit bench of the register block.
`timescale 1ps/1fs

module regs_tb;

  localparam int DQ = 8;

  logic             clk = 1'b0;
  logic             rst_n = 1'b0;
  logic [7:0]       reg_addr = '0;
  logic             reg_write = 1'b0;
  logic [31:0]      reg_wdata = '0;
  logic [31:0]      reg_rdata;
  logic             start, tx_mode_override, prbs_clear;
  logic [1:0]       prbs_order, tx_mode_value;
  logic [31:0]      zq_limit, train_limit;
  logic [31:0]      status = 32'h0007_A5C3;
  logic [DQ-1:0]    prbs_locked = 8'h5A, prbs_error = 8'h81, word_delay = 8'h42;
  logic [16*DQ-1:0] prbs_error_count;
  logic [4*DQ-1:0]  slip = 32'h76543210;
  logic [31:0]      zq_cycles = 32'd1234, train_cycles = 32'd56789, prbs_words = 32'd98765;
  logic [5:0]       pu_found = 6'd21, pd_found = 6'd42, vref_found = 6'd33;
  logic [7:0]       delay_found = 8'd177;
  logic [5:0]       pu_code, pd_code, vref_code;
  logic [7:0]       delay_code;
  logic [2:0]       boost;
  logic             pu_override, pd_override;
  int               clears = 0;

  for (genvar i = 0; i < DQ; i++) begin : count
    assign prbs_error_count[16*i +: 16] = 16'(1000 * i + 7);
  end

  regs #(.DQ(DQ)) dut (.*);

  always #5000 clk = ~clk;

  always @(posedge clk)
    if (prbs_clear) clears++;

  task automatic write(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read(input string name, input logic [7:0] address);
    @(negedge clk);
    reg_addr = address;
    @(negedge clk);
    @(negedge clk);
    $display("%s = %0d", name, reg_rdata);
  endtask

  initial begin
    #20000 rst_n = 1'b1;

    // RESET VALUES
    read("control_reset", 8'h00);
    read("boost_reset", 8'h24);
    read("zq_limit_reset", 8'h28);
    read("train_limit_reset", 8'h2C);
    $display("boost_driven_reset = %0d", boost);

    // READ-ONLY WORDS
    read("status", 8'h04);
    read("prbs_status", 8'h08);
    read("slip", 8'h0C);
    read("word_delay", 8'h10);
    read("zq_cycles", 8'h30);
    read("train_cycles", 8'h34);
    read("prbs_words", 8'h38);
    read("errors0", 8'h40);
    read("errors7", 8'h5C);
    read("unused", 8'h60);

    // CODES FOUND, THEN OVERRIDDEN
    read("pu_found", 8'h14);
    read("delay_found", 8'h20);
    $display("pu_driven_found = %0d", pu_code);
    $display("delay_driven_found = %0d", delay_code);
    $display("pu_override_reset = %0d", pu_override);
    write(8'h14, 32'h0001_0900);
    write(8'h18, 32'h0001_0500);
    write(8'h1C, 32'h0001_3F00);
    write(8'h20, 32'h0001_C800);
    write(8'h24, 32'h0001_0300);
    repeat (2) @(negedge clk);
    $display("pu_driven = %0d", pu_code);
    $display("pd_driven = %0d", pd_code);
    $display("vref_driven = %0d", vref_code);
    $display("delay_driven = %0d", delay_code);
    $display("boost_driven = %0d", boost);
    $display("pu_override_set = %0d", pu_override);
    $display("pd_override_set = %0d", pd_override);
    read("pu_word", 8'h14);
    read("pd_word", 8'h18);
    read("vref_word", 8'h1C);
    read("delay_word", 8'h20);
    write(8'h20, 32'h0000_C800);
    repeat (2) @(negedge clk);
    $display("delay_released = %0d", delay_code);
    write(8'h14, 32'h0000_0900);
    repeat (2) @(negedge clk);
    $display("pu_released = %0d", pu_code);
    $display("pu_override_released = %0d", pu_override);

    // CONTROL
    write(8'h00, 32'h0000_013C);
    repeat (2) @(negedge clk);
    $display("start = %0d", start);
    $display("prbs_order = %0d", prbs_order);
    $display("tx_mode_override = %0d", tx_mode_override);
    $display("tx_mode_value = %0d", tx_mode_value);
    $display("clears = %0d", clears);
    read("control", 8'h00);
    write(8'h2C, 32'd777);
    read("train_limit", 8'h2C);
    $finish;
  end

endmodule
