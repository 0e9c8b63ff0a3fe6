// Binary band search by divider edge counts, with a final nearest-band choice.
module band_search #(
    parameter int SETTLE_CYCLES = 29,    // 0.3 us for the bank and the count pipeline
    parameter int SAR_CYCLES    = 256,   // one count is about 9.4 MHz
    parameter int FINAL_CYCLES  = 1024,  // one count is about 2.4 MHz
    parameter int FAULT_WINDOW  = 7,     // counts, about the half-range of a band
    parameter int COUNT_BITS    = 12
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  cancel,
    input  logic [COUNT_BITS-1:0] edge_count,  // divider edges, free running
    output logic [3:0]            band,        // code on trial, then the choice
    output logic                  done,        // one cycle, band is the choice
    output logic                  fault,       // one cycle, band is 0 or 15
    output logic                  too_slow     // with fault: count below target
);

  // The MASH runs on the channel word during the search, so the divider edge
  // count over a window equals the window length when the VCO sits on the
  // channel. A higher code means a lower frequency.

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    MEASURE,
    FINISH                               // chosen band settles before the close
  } phase_t;

  localparam int STEP_FINAL     = 4;
  localparam int STEP_NEIGHBOUR = 5;

  phase_t                  phase;
  logic [2:0]              step;       // 0..3 SAR bits b3..b0, then the pair
  logic [3:0]              result;     // SAR result K
  logic [10:0]             timer;
  logic [COUNT_BITS-1:0]   first_count;
  logic [COUNT_BITS-1:0]   edges;
  logic [COUNT_BITS-1:0]   result_distance;
  logic                    result_slow;
  logic                    failed;

  // WINDOW ARITHMETIC
  logic [10:0]           window;
  logic [COUNT_BITS-1:0] target;
  logic                  slow;
  logic [COUNT_BITS-1:0] distance;
  logic [3:0]            trial_bit;

  assign window    = step < 3'(STEP_FINAL) ? 11'(SAR_CYCLES) : 11'(FINAL_CYCLES);
  assign target    = COUNT_BITS'(window);
  assign edges     = edge_count - first_count;
  assign slow      = edges < target;
  assign distance  = slow ? target - edges : edges - target;
  assign trial_bit = 4'b1000 >> step[1:0];

  // NEIGHBOUR ACROSS THE TARGET
  logic       has_neighbour;
  logic [3:0] neighbour;

  assign has_neighbour = distance != '0 && (slow ? band != 4'd0 : band != 4'd15);
  assign neighbour     = slow ? band - 4'd1 : band + 4'd1;

  // END OF SEARCH
  logic [3:0]            choice;
  logic [COUNT_BITS-1:0] choice_distance;
  logic                  choice_slow;
  logic                  choice_at_end;

  always_comb begin
    if (step == 3'(STEP_NEIGHBOUR) && distance < result_distance) begin
      choice          = band;
      choice_distance = distance;
      choice_slow     = slow;
    end else begin
      choice          = result;
      choice_distance = step == 3'(STEP_NEIGHBOUR) ? result_distance : distance;
      choice_slow     = step == 3'(STEP_NEIGHBOUR) ? result_slow : slow;
    end
  end

  assign choice_at_end = (choice == 4'd0 || choice == 4'd15)
                      && choice_distance > COUNT_BITS'(FAULT_WINDOW);

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= IDLE;
      step            <= '0;
      result          <= '0;
      band            <= 4'b1000;
      timer           <= '0;
      first_count     <= '0;
      result_distance <= '0;
      result_slow     <= 1'b0;
      failed          <= 1'b0;
      done            <= 1'b0;
      fault           <= 1'b0;
      too_slow        <= 1'b0;
    end else begin
      done  <= 1'b0;
      fault <= 1'b0;

      if (cancel) begin
        phase <= IDLE;
      end else if (start) begin
        phase  <= SETTLE;
        step   <= '0;
        result <= '0;
        band   <= 4'b1000;
        timer  <= '0;
      end else begin
        case (phase)
          IDLE: ;

          SETTLE: begin
            timer <= timer + 1'b1;
            if (timer == 11'(SETTLE_CYCLES - 1)) begin
              phase       <= MEASURE;
              timer       <= '0;
              first_count <= edge_count;
            end
          end

          MEASURE: begin
            timer <= timer + 1'b1;
            if (timer == window - 1'b1) begin
              timer <= '0;
              phase <= SETTLE;

              if (step < 3'(STEP_FINAL)) begin
                // keep the bit while the VCO is still at or above the channel
                result <= slow ? result : band;
                band   <= (slow ? result : band) | (trial_bit >> 1);
                step   <= step + 1'b1;
              end else if (step == 3'(STEP_FINAL) && has_neighbour) begin
                result_distance <= distance;
                result_slow     <= slow;
                band            <= neighbour;
                step            <= 3'(STEP_NEIGHBOUR);
              end else begin
                phase    <= FINISH;
                band     <= choice;
                failed   <= choice_at_end;
                too_slow <= choice_slow;
              end
            end
          end

          FINISH: begin
            timer <= timer + 1'b1;
            if (timer == 11'(SETTLE_CYCLES - 1)) begin
              phase <= IDLE;
              done  <= !failed;
              fault <= failed;
            end
          end

        endcase
      end
    end
  end

endmodule
