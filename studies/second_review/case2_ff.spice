opamp33 second review case 2: trim units on one load node with the pair switched over, ff at -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include case2.cir
.end
