// Block parameters of one corner, read from the files that the block simulations write.
`timescale 1ps/1fs

package model_params;

  localparam int LEG_ROWS = 64;
  localparam int VREF_ROWS = 64;
  localparam int DELAY_ROWS = 256;
  localparam int STEP_ROWS = 2601;
  localparam real STEP_FIRST_PS = -200.0;
  localparam real STEP_PITCH_PS = 5.0;
  localparam int VALUE_KEYS = 16;

  // STREAMS: DQ from edges.txt, the neighbours from step.txt
  localparam int DQ = 0;
  localparam int NBR_A = 1;
  localparam int NBR_B = 2;

  // DQ EDGES OF EDGES.TXT: a rising and a falling step at each of EDGE_CODES vref codes, 0, 8, .. 56 and 63
  localparam int EDGE_CODES = 9;
  localparam int RISE = 0;
  localparam int FALL = 1;

  // TABLES
  real leg_pu_ohm [0:LEG_ROWS-1];
  real leg_pd_ohm [0:LEG_ROWS-1];
  real vref_table_v [0:VREF_ROWS-1];
  real delay_rise_ps [0:DELAY_ROWS-1];
  real delay_fall_ps [0:DELAY_ROWS-1];
  real step_mv [NBR_A:NBR_B][0:STEP_ROWS-1];
  real edge_mv [0:EDGE_CODES-1][RISE:FALL][0:STEP_ROWS-1];
  real level_vref_v [0:EDGE_CODES-1];
  real level_zero_mv [0:EDGE_CODES-1];

  // The DQ stream is a linear pulse response plus an edge term. Its linear part is the odd half of
  // the two edges, (rise - fall) / 2, which is the whole of a linear channel. The even half,
  // (rise + fall) / 2, is how the equaliser treats a rising edge unlike a falling one; it is kept
  // for one bit after the rising edge's half-swing crossing and faded out over the next bit, so that
  // the slow settling after the edge, which the two edges share, is not summed once per edge.
  real odd_mv [0:EDGE_CODES-1][0:STEP_ROWS-1];
  real even_mv [0:EDGE_CODES-1][0:STEP_ROWS-1];

  // Vref of the tables in use: the two tabulated codes around it and the weight of the upper one.
  real tables_vref_v;
  int edge_low, edge_high;
  real edge_weight;

  // ISI tables from one bit ahead to 22 behind in groups of eight, one set for each sampling fraction
  // met so far at the vref in use. The byte shares them, because every DQ samples at the same fraction
  // of a bit, and training comes back to the same delay codes row after row. A DQ group is indexed by
  // its eight bits and the bit before them, which tells whether its oldest bit is an edge.
  localparam int GROUPS = 3;
  localparam int DQ_GROUP_SIZE = 512;
  localparam int NBR_GROUP_SIZE = 256;
  localparam int NBR_FIRST = GROUPS * DQ_GROUP_SIZE;
  localparam int TABLE_SIZE = GROUPS * DQ_GROUP_SIZE + 2 * GROUPS * NBR_GROUP_SIZE;
  localparam int TABLE_SETS = 512;  // both slicers at every delay code
  localparam real SAME_FRACTION_PS = 1.0e-3;

  localparam int HASH_SIZE = 2 * TABLE_SETS;

  real group_mv [0:TABLE_SETS*TABLE_SIZE-1];
  real set_fraction_ps [0:TABLE_SETS-1];
  int hash_set [0:HASH_SIZE-1];  // set of a fraction in femtoseconds, by open addressing
  int sets_built, last_set;

  // SCALARS OF VALUES.TXT
  real vdd, vddq, ui_ps, vhalf_v;
  real zq_offset_mv, slicer_offset_mv, slicer_offset_3sigma_mv;
  real ctle_zero_mv, vref_step_v, ctle_vref_gain;
  real strobe_rise_ps, strobe_riseb_ps, dq_launch_ps;
  real strobe_supply_ps_per_mv_code0, strobe_supply_ps_per_mv_code255, vref_step_mv;

  string corner;
  real step_scale;  // 0 removes the eye, set before the first slicer instant
  bit loaded = 0;

  // FILE HANDLING
  function automatic bit finite(input real value);
    return value == value && value < 1.0e12 && value > -1.0e12;
  endfunction

  function automatic int open_table(input string dir, input string block);
    string path, line, tag, name, file_corner, rest;
    int fd, fields;
    path = {dir, "/", block, ".txt"};
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_params: cannot open %s", path);
    if ($fgets(line, fd) == 0) $fatal(1, "model_params: %s is empty", path);
    fields = $sscanf(line, "# %s %s %s %s", tag, name, file_corner, rest);
    if (fields != 3 || line != {"# burlap-strobe ", block, " ", file_corner, "\n"})
      $fatal(1, "model_params: %s does not begin with '# burlap-strobe %s CORNER'", path, block);
    if (corner == "") corner = file_corner;
    else if (file_corner != corner)
      $fatal(1, "model_params: %s is of corner %s, the other files of %s", path, file_corner, corner);
    return fd;
  endfunction

  function automatic void check_end(input int fd, input string path, input int rows);
    string line;
    if ($fgets(line, fd) != 0) $fatal(1, "model_params: %s has more than %0d rows", path, rows);
    $fclose(fd);
  endfunction

  function automatic void short_file(input string path, input int row, input int rows);
    $fatal(1, "model_params: %s has %0d rows, %0d expected", path, row, rows);
  endfunction

  function automatic void garbled(input string path, input int row, input string line);
    $fatal(1, "model_params: %s line %0d does not parse: %s", path, row + 2, line);
  endfunction

  // CODE TABLES
  localparam int LEG_PU = 0;
  localparam int LEG_PD = 1;
  localparam int VREF = 2;

  task automatic read_code_table(input string dir, input int which);
    string block, path, line, rest;
    int fd, row, rows, code, fields;
    real value;
    case (which)
      LEG_PU: begin block = "leg_pu"; rows = LEG_ROWS; end
      LEG_PD: begin block = "leg_pd"; rows = LEG_ROWS; end
      default: begin block = "vref"; rows = VREF_ROWS; end
    endcase
    path = {dir, "/", block, ".txt"};
    fd = open_table(dir, block);
    for (row = 0; row < rows; row++) begin
      if ($fgets(line, fd) == 0) short_file(path, row, rows);
      fields = $sscanf(line, "%d %f %s", code, value, rest);
      if (fields != 2 || code != row || !(value > 0.0) || !finite(value)) garbled(path, row, line);
      case (which)
        LEG_PU: leg_pu_ohm[row] = value;
        LEG_PD: leg_pd_ohm[row] = value;
        default: vref_table_v[row] = value;
      endcase
    end
    check_end(fd, path, rows);
  endtask

  // Insertion delay of a rising and of a falling edge at the line's input.
  task automatic read_delay(input string dir);
    string path, line, rest;
    int fd, row, code, fields;
    real rise_ps, fall_ps;
    path = {dir, "/delay.txt"};
    fd = open_table(dir, "delay");
    for (row = 0; row < DELAY_ROWS; row++) begin
      if ($fgets(line, fd) == 0) short_file(path, row, DELAY_ROWS);
      fields = $sscanf(line, "%d %f %f %s", code, rise_ps, fall_ps, rest);
      if (fields != 3 || code != row || !(rise_ps > 0.0) || !(fall_ps > 0.0) || !finite(rise_ps) || !finite(fall_ps))
        garbled(path, row, line);
      delay_rise_ps[row] = rise_ps;
      delay_fall_ps[row] = fall_ps;
    end
    check_end(fd, path, DELAY_ROWS);
  endtask

  function automatic bit on_grid(input real t_ps, input int row);
    return t_ps - (STEP_FIRST_PS + row * STEP_PITCH_PS) < 1.0e-3 && (STEP_FIRST_PS + row * STEP_PITCH_PS) - t_ps < 1.0e-3;
  endfunction

  // Crosstalk: the DQ's equaliser output when one neighbour steps up, the others quiet.
  task automatic read_step(input string dir);
    string path, line, rest;
    int fd, row, fields;
    real t_ps, nbr_a_mv, nbr_b_mv;
    path = {dir, "/step.txt"};
    fd = open_table(dir, "step");
    for (row = 0; row < STEP_ROWS; row++) begin
      if ($fgets(line, fd) == 0) short_file(path, row, STEP_ROWS);
      fields = $sscanf(line, "%f %f %f %s", t_ps, nbr_a_mv, nbr_b_mv, rest);
      if (fields != 3 || !on_grid(t_ps, row) || !finite(nbr_a_mv) || !finite(nbr_b_mv)) garbled(path, row, line);
      step_mv[NBR_A][row] = nbr_a_mv;
      step_mv[NBR_B][row] = nbr_b_mv;
    end
    check_end(fd, path, STEP_ROWS);
  endtask

  function automatic int edge_code(input int index);
    return index == EDGE_CODES - 1 ? 63 : 8 * index;
  endfunction

  // The DQ's own rising and falling steps at each tabulated vref code, each from its settled level.
  task automatic read_edges(input string dir);
    string path, line, rest;
    int fd, row, fields, code;
    real t_ps;
    real column [0:2*EDGE_CODES-1];
    path = {dir, "/edges.txt"};
    fd = open_table(dir, "edges");
    for (row = 0; row < STEP_ROWS; row++) begin
      if ($fgets(line, fd) == 0) short_file(path, row, STEP_ROWS);
      fields = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %s", t_ps,
                       column[0], column[1], column[2], column[3], column[4], column[5], column[6], column[7], column[8], column[9],
                       column[10], column[11], column[12], column[13], column[14], column[15], column[16], column[17], rest);
      if (fields != 1 + 2 * EDGE_CODES || !on_grid(t_ps, row)) garbled(path, row, line);
      for (code = 0; code < EDGE_CODES; code++) begin
        if (!finite(column[2*code]) || !finite(column[2*code+1])) garbled(path, row, line);
        edge_mv[code][RISE][row] = column[2*code];
        edge_mv[code][FALL][row] = column[2*code+1];
      end
    end
    check_end(fd, path, STEP_ROWS);
  endtask

  // Settled zero and one at the equaliser output against vref, at the tabulated codes. The sums
  // start from the zero, and the one is only checked to lie above it. Vref must be the ladder's own,
  // because the tables are placed by it.
  task automatic read_levels(input string dir);
    string path, line, rest;
    int fd, row, fields, code;
    real vref_v, zero_mv, one_mv;
    path = {dir, "/levels.txt"};
    fd = open_table(dir, "levels");
    for (row = 0; row < EDGE_CODES; row++) begin
      if ($fgets(line, fd) == 0) short_file(path, row, EDGE_CODES);
      fields = $sscanf(line, "%d %f %f %f %s", code, vref_v, zero_mv, one_mv, rest);
      if (fields != 4 || code != edge_code(row) || !finite(vref_v) || !finite(zero_mv) || !finite(one_mv)
          || !(one_mv > zero_mv) || (row > 0 && !(vref_v > level_vref_v[row-1])))
        garbled(path, row, line);
      if (vref_v - vref_table_v[code] > 1.0e-5 || vref_table_v[code] - vref_v > 1.0e-5)
        $fatal(1, "model_params: %s gives vref %f V at code %0d, vref.txt %f V", path, vref_v, code, vref_table_v[code]);
      level_vref_v[row] = vref_v;
      level_zero_mv[row] = zero_mv;
    end
    check_end(fd, path, EDGE_CODES);
  endtask

  // VALUES
  function automatic int key_index(input string key);
    string keys [0:VALUE_KEYS-1];
    keys = '{"vdd", "vddq", "ui_ps", "vhalf_v", "zq_offset_mv", "slicer_offset_mv", "slicer_offset_3sigma_mv",
             "ctle_zero_mv", "vref_step_v", "ctle_vref_gain", "strobe_rise_ps", "strobe_riseb_ps", "dq_launch_ps",
             "strobe_supply_ps_per_mv_code0", "strobe_supply_ps_per_mv_code255", "vref_step_mv"};
    for (int index = 0; index < VALUE_KEYS; index++)
      if (keys[index] == key) return index;
    return -1;
  endfunction

  task automatic read_values(input string dir);
    string path, line, key, rest;
    int fd, row, fields;
    real value;
    bit [VALUE_KEYS-1:0] seen;
    int index;
    path = {dir, "/values.txt"};
    fd = open_table(dir, "values");
    seen = 0;
    for (row = 0; row < VALUE_KEYS; row++) begin
      if ($fgets(line, fd) == 0) short_file(path, row, VALUE_KEYS);
      fields = $sscanf(line, "%s %f %s", key, value, rest);
      if (fields != 2 || !finite(value)) garbled(path, row, line);
      index = key_index(key);
      if (index < 0) $fatal(1, "model_params: %s line %0d has an unknown key %s", path, row + 2, key);
      case (index)
        0: vdd = value;
        1: vddq = value;
        2: ui_ps = value;
        3: vhalf_v = value;
        4: zq_offset_mv = value;
        5: slicer_offset_mv = value;
        6: slicer_offset_3sigma_mv = value;
        7: ctle_zero_mv = value;
        8: vref_step_v = value;
        9: ctle_vref_gain = value;
        10: strobe_rise_ps = value;
        11: strobe_riseb_ps = value;
        12: dq_launch_ps = value;
        13: strobe_supply_ps_per_mv_code0 = value;
        14: strobe_supply_ps_per_mv_code255 = value;
        default: vref_step_mv = value;
      endcase
      if (seen[index]) $fatal(1, "model_params: %s gives %s twice", path, key);
      seen[index] = 1;
    end
    check_end(fd, path, VALUE_KEYS);

    // The model runs on a 625 ps grid and folds both strobe phases into one strobe period.
    if (ui_ps != 625.0) $fatal(1, "model_params: %s gives ui_ps %f, the model needs 625", path, ui_ps);
    if (strobe_rise_ps < 0.0 || strobe_rise_ps >= 2.0 * ui_ps || strobe_riseb_ps < 0.0 || strobe_riseb_ps >= 2.0 * ui_ps)
      $fatal(1, "model_params: %s has a strobe phase outside [0, 1250) ps", path);
  endtask

  // LOAD ONE CORNER
  task automatic load(input string dir);
    corner = "";
    read_code_table(dir, LEG_PU);
    read_code_table(dir, LEG_PD);
    read_code_table(dir, VREF);
    read_delay(dir);
    read_step(dir);
    read_edges(dir);
    read_levels(dir);
    read_values(dir);
    split_edges({dir, "/edges.txt"});
    step_scale = 1.0;
    tables_vref_v = -1.0;
    use_vref(level_vref_v[0]);
    loaded = 1;
  endtask

  // LOOKUPS
  function automatic real leg_ohm(input bit pull_up, input logic [5:0] code);
    return pull_up ? leg_pu_ohm[code] : leg_pd_ohm[code];
  endfunction

  function automatic real vref_v(input logic [5:0] code);
    return vref_table_v[code];
  endfunction

  function automatic real rise_delay_ps(input logic [7:0] code);
    return delay_rise_ps[code];
  endfunction

  function automatic real fall_delay_ps(input logic [7:0] code);
    return delay_fall_ps[code];
  endfunction

  // Row position of a time in the step tables, 0 at the first row and held at the last.
  function automatic real row_position(input real t_ps);
    real position;
    position = (t_ps - STEP_FIRST_PS) / STEP_PITCH_PS;
    return position >= STEP_ROWS - 1 ? STEP_ROWS - 1 : position;
  endfunction

  function automatic real interpolate(input real at_low, input real at_high, input real fraction);
    return (1.0 - fraction) * at_low + fraction * at_high;
  endfunction

  // Linear between rows, zero before the first row and held after the last.
  function automatic real step_at(input int stream, input real t_ps);
    int row, next;
    real position, fraction;
    position = row_position(t_ps);
    if (position <= 0.0) return 0.0;
    row = $rtoi(position);
    next = row < STEP_ROWS - 1 ? row + 1 : row;
    fraction = position - row;
    return step_scale * interpolate(step_mv[stream][row], step_mv[stream][next], fraction);
  endfunction

  // Odd (EVEN_HALF = 0) or even (EVEN_HALF = 1) half of the DQ edges at the vref in use.
  function automatic real dq_half_at(input bit even_half, input real t_ps);
    int row, next;
    real position, fraction, low, high;
    position = row_position(t_ps);
    if (position <= 0.0) return 0.0;
    row = $rtoi(position);
    next = row < STEP_ROWS - 1 ? row + 1 : row;
    fraction = position - row;
    if (even_half) begin
      low = interpolate(even_mv[edge_low][row], even_mv[edge_low][next], fraction);
      high = interpolate(even_mv[edge_high][row], even_mv[edge_high][next], fraction);
    end else begin
      low = interpolate(odd_mv[edge_low][row], odd_mv[edge_low][next], fraction);
      high = interpolate(odd_mv[edge_high][row], odd_mv[edge_high][next], fraction);
    end
    return step_scale * interpolate(low, high, edge_weight);
  endfunction

  // Response to a single one at the bit whose reference time is t = 0: the linear part of the DQ, or
  // a neighbour's crosstalk.
  function automatic real pulse_at(input int stream, input real t_ps);
    if (stream == DQ) return dq_half_at(0, t_ps) - dq_half_at(0, t_ps - ui_ps);
    return step_at(stream, t_ps) - step_at(stream, t_ps - ui_ps);
  endfunction

  // Tap k of a stream is its pulse response k bits after a reference time plus the fraction.
  function automatic real tap_mv(input int stream, input real fraction_ps, input int k);
    return pulse_at(stream, fraction_ps + k * ui_ps);
  endfunction

  // Edge term of a DQ bit that differs from the one before it, k bits after its reference time.
  function automatic real edge_tap_mv(input real fraction_ps, input int k);
    return dq_half_at(1, fraction_ps + k * ui_ps);
  endfunction

  // ODD AND EVEN HALVES
  task automatic split_edges(input string path);
    real swing_mv, cross_ps, keep;
    int row;
    for (int code = 0; code < EDGE_CODES; code++) begin
      swing_mv = edge_mv[code][RISE][STEP_ROWS-1];
      if (!(swing_mv > 0.0) || !(edge_mv[code][FALL][STEP_ROWS-1] < 0.0))
        $fatal(1, "model_params: %s: the edges of vref code %0d do not rise and fall", path, edge_code(code));
      row = 0;
      while (row < STEP_ROWS - 1 && edge_mv[code][RISE][row] < 0.5 * swing_mv) row++;
      cross_ps = STEP_FIRST_PS + row * STEP_PITCH_PS;
      for (row = 0; row < STEP_ROWS; row++) begin
        keep = (cross_ps + 2.0 * ui_ps - (STEP_FIRST_PS + row * STEP_PITCH_PS)) / ui_ps;
        keep = keep > 1.0 ? 1.0 : (keep < 0.0 ? 0.0 : keep);
        odd_mv[code][row] = 0.5 * (edge_mv[code][RISE][row] - edge_mv[code][FALL][row]);
        even_mv[code][row] = keep * 0.5 * (edge_mv[code][RISE][row] + edge_mv[code][FALL][row]);
      end
    end
  endtask

  // VREF
  // The tables follow vref between the tabulated codes, linear in volts and held beyond the ends.
  // A new vref drops every table set.
  function automatic void use_vref(input real vref);
    if (vref == tables_vref_v) return;
    tables_vref_v = vref;
    edge_low = 0;
    while (edge_low < EDGE_CODES - 2 && vref > level_vref_v[edge_low + 1]) edge_low++;
    edge_high = edge_low + 1;
    edge_weight = (vref - level_vref_v[edge_low]) / (level_vref_v[edge_high] - level_vref_v[edge_low]);
    edge_weight = edge_weight > 1.0 ? 1.0 : (edge_weight < 0.0 ? 0.0 : edge_weight);
    forget_sets();
  endfunction

  // Settled zero at the equaliser output, the level that the sums of the step responses start from.
  function automatic real zero_level_mv();
    return interpolate(level_zero_mv[edge_low], level_zero_mv[edge_high], edge_weight);
  endfunction

  // ISI TABLES
  // Group sums, bit 7 the newest. A DQ entry v holds the group's bits in v[8:1] and the bit before
  // them in v[0]: the linear taps of its ones, plus the edge taps where a bit differs from the one
  // before it, which v ^ (v >> 1) marks.
  function automatic void build_set(input int set, input real fraction_ps);
    int first, k;
    real tap, edge_tap;
    real ones [0:255];
    real transitions [0:255];
    for (int group = 0; group < GROUPS; group++) begin
      ones[0] = 0.0;
      transitions[0] = 0.0;
      for (int position = 0; position < 8; position++) begin
        k = 8 * group + 6 - position;
        tap = tap_mv(DQ, fraction_ps, k);
        edge_tap = edge_tap_mv(fraction_ps, k);
        for (int value = 0; value < (1 << position); value++) begin
          ones[value + (1 << position)] = ones[value] + tap;
          transitions[value + (1 << position)] = transitions[value] + edge_tap;
        end
      end
      first = set * TABLE_SIZE + group * DQ_GROUP_SIZE;
      for (int value = 0; value < DQ_GROUP_SIZE; value++)
        group_mv[first + value] = ones[value >> 1] + transitions[(value ^ (value >> 1)) & 255];
    end
    for (int stream = NBR_A; stream <= NBR_B; stream++)
      for (int group = 0; group < GROUPS; group++) begin
        first = set * TABLE_SIZE + NBR_FIRST + ((stream - NBR_A) * GROUPS + group) * NBR_GROUP_SIZE;
        group_mv[first] = 0.0;
        for (int position = 0; position < 8; position++) begin
          tap = tap_mv(stream, fraction_ps, 8 * group + 6 - position);
          for (int value = 0; value < (1 << position); value++)
            group_mv[first + value + (1 << position)] = group_mv[first + value] + tap;
        end
      end
    set_fraction_ps[set] = fraction_ps;
  endfunction

  function automatic bit same_fraction(input real a_ps, input real b_ps);
    return a_ps - b_ps < SAME_FRACTION_PS && b_ps - a_ps < SAME_FRACTION_PS;
  endfunction

  function automatic void forget_sets();
    foreach (hash_set[index]) hash_set[index] = -1;
    foreach (set_fraction_ps[index]) set_fraction_ps[index] = -1.0;
    sets_built = 0;
    last_set = 0;
  endfunction

  // Table set of a fraction, built when the fraction is new. Once every set is taken they are all
  // forgotten and built again as needed, so a user must check set_fraction_ps of its set before
  // every use.
  function automatic int table_set(input real fraction_ps);
    int index, set;
    if (same_fraction(set_fraction_ps[last_set], fraction_ps)) return last_set;
    index = $rtoi(fraction_ps * 1000.0 + 0.5) % HASH_SIZE;
    while (hash_set[index] >= 0) begin
      if (same_fraction(set_fraction_ps[hash_set[index]], fraction_ps)) begin
        last_set = hash_set[index];
        return last_set;
      end
      index = (index + 1) % HASH_SIZE;
    end
    if (sets_built == TABLE_SETS) begin
      forget_sets();
      index = $rtoi(fraction_ps * 1000.0 + 0.5) % HASH_SIZE;
    end
    set = sets_built;
    sets_built++;
    build_set(set, fraction_ps);
    hash_set[index] = set;
    last_set = set;
    return set;
  endfunction

endpackage
