* thin inverter on a 1.96 V supply, and body-on-source thick clamps between 3.3 V and 0 V
vsupply vdd 0 1.96
vlow in 0 0
vrail rail 0 3.3
xinv in out vdd inverter
rfeed rail top 2.7k
xclamp top 0 clamps
* a pw2dn junction at the top level on an internal net, reverse biased
xiso 0 xclamp.mid sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=12

.control
set filetype=ascii
op
write state_overload.raw
.endc
.end
