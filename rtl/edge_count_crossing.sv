// Divider edge count, passed to the reference domain as a Gray code.
module edge_count_crossing #(
    parameter int WIDTH = 12
) (
    input  logic             clk_div,
    input  logic             rst_div_n,
    input  logic             clk_ref,
    input  logic             rst_ref_n,
    output logic [WIDTH-1:0] count     // divider edges, reference domain
);

  // DIVIDER SIDE
  logic [WIDTH-1:0] binary, binary_next, gray;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // REFERENCE SIDE
  // Only one bit of gray moves per divider edge, so a sample taken while it
  // moves is either the old or the new count.
  logic [WIDTH-1:0] gray_meta, gray_ref;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gray_meta <= '0;
      gray_ref  <= '0;
    end else begin
      gray_meta <= gray;
      gray_ref  <= gray_meta;
    end
  end

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      value[bit_index] = ^(code >> bit_index);
    end
    return value;
  endfunction

  // The conversion is an XOR chain as long as the count, so it gets its own
  // register stage; both ends of a count window see the same latency.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      count <= '0;
    end else begin
      count <= gray_to_binary(gray_ref);
    end
  end

endmodule
