// Flow view of sram_trim_clock_gate: the kit's integrated clock gate on the inverted clock
module sram_trim_clock_gate (
  input  wire clk,
  input  wire enable,
  output wire gated_clk
);

  wire clk_n;

  sg13g2_inv_1 clock_inverter (.A(clk), .Y(clk_n));

  // sg13g2_lgcp_1 latches GATE while CLK is low, so on clk_n it holds the enable across the low half of clk
  sg13g2_lgcp_1 clock_gate (.CLK(clk_n), .GATE(enable), .GCLK(gated_clk));

endmodule
