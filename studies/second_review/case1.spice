opamp33 second review case 1: one input at VDDH 3.6 V, the other at 0 V or 1.8 V, ff at -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../build/opamp33/opamp33_input.spice
.include ../../build/opamp33/opamp33_load.spice
.include bench.spice
.temp -40

.param rin=2k wclamp=5 lclamp=0.5

VDDH VDDH 0 3.6
VINP INP 0 3.6
VINN INN 0 0
VCM CM 0 1.8
VBC2 VBC2 0 2.6
Xbias VDDH VBN VBC1 VBP 0 bias

* vbc2 of the replica at the nominal common mode
XinN CM CM TAILN VBC2N MIRN OUTN VDDH 0 opamp33_input
XldN VDDH VBP MIRN OUTN LAN LBN opamp33_load
XtlN TAILN VBN VBC1 0 tail
XshN VDDH TAILN SN VBC2N SN 0 shift

* inputs straight to the pair
XinB INP INN TAILB VBC2 MIRB OUTB VDDH 0 opamp33_input
XldB VDDH VBP MIRB OUTB LAB LBB opamp33_load
XtlB TAILB VBN VBC1 0 tail

* series resistors and anti-parallel thick clamps between the gates
RP INP GP {rin}
RN INN GN {rin}
XCP GP GP GN GN sky130_fd_pr__nfet_g5v0d10v5 W={wclamp} L={lclamp} nf=1
XCN GN GN GP GP sky130_fd_pr__nfet_g5v0d10v5 W={wclamp} L={lclamp} nf=1
XinC GP GN TAILC VBC2 MIRC OUTC VDDH 0 opamp33_input
XldC VDDH VBP MIRC OUTC LAC LBC opamp33_load
XtlC TAILC VBN VBC1 0 tail

.control
set num_threads=1
op
let vbc2_nominal = floor(v(vbc2n) * 100 + 0.5) / 100
echo vbc2_nominal = $&vbc2_nominal
let vbp = v(vbp)
let vbc1 = v(vbc1)
echo vbp = $&vbp
echo vbc1 = $&vbc1
set nominal = "$&vbc2_nominal"

* 3.4 V is the highest vbc2 that a replica fed from VDDH can reach
foreach vb $nominal 3.4
  alter vbc2 dc = $vb
  foreach inn 0 1.8
    alter vinn dc = $inn
    op

    let tail = v(tailb)
    let vgs_m1 = v(inn) - v(tailb)
    let vgd_m1 = v(inn) - v(xinb.n1)
    let vgs_m2 = v(inp) - v(tailb)
    let vgd_m2 = v(inp) - v(xinb.n2)
    let vds_m2 = v(xinb.n2) - v(tailb)
    compose thin values vgs_m1 vgd_m1 vgs_m2 vgd_m2 vds_m2 v(xinb.n1)-v(tailb) v(vddh)-v(mirb) v(vddh)-v(lab) v(vddh)-v(lbb) v(mirb)-v(lab) v(mirb)-v(lbb) v(xtlb.t0)
    let worst = vecmax(abs(thin))
    echo bare_tail@inn$inn:vbc2_$vb = $&tail
    echo bare_vgs_m1@inn$inn:vbc2_$vb = $&vgs_m1
    echo bare_vgd_m1@inn$inn:vbc2_$vb = $&vgd_m1
    echo bare_vgs_m2@inn$inn:vbc2_$vb = $&vgs_m2
    echo bare_vgd_m2@inn$inn:vbc2_$vb = $&vgd_m2
    echo bare_worst_thin@inn$inn:vbc2_$vb = $&worst

    let tail = v(tailc)
    let vgs_m1 = v(gn) - v(tailc)
    let vgd_m1 = v(gn) - v(xinc.n1)
    let vgs_m2 = v(gp) - v(tailc)
    let vgd_m2 = v(gp) - v(xinc.n2)
    let vds_m2 = v(xinc.n2) - v(tailc)
    let gates = v(gp) - v(gn)
    let iclamp = -i(vinp)
    compose thin values vgs_m1 vgd_m1 vgs_m2 vgd_m2 vds_m2 v(xinc.n1)-v(tailc) v(vddh)-v(mirc) v(vddh)-v(lac) v(vddh)-v(lbc) v(mirc)-v(lac) v(mirc)-v(lbc) v(xtlc.t0)
    let worst = vecmax(abs(thin))
    echo cured_gates@inn$inn:vbc2_$vb = $&gates
    echo cured_iclamp@inn$inn:vbc2_$vb = $&iclamp
    echo cured_tail@inn$inn:vbc2_$vb = $&tail
    echo cured_vgs_m1@inn$inn:vbc2_$vb = $&vgs_m1
    echo cured_vgd_m1@inn$inn:vbc2_$vb = $&vgd_m1
    echo cured_vgs_m2@inn$inn:vbc2_$vb = $&vgs_m2
    echo cured_vgd_m2@inn$inn:vbc2_$vb = $&vgd_m2
    echo cured_worst_thin@inn$inn:vbc2_$vb = $&worst
  end
end
.endc
.end
