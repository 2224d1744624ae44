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

  // STREAMS OF STEP.TXT
  localparam int DQ = 0;
  localparam int NBR_A = 1;
  localparam int NBR_B = 2;

  // TABLES
  real leg_pu_ohm [0:LEG_ROWS-1];
  real leg_pd_ohm [0:LEG_ROWS-1];
  real vref_table_v [0:VREF_ROWS-1];
  real delay_table_ps [0:DELAY_ROWS-1];
  real step_mv [0:2][0:STEP_ROWS-1];

  // ISI tables from one bit ahead to 22 behind in groups of eight, one set for each sampling fraction
  // met so far. The byte shares them, because every DQ samples at the same fraction of a bit, and
  // training comes back to the same delay codes row after row.
  localparam int GROUPS = 3;
  localparam int TABLE_SIZE = 3 * GROUPS * 256;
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
  localparam int DELAY = 3;

  task automatic read_code_table(input string dir, input int which);
    string block, path, line, rest;
    int fd, row, rows, code, fields;
    real value;
    case (which)
      LEG_PU: begin block = "leg_pu"; rows = LEG_ROWS; end
      LEG_PD: begin block = "leg_pd"; rows = LEG_ROWS; end
      VREF: begin block = "vref"; rows = VREF_ROWS; end
      default: begin block = "delay"; rows = DELAY_ROWS; end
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
        VREF: vref_table_v[row] = value;
        default: delay_table_ps[row] = value;
      endcase
    end
    check_end(fd, path, rows);
  endtask

  task automatic read_step(input string dir);
    string path, line, rest;
    int fd, row, fields;
    real t_ps, dq_mv, nbr_a_mv, nbr_b_mv;
    path = {dir, "/step.txt"};
    fd = open_table(dir, "step");
    for (row = 0; row < STEP_ROWS; row++) begin
      if ($fgets(line, fd) == 0) short_file(path, row, STEP_ROWS);
      fields = $sscanf(line, "%f %f %f %f %s", t_ps, dq_mv, nbr_a_mv, nbr_b_mv, rest);
      if (fields != 4 || t_ps - (STEP_FIRST_PS + row * STEP_PITCH_PS) > 1.0e-3
          || (STEP_FIRST_PS + row * STEP_PITCH_PS) - t_ps > 1.0e-3
          || !finite(dq_mv) || !finite(nbr_a_mv) || !finite(nbr_b_mv))
        garbled(path, row, line);
      step_mv[DQ][row] = dq_mv;
      step_mv[NBR_A][row] = nbr_a_mv;
      step_mv[NBR_B][row] = nbr_b_mv;
    end
    check_end(fd, path, STEP_ROWS);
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
    read_code_table(dir, DELAY);
    read_step(dir);
    read_values(dir);
    step_scale = 1.0;
    forget_sets();
    loaded = 1;
  endtask

  // LOOKUPS
  function automatic real leg_ohm(input bit pull_up, input logic [5:0] code);
    return pull_up ? leg_pu_ohm[code] : leg_pd_ohm[code];
  endfunction

  function automatic real vref_v(input logic [5:0] code);
    return vref_table_v[code];
  endfunction

  function automatic real delay_ps(input logic [7:0] code);
    return delay_table_ps[code];
  endfunction

  // Linear between rows, zero before the first row and held after the last.
  function automatic real step_at(input int stream, input real t_ps);
    real position, fraction;
    int row;
    position = (t_ps - STEP_FIRST_PS) / STEP_PITCH_PS;
    if (position <= 0.0) return 0.0;
    if (position >= STEP_ROWS - 1) return step_scale * step_mv[stream][STEP_ROWS-1];
    row = $rtoi(position);
    fraction = position - row;
    return step_scale * ((1.0 - fraction) * step_mv[stream][row] + fraction * step_mv[stream][row+1]);
  endfunction

  // Response to a single one at the bit whose reference time is t = 0.
  function automatic real pulse_at(input int stream, input real t_ps);
    return step_at(stream, t_ps) - step_at(stream, t_ps - ui_ps);
  endfunction

  // Tap k of a stream is its pulse response k bits after a reference time plus the fraction.
  function automatic real tap_mv(input int stream, input real fraction_ps, input int k);
    return pulse_at(stream, fraction_ps + k * ui_ps);
  endfunction

  // ISI TABLES
  // Entry v of a group is the sum of the taps of the set bits of v, bit 7 the newest, for DQ, NBR_A
  // and NBR_B in turn.
  function automatic void build_set(input int set, input real fraction_ps);
    int first;
    real tap;
    for (int stream = DQ; stream <= NBR_B; stream++)
      for (int group = 0; group < GROUPS; group++) begin
        first = set * TABLE_SIZE + (stream * GROUPS + group) * 256;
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
    sets_built = 0;
    last_set = 0;
    set_fraction_ps[0] = -1.0;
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
