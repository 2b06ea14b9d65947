* sram_sa
.subckt sram_sa DL DLB SAE SAEQ_B BIAS EN_ZERO0 EN_ZERO1 EN_ZERO2 EN_ZERO3 EN_ZERO_HALF EN_ONE0 EN_ONE1 EN_ONE2 EN_ONE3 EN_ONE_HALF
+ Q VDD VSS

* isolation and equaliser
xpiso DL SAE sense VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ follows the data line well within the 1.2 ns split, small drain on the latch node
xpisob DLB SAE sense_b VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of xpiso
xpeq sense SAEQ_B sense_b VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ evens the latch nodes within the precharge half cycle

* latch
xnin sense sense_b tail VSS sg13_lv_nmos w=2u l=0.4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ input pair, area for the offset sigma, two fingers share the drain on the node
xninb sense_b sense tail VSS sg13_lv_nmos w=2u l=0.4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ mirror of xnin
xpup sense sense_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores the winning node, off until the nodes split
xpupb sense_b sense VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of xpup
xntail tail out_d VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ pulls the tail near ground so the pair fires with its full overdrive
xwsense sense VSS cparasitic c=1.5f
xwsenseb sense_b VSS cparasitic c=1.5f

* trim legs
* Each unit is a current sink of about 0.6 uA from the shared BIAS, and the sign and magnitude arrive
* already decoded into leg enables. An enabled leg runs all the time, from VDD through xprz until the
* tail fires and from its latch node after, so only a current steps in when the latch fires. A switched
* gate would inject many times the charge of one step. The latch node sees a single drain. The enable
* switches sit at the leg drains: a switch at the source left the disabled legs' sources floating, charged
* by the last decisions, and they drew a leftover current at the next SAE.
* The tail and xprz switch on out_d, one stage after xpjz opens on sae_b, so that the trim current is on
* the latch node before the pair starts its decision, whatever the edge rate of SAE. With the tail on SAE
* itself, the 200 ps edge from sram_ctrl started the decision before the trim arrived, and the reach fell
* to 32 mV at ss, 1.08 V and -20 C.

* legs on sense, favour Q = 0
xpjz sense sae_b sink_zero VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ passes the high start of the node, where the decision is made
xprz sink_zero out_d VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds the shared node near VDD, its drop is linear in the code
xcsz VSS sink_zero VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 5 fF on the shared node, which xpjz joins to the latch node a stage before the tail fires
xnkz sink_zero VDD legs_zero VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, keeps the leg drains still while the latch node swings
xlz0 drain_zero0 BIAS VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u $ unit leg, moderate inversion, long for matching
xlz1 drain_zero1 BIAS VSS VSS sg13_lv_nmos w=0.3u l=2u ng=2 as=0.102p ad=0.058p ps=1.96u pd=1.06u $ 2 units, one device of their total area, so its mismatch is that of 2 separate units
xlz2 drain_zero2 BIAS VSS VSS sg13_lv_nmos w=0.6u l=2u ng=4 as=0.204p ad=0.116p ps=3.92u pd=2.12u $ 4 units, one device of their total area, so its mismatch is that of 4 separate units
xlz3 drain_zero3 BIAS VSS VSS sg13_lv_nmos w=1.2u l=2u ng=8 as=0.408p ad=0.232p ps=7.84u pd=4.24u $ 8 units, one device of their total area, so its mismatch is that of 8 separate units
xlzh drain_zero_half BIAS VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.029p ps=0.98u pd=0.53u $ half leg, one unit at twice the length
xsz0 legs_zero EN_ZERO0 drain_zero0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ on the drain side, so a disabled leg's drain sits at 0 V and keeps no charge from earlier cycles
xsz1 legs_zero EN_ZERO1 drain_zero1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ on the drain side, so a disabled leg's drain sits at 0 V and keeps no charge from earlier cycles
xsz2 legs_zero EN_ZERO2 drain_zero2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ on the drain side, so a disabled leg's drain sits at 0 V and keeps no charge from earlier cycles
xsz3 legs_zero EN_ZERO3 drain_zero3 VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ on the drain side, so a disabled leg's drain sits at 0 V and keeps no charge from earlier cycles
xszh legs_zero EN_ZERO_HALF drain_zero_half VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ on the drain side, as the unit switches

