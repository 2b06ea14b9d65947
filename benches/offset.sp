sram64x4 offset: four amplifiers through the mux, untrimmed, then calibrated from reset and measured again
.include $ROOT/netlist/sram_trim_logic.sp

* Bitline load of one column without the array: 16 pass-gate drains and the wire.
.param cbitline=30f

vdd vdd 0 {vdd}

* clock and inputs through 1 kOhm; address 3 selects column 3 of each bit
vclk clk_source 0 pulse(0 {vdd} 35n 50p 50p 2.45n 5n)
rclk clk_source clk 1k
vhigh high 0 {vdd}
vlow low 0 0
ra0 high a0 1k
ra1 high a1 1k
ra2 low a2 1k
ra3 low a3 1k
ra4 low a4 1k
ra5 low a5 1k
rd0 low d0 1k
rd1 low d1 1k
rd2 low d2 1k
rd3 low d3 1k
rwe low we 1k
vreset reset_source 0 dc 0
rreset reset_source rst_n 1k
vpd pd_source 0 dc 0
rpd pd_source pd 1k

* bitline drivers of the selected columns, moved by the search below
vbl3 bl3_source 0 dc {vdd}
vblb3 blb3_source 0 dc {vdd}
vbl7 bl7_source 0 dc {vdd}
vblb7 blb7_source 0 dc {vdd}
vbl11 bl11_source 0 dc {vdd}
vblb11 blb11_source 0 dc {vdd}
vbl15 bl15_source 0 dc {vdd}
vblb15 blb15_source 0 dc {vdd}
rbl3 bl3_source bl3 1k
rblb3 blb3_source blb3 1k
rbl7 bl7_source bl7 1k
rblb7 blb7_source blb7 1k
rbl11 bl11_source bl11 1k
rblb11 blb11_source blb11 1k
rbl15 bl15_source bl15 1k
rblb15 blb15_source blb15 1k

xctrl clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we cal halt
+ al0 al1 al2 al3 al4 al5 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dw0 dw1 dw2 dw3
+ wen wlen pch_b saeq_b sae vdd 0 sram_ctrl
xprecharge bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 pch_b vdd sram_precharge
xmux0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dw0 wen dl0 dlb0 vdd 0 sram_colmux
xmux1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dw1 wen dl1 dlb1 vdd 0 sram_colmux
xmux2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dw2 wen dl2 dlb2 vdd 0 sram_colmux
xmux3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dw3 wen dl3 dlb3 vdd 0 sram_colmux
xbias sleep trim_bias vdd 0 sram_trim_bias
xsa0 dl0 dlb0 sae saeq_b trim_bias en_zero0_0 en_zero0_1 en_zero0_2 en_zero0_3 en_zero0_half en_one0_0 en_one0_1 en_one0_2 en_one0_3 en_one0_half
+ q0 vdd 0 sram_sa
xsa1 dl1 dlb1 sae saeq_b trim_bias en_zero1_0 en_zero1_1 en_zero1_2 en_zero1_3 en_zero1_half en_one1_0 en_one1_1 en_one1_2 en_one1_3 en_one1_half
+ q1 vdd 0 sram_sa
xsa2 dl2 dlb2 sae saeq_b trim_bias en_zero2_0 en_zero2_1 en_zero2_2 en_zero2_3 en_zero2_half en_one2_0 en_one2_1 en_one2_2 en_one2_3 en_one2_half
+ q2 vdd 0 sram_sa
xsa3 dl3 dlb3 sae saeq_b trim_bias en_zero3_0 en_zero3_1 en_zero3_2 en_zero3_3 en_zero3_half en_one3_0 en_one3_1 en_one3_2 en_one3_3 en_one3_half
+ q3 vdd 0 sram_sa
xtrim clk rst_n pd q0 q1 q2 q3 cal done sleep halt
+ en_zero0_0 en_zero0_1 en_zero0_2 en_zero0_3 en_zero0_half en_one0_0 en_one0_1 en_one0_2 en_one0_3 en_one0_half
+ en_zero1_0 en_zero1_1 en_zero1_2 en_zero1_3 en_zero1_half en_one1_0 en_one1_1 en_one1_2 en_one1_3 en_one1_half
+ en_zero2_0 en_zero2_1 en_zero2_2 en_zero2_3 en_zero2_half en_one2_0 en_one2_1 en_one2_2 en_one2_3 en_one2_half
+ en_zero3_0 en_zero3_1 en_zero3_2 en_zero3_3 en_zero3_half en_one3_0 en_one3_1 en_one3_2 en_one3_3 en_one3_half
+ vdd 0 sram_trim_logic

