* a resistor in place of the kit's nfet_01v8, so that a bench runs without loading the kit
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
R1 d s 10k
.ends sky130_fd_pr__nfet_01v8
