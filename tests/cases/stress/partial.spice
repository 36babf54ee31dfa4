* a follower whose state is written without its source node
vsupply supply 0 1.5
vin in 0 1.0
xfollow in supply follower

.control
set filetype=ascii
op
write state_partial.raw v(in) v(supply)
.endc
.end
