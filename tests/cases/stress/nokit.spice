* a cell whose transistor has a model that the limit table lacks
.subckt bad d g s
XM1 d g s 0 nokit_nfet w=1 l=1
.ends bad
