// PRBS7, PRBS15 and PRBS31 generator, sixteen bits a clock.
`timescale 1ps/1fs

module prbs_gen #(
  parameter logic [30:0] SEED = 31'h1   // low bits of the order must not all be zero
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  order,
  output logic [15:0] data             // bit 0 first in time
);

  localparam logic [1:0] PRBS7  = 2'd0;
  localparam logic [1:0] PRBS15 = 2'd1;
  localparam logic [1:0] PRBS31 = 2'd2;   // and code 3

  // PRBS STEP
  // Next sixteen bits of x^7 + x^6 + 1, x^15 + x^14 + 1 or x^31 + x^28 + 1 after the last 31 bits
  // (bit 30 the newest). Bit n is bit n-length xor bit n-tap, and a block no longer than the tap
  // depends only on bits already made, so PRBS7 takes three blocks and PRBS15 two.
  function automatic logic [15:0] prbs_word(input logic [30:0] bits, input logic [1:0] code);
    logic [5:0]  first7, second7;
    logic [3:0]  third7;
    logic [13:0] first15;
    logic [1:0]  second15;
    case (code)
      PRBS7: begin
        first7    = bits[29:24] ^ bits[30:25];
        second7   = {first7[4:0], bits[30]} ^ first7;
        third7    = {second7[2:0], first7[5]} ^ second7[3:0];
        prbs_word = {third7, second7, first7};
      end
      PRBS15: begin
        first15   = bits[29:16] ^ bits[30:17];
        second15  = {first15[0], bits[30]} ^ first15[1:0];
        prbs_word = {second15, first15};
      end
      default:
        prbs_word = bits[15:0] ^ bits[18:3];
    endcase
  endfunction

  // SEED
  // The register holds the last 31 bits sent, bit 30 the newest, and the seed enters it with its
  // bit 0 newest. Word after word this gives the same sequence as a Fibonacci register that
  // starts at the seed.
  function automatic logic [30:0] seed_history(input int length);
    seed_history = '0;
    for (int m = 0; m < length; m++)
      seed_history[30 - m] = SEED[m];
  endfunction

  localparam logic [30:0] HISTORY7  = seed_history(7);
  localparam logic [30:0] HISTORY15 = seed_history(15);
  localparam logic [30:0] HISTORY31 = seed_history(31);

  localparam logic [15:0] FIRST7  = prbs_word(HISTORY7, PRBS7);
  localparam logic [15:0] FIRST15 = prbs_word(HISTORY15, PRBS15);
  localparam logic [15:0] FIRST31 = prbs_word(HISTORY31, PRBS31);

  // REGISTER
  // Reset and a change of order restart from the seed without a gap, so the first word is always
  // the first of the sequence.
  logic [30:0] history;
  logic [1:0]  order_q;
  logic        loaded;
  logic [15:0] next_data;

  assign next_data = prbs_word(history, order);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      order_q <= PRBS7;
      loaded  <= 1'b0;
      data    <= '0;
    end else begin
      order_q <= order;
      loaded  <= 1'b1;
      if (!loaded || order != order_q)
        case (order)
          PRBS7: begin
            history <= {FIRST7, HISTORY7[30:16]};
            data    <= FIRST7;
          end
          PRBS15: begin
            history <= {FIRST15, HISTORY15[30:16]};
            data    <= FIRST15;
          end
          default: begin
            history <= {FIRST31, HISTORY31[30:16]};
            data    <= FIRST31;
          end
        endcase
      else begin
        history <= {next_data, history[30:16]};
        data    <= next_data;
      end
    end

endmodule
