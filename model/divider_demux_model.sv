// Strobe divider of one DQ with the demultiplexers of both slicers, handing a word out on wclk.
`timescale 1ps/1fs

module divider_demux_model #(
  parameter int MAX_EXTRA = 9
) (
  input  logic       strobe,
  input  logic       strobeb,
  input  logic       rst,
  input  logic [3:0] extra_periods,  // release later by this many strobe periods
  input  logic       qe,             // even slicer, fired on strobe
  input  logic       qo,             // odd slicer, fired on strobeb
  output logic       wclk,
  output logic [7:0] word            // qe0 qo0 qe1 qo1 qe2 qo2 qe3 qo3, bit 0 first
);

  logic [MAX_EXTRA+1:0] release_chain;
  logic even_rst, odd_rst, even_run, odd_run;
  logic [1:0] even_slot, odd_slot;
  logic [3:0] even_samples, odd_samples, even_word, odd_word;

  initial begin
    release_chain = '1;
    odd_rst = 1'b1;
    even_run = 1'b0;
    odd_run = 1'b0;
    even_slot = 2'd0;
    odd_slot = 2'd0;
    even_samples = '0;
    odd_samples = '0;
    even_word = '0;
    odd_word = '0;
    wclk = 1'b0;
  end

  // Two flops on the delayed strobe, plus the extra periods of a test case, release the even half.
  // The odd half follows one strobeb edge later, so qo of a slot is always the sample after qe.
  assign even_rst = release_chain[1 + extra_periods];

  // A slicer resolves by the falling edge of its clock, so each half takes the sample on its next
  // rising edge into the slot that it was fired in, and hands its four samples over after slot 3.

  // EVEN HALF AND WORD CLOCK
  always @(posedge strobe or posedge rst)
    if (rst) begin
      release_chain <= '1;
      even_run <= 1'b0;
      even_slot <= 2'd0;
      wclk <= 1'b0;
    end else begin
      if (even_run) begin
        even_samples[even_slot] = qe;
        if (even_slot == 2'd3) even_word <= even_samples;
      end
      release_chain <= {release_chain[MAX_EXTRA:0], 1'b0};
      even_run <= !even_rst;
      even_slot <= even_run ? even_slot + 2'd1 : 2'd0;
      wclk <= even_run && (even_slot == 2'd1 || even_slot == 2'd2);
    end

  // ODD HALF
  always @(posedge strobeb or posedge rst)
    if (rst) begin
      odd_rst <= 1'b1;
      odd_run <= 1'b0;
      odd_slot <= 2'd0;
    end else begin
      if (odd_run) begin
        odd_samples[odd_slot] = qo;
        if (odd_slot == 2'd3) odd_word <= odd_samples;
      end
      odd_rst <= even_rst;
      odd_run <= !odd_rst;
      odd_slot <= odd_run ? odd_slot + 2'd1 : 2'd0;
    end

  for (genvar s = 0; s < 4; s++) begin : pair
    assign word[2*s] = even_word[s];
    assign word[2*s+1] = odd_word[s];
  end

endmodule
