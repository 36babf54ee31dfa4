* made-up threshold matching constants in V um, laid out as in the kit's models_global.spice

.param
+ sw_mm_tox_lv = 3.0e-03 ;  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 9.0e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 5.6e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 9.0e-03 ;  Pmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 4.0e-03 ;  Pmos VT
