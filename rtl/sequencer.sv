// Start-up, hop and recovery sequence of the synthesizer.
module sequencer #(
    parameter int BIAS_CYCLES     = 96,    // 1 us, bias current ready
    parameter int VCO_CYCLES      = 192,   // 2 us, VCO and its tail gate settled with the filter preset
    parameter int PRESET_CYCLES   = 20,    // 0.2 us, filter to vdd/2 through 400 ohm
    parameter int WORD_CYCLES     = 192,   // 2 us for the word to reach the divider
    parameter int PERSIST_CYCLES  = 192,   // 2 us, window out in a row before it acts
    parameter int FALLBACK_MARGIN = 512,   // no-lock timeout past the hold-off
    parameter int HOLDOFF_BITS    = 12,
    parameter int HOLDOFF_RESET   = 1344   // the register's reset value
) (
    input  logic        clk,
    input  logic        rst_n,

    // COMMANDS
    input  logic        enable,
    input  logic        start,
    input  logic        hop,
    input  logic        recalibrate,
    input  logic        direct,          // take word instead of the channel
    input  logic [5:0]  channel,
    input  logic [24:0] word,

    // CHANNEL TABLE
    output logic [5:0]  channel_active,
    input  logic        table_valid,     // entry of channel_active
    input  logic [3:0]  table_code,
    output logic        table_fill,      // entry of channel_active
    output logic [3:0]  table_fill_code,
    output logic        table_clear,
    output logic        table_drop,      // entry of channel_active

    // DIVIDER WORD
    output logic        word_send,
    output logic [24:0] word_active,
    input  logic        word_done,

    // BAND SEARCH
    output logic        search_start,
    output logic        search_cancel,
    input  logic [3:0]  search_band,
    input  logic        search_done,
    input  logic        search_fault,
    input  logic        search_too_slow,

    // LOCK DETECT AND WINDOW
    input  logic [HOLDOFF_BITS-1:0] holdoff,
    output logic [HOLDOFF_BITS-1:0] holdoff_taken,  // at the close, to lock_detect
    input  logic        lock_flag,
    input  logic        lost_flag,
    input  logic        window_low,      // synchronised
    input  logic        window_high,     // synchronised

    // OUTPUTS
    output logic        en,
    output logic        preset,
    output logic [3:0]  band,
    output logic [3:0]  state_code,
    output logic        locked,
    output logic        lost,            // loss seen since the last command
    output logic        fault,
    output logic [2:0]  cause
);

  typedef enum logic [3:0] {
    OFF       = 4'd0,
    BIAS      = 4'd1,
    VCO_START = 4'd2,
    PRESET    = 4'd3,
    SEARCH    = 4'd4,
    CLOSE     = 4'd5,
    WAIT_LOCK = 4'd6,
    LOCKED    = 4'd7,
    FAULT     = 4'd8
  } state_t;

  localparam logic [2:0] CAUSE_NONE       = 3'd0;
  localparam logic [2:0] CAUSE_RANGE_HIGH = 3'd1;  // end code, count below the window
  localparam logic [2:0] CAUSE_RANGE_LOW  = 3'd2;  // end code, count above the window
  localparam logic [2:0] CAUSE_NO_DIVIDER = 3'd3;  // word never acknowledged
  localparam logic [2:0] CAUSE_NO_LOCK    = 3'd4;  // searched band did not lock
  localparam logic [2:0] CAUSE_WINDOW     = 3'd5;  // searched band out of the window after its step

  // The timer reaches the no-lock timeout, the hold-off plus the margin
  localparam int TIMER_BITS   = HOLDOFF_BITS + 1;
  localparam int PERSIST_BITS = $clog2(PERSIST_CYCLES);

  state_t                  state, state_next;
  logic [TIMER_BITS-1:0]   timer;
  logic [TIMER_BITS-1:0]   fallback_end;
  logic [PERSIST_BITS-1:0] window_timer;
  logic                    forced;           // search even with a valid entry
  logic                    from_table;       // band of this attempt came from the table
  logic                    stepped;          // band of this attempt is a searched band stepped once
  logic                    step_pending;     // next PRESET closes on band_held
  logic [3:0]              band_held;

  // COMMAND
  logic [24:0] channel_ratio;
  logic        command;
  logic        retune;           // hop or recalibrate while running
  logic        table_hit;
  logic        direct_active;

  channel_word lookup (
      .channel (channel),
      .word    (channel_ratio)
  );

  assign command         = enable && (start || hop || recalibrate);
  assign retune          = (hop || recalibrate) && state != OFF;
  assign table_hit       = !direct_active && !forced && !step_pending && table_valid;

  // WINDOW
  // Acts only between the close and the first lock: a table band falls back to a search, a
  // searched band steps once toward the window, and a stepped band faults.
  logic       window_out, window_expired, can_step;
  logic [3:0] band_stepped;

  assign window_out     = window_low || window_high;
  assign window_expired = state == WAIT_LOCK && window_out
                       && window_timer == PERSIST_BITS'(PERSIST_CYCLES - 1);
  assign can_step       = !from_table && !stepped
                       && (window_high ? band_held != 4'd0 : band_held != 4'd15);
  assign band_stepped   = window_high ? band_held - 4'd1 : band_held + 4'd1;
  assign fallback_end   = TIMER_BITS'(holdoff_taken) + TIMER_BITS'(FALLBACK_MARGIN - 1);

  // NEXT STATE
  always_comb begin
    state_next = state;
    if (!enable) begin
      state_next = OFF;
    end else if (start || (hop && state == OFF)) begin
      state_next = BIAS;
    end else if (retune && state != BIAS && state != VCO_START) begin
      state_next = PRESET;
    end else begin
      case (state)
        OFF: ;
        BIAS:
          if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) state_next = VCO_START;
        VCO_START:
          if (timer == TIMER_BITS'(VCO_CYCLES - 1)) state_next = PRESET;
        PRESET:
          if (timer >= TIMER_BITS'(PRESET_CYCLES - 1) && word_done && (table_hit || step_pending))
            state_next = CLOSE;
          else if (timer >= TIMER_BITS'(PRESET_CYCLES - 1) && word_done)
            state_next = SEARCH;
          else if (timer == TIMER_BITS'(WORD_CYCLES - 1))
            state_next = FAULT;
        SEARCH:
          if (search_done) state_next = CLOSE;
          else if (search_fault) state_next = FAULT;
        CLOSE:
          state_next = WAIT_LOCK;
        WAIT_LOCK:
          if (lock_flag) state_next = LOCKED;
          else if (window_expired && (from_table || can_step))
            state_next = PRESET;
          else if (window_expired)
            state_next = FAULT;
          else if (timer >= fallback_end && from_table)
            state_next = PRESET;
          else if (timer >= fallback_end)
            state_next = FAULT;
        LOCKED:
          if (lost_flag) state_next = PRESET;
        FAULT: ;
        default: state_next = OFF;
      endcase
    end
  end

  // STATE AND TIMERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      window_timer <= '0;
    end else begin
      state        <= state_next;
      timer        <= state_next != state || command ? '0 : timer + 1'b1;
      window_timer <= state_next == WAIT_LOCK && state == WAIT_LOCK && window_out && !command
                      ? window_timer + 1'b1 : '0;
    end
  end

  // HOLD-OFF
  // Taken when the loop closes, so that a write during WAIT_LOCK acts from the next close and
  // never moves the lock flag or the timeout of the attempt under way.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      holdoff_taken <= HOLDOFF_BITS'(HOLDOFF_RESET);
    end else if (state_next == CLOSE) begin
      holdoff_taken <= holdoff;
    end
  end

  // ATTEMPT
  // A command latches the channel at once, so a search that is cancelled by
  // a hop never fills the new channel with a band of the old one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      channel_active <= 6'd19;
      word_active    <= 25'h196AAAB;
      direct_active  <= 1'b0;
      forced         <= 1'b0;
      from_table     <= 1'b0;
      stepped        <= 1'b0;
      step_pending   <= 1'b0;
      band_held      <= 4'b1000;
      lost           <= 1'b0;
      cause          <= CAUSE_NONE;
    end else begin
      if (command) begin
        channel_active <= channel;
        word_active    <= direct ? word : channel_ratio;
        direct_active  <= direct;
        forced         <= 1'b0;
        stepped        <= 1'b0;
        step_pending   <= 1'b0;
        lost           <= 1'b0;
        cause          <= CAUSE_NONE;
      end else begin
        case (state)
          PRESET:
            if (state_next == CLOSE && step_pending) begin
              step_pending <= 1'b0;
            end else if (state_next == CLOSE) begin
              band_held  <= table_code;
              from_table <= 1'b1;
            end else if (state_next == SEARCH) begin
              from_table <= 1'b0;
              stepped    <= 1'b0;
            end else if (state_next == FAULT) begin
              cause <= CAUSE_NO_DIVIDER;
            end
          SEARCH:
            if (search_done || search_fault) begin
              band_held <= search_band;
              if (search_fault)
                cause <= search_too_slow ? CAUSE_RANGE_HIGH : CAUSE_RANGE_LOW;
            end
          WAIT_LOCK:
            if (state_next == PRESET && window_expired && !from_table) begin
              band_held    <= band_stepped;
              stepped      <= 1'b1;
              step_pending <= 1'b1;
            end else if (state_next == PRESET) begin
              forced <= 1'b1;
            end else if (state_next == FAULT) begin
              cause <= window_expired ? CAUSE_WINDOW : CAUSE_NO_LOCK;
            end
          LOCKED:
            if (lost_flag) begin
              forced <= 1'b1;
              lost   <= 1'b1;
            end
          default: ;
        endcase
      end
    end
  end

  // CONTROL STROBES
  // A stepped band that locks refills the entry that its search filled; a window fault empties
  // it, so that the next hop to the channel searches again.
  assign table_fill      = !direct_active && !command
                        && (state == SEARCH && search_done || state == WAIT_LOCK && lock_flag && stepped);
  assign table_fill_code = state == SEARCH ? search_band : band_held;
  assign table_clear   = recalibrate;
  assign table_drop    = !direct_active && !command
                      && state == WAIT_LOCK && state_next == FAULT && window_expired;
  assign word_send     = state == PRESET && timer == '0;
  assign search_start  = state == PRESET && state_next == SEARCH;
  assign search_cancel = state == SEARCH && state_next != SEARCH;

  // REGISTERED OUTPUTS
  // en, preset and band drive the analog blocks, so they come straight from
  // flops and never glitch.
  logic [3:0] band_next;

  always_comb begin
    case (state_next)
      PRESET:  band_next = table_hit && !command ? table_code : band_held;
      SEARCH:  band_next = search_band;
      default: band_next = band_held;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en     <= 1'b0;
      preset <= 1'b0;
      band   <= 4'b1000;
      locked <= 1'b0;
    end else begin
      en     <= state_next != OFF;
      preset <= state_next != OFF && state_next != CLOSE
                && state_next != WAIT_LOCK && state_next != LOCKED;
      band   <= band_next;
      locked <= state_next == LOCKED;
    end
  end

  assign state_code = state;
  assign fault      = state == FAULT;

endmodule
