`timescale 1ns/1fs
// Multi-modulus divider: 16 + p VCO cycles a period, p read 1 ns after the edge that opens it.
module mmd (
    input  logic       running,        // VCO
    input  real        phase,          // VCO cycles
    input  logic       count_edge,     // VCO edge that completes the count
    input  real        count_time,     // s
    input  logic [3:0] p,
    output logic       div,            // retimed divider output
    output real        count_target,   // VCO count that completes this period
    output real        count_open      // VCO count at the edge that opened this period
);

  localparam real READ_S = 1e-9;       // word read after the divider edge, as in the cells
  localparam real HIGH_S = 2e-9;       // div high time
  localparam real NEVER = 1e300;

  real delay_s;

  initial delay_s = model_params::get("div_delay_s");

  // PERIODS
  // A period opens at the VCO edge whose count completed the last one, or when the VCO starts.
  // Its divider edge follows that VCO edge by the retimer's delay, and its word is read READ_S
  // after the divider edge. Every read is numbered so that a read from before a stop is dropped.
  int   reads = 0;
  int   read_at = -1;
  int   read_seen = -1;
  logic edge_seen = 1'b0;
  logic running_seen = 1'b0;
  bit   set_up = 0;

  initial begin
    div = 1'b0;
    count_target = NEVER;
    count_open = 0.0;
  end

  task automatic read_after(real delay_ns);
    fork
      automatic int this_read = reads;
      begin
        #(delay_ns);
        read_at = this_read;
      end
    join_none
  endtask

  /* verilator lint_off ZERODLY */
  always begin
    real rise_ns;
    if (!set_up) begin
      #0;
      set_up = 1;
    end else begin
      @(count_edge, running, read_at);
    end
    if (running && !running_seen) begin
      count_open = $floor(phase);
      count_target = NEVER;
      reads++;
      read_after(READ_S * 1e9);
    end
    if (!running) begin
      count_target = NEVER;
      reads++;
    end
    if (running && count_edge != edge_seen) begin
      count_open = count_target;
      count_target = NEVER;
      rise_ns = (count_time + delay_s - model_params::now_s()) * 1e9;
      div <= #(rise_ns) 1'b1;
      div <= #(rise_ns + HIGH_S * 1e9) 1'b0;
      reads++;
      read_after(rise_ns + READ_S * 1e9);
    end
    if (running && read_at != read_seen && read_at == reads)
      count_target = count_open + 16.0 + real'(p);
    edge_seen = count_edge;
    running_seen = running;
    read_seen = read_at;
  end
  /* verilator lint_on ZERODLY */

endmodule
