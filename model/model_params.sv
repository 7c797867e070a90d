package model_params;

  // every name that a parameter file must give, exactly once
  localparam int COUNT = 27;
  localparam string NAMES [COUNT] = '{
    "csa_gain_mv_fc", "csa_rise_ns", "csa_decay_ns",
    "shaper_gain_mv_fc", "shaper_tau_ns", "shaper_pz_ns", "shaper_clip_mv", "baseline_mv",
    "servo_tau_ns", "servo_slew_mv_us",
    "hold_level_mv", "hold_kick_fc", "hold_kick_ns", "hold_base_ns", "hold_extension_ns", "hold_longest_ns", "freeze_extension_ns",
    "lcc_tau_ns", "lcc_sense_ns", "lcc_slew_na_us",
    "dac_pedestal_mv", "dac_step_mv", "dac_half_mv",
    "disc_trip_mv", "disc_hysteresis_mv", "disc_tau_ns", "enc_e"
  };

  function automatic bit known(string name);
    foreach (NAMES[i])
      if (NAMES[i] == name) return 1;
    return 0;
  endfunction

  // words of a line, split at blanks
  function automatic void split(string line, ref string words[$]);
    string word = "";
    words.delete();
    for (int i = 0; i < line.len(); i++)
      if (line[i] inside {" ", "\t", "\n", "\r"}) begin
        if (word != "") words.push_back(word);
        word = "";
      end else word = {word, line.substr(i, i)};
    if (word != "") words.push_back(word);
  endfunction

  function automatic bit number(string word, output real value);
    foreach (word[i])
      if (!(word[i] inside {["0":"9"], ".", "-", "+", "e", "E"})) return 0;
    return $sscanf(word, "%f", value) == 1;
  endfunction

  // one "name value" a line, '#' starts a comment; anything else ends the run
  function automatic void load(string path, ref real values[string]);
    int file, line_number;
    string line, words[$];
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      split(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2 || !number(words[1], value))
        $fatal(1, "model: %s:%0d is not 'name value': %s", path, line_number, line);
      if (!known(words[0])) $fatal(1, "model: %s:%0d names no parameter of the model: %s", path, line_number, words[0]);
      if (values.exists(words[0])) $fatal(1, "model: %s:%0d gives %s a second time", path, line_number, words[0]);
      values[words[0]] = value;
    end
    $fclose(file);

    foreach (NAMES[i])
      if (!values.exists(NAMES[i])) $fatal(1, "model: %s gives no %s", path, NAMES[i]);
  endfunction

endpackage
