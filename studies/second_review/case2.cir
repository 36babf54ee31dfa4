* case 2 circuit for the corner decks
.include ../../build/opamp33/opamp33_input.spice
.include ../../build/opamp33/opamp33_load.spice
.include ../../build/second_review/opamp33_load_noclamp.spice
.include bench.spice
.temp -40

VDDH VDDH 0 3.6
VINP INP 0 1.8
VINN INN 0 0
VCM CM 0 1.8
VBC2 VBC2 0 2.6
Xbias VDDH VBN VBC1 VBP 0 bias

* vbc2 of the replica at the nominal common mode
XinN CM CM TAILN VBC2N MIRN OUTN VDDH 0 opamp33_input
XldN VDDH VBP MIRN OUTN LAN LBN opamp33_load
XtlN TAILN VBN VBC1 0 tail
XshN VDDH TAILN SN VBC2N SN 0 shift

* code 31 with and without the clamps
XinA INP INN TAILA VBC2 MIRA OUTA VDDH 0 opamp33_input
XldA VDDH VBP MIRA OUTA LAA LBA opamp33_load
XtlA TAILA VBN VBC1 0 tail
XtrA LBA 0 trim
XinB INP INN TAILB VBC2 MIRB OUTB VDDH 0 opamp33_input
XldB VDDH VBP MIRB OUTB LAB LBB opamp33_load_noclamp
XtlB TAILB VBN VBC1 0 tail
XtrB LBB 0 trim

* code 0 with and without the clamps
XinC INP INN TAILC VBC2 MIRC OUTC VDDH 0 opamp33_input
XldC VDDH VBP MIRC OUTC LAC LBC opamp33_load
XtlC TAILC VBN VBC1 0 tail
XtrC LAC 0 trim
XinD INP INN TAILD VBC2 MIRD OUTD VDDH 0 opamp33_input
XldD VDDH VBP MIRD OUTD LAD LBD opamp33_load_noclamp
XtlD TAILD VBN VBC1 0 tail
XtrD LAD 0 trim

.control
set num_threads=1
op
let vbc2_nominal = floor(v(vbc2n) * 100 + 0.5) / 100
echo vbc2_nominal = $&vbc2_nominal
let vbp = v(vbp)
let vbc1 = v(vbc1)
echo vbp = $&vbp
echo vbc1 = $&vbc1
alter vbc2 dc = vbc2_nominal
op

let vsd_m6 = v(vddh) - v(lba)
let vsd_m5 = v(vddh) - v(laa)
let tail = v(taila)
let vgs_m2 = v(inp) - v(taila)
let vgd_m1 = v(inn) - v(xina.n1)
compose thin values v(inn)-v(taila) v(inn)-v(xina.n1) v(xina.n1)-v(taila) vgs_m2 v(inp)-v(xina.n2) v(xina.n2)-v(taila) v(vddh)-v(mira) vsd_m5 vsd_m6 v(mira)-v(laa) v(mira)-v(lba) v(xtla.t0)
let worst = vecmax(abs(thin))
echo code31_clamped_vsd_m6 = $&vsd_m6
echo code31_clamped_vsd_m5 = $&vsd_m5
echo code31_clamped_tail = $&tail
echo code31_clamped_vgs_m2 = $&vgs_m2
echo code31_clamped_vgd_m1 = $&vgd_m1
echo code31_clamped_worst_thin = $&worst

let vsd_m6 = v(vddh) - v(lbb)
let vsd_m5 = v(vddh) - v(lab)
let tail = v(tailb)
let vgs_m2 = v(inp) - v(tailb)
let vgd_m1 = v(inn) - v(xinb.n1)
compose thin values v(inn)-v(tailb) v(inn)-v(xinb.n1) v(xinb.n1)-v(tailb) vgs_m2 v(inp)-v(xinb.n2) v(xinb.n2)-v(tailb) v(vddh)-v(mirb) vsd_m5 vsd_m6 v(mirb)-v(lab) v(mirb)-v(lbb) v(xtlb.t0)
let worst = vecmax(abs(thin))
echo code31_bare_vsd_m6 = $&vsd_m6
echo code31_bare_vsd_m5 = $&vsd_m5
echo code31_bare_tail = $&tail
echo code31_bare_vgs_m2 = $&vgs_m2
echo code31_bare_vgd_m1 = $&vgd_m1
echo code31_bare_worst_thin = $&worst

let vsd_m6 = v(vddh) - v(lbc)
let vsd_m5 = v(vddh) - v(lac)
let tail = v(tailc)
let vgs_m2 = v(inp) - v(tailc)
let vgd_m1 = v(inn) - v(xinc.n1)
compose thin values v(inn)-v(tailc) v(inn)-v(xinc.n1) v(xinc.n1)-v(tailc) vgs_m2 v(inp)-v(xinc.n2) v(xinc.n2)-v(tailc) v(vddh)-v(mirc) vsd_m5 vsd_m6 v(mirc)-v(lac) v(mirc)-v(lbc) v(xtlc.t0)
let worst = vecmax(abs(thin))
echo code0_clamped_vsd_m6 = $&vsd_m6
echo code0_clamped_vsd_m5 = $&vsd_m5
echo code0_clamped_tail = $&tail
echo code0_clamped_vgs_m2 = $&vgs_m2
echo code0_clamped_vgd_m1 = $&vgd_m1
echo code0_clamped_worst_thin = $&worst

let vsd_m6 = v(vddh) - v(lbd)
let vsd_m5 = v(vddh) - v(lad)
let tail = v(taild)
let vgs_m2 = v(inp) - v(taild)
let vgd_m1 = v(inn) - v(xind.n1)
compose thin values v(inn)-v(taild) v(inn)-v(xind.n1) v(xind.n1)-v(taild) vgs_m2 v(inp)-v(xind.n2) v(xind.n2)-v(taild) v(vddh)-v(mird) vsd_m5 vsd_m6 v(mird)-v(lad) v(mird)-v(lbd) v(xtld.t0)
let worst = vecmax(abs(thin))
echo code0_bare_vsd_m6 = $&vsd_m6
echo code0_bare_vsd_m5 = $&vsd_m5
echo code0_bare_tail = $&tail
echo code0_bare_vgs_m2 = $&vgs_m2
echo code0_bare_vgd_m1 = $&vgd_m1
echo code0_bare_worst_thin = $&worst
.endc
