// One DQ's read gearbox from the demultiplexer word on wclk to the aligned clk100 word.
`timescale 1ps/1fs

module rx_gearbox (
  input  logic        wclk,
  input  logic        clk200,
  input  logic        clk100,
  input  logic        rst100_n,
  input  logic        fifo_arst_n,  // low holds both sides of the FIFO
  input  logic [7:0]  rx_word,      // bit 0 earliest
  input  logic [3:0]  slip,
  input  logic        word_delay,
  output logic [15:0] data          // bit 0 earliest
);

  // RESETS
  logic write_rst_n;
  logic read_rst_n;

  reset_sync write_reset (.clk(wclk),   .arst_n(fifo_arst_n), .rst_n(write_rst_n));
  reset_sync read_reset  (.clk(clk200), .arst_n(fifo_arst_n), .rst_n(read_rst_n));

  // FIFO WRITE
  logic [7:0] entries [4];
  logic [1:0] write_pointer;
  logic       writing;

  always_ff @(posedge wclk or negedge write_rst_n)
    if (!write_rst_n) begin
      for (int k = 0; k < 4; k++)
        entries[k] <= '0;
      write_pointer <= '0;
      writing       <= 1'b0;
    end else begin
      entries[write_pointer] <= rx_word;
      write_pointer          <= write_pointer + 2'd1;
      writing                <= 1'b1;
    end

  // FIFO READ
  // wclk and clk200 have the same frequency and an unknown phase. Reading starts when the
  // synchronised writing flag arrives, so an entry is read more than two and at most three wclk
  // periods after it was written (a little more if the synchroniser resolves late) and at least
  // nearly one period before it is written again. No pointer crosses, and the entries to byte_q
  // paths are constrained as a maximum delay of one clk200 period instead of timed.
  logic       reading;
  logic [1:0] read_pointer;
  logic [7:0] byte_q;
  logic [7:0] previous_q;

  bit_sync start_sync (.clk(clk200), .rst_n(read_rst_n), .d(writing), .q(reading));

  always_ff @(posedge clk200 or negedge read_rst_n)
    if (!read_rst_n) begin
      read_pointer <= '0;
      byte_q       <= '0;
      previous_q   <= '0;
    end else if (reading) begin
      byte_q       <= entries[read_pointer];
      read_pointer <= read_pointer + 2'd1;
      previous_q   <= byte_q;
    end

  // CLK100 WORD
  // Both bytes last changed on the clk200 edge in the middle of the clk100 cycle, so the clk200 to
  // clk100 crossing has half a clk100 period of setup, as in tx_gearbox.
  logic [47:0] history;             // three words, oldest in bits 15:0
  logic [4:0]  delay_bits;

  assign delay_bits = {word_delay, slip};

  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) begin
      history <= '0;
      data    <= '0;
    end else begin
      history <= {byte_q, previous_q, history[47:16]};
      data    <= history[6'd32 - {1'b0, delay_bits} +: 16];
    end

endmodule
