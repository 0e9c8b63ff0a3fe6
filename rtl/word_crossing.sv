// Request and acknowledge transfer of the divider word into the divider domain.
module word_crossing (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic        send,          // load word and pass it on
    input  logic [24:0] word,
    output logic        done,          // the divider domain holds the last word sent

    input  logic        clk_div,
    input  logic        rst_div_n,
    output logic [4:0]  integer_part,
    output logic [19:0] fraction,
    output logic        modulate       // a word has arrived since reset
);

  localparam logic [24:0] RESET_WORD = 25'h196AAAB;  // channel 19

  // REFERENCE SIDE
  // word_held stays still while a request is open, so a word that comes in
  // meanwhile waits in word_next and goes out when the acknowledge returns.
  logic [24:0] word_next, word_held;
  logic        pending, request, acknowledge_ref, busy;
  logic        request_div, acknowledge;

  assign busy = request != acknowledge_ref;
  assign done = !busy && !pending;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      word_next <= RESET_WORD;
      word_held <= RESET_WORD;
      pending   <= 1'b0;
      request   <= 1'b0;
    end else if (send) begin
      word_next <= word;
      pending   <= 1'b1;
    end else if (pending && !busy) begin
      word_held <= word_next;
      pending   <= 1'b0;
      request   <= !request;
    end
  end

  sync_bit acknowledge_sync (
      .clk   (clk_ref),
      .rst_n (rst_ref_n),
      .d     (acknowledge),
      .q     (acknowledge_ref)
  );

  // DIVIDER SIDE
  sync_bit request_sync (
      .clk   (clk_div),
      .rst_n (rst_div_n),
      .d     (request),
      .q     (request_div)
  );

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      acknowledge  <= 1'b0;
      integer_part <= RESET_WORD[24:20];
      fraction     <= RESET_WORD[19:0];
      modulate     <= 1'b0;
    end else if (request_div != acknowledge) begin
      acknowledge  <= request_div;
      integer_part <= word_held[24:20];
      fraction     <= word_held[19:0];
      modulate     <= 1'b1;
    end
  end

endmodule
