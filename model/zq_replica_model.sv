// ZQ replica: replica legs against the off-chip resistor, sensed by the comparator against VDDQ/2.
`timescale 1ps/1fs

module zq_replica_model (
  input  logic [5:0] pu_code,
  input  logic [5:0] pd_code,
  input  logic       sel,
  input  logic       swap,
  input  logic       clk,
  input  real        rzq_ohm,
  input  real        extra_offset_mv,
  input  real        vhalf,
  output logic       cmp
);

  import model_params::*;

  real pu_ohm, pd_ohm;
  real zq_pin, pulldown_node, sensed, inp_mv, inn_mv, offset_mv;

  pod_leg_model #(.PULL_UP(1)) replica_pu (.code(pu_code), .ohm(pu_ohm));
  pod_leg_model #(.PULL_UP(0)) replica_pd (.code(pd_code), .ohm(pd_ohm));

  // SETTLED DIVIDERS
  always @* begin
    zq_pin = vddq * rzq_ohm / (rzq_ohm + pu_ohm);
    pulldown_node = vddq * pd_ohm / (pu_ohm + pd_ohm);
    sensed = sel ? pulldown_node : zq_pin;
    inp_mv = 1000.0 * (swap ? vhalf : sensed);
    inn_mv = 1000.0 * (swap ? sensed : vhalf);
    offset_mv = zq_offset_mv + extra_offset_mv;
  end

  strongarm_model comparator (.clk(clk), .inp_mv(inp_mv), .inn_mv(inn_mv), .offset_mv(offset_mv), .q(cmp));

endmodule
