// Band code and valid bit for each of the 40 channels.
module channel_table #(
    parameter int CHANNELS = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,          // recalibrate: drop every entry

    // SEQUENCER PORT
    input  logic       fill,
    input  logic [5:0] fill_index,
    input  logic [3:0] fill_code,
    input  logic       drop,           // window fault: empty the entry at fill_index
    input  logic [5:0] lookup_index,
    output logic       lookup_valid,
    output logic [3:0] lookup_code,

    // REGISTER PORT
    input  logic       write,          // wins over fill on the same entry
    input  logic [5:0] write_index,
    input  logic       write_valid,
    input  logic [3:0] write_code,
    input  logic [5:0] read_index,
    output logic       read_valid,
    output logic [3:0] read_code
);

  logic [3:0] code  [CHANNELS];
  logic       valid [CHANNELS];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int entry = 0; entry < CHANNELS; entry++) begin
        code[entry]  <= 4'd0;
        valid[entry] <= 1'b0;
      end
    end else begin
      for (int entry = 0; entry < CHANNELS; entry++) begin
        if (write && write_index == 6'(entry)) begin
          code[entry]  <= write_code;
          valid[entry] <= write_valid;
        end else if (clear) begin
          valid[entry] <= 1'b0;
        end else if (fill && fill_index == 6'(entry)) begin
          code[entry]  <= fill_code;
          valid[entry] <= 1'b1;
        end else if (drop && fill_index == 6'(entry)) begin
          valid[entry] <= 1'b0;
        end
      end
    end
  end

  // Indices above the table read as empty
  assign lookup_valid = lookup_index < 6'(CHANNELS) && valid[lookup_index];
  assign lookup_code  = lookup_index < 6'(CHANNELS) ? code[lookup_index] : 4'd0;
  assign read_valid   = read_index < 6'(CHANNELS) && valid[read_index];
  assign read_code    = read_index < 6'(CHANNELS) ? code[read_index] : 4'd0;

endmodule