* legs on sense_b, favour Q = 1
xpjo sense_b sae_b sink_one VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ mirror of xpjz
xpro sink_one out_d VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of xprz
xcso VSS sink_one VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of xcsz
xnko sink_one VDD legs_one VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of xnkz
xlo0 drain_one0 BIAS VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u $ unit leg, moderate inversion, long for matching
xlo1 drain_one1 BIAS VSS VSS sg13_lv_nmos w=0.3u l=2u ng=2 as=0.102p ad=0.058p ps=1.96u pd=1.06u $ 2 units, one device of their total area, so its mismatch is that of 2 separate units
xlo2 drain_one2 BIAS VSS VSS sg13_lv_nmos w=0.6u l=2u ng=4 as=0.204p ad=0.116p ps=3.92u pd=2.12u $ 4 units, one device of their total area, so its mismatch is that of 4 separate units
xlo3 drain_one3 BIAS VSS VSS sg13_lv_nmos w=1.2u l=2u ng=8 as=0.408p ad=0.232p ps=7.84u pd=4.24u $ 8 units, one device of their total area, so its mismatch is that of 8 separate units
xloh drain_one_half BIAS VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.029p ps=0.98u pd=0.53u $ half leg, one unit at twice the length
xso0 legs_one EN_ONE0 drain_one0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ on the drain side, so a disabled leg's drain sits at 0 V and keeps no charge from earlier cycles
xso1 legs_one EN_ONE1 drain_one1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ on the drain side, so a disabled leg's drain sits at 0 V and keeps no charge from earlier cycles
xso2 legs_one EN_ONE2 drain_one2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ on the drain side, so a disabled leg's drain sits at 0 V and keeps no charge from earlier cycles
xso3 legs_one EN_ONE3 drain_one3 VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ on the drain side, so a disabled leg's drain sits at 0 V and keeps no charge from earlier cycles
xsoh legs_one EN_ONE_HALF drain_one_half VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ on the drain side, as the unit switches

* balance legs
* One weak sink on each side, always on, so that the shared leg node of either side settles to the same
* voltage in each precharge half cycle, whatever the code and the earlier decisions.
xlzb legs_zero BIAS VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about a quarter of a unit, one device so that no internal node slows the time step
xlob legs_one BIAS VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ mirror of xlzb

* leg charge compensation
* A leg's gate holds more charge with its drain at 0 V, where a disabled leg sits, than in saturation,
* so enabling a leg gives charge back to the shared BIAS. Uncompensated, 8 units enabled on all four
* amplifiers at once raise BIAS by about 24 mV at fs, and the bias block restores it with a time
* constant of about 6 ns, longer than the half cycle before the trial's SAE. Each weight has a
* dummy device on BIAS whose source and drain a NOR of the weight's two enables pulls low as the leg is
* enabled on either side, so that the dummy forms its channel as the leg leaves triode, and the charge
* on BIAS is the same at every code. The dummies are sized from runs of a leg against its dummy at the
* five corners, -20 and 105 C and both supply ends, where they matched the leg's charge within 15%.
* The NORs switch only when a code changes. Their NMOS are of minimum length and their PMOS 0.5 um
* long, which leak least on this kit: at ff, 1.32 V and 105 C an off NMOS 0.15 um wide leaks 1.1 nA
* at 0.13 um and 10.5 nA at 0.5 um, an off PMOS 0.3 um wide 3.0 nA at 0.13 um and 0.3 nA at 0.5 um.
xcp0a comp_p0 EN_ZERO0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.051p ps=1.28u pd=0.64u $ NOR of the unit weight's enables
xcp0b comp0 EN_ONE0 comp_p0 VDD sg13_lv_pmos w=0.3u l=0.5u as=0.051p ad=0.102p ps=0.64u pd=1.28u $ as xcp0a
xcn0a comp0 EN_ZERO0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xcp0a
xcn0b comp0 EN_ONE0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xcp0a
xcd0 comp0 BIAS comp0 VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dummy of the unit leg, 0.96 to 1.14 of its charge
xcp1a comp_p1 EN_ZERO1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.051p ps=1.28u pd=0.64u $ NOR of the 2-unit weight's enables
xcp1b comp1 EN_ONE1 comp_p1 VDD sg13_lv_pmos w=0.3u l=0.5u as=0.051p ad=0.102p ps=0.64u pd=1.28u $ as xcp1a
xcn1a comp1 EN_ZERO1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xcp1a
xcn1b comp1 EN_ONE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xcp1a
xcd1 comp1 BIAS comp1 VSS sg13_lv_nmos w=0.15u l=1.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dummy of the 2-unit leg, 0.96 to 1.04 of its charge
xcp2a comp_p2 EN_ZERO2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.051p ps=1.28u pd=0.64u $ NOR of the 4-unit weight's enables
xcp2b comp2 EN_ONE2 comp_p2 VDD sg13_lv_pmos w=0.3u l=0.5u as=0.051p ad=0.102p ps=0.64u pd=1.28u $ as xcp2a
xcn2a comp2 EN_ZERO2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xcp2a
xcn2b comp2 EN_ONE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xcp2a
xcd2 comp2 BIAS comp2 VSS sg13_lv_nmos w=0.22u l=2u as=0.075p ad=0.075p ps=1.12u pd=1.12u $ dummy of the 4-unit leg, 0.97 to 1.11 of its charge
xcp3a comp_p3 EN_ZERO3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.051p ps=1.28u pd=0.64u $ NOR of the 8-unit weight's enables
xcp3b comp3 EN_ONE3 comp_p3 VDD sg13_lv_pmos w=0.3u l=0.5u as=0.051p ad=0.102p ps=0.64u pd=1.28u $ as xcp3a
xcn3a comp3 EN_ZERO3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xcp3a
xcn3b comp3 EN_ONE3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xcp3a
xcd3 comp3 BIAS comp3 VSS sg13_lv_nmos w=0.46u l=2u as=0.156p ad=0.156p ps=1.6u pd=1.6u $ dummy of the 8-unit leg, 0.90 to 1.13 of its charge
xcph_a comp_ph EN_ZERO_HALF VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.051p ps=1.28u pd=0.64u $ NOR of the half legs' enables, so low while CAL is high
xcph_b comp_half EN_ONE_HALF comp_ph VDD sg13_lv_pmos w=0.3u l=0.5u as=0.051p ad=0.102p ps=0.64u pd=1.28u $ as xcph_a
xcnh_a comp_half EN_ZERO_HALF VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xcph_a
xcnh_b comp_half EN_ONE_HALF VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xcph_a
xcdh comp_half BIAS comp_half VSS sg13_lv_nmos w=0.15u l=1.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dummy of the half leg, 0.95 to 1.04 of its charge

