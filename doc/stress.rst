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
   * - start-up MS1, keep-alive MS2
     - opamp33_bias
     - twelve pfet_g5v0d10v5 of 0.42 um by 20 um in series each, gates on VSS
     - start the VBC1 loop, and hold a small reference current while IBIAS is absent

The rule is on the pair, not on the gate difference: M2 sees the difference plus M1's Vgs, because
the mirror gives M2 only what M1 draws (A1). The plan asked for p+ in n-well junction clamps. The
kit's pd2nw model does not solve in ngspice 45 (design review S6), so the clamps are thin nmos
diodes in the pair's p-well. Their junctions sit on TAIL, one Vgs of the conducting pair device
below both gates, so no clamp junction forward-biases, and their gate oxide sees only the clamped
difference. The smallest margin of the design is a clamp's reverse Vbs (1.74 V at ff_cold).

The input resistors add 4kTR of each to the 1 MHz noise, which was already above its stretch row
(25.6 nV/rtHz at ss_hot without them, 27.7 nV/rtHz with them), and at 2 kOhm their pole costs
about 6 degrees of phase margin (A4). A smaller resistor raises the clamp current, which the
resistors' preferred density of 100 uA/um of width already puts near 0.6 mA for 5.73 um.

With IBIAS absent the keep-alive stack keeps every bias stack conducting at about 1 % of its
current (the block then draws 1.1 uA to 2.2 uA from VDDH), so the tail and the pair's drains follow the inputs with a real current: with both inputs
at VDDH they sit 0.59 V to 1.22 V below the gates (second review, case 3). The start-up stack was
added after a supply ramp of the first design stayed in the bias's zero-current state until VDDH
reached 2.4 V (S7).

Stress bench
------------

``kurstack/templates/benches/stress.spice.j2`` renders ``build/benches/stress.spice``. Each state
is an operating point with the levels below (fractions of VDDH), IBIAS at 5 uA unless absent, and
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

Not in the bench yet, each listed in signoff/pending: the two supply-ramp orders
(``brief:stress-ramps``), the follower whose output starts at VDDH
(``brief:stress-follower-start``), the trim codes 0, 15, 16 and 31 (``brief:review2-case2``) and
the p-well to deep n-well junctions (``brief:stress-wells``). Transient ramps of the first design
stopped in ngspice with "timestep too small" and showed junctions forward-biased by up to 0.5 V at
power-down, where the nodes keep their charge after the bias has gone. The kit's diode_pw2dn in a
deck settles the tail at −0.47 V with every supply at 0 V and stops transients within
picoseconds, so the wells are not in the decks.

Results
-------

From ``signoff run signoff/opamp33.toml`` on the schematic at commit 9962753 (the top cell is not
laid out), and from ``make -C studies/stress`` at the same commit for the other rows.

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

The study's runs at ss, −40 C and at tt, 125 C hold every state of the bench, the opposite-rail and
one-input-low states among them. With one input at 0 V and the other at VDDH/2 the clamps hold the
low gate 0.37 V to 0.49 V above 0 V, and with the bleed M2's Vgd is −0.67 V (tt), −0.84 V (ss_hot)
and −0.57 V (ff_cold), −0.50 V at ss, −40 C and −0.88 V at tt, 125 C, where the first review
found −2.04 V to −2.35 V without it (A2). With the inputs at opposite rails M2's Vgs equals the
clamp's reverse Vbs in the table, 1.60 V to 1.74 V.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - cascode_gate_to_rail
     - M7's gate on VDDH in the load template and layout
     - spec:overstress on the schematic
   * - limit_classes_swapped
     - thin and thick numbers of limits.toml exchanged
     - ``pytest tests/test_stress.py``, which prints
       ``FAILED tests/test_stress.py::test_thin_pair_at_its_limit[vgs-nfet_01v8]``

The M3 variant of the first fault, run once by ``make -C studies/stress``, is caught too: 40, 32
and 48 violations at tt, ss_hot and ff_cold, with M1's Vgd at 2.41 V, 2.29 V and 2.57 V with IBIAS
absent and both inputs at 0 V. M3 on VDDH lets N1 follow its gate, and with the pair off nothing
holds it below. The first review found the variant not caught because it looked at the normal
state only (R2).
