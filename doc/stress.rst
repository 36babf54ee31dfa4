Overstress
==========

opamp33 runs from a 3.3 V rail with thin-oxide devices in the first stage and in the bias stacks,
so every terminal pair of every device is held against the limit of its oxide class. The check is
``kurstack stress``. It reads the netlist through its subcircuit hierarchy (schematic or
extracted), runs the stress bench in ngspice, one thread a run, and holds every device at every
point of every state against ``kurstack/data/limits.toml``. signoff runs it as the bench
``stress`` on the netlist that it simulates, for the rows ``overstress`` (violations, at most 0)
and ``stress_margin`` (stretch, at least 100 mV).

Limit table
-----------

Each number comes from the section "Operating Voltages where SPICE models are valid" (for the
resistors "Operating ranges ...", for the diodes "Operating regime ...") of the device page in
SkyWater SKY130 PDK documentation, Device details.

.. list-table::
   :header-rows: 1

   * - class
     - models
     - abs(Vgs), abs(Vgd)
     - abs(Vds)
     - Vbs reverse
     - Vbs and Vbd forward
     - page
   * - thin
     - nfet_01v8, pfet_01v8
     - 1.95 V
     - 1.95 V
     - 1.95 V
     - 0.3 V (n), 0.1 V (p)
     - "1.8V NMOS FET", "1.8V PMOS FET"
   * - thick
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 5.5 V
     - 11.0 V
     - 5.5 V
     - 0 V
     - "5.0V/10.5V NMOS FET", "5.0V/10.5V PMOS FET"
   * - mim
     - cap_mim_m3_1, cap_mim_m3_2
     - abs(Vc0 − Vc1) 5.0 V
     -
     -
     -
     - "MiM capacitors"
   * - poly
     - res_high_po, res_xhigh_po and their fixed widths
     - abs(Vr0 − Vr1) 5.0 V
     -
     -
     -
     - "P+ poly precision resistors", "P- poly precision resistors"
   * - diode
     - diode_pd2nw_05v5, diode_pw2nd_05v5, diode_pw2dn
     - reverse 5.0 V
     -
     -
     - clamps none, pw2dn 0 V
     - "Diodes"

The pages give Vgs only. Vgd is held to the same limit because the same oxide lies between gate
and drain, and the forward limit of Vbs is held on Vbd too, because with the body on the source it
is the drain junction that forward-biases (design review A3). The forward limit of the isolation
junction pw2dn is the project's rule, not the page's. A value within ngspice's voltage tolerance
(1 uV) of its limit counts as at the limit.

The margin is the smallest distance of a terminal pair from its limit, over the pairs whose two
terminals are on different nets. Forward bias is judged pass or fail and never enters the margin,
because a body tied to its source sits exactly on the thick class's 0 V (R7). An unknown model, a
line the checker does not read, a missing node voltage or a failed simulation stops the check with
an error. Model-less R and C of an extraction are counted and passed over.

Protection
----------

These parts keep the thin devices inside their class in the overload states and on the supply
ramps.

