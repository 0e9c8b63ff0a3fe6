`timescale 1ns/1fs
// Step-response bench: the analog model and the modulator started from a given filter state.
module tb_step;

  localparam real T_REF = 1.0 / 96e6;

  // SETTINGS
  // +v_c1, +v_cp and +v_vtune are read by the loop filter itself.
  int    band_code = 8;
  int    integer_word = 25;
  int    fraction_word = 0;
  int    cycles = 40;
  real   ref_first_s = 3e-9;
  string out_file = "step.txt";

  logic       ref_clk = 1'b0;
  logic       en = 1'b1;
  logic       preset = 1'b0;
  logic       other_temp = 1'b0;
  logic [3:0] band = 4'd8;
  logic [4:0] integer_part = 5'd25;
  logic [19:0] fraction = '0;
  logic       rst_n = 1'b1;
  logic [3:0] p;
  logic       div, lockerr;
  real        vtune, vco_phase, vco_freq;

  initial begin
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("integer=%d", integer_word));
    void'($value$plusargs("fraction=%d", fraction_word));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("ref_first_s=%f", ref_first_s));
    void'($value$plusargs("out=%s", out_file));
    if (band_code < 0 || band_code > 15) $fatal(1, "tb_step: band %0d outside 0 to 15", band_code);
    if (integer_word < 16 || integer_word > 31)
      $fatal(1, "tb_step: integer part %0d outside 16 to 31", integer_word);
    if (fraction_word < 0 || fraction_word >= (1 << 20))
      $fatal(1, "tb_step: fraction %0d does not fit 20 bits", fraction_word);
    if (cycles < 1) $fatal(1, "tb_step: %0d cycles", cycles);
    if (ref_first_s < 0.0) $fatal(1, "tb_step: first reference edge at %g s", ref_first_s);
    band = 4'(band_code);
    integer_part = 5'(integer_word);
    fraction = 20'(fraction_word);
  end

  // MODEL AND MODULATOR
  // The step runs stay near lock and never read the window, so its comparator is left out.
  pll_model #(.WARM(1), .WINDOW(0)) dut (
      .ref_clk    (ref_clk),
      .en         (en),
      .preset     (preset),
      .band       (band),
      .p          (p),
      .other_temp (other_temp),
      .div        (div),
      .lockerr    (lockerr),
      .winlo      (),
      .winhi      (),
      .vtune      (vtune),
      .vco_phase  (vco_phase),
      .vco_freq   (vco_freq)
  );

  mash111 modulator (
      .clk          (div),
      .rst_n        (rst_n),
      .en           (1'b1),
      .integer_part (integer_part),
      .fraction     (fraction),
      .p            (p)
  );

  // MODULATOR RESET
  // As in the transistor deck's d_cosim block: rst_n starts high, crosses vdd/2 falling at
  // 0.15 ns and rising at 0.55 ns, each 10 ps later through the input bridge.
  initial begin
    #0.16 rst_n = 1'b0;
    #0.40 rst_n = 1'b1;
  end

  // REFERENCE
  // Edges placed from the first one by whole periods, so they do not drift.
  initial begin
    #0;
    for (int k = 0; ; k++) begin
      #((ref_first_s + k * T_REF - model_params::now_s()) * 1e9) ref_clk = 1'b1;
      #((ref_first_s + (k + 0.5) * T_REF - model_params::now_s()) * 1e9) ref_clk = 1'b0;
    end
  end

  // RECORD
  real t_ref [$], v_ref [$], t_div [$], n_div [$];

  always @(posedge ref_clk) begin
    #1e-6;
    t_ref.push_back(model_params::now_s() - 1e-15);
    v_ref.push_back(vtune);
  end

  always @(posedge div) begin
    t_div.push_back(model_params::now_s());
    n_div.push_back(dut.divider.count_open);
  end

  // OUT FILE
  // The first divider edge comes 25 VCO cycles after time 0 plus the divider delay: a period opens
  // when the VCO starts and reads the modulator's reset word (9) 1 ns later.
  // Row k: reference edge k, the divider edge paired with it (the first one at or after half a
  // period before reference edge 0, then in order), the VCO cycles from that divider edge to the
  // next, and vtune at the reference edge.
  initial begin
    int fd, first, rows;
    #0;
    #((ref_first_s + (cycles + 1.5) * T_REF) * 1e9);
    first = 0;
    while (first < t_div.size() && t_div[first] < t_ref[0] - T_REF / 2) first++;
    rows = 0;
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "tb_step: cannot write %s", out_file);
    $fdisplay(fd, "# t_ref_s t_div_s ratio vtune");
    for (int k = 0; k < cycles && first + k + 1 < t_div.size(); k++) begin
      $fdisplay(fd, "%.15e %.15e %0d %.9f", t_ref[k], t_div[first + k],
                int'(n_div[first + k + 1] - n_div[first + k]), v_ref[k]);
      rows++;
    end
    $fclose(fd);
    if (rows < cycles) $fatal(1, "tb_step: %0d of %0d cycles have a divider period", rows, cycles);
    $display("tb_step: %0d cycles written to %s", rows, out_file);
    $finish;
  end

endmodule
