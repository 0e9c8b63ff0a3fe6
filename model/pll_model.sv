`timescale 1ns/1fs
// Closed-loop analog model of the synthesizer: bias, pfd, pump, filter, VCO and divider.
module pll_model #(
    parameter bit WARM = 0,            // bias and VCO started before time 0, for the step bench
    parameter bit WINDOW = 1           // window comparator built; without it winlo and winhi stay low
) (
    input  logic       ref_clk,        // reference
    input  logic       en,
    input  logic       preset,         // filter preset, pfd held in reset while high
    input  logic [3:0] band,
    input  logic [3:0] p,              // divider word, ratio minus 16
    input  logic       other_temp,     // 1 = VCO curves fitted at the other end of the temperature range
    output logic       div,            // retimed divider output
    output logic       lockerr,
    output logic       winlo,          // C1 below the pump window
    output logic       winhi,          // C1 above the pump window
    // vtune, vco_phase and vco_freq are exact at every reference rising edge; read them 1 fs or
    // more after it, because the model brings them up to date in that time step
    output real        vtune,          // V
    output real        vco_phase,      // cycles since time 0
    output real        vco_freq        // Hz
);

  logic bias_ready, running, up, dn, count_edge;
  real  i_cp, q_cp, v_c1, v_cp, count_target, count_open, count_time;
  real  vtune_t0, vtune_a [3], vtune_b [3], vtune_rate [3];
  int   vtune_id;

  bias #(.WARM(WARM)) bias_block (
      .en    (en),
      .ready (bias_ready)
  );

  pfd detector (
      .ref_clk (ref_clk),
      .div     (div),
      .en      (!preset),
      .up      (up),
      .dn      (dn),
      .lockerr (lockerr)
  );

  chargepump pump (
      .up    (up),
      .dn    (dn),
      .ready (bias_ready),
      .v_out (v_cp),
      .i_out (i_cp),
      .q_out (q_cp)
  );

  loopfilter filter (
      .i_in       (i_cp),
      .q_in       (q_cp),
      .preset     (preset),
      .sample     (ref_clk),
      .v_c1       (v_c1),
      .v_cp       (v_cp),
      .vtune      (vtune),
      .vtune_t0   (vtune_t0),
      .vtune_a    (vtune_a),
      .vtune_b    (vtune_b),
      .vtune_rate (vtune_rate),
      .vtune_id   (vtune_id)
  );

  if (WINDOW) begin : comparator
    tunewin window (
        .ready  (bias_ready),
        .sample (ref_clk),
        .v_c1   (v_c1),
        .lo     (winlo),
        .hi     (winhi)
    );
  end else begin : no_comparator
    assign winlo = 1'b0;
    assign winhi = 1'b0;
  end

  vco #(.WARM(WARM)) oscillator (
      .ready        (bias_ready),
      .band         (band),
      .other_temp   (other_temp),
      .sample       (ref_clk),
      .vtune_t0     (vtune_t0),
      .vtune_a      (vtune_a),
      .vtune_b      (vtune_b),
      .vtune_rate   (vtune_rate),
      .vtune_id     (vtune_id),
      .count_target (count_target),
      .running      (running),
      .phase        (vco_phase),
      .freq         (vco_freq),
      .count_edge   (count_edge),
      .count_time   (count_time)
  );

  mmd divider (
      .running      (running),
      .phase        (vco_phase),
      .count_edge   (count_edge),
      .count_time   (count_time),
      .p            (p),
      .div          (div),
      .count_target (count_target),
      .count_open   (count_open)
  );

endmodule
