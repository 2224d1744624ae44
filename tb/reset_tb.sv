// Reset test of byte_phy with every input driven.
`timescale 1ps/1fs

module reset_tb;

  localparam int DQ = 8;

  logic            clk100 = 1'b0;
  logic            clk200 = 1'b0;
  logic [DQ-1:0]   wclk = '0;
  logic            rst_n = 1'b1;
  logic [7:0]      reg_addr = '0;
  logic            reg_write = 1'b0;
  logic [31:0]     reg_wdata = '0;
  logic [16*DQ-1:0] tx_data = '0;
  logic [8*DQ-1:0] rx_word = '0;
  logic            zq_cmp = 1'b0;

  logic [31:0]     reg_rdata;
  logic [16*DQ-1:0] rx_data;
  logic            rx_valid, done, fail, div_rst;
  logic [8*DQ-1:0] ser_data;
  logic [5:0]      pu_code, pd_code, vref_code, map_vref;
  logic [7:0]      delay_code, map_delay;
  logic [2:0]      boost;
  logic            zq_sel, zq_swap, zq_clk, map_valid, map_pass;

  byte_phy #(.DQ(DQ)) dut (.*);

  // CLOCKS
  always #5000 clk100 = ~clk100;
  always #2500 clk200 = ~clk200;

  // Each DQ's word clock gets its own phase, as the dividers leave reset apart.
  for (genvar i = 0; i < DQ; i++) begin : word_clock
    initial begin
      #(700 + 611 * i);
      forever #2500 wclk[i] = ~wclk[i];
    end
  end

  // OUTPUTS
  logic [511:0] outputs;
  logic [511:0] unknown = '0;
  int           width;

  assign outputs = {reg_rdata, rx_data, rx_valid, done, fail, ser_data, div_rst, pu_code, pd_code,
                    vref_code, delay_code, boost, zq_sel, zq_swap, zq_clk, map_valid, map_vref,
                    map_delay, map_pass};

  task automatic sample();
    for (int k = 0; k < width; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz)
        unknown[k] = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    width = $bits({reg_rdata, rx_data, rx_valid, done, fail, ser_data, div_rst, pu_code, pd_code,
                   vref_code, delay_code, boost, zq_sel, zq_swap, zq_clk, map_valid, map_vref,
                   map_delay, map_pass});

    #1000 rst_n = 1'b0;
    repeat (4) @(negedge clk100);
    repeat (16) begin
      @(negedge clk100);
      sample();
    end

    rst_n = 1'b1;
    repeat (400) begin
      @(negedge clk200);
      sample();
    end

    $display("reset_unknown_bits = %0d", $countones(unknown));
    $finish;
  end

endmodule
