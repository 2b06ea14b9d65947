* sram_colmux
.subckt sram_colmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 DW WEN DL DLB VDD VSS

* column 0
xnbl0 BL0 SEL0 DL VSS sg13_lv_nmos w=0.80u l=0.13u as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ passes the write low, wider than the pmos
xpbl0 BL0 SELB0 DL VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ passes the precharge level and small read swings onto DL
xnblb0 BLB0 SEL0 DLB VSS sg13_lv_nmos w=0.80u l=0.13u as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ passes the write low, wider than the pmos
xpblb0 BLB0 SELB0 DLB VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ passes the precharge level and small read swings onto DLB

* column 1
xnbl1 BL1 SEL1 DL VSS sg13_lv_nmos w=0.80u l=0.13u as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ passes the write low, wider than the pmos
xpbl1 BL1 SELB1 DL VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ passes the precharge level and small read swings onto DL
xnblb1 BLB1 SEL1 DLB VSS sg13_lv_nmos w=0.80u l=0.13u as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ passes the write low, wider than the pmos
xpblb1 BLB1 SELB1 DLB VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ passes the precharge level and small read swings onto DLB

* column 2
xnbl2 BL2 SEL2 DL VSS sg13_lv_nmos w=0.80u l=0.13u as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ passes the write low, wider than the pmos
xpbl2 BL2 SELB2 DL VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ passes the precharge level and small read swings onto DL
xnblb2 BLB2 SEL2 DLB VSS sg13_lv_nmos w=0.80u l=0.13u as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ passes the write low, wider than the pmos
xpblb2 BLB2 SELB2 DLB VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ passes the precharge level and small read swings onto DLB

* column 3
xnbl3 BL3 SEL3 DL VSS sg13_lv_nmos w=0.80u l=0.13u as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ passes the write low, wider than the pmos
xpbl3 BL3 SELB3 DL VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ passes the precharge level and small read swings onto DL
xnblb3 BLB3 SEL3 DLB VSS sg13_lv_nmos w=0.80u l=0.13u as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ passes the write low, wider than the pmos
xpblb3 BLB3 SELB3 DLB VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ passes the precharge level and small read swings onto DLB

* data inverter
xpinv DWB DW VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ one driver gate, data settles before the clock edge
xninv DWB DW VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.1020p ad=0.1020p ps=1.28u pd=1.28u $ one driver gate, data settles before the clock edge

* write drivers
xnwl DL WEN PULLDL VSS sg13_lv_nmos w=1.00u l=0.13u as=0.2400p ad=0.3400p ps=2.48u pd=2.68u $ bitline near 0 V by wordline 50%; at minimum width the far cell flips up to 0.9 ns late
xndl PULLDL DWB VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.3400p ad=0.2400p ps=2.68u pd=2.48u $ matches the WEN device of its stack
xnwlb DLB WEN PULLDLB VSS sg13_lv_nmos w=1.00u l=0.13u as=0.2400p ad=0.3400p ps=2.48u pd=2.68u $ bitline near 0 V by wordline 50%; at minimum width the far cell flips up to 0.9 ns late
xndlb PULLDLB DW VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.3400p ad=0.2400p ps=2.68u pd=2.48u $ matches the WEN device of its stack
.ends sram_colmux
