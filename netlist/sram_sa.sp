* sram_sa
.subckt sram_sa DL DLB SAE SAEQ_B CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q VDD VSS

* isolation and equaliser
xpiso DL SAE sense VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 20 ps into the latch node, small drain on it
xpisob DLB SAE sense_b VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of xpiso
xpeq sense SAEQ_B sense_b VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shorts the latch within the precharge half cycle

* latch
xnin sense sense_b tail VSS sg13_lv_nmos w=2u l=0.4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ input pair, area for offset sigma, shared drain keeps the node small
xninb sense_b sense tail VSS sg13_lv_nmos w=2u l=0.4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ mirror of xnin
xpup sense sense_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores the winning node, off until the split
xpupb sense_b sense VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of xpup
xntail tail SAE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ pulls the tail near ground so the pair starts with full overdrive
xwsense sense VSS cparasitic c=1.5f
xwsenseb sense_b VSS cparasitic c=1.5f

* trim bias
* CAL adds eight times the reference and the diode, so the bias recovers within a cycle from the charge
* that a code change injects through the leg gates.
xpref bias VSS VDD VDD sg13_lv_pmos w=0.3u l=4.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reference, about 1.9 uA, long for matching
xnbias bias bias VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same current density as a unit leg
xpboost bias cal_b VDD VDD sg13_lv_pmos w=2.4u l=4.8u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ eight references
xnboost boost bias VSS VSS sg13_lv_nmos w=2.4u l=4u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ eight diodes
xnbsw bias CAL boost VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ on the drain side, its drop leaves the bias alone
xncal cal_b CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcal cal_b CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim legs
* Each leg is a small current sink on one side. The enabled legs run all the time, from VDD while SAE is low
* and from the latch node while it is high, so nothing but a current steps when the latch fires. The legs
* share one node behind a cascode and the switch, so the latch node sees one small drain and the leg drains
* stay still while the latch node swings.

* legs on sense, favour Q = 0
xpjz sense sae_b sink_zero VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ passes the node's high start, where the decision is made
xprz sink_zero SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds the shared node near VDD, its drop is linear in the code
xcsz VSS sink_zero VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slows the shared node in the gap between the two switches
xnkz sink_zero VDD legs_zero VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode
xlz0_0 legs_zero bias source_zero0 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u $ unit leg, moderate inversion, area for a step within 0.1 LSB
xlz1_0 legs_zero bias source_zero1 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz1_1 legs_zero bias source_zero1 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz2_0 legs_zero bias source_zero2 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz2_1 legs_zero bias source_zero2 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz2_2 legs_zero bias source_zero2 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz2_3 legs_zero bias source_zero2 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz3_0 legs_zero bias source_zero3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz3_1 legs_zero bias source_zero3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz3_2 legs_zero bias source_zero3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz3_3 legs_zero bias source_zero3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz3_4 legs_zero bias source_zero3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz3_5 legs_zero bias source_zero3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz3_6 legs_zero bias source_zero3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlz3_7 legs_zero bias source_zero3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlzh_0 legs_zero bias half_zero VSS sg13_lv_nmos w=0.15u l=2u as=0.029p ad=0.029p ps=0.53u pd=0.53u $ half leg, two units in series
xlzh_1 half_zero bias source_zero_half VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xsz0 source_zero0 en_zero0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ width follows the leg count so every unit sees the same drop
xsz1 source_zero1 en_zero1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsz2 source_zero2 en_zero2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsz3 source_zero3 en_zero3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xszh source_zero_half en_zero_half VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* legs on sense_b, favour Q = 1
xpjo sense_b sae_b sink_one VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpro sink_one SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcso VSS sink_one VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnko sink_one VDD legs_one VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo0_0 legs_one bias source_one0 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u $ unit leg, moderate inversion, area for a step within 0.1 LSB
xlo1_0 legs_one bias source_one1 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo1_1 legs_one bias source_one1 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo2_0 legs_one bias source_one2 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo2_1 legs_one bias source_one2 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo2_2 legs_one bias source_one2 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo2_3 legs_one bias source_one2 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo3_0 legs_one bias source_one3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo3_1 legs_one bias source_one3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo3_2 legs_one bias source_one3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo3_3 legs_one bias source_one3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo3_4 legs_one bias source_one3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo3_5 legs_one bias source_one3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo3_6 legs_one bias source_one3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xlo3_7 legs_one bias source_one3 VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xloh_0 legs_one bias half_one VSS sg13_lv_nmos w=0.15u l=2u as=0.029p ad=0.029p ps=0.53u pd=0.53u
xloh_1 half_one bias source_one_half VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.029p ps=0.98u pd=0.53u
xso0 source_one0 en_one0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ width follows the leg count so every unit sees the same drop
xso1 source_one1 en_one1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xso2 source_one2 en_one2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xso3 source_one3 en_one3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xsoh source_one_half en_one_half VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* code inputs
xnside trim_b4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static decode, minimum size
xpside trim_b4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* leg enables
xnez0a en_zero0_b TRIM0 nez0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
xnez0b nez0 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
xpez0a en_zero0_b TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpez0b en_zero0_b TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndz0 en_zero0 en_zero0_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdz0 en_zero0 en_zero0_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnez1a en_zero1_b TRIM1 nez1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
xnez1b nez1 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
xpez1a en_zero1_b TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpez1b en_zero1_b TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndz1 en_zero1 en_zero1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdz1 en_zero1 en_zero1_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnez2a en_zero2_b TRIM2 nez2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
xnez2b nez2 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
xpez2a en_zero2_b TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpez2b en_zero2_b TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndz2 en_zero2 en_zero2_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdz2 en_zero2 en_zero2_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnez3a en_zero3_b TRIM3 nez3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
xnez3b nez3 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
xpez3a en_zero3_b TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpez3b en_zero3_b TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndz3 en_zero3 en_zero3_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdz3 en_zero3 en_zero3_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnezha en_zero_half_b CAL nezh VSS sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
xnezhb nezh trim_b4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
xpezha en_zero_half_b CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpezhb en_zero_half_b trim_b4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndzh en_zero_half en_zero_half_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdzh en_zero_half en_zero_half_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

