// Power-up offset trim of the four sense amplifiers.
// Once reset is released through the synchroniser, the logic raises cal and takes the amplifiers'
// decisions on the falling clock edge, so that the next code settles while the bitlines precharge.
// It decides the sign of each code first, then its magnitude bits from the most significant, keeping a
// bit while the amplifier still leans the way the sign says. After five decisions cal drops, done rises
// and the clock of the code and state registers stops until the next reset.
module sram_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  sa_q,
  output logic        cal,
  output logic        done,
  output logic [19:0] trim
);

  // reset synchroniser, asynchronous assert
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // clock gate for the code and state registers
  logic enable_latched;
  logic gated_clk;

  always_latch
    if (clk) enable_latched = ~done;

  assign gated_clk = ~clk & enable_latched;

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

  for (genvar k = 0; k < 4; k++) begin : g_code
    assign trim[5*k +: 5] = {sign[k], magnitude[k]};
  end

endmodule
