* thick device with its body on its source beside a thin device at 1.80 V, and a follower on a ramp
vgate gate 0 1.8
vdrain drain 0 1.0
vhigh high 0 3.3
vsupply supply 0 1.5
vramp in 0 pwl(0 0 10u 1.5 20u 1.5)
xpair gate drain high tied
xfollow in supply follower

.control
set filetype=ascii
op
write state_normal.raw
tran 0.1u 20u
write state_ramp.raw
let vgs_follower = v(in) - v(xfollow.src)
meas tran vgs_ramp find vgs_follower at=10u
.endc
.end
