// ---------------------------------------------------------------------------
// intact_model_pkg.sv : fitted block tables, reader and interpolation
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

package intact_model_pkg;

  // ================================================================ sizes
  localparam int MAX_POINTS = 64;
  localparam int MAX_ROWS   = 1024;
  localparam int MAX_SETS   = 32;
  localparam int MAX_TEMPS  = 16;
  localparam int CODES      = 32;

  // ================================================================ tables
  string corner_name;
  real   vdd_nom, temp_nom, ref_hz;

  // oscillator rows as read
  int    osc_k, osc_rows;
  real   osc_v      [MAX_POINTS];
  real   row_temp   [MAX_ROWS];
  real   row_vdd    [MAX_ROWS];
  int    row_code   [MAX_ROWS];
  real   row_f      [MAX_ROWS][MAX_POINTS];

  // reference rows and ratio sets, filled by prepare()
  real   ref_f      [CODES][MAX_POINTS];
  int    set_count;
  real   set_temp   [MAX_SETS];
  real   set_vdd    [MAX_SETS];
  real   set_ratio  [MAX_SETS][CODES][MAX_POINTS];

  // pump
  int    pump_k, up_rows, dn_rows;
  real   pump_v     [MAX_POINTS];
  real   up_temp    [MAX_TEMPS];
  real   up_i       [MAX_TEMPS][MAX_POINTS];
  real   dn_temp    [MAX_TEMPS];
  real   dn_i       [MAX_TEMPS][MAX_POINTS];

  // PFD, filter, varactor load, comparators, delays
  int    reset_rows, cvar_k, cmp_rows;
  real   reset_temp [MAX_TEMPS];
  real   reset_s    [MAX_TEMPS];
  real   filter_r, filter_c1, filter_c2;
  real   isolation_r, isolation_c;
  real   frac_r_scale, frac_icp_scale;   // fractional loop setting against the integer one
  real   cvar_v     [MAX_POINTS];
  real   cvar_f     [MAX_POINTS];
  real   cmp_temp   [MAX_TEMPS];
  real   cmp_vl     [MAX_TEMPS];
  real   cmp_vh     [MAX_TEMPS];
  real   div_delay_s, ref_delay_s, bias_start_s, vco_start_s;

  int    read_errors;
  bit    loaded;

  // ================================================================ time
  // Inside a larger expression, $realtime is truncated to whole time units by
  // this Verilator (5.046), so every reading of the time goes through here.
  function automatic real now_ns();
    return $realtime;
  endfunction

  // ================================================================ interpolation helpers
  localparam int GRID_OSC  = 0;
  localparam int GRID_PUMP = 1;
  localparam int GRID_CVAR = 2;

  function automatic real lerp(real x0, real y0, real x1, real y1, real x);
    if (x1 == x0) return y0;
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real grid_point(int which, int i);
    case (which)
      GRID_OSC:  return osc_v[i];
      GRID_PUMP: return pump_v[i];
      default:   return cvar_v[i];
    endcase
  endfunction

  function automatic int grid_size(int which);
    case (which)
      GRID_OSC:  return osc_k;
      GRID_PUMP: return pump_k;
      default:   return cvar_k;
    endcase
  endfunction

  // Segment and fraction on an ascending grid, held at the ends
  function automatic void locate(input int which, input real x, output int index, output real fraction);
    int k;
    k = grid_size(which);
    if (x <= grid_point(which, 0)) begin
      index = 0;
      fraction = 0.0;
    end else if (x >= grid_point(which, k - 1)) begin
      index = k - 2;
      fraction = 1.0;
    end else begin
      index = 0;
      while (x > grid_point(which, index + 1)) index++;
      fraction = (x - grid_point(which, index)) / (grid_point(which, index + 1) - grid_point(which, index));
    end
  endfunction

  // ================================================================ oscillator
  function automatic real ref_row(int code, real v);
    int   index;
    real  fraction;
    locate(GRID_OSC, v, index, fraction);
    return ref_f[code][index] + fraction * (ref_f[code][index+1] - ref_f[code][index]);
  endfunction

  function automatic real set_at(int set, int code, real v);
    int   index;
    real  fraction;
    locate(GRID_OSC, v, index, fraction);
    return set_ratio[set][code][index]
         + fraction * (set_ratio[set][code][index+1] - set_ratio[set][code][index]);
  endfunction

  // Temperature ratio at vdd_nom, piecewise linear through (temp_nom, 1)
  function automatic real temp_ratio(int code, real v, real temp);
    real  below_t, above_t, below_r, above_r;
    bit   have_below, have_above;
    have_below = 0;
    have_above = 0;
    below_t = 0.0; above_t = 0.0; below_r = 1.0; above_r = 1.0;
    for (int s = -1; s < set_count; s++) begin
      real t, r;
      if (s >= 0 && set_vdd[s] != vdd_nom) continue;
      t = (s < 0) ? temp_nom : set_temp[s];
      r = (s < 0) ? 1.0 : set_at(s, code, v);
      if (t <= temp && (!have_below || t > below_t)) begin
        below_t = t; below_r = r; have_below = 1;
      end
      if (t >= temp && (!have_above || t < above_t)) begin
        above_t = t; above_r = r; have_above = 1;
      end
    end
    if (!have_below) return above_r;
    if (!have_above) return below_r;
    return lerp(below_t, below_r, above_t, above_r, temp);
  endfunction

  // Supply ratio of one off-nominal supply, piecewise linear in temperature
  function automatic real supply_set_ratio(real supply, int code, real v, real temp);
    real  below_t, above_t, below_r, above_r;
    bit   have_below, have_above;
    have_below = 0;
    have_above = 0;
    below_t = 0.0; above_t = 0.0; below_r = 1.0; above_r = 1.0;
    for (int s = 0; s < set_count; s++) begin
      real t, r;
      if (set_vdd[s] != supply) continue;
      t = set_temp[s];
      r = set_at(s, code, v) / temp_ratio(code, v, t);
      if (t <= temp && (!have_below || t > below_t)) begin
        below_t = t; below_r = r; have_below = 1;
      end
      if (t >= temp && (!have_above || t < above_t)) begin
        above_t = t; above_r = r; have_above = 1;
      end
    end
    if (!have_below) return above_r;
    if (!have_above) return below_r;
    return lerp(below_t, below_r, above_t, above_r, temp);
  endfunction

  // Supply ratio, linear through (vdd_nom, 1) and the nearest measured supplies
  function automatic real supply_ratio(int code, real v, real temp, real vdd);
    real  below_v, above_v, below_r, above_r, lowest, highest;
    bit   have_below, have_above;
    have_below = 0;
    have_above = 0;
    below_v = vdd_nom; above_v = vdd_nom; below_r = 1.0; above_r = 1.0;
    lowest = vdd_nom;
    highest = vdd_nom;
    for (int s = 0; s < set_count; s++) begin
      if (set_vdd[s] < lowest) lowest = set_vdd[s];
      if (set_vdd[s] > highest) highest = set_vdd[s];
    end
    if (lowest == highest) return 1.0;
    // the segment holding vdd, or the end segment for a supply outside the rows
    for (int s = -1; s < set_count; s++) begin
      real supply;
      supply = (s < 0) ? vdd_nom : set_vdd[s];
      if (supply <= vdd && (!have_below || supply > below_v)) begin
        below_v = supply; have_below = 1;
      end
      if (supply >= vdd && (!have_above || supply < above_v)) begin
        above_v = supply; have_above = 1;
      end
    end
    if (!have_below) begin
      below_v = lowest;
      above_v = lowest;
      for (int s = -1; s < set_count; s++) begin
        real supply;
        supply = (s < 0) ? vdd_nom : set_vdd[s];
        if (supply > below_v && (above_v == below_v || supply < above_v)) above_v = supply;
      end
    end else if (!have_above) begin
      above_v = highest;
      below_v = highest;
      for (int s = -1; s < set_count; s++) begin
        real supply;
        supply = (s < 0) ? vdd_nom : set_vdd[s];
        if (supply < above_v && (below_v == above_v || supply > below_v)) below_v = supply;
      end
    end
    below_r = (below_v == vdd_nom) ? 1.0 : supply_set_ratio(below_v, code, v, temp);
    above_r = (above_v == vdd_nom) ? 1.0 : supply_set_ratio(above_v, code, v, temp);
    return lerp(below_v, below_r, above_v, above_r, vdd);
  endfunction

  // Tank frequency of a band, before osc_scale
  function automatic real osc_freq(int code, real v, real temp, real vdd);
    return ref_row(code, v) * temp_ratio(code, v, temp) * supply_ratio(code, v, temp, vdd);
  endfunction

  // ================================================================ pump, PFD, comparators
  localparam int ROWS_UP    = 0;
  localparam int ROWS_DN    = 1;
  localparam int ROWS_RESET = 2;
  localparam int ROWS_VL    = 3;
  localparam int ROWS_VH    = 4;

  function automatic int row_count(int which);
    case (which)
      ROWS_UP:    return up_rows;
      ROWS_DN:    return dn_rows;
      ROWS_RESET: return reset_rows;
      default:    return cmp_rows;
    endcase
  endfunction

  function automatic real row_temperature(int which, int row);
    case (which)
      ROWS_UP:    return up_temp[row];
      ROWS_DN:    return dn_temp[row];
      ROWS_RESET: return reset_temp[row];
      default:    return cmp_temp[row];
    endcase
  endfunction

  function automatic real row_value(int which, int row, real v);
    int  index;
    real fraction;
    case (which)
      ROWS_UP, ROWS_DN: begin
        locate(GRID_PUMP, v, index, fraction);
        if (which == ROWS_UP) return up_i[row][index] + fraction * (up_i[row][index+1] - up_i[row][index]);
        return dn_i[row][index] + fraction * (dn_i[row][index+1] - dn_i[row][index]);
      end
      ROWS_RESET: return reset_s[row];
      ROWS_VL:    return cmp_vl[row];
      default:    return cmp_vh[row];
    endcase
  endfunction

  // Rows of one key at several temperatures, piecewise linear, flat past the ends
  function automatic real by_temp(int which, real v, real temp);
    int lower, upper;
    lower = -1;
    upper = -1;
    for (int r = 0; r < row_count(which); r++) begin
      real t;
      t = row_temperature(which, r);
      if (t <= temp && (lower < 0 || t > row_temperature(which, lower))) lower = r;
      if (t >= temp && (upper < 0 || t < row_temperature(which, upper))) upper = r;
    end
    if (lower < 0) return row_value(which, upper, v);
    if (upper < 0) return row_value(which, lower, v);
    return lerp(row_temperature(which, lower), row_value(which, lower, v),
                row_temperature(which, upper), row_value(which, upper, v), temp);
  endfunction

  // The pump current follows VDD/R, and the UP source's headroom is counted
  // from the rail. Past the measured grid the current falls linearly to zero
  // at the rail it runs into, so vctrl can never leave the supply.
  function automatic real pump_up(real v, real temp, real vdd);
    real shifted, current, last;
    shifted = v + (vdd_nom - vdd);
    current = by_temp(ROWS_UP, shifted, temp) * vdd / vdd_nom;
    last = pump_v[pump_k-1];
    if (shifted >= vdd_nom) current = 0.0;
    else if (shifted > last) current *= (vdd_nom - shifted) / (vdd_nom - last);
    return (current > 0.0) ? current : 0.0;
  endfunction

  function automatic real pump_dn(real v, real temp, real vdd);
    real current, first;
    current = by_temp(ROWS_DN, v, temp) * vdd / vdd_nom;
    first = pump_v[0];
    if (v <= 0.0) current = 0.0;
    else if (v < first) current *= v / first;
    return (current > 0.0) ? current : 0.0;
  endfunction

  function automatic real reset_at(real temp);
    return by_temp(ROWS_RESET, 0.0, temp);
  endfunction

  function automatic real cvar_at(real v);
    int  index;
    real fraction;
    locate(GRID_CVAR, v, index, fraction);
    return cvar_f[index] + fraction * (cvar_f[index+1] - cvar_f[index]);
  endfunction

  function automatic real window_low(real temp, real vdd);
    return by_temp(ROWS_VL, 0.0, temp) * vdd / vdd_nom;
  endfunction

  function automatic real window_high(real temp, real vdd);
    return by_temp(ROWS_VH, 0.0, temp) * vdd / vdd_nom;
  endfunction

  // ================================================================ reader
  localparam string REQUIRED [20] = '{
    "corner", "vdd_nom", "temp_nom", "ref_hz", "osc_points", "osc", "pump_points", "pump_up",
    "pump_dn", "reset_s", "filter", "isolation", "frac_setting", "cvar_points", "cvar", "cmp",
    "div_delay_s", "ref_delay_s", "bias_start_s", "vco_start_s"
  };

  function automatic void complain(string where, string what);
    $display("params: %s: %s", where, what);
    read_errors++;
  endfunction

  function automatic bit is_number(string word);
    bit digits, point, exponent;
    int i;
    digits = 0; point = 0; exponent = 0;
    i = 0;
    if (word.len() == 0) return 0;
    if (word[0] == "-" || word[0] == "+") i = 1;
    for (; i < word.len(); i++) begin
      byte c;
      c = word[i];
      if (c >= "0" && c <= "9") digits = 1;
      else if (c == "." && !point && !exponent) point = 1;
      else if ((c == "e" || c == "E") && digits && !exponent) begin
        exponent = 1;
        digits = 0;
        if (i + 1 < word.len() && (word[i+1] == "-" || word[i+1] == "+")) i++;
      end else return 0;
    end
    return digits;
  endfunction

  function automatic void split(string line, ref string words [$]);
    string word;
    words.delete();
    word = "";
    for (int i = 0; i < line.len(); i++) begin
      byte c;
      c = line[i];
      if (c == "#") break;
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else word = {word, string'(c)};
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  // Numbers after the key; a word that is not a number is an error
  function automatic bit numbers(string where, const ref string words [$], ref real values [$]);
    values.delete();
    for (int i = 1; i < words.size(); i++) begin
      if (!is_number(words[i])) begin
        complain(where, {"not a number: ", words[i]});
        return 0;
      end
      values.push_back(words[i].atoreal());
    end
    return 1;
  endfunction

  function automatic bit grid(string where, const ref real values [$], input int which);
    int  k;
    real points [MAX_POINTS];
    if (values.size() < 1 || values[0] != $rtoi(values[0]) || values[0] < 2 || values[0] > MAX_POINTS) begin
      complain(where, "grid size must be a whole number from 2 to 64");
      return 0;
    end
    if (values.size() != $rtoi(values[0]) + 1) begin
      complain(where, "grid holds another number of points than its size");
      return 0;
    end
    k = $rtoi(values[0]);
    for (int i = 0; i < k; i++) begin
      points[i] = values[i+1];
      if (i > 0 && points[i] <= points[i-1]) begin
        complain(where, "grid does not ascend");
        return 0;
      end
    end
    case (which)
      GRID_OSC:  begin osc_v = points;  osc_k = k;  end
      GRID_PUMP: begin pump_v = points; pump_k = k; end
      default:   begin cvar_v = points; cvar_k = k; end
    endcase
    return 1;
  endfunction

  function automatic void parse_line(string where, string line, ref int seen [string]);
    string  key;
    string  words [$];
    real    values [$];

    split(line, words);
    if (words.size() == 0) return;
    key = words[0];
    if (key != "corner" && !numbers(where, words, values)) return;
    if (seen.exists(key)) seen[key]++;
    else seen[key] = 1;

    case (key)
      "corner":      if (words.size() != 2) complain(where, "corner needs one name");
                     else corner_name = words[1];
      "vdd_nom":     if (values.size() != 1) complain(where, "short or long line");
                     else vdd_nom = values[0];
      "temp_nom":    if (values.size() != 1) complain(where, "short or long line");
                     else temp_nom = values[0];
      "ref_hz":      if (values.size() != 1) complain(where, "short or long line");
                     else ref_hz = values[0];
      "osc_points":  void'(grid(where, values, GRID_OSC));
      "pump_points": void'(grid(where, values, GRID_PUMP));
      "cvar_points": void'(grid(where, values, GRID_CVAR));
      "osc": begin
        if (osc_k == 0) complain(where, "osc row before osc_points");
        else if (values.size() != osc_k + 3) complain(where, "osc row of the wrong length");
        else if (osc_rows == MAX_ROWS) complain(where, "too many osc rows");
        else if (values[2] != $rtoi(values[2]) || values[2] < 0 || values[2] >= CODES)
          complain(where, "band code outside 0 to 31");
        else begin
          row_temp[osc_rows] = values[0];
          row_vdd[osc_rows] = values[1];
          row_code[osc_rows] = $rtoi(values[2]);
          for (int k = 0; k < osc_k; k++) begin
            row_f[osc_rows][k] = values[k+3];
            if (!(values[k+3] > 0.0)) complain(where, "frequency not positive");
          end
          osc_rows++;
        end
      end
      "pump_up", "pump_dn": begin
        if (pump_k == 0) complain(where, "pump row before pump_points");
        else if (values.size() != pump_k + 1) complain(where, "pump row of the wrong length");
        else if ((key == "pump_up" ? up_rows : dn_rows) == MAX_TEMPS) complain(where, "too many pump rows");
        else if (key == "pump_up") begin
          up_temp[up_rows] = values[0];
          for (int k = 0; k < pump_k; k++) up_i[up_rows][k] = values[k+1];
          up_rows++;
        end else begin
          dn_temp[dn_rows] = values[0];
          for (int k = 0; k < pump_k; k++) dn_i[dn_rows][k] = values[k+1];
          dn_rows++;
        end
      end
      "reset_s": begin
        if (values.size() != 2) complain(where, "short or long line");
        else if (reset_rows == MAX_TEMPS) complain(where, "too many reset rows");
        else begin
          reset_temp[reset_rows] = values[0];
          reset_s[reset_rows] = values[1];
          reset_rows++;
        end
      end
      "filter": begin
        if (values.size() != 3) complain(where, "filter needs R, C1 and C2");
        else begin
          filter_r = values[0];
          filter_c1 = values[1];
          filter_c2 = values[2];
        end
      end
      "isolation": begin
        if (values.size() != 2) complain(where, "isolation needs R and C");
        else if (values[0] <= 0.0 || values[1] <= 0.0) complain(where, "isolation R and C must be positive");
        else begin
          isolation_r = values[0];
          isolation_c = values[1];
        end
      end
      "frac_setting": begin
        if (values.size() != 2) complain(where, "frac_setting needs the R and Icp scales");
        else if (values[0] <= 0.0 || values[1] <= 0.0) complain(where, "frac_setting scales must be positive");
        else begin
          frac_r_scale = values[0];
          frac_icp_scale = values[1];
        end
      end
      "cvar": begin
        if (cvar_k == 0) complain(where, "cvar before cvar_points");
        else if (values.size() != cvar_k) complain(where, "cvar of the wrong length");
        else for (int k = 0; k < cvar_k; k++) cvar_f[k] = values[k];
      end
      "cmp": begin
        if (values.size() != 3) complain(where, "cmp needs a temperature, VL and VH");
        else if (cmp_rows == MAX_TEMPS) complain(where, "too many cmp rows");
        else begin
          cmp_temp[cmp_rows] = values[0];
          cmp_vl[cmp_rows] = values[1];
          cmp_vh[cmp_rows] = values[2];
          cmp_rows++;
        end
      end
      "div_delay_s", "ref_delay_s", "bias_start_s", "vco_start_s": begin
        if (values.size() != 1) complain(where, "short or long line");
        else case (key)
          "div_delay_s":  div_delay_s = values[0];
          "ref_delay_s":  ref_delay_s = values[0];
          "bias_start_s": bias_start_s = values[0];
          default:        vco_start_s = values[0];
        endcase
      end
      default: complain(where, {"unknown key ", key});
    endcase
  endfunction

  function automatic void finish(string where, ref int seen [string]);
    foreach (REQUIRED[i]) if (!seen.exists(REQUIRED[i])) complain(where, {"missing key ", REQUIRED[i]});
    if (read_errors == 0) prepare(where);
  endfunction

  function automatic void clear();
    read_errors = 0;
    osc_k = 0; pump_k = 0; cvar_k = 0;
    osc_rows = 0; up_rows = 0; dn_rows = 0; reset_rows = 0; cmp_rows = 0;
  endfunction

  function automatic void read_file(string path);
    int     fd, line_no;
    string  line;
    int     seen [string];

    clear();
    fd = $fopen(path, "r");
    if (fd == 0) begin
      complain(path, "cannot be opened");
      return;
    end
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_no++;
      parse_line($sformatf("%s:%0d", path, line_no), line, seen);
    end
    $fclose(fd);
    finish(path, seen);
  endfunction

  function automatic void read_builtin();
    int seen [string];
    clear();
    foreach (BUILTIN[i]) parse_line($sformatf("built-in line %0d", i + 1), BUILTIN[i], seen);
    finish("built-in table", seen);
  endfunction

  // ================================================================ ratio sets
  function automatic void prepare(string where);
    bit  have [CODES];
    int  set;
    real ratio [CODES][MAX_POINTS];
    bit  measured [CODES];

    foreach (have[c]) have[c] = 0;
    for (int r = 0; r < osc_rows; r++) begin
      if (row_temp[r] == temp_nom && row_vdd[r] == vdd_nom) begin
        for (int k = 0; k < osc_k; k++) ref_f[row_code[r]][k] = row_f[r][k];
        have[row_code[r]] = 1;
      end
    end
    foreach (have[c]) if (!have[c]) complain(where, $sformatf("no osc row at temp_nom and vdd_nom for band %0d", c));
    if (read_errors != 0) return;

    // one set for each other (temperature, supply), codes between measured ones by linear ratio
    set_count = 0;
    for (int r = 0; r < osc_rows; r++) begin
      bit known;
      if (row_temp[r] == temp_nom && row_vdd[r] == vdd_nom) continue;
      known = 0;
      for (int s = 0; s < set_count; s++) if (set_temp[s] == row_temp[r] && set_vdd[s] == row_vdd[r]) known = 1;
      if (known) continue;
      if (set_count == MAX_SETS) begin
        complain(where, "too many osc conditions");
        return;
      end
      set = set_count++;
      set_temp[set] = row_temp[r];
      set_vdd[set] = row_vdd[r];
      foreach (measured[c]) measured[c] = 0;
      for (int q = 0; q < osc_rows; q++) begin
        if (row_temp[q] != row_temp[r] || row_vdd[q] != row_vdd[r]) continue;
        measured[row_code[q]] = 1;
        for (int k = 0; k < osc_k; k++) ratio[row_code[q]][k] = row_f[q][k] / ref_f[row_code[q]][k];
      end
      for (int c = 0; c < CODES; c++) begin
        int below, above;
        below = -1;
        above = -1;
        for (int m = c; m >= 0; m--) if (measured[m]) begin below = m; break; end
        for (int m = c; m < CODES; m++) if (measured[m]) begin above = m; break; end
        for (int k = 0; k < osc_k; k++) begin
          if (below < 0) set_ratio[set][c][k] = ratio[above][k];
          else if (above < 0 || above == below) set_ratio[set][c][k] = ratio[below][k];
          else set_ratio[set][c][k] = lerp(below, ratio[below][k], above, ratio[above][k], c);
        end
      end
    end
  endfunction

  // ================================================================ loading
  // Called by every module that needs the tables; the first call reads them
  function automatic void load();
    string path;
    if (loaded) return;
    loaded = 1;
    if ($value$plusargs("params=%s", path)) read_file(path);
    else read_builtin();
  endfunction

  `include "intact_model_builtin.svh"

endpackage
