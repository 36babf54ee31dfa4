* {{ name }}: two-stage Miller op-amp on the 3.3 V rail, trim DAC not yet in

.subckt {{ name }} INP INN OUT IBIAS VDDH VSS
xprotect INP INN GP GN VSS opamp33_protect
xinput GP GN TAIL VBC2 MIR OUT1 VDDH VSS opamp33_input
xload VDDH VBP MIR OUT1 LA LB opamp33_load
xbias IBIAS TAIL VBC2 VBP VBNH PD VDDH VSS opamp33_bias
xout OUT1 OUT VBNH VDDH VSS opamp33_out
xcomp OUT1 OUT VSS opamp33_comp
xpower MIR LA LB OUT1 OUT PD VDDH VSS opamp33_power
.ends {{ name }}
