// Lock and loss-of-lock flags from the detector's lockerr and the edge counts.
module lock_detect #(
    parameter int HOLDOFF_CYCLES = 960,  // 10 us, worst-case settling
    parameter int LOCK_CYCLES    = 128,  // clean cycles in a row
    parameter int LOSS_FLAGS     = 4,    // flagged cycles in the last 16
    parameter int SLIP_COUNTS    = 2,    // edge-count drift that reads as a slip
    parameter int COUNT_BITS     = 12
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  clear,       // preset high or loop open
    input  logic                  lockerr,     // settles 3 ns after the reference edge
    input  logic [COUNT_BITS-1:0] edge_count,  // divider edges, free running
    output logic                  locked,
    output logic                  lost         // held until clear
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
  logic [COUNT_BITS-1:0] offset, baseline, drift;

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
  assign offset = edge_count - reference_count;
  assign drift  = offset - baseline;

  logic slip;

  assign slip = drift >= COUNT_BITS'(SLIP_COUNTS)
             && drift <= COUNT_BITS'((1 << COUNT_BITS) - SLIP_COUNTS);

  // LOSS WINDOW
  logic [15:0] history;
  logic [4:0]  flag_total, flag_total_next;

  assign flag_total_next = flag_total + {4'd0, flagged} - {4'd0, history[15]};

  // SEQUENCE
  logic [10:0] timer;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= HOLDOFF;
      timer      <= '0;
      baseline   <= '0;
      history    <= '0;
      flag_total <= '0;
    end else if (clear) begin
      phase      <= HOLDOFF;
      timer      <= '0;
      history    <= '0;
      flag_total <= '0;
    end else begin
      case (phase)
        HOLDOFF: begin
          timer <= timer + 1'b1;
          if (timer == 11'(HOLDOFF_CYCLES - 1)) begin
            phase <= ACQUIRE;
            timer <= '0;
          end
        end

        ACQUIRE: begin
          if (flagged) begin
            timer <= '0;
          end else if (timer == 11'(LOCK_CYCLES - 1)) begin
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
        end

        default: ;
      endcase
    end
  end

  assign locked = phase == LOCKED;
  assign lost   = phase == LOST;

endmodule
