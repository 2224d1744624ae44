// One DQ's 16:8 write gearbox from the clk100 word to the clk200 serializer word.
`timescale 1ps/1fs

module tx_gearbox (
  input  logic        clk100,
  input  logic        rst100_n,
  input  logic        clk200,
  input  logic        rst200_n,
  input  logic [15:0] word,         // bit 0 first in time
  output logic [7:0]  ser_data
);

  // CLK100 SIDE
  logic [15:0] word_q;
  logic        toggle100;

  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) begin
      word_q    <= '0;
      toggle100 <= 1'b0;
    end else begin
      word_q    <= word;
      toggle100 <= ~toggle100;
    end

  // CLK200 PHASE
  // clk200 is clk100 doubled from the same source with rising edges aligned, so toggle100 and
  // word_q are timed as synchronous paths into clk200. They differ from toggle_seen only between a
  // clk100 edge and the next clk200 edge, and word_q is loaded on that middle edge, which gives the
  // crossing half a clk100 period (5 ns) of setup and keeps it clear of the shared edge.
  logic toggle_seen;
  logic load;

  assign load = toggle100 ^ toggle_seen;

  // SERIALIZER WORD
  logic [7:0] high_q;

  always_ff @(posedge clk200 or negedge rst200_n)
    if (!rst200_n) begin
      toggle_seen <= 1'b0;
      high_q      <= '0;
      ser_data    <= '0;
    end else begin
      toggle_seen <= toggle100;
      if (load) begin
        ser_data <= word_q[7:0];
        high_q   <= word_q[15:8];
      end else begin
        ser_data <= high_q;
      end
    end

endmodule
