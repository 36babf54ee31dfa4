* wrapper with the isolation junction of the cascode's p-well added at the top level
vinp inp 0 1.65
vtail tail 0 0.9
vbias vbc2 0 2.2
vout out1 0 2.5
xdut inp tail vbc2 out1 0 wrapper
xiso xdut.xinput.n2 out1 sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=4
cbench out1 0 2p

.control
set filetype=ascii
op
write state_normal.raw
.endc
.end
