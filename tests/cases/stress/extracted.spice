* cascode cell as Magic extracts it, with wiring R and C
.subckt cascode INP TAIL VBC2 OUT1 VSS
X0 n2 VBC2 OUT1 n2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 n2 INP TAIL TAIL sky130_fd_pr__nfet_01v8
+ ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=2 $ a continued line
C12 n2 VSS 0.5f
Cw0 INP TAIL 7.85811e-15 ; wiring
R3 OUT1 out1_1 12.1
Rsubstrate untied_substrate 0 1m
.ends cascode
