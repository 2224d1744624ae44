// Read channel of one DQ: driver, channel and equaliser as sums of step responses, with both neighbours.
`timescale 1ps/1fs

module dq_channel_model (
  input  logic       clk200,
  input  logic [7:0] word,         // own stream, bit 0 first in time
  input  logic [7:0] word_a,       // neighbour i-1
  input  logic [7:0] word_b,       // neighbour i+1
  input  real        vref,
  input  logic       active,       // low while the slicers' outputs go unused
  input  logic       sample_even,
  input  logic       sample_odd,
  input  logic       probe,
  output real        y_even_mv,
  output real        y_odd_mv,
  output real        y_probe_mv
);

  import model_params::*;

  localparam int HISTORY = 64;
  localparam int EVEN = 0;
  localparam int ODD = 1;
  localparam real SAME_PS = 1.0e-3;  // on the 1 fs grid

  logic [HISTORY-1:0] history_dq, history_a, history_b;  // the top bit is the latest bit received
  int last_bit;
  real first_ref_ps;
  bit started = 0;

  initial begin
    history_dq = '0;
    history_a = '0;
    history_b = '0;
  end

  // WORD CAPTURE
  // The serializer takes its word at the rising edge of clk200, and the word input changes only just
  // after that edge. Reading it at the falling edge, half a period ahead, keeps the bits that the
  // step responses see before their reference time available at every slicer instant.
  always @(posedge clk200) if (!started) begin
    started = 1;
    first_ref_ps = $realtime;
    last_bit = 7;
  end

  always @(negedge clk200) if (started) begin
    if ($realtime - (first_ref_ps + (last_bit + 1) * ui_ps - 4.0 * ui_ps) > SAME_PS
        || (first_ref_ps + (last_bit + 1) * ui_ps - 4.0 * ui_ps) - $realtime > SAME_PS)
      $fatal(1, "dq_channel_model: clk200 is off its 5 ns grid at %0t", $realtime);
    history_dq = {word, history_dq[HISTORY-1:8]};
    history_a = {word_a, history_a[HISTORY-1:8]};
    history_b = {word_b, history_b[HISTORY-1:8]};
    last_bit += 8;
  end

  // LEVEL AT THE SLICER INSTANT
  real offset_mv;

  always @(vref) offset_mv = ctle_zero_mv + 1000.0 * ctle_vref_gain * (vref - vref_step_v);

  // Static and inlined, because this runs at every slicer instant of the byte. The tables are shared
  // by the byte, since every DQ samples at the same fraction of a bit.
  function real level_mv(input int slot);
    real time_ps, fraction_ps, sum;
    int latest, base, first;
    if (!started) return offset_mv;
    time_ps = $realtime - first_ref_ps;
    latest = $rtoi(time_ps / ui_ps);
    fraction_ps = time_ps - latest * ui_ps;
    if (fraction_ps - table_fraction_ps[slot] > SAME_FRACTION_PS || table_fraction_ps[slot] - fraction_ps > SAME_FRACTION_PS)
      build_tables(slot, fraction_ps);
    base = HISTORY - 7 - last_bit + latest;
    first = slot * TABLE_SIZE;
    sum = offset_mv
      + group_mv[first + history_dq[base +: 8]]
      + group_mv[first + 256 + history_dq[base - 8 +: 8]]
      + group_mv[first + 512 + history_dq[base - 16 +: 8]]
      + group_mv[first + 768 + history_a[base +: 8]]
      + group_mv[first + 1024 + history_a[base - 8 +: 8]]
      + group_mv[first + 1280 + history_a[base - 16 +: 8]]
      + group_mv[first + 1536 + history_b[base +: 8]]
      + group_mv[first + 1792 + history_b[base - 8 +: 8]]
      + group_mv[first + 2048 + history_b[base - 16 +: 8]];
    return sum;
  endfunction

  // The probe sums the taps directly, for eyes at any instant without rebuilding the tables.
  function automatic real probe_mv();
    real time_ps, fraction_ps, sum;
    int latest, base;
    if (!started) return offset_mv;
    time_ps = $realtime - first_ref_ps;
    latest = $rtoi(time_ps / ui_ps);
    fraction_ps = time_ps - latest * ui_ps;
    base = HISTORY - last_bit + latest;
    sum = offset_mv;
    for (int k = -1; k < 8 * GROUPS - 1; k++) begin
      if (history_dq[base - 1 - k]) sum += tap_mv(DQ, fraction_ps, k);
      if (history_a[base - 1 - k]) sum += tap_mv(NBR_A, fraction_ps, k);
      if (history_b[base - 1 - k]) sum += tap_mv(NBR_B, fraction_ps, k);
    end
    return sum;
  endfunction

  always @(posedge sample_even) if (active) y_even_mv = level_mv(EVEN);
  always @(posedge sample_odd) if (active) y_odd_mv = level_mv(ODD);
  always @(posedge probe) y_probe_mv = probe_mv();

endmodule
