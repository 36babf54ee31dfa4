Design review
=============

The plan of opamp33 had one design review before any design work, and a second list of cases was raised
later by reading the plan and the specification. Each finding is kept here with its failing case,
its severity, the fix taken into the plan or the design, and the test or run that covers it. A
finding whose test or run belongs to a part that is not built yet is marked "not run yet" and has a
``brief:review-...`` row in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Complement inverters of thin devices on VDDL see 1.98 V at ff_cold against the thin-oxide
       limit of 1.95 V, so overstress fails at ten devices at any trim code.
     - high
     - The inverters are thick devices, which must still switch fully at VDDL = 1.62 V, ss,
       −40 C. No thin device sits across VDDL or a TRIM pin.
     - ``tests/test_stress.py::test_thin_inverter_and_body_on_source_clamps_fail``: a thin
       inverter on 1.96 V reports violations. The DAC's inverters are thick (opamp33_trim), and
       the stress bench at ff_cold runs every state at VDDL = 1.98 V and codes 0, 15, 16 and 31
       (doc/trim.rst, Stress with the DAC).
   * - R2
     - A cascode-gate fault placed on M3 is not caught, because M5 clamps M3's drain near
       VDDH − 1.2 V and M1 keeps its Vds under 1.1 V at every corner.
     - high
     - The fault is placed on M7's gate. M7 turns off and M5/M6 see a Vgs of about −2.2 V (tt)
       to −2.4 V (ff_cold).
     - The fault cascode_gate_to_rail fails the project's row overstress_operating_points in
       ``signoff run`` (the overstress row fails without the fault, see doc/stress.rst). The M3
       variant,
       run once by ``make -C studies/stress`` at commit 9962753, is caught as well in this design:
       40, 32 and 48 violations at tt, ss_hot and ff_cold, all in the state with IBIAS absent
       and both inputs at 0 V, where nothing holds N1 below M3's gate (doc/stress.rst).
   * - R3
     - With a fixed VBC2 and the cascodes' body effect of about 0.4 V, the pair's drains sit at
       1.26 V to 1.35 V. At a common mode of 1.9 V the pair's Vds falls to 0.05 V and the
       unity-gain frequency to 5.7 MHz at ss_hot. M0 and M5/M6 are left with 0.05 V to 0.3 V.
     - high
     - VBC2 follows the tail through a replica level shift, and VBC1 and VBP come from replica
       stacks at the shielded device's current density and body bias.
     - The sizing writes Vds − Vdsat of M0, M0C, M1/M2, M3/M4, M5/M6 and M7/M8 at the three corners
       and at both ends of the common-mode range, and holds each at 0.1 V or more
       (``tests/test_sizing.py``). ``tests/test_agreement.py`` compares the same figures with
       ngspice's operating point at the three corners and holds them there too. The smallest
       predicted figure at VDDH/2 is 0.135 V (M0, ff_cold). The common-mode sweep
       (``make -C studies/cm_sweep``, run once outside CI) runs the loop bench and the follower's
       operating point from 1.3 V to 1.9 V at ss_hot 3.0 V, ff_cold 3.6 V and tt 3.6 V. Its
       result is in the table below this one.
   * - R4
     - With a fixed VBC2, an input at a rail drives the pair's Vgd to 1.99 V (tt, 3.3 V) and
       2.31 V (ff_cold, 3.6 V), and a stress bench with the inputs at VDDH/2 would not see it.
     - medium
     - The tracking VBC2 bounds Vgd. The stress bench adds overload states: each input at 0 V and
       at VDDH, the output at each rail, a follower that starts at OUT = VDDH, and IBIAS absent.
     - The stress bench at ff_cold, signoff run at commit 9962753: no violation in the overload
       states, smallest margin 210 mV (a gate clamp's reverse Vbs, inputs at opposite rails).
       The follower let go from VDDH (in the bench since commit a796fbf) raises M8's drain 0.09 V
       above VDDH, a forward junction that keeps the overstress row open with the ramps
       (doc/stress.rst).
   * - R5
     - A code search repeated at every corner hides the drift of Iunit/gm1. A part trimmed once
       at 27 C with an offset of 2.5 mV shows −0.58 mV at 125 C, while the per-corner search
       reports under 0.25 mV.
     - high
     - The bench searches at 27 C and 3.3 V in the sample's own process and holds the code at
       the corner. The unit current comes from a replica of the input device, so the correction
       moves by under 8 % over temperature.
     - The trim bench holds the code at every corner (30 samples, doc/trim.rst). In
       ``make -C studies/trim_replica`` the replica's held offsets stay under 0.24 mV in 30 samples
       at ss_hot and ff_cold, where a unit current fixed as a share of IBIAS leaves 0.63 mV and two
       samples over 0.5 mV at ss_hot.
   * - R6
     - The limit table had no class for the poly resistor RZ, and an extracted netlist adds R and
       C elements without a model, so the checker would stop on every netlist.
     - medium
     - A poly class cited from the kit's resistor pages. Model-less R and C elements are counted
       and passed over by type, and an unknown model still fails.
     - ``make -C studies/stress``: the stress bench on the extracted opamp33_input and
       opamp33_load at three corners, 0 violations, 49 C and 2 R passed over.
       ``tests/test_stress.py`` holds the made-up model nokit_nfet, an unparsed line and a missing
       node as errors.
   * - R7
     - The stress margin is stuck at 0 mV, because a body tied to its source sits exactly on the
       thick class's forward-bias limit of 0 V.
     - low
     - The margin is taken only over terminal pairs on different nets, and forward Vbs is judged
       pass or fail.
     - ``tests/test_stress.py::test_tied_body_keeps_the_margin``: a tied-body thick device and
       a thin device at 1.80 V report 150 mV.
   * - R8
     - A phase-margin window of 60 to 75 degrees, set so that the quarter-CC fault would bite,
       weakens the design for a fault.
     - medium
     - No upper bound on the phase margin. The target is at least 65 degrees after extraction.
       The fault scales only CC's value and keeps RZ, and an uncaught fault is listed, never
       designed for.
     - The sizing's targets hold the phase margin at 65 degrees or more and set no ceiling
       (``tests/test_sizing.py``). The loop model of the sizing is compared with a hand calculation
       (ugf 15.9 MHz, PM 83.7 degrees, and 5.7 degrees less without RZ) in
       ``tests/test_sizing.py``. ``tests/test_benches.py`` runs the loop bench with CC and with
       CC/4 at the three corners against the two-pole hand model (table below). The fault
       ``comp_cap_quarter`` is caught by ``signoff run`` with 26.9 to 39.2 degrees.
   * - R9
     - A 20/1 pair at 10 uA a side can't meet the noise stretch rows: about 282 nV/rtHz at
       1 kHz (row 150) and 23 to 28 nV/rtHz at 1 MHz (row 20).
     - low
     - The tail rises to 30 uA and the pair's area to about three times. Rows still out of reach
       are printed as unmet with the best figure.
     - The sizing chooses the pair from the noise rows at ss_hot and states what it gives up: it
       predicts 200 nV/rtHz at 1 kHz and 23.5 nV/rtHz at 1 MHz, because the pair's area is bounded
       by its own right-half-plane zero (see below) and the mirror adds about as much white noise as
       the pair. The noise bench gives 183 nV/rtHz at 1 kHz and 25.6 nV/rtHz at 1 MHz at
       ss_hot (commit f01fe89), so both stretch rows stay unmet. The pair alone gives 152 and
       21.9 nV/rtHz in the noise bench against 167 and 20.3 nV/rtHz from the hand formula
       (``tests/test_benches.py``, within 25 %).
   * - R10
     - Five full rebuilds for the faults would pass the CI time limit.
     - medium
     - Make targets for each stage, used as the faults' builds (``make layout CELL=...`` remakes
       one cell's layout).
     - ``.ci/run`` timed on two cores and recorded in the README: 7 min 47 s at commit e9c9aab
       with the device sweeps, the sizing of both designs, the two drawn cells, seven benches at
       three corners and two faults. The fault comp_cap_quarter renders only opamp33_comp
       (``kurstack render --cell``). The timing must be taken again as each fault is added.
   * - R11
     - ``reset`` in ngspice 45 draws new kit mismatch, so a code search that resets between
       codes trims a different sample at every step.
     - medium
     - Outside signoff a search changes only the TRIM sources with ``alter``, and one sample is
       drawn for each reset.
     - ``tests/test_trim_sample.py``: seed 7's untrimmed offset repeats to within 1 uV after five
       code changes made with ``alter``, and one more ``reset`` draws another sample.

Second review
-------------

These cases were found by reading the plan and the specification. Each was checked with the
shortest simulation that would show it, in the decks of ``studies/second_review`` (run with
``make -C studies/second_review``). There the parts not built yet are stood in by ideal sources: a
replica-biased thin tail under a thick cascode, VBC2 and VBP set as the plan's replicas would set
them, and the trim units as ideal sinks of 50 nA. The figures below are from that run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - With VDDH = 3.6 V, INP at VDDH and INN at 0 V, M1 is off, the mirror gives M2 no
       current and the tail falls to VSS, so M2's Vgs reaches the whole supply. With INN at 1.8 V
       the mirror makes M1 carry half the tail and M2 still sees about 2.4 V. No cascode bias
       cures either state, and the overload list never set the inputs to opposite rails.
     - high
     - Series resistors at the inputs and anti-parallel clamps between the pair's gates. The
       later review (A1) showed that the rule is on the pair's Vgs and Vgd, and that thick MOS
       clamps leave M2 at 1.96 V to 2.37 V, so the plan took p+ in n-well junction clamps. The
       kit's pd2nw model does not solve in ngspice 45 (S6), so the design takes thin nmos diodes
       (4 fingers of 5 um by 0.5 um a side) in the pair's p-well, body on TAIL, with 2 kOhm
       resistors. The stress bench has both opposite-rail states.
     - Held in the study at ff, −40 C, 3.6 V: M2's Vgs is 3.60 V (INN at 0 V) and
       2.43 V (INN at 1.8 V), and M1's Vgd is −2.15 V with a fixed VBC2. In the design, signoff
       run at commit 9962753: M2's Vgs is 1.69 V (tt), 1.60 V (ss_hot) and 1.74 V (ff_cold) with
       the inputs at opposite rails, and the clamps hold the gate difference at 0.75 V to 1.1 V.
       The junction form stays listed as ``brief:input-protection-junction``.
   * - 2
     - At VDDH = 3.6 V with INN at 0 V and INP at 1.8 V, the end trim code that
       steers all 31 units to LB pulls LB towards VSS while the mirror is off, and the thin M6
       takes nearly the whole supply across its drain and source. At the mid code the mirror
       holds the node, so a stress bench without a code would pass.
     - high
     - The diode-connected thick clamps MC5 and MC6 from VDDH to LA and LB, off in
       normal use, are part of opamp33_load. Every stress state must run at codes 0, mid and 31.
     - Held in the study: M6's Vsd is 3.60 V without the clamps and 1.19 V (ff) to
       1.29 V (ss) with them, at −40 C and code 31. At code 0 it is 0.43 V either way. The states
       at codes 0 and 31 wait for the trim DAC and the stress bench
       (``brief:review2-case2``).
   * - 3
     - With IBIAS absent and VBC2 pulled to VSS as protection, an input at VDDH sees
       the pair's tail and drains near VSS, so the thin gates take the whole supply. The bench
       ran this state and both ramps only with the inputs at VDDH/2.
     - high
     - The protection must hold the tail and both pair drains within 1.95 V of the
       gates with a real current above the junction leakage at 125 C (at VDDH = 3.6 V and inputs
       at VDDH, between 1.65 V and 1.95 V), not by cutting the stage off. The IBIAS-absent state
       and both ramps run with the inputs at 0 V and at VDDH too. The design keeps a real current:
       an always-on keep-alive stack (twelve thick pmos of 0.42 um by 20 um in series, gates on
       VSS) feeds the IBIAS diode, so every bias stack, the cascode gates among them, runs at
       about 1 % of its current while IBIAS is absent.
     - Held, and worse than stated: with every bias off the nodes float, and at
       125 C leakage takes them to 3 mV, so Vgs and Vgd reach 3.60 V. A fixed hold of VBC2 at
       1.8 V still left Vgd at −2.28 V with the inputs at 0 V and −40 C. In the design, signoff
       run at commit 9962753: no violation with IBIAS absent and both inputs at 0 V or at VDDH
       at the three corners; with the inputs at VDDH the tail and the pair's drains sit 0.59 V
       (ss_hot) to 1.22 V (ff_cold) below the gates. On the ramps (in the bench since commit
       a796fbf) the open row is forward junctions, most of them at power-down (doc/stress.rst).
   * - 4
     - At VDDH = 3.0 V and an input common mode of 1.9 V, the cascodes' body effect
       asks for a VBC2 at or above VDDH, so the pair and the cascodes leave saturation. Every bench
       held the common mode at VDDH/2.
     - medium
     - M3 and M4 sit in their own isolated p-wells with their bodies on their
       sources, and the VBC2 replica must do the same. The loop and trimmed-offset rows are also
       held at common modes of 1.3 V and 1.9 V.
     - Held for the plan: at ss, 3.0 V, 1.9 V with the bodies on VSS, VBC2 must be
       3.05 V (−40 C) and 3.06 V (125 C). With the bodies on their sources it is 2.63 V and
       2.60 V, leaving 0.37 V and 0.40 V. The sized design carries this point as the check point
       ss_cold of ``designs/opamp33.toml``: the mirror takes the shortest allowed length at high
       gm/ID for the least Vsg, and the sizing predicts 0.41 V above Vdsat for M3 there (the
       hand-sized first stage had 0.08 V). ``tests/test_agreement.py`` runs ngspice's operating point
       at the same point and holds M0, M1/M2, M3/M4 and M5/M6 at 0.1 V or more. The rows
       ``*_cm_range`` in signoff/opamp33.toml stay pending until the benches exist.

Review of the amended plan
--------------------------

A later review read the plan after the cascodes went into isolated p-wells and the load clamps,
input protection and overload states were added. Its cases are listed with the fix taken in the
design and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - A1
     - A gate clamp that holds the gate difference at 1.5 V still leaves M2 at 2.0 V to 2.4 V,
       because the mirror gives M2 only what M1 draws, so M2 sees the difference plus M1's Vgs. A
       thick MOS clamp leaves 1.96 V to 2.37 V.
     - high
     - The rule is on the pair's Vgs and Vgd. Thin nmos diode clamps on the tail hold the
       difference at 0.75 V to 1.1 V (the plan's junction clamps, see S6).
     - Stress bench, inputs at opposite rails both ways and one input at VDDH against VDDH/2, at
       the three corners in ``signoff run`` and at ss, −40 C in ``make -C studies/stress``
       (commit 9962753): M2's Vgs is at most 1.74 V (ff_cold, and ss at −40 C), no violation.
   * - A2
     - With INP at 0 V and INN at VDDH/2, M4 carries no current and N2 floats up to VBC2, which
       puts M2's Vgd at −2.04 V to −2.35 V.
     - high
     - Bleeds of about 1 MOhm from N1 and N2 to the tail (res_xhigh_po in opamp33_input). Their
       mismatch is 8 uV of offset (doc/sizing.rst). The wells' junctions are not simulated (S6,
       ``brief:stress-wells``).
     - Stress bench, one input at 0 V and the other at VDDH/2, at the three corners, at ss,
       −40 C and at tt, 125 C (commit 9962753): M2's Vgd is −0.50 V to −0.88 V.
   * - A3
     - The checker held Vgs, Vds, Vgd and Vbs only, so a body-on-source clamp whose drain
       junction conducts 0.76 mA was not a violation.
     - high
     - The checker holds Vbd with Vbs's forward limit, and reads diodes against the diode class.
     - ``tests/test_stress.py::test_thin_inverter_and_body_on_source_clamps_fail``: thick
       body-on-source clamps between nodes at opposite rails fail on Vbd (about 0.80 V forward).
   * - A4
     - Two 2 kOhm input resistors put the 1 MHz noise at ss_hot at 22.5 nV/rtHz against the row's
       20.
     - low
     - The resistors are 2 kOhm, which with the clamps keeps the clamp current near 0.6 mA at
       3.6 V. The 1 MHz row stays unmet.
     - Noise bench at ss_hot in ``signoff run`` (commit 9962753): 27.7 nV/rtHz with the
       resistors, 25.6 without them at commit f01fe89.

Common-mode sweep of R3
~~~~~~~~~~~~~~~~~~~~~~~

Written by ``make -C studies/cm_sweep`` on the chip machine at commit f01fe89. Each of M0, M1,
M2, M5 and M6 gives Vds − Vdsat in volts, from ngspice's operating point of the follower at the
common mode, beside the loop bench's figures at the same point.

.. csv-table::
   :header: "corner", "VDDH (V)", "vcm (V)", "M0", "M1", "M2", "M5", "M6", "DC gain (dB)", "UGF (MHz)", "PM (deg)"

   "ss_hot", "3", "1.3", "0.307", "0.328", "0.321", "0.147", "0.153", "105.1", "13.76", "79.7"
   "ss_hot", "3", "1.45", "0.308", "0.319", "0.311", "0.147", "0.152", "104.4", "13.77", "79.7"
   "ss_hot", "3", "1.6", "0.309", "0.310", "0.302", "0.147", "0.152", "103.5", "13.77", "79.7"
   "ss_hot", "3", "1.75", "0.309", "0.301", "0.291", "0.146", "0.152", "102.2", "13.78", "79.7"
   "ss_hot", "3", "1.9", "0.310", "0.290", "0.278", "0.146", "0.152", "100.1", "13.78", "79.6"
   "ff_cold", "3.6", "1.3", "0.134", "0.180", "0.178", "0.177", "0.179", "110.7", "24.03", "72.9"
   "ff_cold", "3.6", "1.45", "0.134", "0.175", "0.173", "0.177", "0.179", "110.3", "24.06", "72.9"
   "ff_cold", "3.6", "1.6", "0.134", "0.170", "0.167", "0.177", "0.179", "109.8", "24.08", "72.9"
   "ff_cold", "3.6", "1.75", "0.135", "0.164", "0.161", "0.177", "0.179", "109.1", "24.10", "72.8"
   "ff_cold", "3.6", "1.9", "0.135", "0.158", "0.155", "0.176", "0.179", "108.3", "24.11", "72.8"
   "tt", "3.6", "1.3", "0.200", "0.245", "0.241", "0.159", "0.163", "109.8", "18.64", "76.7"
   "tt", "3.6", "1.45", "0.201", "0.239", "0.235", "0.159", "0.163", "109.4", "18.66", "76.7"
   "tt", "3.6", "1.6", "0.201", "0.233", "0.228", "0.159", "0.163", "109.0", "18.68", "76.7"
   "tt", "3.6", "1.75", "0.201", "0.226", "0.222", "0.159", "0.162", "108.4", "18.69", "76.7"
   "tt", "3.6", "1.9", "0.202", "0.219", "0.215", "0.159", "0.162", "107.8", "18.70", "76.6"

The least Vds − Vdsat is 0.134 V (M0, ff_cold), and the pair keeps at least 0.155 V (M2, ff_cold
at 1.9 V). The DC gain falls by 5 dB across the range at ss_hot, where the cascodes lose
headroom at 1.9 V, and the unity-gain frequency and phase margin hardly move.

Loop bench against the two-pole hand model (R8)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``tests/test_benches.py::test_two_pole_hand_model`` at commit 8fe1e8c, with CC and with CC
cut to a quarter (RZ kept). The hand model is gm1/CC rolled off by the second pole, with the
RZ zero, the RZ C1 pole and the input resistors' pole that the sizing records (C1 is M9's gate
capacitance). Its CL is the 2 pF load with INN's gate at half and M10's Cgd, which counts
1 + gm10/gm(MBH) times over because MBH alone holds M10's gate. Each cell gives hand / loop
bench.

