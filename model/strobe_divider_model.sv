// Strobe divider of one DQ: word slots of the even and odd halves and the word clock.
`timescale 1ps/1fs

module strobe_divider_model #(
  parameter int MAX_EXTRA = 9
) (
  input  logic       strobe,
  input  logic       strobeb,
  input  logic       rst,
  input  logic [3:0] extra_periods,  // release later by this many strobe periods
  output logic       even_run,
  output logic [1:0] even_slot,
  output logic       odd_run,
  output logic [1:0] odd_slot,
  output logic       wclk
);

  logic [MAX_EXTRA+1:0] release_chain;
  logic even_rst, odd_rst;

  initial begin
    release_chain = '1;
    odd_rst = 1'b1;
    even_run = 1'b0;
    odd_run = 1'b0;
    even_slot = 2'd0;
    odd_slot = 2'd0;
    wclk = 1'b0;
  end

  // RESET RELEASE AND WORD SLOTS
  // Two flops on the delayed strobe, plus the extra periods of a test case, release the even half.
  // The odd half follows one strobeb edge later, so qo of a slot is always the sample after qe.
  assign even_rst = release_chain[1 + extra_periods];

  always @(posedge strobe or posedge rst)
    if (rst) begin
      release_chain <= '1;
      even_run <= 1'b0;
      even_slot <= 2'd0;
      wclk <= 1'b0;
    end else begin
      release_chain <= {release_chain[MAX_EXTRA:0], 1'b0};
      even_run <= !even_rst;
      even_slot <= even_run ? even_slot + 2'd1 : 2'd0;
      wclk <= even_run && (even_slot == 2'd1 || even_slot == 2'd2);
    end

  always @(posedge strobeb or posedge rst)
    if (rst) begin
      odd_rst <= 1'b1;
      odd_run <= 1'b0;
      odd_slot <= 2'd0;
    end else begin
      odd_rst <= even_rst;
      odd_run <= !odd_rst;
      odd_slot <= odd_run ? odd_slot + 2'd1 : 2'd0;
    end

endmodule
