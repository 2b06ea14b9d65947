sram64x4 read: calibration from reset, then opposite data written and read at the far row and column
.include $ROOT/benches/macro_fixture.sp
.include $ROOT/build/vectors/read_ic.sp
astimulus [rst_n_d we_d a5_d a4_d a3_d a2_d a1_d a0_d d3_d d2_d d1_d d0_d] stimulus
.model stimulus d_source(input_file="$ROOT/build/vectors/read.vec")

* The tighter tolerance keeps the step from collapsing when a latch fires under mismatch.
.options reltol=1e-4

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(done) i(vdd) v(xdut.sae)
+ v(xdut.bl3) v(xdut.blb3) v(xdut.bl7) v(xdut.blb7) v(xdut.bl11) v(xdut.blb11) v(xdut.bl15) v(xdut.blb15)
tran 1n 95n uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(done) i(vdd) v(xdut.sae)
+ v(xdut.bl3) v(xdut.blb3) v(xdut.bl7) v(xdut.blb7) v(xdut.bl11) v(xdut.blb11) v(xdut.bl15) v(xdut.blb15)
.endc
.end
