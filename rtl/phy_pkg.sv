// Constants shared by the byte's transmit and receive logic.
`timescale 1ps/1fs

package phy_pkg;

  // TX MODES
  // Code 0 (mission) and the unused code 3 send tx_data.
  localparam logic [1:0] TX_PRBS   = 2'd1;
  localparam logic [1:0] TX_MARKER = 2'd2;

  // PRBS ORDERS
  localparam logic [1:0] PRBS7  = 2'd0;
  localparam logic [1:0] PRBS15 = 2'd1;
  localparam logic [1:0] PRBS31 = 2'd2;

  // PRBS STEP
  // Next sixteen bits of x^7 + x^6 + 1, x^15 + x^14 + 1 or x^31 + x^28 + 1 after the last 31 bits
  // (bit 30 the newest). Bit n is bit n-length xor bit n-tap, and a block no longer than the tap
  // depends only on bits already made, so PRBS7 takes three blocks and PRBS15 two. Order code 3
  // is taken as PRBS31.
  function automatic logic [15:0] prbs_word(input logic [30:0] history, input logic [1:0] order);
    logic [5:0]  first7, second7;
    logic [3:0]  third7;
    logic [13:0] first15;
    logic [1:0]  second15;
    case (order)
      PRBS7: begin
        first7    = history[29:24] ^ history[30:25];
        second7   = {first7[4:0], history[30]} ^ first7;
        third7    = {second7[2:0], first7[5]} ^ second7[3:0];
        prbs_word = {third7, second7, first7};
      end
      PRBS15: begin
        first15   = history[29:16] ^ history[30:17];
        second15  = {first15[0], history[30]} ^ first15[1:0];
        prbs_word = {second15, first15};
      end
      default:
        prbs_word = history[15:0] ^ history[18:3];
    endcase
  endfunction

  // ALIGNMENT MARKER
  // Sent as MARKER0, MARKER1, MARKER2 over and over. MARKER1 is the complement of MARKER0, and
  // MARKER0 differs in at least 6 bits from every other 16-bit slice of the 48-bit cycle, so a few
  // bit errors can't make a wrong slip look right. Runs are at most 4 bits.
  localparam logic [15:0] MARKER0 = 16'hF537;
  localparam logic [15:0] MARKER1 = 16'h0AC8;
  localparam logic [15:0] MARKER2 = 16'h2BC3;

endpackage
