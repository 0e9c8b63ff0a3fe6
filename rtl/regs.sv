// APB register block of the synthesizer control.
module regs #(
    parameter int HOLDOFF_BITS  = 12,
    parameter int HOLDOFF_MIN   = 128,   // the lock's clean run
    parameter int HOLDOFF_RESET = 1344   // 14.0 us, over 1.2 times the slowest settling
) (
    input  logic        clk,
    input  logic        rst_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // CONTROL
    output logic        enable,
    output logic        start,           // one cycle
    output logic        hop,             // one cycle
    output logic        recalibrate,     // one cycle
    output logic        direct,
    output logic [5:0]  channel,
    output logic [24:0] word,
    output logic [HOLDOFF_BITS-1:0] holdoff,

    // TABLE
    output logic        table_write,
    output logic [5:0]  table_index,
    output logic        table_write_valid,
    output logic [3:0]  table_write_code,
    input  logic        table_read_valid,
    input  logic [3:0]  table_read_code,

    // STATUS
    input  logic [3:0]  state_code,
    input  logic        locked,
    input  logic        lost,
    input  logic        drift,
    input  logic        window_low,
    input  logic        window_high,
    input  logic        fault,
    input  logic [2:0]  cause,
    input  logic [3:0]  band,
    input  logic [5:0]  channel_active,
    output logic        irq
);

  // ADDRESS MAP
  localparam logic [7:0] ADDRESS_CONTROL     = 8'h00;
  localparam logic [7:0] ADDRESS_CHANNEL     = 8'h04;
  localparam logic [7:0] ADDRESS_WORD        = 8'h08;
  localparam logic [7:0] ADDRESS_TABLE_INDEX = 8'h0C;
  localparam logic [7:0] ADDRESS_TABLE_ENTRY = 8'h10;
  localparam logic [7:0] ADDRESS_STATUS      = 8'h14;
  localparam logic [7:0] ADDRESS_IRQ         = 8'h18;
  localparam logic [7:0] ADDRESS_HOLDOFF     = 8'h1C;

  // Ratio 24.896 to 25.938 with a 20-bit fraction
  localparam logic [31:0] WORD_MIN   = 32'h018E_5605;
  localparam logic [31:0] WORD_MAX   = 32'h019F_020C;
  localparam logic [24:0] WORD_RESET = 25'h196_AAAB;  // 2440 MHz
  localparam logic [31:0] CHANNELS   = 32'd40;
  localparam logic [31:0] HOLDOFF_MAX = 32'((1 << HOLDOFF_BITS) - 1);

  // ACCESS CHECK
  logic access, write_access, mapped, in_range, read_only;

  assign access       = psel && penable;
  assign write_access = access && pwrite && !pslverr;

  always_comb begin
    mapped    = 1'b1;
    in_range  = 1'b1;
    read_only = 1'b0;
    case (paddr)
      ADDRESS_CONTROL:     ;
      ADDRESS_CHANNEL:     in_range = pwdata < CHANNELS;
      ADDRESS_WORD:        in_range = pwdata >= WORD_MIN && pwdata <= WORD_MAX;
      ADDRESS_TABLE_INDEX: in_range = pwdata < CHANNELS;
      ADDRESS_TABLE_ENTRY: ;
      ADDRESS_STATUS:      read_only = 1'b1;
      ADDRESS_IRQ:         ;
      ADDRESS_HOLDOFF:     in_range = pwdata >= 32'(HOLDOFF_MIN) && pwdata <= HOLDOFF_MAX;
      default:             mapped = 1'b0;
    endcase
  end

  assign pready  = 1'b1;
  assign pslverr = access && (!mapped || pwrite && (!in_range || read_only));

  // WRITABLE FIELDS
  logic [3:0] irq_pending, irq_enable, irq_event;
  logic [3:0] status_history;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      direct      <= 1'b0;
      start       <= 1'b0;
      hop         <= 1'b0;
      recalibrate <= 1'b0;
      channel     <= 6'd19;
      word        <= WORD_RESET;
      table_index <= '0;
      holdoff     <= HOLDOFF_BITS'(HOLDOFF_RESET);
      irq_enable  <= '0;
    end else begin
      start       <= 1'b0;
      hop         <= 1'b0;
      recalibrate <= 1'b0;
      if (write_access) begin
        case (paddr)
          ADDRESS_CONTROL: begin
            enable      <= pwdata[0];
            start       <= pwdata[1];
            hop         <= pwdata[2];
            recalibrate <= pwdata[3];
            direct      <= pwdata[4];
          end
          ADDRESS_CHANNEL:     channel     <= pwdata[5:0];
          ADDRESS_WORD:        word        <= pwdata[24:0];
          ADDRESS_TABLE_INDEX: table_index <= pwdata[5:0];
          ADDRESS_IRQ:         irq_enable  <= pwdata[11:8];
          ADDRESS_HOLDOFF:     holdoff     <= pwdata[HOLDOFF_BITS-1:0];
          default: ;
        endcase
      end
    end
  end

  assign table_write       = write_access && paddr == ADDRESS_TABLE_ENTRY;
  assign table_write_code  = pwdata[3:0];
  assign table_write_valid = pwdata[8];

  // INTERRUPTS
  // Pending bits catch the rise of locked, lost, fault and drift; writing 1 clears.
  assign irq_event = {drift, fault, lost, locked} & ~status_history;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      status_history <= '0;
      irq_pending    <= '0;
    end else begin
      status_history <= {drift, fault, lost, locked};
      if (write_access && paddr == ADDRESS_IRQ) begin
        irq_pending <= (irq_pending & ~pwdata[3:0]) | irq_event;
      end else begin
        irq_pending <= irq_pending | irq_event;
      end
    end
  end

  assign irq = |(irq_pending & irq_enable);

  // READ DATA
  always_comb begin
    prdata = '0;
    if (access && !pwrite) begin
      case (paddr)
        ADDRESS_CONTROL:     prdata = {27'd0, direct, 3'd0, enable};
        ADDRESS_CHANNEL:     prdata = {26'd0, channel};
        ADDRESS_WORD:        prdata = {7'd0, word};
        ADDRESS_TABLE_INDEX: prdata = {26'd0, table_index};
        ADDRESS_TABLE_ENTRY: prdata = {23'd0, table_read_valid, 4'd0, table_read_code};
        ADDRESS_STATUS:      prdata = {8'd0, window_high, window_low, channel_active, band,
                                       1'b0, cause, drift, fault, lost, locked, state_code};
        ADDRESS_IRQ:         prdata = {20'd0, irq_enable, 4'd0, irq_pending};
        ADDRESS_HOLDOFF:     prdata = 32'(holdoff);
        default: ;
      endcase
    end
  end

endmodule
