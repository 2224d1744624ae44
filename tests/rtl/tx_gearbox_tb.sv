// Unit bench of tx_gearbox.
`timescale 1ps/1fs

module tx_gearbox_tb;

  logic        clk100 = 1'b0;
  logic        clk200 = 1'b1;   // rising edges on those of clk100
  logic        rst_n = 1'b0;
  logic [15:0] word = '0;
  logic [7:0]  ser_data;
  int          count = 0;

  tx_gearbox dut (
    .clk100, .rst100_n(rst_n), .clk200, .rst200_n(rst_n), .word, .ser_data
  );

  always #5000 clk100 = ~clk100;
  always #2500 clk200 = ~clk200;

  // WORDS
  // Each word is applied just after a clk100 edge and logged with the time of that edge in ps.
  always @(posedge clk100)
    if (rst_n) begin
      word  <= #100 16'(count * 16'h9E37 + 16'h1234);
      count <= count + 1;
      $display("word = %0d %04h", $time / 1000, 16'(count * 16'h9E37 + 16'h1234));
    end

  // SERIALIZER CAPTURES
  // A value read at a clk200 edge is the one that the serializer takes on it.
  always @(posedge clk200)
    if (rst_n)
      $display("ser = %0d %02h", $time / 1000, ser_data);

  initial begin
    #20000 rst_n = 1'b1;
    #400000 $finish;
  end

endmodule
