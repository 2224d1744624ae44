// Read channel of one DQ: driver, channel and equaliser as sums of step responses, with both neighbours.
// The DQ's own response is that of its rising and falling edges at the vref in use.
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

  // DQ, NBR_A and NBR_B side by side, the top bit of each the latest bit received
  logic [3*HISTORY-1:0] history, window;
  int last_bit;
  real first_ref_ps, expected_ps;
  bit started = 0;

  initial history = '0;

  // WORD CAPTURE
  // The serializer takes its word at the rising edge of clk200, and the word input changes only just
  // after that edge. Reading it at the falling edge, half a period ahead, keeps the bits that the
  // step responses see before their reference time available at every slicer instant.
  initial begin
    @(posedge clk200);
    started = 1;
    first_ref_ps = $realtime;
    last_bit = 7;
  end

  always @(negedge clk200) if (started) begin
    expected_ps = first_ref_ps + (last_bit - 3) * ui_ps;
    if ($realtime - expected_ps > SAME_PS || expected_ps - $realtime > SAME_PS)
      $fatal(1, "dq_channel_model: clk200 is off its 5 ns grid at %0t", $realtime);
    history = {word_b, history[3*HISTORY-1:2*HISTORY+8], word_a, history[2*HISTORY-1:HISTORY+8],
               word, history[HISTORY-1:8]};
    last_bit += 8;
  end

  // LEVEL AT THE SLICER INSTANT
  real offset_mv;

  int slot, latest, set, first;
  real time_ps, fraction_ps, level;
  int slot_set [0:1] = '{0, 0};

  always @(vref) if (loaded) begin
    use_vref(vref);
    offset_mv = zero_level_mv();
  end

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
      for (int stream = DQ; stream <= NBR_B; stream++)
        if (history[stream * HISTORY + base - 1 - k]) sum += tap_mv(stream, fraction_ps, k);
      if (history[base - 1 - k] != history[base - 2 - k]) sum += edge_tap_mv(fraction_ps, k);
    end
    return sum;
  endfunction

  // Written out in line for speed, because it runs at every slicer instant of the byte. The delay
  // line moves both strobes in one event, so sample_even tells which edge this is. One shift lines up
  // the three streams, which costs far less in Icarus than a variable part-select for each group.
  // Window bit 24 is the bit one ahead of the latest reference time, and each DQ group takes the bit
  // before its own eight as well.
  always @(posedge sample_even or posedge sample_odd) if (active) begin
    slot = sample_even ? EVEN : ODD;
    if (!started) level = offset_mv;
    else begin
      time_ps = $realtime - first_ref_ps;
      latest = $rtoi(time_ps / ui_ps);
      fraction_ps = time_ps - latest * ui_ps;
      set = slot_set[slot];
      if (fraction_ps - set_fraction_ps[set] > SAME_FRACTION_PS || set_fraction_ps[set] - fraction_ps > SAME_FRACTION_PS) begin
        set = table_set(fraction_ps);
        slot_set[slot] = set;
      end
      first = set * TABLE_SIZE;
      window = history >> (HISTORY - 24 - last_bit + latest);
      level = offset_mv
        + group_mv[first + window[24:16]]
        + group_mv[first + DQ_GROUP_SIZE + window[16:8]]
        + group_mv[first + 2 * DQ_GROUP_SIZE + window[8:0]]
        + group_mv[first + NBR_FIRST + window[HISTORY+24:HISTORY+17]]
        + group_mv[first + NBR_FIRST + NBR_GROUP_SIZE + window[HISTORY+16:HISTORY+9]]
        + group_mv[first + NBR_FIRST + 2 * NBR_GROUP_SIZE + window[HISTORY+8:HISTORY+1]]
        + group_mv[first + NBR_FIRST + 3 * NBR_GROUP_SIZE + window[2*HISTORY+24:2*HISTORY+17]]
        + group_mv[first + NBR_FIRST + 4 * NBR_GROUP_SIZE + window[2*HISTORY+16:2*HISTORY+9]]
        + group_mv[first + NBR_FIRST + 5 * NBR_GROUP_SIZE + window[2*HISTORY+8:2*HISTORY+1]];
    end
    if (slot == EVEN) y_even_mv = level;
    else y_odd_mv = level;
  end

  always @(posedge probe) y_probe_mv = probe_mv();

endmodule
