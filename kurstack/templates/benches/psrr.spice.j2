* {{ cell }} supply rejection: DC transfer of the follower from VDDH to OUT
.param vdd={{ vdd }} vddl={{ vddl }}
.param vcm={vdd/2}

vddh VDDH 0 {vdd}
vss VSS 0 0
ibias VDDH IBIAS {{ ibias_ua }}u
vinp INP 0 {vcm}
xdut INP OUT OUT IBIAS VDDH VSS {{ cell }}
cload OUT VSS {{ cl_pf }}p

.control
tf v(out) vddh
let psrr_db = -db(abs(transfer_function))
print psrr_db
.endc
.end
