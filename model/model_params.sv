// Model parameters and block equations

`timescale 1ps/1fs

package model_params;

  // Fitted figures, in seconds and hertz as the file gives them
  string corner = "";
  real   temp_c;
  real   tdc_step;
  real   tdc_middle;
  real   tdc_range_low;
  real   tdc_range_high;
  real   release_delay;
  real   div_delay;
  real   ckr_delay;
  real   refr_delay;
  real   amp_settle;
  real   dco_tempco;
  bit    tempco_given;
  real   law_a;
  real   law_b;
  real   law_c;
  real   fit_error_dco;

  // Measured bands: one row of frequencies a coarse code, at the table's fine codes
  int    table_fine[$];
  bit    table_present[32];
  real   table_frequency[32][$];

  // Capacitance of each fine bit in fine steps (dco_fine_weights w0 ... w7),
  // binary unless the file gives weights
  real   fine_weight[8] = '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0};

  // Delay of REF into the TDC at each dither code less the mean of the eight
  // (dither_delays d0 ... d7, in seconds), from the fitted dither cell
  real   dither_delays[8];
  bit    dither_given;

  string errors[$];

  // Names the file must give. It may also give dco_fine_weights, fit_error_*
  // figures, dither_delays and dco_tempco; without dco_tempco the model runs
  // only at the file's temperature
  localparam int REQUIRED_COUNT = 16;
  localparam string REQUIRED[REQUIRED_COUNT] = '{
    "corner", "temp", "dco_law_a", "dco_law_b", "dco_law_c",
    "tdc_step", "tdc_middle", "tdc_range_low", "tdc_range_high", "release_delay",
    "div_delay", "ckr_delay", "refr_delay", "amp_settle", "fit_error_dco",
    "dco_table_coarse"
  };

  function automatic void fail(string message);
    errors.push_back(message);
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Split a line at white space
  function automatic void split(string line, ref string tokens[$]);
    int start;
    tokens.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line.getc(i))) begin
        if (start >= 0)
          tokens.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  // Accept a decimal number with an optional exponent and nothing else
  function automatic bit is_number(string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-"))
      i++;
    while (i < text.len() && is_digit(text.getc(i))) begin
      i++;
      digits++;
    end
    if (i < text.len() && text.getc(i) == ".") begin
      i++;
      while (i < text.len() && is_digit(text.getc(i))) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-"))
        i++;
      while (i < text.len() && is_digit(text.getc(i))) begin
        i++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_integer(string text);
    if (text.len() == 0)
      return 0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text.getc(i)))
        return 0;
    return 1;
  endfunction

  // Read the values of one line as numbers
  function automatic bit numbers(string name, string tokens[$], int count, ref real values[$]);
    values.delete();
    if (count > 0 && tokens.size() != count + 1) begin
      fail($sformatf("%s takes %0d values, the file gives %0d", name, count, tokens.size() - 1));
      return 0;
    end
    if (tokens.size() < 2) begin
      fail($sformatf("%s has no value", name));
      return 0;
    end
    for (int i = 1; i < tokens.size(); i++) begin
      if (!is_number(tokens[i])) begin
        fail($sformatf("%s: '%s' is not a number", name, tokens[i]));
        return 0;
      end
      values.push_back(tokens[i].atoreal());
    end
    return 1;
  endfunction

  function automatic int band_of(string name);
    string digits;
    digits = name.substr(6, name.len() - 1);
    if (name.len() < 7 || !is_integer(digits) || digits.atoi() > 31)
      return -1;
    return digits.atoi();
  endfunction

  // Read the parameter file and check it
  function automatic void load(string path);
    int    file;
    int    line_number;
    string line;
    string tokens[$];
    string name;
    real   values[$];
    bit    seen[string];
    int    bands[$];
    int    cut;

    errors.delete();
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("cannot open the parameter file '%s'", path));
      return;
    end

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;

      // Drop the comment
      cut = -1;
      for (int i = 0; i < line.len() && cut < 0; i++)
        if (line.getc(i) == "#")
          cut = i;
      if (cut >= 0)
        line = cut == 0 ? "" : line.substr(0, cut - 1);
      split(line, tokens);
      if (tokens.size() == 0)
        continue;

      name = tokens[0];
      if (seen.exists(name)) begin
        fail($sformatf("line %0d: %s given twice", line_number, name));
        continue;
      end
      seen[name] = 1;

      if (name == "corner") begin
        if (tokens.size() != 2)
          fail($sformatf("line %0d: corner takes one name", line_number));
        else
          corner = tokens[1];
      end else if (name == "dco_table_coarse") begin
        for (int i = 1; i < tokens.size(); i++) begin
          if (!is_integer(tokens[i]) || tokens[i].atoi() > 31)
            fail($sformatf("line %0d: coarse code '%s' is not 0 to 31", line_number, tokens[i]));
          else
            bands.push_back(tokens[i].atoi());
        end
      end else if (name == "dco_table_fine") begin
        for (int i = 1; i < tokens.size(); i++) begin
          if (!is_integer(tokens[i]) || tokens[i].atoi() > 255)
            fail($sformatf("line %0d: fine code '%s' is not 0 to 255", line_number, tokens[i]));
          else if (table_fine.size() > 0 && tokens[i].atoi() <= table_fine[$])
            fail($sformatf("line %0d: fine codes must rise", line_number));
          else
            table_fine.push_back(tokens[i].atoi());
        end
      end else if (name.len() > 6 && name.substr(0, 5) == "dco_f_") begin
        if (band_of(name) < 0) begin
          fail($sformatf("line %0d: unknown parameter %s", line_number, name));
        end else if (numbers(name, tokens, 0, values)) begin
          table_present[band_of(name)] = 1;
          table_frequency[band_of(name)] = values;
        end
      end else if (name == "dco_fine_weights") begin
        if (numbers(name, tokens, 8, values))
          foreach (fine_weight[k])
            fine_weight[k] = values[k];
      end else if (name == "dither_delays") begin
        if (numbers(name, tokens, 8, values)) begin
          foreach (dither_delays[k])
            dither_delays[k] = values[k];
          dither_given = 1;
        end
      end else if (name.len() > 10 && name.substr(0, 9) == "fit_error_") begin
        if (numbers(name, tokens, 1, values) && name == "fit_error_dco")
          fit_error_dco = values[0];
      end else begin
        if (!numbers(name, tokens, 1, values))
          continue;
        case (name)
          "temp":           temp_c = values[0];
          "dco_law_a":      law_a = values[0];
          "dco_law_b":      law_b = values[0];
          "dco_law_c":      law_c = values[0];
          "dco_tempco":     begin dco_tempco = values[0]; tempco_given = 1; end
          "tdc_step":       tdc_step = values[0];
          "tdc_middle":     tdc_middle = values[0];
          "tdc_range_low":  tdc_range_low = values[0];
          "tdc_range_high": tdc_range_high = values[0];
          "release_delay":  release_delay = values[0];
          "div_delay":      div_delay = values[0];
          "ckr_delay":      ckr_delay = values[0];
          "refr_delay":     refr_delay = values[0];
          "amp_settle":     amp_settle = values[0];
          default:          fail($sformatf("line %0d: unknown parameter %s", line_number, name));
        endcase
      end
    end
    $fclose(file);

    // Check that every figure is there and in range
    foreach (REQUIRED[i])
      if (!seen.exists(REQUIRED[i]))
        fail($sformatf("the file gives no %s", REQUIRED[i]));
    if (seen.exists("dco_table_coarse") && table_fine.size() < 2)
      fail("dco_table_fine needs at least two fine codes");
    foreach (bands[i]) begin
      if (!table_present[bands[i]])
        fail($sformatf("dco_table_coarse lists %0d but the file gives no dco_f_%0d", bands[i], bands[i]));
      else if (table_frequency[bands[i]].size() != table_fine.size())
        fail($sformatf("dco_f_%0d has %0d values for %0d fine codes", bands[i],
                       table_frequency[bands[i]].size(), table_fine.size()));
    end
    for (int band = 0; band < 32; band++) begin
      if (table_present[band] && !(band inside {bands}))
        fail($sformatf("dco_f_%0d is not listed in dco_table_coarse", band));
      foreach (table_frequency[band][i])
        if (table_frequency[band][i] < 1e9 || table_frequency[band][i] > 1e10)
          fail($sformatf("dco_f_%0d holds %g Hz", band, table_frequency[band][i]));
    end
    if (errors.size() > 0)
      return;
    if (tdc_step <= 0 || tdc_step > 50e-12)
      fail($sformatf("tdc_step %g is out of range", tdc_step));
    if (!(tdc_range_high < tdc_middle && tdc_middle < tdc_range_low))
      fail("the word must be all set below the middle code and all clear above it (tdc_range_high < tdc_middle < tdc_range_low)");
    if (ckr_delay <= tdc_range_low)
      fail("CKR must come after the end of the TDC range");
    if (release_delay < 0 || div_delay < 0 || refr_delay < 0 || amp_settle < 0)
      fail("delays must not be negative");
    if (law_a <= 0 || law_b <= 0 || law_c <= 0)
      fail("the 1/f^2 law must rise with both codes");
    for (int k = 0; k < 8; k++)
      if (fine_weight[k] <= 0)
        fail("fine bit weights must be positive");
    foreach (dither_delays[k])
      if (dither_delays[k] < -50e-12 || dither_delays[k] > 50e-12)
        fail($sformatf("dither_delays holds %g s, beyond 50 ps of the mean", dither_delays[k]));
    if (fine_capacitance(255) < 204.0 || fine_capacitance(255) > 306.0)
      fail($sformatf("dco_fine_weights sum to %g fine steps, not about 255", fine_capacitance(255)));
  endfunction

  // Fine bank capacitance in fine steps
  function automatic real fine_capacitance(int fine);
    real sum;
    sum = 0.0;
    for (int k = 0; k < 8; k++)
      if (fine[k])
        sum += fine_weight[k];
    return sum;
  endfunction

  // 1/f^2 in s^2, proportional to the tank capacitance, at the file's temperature
  function automatic real inverse_square(int coarse, real capacitance);
    real x0, x1, y0, y1;
    int  last;
    if (!table_present[coarse])
      return law_a + law_b * coarse + law_c * capacitance;

    // Interpolate the measured band, and extend its end segments
    last = table_fine.size() - 1;
    for (int i = 0; i < last; i++) begin
      x0 = fine_capacitance(table_fine[i]);
      x1 = fine_capacitance(table_fine[i + 1]);
      if (capacitance <= x1 || i == last - 1) begin
        y0 = 1.0 / (table_frequency[coarse][i] ** 2);
        y1 = 1.0 / (table_frequency[coarse][i + 1] ** 2);
        return y0 + (y1 - y0) * (capacitance - x0) / (x1 - x0);
      end
    end
    return 0.0;
  endfunction

  // DCO frequency in Hz. fine_gain scales the fine bank about fine = 0, and the
  // whole tank capacitance moves with temperature.
  function automatic real dco_frequency(int coarse, int fine, real temperature, real fine_gain);
    real bottom;
    real capacitance;
    bottom = inverse_square(coarse, 0.0);
    capacitance = bottom + fine_gain * (inverse_square(coarse, fine_capacitance(fine)) - bottom);
    capacitance *= 1.0 + dco_tempco * (temperature - temp_c);
    return 1.0 / $sqrt(capacitance);
  endfunction

  // Seeded generator (xorshift64*), the same on every simulator
  function automatic real uniform(ref longint unsigned state);
    longint unsigned x;
    x = state;
    x ^= x >> 12;
    x ^= x << 25;
    x ^= x >> 27;
    state = x;
    x = x * 64'h2545F4914F6CDD1D;
    return real'(x >> 11) / 9007199254740992.0;
  endfunction

  function automatic real normal(ref longint unsigned state);
    real u1, u2;
    u1 = uniform(state);
    u2 = uniform(state);
    if (u1 < 1e-300)
      u1 = 1e-300;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic longint unsigned seed_state(int seed, int stream);
    longint unsigned state;
    state = 64'h9E3779B97F4A7C15 * 64'(seed + 1) + 64'hD1B54A32D192ED03 * 64'(stream + 1);
    if (state == 0)
      state = 1;
    return state;
  endfunction

endpackage
