* sram_trim_bias
.subckt sram_trim_bias SLEEP BIAS VDD VSS

* threshold-referenced core
* xnfollow holds ref at the gate-source voltage of xnref, so the core current is that voltage over xr.
xpmirror mirror mirror VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror diode, small so that the core starts within 20 ns
xpcore gate mirror VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xpmirror
xnref gate ref VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak inversion, its gate-source voltage falls with temperature
xnfollow mirror gate ref VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follower, closes the loop
xcgate VSS gate VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ damps the loop, which rang at 90 MHz at ff, 1.32 V and -20 C without it
xr ref VSS VSS rppd w=0.5u l=400u $ about 1.5 uA at tt; p+ poly for its small spread and temperature coefficient

* cascode gate
xpcas cascode mirror VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xpmirror
xncasd cascode cascode VSS VSS sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so that the copy node under xncopyc sits 0.15 to 0.3 V up

* start-up
* With no current in the core, kick rises through the weak xpkick and pulls the mirror on. The
* cascode gate then rises and clears kick.
xpkick kickdrain VSS VDD VDD sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, about 1 uA once cleared
xpkickon kick SLEEP kickdrain VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off state; a PMOS, because an NMOS here held kick a threshold under VDD and the core started 6 ns later at ss
xnclear kick cascode VSS VSS sg13_lv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ outruns xpkick once the core runs
xnkick mirror kick VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pulls the mirror on

* triode reference
* The amplifier's trim step for a given unit current rises with temperature and falls as the supply
* rises. The core's current falls with temperature and the triode reference's rises with the supply,
* so the unit current takes about 30% from the core and 70% from the triode reference at tt, which
* holds the step within 4.0 to 5.1 mV over the corners and crossings.
xptriode triodedrain VSS VDD VDD sg13_lv_pmos w=0.4u l=4.8u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ triode, gate at VSS
xntriodeon triodedrain awake triode VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ off state; on the drain side, where xptriode is saturated, and 2 um keeps the unit current within 0.1%
xntriode triode triode VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak inversion

* buffer
* The output PMOS gates would slow the core's mirror, so they hang on a diode of their own.
xncopy copy ref VSS VSS sg13_lv_nmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.8 of xnref, the core's share
xncopyt copy triode VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xntriode, adds its current
xncopyc source cascode copy VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, holds the copy node still as the supply moves
xpsource source source VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode of the output mirror

* output
xpout BIAS source VDD VDD sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2.5 times xpsource, settles the 0.45 pF of leg gates within 60 ns
xndrive BIAS BIAS VSS VSS sg13_lv_nmos w=2.1u l=2u ng=14 as=0.714p ad=0.406p ps=13.72u pd=7.42u $ 14 unit legs in fingers of the unit's width; a single wide finger gave the unit leg 0.7 to 1.5 times its share between corners

* off state
* While SLEEP is high every node sits at a rail, so the supply current falls to leakage within
* 20 ns, and each wake starts from the same state however long the power-down was. Left floating,
* the core's gate nodes and the nodes between stacked devices crept for microseconds, and the
* supply current was still falling 300 ns into the power-down.
xpawake awake SLEEP VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives only switch gates
xnawake awake SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xpawake
xpmirroroff mirror awake VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so that it leaks little into the running mirror
xpsourceoff source awake VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpmirroroff
xnbiasoff BIAS SLEEP VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties the leg gates, under 2 mV 10 ns into a power-down at ss, where 0.3u left 79 mV; long for its leakage
xnkickoff kick SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clamp, so that every wake starts with a kick
xngateoff gate SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clamp, minimum for its leakage
xncascodeoff cascode SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xngateoff
xntriodeoff triode SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xngateoff
xncopyoff copy SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xngateoff
.ends sram_trim_bias
