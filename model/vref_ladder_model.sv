// Reference ladder: tap voltage against code and the fixed VDDQ/2 tap.
`timescale 1ps/1fs

module vref_ladder_model (
  input  logic [5:0] code,
  output real        vref,
  output real        vhalf
);

  import model_params::*;

  initial begin
    wait (loaded);
    vhalf = vhalf_v;
    forever begin
      vref = vref_v(code);
      @(code);
    end
  end

endmodule
