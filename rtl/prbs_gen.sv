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

  localparam logic [15:0] FIRST7  = phy_pkg::prbs_word(HISTORY7, phy_pkg::PRBS7);
  localparam logic [15:0] FIRST15 = phy_pkg::prbs_word(HISTORY15, phy_pkg::PRBS15);
  localparam logic [15:0] FIRST31 = phy_pkg::prbs_word(HISTORY31, phy_pkg::PRBS31);

  // REGISTER
  // Reset and a change of order restart from the seed without a gap, so the first word is always
  // the first of the sequence.
  logic [30:0] history;
  logic [1:0]  order_q;
  logic        loaded;
  logic [15:0] next_data;

  assign next_data = phy_pkg::prbs_word(history, order);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      order_q <= phy_pkg::PRBS7;
      loaded  <= 1'b0;
      data    <= '0;
    end else begin
      order_q <= order;
      loaded  <= 1'b1;
      if (!loaded || order != order_q)
        case (order)
          phy_pkg::PRBS7: begin
            history <= {FIRST7, HISTORY7[30:16]};
            data    <= FIRST7;
          end
          phy_pkg::PRBS15: begin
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
