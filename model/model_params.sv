`timescale 1ns/1fs
// Runtime parameters of the analog models: the plan's values, or the file named by +params.
package model_params;

  real value [string];     // in use
  real plan  [string];     // plan values, also the list of known names
  bit  loaded = 0;

  // PLAN VALUES
  function automatic void plan_values();
    plan["bias_start_s"]     = 1.0e-6;
    plan["vco_start_s"]      = 1.0e-6;
    plan["vco_vlow"]         = 0.3;
    plan["vco_vhigh"]        = 0.9;
    for (int k = 0; k < 16; k++) begin
      // f(0.6 V) = 2620 MHz - 22 MHz a band, 60 MHz/V
      plan[$sformatf("vco_f0_%0d", k)]       = 2620e6 - 22e6 * k - 0.6 * 60e6;
      plan[$sformatf("vco_f1_%0d", k)]       = 60e6;
      plan[$sformatf("vco_f2_%0d", k)]       = 0.0;
      plan[$sformatf("vco_other_f0_%0d", k)] = 2620e6 - 22e6 * k - 0.6 * 60e6 - 21.9e6;
      plan[$sformatf("vco_other_f1_%0d", k)] = 60e6;
      plan[$sformatf("vco_other_f2_%0d", k)] = 0.0;
    end
    plan["div_delay_s"]      = 0.3e-9;
    plan["pfd_reset_s"]      = 150e-12;
    plan["lockerr_sample_s"] = 3.0e-9;
    plan["lockerr_lead_s"]   = 2.5e-9;
    plan["cp_up_a"]          = 88e-6;
    plan["cp_dn_a"]          = 88e-6;
    plan["cp_bleed_a"]       = 8e-6;
    plan["cp_q_offset_c"]    = 0.0;
    plan["lf_r1"]            = 20e3;
    plan["lf_c1"]            = 100e-12;
    plan["lf_c2"]            = 5e-12;
    plan["lf_r3"]            = 8e3;
    plan["lf_c3"]            = 0.7e-12;
    plan["lf_r_preset"]      = 150.0;
    plan["lf_v_preset"]      = 0.6;
    plan["win_lo_up_v"]      = 0.305;
    plan["win_lo_down_v"]    = 0.295;
    plan["win_hi_up_v"]      = 0.905;
    plan["win_hi_down_v"]    = 0.895;
    plan["win_lo_delay_s"]   = 0.2e-6;
    plan["win_hi_delay_s"]   = 0.2e-6;
    plan["vdd"]              = 1.2;
  endfunction

  // NUMBER SYNTAX
  // Plain decimal with an optional exponent; nan, inf and hex are refused.
  function automatic bit is_number(string text);
    int  k = 0;
    int  digits = 0;
    int  n = text.len();
    if (k < n && (text[k] == "+" || text[k] == "-")) k++;
    while (k < n && text[k] >= "0" && text[k] <= "9") begin k++; digits++; end
    if (k < n && text[k] == ".") begin
      k++;
      while (k < n && text[k] >= "0" && text[k] <= "9") begin k++; digits++; end
    end
    if (digits == 0) return 0;
    if (k < n && (text[k] == "e" || text[k] == "E")) begin
      k++;
      digits = 0;
      if (k < n && (text[k] == "+" || text[k] == "-")) k++;
      while (k < n && text[k] >= "0" && text[k] <= "9") begin k++; digits++; end
      if (digits == 0) return 0;
    end
    return k == n;
  endfunction

  function automatic string without_comment(string line);
    for (int k = 0; k < line.len(); k++)
      if (line[k] == "#") return line.substr(0, k - 1);
    return line;
  endfunction

  // FILE READER
  // One "name value" a line, # comments, every known name exactly once.
  function automatic void read_file(string file);
    int    fd;
    int    line_no = 0;
    string line, name, text, extra;
    real   number;
    int    seen [string];

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "%s: cannot open the parameter file", file);
    while ($fgets(line, fd) != 0) begin
      line_no++;
      name = "";
      text = "";
      extra = "";
      // The count from $sscanf is -1 in Verilator once the line runs out, so the fields
      // are judged by what they hold.
      void'($sscanf(without_comment(line), "%s %s %s", name, text, extra));
      if (name == "") continue;
      if (!plan.exists(name))
        $fatal(1, "%s:%0d: unknown parameter name '%s'", file, line_no, name);
      if (text == "")
        $fatal(1, "%s:%0d: no value for '%s'", file, line_no, name);
      if (extra != "")
        $fatal(1, "%s:%0d: more than one value for '%s'", file, line_no, name);
      if (!is_number(text))
        $fatal(1, "%s:%0d: value '%s' of '%s' is not a number", file, line_no, text, name);
      if (seen.exists(name))
        $fatal(1, "%s:%0d: '%s' repeats line %0d", file, line_no, name, seen[name]);
      void'($sscanf(text, "%f", number));
      value[name] = number;
      seen[name] = line_no;
    end
    $fclose(fd);
    foreach (plan[key])
      if (!seen.exists(key))
        $fatal(1, "%s:%0d: required parameter '%s' is missing", file, line_no, key);
  endfunction

  function automatic void load();
    string file;
    if (loaded) return;
    loaded = 1;
    plan_values();
    if ($value$plusargs("params=%s", file)) begin
      read_file(file);
      $display("model parameters from %s", file);
    end else begin
      value = plan;
      $display("model parameters: plan values");
    end
  endfunction

  // SHARED MATH
  // Simulation time in seconds. Verilator 5.046 rounds $realtime to whole nanoseconds inside a
  // product, so the time is copied to a variable first.
  function automatic real now_s();
    real t = $realtime;
    return t / 1e9;
  endfunction

  // (1 - exp(-x)) / x, the step response of a first-order mode over x time constants
  function automatic real relax(real x);
    if (x > -1e-6 && x < 1e-6) return 1.0 - x / 2.0 + x * x / 6.0;
    return (1.0 - $exp(-x)) / x;
  endfunction

  function automatic real absolute(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real get(string name);
    load();
    if (!value.exists(name)) $fatal(1, "model parameter '%s' does not exist", name);
    return value[name];
  endfunction

endpackage
