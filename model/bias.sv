`timescale 1ns/1fs
// Bias: output currents ready bias_start_s after en rises, gone as soon as en falls.
module bias #(
    parameter bit WARM = 0             // started before time 0, for the step bench
) (
    input  logic en,
    output logic ready
);

  real start_s;

  initial start_s = model_params::get("bias_start_s");

  // START-UP
  // Each change of en is numbered, and a start grants only the request that is still current.
  // The number travels in a forked timer because Verilator 5.046 evaluates the right side of a
  // delayed nonblocking assignment when it lands, not when it is made.
  int requests = 0;
  int granted  = -1;

  /* verilator lint_off ZERODLY */
  always @(en) begin
    requests++;
    if (en)
      fork
        automatic int request = requests;
        begin
          #(start_s * 1e9);
          granted = request;
        end
      join_none
  end
  /* verilator lint_on ZERODLY */

  assign ready = en && (WARM || granted == requests);

endmodule
