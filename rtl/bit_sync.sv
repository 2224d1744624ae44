// Two-flop synchroniser for a level that crosses into the clk domain.
`timescale 1ps/1fs

module bit_sync #(
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) stages <= {2{RESET_VALUE}};
    else        stages <= {stages[0], d};

  assign q = stages[1];

endmodule
