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

Three additions keep the thin devices inside their class in the overload states.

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
     - 4 fingers of nfet_01v8, 5 um by 0.5 um, each diode-connected, body on TAIL
     - hold the pair's gate difference at 0.75 V to 1.1 V
   * - bleeds RB1, RB2
     - opamp33_input
     - res_xhigh_po, 0.35 um by 135 um, about 1 MOhm, N1 and N2 to TAIL
     - keep M3 and M4 conducting while their pair device is off
   * - ramp clamp MCZ
     - opamp33_bias
     - diode-connected pfet_g5v0d10v5, 2 um by 1 um, from VDDH to Z
     - holds MR5's drain within a thick threshold of VDDH while the bias starts
   * - pull-down MS3
     - opamp33_bias
     - twelve pfet_g5v0d10v5 of 0.42 um by 20 um in series, gates on VSS, from VBP to VSS
     - keeps M7 and M8 conducting while the bias starts, so the pair cannot pull MIR far below
       VDDH
   * - start-up MS1, keep-alive MS2
     - opamp33_bias
     - twelve pfet_g5v0d10v5 of 0.42 um by 20 um in series each, gates on VSS
     - start the VBC1 loop, and hold a small reference current while IBIAS is absent

The rule is on the pair, not on the gate difference: M2 sees the difference plus M1's Vgs, because
the mirror gives M2 only what M1 draws (A1). The plan asked for p+ in n-well junction clamps. The
kit's pd2nw model does not solve in ngspice 45 (design review S6), so the clamps are thin nmos
diodes in the pair's p-well. Their junctions sit on TAIL, one Vgs of the conducting pair device
below both gates, so no clamp junction forward-biases in the operating points (on a ramp up one
does for a moment, see below), and their gate oxide sees only the clamped difference. The smallest
margin of the operating points is a clamp's reverse Vbs (1.74 V at ff_cold).

The input resistors add 4kTR of each to the 1 MHz noise, which was already above its stretch row
(25.6 nV/rtHz at ss_hot without them, 27.7 nV/rtHz with them), and the loop bench at tt lost
6.2 degrees of phase margin when the protection came in (A4). A smaller resistor raises the clamp current, which the
resistors' preferred density of 100 uA/um of width already puts near 0.6 mA for 5.73 um.

With IBIAS absent the keep-alive stack keeps every bias stack conducting at about 1 % of its
current (the block then draws 1.1 uA to 4.0 uA from VDDH), so the tail and the pair's drains
follow the inputs with a real current: with both inputs at VDDH they sit 0.59 V to 1.22 V below
the gates (second review, case 3). The start-up stack was
added after a supply ramp of the first design stayed in the bias's zero-current state until VDDH
reached 2.4 V (S7).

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

Seven transients follow. In follower_start the follower's output is pulled to VDDH through
100 Ohm from 1 us to 3 us and then let go (8 us in all). The ramps bring one supply up over 10 us,
the other 20 us after it is up, and take them down in reverse order (110 us in all, 100 ns steps),
with both inputs at 0 V, VDDH/2 or VDDH of the moment and IBIAS following VDDH with 0.2 V of
compliance, in both orders (``ramp_vddh_first_*``, ``ramp_vddl_first_*``). A ramp starts with
every node at 0 V (``uic``), which is the circuit's state with the supplies at 0 V.

The signoff bench prints ``violations`` and ``margin_mv`` for the overstress and stress_margin
rows, and ``operating_point_violations`` for the project's own row overstress_operating_points,
which holds the operating points alone. Not in the bench yet, each listed in signoff/pending: the
trim codes 0, 15, 16 and 31 (``brief:review2-case2``) and the p-well to deep n-well junctions
(``brief:stress-wells``). The kit's diode_pw2dn in a deck settles the tail at −0.47 V with every
supply at 0 V and stops transients within picoseconds, so the wells are not in the decks.

Results
-------

From ``signoff run signoff/opamp33.toml`` on the schematic at commit 898f168 (the top cell is
not laid out). The operating points meet the row, and the transients do not.

