// vlnggen orders ports its own way, so d_cosim sees one input and one output vector
module lumba_seq_cosim (
  input  logic [3:0] in,
  output logic [4:0] out
);

  lumba_seq seq (
    .clk          (in[0]),
    .rst_n        (in[1]),
    .pd           (in[2]),
    .lp           (in[3]),
    .bias_en      (out[0]),
    .connect      (out[1]),
    .release_hold (out[2]),
    .ready        (out[3]),
    .full         (out[4])
  );

endmodule
