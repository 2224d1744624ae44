// Strobe receiver: the pad strobe to the CMOS strobe, at the phases of the transistor receiver.
`timescale 1ps/1fs

module dqs_receiver_model (
  input  logic dqs,  // sign of dqs_t - dqs_c
  output logic strobe
);

  import model_params::*;

  real period_ps, rise_ps, fall_ps;

  // A pad strobe that rises on a bit reference time gives strobe_out rising at strobe_rise_ps and
  // strobe_outb rising at strobe_riseb_ps behind the delay line at code 0. strobe_outb rises on the
  // falling edge, which the pad sends one UI later and the line delays by its fall column.
  initial begin
    strobe = 1'b0;
    wait (loaded);
    period_ps = 2.0 * ui_ps;
    rise_ps = wrap(strobe_rise_ps - rise_delay_ps(0), period_ps);
    fall_ps = wrap(strobe_riseb_ps - ui_ps - fall_delay_ps(0), period_ps);
  end

  function automatic real wrap(input real value, input real period);
    return value - period * $floor(value / period);
  endfunction

  always @(posedge dqs) strobe <= #(rise_ps) 1'b1;
  always @(negedge dqs) strobe <= #(fall_ps) 1'b0;

endmodule