.. list-table::
   :header-rows: 1

   * - part
     - cell
     - devices
     - role
   * - input resistors RP, RN
     - opamp33_protect
     - res_high_po, 5.73 um by 34 um, 2 kOhm
     - limit the clamp current to about 0.6 mA with the inputs at opposite rails of 3.6 V
   * - gate clamps MCP, MCN
     - opamp33_protect
     - 4 fingers of nfet_01v8, 5 um by 0.5 um, each diode-connected, body on their own p-well CW
     - hold the pair's gate difference at 0.75 V to 1.1 V
   * - well selectors MWP, MWN
     - opamp33_protect
     - nfet_01v8, 1 um by 0.5 um each, cross-coupled between GP and GN, drains and bodies on CW
     - hold CW at the lower of the two gates, so that no clamp junction is forward inside the
       deep n-well
   * - bleeds RB1, RB2
     - opamp33_input
     - res_xhigh_po, 0.35 um by 135 um, about 1 MOhm, N1 and N2 to TAIL
     - keep M3 and M4 conducting while their pair device is off
   * - ramp clamp MCZ
     - opamp33_bias
     - diode-connected pfet_g5v0d10v5, 2 um by 1 um, from VDDH to Z
     - holds MR5's drain within a thick threshold of VDDH while the bias starts
   * - VBP branch MP4, MBP
     - opamp33_bias
     - a copy of the thick pmos unit into a copy of the thick nmos diode (node VBPN), the gate of
       MN4
     - VBP settles before the tail conducts on a ramp up, so the pair can't pull MIR down
   * - reference MKD, RK
     - opamp33_bias
     - ten fingers of pfet_g5v0d10v5, 0.42 um by 20 um, diode-connected (node KG), over four
       res_xhigh_po of 0.35 um by 135 um in series to VSS
     - an always-on reference that needs no IBIAS
   * - start-up MS1, keep-alive MS2
     - opamp33_bias
     - one and two fingers of pfet_g5v0d10v5, 0.42 um by 20 um, gates on KG, into VBC1 and IBIAS
     - start the VBC1 loop, and hold a small reference current while IBIAS is absent
   * - power-down
     - opamp33_power, opamp33_bias
     - the detector and twenty switches (see Power-down)
     - empty every node that holds charge on a p+ drain as VDDH falls

The rule is on the pair, not on the gate difference: M2 sees the difference plus M1's Vgs, because
the mirror gives M2 only what M1 draws (A1). The plan asked for p+ in n-well junction clamps. The
kit's pd2nw model does not solve in ngspice 45 (design review S6), so the clamps are thin nmos
diodes. They sit in an isolated p-well of their own, CW, which two cross-coupled thin nmos hold at
the lower gate: MWP conducts when GN is the higher gate and ties CW to GP, MWN the other way. With
the gates near each other (normal use) both selectors are off and CW stays within a few millivolts
of both gates. With the clamps' body on TAIL, as first drawn, the low gate's clamp had its source
0.23 V to 0.28 V below its body at opposite rails, and 0.32 V to 0.54 V with IBIAS absent (design
review B3). With CW on the lower gate the clamps' largest forward bias in every operating point is
under 6 mV (5.5 mV at ff_cold with OUT driven to VSS). In follower_start a clamp's drain junction
is forward by 0.18 V to 0.22 V for about 50 ns, while GN rises past GP faster than a selector turns
on. That is inside the thin class's 0.3 V, so on the schematic no clamp or selector counts as a
violation in any state of the stress bench. On the extracted top cell, pulling OUT to VSS and
letting it go fails that limit briefly.

The input resistors add 4kTR of each to the 1 MHz noise, which was already above its stretch row
(25.6 nV/rtHz at ss_hot without them, 27.7 nV/rtHz with them), and the loop bench at tt lost
6.2 degrees of phase margin when the protection came in (A4). A smaller resistor raises the clamp
current, which the resistors' preferred density of 100 uA/um of width already puts near 0.6 mA
for 5.73 um.

The start-up and keep-alive currents come from KG, a long thick pmos diode on about 4 MOhm of
res_xhigh_po, so they need neither IBIAS nor a series stack. The stacks of twelve thick pmos that
did this before had eleven inner p+ nodes each, which no power-down switch could reach. With IBIAS
absent the keep-alive keeps every bias branch conducting at about 1 % of its current, and the
block draws 1.7 uA to 3.0 uA from VDDH (tt, ss_hot and ff_cold, both inputs at 0 V or at VDDH). A
keep-alive of one finger was tried first. At ss_hot it let the VBC2 replica lift TAIL to 1.79 V
with both inputs at 0 V, which left M1's Vgd at 1.92 V, so the keep-alive has two fingers (M1's
Vgd in that state is then 0.35 V). The start-up was added after a supply ramp of the first design
stayed in the bias's zero-current state until VDDH reached 2.4 V (S7).

