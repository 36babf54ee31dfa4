* kit junction diode between two nodes fed through 2 kOhm from 1.65 V
v1 A 0 1.65
r1 A GP 2k
v2 B 0 1.65
r2 B GN 2k
x1 GP GN sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=20
.control
op
let anode_ua = -i(v1) * 1e6
let cathode_ua = i(v2) * 1e6
let anode_v = v(gp)
print anode_ua cathode_ua anode_v
.endc