* loads: row decoder inputs, bitlines, outputs
xwlen wlen 0 cparasitic c=4f
xal2 al2 0 cparasitic c=4f
xal3 al3 0 cparasitic c=4f
xal4 al4 0 cparasitic c=4f
xal5 al5 0 cparasitic c=4f
xq0 q0 0 cparasitic c=10f
xq1 q1 0 cparasitic c=10f
xq2 q2 0 cparasitic c=10f
xq3 q3 0 cparasitic c=10f
xdone done 0 cparasitic c=10f
xcbl0 bl0 0 cparasitic c={cbitline}
xcbl1 bl1 0 cparasitic c={cbitline}
xcbl2 bl2 0 cparasitic c={cbitline}
xcbl3 bl3 0 cparasitic c={cbitline}
xcbl4 bl4 0 cparasitic c={cbitline}
xcbl5 bl5 0 cparasitic c={cbitline}
xcbl6 bl6 0 cparasitic c={cbitline}
xcbl7 bl7 0 cparasitic c={cbitline}
xcbl8 bl8 0 cparasitic c={cbitline}
xcbl9 bl9 0 cparasitic c={cbitline}
xcbl10 bl10 0 cparasitic c={cbitline}
xcbl11 bl11 0 cparasitic c={cbitline}
xcbl12 bl12 0 cparasitic c={cbitline}
xcbl13 bl13 0 cparasitic c={cbitline}
xcbl14 bl14 0 cparasitic c={cbitline}
xcbl15 bl15 0 cparasitic c={cbitline}
xcblb0 blb0 0 cparasitic c={cbitline}
xcblb1 blb1 0 cparasitic c={cbitline}
xcblb2 blb2 0 cparasitic c={cbitline}
xcblb3 blb3 0 cparasitic c={cbitline}
xcblb4 blb4 0 cparasitic c={cbitline}
xcblb5 blb5 0 cparasitic c={cbitline}
xcblb6 blb6 0 cparasitic c={cbitline}
xcblb7 blb7 0 cparasitic c={cbitline}
xcblb8 blb8 0 cparasitic c={cbitline}
xcblb9 blb9 0 cparasitic c={cbitline}
xcblb10 blb10 0 cparasitic c={cbitline}
xcblb11 blb11 0 cparasitic c={cbitline}
xcblb12 blb12 0 cparasitic c={cbitline}
xcblb13 blb13 0 cparasitic c={cbitline}
xcblb14 blb14 0 cparasitic c={cbitline}
xcblb15 blb15 0 cparasitic c={cbitline}

* A tolerance of 2e-4 keeps the searched offsets within 0.5 mV of a run at 1e-4, and KLU is faster on
* this deck. The default tolerance moved them by up to 5 mV. vntol and abstol stay at their defaults:
* looser ones once stepped over a clock edge and fired SAE 0.46 ns early. A run at tt stopped on a time
* step too small at the second clock edge; 1 TOhm from every node to ground ran it with the offsets of
* a run at 1e-4.
.options reltol=2e-4 klu rshunt=1e12

* Supply of the trimmed search. A crossing run sets it apart from vdd, and the deck then moves the
* supply after calibration and waits eight cycles for the trim bias before it searches again.
.param read_vdd={vdd}
.csparam read_supply={read_vdd}
.csparam calibration_supply={vdd}

* Threshold shifts (V) added to xnin of each amplifier before the transient, to place an offset where
* a case needs it. A positive shift moves the searched offset down by about as much (1.04 mV per mV
* at ss). A shift adds to the sample's own mismatch, and 0 leaves the device as it is.
.param input_shift0=0 input_shift1=0 input_shift2=0 input_shift3=0
.csparam shift0={input_shift0}
.csparam shift1={input_shift1}
.csparam shift2={input_shift2}
.csparam shift3={input_shift3}

* 1 takes the macro through a power-down and wake between calibration and the trimmed search; 0 starts
* the trimmed search at the first rising edge after DONE.
.param power_down=0
.csparam wake={power_down}

