* sram_cell
.subckt sram_cell BL BLB WL VDD VSS wpd=0.26u lpd=0.13u wpg=0.20u lpg=0.13u wpu=0.16u lpu=0.25u
* Widths from the hold estimator's coordinate ascent (model/mpfp.py size), each at the bound that stopped it.
* Each device has its own contacted diffusion (0.34u) because the drawn cell places PCells one at a time.

* pull-downs
xpd0 Q QB VSS VSS sg13_lv_nmos w={wpd} l={lpd} as={wpd*0.34u} ad={wpd*0.34u} ps={2*(wpd+0.34u)} pd={2*(wpd+0.34u)} $ 1.3x pass gate, the read-stability bound; narrower raises the hold margin
xpd1 QB Q VSS VSS sg13_lv_nmos w={wpd} l={lpd} as={wpd*0.34u} ad={wpd*0.34u} ps={2*(wpd+0.34u)} pd={2*(wpd+0.34u)} $ 1.3x pass gate, the read-stability bound; narrower raises the hold margin

* pull-ups
xpu0 Q QB VDD VDD sg13_lv_pmos w={wpu} l={lpu} as={wpu*0.34u} ad={wpu*0.34u} ps={2*(wpu+0.34u)} pd={2*(wpu+0.34u)} $ 0.8x pass gate, the write bound; long l cuts pmos leakage 5x
xpu1 QB Q VDD VDD sg13_lv_pmos w={wpu} l={lpu} as={wpu*0.34u} ad={wpu*0.34u} ps={2*(wpu+0.34u)} pd={2*(wpu+0.34u)} $ 0.8x pass gate, the write bound; long l cuts pmos leakage 5x

* pass gates
xpg0 BL WL Q VSS sg13_lv_nmos w={wpg} l={lpg} as={wpg*0.34u} ad={wpg*0.34u} ps={2*(wpg+0.34u)} pd={2*(wpg+0.34u)} $ read current, no effect on hold margin; minimum l because longer nmos leaks more
xpg1 BLB WL QB VSS sg13_lv_nmos w={wpg} l={lpg} as={wpg*0.34u} ad={wpg*0.34u} ps={2*(wpg+0.34u)} pd={2*(wpg+0.34u)} $ read current, no effect on hold margin; minimum l because longer nmos leaks more
.ends sram_cell
