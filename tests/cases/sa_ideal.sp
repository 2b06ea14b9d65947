* sram_sa
* Ideal stand-ins for the trim bench's own test, with a known offset and step: the decision flips where
* DL - DLB = sa_offset + code * step, with the legs that favour Q = 0 counting up and a half leg worth
* sa_half of a unit.
.param sa_offset=3m sa_step_plus=4m sa_step_minus=4m sa_weight3=8 sa_sign=1 sa_half=0.5

.subckt sram_sa DL DLB SAE SAEQ_B BIAS EN_ZERO0 EN_ZERO1 EN_ZERO2 EN_ZERO3 EN_ZERO_HALF EN_ONE0 EN_ONE1 EN_ONE2 EN_ONE3 EN_ONE_HALF
+ Q VDD VSS
bzero zero VSS v = (v(EN_ZERO0,VSS) > v(VDD,VSS)/2) + 2*(v(EN_ZERO1,VSS) > v(VDD,VSS)/2)
+ + 4*(v(EN_ZERO2,VSS) > v(VDD,VSS)/2) + {sa_weight3}*(v(EN_ZERO3,VSS) > v(VDD,VSS)/2)
+ + {sa_half}*(v(EN_ZERO_HALF,VSS) > v(VDD,VSS)/2)
bone one VSS v = (v(EN_ONE0,VSS) > v(VDD,VSS)/2) + 2*(v(EN_ONE1,VSS) > v(VDD,VSS)/2)
+ + 4*(v(EN_ONE2,VSS) > v(VDD,VSS)/2) + {sa_weight3}*(v(EN_ONE3,VSS) > v(VDD,VSS)/2)
+ + {sa_half}*(v(EN_ONE_HALF,VSS) > v(VDD,VSS)/2)
bshift shift VSS v = {sa_sign} * ({sa_step_plus}*v(zero,VSS) - {sa_step_minus}*v(one,VSS))

* smooth comparator, 10 uV wide
bq Q VSS v = v(VDD,VSS) * (0.5 + 0.5*tanh((v(DL,DLB) - {sa_offset} - v(shift,VSS)) / 1e-5))
.ends sram_sa

* bias of the legs, not used by the stand-in
.subckt sram_trim_bias SLEEP BIAS VDD VSS
rbias BIAS VSS 100k
.ends sram_trim_bias

* column 3 straight onto the data lines
.subckt sram_colmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 DW WEN DL DLB VDD VSS
rdl BL3 DL 10
rdlb BLB3 DLB 10
.ends sram_colmux

* outputs held low, since the comparator above needs no clock
.subckt sram_ctrl CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 WE CAL HALT AL0 AL1 AL2 AL3 AL4 AL5 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 DW0 DW1 DW2 DW3 WEN WLEN PCH_B SAEQ_B SAE VDD VSS
rsae SAE VSS 100k
rsaeq SAEQ_B VSS 100k
.ends sram_ctrl

.subckt sram_precharge BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 PCH_B VDD
rpch PCH_B VDD 100k
.ends sram_precharge
