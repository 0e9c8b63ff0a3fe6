// Single-vector wrapper of mash111 for ngspice d_cosim.
module mash111_cosim (
    input  logic [27:0] in,            // clk rst_n en integer_part[4:0] fraction[19:0]
    output logic [3:0]  out            // p[3:0]
);

  mash111 modulator (
      .clk          (in[27]),
      .rst_n        (in[26]),
      .en           (in[25]),
      .integer_part (in[24:20]),
      .fraction     (in[19:0]),
      .p            (out)
  );

endmodule
