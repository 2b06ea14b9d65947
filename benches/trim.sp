sram64x4 trim: reach and steps of the sense amplifier trim, fired by the control block at 200 MHz
.param cbitline=30f
* passes of four codes: 1 gives the reach and the first step, 4 also every step and the decision points
.param trim_passes=1
.csparam passes={trim_passes}

vdd vdd 0 {vdd}

* clock and inputs through 1 kOhm; address 3 selects column 3 of each bit, CAL low as in a read
vclk clk_source 0 pulse(0 {vdd} 60n 50p 50p 2.45n 5n)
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
rcal low cal 1k
rhalt low halt 1k
rsleep low sleep 1k

* one bit: column mux, amplifier, the selected bitlines on their sources and the leg enables
.subckt trim_bit bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ dw wen sae saeq_b bias q vdd
vbl bl_source 0 {vdd}
vblb blb_source 0 {vdd}
rbl bl_source bl3 1k
rblb blb_source blb3 1k
xcbl0 bl0 0 cparasitic c={cbitline}
xcbl1 bl1 0 cparasitic c={cbitline}
xcbl2 bl2 0 cparasitic c={cbitline}
xcbl3 bl3 0 cparasitic c={cbitline}
xcblb0 blb0 0 cparasitic c={cbitline}
xcblb1 blb1 0 cparasitic c={cbitline}
xcblb2 blb2 0 cparasitic c={cbitline}
xcblb3 blb3 0 cparasitic c={cbitline}
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dw wen dl dlb vdd 0 sram_colmux

vzero0 zero0_source 0 0
vzero1 zero1_source 0 0
vzero2 zero2_source 0 0
vzero3 zero3_source 0 0
vzeroh zeroh_source 0 0
vone0 one0_source 0 0
vone1 one1_source 0 0
vone2 one2_source 0 0
vone3 one3_source 0 0
voneh oneh_source 0 0
rzero0 zero0_source zero0 1k
rzero1 zero1_source zero1 1k
rzero2 zero2_source zero2 1k
rzero3 zero3_source zero3 1k
rzeroh zeroh_source zeroh 1k
rone0 one0_source one0 1k
rone1 one1_source one1 1k
rone2 one2_source one2 1k
rone3 one3_source one3 1k
roneh oneh_source oneh 1k
xsa dl dlb sae saeq_b bias zero0 zero1 zero2 zero3 zeroh one0 one1 one2 one3 oneh q vdd 0 sram_sa
xcq q 0 cparasitic c=10f
.ends trim_bit

xctrl clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we cal halt
+ al0 al1 al2 al3 al4 al5 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dw0 dw1 dw2 dw3
+ wen wlen pch_b saeq_b sae vdd 0 sram_ctrl
xprecharge bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 pch_b vdd sram_precharge
xbias sleep trim_bias vdd 0 sram_trim_bias
xbit0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dw0 wen sae saeq_b trim_bias q0 vdd trim_bit
xbit1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dw1 wen sae saeq_b trim_bias q1 vdd trim_bit
xbit2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dw2 wen sae saeq_b trim_bias q2 vdd trim_bit
xbit3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dw3 wen sae saeq_b trim_bias q3 vdd trim_bit

* loads: row decoder inputs
xwlen wlen 0 cparasitic c=4f
xal2 al2 0 cparasitic c=4f
xal3 al3 0 cparasitic c=4f
xal4 al4 0 cparasitic c=4f
xal5 al5 0 cparasitic c=4f

* At reltol 1e-4 the reach reads 0.6 to 1.9 mV (1 to 3%) above a run at 5e-6, at a third of its time,
* so that the five corners and the planted fault that reruns them fit the sign-off's time; the design
* note "Sense amplifier trim" gives both sets of figures.
.options method=gear reltol=1e-4

* Each search step sets the differentials 2 ns before a rising edge and reads Q 3 ns after it. The
* clock starts at 60 ns, once the trim bias is up, and each pass of 12 steps follows one cycle that
* settles its codes.
.control
save v(vdd) v(q0) v(q1) v(q2) v(q3)

* the codes of each pass, one for each amplifier, since without mismatch the four are alike
* Positive enables the legs that favour Q = 0, and half = 1 (-1) adds the half leg on that side (the
* other side), as the search has it at its decisions.
compose codes values (-15) 0 15 1 0 1 (-1) (-1) 2 (-2) 4 (-4) 7 (-7) 8 (-8)
compose halves values 0 0 0 0 1 (-1) (-1) 0 0 0 0 0 0 0 0 0
* the whole codes in ascending order, as indices of the two vectors above
compose ascending values 0 15 13 11 9 7 1 3 8 10 12 14 2
let total = 4 * passes
let offsets = vector(total) * 0
let search_ok = 1
let range = 0.2
let edge = 70e-9
let stop_time = edge + 65e-9 * passes
stop when time > 1n
tran 1n $&stop_time uic
let supply = v(vdd)[length(v(vdd)) - 1]
let common = supply - 0.05

