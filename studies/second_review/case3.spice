opamp33 second review case 3: IBIAS absent with both inputs at a rail, ff
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../build/opamp33/opamp33_input.spice
.include ../../build/opamp33/opamp33_load.spice
.include bench.spice

VDDH VDDH 0 3.6
VIN IN 0 3.6
VOFF OFF 0 0
EBP VBP 0 VDDH 0 1

* every bias off: the nmos gates at VSS and VBP at VDDH
XinO IN IN TAILO OFF MIRO OUTO VDDH 0 opamp33_input
XldO VDDH VBP MIRO OUTO LAO LBO opamp33_load
XtlO TAILO OFF OFF 0 tail

* a fixed hold: VBC2 at 1.8 V and the load cascodes on at 1.9 V
VHC2 HC2 0 1.8
VHBP HBP 0 1.9
XinH IN IN TAILH HC2 MIRH OUTH VDDH 0 opamp33_input
XldH VDDH HBP MIRH OUTH LAH LBH opamp33_load
XtlH TAILH OFF OFF 0 tail

.control
set num_threads=1
* gmin is lowered so that leakage, not the solver's shunts, sets the floating nodes
option gmin=1e-15
foreach vin 3.6 0
  alter vin dc = $vin
  foreach t -40 125
    option temp=$t
    op

    let tail = v(tailo)
    let vgs_pair = v(in) - v(tailo)
    let vgd_m1 = v(in) - v(xino.n1)
    let vds_m1 = v(xino.n1) - v(tailo)
    let vgd_m2 = v(in) - v(xino.n2)
    let vds_m2 = v(xino.n2) - v(tailo)
    echo off_tail@in$vin:$t = $&tail
    echo off_vgs_pair@in$vin:$t = $&vgs_pair
    echo off_vgd_m1@in$vin:$t = $&vgd_m1
    echo off_vds_m1@in$vin:$t = $&vds_m1
    echo off_vgd_m2@in$vin:$t = $&vgd_m2
    echo off_vds_m2@in$vin:$t = $&vds_m2

    let tail = v(tailh)
    let vgs_pair = v(in) - v(tailh)
    let vgd_m1 = v(in) - v(xinh.n1)
    let vds_m1 = v(xinh.n1) - v(tailh)
    let vgd_m2 = v(in) - v(xinh.n2)
    let vds_m2 = v(xinh.n2) - v(tailh)
    echo held_tail@in$vin:$t = $&tail
    echo held_vgs_pair@in$vin:$t = $&vgs_pair
    echo held_vgd_m1@in$vin:$t = $&vgd_m1
    echo held_vds_m1@in$vin:$t = $&vds_m1
    echo held_vgd_m2@in$vin:$t = $&vgd_m2
    echo held_vds_m2@in$vin:$t = $&vds_m2
  end
end
.endc
.end
