shared trim bias: unit current, supply sensitivity, start-up, off state and wake
.csparam vddc={vdd}

vsupply vdd 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1 2)

* power-down from 300 to 500 ns of the first run
vsleep sleep_drive 0 dc 0 pulse(0 {vdd} 300n 50p 50p 200n 1)
rsleep sleep_drive sleep 1k
xbias sleep bias vdd 0 sram_trim_bias

* legs of four amplifiers: 120 unit legs, 8 half legs and 8 balance sinks
vlegs legs 0 0.6
xlegs legs bias 0 0 sg13_lv_nmos w=0.15u l=2u m=120 as=0.051p ad=0.029p ps=0.98u pd=0.53u
xhalf legs bias 0 0 sg13_lv_nmos w=0.15u l=4u m=8 as=0.051p ad=0.029p ps=0.98u pd=0.53u
xbalance legs bias 0 0 sg13_lv_nmos w=0.15u l=8u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* charge dummies of the four amplifiers, off as after reset, where every code is 0 and the NORs hold
* their sources and drains at VDD; xdummy2 holds the 2-unit and the half-leg dummies, which are the same size
xdummy1 vdd bias vdd 0 sg13_lv_nmos w=0.15u l=0.5u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdummy2 vdd bias vdd 0 sg13_lv_nmos w=0.15u l=1.25u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdummy4 vdd bias vdd 0 sg13_lv_nmos w=0.22u l=2u m=4 as=0.075p ad=0.075p ps=1.12u pd=1.12u
xdummy8 vdd bias vdd 0 sg13_lv_nmos w=0.46u l=2u m=4 as=0.156p ad=0.156p ps=1.6u pd=1.6u

* replica unit leg
vreplica replica 0 0.6
xreplica replica bias 0 0 sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u

.options method=gear reltol=1e-4

.control
save v(bias) i(vreplica) i(vsupply)

* Vectors are made here, before the first run, so that they outlive each transient plot.
let sleep_start = 300e-9
let wake_start = 500e-9
let tstop = 800e-9
let settle_limit = 0.8*sleep_start
let wake_limit = 0.8*(tstop - wake_start)
let final = 0
let unit_ua = 0
let supply_ua = 0
let last = 0
let startup_ns = 0
let sleep_ua = 0
let unit_final = 0
let wake_unit_ns = 0
let wake_bias_ns = 0
let unit_low = 0
let unit_high = 0
let supply_pct = 0
let ramp_end = 1e-6
let ramp_stop = 1.3e-6
let ramp_startup_ns = 0

* step from 0 V to the corner supply, power-down with the supply up, and wake
tran 0.1n 800n uic

* on-state figures from the last point before the power-down
* The time step varies, so an index is the count of points before a time, taken from a mask.
let points = length(time)
let sleep_index = floor(points*mean(time lt sleep_start) + 0.5) - 1
let final = v(bias)[sleep_index]
let unit_final = -i(vreplica)[sleep_index]
let unit_ua = unit_final*1e6
let supply_ua = -i(vsupply)[sleep_index]*1e6
print unit_ua supply_ua
* The last time outside the 1% band is taken from the waveform, so no measure can fail here.
let last = vecmax((abs(v(bias)/final - 1) gt 0.01) * (time lt sleep_start) * time)
if last lt settle_limit
  let startup_ns = last*1e9
  print startup_ns
else
  echo "startup: not settled within 240 ns"
end

* off state, averaged over its last 100 ns and judged settled when the halves agree within 10% or 1 pA
let charge = -integ(i(vsupply))
let window_start = floor(points*mean(time lt wake_start - 100e-9) + 0.5) - 1
let window_middle = floor(points*mean(time lt wake_start - 50e-9) + 0.5) - 1
let window_end = floor(points*mean(time lt wake_start) + 0.5) - 1
let sleep_first = (charge[window_middle] - charge[window_start])/(time[window_middle] - time[window_start])
let sleep_second = (charge[window_end] - charge[window_middle])/(time[window_end] - time[window_middle])
if abs(sleep_first - sleep_second) le 0.1*abs(sleep_second) + 1e-12
  let sleep_ua = (sleep_first + sleep_second)/2*1e6
  print sleep_ua
else
  echo "sleep: supply current not settled"
end

* wake, against the on-state values before the power-down
let last = vecmax((abs(-i(vreplica)/unit_final - 1) gt 0.01) * (time gt wake_start) * time)
if last lt wake_start + wake_limit
  let wake_unit_ns = (last - wake_start)*1e9
  print wake_unit_ns
else
  echo "wake: unit current not settled within 240 ns"
end
let last = vecmax((abs(v(bias)/final - 1) gt 0.01) * (time gt wake_start) * time)
if last lt wake_start + wake_limit
  let wake_bias_ns = (last - wake_start)*1e9
  print wake_bias_ns
else
  echo "wake: bias not settled within 240 ns"
end

* supply range, without a power-down
alter @vsleep[pulse] = [ 0 0 300n 50p 50p 200n 1 ]
alter @vsupply[pulse] = [ 1.08 1.08 0 1n 1n 1 2 ]
tran 0.1n 300n uic
let unit_low = -i(vreplica)[length(time)-1]
alter @vsupply[pulse] = [ 1.32 1.32 0 1n 1n 1 2 ]
tran 0.1n 300n uic
let unit_high = -i(vreplica)[length(time)-1]
let supply_pct = 100*(unit_high - unit_low)/(unit_ua*1e-6)
print supply_pct

* slow ramp, judged against the settled value of the step
alter @vsupply[pulse] = [ 0 $&vddc 0 1u 1n 1 2 ]
tran 1n 1.3u uic
let last = vecmax((abs(v(bias)/final - 1) gt 0.01) * time)
if last lt ramp_stop - 0.1e-6
  if last gt ramp_end
    let ramp_startup_ns = (last - ramp_end)*1e9
  end
  print ramp_startup_ns
else
  echo "ramp: not settled within 200 ns of the ramp end"
end
.endc
.end
