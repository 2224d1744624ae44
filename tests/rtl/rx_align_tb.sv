// Unit bench of eight rx_gearbox lanes and word_align on the repeated marker.
`timescale 1ps/1fs

module rx_align_tb;

  localparam int DQ          = 8;
  localparam int UI          = 625;
  localparam int DATA_WORD   = 400;   // first word index that carries data instead of the marker
  localparam int CHECK_WORDS = 24;

  logic             clk100 = 1'b0;
  logic             clk200 = 1'b1;  // rising edges on those of clk100
  logic [DQ-1:0]    wclk = '0;
  logic             rst_n = 1'b0;
  logic             fifo_arst_n = 1'b0;
  logic             start = 1'b0;
  logic [8*DQ-1:0]  rx_word = '0;
  logic [4*DQ-1:0]  slip;
  logic [DQ-1:0]    word_delay;
  logic [16*DQ-1:0] data;
  logic             busy, done, fail;

  int latency [DQ];                 // ps from a bit's send time to its arrival
  int phase [DQ];                   // ps of the first wclk rising edge
  int silent_dq;

  // DEVICES
  for (genvar i = 0; i < DQ; i++) begin : lane
    rx_gearbox dut (
      .wclk(wclk[i]), .clk200, .clk100, .rst100_n(rst_n), .fifo_arst_n,
      .rx_word(rx_word[8*i +: 8]), .slip(slip[4*i +: 4]), .word_delay(word_delay[i]),
      .data(data[16*i +: 16])
    );
  end

  word_align #(.DQ(DQ)) aligner (
    .clk(clk100), .rst_n, .start, .data, .slip, .word_delay, .busy, .done, .fail
  );

  // SENT STREAM
  // Bit n is sent at n * UI; word m carries the marker before DATA_WORD and a numbered word after.
  function automatic logic [15:0] sent_word(input int index);
    if (index < 0) return 16'h0000;
    if (index < DATA_WORD)
      case (index % 3)
        0:       return aligner.MARKER0;
        1:       return aligner.MARKER1;
        default: return aligner.MARKER2;
      endcase
    return 16'(index * 16'h9E37 + 16'h1234);
  endfunction

  function automatic logic sent_bit(input longint index);
    logic [15:0] value;
    if (index < 0) return 1'b0;
    value = sent_word(int'(index / 16));
    return value[index % 16];
  endfunction

  // CLOCKS
  always #5000 clk100 = ~clk100;
  always #2500 clk200 = ~clk200;

  for (genvar i = 0; i < DQ; i++) begin : word_clock
    initial begin
      wait (phase[i] > 0);
      #(phase[i]);
      forever begin
        wclk[i] = 1'b1;
        #2500 wclk[i] = 1'b0;
        #2500;
      end
    end

    // The word taken at a rising wclk holds the eight bits that arrived last. It is set up at the
    // falling edge before, as the demultiplexer does.
    always @(negedge wclk[i]) begin
      longint newest;
      newest = ($time + 2500 - latency[i]) / UI - 1;
      for (int k = 0; k < 8; k++)
        rx_word[8*i + k] = (i == silent_dq) ? 1'b0 : sent_bit(newest - 7 + k);
    end
  end

  // SEQUENCE
  initial begin
    int  word_index, errors, first, value;
    for (int i = 0; i < DQ; i++) begin
      if (!$value$plusargs($sformatf("latency%0d=%%d", i), value))
        $fatal(1, "rx_align_tb: +latency%0d is missing", i);
      latency[i] = value;
      if (!$value$plusargs($sformatf("phase%0d=%%d", i), value))
        $fatal(1, "rx_align_tb: +phase%0d is missing", i);
      phase[i] = value;
      if (phase[i] <= 0 || phase[i] > 5000)
        $fatal(1, "rx_align_tb: +phase%0d must lie in (0, 5000]", i);
    end
    if (!$value$plusargs("silent=%d", silent_dq))
      $fatal(1, "rx_align_tb: +silent is missing");

    #20000 rst_n = 1'b1;
    #30000 fifo_arst_n = 1'b1;
    repeat (40) @(posedge clk100);
    start <= 1'b1;
    @(posedge clk100);
    start <= 1'b0;
    repeat (2) @(posedge clk100);
    wait (!busy);
    $display("align_done = %0d", done);
    $display("align_fail = %0d", fail);
    for (int i = 0; i < DQ; i++) begin
      $display("slip%0d = %0d", i, slip[4*i +: 4]);
      $display("word_delay%0d = %0d", i, word_delay[i]);
    end

    // DATA AFTER ALIGNMENT
    // Every DQ must carry the same sent word in the same cycle, and the next one a cycle later.
    while ($time < longint'(DATA_WORD + 40) * 16 * UI)
      @(negedge clk100);
    first  = -1;
    errors = 0;
    for (int cycle = 0; cycle < CHECK_WORDS; cycle++) begin
      word_index = int'((data[15:0] - 16'h1234) * 16'h7787 & 16'hFFFF);
      if (cycle == 0) first = word_index;
      for (int i = 0; i < DQ; i++)
        if (data[16*i +: 16] !== sent_word(first + cycle))
          errors++;
      @(negedge clk100);
    end
    $display("data_errors = %0d", errors);
    $finish;
  end

endmodule
