// PRBS7, PRBS15 and PRBS31 generator, sixteen bits a clock.
`timescale 1ps/1fs

module prbs_gen import phy_pkg::*; #(
  parameter logic [30:0] SEED = 31'h1   // low bits of the order must not all be zero
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  order,
  output logic [15:0] data             // bit 0 first in time
);

  logic [30:0] state;                  // bit 0 newest
  logic [1:0]  order_q;
  logic        loaded;

  // SIXTEEN STEPS
  // Each order is unrolled with constant taps and the result selected, which keeps the variable
  // order out of the shift network.
  function automatic logic [46:0] advance(input logic [30:0] from, input int length, input int tap);
    logic [30:0] shift;
    logic [15:0] bits;
    shift = from;
    for (int k = 0; k < 16; k++) begin
      bits[k] = shift[length - 1] ^ shift[tap - 1];
      shift   = {shift[29:0], bits[k]};
    end
    return {shift, bits};
  endfunction

  // NEXT WORD
  logic [46:0] next7, next15, next31, next_word;

  assign next7  = advance(state, prbs_length(PRBS7),  prbs_tap(PRBS7));
  assign next15 = advance(state, prbs_length(PRBS15), prbs_tap(PRBS15));
  assign next31 = advance(state, prbs_length(PRBS31), prbs_tap(PRBS31));

  always_comb
    case (order)
      PRBS7:   next_word = next7;
      PRBS15:  next_word = next15;
      default: next_word = next31;
    endcase

  // FIRST WORD FROM THE SEED
  // Reset and a change of order restart from the seed without a gap, so the first word is always
  // the first of the sequence.
  localparam logic [46:0] FIRST7  = advance({24'd0, SEED[6:0]},  prbs_length(PRBS7),  prbs_tap(PRBS7));
  localparam logic [46:0] FIRST15 = advance({16'd0, SEED[14:0]}, prbs_length(PRBS15), prbs_tap(PRBS15));
  localparam logic [46:0] FIRST31 = advance(SEED,                prbs_length(PRBS31), prbs_tap(PRBS31));

  logic [46:0] first_word;

  always_comb
    case (order)
      PRBS7:   first_word = FIRST7;
      PRBS15:  first_word = FIRST15;
      default: first_word = FIRST31;
    endcase

  // REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= '0;
      order_q <= PRBS7;
      loaded  <= 1'b0;
      data    <= '0;
    end else begin
      order_q <= order;
      loaded  <= 1'b1;
      if (!loaded || order != order_q) begin
        state <= first_word[46:16];
        data  <= first_word[15:0];
      end else begin
        state <= next_word[46:16];
        data  <= next_word[15:0];
      end
    end

endmodule
