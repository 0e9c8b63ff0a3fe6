`timescale 1ns/1fs
// Block cases of the analog models for tests/test_model_sv.py, one a run, chosen by +case.
module model_cases;

  import model_params::now_s;

  localparam real T_REF = 1.0 / 96e6;
  localparam real NEVER = 1e300;

  string case_name = "";
  real   vtune_set = 0.6;
  real   lead_s = 0.0;
  real   p_delay_ns = 0.5;
  real   charge_c = 0.0;
  real   current_c_s = 0.0;

  // VCO AND DIVIDER
  // The loop filter is replaced by a constant vtune trajectory.
  logic [3:0] band = 4'd0;
  logic       other_temp = 1'b0;
  logic       ready = 1'b1, vco_sample = 1'b0;
  logic       running, count_edge, div;
  logic [3:0] p = 4'd0;
  real        traj_t0 = 0.0;
  real        traj_a [3] = '{0.6, 0.0, 0.0};
  real        traj_b [3] = '{0.0, 0.0, 0.0};
  real        traj_rate [3] = '{0.0, 0.0, 0.0};
  int         traj_id = 1;
  real        phase, freq, count_time, count_target, count_open;

  vco #(.WARM(1)) oscillator (
      .ready        (ready),
      .band         (band),
      .other_temp   (other_temp),
      .sample       (vco_sample),
      .vtune_t0     (traj_t0),
      .vtune_a      (traj_a),
      .vtune_b      (traj_b),
      .vtune_rate   (traj_rate),
      .vtune_id     (traj_id),
      .count_target (count_target),
      .running      (running),
      .phase        (phase),
      .freq         (freq),
      .count_edge   (count_edge),
      .count_time   (count_time)
  );

  mmd divider (
      .running      (running),
      .phase        (phase),
      .count_edge   (count_edge),
      .count_time   (count_time),
      .p            (p),
      .div          (div),
      .count_target (count_target),
      .count_open   (count_open)
  );

  // DETECTOR AND PUMP
  logic ref_clk = 1'b0, div_in = 1'b0, detector_en = 1'b1;
  logic up, dn, lockerr;
  real  i_out, q_out;

  pfd detector (
      .ref_clk (ref_clk),
      .div     (div_in),
      .en      (detector_en),
      .up      (up),
      .dn      (dn),
      .lockerr (lockerr)
  );

  chargepump pump (
      .up    (up),
      .dn    (dn),
      .ready (1'b1),
      .v_out (0.6),
      .i_out (i_out),
      .q_out (q_out)
  );

  // A pump with its switches held, at a forced cp voltage
  logic held_up = 1'b0, held_dn = 1'b0;
  real  held_v = 0.6, held_i, held_q;

  chargepump held_pump (
      .up    (held_up),
      .dn    (held_dn),
      .ready (1'b1),
      .v_out (held_v),
      .i_out (held_i),
      .q_out (held_q)
  );

  // WINDOW COMPARATOR
  // C1 follows a triangle from 0.6 V down to window_low_v, up to window_high_v and back to 0.6 V
  // at window_rate_v_us, sampled on a 96 MHz clock.
  logic window_clock = 1'b0, window_ready = 1'b0, window_lo, window_hi;
  real  window_v = 0.6, window_low_v = 0.2, window_high_v = 1.0, window_rate_v_us = 0.05;

  tunewin window (
      .ready  (window_ready),
      .sample (window_clock),
      .v_c1   (window_v),
      .lo     (window_lo),
      .hi     (window_hi)
  );

  always @(window_lo) $display("lo %.12e %0d", now_s(), window_lo);
  always @(window_hi) $display("hi %.12e %0d", now_s(), window_hi);

  task automatic window_triangle();
    real legs [3];
    real t_leg, t0;
    legs = '{0.6 - window_low_v, window_high_v - window_low_v, window_high_v - 0.6};
    window_ready = 1'b1;
    fork
      forever #(T_REF * 0.5e9) window_clock = !window_clock;
    join_none
    foreach (legs[k]) begin
      t0 = now_s();
      t_leg = legs[k] / window_rate_v_us * 1e-6;
      while (now_s() < t0 + t_leg) begin
        #1;
        window_v = k == 0 ? 0.6 - window_rate_v_us * 1e6 * (now_s() - t0)
                 : k == 1 ? window_low_v + window_rate_v_us * 1e6 * (now_s() - t0)
                 : window_high_v - window_rate_v_us * 1e6 * (now_s() - t0);
      end
    end
    #1000;
  endtask

  // Charge from the pump: the integral of its current plus its impulses
  real i_last = 0.0, t_last = 0.0;

  always @(i_out) begin
    current_c_s += i_last * (now_s() - t_last);
    i_last = i_out;
    t_last = now_s();
  end

  function automatic real pump_charge();
    return current_c_s + i_last * (now_s() - t_last) + q_out;
  endfunction

  // LOOP FILTER
  real  filter_i = 0.0, filter_q = 0.0;
  logic filter_preset = 1'b0, filter_sample = 1'b0;
  real  v_c1, v_cp, vtune, f_t0, f_a [3], f_b [3], f_rate [3];
  int   f_id;

  loopfilter filter (
      .i_in       (filter_i),
      .q_in       (filter_q),
      .preset     (filter_preset),
      .sample     (filter_sample),
      .v_c1       (v_c1),
      .v_cp       (v_cp),
      .vtune      (vtune),
      .vtune_t0   (f_t0),
      .vtune_a    (f_a),
      .vtune_b    (f_b),
      .vtune_rate (f_rate),
      .vtune_id   (f_id)
  );

  task automatic filter_samples(input real times_ns [6]);
    foreach (times_ns[k]) begin
      #(times_ns[k] - now_s() * 1e9);
      filter_sample = 1'b1;
      #1e-6;
      $display("sample %.12e %.12f %.12f %.12f", now_s() - 1e-15, v_c1, v_cp, vtune);
      filter_sample = 1'b0;
    end
  endtask

  // WHOLE MODEL FROM POWER-UP
  // Held in preset, so the VCO starts at the preset voltage.
  logic start_ref = 1'b0, start_en = 1'b0, start_div, start_lockerr;
  real  start_vtune, start_phase, start_freq;

  pll_model start_dut (
      .ref_clk    (start_ref),
      .en         (start_en),
      .preset     (1'b1),
      .band       (4'd8),
      .p          (4'd9),
      .other_temp (1'b0),
      .div        (start_div),
      .lockerr    (start_lockerr),
      .winlo      (),
      .winhi      (),
      .vtune      (start_vtune),
      .vco_phase  (start_phase),
      .vco_freq   (start_freq)
  );

  always #(T_REF * 0.5e9) start_ref = !start_ref;

  always @(posedge start_dut.bias_ready) $display("ready_s = %.15e", now_s());
  always @(posedge start_dut.running) $display("running_s = %.15e", now_s());
  always @(posedge start_div) $display("start_div_s = %.15e", now_s());

  // DIVIDER WORDS
  // Each new word lands p_delay_ns after the divider edge, before or after the read.
  int words = 0;

  always @(posedge div) begin
    $display("div %.15e %.1f %0d", now_s(), count_open, p);
    #(p_delay_ns);
    words++;
    p = 4'((words * 7 + 3) % 16);
  end

  // CASES
  int band_code = 0, other = 0, up_held = 0, dn_held = 0;

  initial begin
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("other=%d", other));
    void'($value$plusargs("vtune=%f", vtune_set));
    void'($value$plusargs("lead_s=%f", lead_s));
    void'($value$plusargs("p_delay_ns=%f", p_delay_ns));
    void'($value$plusargs("up=%d", up_held));
    void'($value$plusargs("dn=%d", dn_held));
    void'($value$plusargs("v_pump=%f", held_v));
    void'($value$plusargs("window_low_v=%f", window_low_v));
    void'($value$plusargs("window_high_v=%f", window_high_v));
    void'($value$plusargs("window_rate_v_us=%f", window_rate_v_us));
    band = 4'(band_code);
    other_temp = other != 0;
    traj_a[0] = vtune_set;
    p = 4'd3;
    #0;
    case (case_name)
      "vco": begin
        #100 vco_sample = 1'b1;
        #1e-6;
        $display("freq_hz = %.6f", freq);
        $display("phase_rate_hz = %.6f", phase / 100e-9);
      end
      "pump": begin
        // reference edges at 20 ns and one period later, the divider edge lead_s after the first
        fork
          begin #20 ref_clk = 1'b1; #5 ref_clk = 1'b0; end
          begin #((20e-9 + T_REF) * 1e9) ref_clk = 1'b1; #5 ref_clk = 1'b0; end
          begin #((20e-9 + lead_s) * 1e9) div_in = 1'b1; #2 div_in = 1'b0; end
          begin
            real start_charge;
            #15 start_charge = pump_charge();
            #(T_REF * 1e9) $display("charge_c = %.6e", pump_charge() - start_charge);
          end
          begin #((20e-9 + T_REF) * 1e9 - 0.5) $display("lockerr = %0d", lockerr); end
        join
      end
      "pump_held": begin
        held_up = up_held != 0;
        held_dn = dn_held != 0;
        #1 $display("current_a = %.9e", held_i);
      end
      "window": window_triangle();
      "filter_impulse": begin
        #10 filter_q = 50e-15;
        filter_samples('{11.0, 15.0, 30.0, 100.0, 1000.0, 5000.0});
      end
      "filter_pulse": begin
        fork
          begin #10 filter_i = 100e-6; #1.5 filter_i = 0.0; end
          filter_samples('{11.0, 11.5, 14.0, 30.0, 500.0, 5000.0});
        join
      end
      "filter_preset": begin
        #10 filter_preset = 1'b1;
        filter_samples('{10.2, 11.0, 20.0, 50.0, 100.0, 200.0});
      end
      "start": begin
        // en pulses once before it stays high, so only the last request starts the bias
        #100 start_en = 1'b1;
        #200 start_en = 1'b0;
        #100 start_en = 1'b1;
        #3000;
      end
      "divider": begin
        #500;
        $display("freq_hz = %.6f", freq);
      end
      default: $fatal(1, "model_cases: unknown case '%s'", case_name);
    endcase
    $finish;
  end

endmodule
