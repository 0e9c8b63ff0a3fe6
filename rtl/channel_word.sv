// Divider word of a BLE channel, N = (2402 + 2k)/96 with a 20-bit fraction.
module channel_word (
    input  logic [5:0]  channel,
    output logic [24:0] word           // integer part [24:20], fraction [19:0]
);

  // N * 2^20 = (1201 + k) * 2^16 / 3, rounded to nearest
  logic [26:0] scaled;

  assign scaled = ({21'd0, channel} + 27'd1201) * 27'd65536 + 27'd1;
  assign word   = 25'(scaled / 27'd3);

endmodule
