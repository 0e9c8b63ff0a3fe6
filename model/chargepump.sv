`timescale 1ns/1fs
// Charge pump: i = Iup*up - Idn*dn - Ibleed, plus the switch charge once a cycle.
module chargepump (
    input  logic up,
    input  logic dn,
    input  logic ready,                // bias current
    input  real  v_out,                // V, cp node
    output real  i_out,                // A into the filter
    output real  q_out                 // C, switch charge delivered since time 0
);

  real i_up;
  real i_dn;
  real i_bleed;
  real q_offset;
  real vdd;

  initial begin
    i_up     = model_params::get("cp_up_a");
    i_dn     = model_params::get("cp_dn_a");
    i_bleed  = model_params::get("cp_bleed_a");
    q_offset = model_params::get("cp_q_offset_c");
    vdd      = model_params::get("vdd");
  end

  // CURRENTS
  // A side whose output devices have no headroom left at a rail gives no current, so vtune stays
  // near the rails; the rail is seen at the filter's refresh step.
  real source, sink;

  always_comb begin
    source = (ready && up && v_out < vdd) ? i_up : 0.0;
    sink   = (ready && v_out > 0.0) ? (dn ? i_dn : 0.0) + i_bleed : 0.0;
    i_out  = source - sink;
  end

  // SWITCH CHARGE
  // cp_q_offset_c is the charge a cycle that the currents above miss at the lock pulse widths.
  // It goes in as one impulse at the end of the up pulse, which ends every enabled detector cycle
  // (the overlap), and never while the detector is held in reset.
  initial q_out = 0.0;

  always @(negedge up) if (ready) q_out = q_out + q_offset;

endmodule
