// Read channel of one DQ: driver, channel and equaliser as sums of step responses, with both neighbours.
`timescale 1ps/1fs

module dq_channel_model (
  input  logic       clk200,
  input  logic [7:0] word,         // own stream, bit 0 first in time
  input  logic [7:0] word_a,       // neighbour i-1
  input  logic [7:0] word_b,       // neighbour i+1
  input  real        vref,
  input  logic       sample_even,
  input  logic       sample_odd,
  input  logic       probe,
  output real        y_even_mv,
  output real        y_odd_mv,
  output real        y_probe_mv
);

  import model_params::*;

  localparam int HISTORY = 64;
  localparam int GROUPS = 3;        // eight bits a group, from one bit ahead to 22 behind
  localparam int TAPS = 8 * GROUPS;
  localparam int EVEN = 0;
  localparam int ODD = 1;
  localparam real SAME_PS = 1.0e-3;

  logic [HISTORY-1:0] history_dq, history_a, history_b;  // bit 0 is the latest bit received
  int last_bit;
  real first_ref_ps;
  bit started = 0;

  real group_mv [0:2*3*GROUPS*256-1];
  real table_fraction_ps [0:1];

  initial begin
    history_dq = '0;
    history_a = '0;
    history_b = '0;
    table_fraction_ps[EVEN] = -1.0;
    table_fraction_ps[ODD] = -1.0;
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
    history_dq = {history_dq[HISTORY-9:0], reversed(word)};
    history_a = {history_a[HISTORY-9:0], reversed(word_a)};
    history_b = {history_b[HISTORY-9:0], reversed(word_b)};
    last_bit += 8;
  end

  function automatic logic [7:0] reversed(input logic [7:0] value);
    for (int i = 0; i < 8; i++) reversed[i] = value[7 - i];
  endfunction

  // TAPS
  // Tap k of a stream is its pulse response k bits after the reference time of a bit, plus the
  // fraction; entry v of a group is the sum of the taps of the set bits of v.
  function automatic real tap_mv(input int stream, input real fraction_ps, input int k);
    return pulse_at(stream, fraction_ps + k * ui_ps);
  endfunction

  function automatic int table_index(input int slot, input int stream, input int group);
    return ((slot * 3 + stream) * GROUPS + group) * 256;
  endfunction

  function automatic void build_tables(input int slot, input real fraction_ps);
    int first;
    real tap;
    for (int stream = DQ; stream <= NBR_B; stream++)
      for (int group = 0; group < GROUPS; group++) begin
        first = table_index(slot, stream, group);
        group_mv[first] = 0.0;
        for (int position = 0; position < 8; position++) begin
          tap = tap_mv(stream, fraction_ps, 8 * group + position - 1);
          for (int value = 0; value < (1 << position); value++)
            group_mv[first + value + (1 << position)] = group_mv[first + value] + tap;
        end
      end
    table_fraction_ps[slot] = fraction_ps;
  endfunction

  // LEVEL AT THE SLICER INSTANT
  function automatic real offset_mv();
    return ctle_zero_mv + 1000.0 * ctle_vref_gain * (vref - vref_step_v);
  endfunction

  function automatic real level_mv(input int slot);
    real time_ps, fraction_ps, sum;
    int latest, base;
    if (!started) return offset_mv();
    time_ps = $realtime - first_ref_ps;
    latest = $rtoi($floor(time_ps / ui_ps));
    fraction_ps = time_ps - latest * ui_ps;
    if (fraction_ps - table_fraction_ps[slot] > SAME_PS || table_fraction_ps[slot] - fraction_ps > SAME_PS)
      build_tables(slot, fraction_ps);
    base = last_bit - latest - 1;
    sum = offset_mv();
    sum += group_mv[table_index(slot, DQ, 0) + history_dq[base +: 8]];
    sum += group_mv[table_index(slot, DQ, 1) + history_dq[base + 8 +: 8]];
    sum += group_mv[table_index(slot, DQ, 2) + history_dq[base + 16 +: 8]];
    sum += group_mv[table_index(slot, NBR_A, 0) + history_a[base +: 8]];
    sum += group_mv[table_index(slot, NBR_A, 1) + history_a[base + 8 +: 8]];
    sum += group_mv[table_index(slot, NBR_A, 2) + history_a[base + 16 +: 8]];
    sum += group_mv[table_index(slot, NBR_B, 0) + history_b[base +: 8]];
    sum += group_mv[table_index(slot, NBR_B, 1) + history_b[base + 8 +: 8]];
    sum += group_mv[table_index(slot, NBR_B, 2) + history_b[base + 16 +: 8]];
    return sum;
  endfunction

  // The probe sums the taps directly, for eyes at any instant without rebuilding the tables.
  function automatic real probe_mv();
    real time_ps, fraction_ps, sum;
    int latest, base;
    if (!started) return offset_mv();
    time_ps = $realtime - first_ref_ps;
    latest = $rtoi($floor(time_ps / ui_ps));
    fraction_ps = time_ps - latest * ui_ps;
    base = last_bit - latest - 1;
    sum = offset_mv();
    for (int k = 0; k < TAPS; k++) begin
      if (history_dq[base + k]) sum += tap_mv(DQ, fraction_ps, k - 1);
      if (history_a[base + k]) sum += tap_mv(NBR_A, fraction_ps, k - 1);
      if (history_b[base + k]) sum += tap_mv(NBR_B, fraction_ps, k - 1);
    end
    return sum;
  endfunction

  always @(posedge sample_even) y_even_mv = level_mv(EVEN);
  always @(posedge sample_odd) y_odd_mv = level_mv(ODD);
  always @(posedge probe) y_probe_mv = probe_mv();

endmodule