MN4, the sink of the VBP replica, took its gate from VBNH, which also carries the gates of the
thirty units of M10. On a ramp up VBP then came down after the VBC1 loop had started the tail, and
with INN at VDDH M1 pulled MIR down until M5 and M6 saw 2.45 V across gate and source at tt (2.26
V at ss_hot, 2.46 V at ff_cold) for about 40 ns (design review B2). MN4 now takes its gate from
VBPN, a diode of its own fed by MP4, and the largest Vgs of M5 and M6 on any ramp is 1.46 V (tt),
1.59 V (ss_hot) and 1.44 V (ff_cold). The weak pull-down of VBP that the earlier design had for this (MS3) is gone. The branch
adds one stack current (5 uA) to the supply.

Stress bench
------------

``kurstack/templates/benches/stress.spice.j2`` renders ``build/benches/stress.spice``. The
operating points hold the levels below (fractions of VDDH), IBIAS at 5 uA unless absent, and
2 pF on OUT.

.. list-table::
   :header-rows: 1

   * - state
     - INP
     - INN
     - other
   * - normal
     - VDDH/2
     - OUT
     - follower
   * - inp_low, inp_high
     - 0, VDDH
     - VDDH/2
     -
   * - inn_low, inn_high
     - VDDH/2
     - 0, VDDH
     -
   * - inp_high_inn_low, inp_low_inn_high
     - VDDH, 0
     - 0, VDDH
     -
   * - out_low, out_high
     - VDDH/2
     - OUT
     - OUT held at VSS or VDDH through 100 Ohm
   * - ibias_absent_low, ibias_absent_high
     - 0, VDDH
     - 0, VDDH
     - IBIAS absent
   * - ibias_absent_inp_high_inn_low, ibias_absent_inp_low_inn_high
     - VDDH, 0
     - 0, VDDH
     - IBIAS absent

Eleven transients follow. In follower_start the follower's output is pulled to VDDH through
100 Ohm from 1 us to 3 us and then let go (8 us in all). The ramps bring one supply up over 10 us,
the other 20 us after it is up, and take them down in reverse order (110 us in all, 100 ns steps),
in both orders (``ramp_vddh_first_*``, ``ramp_vddl_first_*``). The inputs sit at 0 V, VDDH/2 or
VDDH of the moment (``low``, ``half``, ``high``) or at opposite rails both ways
(``inp_high_inn_low``, ``inp_low_inn_high``), and IBIAS follows VDDH with 0.2 V of compliance. A
ramp starts with every node at 0 V (``uic``), which is the circuit's state with the supplies at
0 V.
The overstress figures hold for supplies that rise over 10 us, as these ramps do. A rise of 10 ns
fails, with most of VDDH across the thin mirror device M5 or M6 whose drain the trim code loads.

The control section reads the supply levels as ``vddh_level`` and ``vddl_level``. It used to read
them as ``vdd`` and ``vddl``, and after a transient ``$&vddl`` gave the node VDDL's whole vector
from the last plot, so the pwl list of VDDL was garbled and VDDL stood at its level through every
ramp. Nothing in the design drew from VDDL then, so no figure changed.
``test_stress_bench_reads_no_node_as_a_level`` holds the names apart.

The signoff bench prints ``violations`` and ``margin_mv`` for the overstress and stress_margin
rows and ``breakdown_violations`` for the project's row overstress_breakdown
(the gate, drain-source and reverse pairs in every state and along both ramps). The project's row
overstress_operating_points takes ``operating_point_violations`` from the stress_op bench, which
runs the same deck's operating points alone. The bench also prints,
for each group of the limit table (thin n, thin p, thick n, thick p, diode), the largest forward
bias of any device in any state, where it was and the group's limit, with the figure
``forward_GROUP_mv``. Every state runs at trim codes 0, 15, 16 and 31, with the set bits riding
on VDDL, and doc/trim.rst (Stress with the DAC) gives the figures with the DAC. Not in the bench
yet, and listed in signoff/pending: the p-well to deep n-well junctions (``brief:stress-wells``). The kit's diode_pw2dn in a deck settles the tail at −0.47 V with every
supply at 0 V and stops transients within picoseconds, so the wells are not in the decks.

Power-down
----------

