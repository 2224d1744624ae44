// Words through the byte's front end model, sent and received, for the word pairing checks.
`timescale 1ps/1fs

module front_end_tb;

  import model_params::*;

  localparam int DQ = 8;
  localparam real CLK200_PS = 5000.0;
  localparam real STROBE_PS = 1250.0;
  localparam int WORDS = 96;

  string params_dir, phases_text;
  int vref_code_value, delay_code_value;
  logic clk200 = 1'b1, dqs = 1'b0, div_rst = 1'b1;
  logic [8*DQ-1:0] ser_data = '0, rx_word;
  logic [DQ-1:0] wclk;
  logic [4*DQ-1:0] divider_phases;
  logic [5:0] vref_code;
  logic [7:0] delay_code;
  logic zq_cmp;
  logic [30:0] state [0:DQ-1];
  int sent_file, received_file;

  initial begin
    if (!$value$plusargs("params=%s", params_dir)) $fatal(1, "front_end_tb: +params=DIR is missing");
    if (!$value$plusargs("vref_code=%d", vref_code_value)) $fatal(1, "front_end_tb: +vref_code= is missing");
    if (!$value$plusargs("delay_code=%d", delay_code_value)) $fatal(1, "front_end_tb: +delay_code= is missing");
    if (!$value$plusargs("divider_phases=%s", phases_text)) $fatal(1, "front_end_tb: +divider_phases= is missing");
    if (phases_text.len() != DQ) $fatal(1, "front_end_tb: +divider_phases=%s needs %0d digits", phases_text, DQ);
    for (int i = 0; i < DQ; i++) divider_phases[4*i +: 4] = phases_text[i] - "0";
    vref_code = vref_code_value;
    delay_code = delay_code_value;
    load(params_dir);
  end

  always #(CLK200_PS / 2.0) clk200 = !clk200;
  always #(STROBE_PS / 2.0) dqs = !dqs;

  slice_model #(.DQ_COUNT(DQ)) front_end (
    .clk200, .ser_data, .div_rst, .pu_code(6'd32), .pd_code(6'd32), .vref_code, .delay_code,
    .zq_sel(1'b0), .zq_swap(1'b0), .zq_clk(1'b0), .dqs, .rzq_ohm(240.0), .zq_extra_offset_mv(0.0),
    .divider_phases, .zq_cmp, .wclk, .rx_word
  );

  // SENT WORDS
  // PRBS31 on every DQ from its own seed, one row of eight bytes (DQ 0 first) a clk200 edge.
  initial begin
    for (int i = 0; i < DQ; i++) state[i] = 31'h1 + 31'h0137_0101 * i;
    sent_file = $fopen("sent.txt", "w");
    received_file = $fopen("received.txt", "w");
    if (sent_file == 0 || received_file == 0) $fatal(1, "front_end_tb: cannot write sent.txt or received.txt");
  end

  always @(posedge clk200) begin
    logic [8*DQ-1:0] next_word;
    logic next_bit;
    for (int i = 0; i < DQ; i++)
      for (int position = 0; position < 8; position++) begin
        next_bit = state[i][30] ^ state[i][27];
        state[i] = {state[i][29:0], next_bit};
        next_word[8*i + position] = next_bit;
      end
    ser_data <= next_word;
    $fdisplay(sent_file, "%h", next_word);
  end

  // RECEIVED WORDS
  // Every DQ's word clock runs at its own phase, so each DQ writes its own rows.
  for (genvar i = 0; i < DQ; i++) begin : receive
    always @(posedge wclk[i]) $fdisplay(received_file, "%0d %h", i, rx_word[8*i +: 8]);
  end

  initial begin
    wait (loaded);
    #(20.0 * CLK200_PS + 100.0) div_rst = 1'b0;
    #(WORDS * CLK200_PS);
    $fclose(sent_file);
    $fclose(received_file);
    $display("words = %0d", WORDS);
    $finish;
  end

endmodule
