* {{ name }}: two-stage Miller op-amp on the 3.3 V rail with a 5-bit offset trim

.subckt {{ name }} INP INN OUT IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xprotect INP INN GP GN VDDH VSS opamp33_protect
xinput GP GN TAIL VBC2 MIR OUT1 VDDH VSS opamp33_input
xload VDDH VBP MIR OUT1 LA LB opamp33_load
xbias IBIAS TAIL VBC2 VBP VBNH VBPM VBC1 PD VDDH VSS opamp33_bias
xout OUT1 OUT VBNH VDDH VSS opamp33_out
xcomp OUT1 OUT VSS opamp33_comp
xpower MIR LA LB OUT1 OUT PD VDDH VSS opamp33_power
xtrim LA LB IBIAS VBPM VBC1 PD VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 opamp33_trim
.ends {{ name }}
