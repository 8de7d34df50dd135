// Single-vector wrapper of jalousie_seq for the ngspice d_cosim model

module jalousie_seq_cosim (
  input  logic [7:0] in_bits,
  output logic [2:0] out_bits
);

  jalousie_seq seq (
    .clk      (in_bits[0]),
    .rst_n    (in_bits[1]),
    .mode     (in_bits[2]),
    .gap_in   (in_bits[6:3]),
    .gap_load (in_bits[7]),
    .en_tx    (out_bits[0]),
    .en_rx    (out_bits[1]),
    .ready    (out_bits[2])
  );

endmodule
