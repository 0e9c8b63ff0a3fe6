// Lock, loss-of-lock and drift flags from lockerr, the window comparator and the edge counts.
module lock_detect #(
    parameter int HOLDOFF_BITS = 12,
    parameter int LOCK_CYCLES  = 128,  // clean cycles in a row
    parameter int LOSS_FLAGS   = 4,    // flagged cycles in the last 16
    parameter int SLIP_COUNTS  = 2,    // edge-count drift that reads as a slip
    parameter int DRIFT_CYCLES = 256,  // window out in a row while locked
    parameter int COUNT_BITS   = 12
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    clear,        // preset high or loop open
    input  logic [HOLDOFF_BITS-1:0] holdoff,      // cycles, 1 or more, steady from the close
    input  logic                    lockerr,      // settles 3 ns after the reference edge
    input  logic                    window_out,   // lo or hi, synchronised
    input  logic [COUNT_BITS-1:0]   edge_count,   // divider edges, free running
    output logic                    locked,
    output logic                    lost,         // held until clear
    output logic                    drift         // held until clear
);

  typedef enum logic [1:0] {
    HOLDOFF,
    ACQUIRE,
    LOCKED,
    LOST
  } phase_t;

  phase_t phase;

  // FLAG AND COUNTS
  logic                  flagged;
  logic [COUNT_BITS-1:0] reference_count;
  logic [COUNT_BITS-1:0] offset, baseline, slip_drift;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flagged         <= 1'b0;
      reference_count <= '0;
    end else begin
      flagged         <= lockerr;
      reference_count <= reference_count + 1'b1;
    end
  end

  // Modulo arithmetic keeps the offset right through counter wrap
  assign offset     = edge_count - reference_count;
  assign slip_drift = offset - baseline;

  logic slip;

  assign slip = slip_drift >= COUNT_BITS'(SLIP_COUNTS)
             && slip_drift <= COUNT_BITS'((1 << COUNT_BITS) - SLIP_COUNTS);

  // LOSS WINDOW
  logic [15:0] history;
  logic [4:0]  flag_total, flag_total_next;

  assign flag_total_next = flag_total + {4'd0, flagged} - {4'd0, history[15]};

  // DRIFT
  localparam int DRIFT_BITS = $clog2(DRIFT_CYCLES);

  logic [DRIFT_BITS-1:0] drift_timer;

  // SEQUENCE
  logic [HOLDOFF_BITS-1:0] timer;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= HOLDOFF;
      timer       <= '0;
      baseline    <= '0;
      history     <= '0;
      flag_total  <= '0;
      drift_timer <= '0;
      drift       <= 1'b0;
    end else if (clear) begin
      phase       <= HOLDOFF;
      timer       <= '0;
      history     <= '0;
      flag_total  <= '0;
      drift_timer <= '0;
      drift       <= 1'b0;
    end else begin
      case (phase)
        HOLDOFF: begin
          timer <= timer + 1'b1;
          if (timer >= holdoff - 1'b1) begin
            phase <= ACQUIRE;
            timer <= '0;
          end
        end

        ACQUIRE: begin
          if (flagged || window_out) begin
            timer <= '0;
          end else if (timer == HOLDOFF_BITS'(LOCK_CYCLES - 1)) begin
            phase    <= LOCKED;
            baseline <= offset;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        LOCKED: begin
          history    <= {history[14:0], flagged};
          flag_total <= flag_total_next;
          if (flag_total_next >= 5'(LOSS_FLAGS) || slip) begin
            phase <= LOST;
          end

          // the window never drops lock, it only sets drift
          if (!window_out) begin
            drift_timer <= '0;
          end else if (drift_timer == DRIFT_BITS'(DRIFT_CYCLES - 1)) begin
            drift <= 1'b1;
          end else begin
            drift_timer <= drift_timer + 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  assign locked = phase == LOCKED;
  assign lost   = phase == LOST;

endmodule
