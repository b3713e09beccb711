`timescale 1ns/1ps

module pdm_modulator (
  input  real  vdd,
  input  real  vss,
  input  real  iref,
  input  real  itun,
  input  real  iin,
  output logic pdm,
  output logic pdm_b
);

  localparam real STEP_S = 10e-9;

  localparam int SCALARS = 16;
  localparam int TABLES = 6;
  localparam int COMPANDER = 0;
  localparam int RAMP_UP = 1;
  localparam int RAMP_DOWN = 2;
  localparam int AMPLIFIER = 3;
  localparam int TD_RISE = 4;
  localparam int TD_FALL = 5;
  localparam int INVERSE = 6;
  localparam real BIG = 1e300;

  localparam int UNKNOWN = -1;
  localparam int RESET = 0;
  localparam int SET = 1;

  // parameters of the corner
  real vdd_v, temp_c, iref_a, itun_a, iconst_a, ibias_a, ithmax_a, ithmin_a;
  real td_high_s, td_low_s, over_trip_a, over_slew_v_s, release_a, period_s;
  real slope_up_a_s, slope_down_a_s;
  bit ready = 0;

  string scalar_names[0:SCALARS-1];
  string table_names[0:TABLES-1];
  real scalar_values[0:SCALARS-1];
  bit scalar_seen[0:SCALARS-1];

  // tables one after another, the compander as ln(itri/iconst) and its inverse last
  real table_x[$];
  real table_y[$];
  int table_first[0:TABLES];
  int table_rows[0:TABLES];
  int table_hint[0:TABLES];

  // rows in file order while reading
  int row_table[$];
  real row_x[$];
  real row_y[$];
  int row_line[$];

  // file reader
  string path;
  int line_number;
  int field_count;
  string fields[0:2];
  bit field_plain[0:2];

  task name_items();
    scalar_names[0] = "vdd_v";
    scalar_names[1] = "temp_c";
    scalar_names[2] = "iref_a";
    scalar_names[3] = "itun_a";
    scalar_names[4] = "iconst_a";
    scalar_names[5] = "ibias_a";
    scalar_names[6] = "ithmax_a";
    scalar_names[7] = "ithmin_a";
    scalar_names[8] = "td_high_s";
    scalar_names[9] = "td_low_s";
    scalar_names[10] = "over_trip_a";
    scalar_names[11] = "over_slew_v_s";
    scalar_names[12] = "release_a";
    scalar_names[13] = "period_s";
    scalar_names[14] = "slope_up_a_s";
    scalar_names[15] = "slope_down_a_s";
    table_names[COMPANDER] = "compander";
    table_names[RAMP_UP] = "ramp_up";
    table_names[RAMP_DOWN] = "ramp_down";
    table_names[AMPLIFIER] = "amplifier";
    table_names[TD_RISE] = "td_rise";
    table_names[TD_FALL] = "td_fall";
  endtask

  function automatic bit is_digit(input int c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic int lower(input int c);
    return (c >= "A" && c <= "Z") ? c + 32 : c;
  endfunction

  function automatic bit same_word(input string text, input int from, input string word);
    if (text.len() - from != word.len()) return 0;
    for (int k = 0; k < word.len(); k++) if (lower(text[from + k]) != word[k]) return 0;
    return 1;
  endfunction

  // Accepts what python's float() takes, which allows single underscores between digits.
  // Returns 0 for a finite number, 1 for text that is not a number and 2 for inf or nan.
  real number_value;
  function automatic int read_number(input string text);
    string plain;
    int i, n, mantissa, exponent;
    n = text.len();
    i = 0;
    number_value = 0.0;
    if (n > 0 && (text[0] == "+" || text[0] == "-")) i = 1;
    if (same_word(text, i, "inf") || same_word(text, i, "infinity") || same_word(text, i, "nan")) return 2;

    mantissa = 0;
    for (; i < n && (is_digit(text[i]) || text[i] == "_"); i++) begin
      if (text[i] == "_" && !(i > 0 && is_digit(text[i-1]) && i + 1 < n && is_digit(text[i+1]))) return 1;
      if (text[i] != "_") mantissa++;
    end
    if (i < n && text[i] == ".") begin
      i++;
      for (; i < n && (is_digit(text[i]) || text[i] == "_"); i++) begin
        if (text[i] == "_" && !(is_digit(text[i-1]) && i + 1 < n && is_digit(text[i+1]))) return 1;
        if (text[i] != "_") mantissa++;
      end
    end
    if (mantissa == 0) return 1;
    if (i < n && lower(text[i]) == "e") begin
      i++;
      if (i < n && (text[i] == "+" || text[i] == "-")) i++;
      exponent = 0;
      for (; i < n && (is_digit(text[i]) || text[i] == "_"); i++) begin
        if (text[i] == "_" && !(exponent > 0 && is_digit(text[i-1]) && i + 1 < n && is_digit(text[i+1]))) return 1;
        if (text[i] != "_") exponent++;
      end
      if (exponent == 0) return 1;
    end
    if (i != n) return 1;

    plain = "";
    for (int k = 0; k < n; k++) if (text[k] != "_") plain = {plain, text.substr(k, k)};
    void'($sscanf(plain, "%f", number_value));
    if (number_value != number_value || number_value - number_value != 0.0) return 2;
    return 0;
  endfunction

  function automatic int scalar_index(input string name);
    for (int k = 0; k < SCALARS; k++) if (scalar_names[k] == name) return k;
    return -1;
  endfunction

  function automatic int table_index(input string name);
    for (int k = 0; k < TABLES; k++) if (table_names[k] == name) return k;
    return -1;
  endfunction

  task automatic finish_line();
    real values[0:1];
    int id, index, kind;
    if (field_count == 0) begin
      line_number++;
      return;
    end
    if (field_count != 2 && field_count != 3)
      $fatal(1, "%s:%0d: expected 'name value' or 'name x y', got %0d fields", path, line_number, field_count);
    for (int k = 1; k < field_count; k++) begin
      kind = field_plain[k] ? read_number(fields[k]) : 1;
      values[k-1] = number_value;
      if (kind == 1) $fatal(1, "%s:%0d: not a number: %s", path, line_number, fields[k]);
      if (kind == 2) $fatal(1, "%s:%0d: value is not finite", path, line_number);
    end
    if (field_count == 2) begin
      index = field_plain[0] ? scalar_index(fields[0]) : -1;
      if (index < 0) $fatal(1, "%s:%0d: unknown scalar %s", path, line_number, fields[0]);
      if (scalar_seen[index]) $fatal(1, "%s:%0d: %s given twice", path, line_number, fields[0]);
      scalar_seen[index] = 1;
      scalar_values[index] = values[0];
    end else begin
      id = field_plain[0] ? table_index(fields[0]) : -1;
      if (id < 0) $fatal(1, "%s:%0d: unknown table %s", path, line_number, fields[0]);
      for (int k = row_table.size() - 1; k >= 0; k--)
        if (row_table[k] == id) begin
          if (values[0] <= row_x[k]) $fatal(1, "%s:%0d: x of %s does not increase", path, line_number, fields[0]);
          break;
        end
      row_table.push_back(id);
      row_x.push_back(values[0]);
      row_y.push_back(values[1]);
      row_line.push_back(line_number);
    end
    field_count = 0;
    line_number++;
  endtask

  // the reader decodes UTF-8 and splits lines and fields where python's splitlines() and split() do
  function automatic bit line_break(input int code);
    return code == 'h0a || code == 'h0b || code == 'h0c || code == 'h0d || (code >= 'h1c && code <= 'h1e)
        || code == 'h85 || code == 'h2028 || code == 'h2029;
  endfunction

  function automatic bit white_space(input int code);
    return code == 'h09 || code == 'h20 || code == 'h1f || code == 'ha0 || code == 'h1680
        || (code >= 'h2000 && code <= 'h200a) || code == 'h202f || code == 'h205f || code == 'h3000;
  endfunction

  task automatic read_parameters();
    string buffer;
    int fd, code, size, first, field_start;
    bit comment, after_cr, in_field, line_open;
    name_items();
    if (!$value$plusargs("params=%s", path)) $fatal(1, "pdm_modulator: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "%s: cannot read the parameter file", path);

    line_number = 1;
    field_count = 0;
    comment = 0;
    after_cr = 0;
    in_field = 0;
    line_open = 0;
    while ($fgets(buffer, fd)) begin
      for (int i = 0; i < buffer.len(); i += size) begin
        first = buffer[i];
        size = 1;
        code = first;
        if (first >= 'h80) begin
          if (first >= 'hc2 && first <= 'hdf) begin size = 2; code = first & 'h1f; end
          else if (first >= 'he0 && first <= 'hef) begin size = 3; code = first & 'h0f; end
          else if (first >= 'hf0 && first <= 'hf4) begin size = 4; code = first & 'h07; end
          else $fatal(1, "%s:%0d: not UTF-8", path, line_number);
          if (i + size > buffer.len()) $fatal(1, "%s:%0d: not UTF-8", path, line_number);
          for (int k = 1; k < size; k++) begin
            if ((buffer[i+k] & 'hc0) != 'h80) $fatal(1, "%s:%0d: not UTF-8", path, line_number);
            code = (code << 6) | (buffer[i+k] & 'h3f);
          end
          if ((size == 3 && (code < 'h800 || (code >= 'hd800 && code <= 'hdfff)))
              || (size == 4 && (code < 'h10000 || code > 'h10ffff)))
            $fatal(1, "%s:%0d: not UTF-8", path, line_number);
        end

        if (code == 'h0a && after_cr) begin
          after_cr = 0;
          continue;
        end
        after_cr = code == 'h0d;

        if (in_field && (line_break(code) || white_space(code) || code == "#")) begin
          fields[field_count] = buffer.substr(field_start, i - 1);
          field_count++;
          in_field = 0;
        end
        if (line_break(code)) begin
          finish_line();
          comment = 0;
          line_open = 0;
          continue;
        end
        line_open = 1;
        if (comment || white_space(code)) continue;
        if (code == "#") begin
          comment = 1;
          continue;
        end
        if (!in_field) begin
          if (field_count == 3)
            $fatal(1, "%s:%0d: expected 'name value' or 'name x y', got more than 3 fields", path, line_number);
          in_field = 1;
          field_start = i;
          field_plain[field_count] = 1;
        end
        if (code >= 'h80) field_plain[field_count] = 0;
      end
      if (in_field) begin
        fields[field_count] = buffer.substr(field_start, buffer.len() - 1);
        field_count++;
        in_field = 0;
      end
    end
    if (line_open) finish_line();
    $fclose(fd);

    for (int k = 0; k < SCALARS; k++)
      if (!scalar_seen[k]) $fatal(1, "%s: missing scalar %s", path, scalar_names[k]);
    for (int id = 0; id < TABLES; id++) begin
      table_first[id] = table_x.size();
      table_hint[id] = table_x.size();
      for (int k = 0; k < row_table.size(); k++)
        if (row_table[k] == id) begin
          if (id == COMPANDER && row_y[k] <= 0.0)
            $fatal(1, "%s:%0d: compander ratio must be positive", path, row_line[k]);
          table_x.push_back(row_x[k]);
          table_y.push_back(id == COMPANDER ? $ln(row_y[k]) : row_y[k]);
        end
      table_rows[id] = table_x.size() - table_first[id];
      if (table_rows[id] < 2) $fatal(1, "%s: table %s has fewer than 2 rows", path, table_names[id]);
    end

    // the comparisons run in u, so the compander must rise strictly to be inverted
    table_first[INVERSE] = table_x.size();
    table_hint[INVERSE] = table_x.size();
    table_rows[INVERSE] = table_rows[COMPANDER];
    for (int k = table_first[COMPANDER]; k < table_first[COMPANDER] + table_rows[COMPANDER]; k++) begin
      if (k > table_first[COMPANDER] && table_y[k] <= table_y[k-1])
        $fatal(1, "%s: compander ratio must rise with u", path);
      table_x.push_back(table_y[k]);
      table_y.push_back(table_x[k]);
    end

    vdd_v = scalar_values[0];
    temp_c = scalar_values[1];
    iref_a = scalar_values[2];
    itun_a = scalar_values[3];
    iconst_a = scalar_values[4];
    ibias_a = scalar_values[5];
    ithmax_a = scalar_values[6];
    ithmin_a = scalar_values[7];
    td_high_s = scalar_values[8];
    td_low_s = scalar_values[9];
    over_trip_a = scalar_values[10];
    over_slew_v_s = scalar_values[11];
    release_a = scalar_values[12];
    period_s = scalar_values[13];
    slope_up_a_s = scalar_values[14];
    slope_down_a_s = scalar_values[15];
    if (iref_a <= 0.0 || itun_a <= 0.0 || iconst_a <= 0.0)
      $fatal(1, "%s: iref_a, itun_a and iconst_a must be positive", path);
  endtask

  // lookups keep the segment that they used last, so the next step usually needs no search
  real found_x, found_y, found_slope, found_low, found_high;

  function void find_segment(input int id, input real x);
    int first, last, k;
    first = table_first[id];
    last = first + table_rows[id] - 1;
    k = table_hint[id];
    while (k > first && x < table_x[k]) k--;
    while (k < last - 1 && x >= table_x[k+1]) k++;
    table_hint[id] = k;
    found_x = table_x[k];
    found_y = table_y[k];
    found_slope = (table_y[k+1] - table_y[k]) / (table_x[k+1] - table_x[k]);
    found_low = k == first ? -BIG : table_x[k];
    found_high = k == last - 1 ? BIG : table_x[k+1];
  endfunction

  function real interpolate(input int id, input real x);
    find_segment(id, x);
    return found_y + found_slope * (x - found_x);
  endfunction

  real ramp_x, ramp_y, ramp_slope, ramp_low, ramp_high;
  real amplifier_x, amplifier_y, amplifier_slope, amplifier_low, amplifier_high;
  real inverse_x, inverse_y, inverse_slope, inverse_low, inverse_high;

  // state of the loop
  int latch = UNKNOWN;
  real u, u_floor, tau, ramp_now;
  bit armed = 0;
  bit above_high = 0, below_low = 0, below_copy = 0, supply_low = 0;
  bit reset_request = 0, set_request = 0;
  bit reset_applied = 0, set_applied = 0;
  bit reset_pending = 0, set_pending = 0;
  real reset_due, set_due;

  // itri_out against a level is compared as u against the level taken back through the compander
  real u_high, u_low, u_trip, u_copy;
  real scale, rate, rate_step, copy_level;
  bit bias_changed = 1, iin_changed = 1;

  always @(vdd or vss or iref or itun) bias_changed = 1;
  always @(iin) iin_changed = 1;

  // a step whose u stays between the guards, with no event due, needs no walk through segments
  real guard_low, guard_high;
  int event_step = -1;

  // output edges waiting for their time
  real edge_time[$];
  bit edge_level[$];

  // timing noise, one seeded gaussian draw at each event, none unless asked for
  real jitter_bottom_s = 0.0, jitter_top_s = 0.0, jitter_up_s = 0.0, jitter_down_s = 0.0;
  real delay_high_s, delay_low_s;
  integer jitter_seed;

  function real ramp_value(input real x);
    if (x < ramp_low || x >= ramp_high) begin
      find_segment(latch == SET ? RAMP_UP : RAMP_DOWN, x);
      ramp_x = found_x;
      ramp_y = found_y;
      ramp_slope = found_slope;
      ramp_low = found_low;
      ramp_high = found_high;
    end
    return ramp_y + ramp_slope * (x - ramp_x);
  endfunction

  function real u_of_ratio(input real ln_ratio);
    if (ln_ratio < inverse_low || ln_ratio >= inverse_high) begin
      find_segment(INVERSE, ln_ratio);
      inverse_x = found_x;
      inverse_y = found_y;
      inverse_slope = found_slope;
      inverse_low = found_low;
      inverse_high = found_high;
    end
    return inverse_y + inverse_slope * (ln_ratio - inverse_x);
  endfunction

  task read_bias();
    bit low;
    bias_changed = 0;
    iin_changed = 1;
    scale = iref / iref_a;
    rate = itun / itun_a;
    rate_step = rate * STEP_S;
    low = iref < release_a || vdd - vss < 0.5 * vdd_v;
    if (low != supply_low) event_step = -1;
    supply_low = low;
  endtask

  task read_iin();
    real ln_ratio;
    iin_changed = 0;
    if (iin < amplifier_low || iin >= amplifier_high) begin
      find_segment(AMPLIFIER, iin);
      amplifier_x = found_x;
      amplifier_y = found_y;
      amplifier_slope = found_slope;
      amplifier_low = found_low;
      amplifier_high = found_high;
    end
    copy_level = scale * ibias_a + amplifier_y + amplifier_slope * (iin - amplifier_x);
    if (scale > 0.0 && copy_level > 0.0) begin
      ln_ratio = $ln(copy_level / (scale * iconst_a));
      u_copy = (ln_ratio >= inverse_low && ln_ratio < inverse_high)
             ? inverse_y + inverse_slope * (ln_ratio - inverse_x) : u_of_ratio(ln_ratio);
    end else
      u_copy = copy_level > 0.0 ? BIG : -BIG;
    if ((u < u_copy) != below_copy) event_step = -1;
  endtask

  // u_high and u_trip compare with >, the others with <, which decides the side of a tie
  task set_guards();
    guard_low = -BIG;
    guard_high = BIG;
    if (u_high < u) guard_low = u_high > guard_low ? u_high : guard_low;
    else guard_high = u_high < guard_high ? u_high : guard_high;
    if (u_low <= u) guard_low = u_low > guard_low ? u_low : guard_low;
    else guard_high = u_low < guard_high ? u_low : guard_high;
    if (u_floor <= u) guard_low = u_floor > guard_low ? u_floor : guard_low;
    if (u_trip < u) guard_high = -BIG;
    else guard_high = u_trip < guard_high ? u_trip : guard_high;
  endtask

  function int step_before(input real time_s);
    return time_s / STEP_S > 2.0e9 ? 2147483647 : $rtoi($floor(time_s / STEP_S)) - 1;
  endfunction

  function real crossing(input real t, input real h, input real start, input real stop, input real level);
    real fraction;
    fraction = (stop == start) ? 0.0 : (level - start) / (stop - start);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    return t + fraction * h;
  endfunction

  function real gaussian(input real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * $dist_normal(jitter_seed, 0, 1000000) * 1e-6;
  endfunction

  function real draw_delay(input real delay, input real sigma);
    real drawn;
    if (sigma == 0.0) return delay;
    drawn = delay + gaussian(sigma);
    return drawn > 0.0 ? drawn : 0.0;
  endfunction

  // An edge that comes while the opposite edge still waits cancels both, as an inertial delay
  // does, because the comparator and its buffer cannot pass a pulse shorter than their delay.
  task schedule_edge(input real time_s, input bit level);
    if (edge_time.size() > 0) begin
      void'(edge_time.pop_back());
      void'(edge_level.pop_back());
      return;
    end
    if (level == pdm) return;
    edge_time.push_back(time_s);
    edge_level.push_back(level);
  endtask

  task set_latch(input int state);
    if (state == latch) return;
    latch = state;
    tau = 0.0;
    ramp_low = BIG;
    ramp_now = ramp_value(0.0);
  endtask

  task apply_due(input real t);
    if (reset_pending && reset_due <= t) begin
      reset_pending = 0;
      reset_applied = 1;
    end
    if (set_pending && set_due <= t) begin
      set_pending = 0;
      set_applied = 1;
    end
    if (reset_applied) set_latch(RESET);
    else if (set_applied) set_latch(SET);
  endtask

  task update_requests(input real t);
    bit reset_now, set_now;
    reset_now = supply_low || above_high;
    set_now = below_low;
    if (reset_now && !reset_request) begin
      reset_pending = 1;
      reset_due = t + delay_high_s;
      delay_high_s = draw_delay(td_high_s, jitter_top_s);
    end
    if (!reset_now) begin
      reset_pending = 0;
      reset_applied = 0;
    end
    if (set_now && !set_request) begin
      set_pending = 1;
      set_due = t + delay_low_s;
      delay_low_s = draw_delay(td_low_s, jitter_bottom_s);
    end
    if (!set_now) begin
      set_pending = 0;
      set_applied = 0;
    end
    reset_request = reset_now;
    set_request = set_now;
  endtask

  task update_output(input real t, input bit below);
    real delay;
    if (below != below_copy && armed && scale > 0.0) begin
      delay = interpolate(below ? TD_RISE : TD_FALL, copy_level / scale);
      delay = draw_delay(delay > 0.0 ? delay : 0.0, below ? jitter_down_s : jitter_up_s);
      schedule_edge(t + delay, below);
    end
    below_copy = below;
    if (!below && !supply_low) armed = 1;
  endtask

  // u, tau and the ramp value after h seconds in the present slope state
  real advanced_u, advanced_tau, advanced_ramp;

  task advance(input real h);
    advanced_u = u;
    advanced_tau = tau;
    advanced_ramp = ramp_now;
    if (latch == UNKNOWN) return;
    advanced_tau = tau + rate * h;
    advanced_ramp = ramp_value(advanced_tau);
    advanced_u = u + advanced_ramp - ramp_now;
    if (u > u_trip) advanced_u = advanced_u - over_slew_v_s * h;
    if (advanced_u < u_floor) advanced_u = u_floor;
  endtask

  // a step with a crossing or a latch event in it is walked in segments between events
  task run_step(input real t0);
    real t, t_end, t_next, t_cut, h, cross_high, cross_low, cross_copy;
    bit high_crosses, low_crosses, copy_crosses;

    above_high = u > u_high;
    below_low = u < u_low;
    update_requests(t0);
    update_output(t0, u < u_copy);
    apply_due(t0);

    t = t0;
    t_end = t0 + STEP_S;
    while (t < t_end) begin
      t_next = t_end;
      if (reset_pending && reset_due < t_next) t_next = reset_due;
      if (set_pending && set_due < t_next) t_next = set_due;
      h = t_next - t;
      advance(h);

      high_crosses = (advanced_u > u_high) != above_high;
      low_crosses = (advanced_u < u_low) != below_low;
      copy_crosses = (advanced_u < u_copy) != below_copy;
      cross_high = crossing(t, h, u, advanced_u, u_high);
      cross_low = crossing(t, h, u, advanced_u, u_low);
      cross_copy = crossing(t, h, u, advanced_u, u_copy);

      // a request applied inside the segment, or a reset let go while set is applied, ends it early
      t_cut = t_next;
      if (high_crosses && !above_high && !supply_low && cross_high + delay_high_s < t_cut)
        t_cut = cross_high + delay_high_s;
      if (high_crosses && above_high && !supply_low && set_applied && cross_high < t_cut)
        t_cut = cross_high;
      if (low_crosses && !below_low && cross_low + delay_low_s < t_cut)
        t_cut = cross_low + delay_low_s;
      if (t_cut < t_next) begin
        t_next = t_cut;
        advance(t_next - t);
        high_crosses = high_crosses && cross_high <= t_next;
        low_crosses = low_crosses && cross_low <= t_next;
        copy_crosses = copy_crosses && cross_copy <= t_next;
      end

      u = advanced_u;
      tau = advanced_tau;
      ramp_now = advanced_ramp;
      if (high_crosses) begin
        above_high = !above_high;
        update_requests(cross_high);
      end
      if (low_crosses) begin
        below_low = !below_low;
        update_requests(cross_low);
      end
      if (copy_crosses) update_output(cross_copy, !below_copy);
      apply_due(t_next);
      t = t_next;
    end

    set_guards();
    event_step = 2147483647;
    if (reset_pending) event_step = step_before(reset_due);
    if (set_pending && step_before(set_due) < event_step) event_step = step_before(set_due);
    if (edge_time.size() > 0 && step_before(edge_time[0]) < event_step) event_step = step_before(edge_time[0]);
    if (latch == UNKNOWN) event_step = -1;
  endtask

  // numbers given as plusargs are read as the parameter file's are
  function real plusarg_number(input string name, input real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (read_number(text) != 0) $fatal(1, "pdm_modulator: +%s=%s is not a number", name, text);
    return number_value;
  endfunction

  task read_noise();
    string text;
    jitter_bottom_s = 1e-9 * plusarg_number("noise_jitter_bottom_ns", 0.0);
    jitter_up_s = 1e-9 * plusarg_number("noise_jitter_crossing_up_ns", 0.0);
    jitter_top_s = 1e-9 * plusarg_number("noise_jitter_top_ns", 0.0);
    jitter_down_s = 1e-9 * plusarg_number("noise_jitter_crossing_down_ns", 0.0);
    if (jitter_bottom_s < 0.0 || jitter_up_s < 0.0 || jitter_top_s < 0.0 || jitter_down_s < 0.0)
      $fatal(1, "pdm_modulator: a timing noise must not be negative");
    jitter_seed = 0;
    if ($value$plusargs("seed=%s", text)) begin
      if (text.len() == 0 || text.len() > 9) $fatal(1, "pdm_modulator: +seed=%s is not a seed", text);
      for (int k = 0; k < text.len(); k++)
        if (!is_digit(text[k])) $fatal(1, "pdm_modulator: +seed=%s is not a seed", text);
      jitter_seed = text.atoi();
    end else if (jitter_bottom_s + jitter_up_s + jitter_top_s + jitter_down_s > 0.0)
      $fatal(1, "pdm_modulator: timing noise needs a +seed=");
    delay_high_s = draw_delay(td_high_s, jitter_top_s);
    delay_low_s = draw_delay(td_low_s, jitter_bottom_s);
  endtask

  int step_index;
  real step_end_ns, tau_next, ramp_next, u_next;

  assign pdm_b = !pdm;

  initial begin
    pdm = 1'b0;
    read_parameters();
    read_noise();
    u_floor = table_x[table_first[COMPANDER]];
    u_high = u_of_ratio($ln(ithmax_a / iconst_a));
    u_low = u_of_ratio($ln(ithmin_a / iconst_a));
    u_trip = u_of_ratio($ln(over_trip_a / iconst_a));
    u = u_floor;
    tau = 0.0;
    ramp_now = 0.0;
    amplifier_low = BIG;
    inverse_low = BIG;
    ramp_low = BIG;
    ready = 1;

    // let the testbench set its inputs for time zero first
    #0;

    // the loop runs one step ahead of time, so that an edge inside the step is placed at its own time
    step_index = 0;
    forever begin
      if (bias_changed) read_bias();
      if (iin_changed) read_iin();

      tau_next = tau + rate_step;
      ramp_next = tau_next < ramp_high ? ramp_y + ramp_slope * (tau_next - ramp_x) : ramp_value(tau_next);
      u_next = u + ramp_next - ramp_now;
      if (step_index < event_step && u_next > guard_low && u_next < guard_high && (u_next < u_copy) == below_copy) begin
        u = u_next;
        tau = tau_next;
        ramp_now = ramp_next;
        #10;
      end else begin
        run_step(step_index * STEP_S);
        step_end_ns = (step_index + 1) * STEP_S * 1e9;
        while (edge_time.size() > 0 && edge_time[0] * 1e9 <= step_end_ns) begin
          if (edge_time[0] * 1e9 > $realtime) #(edge_time[0] * 1e9 - $realtime);
          pdm = edge_level.pop_front();
          void'(edge_time.pop_front());
        end
        #(step_end_ns - $realtime);
      end
      step_index++;
    end
  end

endmodule
