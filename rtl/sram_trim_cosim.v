// Co-simulation top for d_cosim, seen by the netlist as one input vector and one output vector.
// Every output is presented inverted, because the netlist drives each pin through a single inverter.
module sram_trim_cosim (
  input  wire [5:0]  in,
  output wire [9:0]  out_high,
  output wire [31:0] out_low
);

  wire        cal;
  wire        done;
  wire [39:0] legs;

  sram_trim logic_core (
    .clk   (in[5]),
    .rst_n (in[4]),
    .sa_q  (in[3:0]),
    .cal   (cal),
    .done  (done),
    .legs  (legs)
  );

  // The 42 outputs are split at 32 bits, because the vlnggen shim tests output bits with a 32-bit
  // int shift and a 64-bit port came out with bits 41 to 32 copied from bits 9 to 0. Verilator
  // declares the narrower port first, and the shim joins the ports in that order, so d_cosim still
  // sees a single vector of cal, done and legs[39] down to legs[0].
  assign {out_high, out_low} = ~{cal, done, legs};

endmodule
