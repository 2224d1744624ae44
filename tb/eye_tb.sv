// Eye of one DQ read channel with both neighbours, on a given bit pattern and codes.
`timescale 1ps/1fs

module eye_tb;

  import model_params::*;

  localparam real FIRST_REF_PS = 20000.0;
  localparam real WORD_PS = 5000.0;
  localparam real STROBE_PS = 1250.0;
  localparam real PROBE_PS = 5.0;
  localparam int MAX_BITS = 4096;

  string params_dir, bits_file;
  int vref_code, delay_code, bit_count;
  logic stream_dq [0:MAX_BITS-1];
  logic stream_a [0:MAX_BITS-1];
  logic stream_b [0:MAX_BITS-1];

  logic clk200 = 1'b1;
  logic dqs = 1'b1;
  logic probe = 1'b0;
  logic [7:0] word_dq = '0, word_a = '0, word_b = '0;
  logic [5:0] vref_code_bus;
  logic [7:0] delay_code_bus;
  logic strobe, strobe_out, strobe_outb;
  real vref, vhalf, y_even_mv, y_odd_mv, eye_mv;
  real direct_even_mv, table_error_mv;

  // PLUSARGS AND BITS
  initial begin
    if (!$value$plusargs("params=%s", params_dir)) $fatal(1, "eye_tb: +params=DIR is missing");
    if (!$value$plusargs("vref_code=%d", vref_code)) $fatal(1, "eye_tb: +vref_code=N is missing");
    if (!$value$plusargs("delay_code=%d", delay_code)) $fatal(1, "eye_tb: +delay_code=N is missing");
    if (!$value$plusargs("bits_file=%s", bits_file)) $fatal(1, "eye_tb: +bits_file=PATH is missing");
    if (vref_code < 0 || vref_code > 63 || delay_code < 0 || delay_code > 255)
      $fatal(1, "eye_tb: vref_code %0d or delay_code %0d out of range", vref_code, delay_code);
    read_bits(bits_file);
    load(params_dir);
  end

  task automatic read_bits(input string path);
    string line, rest;
    int fd, fields, dq_bit, a_bit, b_bit;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "eye_tb: cannot open %s", path);
    bit_count = 0;
    while ($fgets(line, fd) != 0) begin
      fields = $sscanf(line, "%d %d %d %s", dq_bit, a_bit, b_bit, rest);
      if (fields != 3 || dq_bit > 1 || a_bit > 1 || b_bit > 1 || dq_bit < 0 || a_bit < 0 || b_bit < 0)
        $fatal(1, "eye_tb: %s row %0d does not parse: %s", path, bit_count + 1, line);
      if (bit_count == MAX_BITS) $fatal(1, "eye_tb: %s has more than %0d bits", path, MAX_BITS);
      stream_dq[bit_count] = dq_bit;
      stream_a[bit_count] = a_bit;
      stream_b[bit_count] = b_bit;
      bit_count++;
    end
    $fclose(fd);
    if (bit_count == 0) $fatal(1, "eye_tb: %s holds no bits", path);
  endtask

  function automatic logic stream_bit(input int which, input int index);
    if (index >= bit_count) return 1'b0;
    case (which)
      DQ: return stream_dq[index];
      NBR_A: return stream_a[index];
      default: return stream_b[index];
    endcase
  endfunction

  // CLOCKS AND WORDS
  // clk200 and the pad strobe rise on bit reference times, and the word for a clk200 edge is set just
  // after the edge before it, as the serializer's word register does.
  always #(WORD_PS / 2.0) clk200 = !clk200;
  always #(STROBE_PS / 2.0) dqs = !dqs;

  initial begin
    int word_index;
    #(FIRST_REF_PS - WORD_PS);
    word_index = 0;
    forever begin
      @(posedge clk200);
      for (int position = 0; position < 8; position++) begin
        word_dq[position] <= stream_bit(DQ, 8 * word_index + position);
        word_a[position] <= stream_bit(NBR_A, 8 * word_index + position);
        word_b[position] <= stream_bit(NBR_B, 8 * word_index + position);
      end
      word_index++;
    end
  end

  assign vref_code_bus = vref_code;
  assign delay_code_bus = delay_code;

  vref_ladder_model ladder (.code(vref_code_bus), .vref(vref), .vhalf(vhalf));
  dqs_receiver_model receiver (.dqs(dqs), .strobe(strobe));
  dqs_delay_line_model delay_line (.in(strobe), .code(delay_code_bus), .out(strobe_out), .outb(strobe_outb));

  dq_channel_model channel (
    .clk200(clk200), .word(word_dq), .word_a(word_a), .word_b(word_b), .vref(vref), .active(1'b1),
    .sample_even(strobe_out), .sample_odd(strobe_outb), .probe(1'b0),
    .y_even_mv(y_even_mv), .y_odd_mv(y_odd_mv), .y_probe_mv()
  );

  // The eye comes from a channel whose even slicer fires on the probe.
  dq_channel_model eye (
    .clk200(clk200), .word(word_dq), .word_a(word_a), .word_b(word_b), .vref(vref), .active(1'b1),
    .sample_even(probe), .sample_odd(1'b0), .probe(1'b0),
    .y_even_mv(eye_mv), .y_odd_mv(), .y_probe_mv()
  );

  // TABLES AGAINST THE DIRECT SUM
  // Another channel sums the taps directly at every even slicer instant.
  dq_channel_model direct (
    .clk200(clk200), .word(word_dq), .word_a(word_a), .word_b(word_b), .vref(vref), .active(1'b1),
    .sample_even(1'b0), .sample_odd(1'b0), .probe(strobe_out),
    .y_even_mv(), .y_odd_mv(), .y_probe_mv(direct_even_mv)
  );

  initial table_error_mv = 0.0;

  always @(posedge strobe_out) begin
    #1;
    if (y_even_mv - direct_even_mv > table_error_mv) table_error_mv = y_even_mv - direct_even_mv;
    if (direct_even_mv - y_even_mv > table_error_mv) table_error_mv = direct_even_mv - y_even_mv;
  end

  // EYE AND SLICER INSTANTS
  function automatic real phase_ps(input realtime edge_ps);
    real offset_ps;
    offset_ps = edge_ps - FIRST_REF_PS;
    return offset_ps - STROBE_PS * $floor(offset_ps / STROBE_PS);
  endfunction

  initial begin
    int fd;
    realtime even_edge_ps, odd_edge_ps;
    wait (loaded);
    #(FIRST_REF_PS - $realtime);
    fd = $fopen("eye.txt", "w");
    if (fd == 0) $fatal(1, "eye_tb: cannot write eye.txt");
    for (int point = 0; point < bit_count * $rtoi(ui_ps / PROBE_PS); point++) begin
      #(FIRST_REF_PS + point * PROBE_PS - $realtime);
      probe = 1'b1;
      #(PROBE_PS / 2.0);
      $fdisplay(fd, "%.1f %.4f", point * PROBE_PS, eye_mv);
      probe = 1'b0;
    end
    $fclose(fd);

    @(posedge strobe_out) even_edge_ps = $realtime;
    @(posedge strobe_outb) odd_edge_ps = $realtime;
    $display("sample_even_ps = %.3f", phase_ps(even_edge_ps));
    $display("sample_odd_ps = %.3f", phase_ps(odd_edge_ps));
    $display("table_error_mv = %.6f", table_error_mv);
    $finish;
  end

endmodule
