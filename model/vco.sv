`timescale 1ns/1fs
// VCO: the phase is the integral of the fitted band curve f(band, vtune).
module vco #(
    parameter bit WARM = 0             // started before time 0, for the step bench
) (
    input  logic       ready,          // bias current
    input  logic [3:0] band,
    input  logic       other_temp,     // 1 = curves fitted at the other end of the temperature range
    input  logic       sample,         // phase brought up to date on each rising edge
    input  real        vtune_t0,       // vtune trajectory from the loop filter
    input  real        vtune_a [3],
    input  real        vtune_b [3],
    input  real        vtune_rate [3],
    input  int         vtune_id,
    input  real        count_target,   // VCO count at which the divider's count completes
    output logic       running,
    output real        phase,          // cycles since time 0
    output real        freq,           // Hz
    output logic       count_edge,     // toggles at the VCO edge that completes the count
    output real        count_time      // s, exact time of that edge
);

  import model_params::get;
  import model_params::given;
  import model_params::relax;
  import model_params::absolute;
  import model_params::now_s;

  localparam real STEP_S = 2e-9;       // longest integration panel
  localparam real NEVER = 1e300;

  real start_s, vdd, v_low, v_high;

  // BAND CURVES
  // f = f0 + f1 v + f2 v^2 inside the pump window [v_low, v_high]. Past an end the varactors run
  // out of capacitance swing, so the gain falls from its value there, s_end, by e every tail volts:
  //   f = f(v_end) +/- s_end tail (1 - exp(-|v - v_end| / tail))
  // with tail fitted for each band, side and temperature. v is held to [0, vdd], which the filter
  // cannot leave. A run that stays near lock may leave the widths out of its parameter file.
  localparam int BELOW = 0, ABOVE = 1;

  localparam string SET_NAME [2] = '{"vco", "vco_other"};
  localparam string SIDE_NAME [2] = '{"low", "high"};

  real f0 [2][16], f1 [2][16], f2 [2][16];
  real tail [2][2][16];                // V: set, side, band
  bit  tail_given [2][2][16];

  initial begin
    string name;
    start_s = get("vco_start_s");
    vdd     = get("vdd");
    v_low   = get("vco_vlow");
    v_high  = get("vco_vhigh");
    for (int k = 0; k < 16; k++) begin
      f0[0][k] = get($sformatf("vco_f0_%0d", k));
      f1[0][k] = get($sformatf("vco_f1_%0d", k));
      f2[0][k] = get($sformatf("vco_f2_%0d", k));
      f0[1][k] = get($sformatf("vco_other_f0_%0d", k));
      f1[1][k] = get($sformatf("vco_other_f1_%0d", k));
      f2[1][k] = get($sformatf("vco_other_f2_%0d", k));
      for (int set = 0; set < 2; set++)
        for (int side = 0; side < 2; side++) begin
          name = $sformatf("%s_tail_%s_%0d", SET_NAME[set], SIDE_NAME[side], k);
          tail_given[set][side][k] = given(name);
          tail[set][side][k] = tail_given[set][side][k] ? get(name) : 0.0;
        end
    end
  end

  function automatic real curve(int set, int k, real v);
    real v_rail = v < 0.0 ? 0.0 : v > vdd ? vdd : v;
    real v_end = v_rail < v_low ? v_low : v_rail > v_high ? v_high : v_rail;
    real f_end = f0[set][k] + f1[set][k] * v_end + f2[set][k] * v_end * v_end;
    real s_end = f1[set][k] + 2.0 * f2[set][k] * v_end;
    int  side = v_rail > v_end ? ABOVE : BELOW;
    real width;
    if (v_rail == v_end) return f_end;
    if (!tail_given[set][side][k])
      $fatal(1, "vco: band %0d at %.4f V lies past the pump window, and the parameter file gives no fall-off there",
             k, v_rail);
    width = tail[set][side][k];
    return f_end + (side == ABOVE ? 1.0 : -1.0) * s_end * width
                   * (1.0 - $exp(-absolute(v_rail - v_end) / width));
  endfunction

  // START-UP
  int starts = 0;
  int started = -1;

  /* verilator lint_off ZERODLY */
  always @(ready) begin
    starts++;
    if (ready)
      fork
        automatic int start = starts;
        begin
          #(start_s * 1e9);
          started = start;
        end
      join_none
  end

  assign running = ready && (WARM || started == starts);

  // INPUTS IN USE
  // Kept apart from the ports, because the phase up to a change is integrated with the old ones.
  real        traj_t0, traj_a [3], traj_b [3], traj_rate [3];
  int         traj_id;
  logic [3:0] band_used;
  logic       other_used, running_used;

  function automatic real vtune_at(real t);
    real tau = t - traj_t0;
    real v = 0.0;
    for (int k = 0; k < 3; k++) begin
      real x = traj_rate[k] * tau;
      real decay = $exp(-x);
      v += traj_a[k] * decay + traj_b[k] * tau * (x < 1e-6 ? relax(x) : (1.0 - decay) / x);
    end
    return v;
  endfunction

  function automatic real freq_at(real t);
    return running_used ? curve(int'(other_used), int'(band_used), vtune_at(t)) : 0.0;
  endfunction

  // Simpson's rule, one panel
  function automatic real gain(real t, real h);
    return h / 6.0 * (freq_at(t) + 4.0 * freq_at(t + h / 2.0) + freq_at(t + h));
  endfunction

  // PHASE
  real t_phase = 0.0;                  // s, time of phase

  function automatic void advance(real t);
    while (t - t_phase > STEP_S) begin
      phase += gain(t_phase, STEP_S);
      t_phase += STEP_S;
    end
    if (t > t_phase) begin
      phase += gain(t_phase, t - t_phase);
      t_phase = t;
    end
    freq = freq_at(t_phase);
  endfunction

  // COUNT EDGE
  // Within the next panel, the time at which the phase reaches the target (Newton on the same
  // Simpson integral), so the edge is placed to the femtosecond and never rounded to a step.
  real  done = -1.0;                   // target already reported
  real  wake_s;
  logic wake_edge;
  int   plans = 0;
  int   wake = -1;

  function automatic void plan(real now);
    real need = count_target - phase;
    wake_s = now + STEP_S;
    wake_edge = 1'b0;
    if (running_used && count_target < NEVER && count_target > done) begin
      if (need <= 0.0) begin
        wake_s = now;
        wake_edge = 1'b1;
      end else if (gain(now, STEP_S) >= need) begin
        real tau = need / freq_at(now);
        for (int n = 0; n < 8; n++) begin
          real step = (gain(now, tau) - need) / freq_at(now + tau);
          tau -= step;
          if (absolute(step) < 1e-19) break;
        end
        wake_s = now + (tau < 0.0 ? 0.0 : tau);
        wake_edge = 1'b1;
      end
    end
  endfunction

  // SOLVER
  // Wakes on a new trajectory, band, start or stop, target, reference edge or its own plan; a
  // superseded plan's timer is dropped.
  real  target_used = -1.0;
  logic sample_seen = 1'b0;

  function automatic bit inputs_changed();
    return vtune_id != traj_id || band != band_used || other_temp != other_used
           || running != running_used || count_target != target_used || (sample && !sample_seen);
  endfunction

  always begin
    bit act;
    act = 1'b1;
    if (plans == 0) begin
      #0;
      if (vtune_id == 0) $fatal(1, "vco: no vtune trajectory from the loop filter at time 0");
      phase = 0.0;
      count_edge = 1'b0;
      count_time = 0.0;
    end else begin
      @(vtune_id, band, other_temp, running, count_target, wake, sample);
      if (wake == plans && wake_edge) begin
        advance(wake_s);
        count_time = wake_s;
        done = count_target;
        count_edge = !count_edge;
      end else if (wake == plans || inputs_changed()) begin
        advance(now_s());
      end else begin
        act = 1'b0;
      end
    end
    sample_seen = sample;
    if (act) begin
      traj_t0 = vtune_t0;
      traj_a = vtune_a;
      traj_b = vtune_b;
      traj_rate = vtune_rate;
      traj_id = vtune_id;
      band_used = band;
      other_used = other_temp;
      running_used = running;
      target_used = count_target;
      freq = freq_at(t_phase);
      plan(t_phase);
      plans++;
      if (running_used)
        fork
          automatic int this_plan = plans;
          automatic real delay_ns = wake_s > now_s() ? (wake_s - now_s()) * 1e9 : 0.0;
          begin
            #(delay_ns);
            wake = this_plan;
          end
        join_none
    end
  end
  /* verilator lint_on ZERODLY */

endmodule
