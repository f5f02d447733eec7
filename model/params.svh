// Loop parameters, one "name value" pair a line in SI units, "#" starting a comment.
class loop_params;

  real value[string];

  static function void names(ref string list[$]);
    list = '{
        "vbat", "vlogic", "vcm_ref", "vcm_r", "vcm_c",
        "rin", "rin_tap", "cf", "rfb", "c1", "r2", "cz", "c2", "int2_ref_ratio",
        "rtri", "ctri", "rdc", "car_ref_ratio",
        "int1_a0", "int1_gbw", "int1_iout_max", "int1_vout_min", "int1_vout_max",
        "int1_ps", "int1_ps_rate",
        "int2_a0", "int2_gbw", "int2_iout_max", "int2_vout_min", "int2_vout_max",
        "int2_ps", "int2_ps_rate",
        "car_a0", "car_gbw", "car_iout_max", "car_vout_min", "car_vout_max",
        "car_ps", "car_ps_rate",
        "int1_offset_p", "int1_offset_n", "int2_offset_p", "int2_offset_n",
        "comp_offset_p", "comp_offset_n", "comp_hyst", "delay_rise", "delay_fall", "dead_rise",
        "dead_fall", "ron_p", "ron_n", "r_load", "l_load"};
  endfunction

  static function bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  static function bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // [+-] digits [. digits] [e [+-] digits], with digits on at least one side of the point
  static function bit is_number(string text);
    int position = 0;
    int mantissa_digits = 0;
    int exponent_digits = 0;

    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      mantissa_digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function void read(string path);
    int file;
    int line_number = 0;
    string line;
    string known[$];
    bit known_name[string];

    names(known);
    foreach (known[i]) known_name[known[i]] = 1;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);

    while ($fgets(line, file) != 0) begin
      string tokens[$];
      string token;
      line_number++;

      // SPLIT
      token = "";
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == "#") break;
        if (is_space(line[i])) begin
          if (token.len() > 0) tokens.push_back(token);
          token = "";
        end else begin
          token = {token, string'(line[i])};
        end
      end
      if (token.len() > 0) tokens.push_back(token);
      if (tokens.size() == 0) continue;

      // CHECK
      if (tokens.size() != 2)
        $fatal(1, "model: %s line %0d: expected 'name value'", path, line_number);
      if (!known_name.exists(tokens[0]))
        $fatal(1, "model: %s line %0d: unknown parameter %s", path, line_number, tokens[0]);
      if (value.exists(tokens[0]))
        $fatal(1, "model: %s line %0d: %s given twice", path, line_number, tokens[0]);
      if (!is_number(tokens[1]))
        $fatal(1, "model: %s line %0d: value of %s is not a number: %s", path, line_number,
               tokens[0], tokens[1]);
      value[tokens[0]] = tokens[1].atoreal();
    end
    $fclose(file);

    foreach (known[i])
      if (!value.exists(known[i])) $fatal(1, "model: %s has no value for %s", path, known[i]);
  endfunction

  function real get(string name);
    if (!value.exists(name)) $fatal(1, "model: no parameter %s", name);
    return value[name];
  endfunction

  function real positive(string name);
    if (get(name) <= 0.0) $fatal(1, "model: %s must be positive", name);
    return get(name);
  endfunction

endclass
