* noise of a divider through a fully-on thick nfet switch
* models
vin IN 0 dc 1 ac 1
rseries IN MID 10k
xswitch MID GATE 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
vgate GATE 0 3.3
rload MID 0 100k
.control
noise v(mid) vin dec 10 100 100meg 1
setplot noise1
set filetype=ascii
write trap.raw
.endc
.end
