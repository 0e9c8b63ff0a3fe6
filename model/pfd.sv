`timescale 1ns/1fs
// Phase-frequency detector: two flip-flops reset through a delay, and the lock error flop.
module pfd (
    input  logic ref_clk,
    input  logic div,
    input  logic en,                   // low holds both flip-flops in reset
    output logic up,
    output logic dn,
    output logic lockerr
);

  localparam real SAMPLE_WIDTH_NS = 1.0;

  real reset_s;
  real sample_s;
  real lead_s;

  initial begin
    reset_s  = model_params::get("pfd_reset_s");
    sample_s = model_params::get("lockerr_sample_s");
    lead_s   = model_params::get("lockerr_lead_s");
  end

  // FLIP-FLOPS
  // up and dn overlap by the reset delay, so there is no dead zone.
  logic both, both_late, reset;

  assign both  = up && dn;
  assign reset = !en || both_late;

  always @(both)
    if (both) both_late <= #(reset_s * 1e9) 1'b1;
    else      both_late <= #(reset_s * 1e9) 1'b0;

  always_ff @(posedge ref_clk or posedge reset)
    if (reset) up <= 1'b0;
    else       up <= 1'b1;

  always_ff @(posedge div or posedge reset)
    if (reset) dn <= 1'b0;
    else       dn <= 1'b1;

  // SAMPLE POINT
  logic sample = 1'b0;

  always @(posedge ref_clk) begin
    sample <= #(sample_s * 1e9) 1'b1;
    sample <= #(sample_s * 1e9 + SAMPLE_WIDTH_NS) 1'b0;
  end

  // LOCK ERROR
  // High when up or dn is still high at the sample, or when a dn pulse longer than lead_s
  // (a divider lead) ended since the last sample. Held for a cycle.
  real  dn_rise_s = 0.0;
  logic lead = 1'b0;
  logic dn_seen = 1'b0, sample_seen = 1'b0;

  initial lockerr = 1'b0;

  always @(dn, sample) begin
    if (dn && !dn_seen) dn_rise_s = model_params::now_s();
    if (!dn && dn_seen && model_params::now_s() - dn_rise_s > lead_s) lead = 1'b1;
    if (sample && !sample_seen) begin
      lockerr = up || dn || lead;
      lead = 1'b0;
    end
    dn_seen = dn;
    sample_seen = sample;
  end

endmodule
