// Co-simulation top for d_cosim: one input vector and one output vector.
module sram_trim_cosim (
  input  wire [5:0]  in,
  output wire [21:0] out
);

  sram_trim logic_core (
    .clk   (in[5]),
    .rst_n (in[4]),
    .sa_q  (in[3:0]),
    .cal   (out[21]),
    .done  (out[20]),
    .trim  (out[19:0])
  );

endmodule
