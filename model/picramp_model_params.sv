// Parameter file reader of the picramp model, whose lines read name = value  # comment.
package picramp_model_params;

  localparam int COUNT = 40;

  // Points of the sink table and of the tables against swing
  localparam int SINK_POINTS = 5;
  localparam int SWING_POINTS = 3;

  string names [COUNT];
  real   values [COUNT];
  int    found [COUNT];
  int    named;

  function automatic string stripped(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n"
                             || text[last] == "\r")) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  // A decimal number and nothing else, since the scan alone would take "1.5e-3x" or "1.2.3"
  function automatic bit numeric(input string text);
    int  i, digits, exponent_digits;
    i = 0;
    digits = 0;
    exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic int name_index(input string name);
    for (int i = 0; i < COUNT; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return values[name_index(name)];
  endfunction

  task automatic declare(input string text);
    names[named] = text;
    named++;
  endtask

  // Names in the order of the parameter files
  task automatic list_names();
    declare("vcal_v");
    declare("ramp_start_v");
    declare("precharge_tau_s");
    declare("ramp_cap_f");
    declare("sink_zero_a");
    declare("sink_unit_a");
    declare("sink_reference_v");
    for (int i = 0; i < SINK_POINTS; i++) declare($sformatf("sink_level%0d_v", i));
    for (int i = 0; i < SINK_POINTS; i++) declare($sformatf("sink_scale%0d", i));
    for (int i = 0; i < SWING_POINTS; i++) declare($sformatf("ratio_swing%0d_v", i));
    for (int i = 0; i < SWING_POINTS; i++) declare($sformatf("ratio%0d", i));
    for (int i = 0; i < SWING_POINTS; i++) declare($sformatf("delay_swing%0d_v", i));
    for (int i = 0; i < SWING_POINTS; i++) declare($sformatf("delay%0d_s", i));
    declare("offset_v");
    for (int i = 0; i < SWING_POINTS; i++) declare($sformatf("leak_level%0d_v", i));
    for (int i = 0; i < SWING_POINTS; i++) declare($sformatf("leak%0d_v_per_s", i));
    declare("noise_comparator_v");
    declare("noise_start_v");
    declare("noise_sink_50mv_v");
    declare("noise_sink_fs_v");
    if (named != COUNT) $fatal(1, "picramp_model: %0d parameter names, expected %0d", named, COUNT);
  endtask

  task automatic read_parameters(input string path);
    int    file, index, line_number, equals, hash;
    string line, text, name, rest;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "picramp_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      text = line;
      hash = -1;
      for (int i = 0; i < text.len() && hash < 0; i++) if (text[i] == "#") hash = i;
      if (hash == 0) text = "";
      else if (hash > 0) text = text.substr(0, hash - 1);
      text = stripped(text);
      if (text.len() == 0) continue;

      equals = -1;
      for (int i = 0; i < text.len() && equals < 0; i++) if (text[i] == "=") equals = i;
      if (equals <= 0 || equals == text.len() - 1)
        $fatal(1, "picramp_model: %s line %0d is not name = value", path, line_number);
      name = stripped(text.substr(0, equals - 1));
      rest = stripped(text.substr(equals + 1, text.len() - 1));
      if (!numeric(rest) || $sscanf(rest, "%f", value) != 1)
        $fatal(1, "picramp_model: %s line %0d, value of %s not parsed", path, line_number, name);
      index = name_index(name);
      if (index < 0) $fatal(1, "picramp_model: %s line %0d, unknown parameter %s", path, line_number, name);
      if (found[index] > 0) $fatal(1, "picramp_model: %s line %0d, %s given twice", path, line_number, name);
      found[index]++;
      values[index] = value;
    end
    $fclose(file);

    for (int i = 0; i < COUNT; i++)
      if (found[i] == 0) $fatal(1, "picramp_model: %s has no %s", path, names[i]);
  endtask

endpackage
