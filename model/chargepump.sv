`timescale 1ns/1fs
// Charge pump: i = Iup s_up(v) up - Idn s_dn(v) dn - Ibleed s_bleed(v), plus the switch charge once a cycle.
module chargepump (
    input  logic up,
    input  logic dn,
    input  logic ready,                // bias current
    input  real  v_out,                // V, cp node
    output real  i_out,                // A into the filter
    output real  q_out                 // C, switch charge delivered since time 0
);

  import model_params::RAIL_POINTS;
  import model_params::RAIL_MV;

  localparam int UP = 0, DN = 1, BLEED = 2;
  localparam string KIND [3] = '{"up", "dn", "bleed"};

  real i_up;
  real i_dn;
  real i_bleed;
  real q_offset;
  real vdd;
  real rail_v [RAIL_POINTS];           // V from the rail
  real low_a [3][RAIL_POINTS];         // A, at rail_v above vss
  real high_a [3][RAIL_POINTS];        // A, at rail_v below vdd

  initial begin
    i_up     = model_params::get("cp_up_a");
    i_dn     = model_params::get("cp_dn_a");
    i_bleed  = model_params::get("cp_bleed_a");
    q_offset = model_params::get("cp_q_offset_c");
    vdd      = model_params::get("vdd");
    for (int n = 0; n < RAIL_POINTS; n++) begin
      rail_v[n] = RAIL_MV[n] / 1000.0;
      for (int k = 0; k < 3; k++) begin
        low_a[k][n]  = model_params::get($sformatf("cp_%s_low_%0dmv_a", KIND[k], RAIL_MV[n]));
        high_a[k][n] = model_params::get($sformatf("cp_%s_high_%0dmv_a", KIND[k], RAIL_MV[n]));
      end
    end
  end

  // COMPLIANCE
  // Each share s is 1 across the window. Outside it a current is its swept value over its value at
  // the window's end, straight between the sweep points and held past the rail.
  function automatic real share(int kind, real v);
    real from_rail = v < vdd / 2.0 ? v : vdd - v;
    real swept [RAIL_POINTS];
    if (from_rail >= rail_v[RAIL_POINTS - 1]) return 1.0;
    swept = v < vdd / 2.0 ? low_a[kind] : high_a[kind];
    if (from_rail <= 0.0) return swept[0] / swept[RAIL_POINTS - 1];
    for (int n = 1; n < RAIL_POINTS; n++)
      if (from_rail <= rail_v[n])
        return (swept[n - 1] + (swept[n] - swept[n - 1]) * (from_rail - rail_v[n - 1])
                / (rail_v[n] - rail_v[n - 1])) / swept[RAIL_POINTS - 1];
    return 1.0;
  endfunction

  // CURRENTS
  // The cp voltage is seen at the filter's refresh step.
  real source, sink;

  always_comb begin
    source = (ready && up) ? i_up * share(UP, v_out) : 0.0;
    sink   = ready ? (dn ? i_dn * share(DN, v_out) : 0.0) + i_bleed * share(BLEED, v_out) : 0.0;
    i_out  = source - sink;
  end

  // SWITCH CHARGE
  // cp_q_offset_c is the charge a cycle that the currents above miss at the lock pulse widths.
  // It goes in as one impulse at the end of the up pulse, which ends every enabled detector cycle
  // (the overlap), and never while the detector is held in reset.
  initial q_out = 0.0;

  always @(negedge up) if (ready) q_out = q_out + q_offset;

endmodule