When VDDH collapses faster than the bias can follow, every node that keeps its charge lifts the
p+ drains on it above their n-well at VDDH, and the thick class's forward limit is 0 V. The design
empties those nodes actively. The detector sits in opamp33_power:

.. list-table::
   :header-rows: 1

   * - device
     - size
     - connection
   * - MH
     - nfet_g5v0d10v5, 1 um by 1 um
     - diode from VDDH to HOLD
   * - CH
     - cap_mim_m3_1, 20 um by 20 um
     - HOLD to VSS
   * - MDP
     - pfet_g5v0d10v5, 2 um by 0.5 um
     - source and n-well on HOLD, gate VDDH, drain PD
   * - MDN
     - nfet_g5v0d10v5, 0.42 um by 4 um
     - gate VDDH, drain PD, source VSS
   * - MQ switches
     - nfet_g5v0d10v5, 0.42 um by 4 um
     - gate PD, from MIR, LA, LB and OUT1 (opamp33_power) and from VBPM, VBC1, VBC2, VBNH, VBPN,
       VBP, Z, IBIAS, KG, TAIL, T0, N0, X1 and Y2 (opamp33_bias) to VSS
   * - MQOUT
     - nfet_g5v0d10v5, 1 um by 1 um
     - gate PD, OUT to VSS
   * - MQB
     - nfet_g5v0d10v5, 2 um by 0.5 um
     - gate PD, OUT1 to OUT, across the compensation

HOLD charges to about a thick threshold below VDDH through MH and keeps its charge when VDDH falls,
because MH is then off. While VDDH is up MDN holds PD at VSS and MDP is off, so the switches carry
no current in normal use. Once VDDH is a thick threshold below HOLD, MDP takes PD up to HOLD, and
below MDN's threshold nothing holds it down. In the ramps PD rises while VDDH passes about 0.9 V to
0.75 V at tt, and HOLD falls from 2.2 V to 1.63 V as it charges PD's gates, which still leaves
every switch with 1.6 V of gate drive down to VDDH = 0 V. The switches take the n+ nodes under the
cascodes (TAIL, T0, N0, X1, Y2) down with the p+ nodes, because otherwise a gate that falls couples
them below VSS, and MQB shorts OUT1 to OUT so that neither is dragged below VSS through CC while the
other is emptied.

Each attempt was run through the whole stress bench at the three corners with ``kurstack stress``
on its rendered cells, every one with the well selector and the VBP branch above. Attempt 5 is the
design of commit d39304a and ran with that commit's bench. Attempts 1 to 4 ran with the bench
before its VDDL ramp was mended, which no figure here depends on, because nothing draws from VDDL. The largest
forward bias is given for the ramps down alone (from 60 us in ``ramp_vddl_first_*`` and from 90 us
in ``ramp_vddh_first_*``), as thick n and thick p at tt, ss_hot and ff_cold. Supply current and
loop figures are from the supply and loop benches on the same cells, and the offset is the
follower's in the normal state at tt.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - violations (tt, ss_hot, ff_cold)
     - largest forward on the ramps down, thick n / thick p (V)
     - supply (uA), least UGF (MHz), least PM (deg)
   * - before
     - no power-down, three series stacks of twelve thick pmos, bench with the new states
     - 1993, 2047, 1969
     - 0.13 / 0.53, 0.09 / 0.56, 0.22 / 0.46
     - 221.3, 227.6, 225.5 (898f168); 13.5; 66.0
   * - 1
     - switches of 1 um by 0.5 um on the p+ nodes (VBPM, VBC1, VBC2, VBNH, VBPN, VBP, Z, IBIAS, KG,
       MIR, LA, LB, OUT1) and 2 um by 0.5 um on OUT, MDN 0.42 um by 20 um, keep-alive of one finger
     - 1939, 1836, 1892
     - 0.39 / 0.004, 0.30 / 0.004, 0.35 / 0.005
     - 223.5, 231.9, 224.2; 13.46; 65.6
   * - 2
     - VBC2 without a switch, the switches 0.42 um by 1 um, MDN 0.42 um by 4 um
     - 1887, 1900, 1855
     - 0.38 / 0.41, 0.22 / 0.34, 0.33 / 0.38
     - 223.5, 231.9, 224.2; 13.46; 65.6
   * - 3
     - switches 0.42 um by 4 um, OUT's 1 um by 1 um, also on VBC2 and on the n+ nodes TAIL, T0, N0,
       X1 and Y2, keep-alive of two fingers
     - 2001, 1716, 2000
     - 0.28 / 0.04, 0.25 / 0.015, 0.31 / 0.08
     - 225.8, 233.8, 227.4; 13.55; 65.65
   * - 4
     - attempt 3 with the switches of attempt 1
     - 2000, 1998, 1981
     - 0.12 / 0.02, 0.09 / 0.007, 0.11 / 0.05
     - 225.8, 233.8, 227.4; 13.55; 65.64
   * - 5
     - attempt 3 with the bridge MQB from OUT1 to OUT (the design)
     - 2004, 1661, 2018
     - 0.068 / 0.031, 0.063 / 0.010, 0.085 / 0.073
     - 225.8, 233.8, 227.4; 13.55; 65.64

