* Model card without the SLVT devices and without pmos_lvt
.model nmos_rvt bsimcmg_va type = 1
.model pmos_rvt bsimcmg_va type = -1
.model nmos_lvt bsimcmg_va type = 1
* .model nmos_slvt bsimcmg_va type = 1
