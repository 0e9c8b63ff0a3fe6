`timescale 1ns/1fs
// Window comparator on C1: lo below the window's low end, hi above its high end, each with hysteresis.
module tunewin (
    input  logic ready,                // bias current, and the ladder enabled
    input  logic sample,               // v_c1 read 1 fs after each rising edge
    input  real  v_c1,                 // V
    output logic lo,
    output logic hi
);

  import model_params::get;

  // THRESHOLDS
  // up is the switching point with c1 rising, down with c1 falling, so the hysteresis of each
  // comparator is up - down.
  real lo_up, lo_down, hi_up, hi_down, lo_delay, hi_delay;

  initial begin
    lo_up    = get("win_lo_up_v");
    lo_down  = get("win_lo_down_v");
    hi_up    = get("win_hi_up_v");
    hi_down  = get("win_hi_down_v");
    lo_delay = get("win_lo_delay_s");
    hi_delay = get("win_hi_delay_s");
  end

  // DECISIONS
  //   lo' = ready and (v_c1 < lo_down or (lo and v_c1 < lo_up))
  //   hi' = ready and (v_c1 > hi_up   or (hi and v_c1 > hi_down))
  logic lo_decided = 1'b0;
  logic hi_decided = 1'b0;

  always @(posedge sample) begin
    #(1.0e-6);
    lo_decided <= ready && (v_c1 < lo_down || lo_decided && v_c1 < lo_up);
    hi_decided <= ready && (v_c1 > hi_up || hi_decided && v_c1 > hi_down);
  end

  // OUTPUT DELAY
  // Each change is numbered and travels in a forked timer, so only the latest one lands
  // (Verilator 5.046 evaluates a delayed nonblocking assignment's right side when it lands).
  int lo_changes = 0;
  int hi_changes = 0;

  initial begin
    lo = 1'b0;
    hi = 1'b0;
  end

  /* verilator lint_off ZERODLY */
  always @(lo_decided) begin
    lo_changes++;
    fork
      automatic int change = lo_changes;
      automatic logic level = lo_decided;
      begin
        #(lo_delay * 1e9);
        if (change == lo_changes) lo = level;
      end
    join_none
  end

  always @(hi_decided) begin
    hi_changes++;
    fork
      automatic int change = hi_changes;
      automatic logic level = hi_decided;
      begin
        #(hi_delay * 1e9);
        if (change == hi_changes) hi = level;
      end
    join_none
  end
  /* verilator lint_on ZERODLY */

endmodule