The follower's offset in the normal state is −98.4 uV at tt in every attempt, because the
switches are off. Attempt 1 took the p+ nodes to VSS, but switching VBC2 and VBC1 hard dragged
what hangs below them: the VBC2 replica's p-well Y2 went 0.44 V below TAIL, TAIL went 0.39 V below
VSS, and at ss_hot the one-finger keep-alive left M1's Vgd at 1.92 V with IBIAS absent. Attempt 2
left VBC2 alone, whose p+ drain MP2 then rose 0.41 V above VDDH. Attempt 3 switched the n+ nodes
under the cascodes too and slowed the switches, which brought everything below 0.1 V but OUT1,
which CC dragged 0.28 V below VSS whenever OUT was emptied first. Attempt 4's fast switches made
the coupling through CC and through PD's gates worse. Attempt 5, the design, shorts OUT1 to OUT
while both are emptied, and is the best of the five: on the ramps down no junction is forward by
more than 85 mV at any corner, where the design without a power-down had 0.56 V.

The count does not fall, because every node held at VSS is still pulled a few millivolts below it
while VDDH falls. As the n-wells fall at 0.33 V/us they draw C·dV/dt through the junction and
gate capacitance of every node below them, and a switch of resistance R holds such a node at
−C·dV/dt·R. OUT's node is the clearest case. M9's drain junction, a few hundred femtofarads by
estimate, draws some 50 nA to 100 nA, which M10 and MQOUT hold at about −1 mV before the switches
turn on and 2.2 mV (ss_hot) to 7.2 mV (ff_cold) below VSS after, and each of the 86 or so terminal
pairs on OUT then counts once in each ramp. To hold a node within the checker's 1 uV of VSS the switch would need under a few ohms on OUT and
under a few hundred ohms on the smallest bias node, and a stronger switch only moves the charge
faster into its neighbours (attempt 4). A node that has a p+ drain in the VDDH well and an n+ drain
in the substrate must end each ramp down at exactly 0 V from above, with nothing to source current
into it once VDDH is below a threshold. By this analysis the row can't be met with a 0 V forward
limit held to 1 uV along a 10 us ramp, and it stays listed with the figures of attempt 5. Of its
violations 1998, 1655 and 2012 lie on the ramps down. The rest are on the ramps up and in
follower_start:

- M4's drain (OUT1) 0.36 V below its body N2 at tt (0.25 V at ss_hot, 0.32 V at ff_cold) at
  VDDH near 1.2 V on a ramp up with both inputs at VDDH. The inputs lift TAIL and N2 through the
  VBC2 replica before M8 conducts, and OUT1 is then charged through M4's drain junction. A start
  current from KG into VBPN, tried with two and six fingers, did not move it, because below a
  thick threshold of VDDH no pmos of the bias conducts.
