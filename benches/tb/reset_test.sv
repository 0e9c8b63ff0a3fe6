`timescale 1ns/1fs
// Reset test of piafrac_ctrl in Icarus: no output bit may stay unknown after reset.
module reset_test;

  localparam int OUTPUT_BITS = 47;

  // STIMULUS
  // Every flop starts unknown; only the inputs are driven.
  logic        clk_ref, clk_div, rst_n;
  logic        psel, penable, pwrite, lockerr, winlo, winhi;
  logic [7:0]  paddr;
  logic [31:0] pwdata;

  logic [31:0] prdata;
  logic        pready, pslverr, en, preset, locked, fault, irq;
  logic [3:0]  band, p;

  piafrac_ctrl dut (
      .clk_ref (clk_ref),
      .rst_n   (rst_n),
      .clk_div (clk_div),
      .psel    (psel),
      .penable (penable),
      .pwrite  (pwrite),
      .paddr   (paddr),
      .pwdata  (pwdata),
      .prdata  (prdata),
      .pready  (pready),
      .pslverr (pslverr),
      .lockerr (lockerr),
      .winlo   (winlo),
      .winhi   (winhi),
      .en      (en),
      .preset  (preset),
      .band    (band),
      .p       (p),
      .locked  (locked),
      .fault   (fault),
      .irq     (irq)
  );

  initial begin
    clk_ref = 1'b0;
    forever #5.208 clk_ref = !clk_ref;
  end

  // divider at its fastest, 2.8 GHz / 21
  initial begin
    clk_div = 1'b0;
    forever #3.75 clk_div = !clk_div;
  end

  // UNKNOWN BITS
  // A bit counts once if it is X or Z at any sample after reset.
  logic [OUTPUT_BITS-1:0] outputs, unknown;

  assign outputs = {prdata, pready, pslverr, en, preset, band, p, locked, fault, irq};

  task automatic sample();
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
  endtask

  task automatic read(input logic [7:0] address);
    @(posedge clk_ref);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    paddr   = address;
    @(posedge clk_ref);
    #1;
    penable = 1'b1;
    #1;
    sample();
    @(posedge clk_ref);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    int total;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 8'h00;
    pwdata  = 32'h0;
    lockerr = 1'b0;
    winlo   = 1'b0;
    winhi   = 1'b0;
    rst_n   = 1'b1;
    unknown = '0;

    #50;
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;

    repeat (20) begin
      @(posedge clk_ref);
      #1;
      sample();
    end
    for (int address = 0; address <= 8'h1C; address += 4) read(8'(address));

    // window inputs through their synchronisers into STATUS
    winlo = 1'b1;
    repeat (4) @(posedge clk_ref);
    read(8'h14);
    winlo = 1'b0;
    winhi = 1'b1;
    repeat (4) @(posedge clk_ref);
    read(8'h14);
    winhi = 1'b0;
    @(negedge clk_div);
    sample();

    total = 0;
    for (int index = 0; index < OUTPUT_BITS; index++) total += unknown[index];
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
