`timescale 1ns/1fs
// Runtime parameters of the analog models: the plan's values, or the file named by +params.
package model_params;

  // Distance from the rail (mV) of the pump's compliance points; the last is the window's end.
  localparam int RAIL_POINTS = 6;
  localparam int RAIL_MV [RAIL_POINTS] = '{0, 50, 100, 150, 200, 300};

  real value [string];     // in use
  real plan  [string];     // plan values, also the list of known names
  bit  optional [string];  // names a parameter file may leave out; a model that needs one stops
  bit  loaded = 0;

  // OPTIONAL GROUPS
  // The VCO's fall-off past the window and the window comparator, which a run that stays near
  // lock does without.
  localparam string TAIL_NAMES [4] = '{"vco_tail_low", "vco_tail_high", "vco_other_tail_low",
                                       "vco_other_tail_high"};
  localparam string WINDOW_NAMES [6] = '{"win_lo_up_v", "win_lo_down_v", "win_hi_up_v",
                                         "win_hi_down_v", "win_lo_delay_s", "win_hi_delay_s"};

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
      // past the window the gain falls by e every 0.14 V (tt, 27 C plateau runs)
      foreach (TAIL_NAMES[n]) begin
        plan[$sformatf("%s_%0d", TAIL_NAMES[n], k)] = 0.14;
        optional[$sformatf("%s_%0d", TAIL_NAMES[n], k)] = 1'b1;
      end
    end
    plan["div_delay_s"]      = 0.3e-9;
    plan["pfd_reset_s"]      = 150e-12;
    plan["lockerr_sample_s"] = 3.0e-9;
    plan["lockerr_lead_s"]   = 2.5e-9;
    plan["cp_up_a"]          = 88e-6;
    plan["cp_dn_a"]          = 88e-6;
    plan["cp_bleed_a"]       = 8e-6;
    plan["cp_q_offset_c"]    = 0.0;
    // Compliance: a side leaves saturation 0.2 V from its own rail (square law), and keeps its
    // full current toward the other rail.
    foreach (RAIL_MV[k]) begin
      real near = RAIL_MV[k] >= 200 ? 1.0 : 1.0 - (1.0 - RAIL_MV[k] / 200.0) ** 2;
      plan[$sformatf("cp_up_low_%0dmv_a", RAIL_MV[k])]     = 88e-6;
      plan[$sformatf("cp_up_high_%0dmv_a", RAIL_MV[k])]    = 88e-6 * near;
      plan[$sformatf("cp_dn_low_%0dmv_a", RAIL_MV[k])]     = 88e-6 * near;
      plan[$sformatf("cp_dn_high_%0dmv_a", RAIL_MV[k])]    = 88e-6;
      plan[$sformatf("cp_bleed_low_%0dmv_a", RAIL_MV[k])]  = 8e-6 * near;
      plan[$sformatf("cp_bleed_high_%0dmv_a", RAIL_MV[k])] = 8e-6;
    end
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
    foreach (WINDOW_NAMES[n]) optional[WINDOW_NAMES[n]] = 1'b1;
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
      if (!seen.exists(key) && !optional.exists(key))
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
    if (!value.exists(name)) begin
      if (plan.exists(name)) $fatal(1, "model parameter '%s' is not in the parameter file", name);
      $fatal(1, "model parameter '%s' does not exist", name);
    end
    return value[name];
  endfunction

  function automatic bit given(string name);
    load();
    return value.exists(name);
  endfunction

endpackage
