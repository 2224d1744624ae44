// StrongARM latch that fires on the rising clock edge with a fixed input offset.
`timescale 1ps/1fs

module strongarm_model (
  input  logic clk,
  input  real  inp_mv,
  input  real  inn_mv,
  input  real  offset_mv,  // added to inp_mv - inn_mv
  output logic q
);

  initial q = 1'b0;

  // q follows at the falling edge, which stands for the resolution time. The inputs are read there
  // too, so a source that samples on the rising edge must hold its value until the next one.
  always @(negedge clk) q = inp_mv - inn_mv + offset_mv > 0.0;

endmodule