.. csv-table::
   :header: "corner", "UGF, CC (MHz)", "PM, CC (deg)", "UGF, CC/4 (MHz)", "PM, CC/4 (deg)"

   "tt", "20.0 / 18.5", "70.7 / 69.6", "50.9 / 48.8", "15.1 / 18.1"
   "ss_hot", "14.5 / 13.5", "74.7 / 73.7", "39.9 / 37.8", "22.7 / 25.3"
   "ff_cold", "26.1 / 24.0", "66.6 / 65.4", "62.4 / 60.4", "9.1 / 11.9"

Every figure is inside the test's tolerances. At commit f01fe89, with the load taken as the 2 pF
alone and the input pole from half the gate, the hand model put the phase margin 6 to
10 degrees high and the unity-gain frequency with CC/4 up to 20 % high.

Budgets that the first review recomputed and found closed are kept in the plan's budget table and
are checked again by the benches as they are written.

Findings of the sizing
----------------------

These were found while the sizing was compared with ngspice (``python3 -m kurstack agree``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - finding
     - severity
     - fix
     - test or run
   * - S1
     - The kit's cards give the drain 40 % of the channel charge (xpart = 0), so a long pair has a
       drain-gate transcapacitance of about a third of its gate capacitance. Current through it
       reaches OUT1 through the cascode and makes a right-half-plane zero at gm1/Cdg. With the
       pair at L = 4 um, chosen for the 1 kHz noise row, the zero sat near 80 MHz, and the loop in
       ngspice had 72.5 degrees at tt and 65.7 degrees at ff_cold where the two-pole model
       promised 86 and 84. Those ngspice figures came from the loop check that S4 found about
       7 degrees high, so the long pair was worse than they say.
     - high
     - The loop model carries the zero and the pole of the node under the cascode. The pair is
       chosen so that CC is at least six times its drain-gate transcapacitance
       (``feedforward_ratio``), which shortens it to L = 2 um and gives up part of the 1 kHz noise
       row.
     - ``kurstack agree`` and ``tests/test_agreement.py``: the loop in ngspice against the
       prediction at tt, within 3 dB, 15 % and 5 degrees.
   * - S2
     - The kit's devices change their current and gds per um with finger width. A 4 um finger
       of nfet_g5v0d10v5 has 25 % more gds per um than a 5 um one, and a 0.9 um thin finger
       carries 14 % less current per um than a wide one.
     - medium
     - Every finger is drawn at the tables' 5 um, and the thin triode devices of the replica stacks,
       which need less than 2 um, are looked up in tables swept at 1 um.
     - ``tests/test_agreement.py`` at every corner.
   * - S3
     - The model library gives about a third of the saturation current that the kit's e-test
       tables list for the thick devices (IDSNS50H, IDSPS50H) at every corner.
     - low
     - None in the design, which uses the model. The figures stay listed with both values.
     - ``tests/test_etest.py`` with ``tests/cases/etest_misses.toml``.
   * - S4
     - The loop check of ``kurstack agree`` broke the loop with 1 GH and drove INN through 1 F, so
       INN's gate capacitance did not load OUT, and it took the phase margin against the phase at
       10 Hz, which the dominant pole near 80 Hz already turns by about 7 degrees. It reported
       82.6 degrees at tt where the loop bench (double injection) gives 75.0 on the same sizing.
     - medium
     - ``kurstack agree`` takes its loop figures from the loop bench, and the sizing's loop model
       loads OUT with INN's input capacitance.
     - ``tests/test_agreement.py``: the sizing against the loop bench at tt; doc/sizing.rst at
       the three corners.
   * - S5
     - BSIM4's operating-point capacitances in ngspice (cgg, cgs, cgd) leave out the overlap
       capacitances, about 0.3 fF per um of width for the thick devices, so the tables gave M9
       a Cgd of 0.01 fF and the pair a Cgd of 5 fF.
     - low
     - The sweeps record cgso and cgdo, and the lookup adds them to Cgs, Cgd and Cgg.
     - The loop comparison above: with them the sizing predicts the phase margin 1.3 to
       2.8 degrees above the loop bench.
   * - S6
     - The kit's junction diodes do not solve in ngspice 45. A diode_pd2nw_05v5 of 25 um2 between
       two nodes fed through 2 kOhm from 1.65 V gives an operating point in which 5.8 uA enters
       the anode and leaves by no terminal, with the anode stuck at 1.6384 V whatever the
       drive; with the clamps in the design, two of the stress bench's operating points and every
       transient (the slew bench among them) stopped. diode_pw2dn on the isolated wells settles
       the tail at −0.47 V with every supply at 0 V and stops transients within picoseconds.
       The cause is the series resistance of the kit's diode cards. The subcircuit
       sky130_fd_pr__diode_pd2nw_05v5 in the kit's models_diodes.spice sets rs_int to
       600e-12 Ohm and passes it to its pdiode model as rs, which the area divides, so the
       diode of 25 um2 has 24 pOhm in series (the card of diode_pw2dn carries 900e-12 Ohm).
       ngspice 45 breaks Kirchhoff's current law with so small a resistance. A plain level 1
       diode with the card's is, n, cj and rs, fed through 2 kOhm from 1.65 V and 0 V, takes
       190.73 uA into its anode where 180.74 uA arrives, and gives out 176.73 uA at its
       cathode. The anode current is a whole multiple of 2^-17 A (7.6 uA), which is the
       rounding step of double precision at the 5e10 A that 1.29 V would drive through
       24 pOhm; this fits a rounding loss in the anode's node equation, which was not traced
       inside ngspice. Without rs every current of the circuit is 178.64 uA.
     - high
     - The gate clamps are thin nmos diodes in an isolated p-well of their own (B3), and the wells'
       junctions are left out of the decks (``brief:input-protection-junction``,
       ``brief:stress-wells``).
     - ``tests/test_stress.py::test_kit_diode_does_not_solve``, on
       ``tests/cases/stress/diode_trap.spice``, holds the failure as it stands, so it fails
       once a model release mends it. ``tests/test_diode_rs.py``, on
       ``tests/cases/diode_rs/with_rs.spice`` and ``without_rs.spice``, shows the cause with
       the plain diode.
   * - S7
     - The VBC1 loop of the bias (MN0C's gate from a copy of MPD's current) has a zero-current
       state. A supply ramp of 10 us on the first design left the bias off until VDDH reached
       2.4 V, and the operating point found the running state only by the solver's path.
     - medium
     - An always-on start-up current feeds VBC1, first from a stack of twelve thick pmos of
       0.42 um by 20 um in series, and since B4 from a single long thick pmos mirrored from the
       reference KG. It and the keep-alive current, with the impact-ionization current of the
       thick mirror copies at 125 C, put the bias currents up to 6 % above the sizing's at
       ss_hot. Since commit 010c0f9 the sizing takes all three in, and at commit 8fe1e8c the drain
       currents of the bias and the second stage agree within 0.9 % and the pair's and load's
       within 2.6 % (doc/sizing.rst).
     - The stress bench's ramps: the bias starts within each ramp up. A ramp clamp on Z (MCZ,
       commit a796fbf) keeps MR5 inside its class while it starts, and since B2 the VBP branch
       keeps M7 on, so M5/M6 see at most 1.59 V (doc/stress.rst).
   * - S8
     - M10's gate VBNH is held only by the diode MBH, one thirtieth of M10. M10's Cgd carries OUT's
       signal onto VBNH and M10 returns it thirty times over, so below the pole of VBNH (about
       26 MHz at tt) OUT carries some 1.3 pF beside its 2 pF load. Probed in the loop bench at
       tt: M10's drain takes 42 uS at 5 MHz in quadrature with OUT, and the second stage's gain
       is a fifth below the sizing's of that time. With M9's Cgd across OUT1 and OUT, it put the
       sizing's unity-gain frequency 11 % and its phase margin 5.5 degrees above the bench.
     - medium
     - The loop model solves VBNH as a node of its own, with M9's Cgd as a bridge and the input
       network as the half circuit sees it (doc/sizing.rst). The design keeps the weak gate node,
       because every corner meets the phase margin row with it.
     - ``tests/test_agreement.py::test_loop_at_tt`` and ``tests/test_sizing_grid.py``: the sizing
       within 3.4 % and 0.7 degrees of the bench at every corner and grid point that sizes (commit 8fe1e8c).

