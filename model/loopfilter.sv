`timescale 1ns/1fs
// Loop filter: C1 behind R1 and C2 on cp, then R3 into C3 on vtune, with the preset source.
module loopfilter (
    input  real  i_in,                 // A, pump current into cp
    input  real  q_in,                 // C, pump charge given as impulses since time 0
    input  logic preset,
    input  logic sample,               // voltages brought up to date on each rising edge
    output real  v_c1,
    output real  v_cp,
    output real  vtune,
    // vtune(t) = sum over k of a[k] exp(-rate[k] tau) + b[k] tau relax(rate[k] tau), tau = t - t0,
    // exact until the next change of vtune_id
    output real  vtune_t0,             // s
    output real  vtune_a [3],          // V
    output real  vtune_b [3],          // V/s
    output real  vtune_rate [3],       // 1/s
    output int   vtune_id
);

  import model_params::get;
  import model_params::relax;
  import model_params::absolute;

  localparam real REFRESH_NS = 5.0;    // output refresh and the pump's view of the rails

  // NODE EQUATIONS
  // Nodes 0 = C1, 1 = cp (C2), 2 = vtune (C3, with the varactor load). While preset is high each
  // node also sees the preset source, lf_v_preset behind lf_r_preset.
  //   C1 dv0/dt =     (v1 - v0)/R1                 + gp (Vp - v0)
  //   C2 dv1/dt = i - (v1 - v0)/R1 - (v1 - v2)/R3  + gp (Vp - v1)
  //   C3 dv2/dt =                    (v1 - v2)/R3  + gp (Vp - v2)
  // or C dv/dt = -G v + u. With S = C^-1/2 G C^-1/2 = Q diag(rate) Q', the modes
  // z = Q' C^1/2 v obey dz/dt = -rate z + w, w = Q' C^-1/2 u, which is solved exactly over any
  // time in which u is constant: z(h) = z exp(-rate h) + w h relax(rate h).
  real r1, r3, g_preset, v_preset;
  real cap [3];

  real rates [2][3];                   // per preset state
  real modes [2][3][3];                // Q, one mode a column

  // Jacobi rotations on the symmetric 3x3 S
  function automatic void eigen(input real s [3][3], output real rate [3], output real q [3][3]);
    real a [3][3];
    a = s;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) q[i][j] = (i == j) ? 1.0 : 0.0;
    for (int sweep = 0; sweep < 50; sweep++) begin
      real off = a[0][1] * a[0][1] + a[0][2] * a[0][2] + a[1][2] * a[1][2];
      real diag = a[0][0] * a[0][0] + a[1][1] * a[1][1] + a[2][2] * a[2][2];
      if (off <= 1e-30 * diag) break;
      for (int p = 0; p < 2; p++)
        for (int r = p + 1; r < 3; r++) begin
          real theta, t, c, sn, apq;
          apq = a[p][r];
          if (apq == 0.0) continue;
          theta = (a[r][r] - a[p][p]) / (2.0 * apq);
          t = (theta >= 0 ? 1.0 : -1.0) / (absolute(theta) + $sqrt(theta * theta + 1.0));
          c = 1.0 / $sqrt(t * t + 1.0);
          sn = t * c;
          for (int k = 0; k < 3; k++) begin
            real akp = a[k][p], akr = a[k][r];
            a[k][p] = c * akp - sn * akr;
            a[k][r] = sn * akp + c * akr;
          end
          for (int k = 0; k < 3; k++) begin
            real apk = a[p][k], ark = a[r][k];
            a[p][k] = c * apk - sn * ark;
            a[r][k] = sn * apk + c * ark;
          end
          for (int k = 0; k < 3; k++) begin
            real qkp = q[k][p], qkr = q[k][r];
            q[k][p] = c * qkp - sn * qkr;
            q[k][r] = sn * qkp + c * qkr;
          end
        end
    end
    for (int k = 0; k < 3; k++) rate[k] = a[k][k];
    // the charge mode of the open filter is exactly at rest
    for (int k = 0; k < 3; k++)
      if (absolute(rate[k]) < 1e-12 * (a[0][0] + a[1][1] + a[2][2])) rate[k] = 0.0;
  endfunction

  function automatic void build(input int state);
    real g [3][3];
    real s [3][3];
    real gp = state != 0 ? g_preset : 0.0;
    g = '{'{ 1.0 / r1 + gp,       -1.0 / r1,             0.0      },
          '{-1.0 / r1,    1.0 / r1 + 1.0 / r3 + gp,     -1.0 / r3 },
          '{ 0.0,                  -1.0 / r3,     1.0 / r3 + gp  }};
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) s[i][j] = g[i][j] / $sqrt(cap[i] * cap[j]);
    eigen(s, rates[state], modes[state]);
  endfunction

  // STATE
  real  v [3];                         // V, node voltages at t_s
  real  t_s = 0.0;
  real  i_used = 0.0, q_used = 0.0;
  int   state = 0;                     // preset in use
  logic tick = 1'b0;
  bit   set_up = 0;

  function automatic void to_modes(output real z [3], output real w [3]);
    real gp = state != 0 ? g_preset : 0.0;
    real u [3] = '{gp * v_preset, i_used + gp * v_preset, gp * v_preset};
    for (int k = 0; k < 3; k++) begin
      z[k] = 0.0;
      w[k] = 0.0;
      for (int n = 0; n < 3; n++) begin
        z[k] += modes[state][n][k] * $sqrt(cap[n]) * v[n];
        w[k] += modes[state][n][k] * u[n] / $sqrt(cap[n]);
      end
    end
  endfunction

  function automatic void advance(input real t);
    real z [3], w [3];
    real h = t - t_s;
    if (h <= 0.0) return;
    to_modes(z, w);
    for (int k = 0; k < 3; k++) begin
      real x = rates[state][k] * h;
      z[k] = z[k] * $exp(-x) + w[k] * h * relax(x);
    end
    for (int n = 0; n < 3; n++) begin
      v[n] = 0.0;
      for (int k = 0; k < 3; k++) v[n] += modes[state][n][k] * z[k] / $sqrt(cap[n]);
    end
    t_s = t;
  endfunction

  function automatic void publish_voltages();
    v_c1 = v[0];
    v_cp = v[1];
    vtune = v[2];
  endfunction

  function automatic void publish_trajectory();
    real z [3], w [3];
    to_modes(z, w);
    for (int k = 0; k < 3; k++) begin
      real m = modes[state][2][k] / $sqrt(cap[2]);
      vtune_a[k] = m * z[k];
      vtune_b[k] = m * w[k];
      vtune_rate[k] = rates[state][k];
    end
    vtune_t0 = t_s;
    vtune_id++;
  endfunction

  always #(REFRESH_NS) tick = ~tick;

  // SOLVER
  // The state moves on at every change of pump current, impulse or preset, with the old inputs
  // up to that instant, so the charge is exact and no edge is rounded to a step. Only then does
  // the trajectory change; the refresh and the reference edges just bring the voltages up to date.
  always begin
    if (!set_up) begin
      r1       = get("lf_r1");
      r3       = get("lf_r3");
      cap[0]   = get("lf_c1");
      cap[1]   = get("lf_c2");
      cap[2]   = get("lf_c3");
      g_preset = 1.0 / get("lf_r_preset");
      v_preset = get("lf_v_preset");
      build(0);
      build(1);
      // empty at power-up, unless the step bench gives the start voltages
      v = '{0.0, 0.0, 0.0};
      void'($value$plusargs("v_c1=%f", v[0]));
      void'($value$plusargs("v_cp=%f", v[1]));
      void'($value$plusargs("v_vtune=%f", v[2]));
      i_used = i_in;
      q_used = q_in;
      state = preset ? 1 : 0;
      vtune_id = 0;
      publish_trajectory();
      publish_voltages();
      set_up = 1;
    end
    @(i_in, q_in, preset, tick, posedge sample);
    if (i_in != i_used || q_in != q_used || (preset ? 1 : 0) != state) begin
      advance(model_params::now_s());
      v[1] += (q_in - q_used) / cap[1];
      q_used = q_in;
      i_used = i_in;
      state = preset ? 1 : 0;
      publish_trajectory();
    end else begin
      advance(model_params::now_s());
    end
    publish_voltages();
  end

endmodule
