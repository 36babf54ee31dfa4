* plain junction diode with the series resistance of the kit's pd2nw, fed through 2 kOhm

* the cathode is fed from 0 V because with both ends at 1.65 V, as in the kit's trap,
* the anode's meter reads 0 A and the error falls to 1.7 pA
v1 A 0 1.65
vr1 A R1 0
r1 R1 P 2k
vanode P GP 0
d1 GP GN pd2nw area=25
vcathode GN N 0
r2 N R2 2k
vr2 R2 B 0
v2 B 0 0

* is, n, cj and rs of the kit's pd2nw at tt, which area scales as the kit's area does
.model pd2nw d level=1 is=2.1483e-17 n=1.3632 cj=7.408e-16 rs=600e-12

.control
op
let r1_in_ua = i(vr1) * 1e6
let anode_ua = i(vanode) * 1e6
let cathode_ua = i(vcathode) * 1e6
let r2_out_ua = i(vr2) * 1e6
let anode_residue_ua = r1_in_ua - anode_ua
let diode_residue_ua = anode_ua - cathode_ua
print r1_in_ua anode_ua cathode_ua r2_out_ua anode_residue_ua diode_residue_ua
.endc
.end