* Each search step sets the differential 2 ns before a rising edge, and reads Q 3 ns after it. The
* clock starts at 35 ns, and cycles 1 to 6 search the untrimmed offset. RST_N is released at 48 ns,
* so the synchroniser runs during cycles 4 to 6 and CAL rises at 62.5 ns, after the last untrimmed
* decision. Calibration takes cycles 7 to 11 and raises DONE at 87.5 ns. Without a power-down the
* trimmed search runs in the six cycles from 90 ns, so the residual it finds is the one that the first
* reads after DONE see. With one, PD is taken at the edges at 90 and 95 ns, so the trim bias is off
* from 92.5 to 102.5 ns, and DONE rises again a wake count later; the trimmed search runs in the six
* cycles after that, so its residual is the one a read sees after a power-down and wake.
* A clock cycle costs about 140 time points. A cycle of the wake, with the control block's clock
* halted, still costs about 40, most of them in the steps that restart after each edge of the clock
* source, so the power-down and wake add about 40% to a run's time points and a quarter to its time
* (136 against 109 CPU-seconds at tt, seed 1, with the tolerance eased in the wake).
.control
save v(vdd) v(clk) v(rst_n) v(done) v(sae) v(q0) v(q1) v(q2) v(q3) v(sleep) v(trim_bias)
+ v(en_zero0_0) v(en_zero0_1) v(en_zero0_2) v(en_zero0_3) v(en_zero0_half) v(en_one0_0) v(en_one0_1) v(en_one0_2) v(en_one0_3) v(en_one0_half)
+ v(en_zero1_0) v(en_zero1_1) v(en_zero1_2) v(en_zero1_3) v(en_zero1_half) v(en_one1_0) v(en_one1_1) v(en_one1_2) v(en_one1_3) v(en_one1_half)
+ v(en_zero2_0) v(en_zero2_1) v(en_zero2_2) v(en_zero2_3) v(en_zero2_half) v(en_one2_0) v(en_one2_1) v(en_one2_2) v(en_one2_3) v(en_one2_half)
+ v(en_zero3_0) v(en_zero3_1) v(en_zero3_2) v(en_zero3_3) v(en_zero3_half) v(en_one3_0) v(en_one3_1) v(en_one3_2) v(en_one3_3) v(en_one3_half)
let crossing = abs(read_supply - calibration_supply) gt 1e-3
let settle = 40e-9 * crossing
* the logic's wake count, in cycles from the falling edge at which SLEEP falls
let wake_cycles = 18
let search_edge = 90e-9 + settle
if wake
  let search_edge = 102.5e-9 + 5e-9 * wake_cycles + 2.5e-9 + settle
end
let stop_time = search_edge + 30e-9

* added input offsets
if shift0 ne 0
  let base = @n.xsa0.xnin.nsg13_lv_nmos[delvto]
  alter @n.xsa0.xnin.nsg13_lv_nmos[delvto] = base + shift0
end
if shift1 ne 0
  let base = @n.xsa1.xnin.nsg13_lv_nmos[delvto]
  alter @n.xsa1.xnin.nsg13_lv_nmos[delvto] = base + shift1
end
if shift2 ne 0
  let base = @n.xsa2.xnin.nsg13_lv_nmos[delvto]
  alter @n.xsa2.xnin.nsg13_lv_nmos[delvto] = base + shift2
end
if shift3 ne 0
  let base = @n.xsa3.xnin.nsg13_lv_nmos[delvto]
  alter @n.xsa3.xnin.nsg13_lv_nmos[delvto] = base + shift3
end
let shifted = vector(4)
let shifted[0] = 1000 * @n.xsa0.xnin.nsg13_lv_nmos[delvto]
let shifted[1] = 1000 * @n.xsa1.xnin.nsg13_lv_nmos[delvto]
let shifted[2] = 1000 * @n.xsa2.xnin.nsg13_lv_nmos[delvto]
let shifted[3] = 1000 * @n.xsa3.xnin.nsg13_lv_nmos[delvto]
echo "xnin delvto each (mV): $&shifted"

stop when time > 33n
tran 1n $&stop_time uic
let supply = v(vdd)[length(v(vdd)) - 1]
* the read common mode, VDD less half the design differential
let common = supply - 0.05

* untrimmed, 6 steps over +-64 mV
let range = 0.064
let lo = vector(4) * 0 - range
let hi = vector(4) * 0 + range
let q = vector(4) * 0
let step = 0
while step lt 6
  let mid = (lo + hi) / 2
  let bl = common + mid / 2
  let blb = common - mid / 2
  alter vbl3 dc = bl[0]
  alter vblb3 dc = blb[0]
  alter vbl7 dc = bl[1]
  alter vblb7 dc = blb[1]
  alter vbl11 dc = bl[2]
  alter vblb11 dc = blb[2]
  alter vbl15 dc = bl[3]
  alter vblb15 dc = blb[3]
  let pause = 38e-9 + 5e-9 * step
  delete all
  stop when time > $&pause
  resume
  let q[0] = v(q0)[length(v(q0)) - 1]
  let q[1] = v(q1)[length(v(q1)) - 1]
  let q[2] = v(q2)[length(v(q2)) - 1]
  let q[3] = v(q3)[length(v(q3)) - 1]
  let decide = q gt supply / 2
  let hi = decide * mid + (1 - decide) * hi
  let lo = decide * lo + (1 - decide) * mid
  * release RST_N after the third read
  if step eq 2
    alter vreset dc = supply
  end
  let step = step + 1
end
let untrimmed = (lo + hi) / 2
let untrimmed_inside = (vecmax(hi) lt 0.999 * range) * (vecmin(lo) gt -0.999 * range)

