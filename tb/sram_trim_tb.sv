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
  logic [39:0] legs;

  int failures = 0;
  int reset_unknowns = 0;

  sram_trim dut (.clk(clk), .rst_n(rst_n), .sa_q(sa_q), .cal(cal), .done(done), .legs(legs));

  always #(PERIOD / 2) clk = ~clk;

  // amplifier model
  // offset[k] is the lean towards Q = 1 in LSB. The enabled legs on the side that favours Q = 0 move it
  // down by their weight, those on the other side move it up, and each half leg moves it half an LSB.
  real offset [4];
  bit  reading;

  function automatic logic [3:0] zero_legs(int k);
    return legs[10*k +: 4];
  endfunction

  function automatic logic [3:0] one_legs(int k);
    return legs[10*k + 5 +: 4];
  endfunction

  // signed code as the legs see it, positive while the legs favour Q = 0
  function automatic int code(int k);
    return zero_legs(k) != 4'b0 ? int'(zero_legs(k)) : -int'(one_legs(k));
  endfunction

  function automatic real half(int k);
    return (legs[10*k + 9] ? 0.5 : 0.0) - (legs[10*k + 4] ? 0.5 : 0.0);
  endfunction

  function automatic real residual(int k);
    return offset[k] - code(k) + half(k);
  endfunction

  always @(posedge clk) begin
    #1.2;
    check_legs();
    for (int k = 0; k < 4; k++)
      sa_q[k] = reading ? $urandom_range(1) : residual(k) > 0.0;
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
    for (int i = 0; i < 40; i++) if (legs[i] !== 1'b0 && legs[i] !== 1'b1) found++;
    if (cal !== 1'b0 && cal !== 1'b1) found++;
    if (done !== 1'b0 && done !== 1'b1) found++;
    if (found) $display("UNKNOWN after %s: %0d outputs (cal %b done %b legs %b)", when, found, cal, done, legs);
    reset_unknowns += found;
  endtask

  // The enables must make sense to an amplifier and agree with the code registers. Unknown values are
  // left to count_unknowns.
  task automatic check_legs();
    for (int k = 0; k < 4; k++) begin
      logic [4:0] stored = dut.trim[5*k +: 5];
      int         expected = stored[4] ? int'(stored[3:0]) : -int'(stored[3:0]);
      if ($isunknown({cal, legs[10*k +: 10], stored})) continue;
      if (zero_legs(k) != 4'b0 && one_legs(k) != 4'b0)
        fail($sformatf("amplifier %0d has legs on both sides, enables %b", k, legs[10*k +: 10]));
      if (!cal && (legs[10*k + 4] || legs[10*k + 9]))
        fail($sformatf("amplifier %0d has a half leg on without CAL, enables %b", k, legs[10*k +: 10]));
      if (cal && legs[10*k + 4] == legs[10*k + 9])
        fail($sformatf("amplifier %0d needs exactly one half leg during CAL, enables %b", k, legs[10*k +: 10]));
      if ((legs[10*k + 4] && zero_legs(k) != 4'b0) || (legs[10*k + 9] && one_legs(k) != 4'b0))
        fail($sformatf("amplifier %0d has its half leg on the active side, enables %b", k, legs[10*k +: 10]));
      if (code(k) != expected || (cal && legs[10*k + 9] != stored[4]))
        fail($sformatf("amplifier %0d enables %b do not decode code %b", k, legs[10*k +: 10], stored));
    end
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

  // after DONE, when the half legs are off
  task automatic check_codes(string what);
    check_legs();
    for (int k = 0; k < 4; k++) begin
      real left = residual(k);
      bit  saturated = offset[k] > 15.5 || offset[k] < -15.5;
      if (!saturated && (left > 0.5 || left < -0.5))
        fail($sformatf("%s: amplifier %0d offset %.3f LSB, code %0d, residual %.3f", what, k, offset[k], code(k), left));
      if (saturated && code(k) != (offset[k] > 0 ? 15 : -15))
        fail($sformatf("%s: amplifier %0d offset %.3f LSB should saturate, code %0d", what, k, offset[k], code(k)));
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
        logic [39:0] kept;
        kept = legs;
        reading = 1'b1;
        repeat (6) @(posedge clk);
        @(negedge clk);
        if (legs !== kept || cal || !done) fail("the leg enables or CAL moved during reads");
        reading = 1'b0;
      end
    end

    // reset in the middle of a calibration clears at once and starts again
    for (int k = 0; k < 4; k++) offset[k] = 3.7 - 2.3 * k;
    calibrate(1.0);
    rst_n = 1'b0;
    #0.5;
    if (legs !== 40'b0 || cal !== 1'b0 || done !== 1'b0) fail("reset did not clear the outputs at once");
    calibrate(1.0);
    check_codes("after a second reset");

    if (gated_edges_after_done) fail($sformatf("%0d clock edges reached the registers after DONE", gated_edges_after_done));

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
