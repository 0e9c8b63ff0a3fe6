// Control logic of the piafrac synthesizer.
module piafrac_ctrl #(
    parameter int BIAS_CYCLES     = 96,    // 1 us at 96 MHz
    parameter int VCO_CYCLES      = 192,   // 2 us, 1.5 times the slowest tail gate settling
    parameter int PRESET_CYCLES   = 20,    // 0.2 us
    parameter int WORD_CYCLES     = 192,   // 2 us
    parameter int SETTLE_CYCLES   = 29,    // 0.3 us after each band change
    parameter int SAR_CYCLES      = 256,
    parameter int FINAL_CYCLES    = 1024,
    parameter int FAULT_WINDOW    = 7,     // counts of the final window
    parameter int HOLDOFF_RESET   = 1344,  // 14.0 us, the register's reset value
    parameter int LOCK_CYCLES     = 128,
    parameter int PERSIST_CYCLES  = 192,   // 2 us, at least twice the longest healthy excursion
    parameter int DRIFT_CYCLES    = 256,
    parameter int FALLBACK_MARGIN = 512    // no-lock timeout past the hold-off
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_div,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        lockerr,
    input  logic        winlo,             // asynchronous, C1 below the pump window
    input  logic        winhi,             // asynchronous, C1 above the pump window
    output logic        en,
    output logic        preset,
    output logic [3:0]  band,
    output logic [3:0]  p,
    output logic        locked,
    output logic        fault,
    output logic        irq
);

  localparam int COUNT_BITS   = 12;
  localparam int HOLDOFF_BITS = 12;

  // RESETS
  logic rst_ref_n, rst_div_n;

  reset_sync reference_reset (
      .clk        (clk_ref),
      .rst_n      (rst_n),
      .rst_sync_n (rst_ref_n)
  );

  reset_sync divider_reset (
      .clk        (clk_div),
      .rst_n      (rst_n),
      .rst_sync_n (rst_div_n)
  );

  // WINDOW COMPARATOR
  logic window_low, window_high;

  sync_bit low_sync (
      .clk   (clk_ref),
      .rst_n (rst_ref_n),
      .d     (winlo),
      .q     (window_low)
  );

  sync_bit high_sync (
      .clk   (clk_ref),
      .rst_n (rst_ref_n),
      .d     (winhi),
      .q     (window_high)
  );

  // REGISTERS
  logic        enable, start, hop, recalibrate, direct;
  logic [5:0]  channel, table_index;
  logic [24:0] word;
  logic [HOLDOFF_BITS-1:0] holdoff;
  logic        table_write, table_write_valid, table_read_valid;
  logic [3:0]  table_write_code, table_read_code;
  logic [3:0]  state_code;
  logic        lost, drift;
  logic [2:0]  cause;
  logic [5:0]  channel_active;

  regs #(
      .HOLDOFF_BITS  (HOLDOFF_BITS),
      .HOLDOFF_MIN   (LOCK_CYCLES),
      .HOLDOFF_RESET (HOLDOFF_RESET)
  ) registers (
      .clk               (clk_ref),
      .rst_n             (rst_ref_n),
      .psel              (psel),
      .penable           (penable),
      .pwrite            (pwrite),
      .paddr             (paddr),
      .pwdata            (pwdata),
      .prdata            (prdata),
      .pready            (pready),
      .pslverr           (pslverr),
      .enable            (enable),
      .start             (start),
      .hop               (hop),
      .recalibrate       (recalibrate),
      .direct            (direct),
      .channel           (channel),
      .word              (word),
      .holdoff           (holdoff),
      .table_write       (table_write),
      .table_index       (table_index),
      .table_write_valid (table_write_valid),
      .table_write_code  (table_write_code),
      .table_read_valid  (table_read_valid),
      .table_read_code   (table_read_code),
      .state_code        (state_code),
      .locked            (locked),
      .lost              (lost),
      .drift             (drift),
      .window_low        (window_low),
      .window_high       (window_high),
      .fault             (fault),
      .cause             (cause),
      .band              (band),
      .channel_active    (channel_active),
      .irq               (irq)
  );

  // SEQUENCER
  logic        table_valid, table_fill, table_clear, table_drop;
  logic [3:0]  table_code, table_fill_code;
  logic        word_send, word_done;
  logic [24:0] word_active;
  logic        search_start, search_cancel, search_done, search_fault, search_too_slow;
  logic [3:0]  search_band;
  logic        lock_flag, lost_flag;
  logic [HOLDOFF_BITS-1:0] holdoff_taken;

  sequencer #(
      .BIAS_CYCLES     (BIAS_CYCLES),
      .VCO_CYCLES      (VCO_CYCLES),
      .PRESET_CYCLES   (PRESET_CYCLES),
      .WORD_CYCLES     (WORD_CYCLES),
      .PERSIST_CYCLES  (PERSIST_CYCLES),
      .FALLBACK_MARGIN (FALLBACK_MARGIN),
      .HOLDOFF_BITS    (HOLDOFF_BITS),
      .HOLDOFF_RESET   (HOLDOFF_RESET)
  ) control (
      .clk             (clk_ref),
      .rst_n           (rst_ref_n),
      .enable          (enable),
      .start           (start),
      .hop             (hop),
      .recalibrate     (recalibrate),
      .direct          (direct),
      .channel         (channel),
      .word            (word),
      .channel_active  (channel_active),
      .table_valid     (table_valid),
      .table_code      (table_code),
      .table_fill      (table_fill),
      .table_fill_code (table_fill_code),
      .table_clear     (table_clear),
      .table_drop      (table_drop),
      .word_send       (word_send),
      .word_active     (word_active),
      .word_done       (word_done),
      .search_start    (search_start),
      .search_cancel   (search_cancel),
      .search_band     (search_band),
      .search_done     (search_done),
      .search_fault    (search_fault),
      .search_too_slow (search_too_slow),
      .holdoff         (holdoff),
      .holdoff_taken   (holdoff_taken),
      .lock_flag       (lock_flag),
      .lost_flag       (lost_flag),
      .window_low      (window_low),
      .window_high     (window_high),
      .en              (en),
      .preset          (preset),
      .band            (band),
      .state_code      (state_code),
      .locked          (locked),
      .lost            (lost),
      .fault           (fault),
      .cause           (cause)
  );

  // CHANNEL TABLE
  channel_table table_store (
      .clk          (clk_ref),
      .rst_n        (rst_ref_n),
      .clear        (table_clear),
      .fill         (table_fill),
      .fill_index   (channel_active),
      .fill_code    (table_fill_code),
      .drop         (table_drop),
      .lookup_index (channel_active),
      .lookup_valid (table_valid),
      .lookup_code  (table_code),
      .write        (table_write),
      .write_index  (table_index),
      .write_valid  (table_write_valid),
      .write_code   (table_write_code),
      .read_index   (table_index),
      .read_valid   (table_read_valid),
      .read_code    (table_read_code)
  );

  // EDGE COUNT
  logic [COUNT_BITS-1:0] edge_count;

  edge_count_crossing #(
      .WIDTH (COUNT_BITS)
  ) divider_edges (
      .clk_div   (clk_div),
      .rst_div_n (rst_div_n),
      .clk_ref   (clk_ref),
      .rst_ref_n (rst_ref_n),
      .count     (edge_count)
  );

  // BAND SEARCH
  band_search #(
      .SETTLE_CYCLES (SETTLE_CYCLES),
      .SAR_CYCLES    (SAR_CYCLES),
      .FINAL_CYCLES  (FINAL_CYCLES),
      .FAULT_WINDOW  (FAULT_WINDOW),
      .COUNT_BITS    (COUNT_BITS)
  ) search (
      .clk        (clk_ref),
      .rst_n      (rst_ref_n),
      .start      (search_start),
      .cancel     (search_cancel),
      .edge_count (edge_count),
      .band       (search_band),
      .done       (search_done),
      .fault      (search_fault),
      .too_slow   (search_too_slow)
  );

  // LOCK DETECT
  lock_detect #(
      .HOLDOFF_BITS (HOLDOFF_BITS),
      .LOCK_CYCLES  (LOCK_CYCLES),
      .DRIFT_CYCLES (DRIFT_CYCLES),
      .COUNT_BITS   (COUNT_BITS)
  ) lock (
      .clk        (clk_ref),
      .rst_n      (rst_ref_n),
      .clear      (preset || !en),
      .holdoff    (holdoff_taken),
      .lockerr    (lockerr),
      .window_out (window_low || window_high),
      .edge_count (edge_count),
      .locked     (lock_flag),
      .lost       (lost_flag),
      .drift      (drift)
  );

  // DIVIDER DOMAIN
  logic [4:0]  integer_part;
  logic [19:0] fraction;
  logic        modulate;

  word_crossing divider_word (
      .clk_ref      (clk_ref),
      .rst_ref_n    (rst_ref_n),
      .send         (word_send),
      .word         (word_active),
      .done         (word_done),
      .clk_div      (clk_div),
      .rst_div_n    (rst_div_n),
      .integer_part (integer_part),
      .fraction     (fraction),
      .modulate     (modulate)
  );

  mash111 modulator (
      .clk          (clk_div),
      .rst_n        (rst_div_n),
      .en           (modulate),
      .integer_part (integer_part),
      .fraction     (fraction),
      .p            (p)
  );

endmodule
