* the cascode cell as drawn, and the wrapper that holds it

.subckt cascode INP TAIL VBC2 OUT1 VSS
XM4 OUT1 VBC2 N2 N2 sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=0.5 nf=1
XM2 N2 INP TAIL TAIL sky130_fd_pr__nfet_01v8 W=5.0 L=2.0 nf=1
.ends cascode

.subckt wrapper INP TAIL VBC2 OUT1 VSS
xinput INP TAIL VBC2 OUT1 VSS cascode
.ends wrapper
