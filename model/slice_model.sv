// Analog front end of the byte: ZQ replica, vref ladder, strobe path and eight DQ read channels.
`timescale 1ps/1fs

module slice_model #(
  parameter int DQ_COUNT = 8
) (
  input  logic                  clk200,
  input  logic [8*DQ_COUNT-1:0] ser_data,
  input  logic                  div_rst,
  input  logic [5:0]            pu_code,
  input  logic [5:0]            pd_code,
  input  logic [5:0]            vref_code,
  input  logic [7:0]            delay_code,
  input  logic                  zq_sel,
  input  logic                  zq_swap,
  input  logic                  zq_clk,
  input  logic                  dqs,                // sign of dqs_t - dqs_c at the pads
  input  real                   rzq_ohm,
  input  real                   zq_extra_offset_mv,
  input  logic [4*DQ_COUNT-1:0] divider_phases,     // extra strobe periods before each divider release
  output logic                  zq_cmp,
  output logic [DQ_COUNT-1:0]   wclk,
  output logic [8*DQ_COUNT-1:0] rx_word
);

  import model_params::*;

  real vref, vhalf, slicer_offset;
  logic strobe, strobe_out, strobe_outb;

  initial begin
    wait (loaded);
    slicer_offset = -slicer_offset_mv;
  end

  // REFERENCES AND ZQ
  vref_ladder_model ladder (.code(vref_code), .vref(vref), .vhalf(vhalf));

  zq_replica_model zq (
    .pu_code(pu_code), .pd_code(pd_code), .sel(zq_sel), .swap(zq_swap), .clk(zq_clk),
    .rzq_ohm(rzq_ohm), .extra_offset_mv(zq_extra_offset_mv), .vhalf(vhalf), .cmp(zq_cmp)
  );

  // STROBE PATH
  dqs_receiver_model receiver (.dqs(dqs), .strobe(strobe));
  dqs_delay_line_model delay_line (.in(strobe), .code(delay_code), .out(strobe_out), .outb(strobe_outb));

  // DQ READ CHANNELS
  for (genvar i = 0; i < DQ_COUNT; i++) begin : lane
    logic [7:0] word_a, word_b;
    real y_even_mv, y_odd_mv, y_probe_mv;
    logic qe, qo;

    // A DQ at the edge of the byte has one neighbour.
    if (i > 0) begin : lower
      assign word_a = ser_data[8*i-8 +: 8];
    end else begin : lower_edge
      assign word_a = 8'd0;
    end

    if (i < DQ_COUNT - 1) begin : upper
      assign word_b = ser_data[8*i+8 +: 8];
    end else begin : upper_edge
      assign word_b = 8'd0;
    end

    dq_channel_model channel (
      .clk200(clk200), .word(ser_data[8*i +: 8]), .word_a(word_a), .word_b(word_b), .vref(vref), .active(!div_rst),
      .sample_even(strobe_out), .sample_odd(strobe_outb), .probe(1'b0),
      .y_even_mv(y_even_mv), .y_odd_mv(y_odd_mv), .y_probe_mv(y_probe_mv)
    );

    strongarm_model slicer_even (.clk(strobe_out), .inp_mv(y_even_mv), .inn_mv(0.0), .offset_mv(slicer_offset), .q(qe));
    strongarm_model slicer_odd (.clk(strobe_outb), .inp_mv(y_odd_mv), .inn_mv(0.0), .offset_mv(slicer_offset), .q(qo));

    divider_demux_model divider (
      .strobe(strobe_out), .strobeb(strobe_outb), .rst(div_rst), .extra_periods(divider_phases[4*i +: 4]),
      .qe(qe), .qo(qo), .wclk(wclk[i]), .word(rx_word[8*i +: 8])
    );
  end

endmodule
