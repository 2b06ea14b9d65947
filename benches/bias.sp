shared trim bias: unit current, supply sensitivity, start-up
.csparam vddc={vdd}

vsupply vdd 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1 2)

xbias bias vdd 0 sram_trim_bias

* legs of four amplifiers, about 128 unit gates and 8 balance gates
vlegs legs 0 0.6
xlegs legs bias 0 0 sg13_lv_nmos w=0.15u l=2u m=128 as=0.051p ad=0.029p ps=0.98u pd=0.53u
xbalance legs bias 0 0 sg13_lv_nmos w=0.15u l=8u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* replica unit leg
vreplica replica 0 0.6
xreplica replica bias 0 0 sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u

.options method=gear reltol=1e-4

.control
save v(bias) i(vreplica) i(vsupply)

* Vectors are made here, before the first run, so that they outlive each transient plot.
let tstop = 300e-9
let settle_limit = 0.8*tstop
let last_index = 0
let final = 0
let unit_ua = 0
let supply_ua = 0
let last = 0
let startup_ns = 0
let unit_low = 0
let unit_high = 0
let supply_pct = 0
let ramp_end = 1e-6
let ramp_stop = 1.3e-6
let ramp_startup_ns = 0

* step from 0 V to the corner supply
tran 0.1n 300n uic
let last_index = length(time) - 1
let final = v(bias)[last_index]
let unit_ua = -i(vreplica)[last_index]*1e6
let supply_ua = -i(vsupply)[last_index]*1e6
print unit_ua supply_ua
* The last time outside the 1% band is taken from the waveform, so no measure can fail here.
let last = vecmax((abs(v(bias)/final - 1) gt 0.01) * time)
if last lt settle_limit
  let startup_ns = last*1e9
  print startup_ns
else
  echo "startup: not settled within 240 ns"
end

* supply range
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