Review of the third amendment
-----------------------------

A review of the plan after the overstress checker and the stress bench were built. Its cases are
listed with the fix taken in the design and the test or run that covers each. The figures are from
``kurstack stress`` on the schematic at the three corners, which ``signoff run`` repeats.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - With the measured spread and an 8 % tracking error of the unit-current replica the worst
       of 30 trimmed samples is 0.56 mV at the extreme corners, because the untrimmed offset
       itself drifts with temperature and supply.
     - high
     - The trim budget includes the untrimmed drift, the spread comes down and the replica follows
       the drift.
     - ``make trim`` prints the budget at each corner (0.30, 0.48 and 0.39 mV at tt, ss_hot and
       ff_cold, with three sigma of the DAC's gain and carry), with the spread at 1.05 mV sigma and
       a tracking error of −2.3 % (ss_hot) and −2.5 % (ff_cold). The trim bench's 30 samples are
       in doc/trim.rst.
   * - B2
     - A ramp up with INP at 0 V and INN at VDDH puts 2.45 V across the gates of M5 and M6 at tt
       (2.26 V at ss_hot, 2.46 V at ff_cold) for about 40 ns, because VBP comes down after the
       tail conducts and M1 pulls MIR down. The bench ramped with equal inputs only.
     - high
     - Ramps at opposite rails both ways in the stress bench. VBP's sink MN4 takes its gate from a
       diode of its own (MP4 into MBP) instead of VBNH, which carries the gates of M10, so VBP
       settles first.
     - The stress bench's states ``ramp_*_inp_high_inn_low`` and ``ramp_*_inp_low_inn_high``,
       held by the row overstress_breakdown (0 at every corner), and
       ``tests/test_benches.py::test_stress_bench_states``. M5's largest Vgs on a ramp is now
       1.46 V (tt), 1.59 V (ss_hot) and 1.44 V (ff_cold) (doc/stress.rst).
   * - B3
     - With INP at 0 V and INN at VDDH the low gate's clamp has its source below its body on TAIL
       by 0.23 V to 0.28 V, and by 0.32 V to 0.54 V with IBIAS absent, inside deep n-well.
     - high
     - The clamps sit in a p-well of their own, CW, which two cross-coupled thin nmos hold at the
       lower gate. The bench holds IBIAS absent at opposite rails both ways.
     - The states ``ibias_absent_inp_high_inn_low`` and ``ibias_absent_inp_low_inn_high``, held
       by overstress_operating_points (0 at every corner), and
       ``tests/test_render.py::test_clamps_sit_in_a_well_on_the_lower_gate``. The clamps'
       largest forward bias is under 6 mV in every operating point and 0.18 V to 0.22 V for
       about 50 ns in follower_start.
   * - B4
     - The plan called the overstress row out of reach after pricing resistive bleeds alone, with
       no attempt at the power-down, and the ramps up have cases of their own.
     - high
     - An active power-down: a detector on a held node HOLD (opamp33_power) turns on thick nmos
       switches from every node with a p+ drain, and from the n+ nodes under the cascodes, to
       VSS as VDDH falls, and a bridge across CC. The series stacks of the bias gave way to single
       long devices mirrored from KG.
     - The stress bench's ramps at every corner, with five attempts recorded in doc/stress.rst,
       and ``tests/test_render.py::test_every_p_plus_node_has_a_power_down_switch``. The largest
       forward bias on the ramps down fell from 0.56 V to 85 mV. The overstress row stays open
       (2004, 1661 and 2018 violations), and doc/stress.rst gives the analysis.
   * - B5
     - The floorplan ran the met4 supply straps over every cell, but the MIM capacitor's top plate
       is contacted on met4.
     - medium
     - No strap over opamp33_comp, no signal on met2 or below under CC, the bottom plate on OUT.
     - Not run yet: drc and lvs of opamp33_comp and the top cell wait for their layouts
       (``brief:review-b5``).

Findings of the views
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - finding
     - severity
     - fix
     - test or run
   * - V1
     - views/opamp33.lef gave no pin a direction and the supplies no use, so place and route read
       VDDH, VDDL and VSS as signal pins.
     - low
     - The top cell sets each port's class and use.
     - ``tests/test_views.py``

Findings of the documents
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - finding
     - severity
     - fix
     - test or run
   * - D1
     - No document named the supply rise the overstress figures need or limited the clamps' claim to
       the schematic; signoff/pending lacked the extracted slew and crossing-corner misses.
     - low
     - Stated in doc/stress.rst, README, signoff/pending.
     - Documents only; no run.