xneo0a en_one0_b TRIM0 neo0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
xneo0b neo0 trim_b4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
xpeo0a en_one0_b TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpeo0b en_one0_b trim_b4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndo0 en_one0 en_one0_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdo0 en_one0 en_one0_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xneo1a en_one1_b TRIM1 neo1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
xneo1b neo1 trim_b4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
xpeo1a en_one1_b TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpeo1b en_one1_b trim_b4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndo1 en_one1 en_one1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdo1 en_one1 en_one1_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xneo2a en_one2_b TRIM2 neo2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
xneo2b neo2 trim_b4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
xpeo2a en_one2_b TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpeo2b en_one2_b trim_b4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndo2 en_one2 en_one2_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdo2 en_one2 en_one2_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xneo3a en_one3_b TRIM3 neo3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
xneo3b neo3 trim_b4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
xpeo3a en_one3_b TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpeo3b en_one3_b trim_b4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndo3 en_one3 en_one3_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdo3 en_one3 en_one3_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xneoha en_one_half_b CAL neoh VSS sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
xneohb neoh TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
xpeoha en_one_half_b CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpeohb en_one_half_b TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndoh en_one_half en_one_half_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdoh en_one_half en_one_half_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output set and reset, open only while SAE is high
* They open two stages after SAE. A gate that switched during the common-mode dip would kick the latch
* nodes through the output latch, whose load depends on the last result, and leave a memory of it.
xnsi sae_b SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast, it opens the trim switches
xpsi sae_b SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndl out_d sae_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdl out_d sae_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndo out_b out_d VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdo out_b out_d VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnra reset sense VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small gate on the latch node
xnrb reset out_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpra rs out_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.102p ps=1.88u pd=0.94u
xprb reset sense rs VDD sg13_lv_pmos w=0.6u l=0.13u as=0.102p ad=0.204p ps=0.94u pd=1.88u $ series pullup sets a low threshold against the common-mode dip
xnsa set sense_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsb set out_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsa ss out_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.102p ps=1.88u pd=0.94u
xpsb set sense_b ss VDD sg13_lv_pmos w=0.6u l=0.13u as=0.102p ad=0.204p ps=0.94u pd=1.88u

* output latch, NOR pair
xnqa hold_q reset VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnqb hold_q hold_qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpqa hq hold_qb VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.153p ps=2.48u pd=1.24u
xpqb hold_q reset hq VDD sg13_lv_pmos w=0.9u l=0.13u as=0.153p ad=0.306p ps=1.24u pd=2.48u
xnqba hold_qb set VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnqbb hold_qb hold_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpqba hqb hold_q VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.153p ps=2.48u pd=1.24u
xpqbb hold_qb set hqb VDD sg13_lv_pmos w=0.9u l=0.13u as=0.153p ad=0.306p ps=1.24u pd=2.48u

* output driver
xnq Q hold_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 12 fF of load in about 50 ps
xpq Q hold_qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends sram_sa
