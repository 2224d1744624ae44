// Strobe delay line: every edge leaves after its own direction's delay at the code it entered with.
`timescale 1ps/1fs

module dqs_delay_line_model (
  input  logic       in,
  input  logic [7:0] code,
  output logic       out,
  output logic       outb
);

  import model_params::*;

  real exit_ps, last_exit_ps;

  initial begin
    out = 1'b0;
    outb = 1'b1;
    last_exit_ps = -1.0e12;
  end

  // A rising input edge takes the rise column (out rising, outb falling) and a falling one the fall
  // column. An edge that would leave at or before the one ahead of it is lost, which is what the
  // stages do when the code falls with edges in flight. At a steady code that needs a high or low
  // time shorter than the difference of the two columns. Both outputs move in one event.
  always @(in) begin
    exit_ps = $realtime + (in ? rise_delay_ps(code) : fall_delay_ps(code));
    if (exit_ps > last_exit_ps) begin
      last_exit_ps = exit_ps;
      {out, outb} <= #(exit_ps - $realtime) {in, !in};
    end
  end

endmodule
