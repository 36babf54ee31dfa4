Design review
=============

The plan of opamp33 was reviewed before any design work, and a second list of cases was raised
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
     - Stress bench at ff_cold, and a checker case with a thin inverter at 1.96 V that must fail.
       Not run yet.
   * - R2
     - A cascode-gate fault placed on M3 is not caught, because M5 clamps M3's drain near
       VDDH − 1.2 V and M1 keeps its Vds under 1.1 V at every corner.
     - high
     - The fault is placed on M7's gate. M7 turns off and M5/M6 see a Vgs of about −2.2 V (tt)
       to −2.4 V (ff_cold).
     - ``signoff run --only faults``, with the M3 variant run once and its result kept here.
       Not run yet.
   * - R3
     - With a fixed VBC2 and the cascodes' body effect of about 0.4 V, the pair's drains sit at
       1.26 V to 1.35 V. At a common mode of 1.9 V the pair's Vds falls to 0.05 V and the
       unity-gain frequency to 5.7 MHz at ss_hot. M0 and M5/M6 are left with 0.05 V to 0.3 V.
     - high
     - VBC2 follows the tail through a replica level shift, and VBC1 and VBP come from replica
       stacks at the shielded device's current density and body bias.
     - Common-mode sweep from 1.3 V to 1.9 V at ss_hot 3.0 V, ff_cold 3.6 V and tt 3.6 V, printing
       Vds − Vdsat of M0, M1/M2 and M5/M6 and the loop figures. Not run yet.
   * - R4
     - With a fixed VBC2, an input at a rail drives the pair's Vgd to 1.99 V (tt, 3.3 V) and
       2.31 V (ff_cold, 3.6 V), and a stress bench with the inputs at VDDH/2 would not see it.
     - medium
     - The tracking VBC2 bounds Vgd. The stress bench adds overload states: each input at 0 V and
       at VDDH, the output at each rail, a follower that starts at OUT = VDDH, and IBIAS absent.
     - Stress bench overload states at ff_cold. Not run yet.
   * - R5
     - A code search repeated at every corner hides the drift of Iunit/gm1. A part trimmed once
       at 27 C with an offset of 2.5 mV shows −0.58 mV at 125 C, while the per-corner search
       reports under 0.25 mV.
     - high
     - The bench searches at 27 C and 3.3 V in the sample's own process and holds the code at
       the corner. The unit current comes from a replica of the input device, so the correction
       moves by under 8 % over temperature.
     - Trim bench with the held code, 30 samples at ss_hot and ff_cold. Not run yet.
   * - R6
     - The limit table had no class for the poly resistor RZ, and an extracted netlist adds R and
       C elements without a model, so the checker would stop on every netlist.
     - medium
     - A poly class cited from the kit's resistor pages. Model-less R and C elements are counted
       and passed over by type, and an unknown model still fails.
     - ``kurstack stress`` on the netlist from ``signoff extract``, and a case with a made-up
       model that must fail. Not run yet.
   * - R7
     - The stress margin is stuck at 0 mV, because a body tied to its source sits exactly on the
       thick class's forward-bias limit of 0 V.
     - low
     - The margin is taken only over terminal pairs on different nets, and forward Vbs is judged
       pass or fail.
     - Unit case: a tied-body thick device and a thin device at 1.80 V report 150 mV. Not run
       yet.
   * - R8
     - A phase-margin window of 60 to 75 degrees, set so that the quarter-CC fault would bite,
       weakens the design for a fault.
     - medium
     - No upper bound on the phase margin. The target is at least 65 degrees after extraction.
       The fault scales only CC's value and keeps RZ, and an uncaught fault is listed, never
       designed for.
     - Loop bench with CC and with CC/4 at the three corners, compared with a two-pole hand model
       in a unit test. Not run yet.
   * - R9
     - A 20/1 pair at 10 uA a side can't meet the noise stretch rows: about 282 nV/rtHz at
       1 kHz (row 150) and 23 to 28 nV/rtHz at 1 MHz (row 20).
     - low
     - The tail rises to 30 uA and the pair's area to about three times. Rows still out of reach
       are printed as unmet with the best figure.
     - Noise bench at ss_hot with the pair-alone hand figure as the check. Not run yet.
   * - R10
     - Five full rebuilds for the faults would pass the CI time limit.
     - medium
     - Make targets for each stage, used as the faults' builds (``make layout CELL=...`` remakes
       one cell's layout).
     - ``.ci/run`` timed on two cores and recorded in the README. Not run yet.
   * - R11
     - ``reset`` in ngspice 45 draws new kit mismatch, so a code search that resets between
       codes trims a different sample at every step.
     - medium
     - Outside signoff a search changes only the TRIM sources with ``alter``, and one sample is
       drawn for each reset.
     - A test that repeats one sample's untrimmed offset after five code changes. Not run yet.

Second review
-------------

These cases were found by reading the plan and the specification. Each was checked with the
shortest simulation that would show it, in the decks of ``studies/second_review``, where the parts
not built yet are stood in by ideal sources.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - SECOND_REVIEW_CASE1
     - high
     - SECOND_REVIEW_FIX1
     - SECOND_REVIEW_RUN1
   * - 2
     - SECOND_REVIEW_CASE2
     - high
     - SECOND_REVIEW_FIX2
     - SECOND_REVIEW_RUN2
   * - 3
     - SECOND_REVIEW_CASE3
     - high
     - SECOND_REVIEW_FIX3
     - SECOND_REVIEW_RUN3
   * - 4
     - SECOND_REVIEW_CASE4
     - medium
     - SECOND_REVIEW_FIX4
     - SECOND_REVIEW_RUN4

Budgets that the first review recomputed and found closed are kept in the plan's budget table and
are checked again by the benches as they are written.