.. list-table::
   :header-rows: 1

   * - corner
     - violations
     - of them in operating points
     - gate, drain-source or reverse
     - margin (mV)
   * - tt
     - 1115
     - 0
     - 0
     - 38.7
   * - ss_hot
     - 1235
     - 0
     - 0
     - 240.2
   * - ff_cold
     - 1087
     - 0
     - 0
     - 60.7

Every violation is a forward-biased junction, and the smallest margin is M5's Vgs at the end of a
ramp up (1.91 V at tt, 1.89 V at ff_cold), which leaves the stress_margin stretch row unmet at tt
and ff_cold. 93 % to 96 % of the violations lie on the ramps down. There the bias stops below about 1 V of VDDH, its nodes keep their
charge, and as VDDH falls to 0 V the p+ drains of the thick pmos on them (MP1, MP3, the start-up
and keep-alive stacks) forward-bias by up to 0.56 V. On the ramps up a gate clamp's source sits up
to 0.60 V below the tail and M4's drain 0.32 V below its body for a moment, and in follower_start
M8's drain rises 0.09 V above VDDH when OUT is pulled up.

Five designs were run through the transients, each at the three corners with ``kurstack stress``
on the rendered cells (attempts 1 and 2 with a deck of the transients alone, whose operating
points add nothing):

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
       power-down; taken into the design

The design keeps MCZ and the pull-down of attempt 5, which also take the operating points' figures
below unchanged. The attempts left before it are in the table for the record. By analysis, a node
with no path to VSS keeps its charge when the supply collapses, so no bias or clamp of this design
can hold the thick class's 0 V forward limit on the ramps down; that needs the n-wells of those
pmos switched to the highest of VDDH and their own drains, which is not designed. The overstress
row stays open with these figures.

The operating points, held alone, give:

.. list-table::
   :header-rows: 1

   * - run
     - violations
     - margin (mV)
     - smallest margin
   * - tt, 3.3 V, 27 C
     - 0
     - 265.4
     - MCN reverse Vbs 1.685 V, inputs at opposite rails
   * - ss_hot, 3.0 V, 125 C
     - 0
     - 349.3
     - MCN reverse Vbs 1.601 V, inputs at opposite rails
   * - ff_cold, 3.6 V, −40 C
     - 0
     - 210.1
     - MCN reverse Vbs 1.740 V, inputs at opposite rails
   * - ss, 3.0 V, −40 C
     - 0
     - 210.8
     - MCN reverse Vbs 1.739 V, inputs at opposite rails
   * - tt, 3.3 V, 125 C
     - 0
     - 339.5
     - MCN reverse Vbs 1.611 V, inputs at opposite rails
   * - extracted opamp33_input and opamp33_load, tt
     - 0
     - 265.4
     - as on the schematic; 49 C and 2 R of the extraction passed over
   * - extracted opamp33_input and opamp33_load, ss_hot
     - 0
     - 349.3
     - as on the schematic
   * - extracted opamp33_input and opamp33_load, ff_cold
     - 0
     - 210.1
     - as on the schematic

The first three rows are from ``signoff run`` at commit 9962753, before the transients were in the
bench, and the others from ``make -C studies/stress`` at the same commit, whose deck then held the
operating points only. The study's runs at ss, −40 C and at tt, 125 C hold every operating point,
the opposite-rail and one-input-low states among them. With one input at 0 V and the other at
VDDH/2 the clamps hold the low gate 0.37 V to 0.49 V above 0 V, and with the bleed M2's Vgd is
−0.67 V (tt), −0.84 V (ss_hot) and −0.57 V (ff_cold), −0.50 V at ss, −40 C and −0.88 V at tt, 125 C,
where the first review found −2.04 V to −2.35 V without it (A2). With the inputs at opposite rails
M2's Vgs equals the clamp's reverse Vbs in the table, 1.60 V to 1.74 V.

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

The M3 variant of the first fault, run once by ``make -C studies/stress``, is caught too: 40, 32
and 48 violations at tt, ss_hot and ff_cold, with M1's Vgd at 2.41 V, 2.29 V and 2.57 V with IBIAS
absent and both inputs at 0 V. M3 on VDDH lets N1 follow its gate, and with the pair off nothing
holds it below. The first review found the variant not caught because it looked at the normal
state only (R2).