* output set and reset, open only while SAE is high
* They open on out_b, one stage after out_d fires the tail. A gate that switched during the
* common-mode dip would kick the latch nodes before they split. The keepers hold the node between each
* pair of pull-ups at VDD: left floating, it was charged by the last result, and that memory decided
* near-balanced inputs.
xnsi sae_b SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast, it opens the trim switches with SAE
xpsi sae_b SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast, it opens the trim switches with SAE
xndl out_d sae_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fires the tail, about 9 fF
xpdl out_d sae_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fires the tail; wider made the read 0.035 pJ dearer for the same reach
xndo out_b out_d VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ delay stage
xpdo out_b out_d VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ delay stage
xnra reset sense VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small gate on the latch node
xnrb reset out_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gate enable
xpra rs out_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.102p ps=1.88u pd=0.94u $ gate enable, so that the pull-up draws no current through xnrb during the dip
xprb reset sense rs VDD sg13_lv_pmos w=0.6u l=0.13u as=0.102p ad=0.204p ps=0.94u pd=1.88u $ the series pull-up keeps the threshold low, under the common-mode dip
xprk rs VSS VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, returns rs to VDD in every precharge half cycle
xnsa set sense_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ mirror of xnra
xnsb set out_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gate enable
xpsa ss out_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.102p ps=1.88u pd=0.94u $ mirror of xpra
xpsb set sense_b ss VDD sg13_lv_pmos w=0.6u l=0.13u as=0.102p ad=0.204p ps=0.94u pd=1.88u $ mirror of xprb
xpsk ss VSS VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ mirror of xprk

* set and reset buffers
* The latch's inputs load set and reset differently in its two states, and the difference reached the
* latch nodes through xnra and xprb before they had split, as a memory of the last result.
xnrb1 reset_b reset VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one small load on reset, the same in both states
xprb1 reset_b reset VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as n
xnrb2 reset_buf reset_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the latch input
xprb2 reset_buf reset_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as n
xnsb1 set_b set VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ mirror of xnrb1
xpsb1 set_b set VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of xprb1
xnsb2 set_buf set_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of xnrb2
xpsb2 set_buf set_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of xprb2

* output latch, NOR pair
xnqa hold_q reset_buf VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ sized with the output driver load
xnqb hold_q hold_qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, minimum
xpqa hq hold_qb VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.153p ps=2.48u pd=1.24u $ series pull-up, twice the NMOS
xpqb hold_q reset_buf hq VDD sg13_lv_pmos w=0.9u l=0.13u as=0.153p ad=0.306p ps=1.24u pd=2.48u $ series pull-up, twice the NMOS
xnqba hold_qb set_buf VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ sized with the output driver load
xnqbb hold_qb hold_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, minimum
xpqba hqb hold_q VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.153p ps=2.48u pd=1.24u $ series pull-up, twice the NMOS
xpqbb hold_qb set_buf hqb VDD sg13_lv_pmos w=0.9u l=0.13u as=0.153p ad=0.306p ps=1.24u pd=2.48u $ series pull-up, twice the NMOS

* output driver
xnq Q hold_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 12 fF of load in about 50 ps
xpq Q hold_qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice the NMOS for equal edges
.ends sram_sa
