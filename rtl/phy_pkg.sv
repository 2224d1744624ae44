// Constants shared by the byte's transmit and receive logic.
`timescale 1ps/1fs

package phy_pkg;

  // TX MODES
  localparam logic [1:0] TX_MISSION = 2'd0;
  localparam logic [1:0] TX_PRBS    = 2'd1;
  localparam logic [1:0] TX_MARKER  = 2'd2;

  // PRBS ORDERS
  localparam logic [1:0] PRBS7  = 2'd0;
  localparam logic [1:0] PRBS15 = 2'd1;
  localparam logic [1:0] PRBS31 = 2'd2;

  // Polynomial x^length + x^tap + 1. Order code 3 is taken as PRBS31.
  function automatic int prbs_length(input logic [1:0] order);
    case (order)
      PRBS7:   prbs_length = 7;
      PRBS15:  prbs_length = 15;
      default: prbs_length = 31;
    endcase
  endfunction

  function automatic int prbs_tap(input logic [1:0] order);
    case (order)
      PRBS7:   prbs_tap = 6;
      PRBS15:  prbs_tap = 14;
      default: prbs_tap = 28;
    endcase
  endfunction

  // Alignment marker, sent as MARKER0, MARKER1, MARKER2 over and over. MARKER1 is the complement of
  // MARKER0, and MARKER0 differs in at least 6 bits from every other 16-bit slice of the 48-bit cycle,
  // so a single bit error can't make a wrong slip look right. Runs are at most 4 bits.
  localparam logic [15:0] MARKER0 = 16'hF537;
  localparam logic [15:0] MARKER1 = 16'h0AC8;
  localparam logic [15:0] MARKER2 = 16'h2BC3;

endpackage
