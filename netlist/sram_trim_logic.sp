* sram_trim_logic
.subckt sram_trim_logic CLK RST_N SAQ0 SAQ1 SAQ2 SAQ3 CAL DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 VDD VSS

* input pins
xc0 CLK VSS cparasitic c=2f
xc1 RST_N VSS cparasitic c=2f
xc2 SAQ0 VSS cparasitic c=2f
xc3 SAQ1 VSS cparasitic c=2f
xc4 SAQ2 VSS cparasitic c=2f
xc5 SAQ3 VSS cparasitic c=2f
ain [CLK RST_N SAQ3 SAQ2 SAQ1 SAQ0] [clk_d rst_n_d saq3_d saq2_d saq1_d saq0_d] logic_in
.model logic_in adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=20p fall_delay=20p)

* Verilator model of rtl/sram_trim.sv, built by make
acore [clk_d rst_n_d saq3_d saq2_d saq1_d saq0_d]
+ [cal_d done_d trim19_d trim18_d trim17_d trim16_d trim15_d trim14_d trim13_d trim12_d trim11_d trim10_d trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] logic_core
.model logic_core d_cosim simulation="$ROOT/build/verilator/sram_trim_cosim.so" delay=20p

* output pins, a two-inverter driver each
aout [cal_d done_d trim19_d trim18_d trim17_d trim16_d trim15_d trim14_d trim13_d trim12_d trim11_d trim10_d trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal_g done_g trim19_g trim18_g trim17_g trim16_g trim15_g trim14_g trim13_g trim12_g trim11_g trim10_g trim9_g trim8_g trim7_g trim6_g trim5_g trim4_g trim3_g trim2_g trim1_g trim0_g] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xb_cal cal_g CAL VDD VSS sram_logic_driver
xb_done done_g DONE VDD VSS sram_logic_driver
xb_trim19 trim19_g TRIM19 VDD VSS sram_logic_driver
xb_trim18 trim18_g TRIM18 VDD VSS sram_logic_driver
xb_trim17 trim17_g TRIM17 VDD VSS sram_logic_driver
xb_trim16 trim16_g TRIM16 VDD VSS sram_logic_driver
xb_trim15 trim15_g TRIM15 VDD VSS sram_logic_driver
xb_trim14 trim14_g TRIM14 VDD VSS sram_logic_driver
xb_trim13 trim13_g TRIM13 VDD VSS sram_logic_driver
xb_trim12 trim12_g TRIM12 VDD VSS sram_logic_driver
xb_trim11 trim11_g TRIM11 VDD VSS sram_logic_driver
xb_trim10 trim10_g TRIM10 VDD VSS sram_logic_driver
xb_trim9 trim9_g TRIM9 VDD VSS sram_logic_driver
xb_trim8 trim8_g TRIM8 VDD VSS sram_logic_driver
xb_trim7 trim7_g TRIM7 VDD VSS sram_logic_driver
xb_trim6 trim6_g TRIM6 VDD VSS sram_logic_driver
xb_trim5 trim5_g TRIM5 VDD VSS sram_logic_driver
xb_trim4 trim4_g TRIM4 VDD VSS sram_logic_driver
xb_trim3 trim3_g TRIM3 VDD VSS sram_logic_driver
xb_trim2 trim2_g TRIM2 VDD VSS sram_logic_driver
xb_trim1 trim1_g TRIM1 VDD VSS sram_logic_driver
xb_trim0 trim0_g TRIM0 VDD VSS sram_logic_driver
.ends sram_trim_logic

.subckt sram_logic_driver A Y VDD VSS
xn1 mid A VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a small cell's input stage
xp1 mid A VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as n
xn2 Y mid VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ about 5 fF of wire and gates a pin
xp2 Y mid VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as n
xw mid VSS cparasitic c=1f
.ends sram_logic_driver