* calibrate with the bitlines back at VDD
alter vbl3 dc = supply
alter vblb3 dc = supply
alter vbl7 dc = supply
alter vblb7 dc = supply
alter vbl11 dc = supply
alter vblb11 dc = supply
alter vbl15 dc = supply
alter vblb15 dc = supply
delete all
stop when time > 88n
resume

* power-down over the edges at 90 and 95 ns, then the wake
* Nothing is searched here, so the tolerance is eased until the wake ends, which saved a tenth of
* the deck's time and left every searched offset as it was (tt, two seeds).
if wake
  alter vpd dc = supply
  option reltol=1e-3
  delete all
  stop when time > 98n
  resume
  alter vpd dc = 0
  let wake_end = search_edge - settle - 2e-9
  delete all
  stop when time > $&wake_end
  resume
  option reltol=2e-4
end

* the supply crossing, when one is asked for
if crossing
  let supply = read_supply
  let common = supply - 0.05
  alter vdd dc = supply
  alter vhigh dc = supply
  alter vreset dc = supply
  alter @vclk[pulse] = [ 0 $&supply 35n 50p 50p 2.45n 5n ]
  alter vbl3 dc = supply
  alter vblb3 dc = supply
  alter vbl7 dc = supply
  alter vblb7 dc = supply
  alter vbl11 dc = supply
  alter vblb11 dc = supply
  alter vbl15 dc = supply
  alter vblb15 dc = supply
  let moved = search_edge - 2e-9
  delete all
  stop when time > $&moved
  resume
end

* trimmed, 6 steps over +-8 mV
let range = 0.008
let lo = vector(4) * 0 - range
let hi = vector(4) * 0 + range
let step = 0
while step lt 6
  let mid = (lo + hi) / 2
  let bl = common + mid / 2
  let blb = common - mid / 2
  alter vbl3 dc = bl[0]
  alter vblb3 dc = blb[0]
  alter vbl7 dc = bl[1]
  alter vblb7 dc = blb[1]
  alter vbl11 dc = bl[2]
  alter vblb11 dc = blb[2]
  alter vbl15 dc = bl[3]
  alter vblb15 dc = blb[3]
  let pause = search_edge + 3e-9 + 5e-9 * step
  delete all
  stop when time > $&pause
  resume
  let q[0] = v(q0)[length(v(q0)) - 1]
  let q[1] = v(q1)[length(v(q1)) - 1]
  let q[2] = v(q2)[length(v(q2)) - 1]
  let q[3] = v(q3)[length(v(q3)) - 1]
  let decide = q gt supply / 2
  let hi = decide * mid + (1 - decide) * hi
  let lo = decide * lo + (1 - decide) * mid
  let step = step + 1
end
let trimmed = (lo + hi) / 2
let trimmed_inside = (vecmax(hi) lt 0.999 * range) * (vecmin(lo) gt -0.999 * range)

let untrimmed_mv = 1000 * vecmax(abs(untrimmed))
let trimmed_mv = 1000 * vecmax(abs(trimmed))
let untrimmed_each = 1000 * untrimmed
let trimmed_each = 1000 * trimmed
* a search that ends at the edge of its range never saw the decision flip, so it prints no figure
if untrimmed_inside
  echo "untrimmed_mv = $&untrimmed_mv"
else
  echo "untrimmed search: an offset lies outside +-64 mV"
end
if trimmed_inside
  echo "trimmed_mv = $&trimmed_mv"
else
  echo "trimmed search: an offset lies outside +-8 mV"
end
echo "untrimmed each (mV): $&untrimmed_each"
echo "trimmed each (mV): $&trimmed_each"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(rst_n) v(done) v(sae) v(sleep) v(trim_bias)
+ v(en_zero0_0) v(en_zero0_1) v(en_zero0_2) v(en_zero0_3) v(en_zero0_half) v(en_one0_0) v(en_one0_1) v(en_one0_2) v(en_one0_3) v(en_one0_half)
+ v(en_zero1_0) v(en_zero1_1) v(en_zero1_2) v(en_zero1_3) v(en_zero1_half) v(en_one1_0) v(en_one1_1) v(en_one1_2) v(en_one1_3) v(en_one1_half)
+ v(en_zero2_0) v(en_zero2_1) v(en_zero2_2) v(en_zero2_3) v(en_zero2_half) v(en_one2_0) v(en_one2_1) v(en_one2_2) v(en_one2_3) v(en_one2_half)
+ v(en_zero3_0) v(en_zero3_1) v(en_zero3_2) v(en_zero3_3) v(en_zero3_half) v(en_one3_0) v(en_one3_1) v(en_one3_2) v(en_one3_3) v(en_one3_half)
.endc
.end
