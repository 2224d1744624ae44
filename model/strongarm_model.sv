// StrongARM latch that decides on the rising clock edge with a fixed input offset.
`timescale 1ps/1fs

module strongarm_model #(
  parameter real RESOLVE_PS = 200.0
) (
  input  logic clk,
  input  real  inp,        // volts
  input  real  inn,        // volts
  input  real  offset_mv,  // added to inp - inn
  output logic q
);

  initial q = 1'b0;

  // The inputs are read one resolution time after the edge, which avoids a race with a source that
  // samples on the same edge and holds its value until the next one.
  always @(posedge clk) begin
    #(RESOLVE_PS);
    q = inp - inn + 1.0e-3 * offset_mv > 0.0;
  end

endmodule