- M8's drain (OUT1) 0.09 V above VDDH, and LB 0.04 V above it, when OUT is pulled to VDDH in
  follower_start, because CC couples the rise of OUT into OUT1 while M6 and M8 already hold OUT1 at
  VDDH.
- PD 34 mV to 41 mV above HOLD at the start of a ramp up, coupled through the gates of MDN and MDP
  before MH conducts.

Results
-------

From ``kurstack stress`` on the schematic of attempt 5, which ``signoff run`` at commit d39304a
repeats. The rows
overstress_operating_points and overstress_breakdown are met at every corner, and the overstress
row is not.

.. list-table::
   :header-rows: 1

   * - corner
     - violations
     - of them in operating points
     - gate, drain-source or reverse
     - margin (mV)
     - largest forward, thin n / thin p / thick n / thick p (V)
   * - tt
     - 2004
     - 0
     - 0
     - 357.6
     - 0.208 / 0.039 / 0.360 / 0.091
   * - ss_hot
     - 1661
     - 0
     - 0
     - 364.4
     - 0.180 / 0.038 / 0.253 / 0.090
   * - ff_cold
     - 2018
     - 0
     - 0
     - 301.4
     - 0.219 / 0.066 / 0.321 / 0.091

The smallest margin is M2's Vgs at the end of a ramp up at tt (1.59 V), M5's at ss_hot (1.59 V)
and M1's at ff_cold (1.65 V), so the stress_margin stretch row is met. From commit 010c0f9 the
sizing counts the impact-ionization current of M10, which shortens RZ from 4.36 um to 4.28 um.
``signoff run`` at commit 8fe1e8c then gives 2006, 1664 and 2008 violations, the same largest
forward biases within 2 mV, and a margin of 357.5, 364.4 and 202.5 mV: at ff_cold M2's Vgs
reaches 1.75 V at the end of the VDDH ramp up with both inputs at VDDH
(ramp_vddl_first_high). ``kurstack stress`` at ff_cold on the same cells with RZ set back to
4.36 um gives 2018 violations and M1's 1.65 V again, so the margin at ff_cold moves by 0.1 V with a
2 % change of RZ, and it stays 0.2 V inside the thin class. Before the VBP branch it was
M5's Vgs at the end of a ramp up (1.91 V at tt), and 2.45 V once the ramps at opposite rails were in
the bench.

Before the power-down, five designs were run through the transients (with the earlier 18 states),
each at the three corners with ``kurstack stress`` on the rendered cells (attempts 1 and 2 with a
deck of the transients alone, whose operating points add nothing):

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - violations (tt, ss_hot, ff_cold)
     - result
   * - 1
     - the design without ramp clamps
     - 993, 1105, 966
     - MR5's Vds reaches 2.45 V and M5/M6's Vgs 2.31 V at the end of a ramp up
   * - 2
     - diode-connected thick pmos from VDDH to Z (MCZ) and to MIR
     - 1021, 1119, 1009
     - no gate, drain-source or reverse violation (margin 209 mV), but the MIR clamp leaks 150 nA
       to 460 nA into the mirror in normal use and moves the follower's offset by 0.5 mV to
       1.4 mV, so it was taken out
   * - 3
     - MCZ, and a thick and a thin pmos diode in series from VDDH to MIR
     - 1043, 1157, 1017 with devices of 2 um by 1 um; 1009, 1157, 1015 with two fingers of 5 um
       by 0.5 um each
     - the stack leaks under 1 nA, but holds MIR only to 2.3 V below VDDH
   * - 4
     - MCZ, and the start-up stack as twelve thick nmos (gates on VDDH) sinking from VBPM, so that
       the pmos mirror and VBP start before the tail
     - 1197, 1295, 1201
     - worse: the stack's inner nodes run away on the ramps (reverse Vbs of 9.9 V, which the
       kit's models do not bound), and 16 violations appear in the operating points
   * - 5
     - MCZ, and a weak pull-down of VBP (twelve thick pmos of 0.42 um by 20 um in series, gates
       on VSS), so that M7 conducts before the bias loop is up
     - 1115, 1235, 1087
     - no gate, drain-source or reverse violation; the stack's own nodes add forward junctions at
       power-down; replaced since by the VBP branch

