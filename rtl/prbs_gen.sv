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

  // NEXT WORD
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

  // SEED MASKED TO THE ORDER
  logic [30:0] seed_state;

  always_comb
    case (order)
      PRBS7:   seed_state = {24'd0, SEED[6:0]};
      PRBS15:  seed_state = {16'd0, SEED[14:0]};
      default: seed_state = SEED;
    endcase

  // REGISTER
  // A change of order reloads the seed, so the first word after it starts the new sequence.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= {24'd0, SEED[6:0]};
      order_q <= PRBS7;
      data    <= '0;
    end else if (order != order_q) begin
      state   <= seed_state;
      order_q <= order;
      data    <= '0;
    end else begin
      state <= next_word[46:16];
      data  <= next_word[15:0];
    end

endmodule
