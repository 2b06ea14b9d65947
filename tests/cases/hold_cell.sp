* sram_cell at its first-cut widths, for the hold estimator's tests
.subckt sram_cell BL BLB WL VDD VSS wpd=0.30u lpd=0.13u wpg=0.20u lpg=0.13u wpu=0.15u lpu=0.25u
* Each device has its own contacted diffusion (0.34u) because the drawn cell places PCells one at a time.

* pull-downs
xpd0 Q QB VSS VSS sg13_lv_nmos w={wpd} l={lpd} as={wpd*0.34u} ad={wpd*0.34u} ps={2*(wpd+0.34u)} pd={2*(wpd+0.34u)} $ 1.5x pass gate for read stability, narrow for leakage
xpd1 QB Q VSS VSS sg13_lv_nmos w={wpd} l={lpd} as={wpd*0.34u} ad={wpd*0.34u} ps={2*(wpd+0.34u)} pd={2*(wpd+0.34u)} $ 1.5x pass gate for read stability, narrow for leakage

* pull-ups
xpu0 Q QB VDD VDD sg13_lv_pmos w={wpu} l={lpu} as={wpu*0.34u} ad={wpu*0.34u} ps={2*(wpu+0.34u)} pd={2*(wpu+0.34u)} $ minimum width, long l cuts pmos leakage 5x and eases writes
xpu1 QB Q VDD VDD sg13_lv_pmos w={wpu} l={lpu} as={wpu*0.34u} ad={wpu*0.34u} ps={2*(wpu+0.34u)} pd={2*(wpu+0.34u)} $ minimum width, long l cuts pmos leakage 5x and eases writes

* pass gates
xpg0 BL WL Q VSS sg13_lv_nmos w={wpg} l={lpg} as={wpg*0.34u} ad={wpg*0.34u} ps={2*(wpg+0.34u)} pd={2*(wpg+0.34u)} $ read current; minimum l because longer nmos leaks more
xpg1 BLB WL QB VSS sg13_lv_nmos w={wpg} l={lpg} as={wpg*0.34u} ad={wpg*0.34u} ps={2*(wpg+0.34u)} pd={2*(wpg+0.34u)} $ read current; minimum l because longer nmos leaks more
.ends sram_cell
