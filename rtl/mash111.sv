// Third-order MASH 1-1-1 modulator that sets the divider ratio.
module mash111 (
    input  logic        clk,           // retimed divider output
    input  logic        rst_n,
    input  logic        en,            // low holds integer-N, from the clk domain
    input  logic [4:0]  integer_part,
    input  logic [19:0] fraction,
    output logic [3:0]  p              // ratio minus 16
);

  localparam logic [4:0]  RESET_INTEGER = 5'd25;
  localparam logic [22:0] DITHER_SEED   = 23'h7FFFFF;

  // INPUT REGISTERS
  logic [4:0]  integer_q;
  logic [19:0] fraction_q;
  logic        enable_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integer_q  <= RESET_INTEGER;
      fraction_q <= '0;
      enable_q   <= 1'b0;
    end else begin
      integer_q  <= integer_part;
      fraction_q <= fraction;
      enable_q   <= en;
    end
  end

  // DITHER
  // x^23 + x^18 + 1, restarted from the seed whenever the modulator idles so
  // that every enable gives the same sequence.
  logic [22:0] lfsr;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr <= DITHER_SEED;
    end else if (!enable_q) begin
      lfsr <= DITHER_SEED;
    end else begin
      lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    end
  end

  // ACCUMULATORS
  // Each stage adds the registered sum of the one before, so the carries are
  // realigned below with one extra delay per stage.
  logic [19:0] sum1, sum2, sum3;
  logic        carry1, carry2, carry3;
  logic [20:0] next1, next2, next3;

  assign next1 = {1'b0, sum1} + {1'b0, fraction_q} + {20'd0, lfsr[0]};
  assign next2 = {1'b0, sum2} + {1'b0, sum1};
  assign next3 = {1'b0, sum3} + {1'b0, sum2};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {carry1, sum1} <= '0;
      {carry2, sum2} <= '0;
      {carry3, sum3} <= '0;
    end else if (!enable_q) begin
      {carry1, sum1} <= '0;
      {carry2, sum2} <= '0;
      {carry3, sum3} <= '0;
    end else begin
      {carry1, sum1} <= next1;
      {carry2, sum2} <= next2;
      {carry3, sum3} <= next3;
    end
  end

  // CARRY HISTORY
  logic carry1_d1, carry1_d2;
  logic carry2_d1, carry2_d2;
  logic carry3_d1, carry3_d2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {carry1_d1, carry1_d2} <= '0;
      {carry2_d1, carry2_d2} <= '0;
      {carry3_d1, carry3_d2} <= '0;
    end else if (!enable_q) begin
      {carry1_d1, carry1_d2} <= '0;
      {carry2_d1, carry2_d2} <= '0;
      {carry3_d1, carry3_d2} <= '0;
    end else begin
      {carry1_d1, carry1_d2} <= {carry1, carry1_d1};
      {carry2_d1, carry2_d2} <= {carry2, carry2_d1};
      {carry3_d1, carry3_d2} <= {carry3, carry3_d1};
    end
  end

  // INTEGER ALIGNMENT
  logic [4:0] integer_d1, integer_d2, integer_d3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integer_d1 <= RESET_INTEGER;
      integer_d2 <= RESET_INTEGER;
      integer_d3 <= RESET_INTEGER;
    end else begin
      integer_d1 <= integer_q;
      integer_d2 <= integer_d1;
      integer_d3 <= integer_d2;
    end
  end

  // NOISE CANCELLATION
  // y = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2], kept as a
  // positive and a negative part so that no signed arithmetic is needed.
  logic [5:0] positive;
  logic [1:0] negative;
  logic       below, above;
  logic [3:0] p_next;

  assign positive = {1'b0, integer_d3} + {5'd0, carry1_d2} + {5'd0, carry2_d1}
                  + {5'd0, carry3} + {5'd0, carry3_d2};
  assign negative = {carry3_d1, 1'b0} + {1'b0, carry2_d2};

  // Clamp to the divider's 16 to 31 range
  assign below  = positive < {4'd0, negative} + 6'd16;
  assign above  = positive > {4'd0, negative} + 6'd31;
  assign p_next = below ? 4'd0 : above ? 4'd15 : positive[3:0] - {2'b00, negative};

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      p <= RESET_INTEGER[3:0];
    end else begin
      p <= p_next;
    end
  end

endmodule
