`timescale 1ns/1fs
// Closed-loop testbench of piafrac_ctrl around the real-number model.
module tb_piafrac;

  // REGISTER MAP
  localparam logic [7:0] ADDRESS_CONTROL     = 8'h00;
  localparam logic [7:0] ADDRESS_CHANNEL     = 8'h04;
  localparam logic [7:0] ADDRESS_WORD        = 8'h08;
  localparam logic [7:0] ADDRESS_TABLE_INDEX = 8'h0C;
  localparam logic [7:0] ADDRESS_TABLE_ENTRY = 8'h10;
  localparam logic [7:0] ADDRESS_STATUS      = 8'h14;
  localparam logic [7:0] ADDRESS_IRQ         = 8'h18;
  localparam logic [7:0] ADDRESS_HOLDOFF     = 8'h1C;

  localparam logic [31:0] CONTROL_ENABLE      = 32'h01;
  localparam logic [31:0] CONTROL_START       = 32'h02;
  localparam logic [31:0] CONTROL_HOP         = 32'h04;
  localparam logic [31:0] CONTROL_RECALIBRATE = 32'h08;
  localparam logic [31:0] CONTROL_DIRECT      = 32'h10;

  localparam logic [31:0] WORD_MIN   = 32'h018E_5605;
  localparam logic [31:0] WORD_MAX   = 32'h019F_020C;
  localparam logic [31:0] WORD_RESET = 32'h0196_AAAB;

  // SEQUENCER STATES
  localparam int OFF       = 0;
  localparam int BIAS      = 1;
  localparam int VCO_START = 2;
  localparam int PRESET    = 3;
  localparam int SEARCH    = 4;
  localparam int CLOSE     = 5;
  localparam int WAIT_LOCK = 6;
  localparam int LOCKED    = 7;
  localparam int FAULT     = 8;

  // TIMING OF THE LOGIC AND THE PLAN
  // The hold-off's reset value, the persistence and the timeout's margin are read from the RTL's
  // parameters (dut.HOLDOFF_RESET, dut.PERSIST_CYCLES, dut.FALLBACK_MARGIN), which may be raised.
  localparam real NOMINAL_PERIOD_NS = 1.0e3 / 96.0;
  localparam int  LOCK_CYCLES       = 128;
  localparam int  DRIFT_CYCLES      = 256;
  localparam real VCO_STEP_S        = 2.0e-6;
  localparam real LOCK_BAND_HZ      = 25.0e3;
  localparam real BAND_STEP_HZ      = 22.0e6;   // plan default of the model

  // CLOCK AND RESET
  real  ref_period_ns = NOMINAL_PERIOD_NS;
  logic clk_ref = 1'b0;
  logic rst_n   = 1'b0;

  // The period may change during a run (off-range cases)
  /* verilator lint_off ZERODLY */
  always #(ref_period_ns / 2.0) clk_ref = !clk_ref;
  /* verilator lint_on ZERODLY */

  // DUT AND MODEL
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        en, preset, locked, fault, irq;
  logic [3:0]  band, p;
  logic        div, lockerr, winlo, winhi;
  real         vtune, vco_phase, vco_freq;
  logic        other_temp = 1'b0;

  // Disturbances of the logic's inputs only, the model runs on
  logic        swallow = 1'b0;
  logic        lockerr_inject = 1'b0;
  logic        winlo_inject = 1'b0;
  logic        winhi_inject = 1'b0;
  logic        clk_div, lockerr_seen, winlo_seen, winhi_seen;

  assign clk_div      = div && !swallow;
  assign lockerr_seen = lockerr || lockerr_inject;
  assign winlo_seen   = winlo || winlo_inject;
  assign winhi_seen   = winhi || winhi_inject;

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
      .lockerr (lockerr_seen),
      .winlo   (winlo_seen),
      .winhi   (winhi_seen),
      .en      (en),
      .preset  (preset),
      .band    (band),
      .p       (p),
      .locked  (locked),
      .fault   (fault),
      .irq     (irq)
  );

  pll_model model (
      .ref_clk    (clk_ref),
      .en         (en),
      .preset     (preset),
      .band       (band),
      .p          (p),
      .other_temp (other_temp),
      .div        (div),
      .lockerr    (lockerr),
      .winlo      (winlo),
      .winhi      (winhi),
      .vtune      (vtune),
      .vco_phase  (vco_phase),
      .vco_freq   (vco_freq)
  );

  // INTERNAL VIEW
  logic [3:0]  state;
  logic [24:0] word_active;
  logic [5:0]  channel_active;
  logic        lost_status;
  logic [2:0]  cause;
  logic        table_fill;
  logic [11:0] holdoff;
  logic        window_low, window_high, drift;

  assign state          = dut.state_code;
  assign word_active    = dut.word_active;
  assign channel_active = dut.channel_active;
  assign lost_status    = dut.lost;
  assign cause          = dut.cause;
  assign table_fill     = dut.table_fill;
  assign holdoff        = dut.holdoff;
  assign window_low     = dut.window_low;
  assign window_high    = dut.window_high;
  assign drift          = dut.drift;

  // REFERENCE-EDGE MONITOR
  // The model's phase is exact at the times it changes, but at some reference
  // edges it is brought up to date only later, so averages are taken between
  // recorded phase changes rather than between samples at the edges.
  localparam int EVENTS = 4096;

  real    event_time  [EVENTS];
  real    event_phase [EVENTS];
  int     event_total = 0;
  int     edge_event = -1;        // last phase change before the previous edge
  real    f_hz = 0.0;
  int     trace_file = 0;
  int     change_file = 0;        // a sweep's window, preset, lock and state changes
  bit     trace_on = 1'b1;
  int     trace_every = 0;        // a sweep's decimation, 0 for the full trace
  int     trace_cycles = 0;
  real    trace_phase = 0.0;
  real    trace_time = 0.0;
  real    previous_edge_s = 0.0;
  string  last_change = "";
  real    band_freq [16];
  bit     band_seen [16];
  int     searches = 0;
  int     fills = 0;
  int     last_fill_index = -1;
  int     lock_rises = 0;
  int     early_locks = 0;        // lock before the hold-off and the clean run ended
  int     offset_locks = 0;       // lock with the 1 us mean off by 25 kHz or more
  int     preset_locked = 0;      // cycles with locked and preset both high
  real    preset_fall_s = 0.0;
  real    lock_rise_s = -1.0;
  real    worst_lock_offset_hz = 0.0;
  real    shortest_holdoff_s = 1.0;
  int     holdoff_at_close = 0;   // the register when preset last fell
  real    window_rise_s = -1.0;   // last rise of the synchronised window, lo or hi
  real    window_fall_s = -1.0;
  real    fault_enter_s = -1.0;
  bit     window_rise_high = 1'b0;
  real    drift_rise_s = -1.0;
  int     drift_rises = 0;
  real    fallback_s = -1.0;      // last return from WAIT_LOCK to PRESET
  real    fallback_vtune = 0.0;
  int     fallbacks = 0;
  real    search_start_s = -1.0;
  real    drift_window_s = -1.0;  // window rise before the last drift rise
  bit     drift_window_high = 1'b0;
  int     previous_state = 0;
  logic   previous_locked = 1'b0;
  logic   previous_preset = 1'b0;
  logic   previous_window = 1'b0;
  logic   previous_drift = 1'b0;

  // $realtime is copied before scaling because this Verilator release rounds
  // it to the time unit inside a product.
  function automatic real now_s();
    real time_ns;
    time_ns = $realtime;
    return time_ns * 1.0e-9;
  endfunction

  function automatic real cycles_s(input int cycles);
    return real'(cycles) * ref_period_ns * 1.0e-9;
  endfunction

  function automatic real target_hz();
    return real'(word_active) / 1048576.0 * 1.0e9 / ref_period_ns;
  endfunction

  // Index of the last phase change at or before time t, or -1
  function automatic int event_before(input real t);
    int oldest;
    oldest = event_total > EVENTS ? event_total - EVENTS : 0;
    for (int index = event_total - 1; index >= oldest; index--)
      if (event_time[index % EVENTS] <= t) return index;
    return -1;
  endfunction

  // Mean frequency between two recorded phase changes about `window_s` apart
  function automatic real mean_freq_hz(input real window_s);
    int last, first;
    last  = event_total - 1;
    first = last < 0 ? -1 : event_before(event_time[last % EVENTS] - window_s);
    if (first < 0 || first == last) return 0.0;
    return (event_phase[last % EVENTS] - event_phase[first % EVENTS])
         / (event_time[last % EVENTS] - event_time[first % EVENTS]);
  endfunction

  always @(vco_phase) begin
    event_time[event_total % EVENTS]  = now_s();
    event_phase[event_total % EVENTS] = vco_phase;
    event_total++;
  end

  // The model brings its outputs up to date within the time step of the
  // edge, so the monitor reads them 1 fs later.
  real edge_s, lock_offset_hz, lock_holdoff_s;
  int  last_event;

  always @(posedge clk_ref) begin
    edge_s = now_s();
    #(1.0e-6);
    last_event = event_total - 1;
    if (last_event > edge_event && edge_event >= 0)
      f_hz = (event_phase[last_event % EVENTS] - event_phase[edge_event % EVENTS])
           / (event_time[last_event % EVENTS] - event_time[edge_event % EVENTS]);
    else
      f_hz = vco_freq;
    edge_event = last_event;

    // A sweep writes the mean over every trace_every cycles, which keeps the phase that the
    // 1 us means are built from.
    if (trace_file != 0 && trace_on && trace_every == 0)
      $fdisplay(trace_file, "%.12e %.3f %.6f %0d %0d %0d %0d %0d %0d %0d %0d", edge_s, f_hz,
                vtune, band, preset, locked, lost_status, fault, state, winlo, winhi);
    if (change_file != 0 && trace_on) begin
      string levels;
      levels = $sformatf("%0d %0d %0d %0d %0d", winlo, winhi, preset, locked, state);
      if (levels != last_change) $fdisplay(change_file, "%.12e %s", edge_s, levels);
      last_change = levels;
    end
    if (trace_file != 0 && trace_on && trace_every > 0) begin
      trace_phase += f_hz * (edge_s - previous_edge_s);
      trace_time  += edge_s - previous_edge_s;
      trace_cycles++;
      if (trace_cycles == trace_every) begin
        $fdisplay(trace_file, "%.12e %.3f", edge_s, trace_phase / trace_time);
        trace_cycles = 0;
        trace_phase  = 0.0;
        trace_time   = 0.0;
      end
    end
    previous_edge_s = edge_s;

    // search and table activity
    if (int'(state) == SEARCH && previous_state != SEARCH) begin
      searches++;
      search_start_s = edge_s;
    end
    if (int'(state) == FAULT && previous_state != FAULT) fault_enter_s = edge_s;
    if (int'(state) == PRESET && previous_state == WAIT_LOCK) begin
      fallbacks++;
      fallback_s     = edge_s;
      fallback_vtune = vtune;
    end
    if (int'(state) == SEARCH && preset) begin
      band_freq[band] = f_hz;
      band_seen[band] = 1'b1;
    end
    if (table_fill) begin
      fills++;
      last_fill_index = int'(channel_active);
    end
    previous_state = int'(state);

    // window and drift
    if ((window_low || window_high) && !previous_window) begin
      window_rise_s    = edge_s;
      window_rise_high = window_high;
    end
    if (!(window_low || window_high) && previous_window) window_fall_s = edge_s;
    if (drift && !previous_drift) begin
      drift_rises++;
      drift_rise_s      = edge_s;
      drift_window_s    = window_rise_s;
      drift_window_high = window_rise_high;
    end
    previous_window = window_low || window_high;
    previous_drift  = drift;

    // lock flag against preset and frequency
    if (previous_preset && !preset) begin
      preset_fall_s    = edge_s;
      holdoff_at_close = int'(holdoff);
    end
    if (preset && locked) preset_locked++;
    if (locked && !previous_locked) begin
      lock_rises++;
      lock_rise_s = edge_s;
      lock_offset_hz = mean_freq_hz(1.0e-6) - target_hz();
      lock_holdoff_s = edge_s - preset_fall_s;
      if (lock_offset_hz < 0.0) lock_offset_hz = -lock_offset_hz;
      if (lock_offset_hz > worst_lock_offset_hz) worst_lock_offset_hz = lock_offset_hz;
      if (lock_holdoff_s < shortest_holdoff_s) shortest_holdoff_s = lock_holdoff_s;
      if (lock_offset_hz >= LOCK_BAND_HZ) offset_locks++;
      if (lock_holdoff_s < cycles_s(holdoff_at_close + LOCK_CYCLES)) early_locks++;
    end
    previous_locked = locked;
    previous_preset = preset;
  end

  // BUS
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data,
                           output logic error);
    @(posedge clk_ref);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(posedge clk_ref);
    #1;
    penable = 1'b1;
    #1;
    error = pslverr;
    @(posedge clk_ref);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data,
                          output logic error);
    @(posedge clk_ref);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge clk_ref);
    #1;
    penable = 1'b1;
    #1;
    data  = prdata;
    error = pslverr;
    @(posedge clk_ref);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // Bus errors where none is expected count as failures of the case at hand
  int bus_errors = 0;

  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    logic error;
    apb_write(address, data, error);
    if (error) bus_errors++;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] data);
    logic error;
    apb_read(address, data, error);
    if (error) bus_errors++;
  endtask

  task automatic read_entry(input int channel, output bit valid, output int code);
    logic [31:0] data;
    write_register(ADDRESS_TABLE_INDEX, 32'(channel));
    read_register(ADDRESS_TABLE_ENTRY, data);
    valid = data[8];
    code  = int'(data[3:0]);
  endtask

  // COMMANDS
  real command_s = 0.0;
  int  command_searches = 0;

  task automatic command(input int channel, input logic [31:0] control);
    for (int index = 0; index < 16; index++) band_seen[index] = 1'b0;
    write_register(ADDRESS_CHANNEL, 32'(channel));
    command_searches = searches;
    write_register(ADDRESS_CONTROL, CONTROL_ENABLE | control);
    command_s = now_s();
  endtask

  // Returns the absolute time of the first lock rise after the command, or -1
  task automatic wait_lock(input real timeout_us, output real lock_s);
    real deadline;
    deadline = now_s() + timeout_us * 1.0e-6;
    lock_s   = -1.0;
    while (now_s() < deadline && !(locked && lock_rise_s >= command_s)) @(posedge clk_ref);
    if (locked && lock_rise_s >= command_s) lock_s = lock_rise_s;
  endtask

  task automatic wait_state(input int code, input real timeout_us, output bit reached);
    real deadline;
    deadline = now_s() + timeout_us * 1.0e-6;
    while (now_s() < deadline && int'(state) != code) @(posedge clk_ref);
    reached = int'(state) == code;
  endtask

  task automatic run_for(input real time_us);
    real deadline;
    deadline = now_s() + time_us * 1.0e-6;
    while (now_s() < deadline) @(posedge clk_ref);
  endtask

  // Flags lockerr on one reference cycle in every `spacing` for `cycles`
  task automatic inject_lockerr(input int spacing, input int cycles);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk_ref);
      #3;
      lockerr_inject = cycle % spacing == 0;
    end
    @(posedge clk_ref);
    #3;
    lockerr_inject = 1'b0;
  endtask

  // Hides `edges` rising edges of the divider from the logic; it starts and
  // ends on a falling edge so that no extra edge appears.
  task automatic swallow_edges(input int edges);
    @(negedge div);
    swallow = 1'b1;
    repeat (edges) @(negedge div);
    swallow = 1'b0;
  endtask

  // BAND CHECK
  // Preset frequency of a band: as seen in the last search, else the plan's
  // nominal curve at the given temperature.
  function automatic real preset_hz(input int code);
    if (band_seen[code]) return band_freq[code];
    return 2620.0e6 - BAND_STEP_HZ * real'(code) - (other_temp ? 21.9e6 : 0.0);
  endfunction

  // The bound of the architecture: within half a step plus one final count,
  // and the nearer of the two bands that straddle the channel wherever their
  // distances differ by more than two counts.
  function automatic bit band_ok(input int code, input real channel_hz, output string detail);
    real count_hz, distance, bound, upper_distance, lower_distance;
    int  upper;
    bit  ok;
    count_hz = channel_hz / 1024.0;
    distance = preset_hz(code) - channel_hz;
    if (distance < 0.0) distance = -distance;
    bound = BAND_STEP_HZ / 2.0 + count_hz;
    ok    = distance <= bound;

    upper = -1;
    for (int candidate = 0; candidate < 16; candidate++)
      if (preset_hz(candidate) >= channel_hz) upper = candidate;
    if (upper >= 0 && upper < 15) begin
      upper_distance = preset_hz(upper) - channel_hz;
      lower_distance = channel_hz - preset_hz(upper + 1);
      if (upper_distance - lower_distance > 2.0 * count_hz && code != upper + 1) ok = 1'b0;
      if (lower_distance - upper_distance > 2.0 * count_hz && code != upper) ok = 1'b0;
    end
    detail = $sformatf("band %0d at %.2f MHz, channel %.2f MHz, %.2f MHz off, bound %.2f",
                       code, preset_hz(code) * 1.0e-6, channel_hz * 1.0e-6,
                       distance * 1.0e-6, bound * 1.0e-6);
    return ok;
  endfunction

  // REPORT
  int errors = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (bus_errors != 0) begin
      ok     = 1'b0;
      detail = $sformatf("%s, %0d unexpected bus errors", detail, bus_errors);
    end
    bus_errors = 0;
    if (!ok) errors++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // LOGIC SCENARIO CASES
  task automatic case_reset();
    logic [31:0] status, word, channel, hold, interrupts;
    read_register(ADDRESS_STATUS, status);
    read_register(ADDRESS_WORD, word);
    read_register(ADDRESS_CHANNEL, channel);
    read_register(ADDRESS_HOLDOFF, hold);
    read_register(ADDRESS_IRQ, interrupts);
    report("reset", status[7:0] == '0 && status[23:22] == '0 && !en && !preset && !locked
                    && !fault && !irq && word == WORD_RESET && channel == 32'd19
                    && hold == 32'(dut.HOLDOFF_RESET) && interrupts == '0,
           $sformatf("status %h, word %h, channel %0d, hold-off %0d, irq %h, en %b preset %b",
                     status, word, channel, hold, interrupts, en, preset));
  endtask

  task automatic case_cold_start(input int channel);
    real lock_s, bias_s, vco_s, preset_s, close_s;
    int  order [$];
    bit  valid, ordered;
    int  code;
    logic [31:0] status;
    command(channel, CONTROL_START);
    bias_s = -1.0;
    vco_s  = -1.0;
    preset_s = -1.0;
    close_s = -1.0;
    while (now_s() < command_s + 80.0e-6 && int'(state) != LOCKED && int'(state) != FAULT) begin
      @(posedge clk_ref);
      if (int'(state) != OFF && (order.size() == 0 || order[$] != int'(state))) begin
        order.push_back(int'(state));
        if (int'(state) == BIAS) bias_s = now_s();
        if (int'(state) == VCO_START) vco_s = now_s();
        if (int'(state) == PRESET && preset_s < 0.0) preset_s = now_s();
        if (int'(state) == CLOSE) close_s = now_s();
      end
    end
    wait_lock(1.0, lock_s);
    read_entry(channel, valid, code);
    read_register(ADDRESS_STATUS, status);
    ordered = order.size() == 7 && order[0] == BIAS && order[1] == VCO_START
           && order[2] == PRESET && order[3] == SEARCH && order[4] == CLOSE
           && order[5] == WAIT_LOCK && order[6] == LOCKED;
    report("cold_start", ordered && lock_s > 0.0 && lock_s - command_s < 60.0e-6
                         && vco_s - bias_s >= 0.99e-6
                         && preset_s - vco_s >= VCO_STEP_S - 1.0e-8
                         && preset_s - vco_s <= VCO_STEP_S + 1.0e-8
                         && valid && code == int'(band)
                         && int'(status[15:12]) == int'(band) && status[4] && en,
           $sformatf("states %p, bias %.2f us, VCO step %.2f us, closed at %.2f us, lock at %.2f us, entry %0b/%0d, band %0d",
                     order, (vco_s - bias_s) * 1.0e6, (preset_s - vco_s) * 1.0e6,
                     (close_s - command_s) * 1.0e6, (lock_s - command_s) * 1.0e6, valid, code,
                     band));
  endtask

  task automatic case_band(input string name, input int channel, input bit searched);
    string detail;
    bit    ok;
    ok = band_ok(int'(band), target_hz(), detail);
    report(name, ok && searched && int'(channel_active) == channel && locked,
           $sformatf("channel %0d, %s", channel, detail));
  endtask

  task automatic case_register_range();
    logic [31:0] status_before, status_after, channel, word, index;
    logic        channel_error, word_low_error, word_high_error, index_error, status_error;
    logic        unmapped_error, word_max_error, word_min_error;
    bit          valid_before, valid_after;
    int          code_before, code_after, fills_before;
    fills_before = fills;
    read_register(ADDRESS_STATUS, status_before);
    read_entry(int'(channel_active), valid_before, code_before);
    apb_write(ADDRESS_CHANNEL, 32'd40, channel_error);
    apb_write(ADDRESS_WORD, WORD_MIN - 1, word_low_error);
    apb_write(ADDRESS_WORD, WORD_MAX + 1, word_high_error);
    apb_write(ADDRESS_TABLE_INDEX, 32'd40, index_error);
    apb_write(ADDRESS_STATUS, 32'hFFFF_FFFF, status_error);
    apb_write(8'h40, 32'h0000_000F, unmapped_error);
    read_register(ADDRESS_CHANNEL, channel);
    read_register(ADDRESS_WORD, word);
    read_register(ADDRESS_TABLE_INDEX, index);
    read_register(ADDRESS_STATUS, status_after);
    read_entry(int'(channel_active), valid_after, code_after);
    apb_write(ADDRESS_WORD, WORD_MAX, word_max_error);
    apb_write(ADDRESS_WORD, WORD_MIN, word_min_error);
    write_register(ADDRESS_WORD, WORD_RESET);
    report("register_range", channel_error && word_low_error && word_high_error && index_error
                             && status_error && unmapped_error && !word_max_error
                             && !word_min_error && int'(channel) == int'(channel_active)
                             && word == WORD_RESET && index == 32'(channel_active)
                             && status_after == status_before && valid_after == valid_before
                             && code_after == code_before && fills == fills_before
                             && int'(state) == LOCKED,
           $sformatf("errors %b%b%b%b%b%b, limits accepted %b%b, status %h -> %h",
                     channel_error, word_low_error, word_high_error, index_error, status_error,
                     unmapped_error, !word_max_error, !word_min_error, status_before,
                     status_after));
  endtask

  task automatic search_hop(input string name, input int channel);
    real lock_s;
    command(channel, CONTROL_HOP);
    wait_lock(80.0, lock_s);
    case_band(name, channel, searches > command_searches);
  endtask

  task automatic case_table_hop(input int first, input int second);
    real first_lock_s, second_lock_s;
    bit  first_valid, second_valid;
    int  first_code, second_code, first_band, second_band, first_searches, second_searches;
    read_entry(first, first_valid, first_code);
    read_entry(second, second_valid, second_code);
    command(first, CONTROL_HOP);
    wait_lock(40.0, first_lock_s);
    first_searches = searches - command_searches;
    first_band     = int'(band);
    first_lock_s   = first_lock_s - command_s;
    command(second, CONTROL_HOP);
    wait_lock(40.0, second_lock_s);
    second_searches = searches - command_searches;
    second_band     = int'(band);
    second_lock_s   = second_lock_s - command_s;
    report("table_hop", first_valid && second_valid && first_searches == 0
                        && second_searches == 0 && first_band == first_code
                        && second_band == second_code && first_lock_s > 0.0
                        && second_lock_s > 0.0,
           $sformatf("hop to %0d band %0d lock %.2f us searches %0d, hop to %0d band %0d lock %.2f us searches %0d",
                     first, first_band, first_lock_s * 1.0e6, first_searches, second,
                     second_band, second_lock_s * 1.0e6, second_searches));
  endtask

  task automatic case_hold();
    int rises_before;
    rises_before = lock_rises;
    run_for(20.0);
    inject_lockerr(6, 320);
    run_for(5.0);
    report("hold", locked && !lost_status && lock_rises == rises_before
                   && int'(state) == LOCKED,
           "20 us locked, then lockerr in 3 of 16 cycles for 320 cycles");
  endtask

  // Loss of lock by the given disturbance, then a search of the same channel
  task automatic case_loss(input string name, input bit slip);
    real lock_s, loss_s;
    int  channel, searches_before, fills_before;
    bit  valid, lost_seen;
    int  code;
    channel         = int'(channel_active);
    searches_before = searches;
    fills_before    = fills;
    command_s       = now_s();
    if (slip) swallow_edges(2);
    else inject_lockerr(4, 32);
    loss_s = now_s();
    while (!lost_status && now_s() < loss_s + 1.0e-6) @(posedge clk_ref);
    lost_seen = lost_status;
    wait_lock(80.0, lock_s);
    read_entry(channel, valid, code);
    report(name, lost_seen && lock_s > 0.0 && searches > searches_before
                 && fills == fills_before + 1 && last_fill_index == channel
                 && valid && code == int'(band) && int'(channel_active) == channel,
           $sformatf("lost %b, search %0d, refill of channel %0d to band %0d, relock %.2f us after loss",
                     lost_seen, searches - searches_before, last_fill_index, code,
                     (lock_s - loss_s) * 1.0e6));
  endtask

  task automatic case_retune_during_search(input string name, input int first,
                                           input int second, input bit recalibrate);
    real   lock_s;
    bit    reached, first_valid, second_valid, others_valid, ok;
    int    first_code, second_code, code, fills_before, searches_before;
    string detail;
    fills_before = fills;
    command(first, CONTROL_HOP);
    searches_before = command_searches;
    wait_state(SEARCH, 10.0, reached);
    run_for(3.0);
    reached = reached && int'(state) == SEARCH;
    if (recalibrate) begin
      command_s = now_s();
      write_register(ADDRESS_CONTROL, CONTROL_ENABLE | CONTROL_RECALIBRATE);
    end else begin
      command(second, CONTROL_HOP);
    end
    wait_lock(80.0, lock_s);
    ok = band_ok(int'(band), target_hz(), detail);
    read_entry(first, first_valid, first_code);
    read_entry(second, second_valid, second_code);
    others_valid = 1'b0;
    if (recalibrate) begin
      for (int channel = 0; channel < 40; channel++) begin
        bit valid;
        if (channel != second) begin
          read_entry(channel, valid, code);
          others_valid = others_valid || valid;
        end
      end
    end
    report(name, reached && ok && lock_s > 0.0 && int'(channel_active) == second
                 && second_valid && second_code == int'(band)
                 && (recalibrate || !first_valid) && !others_valid
                 && fills == fills_before + 1 && last_fill_index == second
                 && searches - searches_before == 2,
           $sformatf("searches %0d, entry %0d valid %b, entry %0d %b/%0d, other entries %b, %s",
                     searches - searches_before, first, first_valid, second, second_valid,
                     second_code, others_valid, detail));
  endtask

  // Table hop with the VCO at the other temperature end, sorted by the stored band's lock point.
  // Inside the pump window the hop must lock without a search. Outside it the window must fall
  // back the persistence time after it goes out, search that channel and refill the entry. The
  // third kind holds lockerr high from the close, as a loop that cannot acquire inside the window
  // would show, and must fall back at the no-lock timeout, the hold-off plus its margin.
  localparam int NO_FALLBACK      = 0;
  localparam int WINDOW_FALLBACK  = 1;
  localparam int TIMEOUT_FALLBACK = 2;

  // Waits for CLOSE and returns the edge at which preset fell, as the monitor saw it
  task automatic wait_close(input real timeout_us, output bit reached, output real close_s);
    wait_state(CLOSE, timeout_us, reached);
    #1;
    close_s = preset_fall_s;
  endtask

  task automatic temperature_hop(input int channel, input int expected, output bit ok,
                                 output string detail);
    real   lock_s, offset_hz, close_s, window_s, fallback_at_s;
    bit    valid, reached, band_fits, fell_back, timed;
    int    code, stored, fills_before, fallbacks_before;
    string band_detail, outcome;
    read_entry(channel, valid, stored);
    fills_before     = fills;
    fallbacks_before = fallbacks;
    command(channel, CONTROL_HOP);
    window_rise_s = -1.0;
    wait_close(5.0, reached, close_s);
    offset_hz      = f_hz - target_hz();
    lockerr_inject = expected == TIMEOUT_FALLBACK;
    wait_state(SEARCH, 30.0, fell_back);
    lockerr_inject = 1'b0;
    window_s      = window_rise_s;
    fallback_at_s = fallback_s;
    wait_lock(80.0, lock_s);
    band_fits = band_ok(int'(band), target_hz(), band_detail);
    read_entry(channel, valid, code);
    case (expected)
      WINDOW_FALLBACK:
        timed = window_s > close_s && fallback_at_s - window_s > cycles_s(dut.PERSIST_CYCLES) - 1.0e-9
             && fallback_at_s - window_s < cycles_s(dut.PERSIST_CYCLES) + 1.0e-9;
      TIMEOUT_FALLBACK:
        timed = window_s < 0.0
             && fallback_at_s - close_s > cycles_s(holdoff_at_close + dut.FALLBACK_MARGIN) - 1.0e-9
             && fallback_at_s - close_s < cycles_s(holdoff_at_close + dut.FALLBACK_MARGIN + 2) + 1.0e-9;
      default:
        timed = 1'b1;
    endcase
    ok = reached && valid && lock_s > 0.0 && timed
      && (expected == NO_FALLBACK ? !fell_back && fallbacks == fallbacks_before
                                  : fell_back && band_fits && fills == fills_before + 1
                                    && last_fill_index == channel && code == int'(band));
    if (!fell_back)
      outcome = "no search";
    else if (window_s > 0.0)
      outcome = $sformatf("window %s %.2f us after close, fallback %0.1f cycles later",
                          window_rise_high ? "hi" : "lo", (window_s - close_s) * 1.0e6,
                          (fallback_at_s - window_s) / cycles_s(1));
    else
      outcome = $sformatf("no-lock fallback %0.1f cycles after close",
                          (fallback_at_s - close_s) / cycles_s(1));
    if (expected == TIMEOUT_FALLBACK) outcome = {"lockerr held, ", outcome};
    detail = $sformatf("channel %0d band %0d preset %.2f MHz off, %s, %s, lock %.2f us",
                       channel, stored, offset_hz * 1.0e-6, outcome, band_detail,
                       (lock_s - command_s) * 1.0e6);
  endtask

  task automatic case_temperature(input int near_channel, input int far_channel);
    bit    near_ok, far_ok, held_ok;
    string near_detail, far_detail, held_detail, fit_detail;
    bit    near_fits;
    real   lock_s;
    command(near_channel, CONTROL_HOP);
    wait_lock(80.0, lock_s);
    command(far_channel, CONTROL_HOP);
    wait_lock(80.0, lock_s);
    other_temp = 1'b1;
    temperature_hop(near_channel, NO_FALLBACK, near_ok, near_detail);
    near_fits = band_ok(int'(band), target_hz(), fit_detail);
    temperature_hop(far_channel, WINDOW_FALLBACK, far_ok, far_detail);
    temperature_hop(far_channel, TIMEOUT_FALLBACK, held_ok, held_detail);
    other_temp = 1'b0;
    // the near hop must also sit within the bound at the new temperature
    report("temperature", near_ok && far_ok && held_ok && near_fits,
           $sformatf("%s; %s; %s", near_detail, far_detail, held_detail));
  endtask

  // States after a close, and the band in each WAIT_LOCK, until `last` or the timeout
  task automatic follow_states(input int last, input real timeout_us, output int order [$],
                               output int bands [$]);
    real deadline;
    int  seen;
    deadline = now_s() + timeout_us * 1.0e-6;
    seen     = -1;
    order    = {};
    bands    = {};
    while (now_s() < deadline && seen != last) begin
      @(posedge clk_ref);
      #1;
      if (int'(state) != seen) begin
        seen = int'(state);
        order.push_back(seen);
        if (seen == WAIT_LOCK) bands.push_back(int'(band));
      end
    end
  endtask

  // Locked loop warmed until C1 passes the window's high end. The VCO moves between its two
  // temperature curves by a first-order sigma-delta on other_temp, one choice a reference cycle,
  // so the loop follows a slow drift. Lock must hold with no preset and no search, and the drift
  // bit and its interrupt must rise 256 cycles after the synchronised window went out.
  task automatic ramp_temperature(input real from_share, input real to_share, input real time_us);
    int  cycles;
    real share, accumulator;
    cycles      = int'(time_us * 1.0e-6 / cycles_s(1));
    accumulator = 0.0;
    for (int cycle = 1; cycle <= cycles; cycle++) begin
      @(negedge clk_ref);
      share = from_share + (to_share - from_share) * real'(cycle) / real'(cycles);
      accumulator += share;
      other_temp = accumulator >= 1.0;
      if (other_temp) accumulator -= 1.0;
    end
    other_temp = to_share >= 1.0;
  endtask

  task automatic case_drift(input int channel);
    real         lock_s, window_s, drift_s, top_vtune;
    int          rises_before, searches_before, fallbacks_before, drifts_before, off_cycles;
    bit          ramping;
    logic [31:0] hot_status, cool_status, pending;
    // the entry may be empty after the recalibrate case, so the hop may search
    command(channel, CONTROL_HOP);
    wait_lock(80.0, lock_s);
    write_register(ADDRESS_IRQ, 32'h0000_080F);
    rises_before     = lock_rises;
    searches_before  = searches;
    fallbacks_before = fallbacks;
    drifts_before    = drift_rises;
    off_cycles       = 0;
    top_vtune        = 0.0;
    ramping          = 1'b1;
    fork
      begin
        ramp_temperature(0.0, 1.0, 10.0);
        run_for(6.0);
        read_register(ADDRESS_STATUS, hot_status);
        read_register(ADDRESS_IRQ, pending);
        ramp_temperature(1.0, 0.0, 10.0);
        run_for(5.0);
        read_register(ADDRESS_STATUS, cool_status);
        ramping = 1'b0;
      end
      while (ramping) begin
        @(posedge clk_ref);
        #1;
        if (!locked || preset || int'(state) != LOCKED) off_cycles++;
        if (vtune > top_vtune) top_vtune = vtune;
      end
    join
    window_s = drift_window_s;
    drift_s  = drift_rise_s;
    report("drift", lock_s > 0.0 && off_cycles == 0 && lock_rises == rises_before && !lost_status
                    && searches == searches_before && fallbacks == fallbacks_before
                    && drift_rises == drifts_before + 1 && drift_window_high
                    && drift_s - window_s > cycles_s(DRIFT_CYCLES) - 1.0e-9
                    && drift_s - window_s < cycles_s(DRIFT_CYCLES) + 1.0e-9
                    && hot_status[4] && hot_status[7] && hot_status[23] && pending[3] && irq
                    && cool_status[4] && cool_status[7] && !cool_status[23],
           $sformatf("channel %0d, vtune up to %.3f V, window hi, drift %0.1f cycles later, status %h then %h, irq pending %h, %0d cycles out of lock, %0d searches",
                     channel, top_vtune, (drift_s - window_s) / cycles_s(1), hot_status,
                     cool_status, pending[3:0], off_cycles, searches - searches_before));
    write_register(ADDRESS_IRQ, 32'h0000_000F);
  endtask

  // Stale entry two codes below its searched band: the VCO cannot reach the channel, C1 rails
  // and the window goes out, so the hop falls back long before the no-lock timeout.
  task automatic case_window_fallback(input int channel);
    real   lock_s, close_s, window_s, fallback_at_s, search_s, rail_vtune;
    bit    valid, reached, searched, band_fits;
    int    stored, written, code, fills_before;
    string band_detail;
    read_entry(channel, valid, stored);
    written = stored + 2;
    write_register(ADDRESS_TABLE_INDEX, 32'(channel));
    write_register(ADDRESS_TABLE_ENTRY, 32'h100 | 32'(written));
    fills_before = fills;
    command(channel, CONTROL_HOP);
    window_rise_s = -1.0;
    wait_close(5.0, reached, close_s);
    wait_state(SEARCH, 30.0, searched);
    #1;
    search_s      = search_start_s;
    window_s      = window_rise_s;
    fallback_at_s = fallback_s;
    rail_vtune    = fallback_vtune;
    wait_lock(80.0, lock_s);
    band_fits = band_ok(int'(band), target_hz(), band_detail);
    read_entry(channel, valid, code);
    report("window_fallback", valid && stored < 14 && reached && searched && window_s > close_s
                              && window_rise_high
                              && fallback_at_s - window_s > cycles_s(dut.PERSIST_CYCLES) - 1.0e-9
                              && fallback_at_s - window_s < cycles_s(dut.PERSIST_CYCLES) + 1.0e-9
                              && search_s - window_s < cycles_s(dut.PERSIST_CYCLES + 64)
                              && search_s - close_s < cycles_s(holdoff_at_close + dut.FALLBACK_MARGIN) / 2.0
                              && fills == fills_before + 1 && last_fill_index == channel
                              && code == int'(band) && code == stored && band_fits && lock_s > 0.0,
           $sformatf("channel %0d entry %0d written %0d, window %s %.2f us after close with vtune %.3f V at the fallback, fallback %0.1f cycles and search %0.1f cycles after it (timeout %0d cycles), refill %0d, %s, lock %.2f us",
                     channel, stored, written, window_rise_high ? "hi" : "lo",
                     (window_s - close_s) * 1.0e6, rail_vtune,
                     (fallback_at_s - window_s) / cycles_s(1), (search_s - window_s) / cycles_s(1),
                     holdoff_at_close + dut.FALLBACK_MARGIN, code, band_detail,
                     (lock_s - command_s) * 1.0e6));
  endtask

  // A searched band whose window stays out steps once toward the window and closes again. The
  // testbench holds the logic's window input from the first close: hi on this case, so the step
  // is code - 1, and held after the step, so the stepped band faults with its own cause. The
  // fault clears the valid bit of the entry that the search filled, so that the next hop to the
  // channel searches again instead of repeating the step and the fault.
  // Empties the channel's entry, so that the hop searches, and waits for the close
  task automatic searched_hop(input int channel, output int fills_before,
                              output int searches_before, output bit reached);
    real close_s;
    write_register(ADDRESS_TABLE_INDEX, 32'(channel));
    write_register(ADDRESS_TABLE_ENTRY, 32'h0);
    fills_before = fills;
    command(channel, CONTROL_HOP);
    searches_before = command_searches;
    window_rise_s   = -1.0;
    wait_close(60.0, reached, close_s);
  endtask

  task automatic case_window_step_fault(input int channel);
    int          order [$], bands [$];
    real         step_close_s, fault_s;
    bit          reached, valid;
    int          code, searches_before, fills_before;
    logic [31:0] status, pending;
    write_register(ADDRESS_IRQ, 32'h0000_040F);
    searched_hop(channel, fills_before, searches_before, reached);
    winhi_inject = 1'b1;
    follow_states(FAULT, 40.0, order, bands);
    fault_s      = fault_enter_s;
    step_close_s = preset_fall_s;
    read_register(ADDRESS_STATUS, status);
    read_register(ADDRESS_IRQ, pending);
    read_entry(channel, valid, code);
    winhi_inject = 1'b0;
    report("window_step_fault", reached && order.size() == 5 && order[0] == WAIT_LOCK
                                && order[1] == PRESET && order[2] == CLOSE && order[3] == WAIT_LOCK
                                && order[4] == FAULT && bands.size() == 2
                                && bands[1] == bands[0] - 1
                                && fallback_s - window_rise_s > cycles_s(dut.PERSIST_CYCLES) - 1.0e-9
                                && fallback_s - window_rise_s < cycles_s(dut.PERSIST_CYCLES) + 1.0e-9
                                && fault_s - step_close_s > cycles_s(dut.PERSIST_CYCLES + 1) - 1.0e-9
                                && fault_s - step_close_s < cycles_s(dut.PERSIST_CYCLES + 1) + 1.0e-9
                                && searches == searches_before + 1 && fills == fills_before + 1
                                && fault && status[6] && int'(status[10:8]) == 5 && !locked
                                && irq && pending[2] && !valid && code == bands[0],
           $sformatf("winhi held from the close, states %p, bands %p, step %0.1f cycles after the window, fault %0.1f cycles after the stepped close, cause %0d, irq %b pending %h, entry after the fault %b/%0d, searches %0d",
                     order, bands, (fallback_s - window_rise_s) / cycles_s(1),
                     (fault_s - step_close_s) / cycles_s(1), status[10:8], irq, pending[3:0],
                     valid, code, searches - searches_before));
    write_register(ADDRESS_IRQ, 32'h0000_000F);
  endtask

  // As above with lo held only until the step: the band one code lower in frequency (code + 1)
  // has its lock point inside the window, locks, and the entry holds it.
  task automatic case_window_step_lock(input int channel);
    int    order [$], bands [$];
    real   lock_s;
    bit    reached, valid;
    int    code, searches_before, fills_before;
    searched_hop(channel, fills_before, searches_before, reached);
    winlo_inject = 1'b1;
    follow_states(PRESET, 10.0, order, bands);
    winlo_inject = 1'b0;
    wait_lock(40.0, lock_s);
    bands.push_back(int'(band));
    read_entry(channel, valid, code);
    report("window_step_lock", reached && order.size() == 2 && order[0] == WAIT_LOCK
                               && order[1] == PRESET && bands.size() == 2
                               && bands[1] == bands[0] + 1 && !window_rise_high
                               && fallback_s - window_rise_s > cycles_s(dut.PERSIST_CYCLES) - 1.0e-9
                               && fallback_s - window_rise_s < cycles_s(dut.PERSIST_CYCLES) + 1.0e-9
                               && lock_s > 0.0 && searches == searches_before + 1
                               && fills == fills_before + 2 && last_fill_index == channel
                               && valid && code == bands[1] && int'(cause) == 0,
           $sformatf("winlo held from the close to the step, bands %p, step %0.1f cycles after the window, lock %.2f us, entry %b/%0d, fills %0d, searches %0d",
                     bands, (fallback_s - window_rise_s) / cycles_s(1), (lock_s - command_s) * 1.0e6,
                     valid, code, fills - fills_before, searches - searches_before));
  endtask

  // The testbench toggles the logic's window input after a table hop's close, out 100 cycles and
  // in 100, so neither the persistence nor the 128 clean cycles complete. Lock must wait through
  // the hold-off and after it, and rise 128 cycles after the window last came back in.
  task automatic case_window_holds_lock(input int channel);
    real lock_s, close_s, toggled_s;
    bit  reached;
    int  rises_before, fallbacks_before, toggles;
    command(channel, CONTROL_HOP);
    rises_before     = lock_rises;
    fallbacks_before = fallbacks;
    wait_close(5.0, reached, close_s);
    toggles = 0;
    // past the hold-off and short of the no-lock timeout
    while (now_s() < close_s + cycles_s(holdoff_at_close + 256)) begin
      winlo_inject = 1'b1;
      repeat (100) @(posedge clk_ref);
      winlo_inject = 1'b0;
      repeat (100) @(posedge clk_ref);
      toggles++;
    end
    toggled_s = now_s();
    wait_lock(10.0, lock_s);
    report("window_holds_lock", reached && lock_rises == rises_before + 1 && lock_s > toggled_s
                                && fallbacks == fallbacks_before
                                && lock_s - window_fall_s > cycles_s(LOCK_CYCLES)
                                && lock_s - window_fall_s < cycles_s(LOCK_CYCLES + 2) + 1.0e-9,
           $sformatf("winlo toggled 100 out, 100 in, %0d times over %0.1f cycles after the close (hold-off %0d), lock %0.1f cycles after the window last came in, %0d fallbacks",
                     toggles, (toggled_s - close_s) / cycles_s(1), holdoff_at_close,
                     (lock_s - window_fall_s) / cycles_s(1), fallbacks - fallbacks_before));
  endtask

  // A search that ends on band 0 has no step toward a window that reads hi, so the fault follows
  // the persistence time at once. The reference is raised until channel 39 maps to 2625 MHz,
  // just above band 0's preset frequency, and the testbench holds winhi from the close. The
  // fault clears the entry that the search filled.
  task automatic case_window_end_fault();
    int          order [$], bands [$];
    real         close_s;
    bit          reached, valid;
    int          code, fills_before;
    logic [31:0] status;
    fills_before = fills;
    write_register(ADDRESS_CONTROL, 32'd0);
    ref_period_ns = 1.0e3 / (96.0 * 2625.0 / 2480.0);
    command(39, CONTROL_START);
    window_rise_s = -1.0;
    wait_close(60.0, reached, close_s);
    winhi_inject = 1'b1;
    follow_states(FAULT, 10.0, order, bands);
    read_register(ADDRESS_STATUS, status);
    read_entry(39, valid, code);
    winhi_inject = 1'b0;
    report("window_end_fault", reached && order.size() == 2 && order[0] == WAIT_LOCK
                               && order[1] == FAULT && bands.size() == 1 && bands[0] == 0
                               && fault_enter_s - window_rise_s > cycles_s(dut.PERSIST_CYCLES) - 1.0e-9
                               && fault_enter_s - window_rise_s < cycles_s(dut.PERSIST_CYCLES) + 1.0e-9
                               && searches == command_searches + 1 && int'(status[10:8]) == 5
                               && fills == fills_before + 1 && !valid,
           $sformatf("channel at %.1f MHz, winhi held from the close, states %p, bands %p, fault %0.1f cycles after the window, cause %0d, entry filled %0d, after the fault %b/%0d",
                     target_hz() * 1.0e-6, order, bands,
                     (fault_enter_s - window_rise_s) / cycles_s(1), status[10:8],
                     fills - fills_before, valid, code));
    write_register(ADDRESS_CONTROL, 32'd0);
    ref_period_ns = NOMINAL_PERIOD_NS;
  endtask

  // Hold-off written through the register: the lock flag rises the hold-off plus the clean run
  // after the close, and a hop with lockerr held falls back at the hold-off plus the margin.
  task automatic case_holdoff_write(input int channel, input int cycles);
    logic [31:0] readback, restored;
    real         lock_s, lock_after_s, close_s, relock_s, timeout_s;
    bit          reached, searched;
    int          searches_before;
    write_register(ADDRESS_HOLDOFF, 32'(cycles));
    read_register(ADDRESS_HOLDOFF, readback);
    command(channel, CONTROL_HOP);
    searches_before = command_searches;
    wait_lock(60.0, lock_s);
    lock_after_s = lock_holdoff_s;
    command(channel, CONTROL_HOP);
    wait_close(5.0, reached, close_s);
    lockerr_inject = 1'b1;
    wait_state(SEARCH, 40.0, searched);
    lockerr_inject = 1'b0;
    timeout_s = fallback_s - close_s;
    wait_lock(80.0, relock_s);
    write_register(ADDRESS_HOLDOFF, 32'(dut.HOLDOFF_RESET));
    read_register(ADDRESS_HOLDOFF, restored);
    report("holdoff_write", readback == 32'(cycles) && lock_s > 0.0
                            && lock_after_s > cycles_s(cycles + LOCK_CYCLES) - 1.0e-9
                            && lock_after_s < cycles_s(cycles + LOCK_CYCLES + 4)
                            && reached && searched
                            && timeout_s > cycles_s(cycles + dut.FALLBACK_MARGIN) - 1.0e-9
                            && timeout_s < cycles_s(cycles + dut.FALLBACK_MARGIN + 2) + 1.0e-9
                            && relock_s > 0.0 && searches == searches_before + 1
                            && restored == 32'(dut.HOLDOFF_RESET),
           $sformatf("hold-off %0d cycles, lock %0.1f cycles after the close, lockerr held: fallback %0.1f cycles after the close, relock %.2f us, restored %0d",
                     readback, lock_after_s / cycles_s(1), timeout_s / cycles_s(1),
                     (relock_s - command_s) * 1.0e6, restored));
  endtask

  // A hold-off written about 1400 cycles after the close, before the lock, leaves the attempt
  // under way on the value taken at its close: lock at that value plus the clean run, with no
  // fault and no fallback. The next close takes the new value. Each write lands on an attempt
  // that took the previous one, so a lower and a higher value each reach a searched band and a
  // table hop. The lower value lies below the write's time less the timeout's margin, so a live
  // compare would end the attempt at once; at 600 the model's hops that took it were still
  // 43.9 kHz off at the lock flag (lock_frequency), at 800 13.1 kHz.
  localparam int HOLDOFF_WRITE_CYCLES = 1400;
  localparam int HOLDOFF_LOWER        = 800;
  localparam int HOLDOFF_HIGHER       = 4095;

  // One hop with `expected` in the register at its close; `written` of 0 writes nothing
  task automatic holdoff_attempt(input int channel, input bit searched, input int expected,
                                 input int written, output bit ok, output string detail);
    real         close_s, lock_s, written_s;
    bit          reached;
    int          taken, fills_before, searches_before, fallbacks_before, state_at_write;
    logic [31:0] readback;
    string       kind, write_detail, lock_detail;
    fallbacks_before = fallbacks;
    if (searched) begin
      searched_hop(channel, fills_before, searches_before, reached);
    end else begin
      command(channel, CONTROL_HOP);
      searches_before = command_searches;
      wait_close(5.0, reached, close_s);
    end
    close_s        = preset_fall_s;
    taken          = holdoff_at_close;
    written_s      = close_s;
    state_at_write = WAIT_LOCK;
    if (written > 0) begin
      while (now_s() < close_s + cycles_s(HOLDOFF_WRITE_CYCLES) && int'(state) == WAIT_LOCK)
        @(posedge clk_ref);
      write_register(ADDRESS_HOLDOFF, 32'(written));
      written_s      = now_s();
      state_at_write = int'(state);
    end
    wait_lock(60.0, lock_s);
    read_register(ADDRESS_HOLDOFF, readback);
    ok = reached && taken == expected && state_at_write == WAIT_LOCK && lock_s > 0.0
      && lock_s - close_s > cycles_s(taken + LOCK_CYCLES) - 1.0e-9
      && lock_s - close_s < cycles_s(taken + LOCK_CYCLES + 4)
      && fault_enter_s < command_s && int'(cause) == 0 && fallbacks == fallbacks_before
      && searches == searches_before + (searched ? 1 : 0)
      && readback == 32'(written > 0 ? written : expected);
    // string variables, since Verilator pads string literals of a ternary to the longer one
    kind         = "table";
    write_detail = "";
    if (searched) kind = "searched";
    if (written > 0)
      write_detail = $sformatf(", %0d written %0.1f cycles after the close", written,
                               (written_s - close_s) / cycles_s(1));
    if (lock_s > 0.0)
      lock_detail = $sformatf("lock %0.1f cycles after the close", (lock_s - close_s) / cycles_s(1));
    else
      lock_detail = $sformatf("no lock, state %0d cause %0d", state, cause);
    detail = $sformatf("%s %0d took %0d%s, %s, %0d fallbacks, %0d searches", kind, channel, taken,
                       write_detail, lock_detail, fallbacks - fallbacks_before,
                       searches - searches_before);
  endtask

  task automatic case_holdoff_at_close(input int table_channel, input int search_channel);
    bit    ok [6];
    string detail [6];
    holdoff_attempt(search_channel, 1'b1, dut.HOLDOFF_RESET, HOLDOFF_HIGHER, ok[0], detail[0]);
    holdoff_attempt(table_channel, 1'b0, HOLDOFF_HIGHER, HOLDOFF_LOWER, ok[1], detail[1]);
    holdoff_attempt(search_channel, 1'b1, HOLDOFF_LOWER, 0, ok[2], detail[2]);
    write_register(ADDRESS_HOLDOFF, 32'(dut.HOLDOFF_RESET));
    holdoff_attempt(table_channel, 1'b0, dut.HOLDOFF_RESET, HOLDOFF_HIGHER, ok[3], detail[3]);
    holdoff_attempt(search_channel, 1'b1, HOLDOFF_HIGHER, HOLDOFF_LOWER, ok[4], detail[4]);
    holdoff_attempt(table_channel, 1'b0, HOLDOFF_LOWER, 0, ok[5], detail[5]);
    write_register(ADDRESS_HOLDOFF, 32'(dut.HOLDOFF_RESET));
    report("holdoff_at_close", ok[0] && ok[1] && ok[2] && ok[3] && ok[4] && ok[5],
           $sformatf("%s; %s; %s; %s; %s; %s", detail[0], detail[1], detail[2], detail[3],
                     detail[4], detail[5]));
  endtask

  // Writes outside the hold-off's range are refused and change nothing
  task automatic case_holdoff_range();
    logic [7:0]  addresses [7];
    logic [31:0] values_before [7], values_after [7];
    logic [31:0] low, high;
    logic        below_error, above_error, zero_error, wide_error, min_error, max_error;
    bit          same;
    int          fills_before;
    addresses = '{ADDRESS_CONTROL, ADDRESS_CHANNEL, ADDRESS_WORD, ADDRESS_TABLE_INDEX,
                  ADDRESS_STATUS, ADDRESS_IRQ, ADDRESS_HOLDOFF};
    fills_before = fills;
    foreach (addresses[index]) read_register(addresses[index], values_before[index]);
    apb_write(ADDRESS_HOLDOFF, 32'(LOCK_CYCLES - 1), below_error);
    apb_write(ADDRESS_HOLDOFF, 32'd4096, above_error);
    apb_write(ADDRESS_HOLDOFF, 32'd0, zero_error);
    apb_write(ADDRESS_HOLDOFF, 32'h0001_0000 | 32'(dut.HOLDOFF_RESET), wide_error);
    foreach (addresses[index]) read_register(addresses[index], values_after[index]);
    same = 1'b1;
    foreach (addresses[index]) same = same && values_after[index] == values_before[index];
    apb_write(ADDRESS_HOLDOFF, 32'(LOCK_CYCLES), min_error);
    read_register(ADDRESS_HOLDOFF, low);
    apb_write(ADDRESS_HOLDOFF, 32'd4095, max_error);
    read_register(ADDRESS_HOLDOFF, high);
    write_register(ADDRESS_HOLDOFF, 32'(dut.HOLDOFF_RESET));
    report("holdoff_range", below_error && above_error && zero_error && wide_error && same
                            && values_before[6] == 32'(dut.HOLDOFF_RESET) && !min_error && !max_error
                            && low == 32'(LOCK_CYCLES) && high == 32'd4095
                            && fills == fills_before && int'(state) == LOCKED,
           $sformatf("errors %b%b%b%b, registers unchanged %b, limits accepted %b%b (read %0d, %0d), status %h",
                     below_error, above_error, zero_error, wide_error, same, !min_error,
                     !max_error, low, high, values_after[4]));
  endtask

  // Direct word: searched every time and never written to the table
  task automatic case_direct_word(input logic [31:0] word);
    real   lock_s;
    bit    ok;
    int    fills_before, searches_before;
    string detail;
    fills_before    = fills;
    searches_before = searches;
    write_register(ADDRESS_WORD, word);
    command_searches = searches;
    write_register(ADDRESS_CONTROL, CONTROL_ENABLE | CONTROL_HOP | CONTROL_DIRECT);
    command_s = now_s();
    for (int index = 0; index < 16; index++) band_seen[index] = 1'b0;
    wait_lock(80.0, lock_s);
    ok = band_ok(int'(band), target_hz(), detail);
    report("direct_word", ok && lock_s > 0.0 && word_active == word[24:0]
                          && searches == searches_before + 1 && fills == fills_before,
           $sformatf("word %h, searches %0d, fills %0d, %s", word, searches - searches_before,
                     fills - fills_before, detail));
    write_register(ADDRESS_WORD, WORD_RESET);
  endtask

  // Divider clock held off: the word is never acknowledged
  task automatic case_no_divider();
    bit          reached;
    logic [31:0] status;
    write_register(ADDRESS_CONTROL, 32'd0);
    @(negedge div);
    swallow = 1'b1;
    command(19, CONTROL_START);
    wait_state(FAULT, 10.0, reached);
    read_register(ADDRESS_STATUS, status);
    report("no_divider", reached && fault && int'(status[10:8]) == 3 && searches == command_searches
                         && preset && !locked,
           $sformatf("state %0d, cause %0d, fault %.2f us after start", state, status[10:8],
                     (now_s() - command_s) * 1.0e6));
    write_register(ADDRESS_CONTROL, 32'd0);
    @(negedge div);
    swallow = 1'b0;
  endtask

  // Reference period at which no band reaches the channel
  bit offrange_ok = 1'b1;

  task automatic case_offrange(input string name, input real period_ns, input int end_code,
                               input int expected_cause);
    bit          reached;
    logic [31:0] status, pending;
    write_register(ADDRESS_CONTROL, 32'd0);
    ref_period_ns = period_ns;
    write_register(ADDRESS_IRQ, 32'h0000_0407);
    command(19, CONTROL_START);
    wait_state(FAULT, 80.0, reached);
    run_for(0.1);
    read_register(ADDRESS_STATUS, status);
    read_register(ADDRESS_IRQ, pending);
    report(name, reached && fault && status[6] && int'(status[10:8]) == expected_cause
                 && int'(band) == end_code && searches > command_searches && !locked
                 && irq && pending[2],
           $sformatf("reference %.3f ns, channel at %.1f MHz, state %0d, band %0d, cause %0d, irq %b",
                     period_ns, target_hz() * 1.0e-6, state, band, status[10:8], irq));
    if (!(reached && fault && status[6] && int'(status[10:8]) == expected_cause
          && int'(band) == end_code)) offrange_ok = 1'b0;
    write_register(ADDRESS_IRQ, 32'h0000_0007);
    ref_period_ns = NOMINAL_PERIOD_NS;
  endtask

  // A hop out of the fault state goes through preset and a new search
  task automatic case_fault_recovery(input int channel);
    int          order [$];
    bit          started;
    logic [31:0] status;
    started = int'(state) == FAULT;
    command(channel, CONTROL_HOP);
    while (now_s() < command_s + 80.0e-6 && int'(state) != LOCKED) begin
      @(posedge clk_ref);
      if (int'(state) != FAULT && (order.size() == 0 || order[$] != int'(state)))
        order.push_back(int'(state));
    end
    read_register(ADDRESS_STATUS, status);
    report("fault_recovery", started && order.size() == 5 && order[0] == PRESET
                             && order[1] == SEARCH && order[2] == CLOSE && order[3] == WAIT_LOCK
                             && order[4] == LOCKED && !fault && status[10:8] == 3'd0
                             && status[4],
           $sformatf("from fault, states %p, status %h", order, status));
  endtask

  task automatic logic_scenario();
    case_reset();
    case_cold_start(20);
    case_band("band_boundary", 20, searches > command_searches);
    case_register_range();
    search_hop("band_midpoint", 15);
    case_table_hop(20, 15);
    case_hold();
    case_loss("loss_lockerr", 1'b0);
    case_loss("loss_slip", 1'b1);
    case_retune_during_search("hop_during_search", 30, 35, 1'b0);
    case_retune_during_search("recalibrate_during_search", 10, 10, 1'b1);
    case_temperature(5, 15);
    case_drift(20);
    case_window_fallback(20);
    case_window_step_fault(25);
    case_window_end_fault();
    case_window_step_lock(5);
    case_window_holds_lock(20);
    case_holdoff_write(20, 2048);
    case_holdoff_at_close(20, 30);
    case_holdoff_range();
    case_direct_word(32'h0198_5555);
    case_no_divider();
    case_offrange("offrange_high", 1.0e3 / 111.0, 0, 1);
    case_offrange("offrange_low", 1.0e3 / 80.0, 15, 2);
    case_fault_recovery(19);
    report("lock_holdoff", lock_rises > 0 && early_locks == 0 && preset_locked == 0,
           $sformatf("%0d lock rises, shortest %.2f us after preset, %0d early, %0d cycles locked in preset",
                     lock_rises, shortest_holdoff_s * 1.0e6, early_locks, preset_locked));
    report("lock_frequency", lock_rises > 0 && offset_locks == 0,
           $sformatf("%0d lock rises, worst 1 us mean offset %.1f kHz", lock_rises,
                     worst_lock_offset_hz * 1.0e-3));
    $display("errors = %0d", errors);
    $display("offrange_fault = %0d", offrange_ok ? 1 : 0);
  endtask

  // MODEL SCENARIOS
  // Key lines describe the last command: start_s and lock_s are absolute
  // times, search is 1 when a search ran after it. The hold-off register and
  // the window's persistence are the logic's own.
  task automatic key_lines(input real run_us);
    real lock_s;
    wait_lock(run_us, lock_s);
    run_for(run_us - (now_s() - command_s) * 1.0e6);
    $display("start_s = %.9e", command_s);
    $display("lock_s = %.9e", lock_s);
    $display("band = %0d", band);
    $display("search = %0d", searches > command_searches ? 1 : 0);
    $display("fault_cause = %0d", cause);
    $display("holdoff_cycles = %0d", holdoff);
    $display("persist_cycles = %0d", dut.PERSIST_CYCLES);
  endtask

  // A table hop: the entry it loads, then the key lines, and whether a fill
  // for this channel left the final band in its entry.
  task automatic table_hop(input int channel, input real run_us);
    bit valid;
    int stored, code, fills_before;
    read_entry(channel, valid, stored);
    if (!valid) $fatal(1, "no valid entry for channel %0d before its table hop", channel);
    fills_before = fills;
    command(channel, CONTROL_HOP);
    key_lines(run_us);
    read_entry(channel, valid, code);
    $display("stored = %0d", stored);
    $display("refilled = %0d", fills > fills_before && last_fill_index == channel && valid
                                && code == int'(band) ? 1 : 0);
    $display("channel = %0d", channel);
  endtask

  task automatic settle_on(input int channel, input logic [31:0] control);
    real lock_s;
    command(channel, control);
    wait_lock(100.0, lock_s);
    if (lock_s < 0.0) $fatal(1, "no lock on channel %0d while preparing the scenario", channel);
  endtask

  // SWEEP
  // The band table is filled by a search of every channel, then the loop hops through the list
  // from its first channel, each hop a table hop timed over hop_us. With +temperature=1 the VCO
  // takes its curves at the other end of the range from the first hop on.
  int  hop_list [$];
  real hop_us = 80.0;
  int  temperature = 0;

  // Read as words, because %d would take x or z as a digit
  task automatic read_hop_list(input string name);
    int    file, value;
    string word;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "cannot open hop list %s", name);
    while ($fscanf(file, "%s", word) == 1) begin
      if (word.len() == 0 || word.len() > 2) $fatal(1, "hop list %s holds %s, not a channel", name, word);
      for (int index = 0; index < word.len(); index++)
        if (word[index] < "0" || word[index] > "9")
          $fatal(1, "hop list %s holds %s, not a channel", name, word);
      value = word.atoi();
      if (value > 39) $fatal(1, "hop list %s holds channel %0d", name, value);
      hop_list.push_back(value);
    end
    $fclose(file);
    if (hop_list.size() < 2) $fatal(1, "hop list %s holds %0d channels", name, hop_list.size());
  endtask

  task automatic sweep();
    settle_on(0, CONTROL_START);
    for (int index = 1; index < 40; index++) settle_on(index, CONTROL_HOP);
    $display("fill_searches = %0d", searches);
    settle_on(hop_list[0], CONTROL_HOP);
    run_for(18.0);
    trace_on = 1'b1;
    run_for(2.0);
    if (temperature != 0) other_temp = 1'b1;
    for (int index = 1; index < hop_list.size(); index++) table_hop(hop_list[index], hop_us);
  endtask

  // STALE TABLE
  // The channel's entry is overwritten with stale_band through the registers, then the
  // loop hops to it from the other channel.
  task automatic stale_table(input int channel, input int from, input int stale_band);
    bit valid;
    int searched;
    settle_on(channel, CONTROL_START);
    settle_on(from, CONTROL_HOP);
    read_entry(channel, valid, searched);
    if (!valid) $fatal(1, "no valid entry for channel %0d after its search", channel);
    write_register(ADDRESS_TABLE_INDEX, 32'(channel));
    write_register(ADDRESS_TABLE_ENTRY, 32'h100 | 32'(stale_band));
    if (bus_errors != 0) $fatal(1, "the table entry write for channel %0d failed", channel);
    table_hop(channel, run_us);
    $display("searched = %0d", searched);
  endtask

  // MAIN
  string scenario, trace_name, hop_name, change_name;
  int    channel = 19, from_channel = 0, to_channel = 39, stale_band = -1;
  real   run_us = 100.0;
  real   watchdog_ns = 5.0e6;

  initial begin
    real period;
    if ($value$plusargs("ref_period_ns=%f", period)) ref_period_ns = period;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "logic";
    void'($value$plusargs("channel=%d", channel));
    void'($value$plusargs("from=%d", from_channel));
    void'($value$plusargs("to=%d", to_channel));
    void'($value$plusargs("run_us=%f", run_us));
    void'($value$plusargs("hop_us=%f", hop_us));
    void'($value$plusargs("temperature=%d", temperature));
    if (scenario == "sweep") begin
      if (!$value$plusargs("hops=%s", hop_name)) $fatal(1, "the sweep needs +hops=FILE");
      read_hop_list(hop_name);
      if (!$value$plusargs("trace_every=%d", trace_every) || trace_every < 1)
        $fatal(1, "the sweep needs +trace_every of 1 or more");
      if (!$value$plusargs("changes=%s", change_name)) $fatal(1, "the sweep needs +changes=FILE");
      trace_on    = 1'b0;
      watchdog_ns = watchdog_ns + real'(hop_list.size()) * hop_us * 1.0e3;
    end
    if (scenario == "stale") begin
      if (!$value$plusargs("stale_band=%d", stale_band) || stale_band < 0 || stale_band > 15)
        $fatal(1, "the stale-table case needs +stale_band from 0 to 15");
    end
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_file = $fopen(trace_name, "w");
      if (trace_file == 0) $fatal(1, "cannot open trace file %s", trace_name);
      if (trace_every > 0) $fdisplay(trace_file, "t_s f_hz");
      else $fdisplay(trace_file, "t_s f_hz vtune band preset locked lost fault state winlo winhi");
    end
    if (change_name != "") begin
      change_file = $fopen(change_name, "w");
      if (change_file == 0) $fatal(1, "cannot open change file %s", change_name);
      $fdisplay(change_file, "t_s winlo winhi preset locked state");
    end

    #100;
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    case (scenario)
      "logic": logic_scenario();
      "coldstart": begin
        command(channel, CONTROL_START);
        key_lines(run_us);
      end
      "hop": begin
        settle_on(to_channel, CONTROL_START);
        settle_on(from_channel, CONTROL_HOP);
        command(to_channel, CONTROL_HOP);
        key_lines(run_us);
      end
      "hold": begin
        command(channel, CONTROL_START);
        key_lines(run_us);
        $display("lost = %0d", lost_status);
      end
      "stale": stale_table(channel, from_channel, stale_band);
      "sweep": sweep();
      default: $fatal(1, "unknown scenario %s", scenario);
    endcase

    if (trace_file != 0) $fclose(trace_file);
    if (change_file != 0) $fclose(change_file);
    $finish;
  end

  // WATCHDOG
  // The limit is read after the main block has taken its plusargs at time zero
  initial begin
    #1;
    #(watchdog_ns - 1.0);
    $fatal(1, "watchdog: the %s scenario ran past %.2f ms", scenario, watchdog_ns * 1.0e-6);
  end

endmodule
