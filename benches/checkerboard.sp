sram64x4 checkerboard: calibration from reset, then all 64 words written and read
.include $ROOT/benches/macro_fixture.sp
.include $ROOT/build/vectors/checkerboard_ic.sp
astimulus [rst_n_d pd_d we_d a5_d a4_d a3_d a2_d a1_d a0_d d3_d d2_d d1_d d0_d] stimulus
.model stimulus d_source(input_file="$ROOT/build/vectors/checkerboard.vec")

* The deck counts bits, so it runs at the default tolerance. There the run at ss once stopped on a time
* step too small as the first read after calibration fired its amplifiers; 1 TOhm from every node to
* ground ran all five corners, 256 bits each, in about 18% less time than reltol=5e-4.
.options klu rshunt=1e12

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(done)
tran 1n 745n uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(done)
.endc
.end
