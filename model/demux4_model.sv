// One 1:4 demultiplexer behind a slicer: four samples of a word, handed over together.
`timescale 1ps/1fs

module demux4_model (
  input  logic       d,
  input  logic       clk,    // the slicer's own clock
  input  logic       run,
  input  logic [1:0] slot,
  output logic [3:0] q
);

  logic [3:0] samples;

  initial begin
    samples = '0;
    q = '0;
  end

  // The slicer resolves by the falling edge, so a sample is taken on the next rising edge into the
  // slot that it was fired in, and the word goes out once its last slot is in.
  always @(posedge clk) if (run) begin
    samples[slot] = d;
    if (slot == 2'd3) q <= samples;
  end

endmodule
