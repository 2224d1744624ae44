// Reset synchroniser with asynchronous assertion and release on the local clock.
`timescale 1ps/1fs

module reset_sync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) stages <= 2'b00;
    else         stages <= {stages[0], 1'b1};

  assign rst_n = stages[1];

endmodule
