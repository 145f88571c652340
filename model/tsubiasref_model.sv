`timescale 1ns/1ps

// Real-number model of tsubiasref for the chip's top-level runs. VREF follows the bandgap's fit in
// temperature and supply, and IREF is the copy ratio times VREF plus the converter offset, over the
// trim resistance. The outputs come up start_us after EN rises and drop stop_us after it falls, the
// latest edge winning, and an unknown trim bit makes IREF NaN while VREF stays valid.
module tsubiasref_model (
    input real temp_c,
    input real vdd,
    input logic en,
    input logic [4:0] trim,
    output real vref,
    output real iref
);

  // trim resistor law
  localparam int FIXED_UNITS = 47;
  localparam int TRIM_BITS = 5;

  localparam logic [63:0] QUIET_NAN = 64'h7ff8_0000_0000_0000;

  // fit from the parameter file
  real vref_v;
  real vref_temp1_v_per_c;
  real vref_temp2_v_per_c2;
  real vref_supply_v_per_v;
  real unit_ohm;
  real unit_temp1_per_c;
  real unit_temp2_per_c2;
  real switch_ohm [TRIM_BITS];
  real copy_ratio;
  real offset_v;
  real start_us;
  real stop_us;

  // parameter file as read
  string path;
  string file_names [$];
  real file_values [$];
  int file_lines [$];
  bit file_used [$];
  string absent_names [$];
  bit loaded;

  function automatic real vref_at(real temp, real supply);
    real delta = temp - 27.0;
    return vref_v + vref_temp1_v_per_c * delta + vref_temp2_v_per_c2 * delta * delta
           + vref_supply_v_per_v * (supply - 1.2);
  endfunction

  function automatic real trim_resistance(logic [4:0] word, real temp);
    real delta = temp - 27.0;
    int units = FIXED_UNITS;
    real switches = 0.0;
    for (int k = 0; k < TRIM_BITS; k++) begin
      if (word[k]) switches += switch_ohm[k];
      else units += 1 << k;
    end
    return unit_ohm * units * (1.0 + unit_temp1_per_c * delta + unit_temp2_per_c2 * delta * delta)
           + switches;
  endfunction

  // Looking a name up marks its line as used, so that lines left over afterwards are unknown names.
  function automatic real parameter_value(string name);
    foreach (file_names[index]) begin
      if (file_names[index] == name) begin
        file_used[index] = 1'b1;
        return file_values[index];
      end
    end
    absent_names.push_back(name);
    return 0.0;
  endfunction

  task automatic read_line(string line, int line_number);
    string first;
    string name;
    string marker;
    real value;

    // blank lines and comments
    if ($sscanf(line, "%s", first) != 1 || first.substr(0, 0) == "#") return;

    // Once the text runs out, $sscanf in Verilator returns -1 rather than the count. So we close the
    // line with a marker and ask for exactly the name, the value and the marker back.
    if ($sscanf({line, " ~end"}, "%s %f %s", name, value, marker) != 3 || marker != "~end")
      $fatal(1, "tsubiasref_model: %s line %0d does not read as 'name value': %s", path, line_number,
             line);

    foreach (file_names[index])
      if (file_names[index] == name)
        $fatal(1, "tsubiasref_model: %s line %0d gives %s again, first given on line %0d", path,
               line_number, name, file_lines[index]);

    file_names.push_back(name);
    file_values.push_back(value);
    file_lines.push_back(line_number);
    file_used.push_back(1'b0);
  endtask

  task automatic read_parameters();
    int file;
    string line;
    int line_number = 0;

    if (!$value$plusargs("tsubiasref_params=%s", path))
      $fatal(1, "tsubiasref_model: no parameter file, give +tsubiasref_params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tsubiasref_model: cannot open parameter file %s", path);
    while ($fgets(line, file) != 0) begin
      line_number++;
      read_line(line, line_number);
    end
    $fclose(file);

    // named values
    vref_v = parameter_value("vref_v");
    vref_temp1_v_per_c = parameter_value("vref_temp1_v_per_c");
    vref_temp2_v_per_c2 = parameter_value("vref_temp2_v_per_c2");
    vref_supply_v_per_v = parameter_value("vref_supply_v_per_v");
    unit_ohm = parameter_value("unit_ohm");
    unit_temp1_per_c = parameter_value("unit_temp1_per_c");
    unit_temp2_per_c2 = parameter_value("unit_temp2_per_c2");
    for (int k = 0; k < TRIM_BITS; k++) switch_ohm[k] = parameter_value($sformatf("switch%0d_ohm", k));
    copy_ratio = parameter_value("copy_ratio");
    offset_v = parameter_value("offset_v");
    start_us = parameter_value("start_us");
    stop_us = parameter_value("stop_us");

    foreach (file_names[index])
      if (!file_used[index])
        $fatal(1, "tsubiasref_model: %s line %0d gives unknown parameter %s", path, file_lines[index],
               file_names[index]);
    if (absent_names.size() != 0)
      $fatal(1, "tsubiasref_model: %s lacks parameter %s", path, absent_names[0]);
    if (start_us < 0.0 || stop_us < 0.0)
      $fatal(1, "tsubiasref_model: %s gives a negative start_us or stop_us", path);
  endtask

  initial begin
    read_parameters();
    loaded = 1'b1;
  end

  // enable timing
  bit en_level;
  bit outputs_on;
  int unsigned edge_count;

  task automatic settle(int unsigned edge_number, bit level, real delay_us);
    // The delays come from the file at run time, and zero is a legal value.
    // verilator lint_off ZERODLY
    #(delay_us * 1000.0);
    // verilator lint_on ZERODLY
    if (edge_number == edge_count) outputs_on = level;
  endtask

  // Each EN edge starts its own wait of start_us or stop_us, and only the latest edge may switch the
  // outputs when its wait ends. So an EN pulse shorter than start_us never turns them on, and an
  // unknown EN counts as low. We fork a
  // task for each edge because Verilator holds a delayed nonblocking assignment back until the one
  // before it from the same process has landed.
  always begin
    wait (loaded);
    if ((en === 1'b1) != en_level) begin
      en_level = en === 1'b1;
      edge_count++;
      fork
        settle(edge_count, en_level, en_level ? start_us : stop_us);
      join_none
    end
    @(en);
  end

  // outputs
  always @(temp_c, vdd, trim, outputs_on) begin
    if (!outputs_on) begin
      vref = 0.0;
      iref = 0.0;
    end else begin
      vref = vref_at(temp_c, vdd);
      if ($isunknown(trim)) iref = $bitstoreal(QUIET_NAN);
      else iref = copy_ratio * (vref + offset_v) / trim_resistance(trim, temp_c);
    end
  end

endmodule
