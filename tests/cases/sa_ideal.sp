* sram_sa
* Ideal stand-in for the trim bench's own test, with a known offset and step: the decision flips where
* DL - DLB = sa_offset + code * step, with TRIM4 = 1 counting up.
.param sa_offset=3m sa_step_plus=4m sa_step_minus=4m sa_weight3=8 sa_sign=1

.subckt sram_sa DL DLB SAE SAEQ_B CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q VDD VSS
bmagnitude magnitude VSS v = (v(TRIM0,VSS) > v(VDD,VSS)/2) + 2*(v(TRIM1,VSS) > v(VDD,VSS)/2)
+ + 4*(v(TRIM2,VSS) > v(VDD,VSS)/2) + {sa_weight3}*(v(TRIM3,VSS) > v(VDD,VSS)/2)
bshift shift VSS v = {sa_sign} * (v(TRIM4,VSS) > v(VDD,VSS)/2 ? {sa_step_plus}*v(magnitude,VSS) : -{sa_step_minus}*v(magnitude,VSS))

* smooth comparator, 10 uV wide
bq Q VSS v = v(VDD,VSS) * (0.5 + 0.5*tanh((v(DL,DLB) - {sa_offset} - v(shift,VSS)) / 1e-5))
.ends sram_sa
