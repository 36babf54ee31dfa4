* cells of the stress checker's cases

.subckt tied gate drain high
* thin device at Vgs = 1.80 V
XTHIN drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
* thick device with its body on its source
XTHICK high gate st st sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
RLOAD st 0 100k
.ends tied

.subckt follower in supply
XM1 supply in src 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
RLOAD src 0 10k
.ends follower

.subckt inverter in out vdd
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inverter

* body-on-source thick clamps in series, the drain of one on the source of the other
.subckt clamps top bottom
XA mid top top top sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
XB bottom mid mid mid sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
.ends clamps
