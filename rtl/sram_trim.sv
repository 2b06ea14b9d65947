// Power-up offset trim of the four sense amplifiers.
// Once reset is released through the synchroniser, the logic raises cal and takes the amplifiers'
// decisions on the falling clock edge, so that the next code settles while the bitlines precharge.
// Each 5-bit signed code is searched by successive approximation, sign first, then the magnitude bits
// from the most significant, keeping a bit while the amplifier still leans the way the sign says.
// The codes are decoded here into the amplifiers' leg enables, and after five decisions cal drops, done
// rises and the clock of every register stops. A new reset clears the synchroniser and done
// asynchronously, which opens the clock gate again.
module sram_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  sa_q,
  output logic        cal,
  output logic        done,
  output logic [39:0] legs
);

  // clock gate of every register
  // The synchroniser sits behind the gate too, so that no clock pin toggles once done is high.
  logic gated_clk;

  sram_trim_clock_gate clock_gate (
    .clk       (clk),
    .enable    (~done),
    .gated_clk (gated_clk)
  );

  // reset synchroniser, asynchronous assert
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // successive approximation, four codes in parallel
  logic [3:0] trial;
  logic [3:0] sign;
  logic [3:0] magnitude [4];

  always_ff @(posedge gated_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      cal   <= 1'b0;
      done  <= 1'b0;
      trial <= 4'b0;
      sign  <= 4'b0;
      for (int k = 0; k < 4; k++) magnitude[k] <= 4'b0;
    end else if (done) begin
      // idle, with the clock stopped by the gate
    end else if (!cal) begin
      cal <= 1'b1;
    end else if (trial == 4'b0) begin
      sign  <= sa_q;
      trial <= 4'b1000;
      for (int k = 0; k < 4; k++) magnitude[k] <= 4'b1000;
    end else begin
      trial <= trial >> 1;
      for (int k = 0; k < 4; k++)
        magnitude[k] <= (sa_q[k] == sign[k] ? magnitude[k] : magnitude[k] & ~trial) | (trial >> 1);
      if (trial == 4'b0001) begin
        cal  <= 1'b0;
        done <= 1'b1;
      end
    end

  // codes, kept for the testbench
  logic [19:0] trim;

  // leg enables, ten an amplifier
  // The sign selects the side whose legs carry the magnitude, and the half leg sits on the other side.
  for (genvar k = 0; k < 4; k++) begin : g_legs
    assign trim[5*k +: 5] = {sign[k], magnitude[k]};

    assign legs[10*k +: 4]     = sign[k] ? magnitude[k] : 4'b0;
    assign legs[10*k + 4]      = cal & ~sign[k];
    assign legs[10*k + 5 +: 4] = sign[k] ? 4'b0 : magnitude[k];
    assign legs[10*k + 9]      = cal & sign[k];
  end

endmodule

// Clock gate of the falling edge: the enable is latched while clk is high and passed as a rising
// gated_clk when clk falls. The flow defines SRAM_TRIM_KIT_CELLS and reads the kit's integrated
// clock-gating cell from flow/sram_trim_clock_gate.v in place of this body. The simulators keep
// this body because neither Icarus nor the Verilator build under d_cosim reads the kit's cell models.
`ifndef SRAM_TRIM_KIT_CELLS
module sram_trim_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  always_latch
    if (clk) enable_latched = enable;

  assign gated_clk = ~clk & enable_latched;

endmodule
`endif