let pass = 0
while pass lt passes
  * leg enables of the pass
  let amplifier = 0
  while amplifier lt 4
    let code = codes[4 * pass + amplifier]
    let half = halves[4 * pass + amplifier]
    let magnitude = abs(code)
    let zero = (code gt 0) * supply
    let one = (code lt 0) * supply
    set bit = xbit{$&amplifier}
    foreach weight 0 1 2 3
      let on = floor(magnitude / 2^$weight) - 2 * floor(magnitude / 2^($weight + 1))
      alter v.{$bit}.vzero$weight dc = on * zero
      alter v.{$bit}.vone$weight dc = on * one
    end
    let zero_half = ((half gt 0) * (code ge 0) + (half lt 0) * (code lt 0)) * supply
    let one_half = ((half gt 0) * (code lt 0) + (half lt 0) * (code ge 0)) * supply
    alter v.{$bit}.vzeroh dc = zero_half
    alter v.{$bit}.voneh dc = one_half
    let amplifier = amplifier + 1
  end

  * bisection on each amplifier's differential DL - DLB
  let low = vector(4) * 0 - range
  let high = vector(4) * 0 + range
  let step = 0
  while step lt 12
    let middle = (low + high) / 2
    let amplifier = 0
    while amplifier lt 4
      set bit = xbit{$&amplifier}
      alter v.{$bit}.vbl dc = common + middle[amplifier] / 2
      alter v.{$bit}.vblb dc = common - middle[amplifier] / 2
      let amplifier = amplifier + 1
    end
    let pause = edge + 3e-9
    delete all
    stop when time > $&pause
    resume
    let q = vector(4)
    let q[0] = v(q0)[length(v(q0)) - 1]
    let q[1] = v(q1)[length(v(q1)) - 1]
    let q[2] = v(q2)[length(v(q2)) - 1]
    let q[3] = v(q3)[length(v(q3)) - 1]
    let decision = q gt supply / 2
    let high = decision * middle + (1 - decision) * high
    let low = decision * low + (1 - decision) * middle
    let edge = edge + 5e-9
    let step = step + 1
  end
  let edge = edge + 5e-9

  * a search that ends at an edge never saw the decision flip
  if (vecmin(low) lt 0.99 * -range) or (vecmax(high) gt 0.99 * range)
    let search_ok = 0
  end
  let amplifier = 0
  while amplifier lt 4
    let slot = 4 * pass + amplifier
    let offsets[slot] = 1000 * (low[amplifier] + high[amplifier]) / 2
    let code = codes[slot]
    let half = halves[slot]
    let offset_now = offsets[slot]
    echo "code $&code half $&half offset $&offset_now mV"
    let amplifier = amplifier + 1
  end
  let pass = pass + 1
end

* reach from code 0 to magnitude 15, and the first step
let offset_mv = offsets[1]
let reach_plus_mv = offsets[2] - offset_mv
let reach_minus_mv = offset_mv - offsets[0]
let span_mv = reach_plus_mv
if reach_minus_mv lt span_mv
  let span_mv = reach_minus_mv
end
let lsb_mv = (offsets[2] - offsets[0]) / 30
let first_step_mv = offsets[3] - offset_mv
let trim4_favours_zero = (reach_plus_mv gt 0) * (reach_minus_mv gt 0)

if search_ok eq 1
  print offset_mv reach_plus_mv reach_minus_mv
  print span_mv lsb_mv first_step_mv trim4_favours_zero
else
  echo "trim search failed: a code's offset lies outside +-200 mV"
end

* Once every pass has run: the search's decision points against code 0, as fractions of the first
* step on their side (a half for a search that rounds to the nearer code), and the worst step error.
if (search_ok eq 1) and (passes ge 4)
  let sign_point_lsb = (offsets[4] - offset_mv) / first_step_mv
  let round_plus_lsb = (offsets[5] - offset_mv) / first_step_mv
  let round_minus_lsb = (offset_mv - offsets[6]) / (offset_mv - offsets[7])
  let worst_step_lsb = 0
  let i = 1
  while i lt length(ascending)
    let upper = ascending[i]
    let lower = ascending[i - 1]
    let error = abs((offsets[upper] - offsets[lower]) / lsb_mv - (codes[upper] - codes[lower]))
    if error gt worst_step_lsb
      let worst_step_lsb = error
    end
    let i = i + 1
  end
  print sign_point_lsb round_plus_lsb round_minus_lsb worst_step_lsb
end
.endc

.end
