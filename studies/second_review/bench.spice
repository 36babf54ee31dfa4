* stand-ins for the bias block, the tail and the trim dac

* tail sink under its thick cascode
.subckt tail TAIL VBN VBC1 VSS
XM0 T0 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1
XM0C_0 TAIL VBC1 T0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1
XM0C_1 TAIL VBC1 T0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1
.ends tail

* bias replicas on ideal references
* VBN mirrors 30 uA into M0, VBC1 leaves 0.3 V on M0 and VBP leaves 0.3 V on M5/M6.
.subckt bias VDDH VBN VBC1 VBP VSS
IN VDDH VBN 30u
XM0R VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1
IC VDDH VBC1 30u
VC SC VSS 0.3
XM0CR_0 VBC1 VBC1 SC VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1
XM0CR_1 VBC1 VBC1 SC VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1
IP VBP VSS 15u
VP VDDH SP 0.3
XM7R_0 VBP VBP SP VDDH sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM7R_1 VBP VBP SP VDDH sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
.ends bias

* vbc2 level shift: M3's replica at 15 uA on the tail plus the pair's 0.35 V
* The replica's body is a port so that it can follow M3's body connection.
.subckt shift VDDH TAIL S VBC2 BODY VSS
BS S VSS V = V(TAIL) + 0.35
IR VDDH VBC2 15u
XM3R_0 VBC2 VBC2 S BODY sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1
XM3R_1 VBC2 VBC2 S BODY sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1
.ends shift

* trim units sunk from one load node
* The sink gives up its current below about 0.1 V, as a thin unit sink in triode would.
.subckt trim L VSS units=31
BT L VSS I = {units * 50n} * tanh(V(L) / 0.05)
.ends trim