``make -C studies/stress JOBS=3`` at commit d39304a runs the whole bench of attempt 5 outside CI at two more points
and on the extracted opamp33_input and opamp33_load (with the other cells as schematics), and the
M3 variant of the cascode-gate fault at the three corners:

.. list-table::
   :header-rows: 1

   * - run
     - violations
     - margin (mV)
     - smallest margin
   * - ss, 3.0 V, −40 C
     - 1902
     - 43.0
     - M2's Vgs 1.907 V at the end of a ramp up (``ramp_vddl_first_high``)
   * - tt, 3.3 V, 125 C
     - 1554
     - 344.8
     - M5's Vgs 1.605 V on a ramp up at opposite rails
   * - extracted input and load, tt
     - 1962
     - 367.8
     - M2's Vgd 1.582 V on a ramp up at opposite rails
   * - extracted input and load, ss_hot
     - 1966
     - 446.5
     - M2's Vgd 1.504 V on a ramp down at opposite rails
   * - extracted input and load, ff_cold
     - 1960
     - 303.0
     - M2's Vgd 1.647 V on a ramp up at opposite rails

No gate, drain-source or reverse pair is past its limit in any of these runs. At ss, −40 C the
margin is 43 mV, short of the stretch row's 100 mV, from M2 at the end of a ramp up with both
inputs at VDDH. That point is a check point outside the specification's corners, so no row judges
it.

With one input at 0 V and the other at VDDH/2 the clamps hold the low gate 0.36 V to 0.48 V above
0 V, and with the bleed M2's Vgd is −0.67 V (tt), −0.84 V (ss_hot) and −0.57 V (ff_cold) in the
schematic of attempt 5, where the first review found −2.04 V to −2.35 V without it (A2).

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - cascode_gate_to_rail
     - M7's gate on VDDH in the load template and layout
     - spec:overstress_operating_points on the schematic, because the overstress row fails
       without the fault
   * - limit_classes_swapped
     - thin and thick numbers of limits.toml exchanged
     - ``pytest tests/test_stress.py``, which prints
       ``FAILED tests/test_stress.py::test_thin_pair_at_its_limit[vgs-nfet_01v8]``
   * - bleeds_removed
     - RB1 and RB2 taken out of the input template and its layout
     - meant for spec:overstress_breakdown on the schematic, and not caught (listed in
       signoff/pending)

bleeds_removed was written against the design before the VBP branch. There M5's Vgs passed
1.95 V at the end of a ramp up at tt without the bleeds (2.05 V, where it stayed at 1.27 V with
them). With VBP settling first, MIR no longer dips on a ramp, and without the bleeds the
breakdown count stays 0 at every corner: the largest Vgs or Vgd of a thin device is 1.62 V (tt),
1.80 V (ss_hot) and 1.72 V (ff_cold). The bleeds still do their work. With INP at 0 V and INN at
VDDH/2, N2 floats up to 1.82 V (tt) to 1.96 V (ss_hot) without them, against 1.07 V to 1.23 V with
them, and M2's Vgd rises from 0.87 V to 1.60 V at ss_hot. That is still inside 1.95 V, because the
gate clamps hold the low gate 0.36 V above VSS and the tracking VBC2 sits at 1.67 V, so no row
catches the fault and the design is not changed to make one.

The M3 variant of the first fault, run by ``make -C studies/stress``, is caught too: at 9962753 it
gave 40, 32 and 48 violations in the operating points at tt, ss_hot and ff_cold, with M1's Vgd at
2.41 V, 2.29 V and 2.57 V with IBIAS absent and both inputs at 0 V. In the design of attempt 5 it
fails the breakdown count as well, with M5's Vgs at 2.79 V (tt) and 3.09 V (ff_cold) at the end of
a ramp up and M1's Vgd at 2.40 V (ss_hot) with IBIAS absent. M3 on VDDH lets N1 follow its gate, and with the pair off nothing
holds it below. The first review found the variant not caught because it looked at the normal
state only (R2).
