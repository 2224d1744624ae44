// One pull-up or pull-down leg as its resistance at VDDQ/2 against code.
`timescale 1ps/1fs

module pod_leg_model #(
  parameter bit PULL_UP = 1
) (
  input  logic [5:0] code,
  output real        ohm
);

  import model_params::*;

  initial begin
    wait (loaded);
    forever begin
      ohm = leg_ohm(PULL_UP, code);
      @(code);
    end
  end

endmodule
