// Self-checking testbench of sram_trim against a model of four amplifiers with known offsets.
`timescale 1ns / 1ps

module sram_trim_tb;

  localparam real PERIOD = 5.0;
  localparam int TRIALS = 400;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [3:0]  sa_q;
  logic        cal;
  logic        done;
  logic [19:0] trim;

  int failures = 0;
  int reset_unknowns = 0;

  sram_trim dut (.clk(clk), .rst_n(rst_n), .sa_q(sa_q), .cal(cal), .done(done), .trim(trim));

  always #(PERIOD / 2) clk = ~clk;

  // amplifier model
  // offset[k] is the lean towards Q = 1 in LSB. TRIM4 = 1 moves it down by the magnitude, and the
  // half leg, on while CAL is high, moves it half an LSB against the active legs.
  real offset [4];
  bit  reading;

  function automatic real residual(int k, bit with_half);
    bit       sign_bit = trim[5*k+4];
    int       magnitude = trim[5*k +: 4];
    real      value = offset[k] - (sign_bit ? magnitude : -magnitude);
    if (with_half) value += sign_bit ? 0.5 : -0.5;
    return value;
  endfunction

  always @(posedge clk) begin
    #1.2;
    for (int k = 0; k < 4; k++)
      sa_q[k] = reading ? $urandom_range(1) : residual(k, cal) > 0.0;
  end

  // the code and state registers must not be clocked after DONE
  int gated_edges_after_done = 0;
  always @(posedge dut.gated_clk)
    if (done && rst_n) gated_edges_after_done++;

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at %t: %s", $realtime, what);
  endtask

  task automatic count_unknowns(string when);
    int found = 0;
    for (int i = 0; i < 20; i++) if (trim[i] !== 1'b0 && trim[i] !== 1'b1) found++;
    if (cal !== 1'b0 && cal !== 1'b1) found++;
    if (done !== 1'b0 && done !== 1'b1) found++;
    if (found) $display("UNKNOWN after %s: %0d outputs (cal %b done %b trim %b)", when, found, cal, done, trim);
    reset_unknowns += found;
  endtask

  // one calibration from a reset released at the given offset from a falling edge
  task automatic calibrate(real release_after_fall);
    int cycles = 0;
    int cal_cycles = 0;
    rst_n = 1'b0;
    reading = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    if (release_after_fall < 0) #(PERIOD + release_after_fall);
    else #(release_after_fall);
    rst_n = 1'b1;
    while (!done && cycles < 20) begin
      @(posedge clk);
      cycles++;
      if (cal) cal_cycles++;
    end
    if (!done) fail("DONE never rose");
    else if (cycles > 10) fail($sformatf("DONE took %0d cycles", cycles));
    if (done && cal) fail("CAL still high with DONE");
    if (cal_cycles != 5) fail($sformatf("CAL high for %0d cycles, not five", cal_cycles));
  endtask

  task automatic check_codes(string what);
    for (int k = 0; k < 4; k++) begin
      real left = residual(k, 1'b0);
      bit  saturated = offset[k] > 15.5 || offset[k] < -15.5;
      if (!saturated && (left > 0.5 || left < -0.5))
        fail($sformatf("%s: amplifier %0d offset %.3f LSB, code %b, residual %.3f", what, k, offset[k], trim[5*k +: 5], left));
      if (saturated && trim[5*k +: 4] != 4'hF)
        fail($sformatf("%s: amplifier %0d offset %.3f LSB should saturate, code %b", what, k, offset[k], trim[5*k +: 5]));
      if (saturated && trim[5*k+4] != (offset[k] > 0))
        fail($sformatf("%s: amplifier %0d saturates with the wrong sign", what, k));
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    rst_n = 1'b0;
    reading = 1'b0;
    sa_q = 4'bxxxx;
    for (int k = 0; k < 4; k++) offset[k] = 0.0;

    // reset from power-up, before any clock edge and with unknown amplifier outputs
    #1;
    count_unknowns("asynchronous reset");
    repeat (2) @(posedge clk);
    count_unknowns("two clock edges in reset");

    // random offsets, released at random points of the low phase and close to the edges
    for (int trial = 0; trial < TRIALS; trial++) begin
      real release_after_fall;
      for (int k = 0; k < 4; k++) offset[k] = ($urandom_range(36000) - 18000) / 1000.0 + 0.0003;
      case (trial % 4)
        0: release_after_fall = 0.05;
        1: release_after_fall = -0.05;
        2: release_after_fall = 2.5 - 0.05;
        default: release_after_fall = $urandom_range(4900) / 1000.0;
      endcase
      calibrate(release_after_fall);
      count_unknowns("calibration");
      check_codes($sformatf("trial %0d", trial));

      // reads after calibration must not move the codes
      begin
        logic [19:0] kept;
        kept = trim;
        reading = 1'b1;
        repeat (6) @(posedge clk);
        @(negedge clk);
        if (trim !== kept || cal || !done) fail("the codes or CAL moved during reads");
        reading = 1'b0;
      end
    end

    // reset in the middle of a calibration clears at once and starts again
    for (int k = 0; k < 4; k++) offset[k] = 3.7 - 2.3 * k;
    calibrate(1.0);
    rst_n = 1'b0;
    #0.5;
    if (trim !== 20'b0 || cal !== 1'b0 || done !== 1'b0) fail("reset did not clear the outputs at once");
    calibrate(1.0);
    check_codes("after a second reset");

    if (gated_edges_after_done) fail($sformatf("%0d clock edges reached the registers after DONE", gated_edges_after_done));

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
