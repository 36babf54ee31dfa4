Sizing
======

opamp33 and its plain 1.8 V counterpart opamp18 are sized from gm/ID tables of the kit's four
transistors. ``kurstack size DESIGN`` reads a design file of targets and device choices, solves
the circuit's equations with the tables, and writes ``build/NAME/sizing.json`` with every
device's model, finger width, length, fingers and units, its bias and small-signal figures at each
corner, and the block's predicted figures. The schematics (``kurstack render``) and the layouts
(``kurstack layout``) are made from that file, so nothing is sized twice.

Device tables
-------------

``kurstack devices`` sweeps nfet_01v8, pfet_01v8, nfet_g5v0d10v5 and pfet_g5v0d10v5 in ngspice
with ``libs.tech/combined/sky130.lib.spice`` at the process and temperature of every corner of
the specification and of every check point of the design files. One ngspice process covers one
device, length and corner, with one thread and its own run folder, and make runs them in
parallel.

.. list-table::
   :header-rows: 1

   * - device
     - lengths (um)
     - Vgs and Vds
     - Vsb
   * - nfet_01v8, pfet_01v8
     - 0.15, 0.25, 0.5, 1, 2, 4, 8
     - 0 to 1.8 V in 25 mV and 50 mV steps
     - 0 to 1.0 V in 0.2 V steps
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 0.5, 1, 2, 4, 8
     - 0 to 3.6 V in 25 mV and 100 mV steps
     - 0 to 1.5 V in 0.25 V steps
   * - nfet_01v8, pfet_01v8, narrow
     - 4, 8
     - as the wide thin tables
     - as the wide thin tables

Each finger in the tables is 5 um wide (1 um for the narrow tables) with nf = 1. Every voltage and
current is a magnitude, so a pfet's Vgs is its Vsg. Each run also records the drain-current noise
at 1 kHz, 1 MHz and 1 GHz at three gate voltages, from which the white factor (1 GHz) and the
flicker density at 1 kHz and 1 MHz are taken. BSIM4's operating-point capacitances (cgg, cgs,
cgd) leave out the overlap capacitances, so the sweeps also record ngspice's cgso and cgdo, and
the lookup adds them to Cgs, Cgd and Cgg. The tables are pygmid lookup files
(``build/gm_id/DEVICE-CORNER.pkl``) and are read through pygmid's ``Lookup``. They take about
100 MB and are built by ``make devices``, never committed.

The finger width is held at the tables' own 5 um. The kit's devices change their current and,
for the thick nfet, their gds per um with finger width: a 4 um thick nfet finger shows 25 % more
gds per um than a 5 um one, and a 0.9 um thin nfet carries 14 % less current per um. Long thin
devices that need less than 2 um of width (the triode devices of the replica stacks) are looked
up in the narrow tables.

The sweeps are checked against the e-test tables of the kit's device pages (SkyWater SKY130 PDK
documentation, Device details). ``tests/test_etest.py`` extracts the same thresholds (linear
extrapolation at ``|Vds|`` = 0.1 V, less Vds/2, because the tables state no bias) and saturation
currents (``|Vgs|`` = ``|Vds|`` = 1.8 V for the thin devices and 5.0 V for the thick ones) from
the same library at tt, ff and ss, and compares the thin saturation currents of the tt table too.
Thresholds must agree within 50 mV and currents within 15 %. Nine figures miss and are listed
with both values in ``tests/cases/etest_misses.toml``. The largest is that the model gives about
a third of the thick devices' tabulated saturation current at every corner.

Method
------

The sizing solves opamp33 in this order:

1. The mirror M5/M6 takes the shortest allowed length at its gm/ID, for the least Vsg, because
   the mirror's Vsg sets the headroom of M3/M4 at the top of the common-mode range.
2. The pair M1/M2 is chosen from its allowed lengths and gm/ID at the noise corner so that the
   input-referred noise of pair and mirror meets the 1 kHz and 1 MHz targets, or else comes
   closest to them, among the choices whose drain-gate transcapacitance stays under a sixth of
   CC (``feedforward_ratio``). The kit's cards give the drain 40 % of the channel charge, so a
   long pair feeds its input to OUT1 through that capacitance and makes a right-half-plane zero
   at CC/Cdg times the unity-gain frequency, at every corner alike. The figure that stays out of
   reach is written as a note.
3. CC is set so that gm1 at the noise corner gives the design's unity-gain frequency with the MIM
   capacitor at its high corner.
4. The bias units (the IBIAS reference, the thick pmos mirror, the thick nmos unit of VBNH) are
   sized at their gm/ID. The tail M0 is seven reference units and M10 thirty thick nmos units.
5. The cascodes, the second stage and the thick nmos unit take the shortest lengths that give the
   DC gain target plus its margin at every corner and at both ends of the common-mode range.
   M9 is wide enough for its gm/ID and for a second pole that gives the phase margin target
   without help from RZ, at every corner. Where that second pole needs M9 beyond 90 % of the
   largest gm/ID of its table, the second stage needs more current than the budget gives, and
   the sizing stops.
6. The replica stacks copy the devices that they bias: MR0C is one unit of M0C, MR3 a third of
   M3, and MR7 the nearest whole number of M7's fingers to a third (one of two). Each stack's thin foot device (MR0, MR1, MR5) is sized in triode to
   carry the stack current at the Vds that the design file asks of the tail, the pair and the
   mirror.
7. RZ is set so that the zero sits on the second pole at the design corner.
8. The loop model below is solved at every corner. Where its phase margin misses the target at a
   corner, RZ is lengthened in steps of a tenth, up to 2.5 times, to bring its zero down, and then
   M9 is widened by quarters, up to three times, with RZ placed again at each width. A design
   that reaches the target nowhere in that search stops with one line that gives the best phase
   margin found, where, and with which M9 and RZ, and ``kurstack size`` exits with status 2 and
   writes no sizing. The phase margin has no upper bound.

The protection parts are set in the design file, not solved: the input resistors (2 kOhm), the
thin nmos gate clamps and their well selectors, the bleeds of about 1 MOhm, the reference KG with
its start-up and keep-alive devices, and the power-down detector and switches. Their reasons and
their figures in the stress bench are in doc/stress.rst. The sizing solves the VBP branch (MP4
into MBP, the gate of MN4) as a copy of the VBNH branch and counts its current in the supply.

The bias loop takes in two currents that the plain mirror equations leave out. The reference KG
is solved from its diode MKD (ten fingers of 0.42 um by 20 um, looked up in a narrow table of the
thick pfet swept at that width and length) on its four res_xhigh_po, whose value the kit's card
gives without a temperature coefficient in ngspice 45. MS2 adds its copy of KG's current to IBIAS
(0.10 uA at tt) and MS1 to the VBC1 stack. Each mirror copy also delivers its impact-ionization
current into the diode that it feeds, because that current leaves by the drain beside the
channel current: MP3, with 1.94 V across it at ss_hot, delivers 4.4 % more than its channel
current into MBH, and M10's gate follows. The sweeps record isub for this, and the supply current
counts KG's branch and the impact-ionization currents.

The bleeds carry about 0.24 uA each at tt, from a pair drain about 0.24 V above the tail. Their
mismatch enters the offset: the kit gives res_xhigh_po a body mismatch of 4.64 % over the square
root of its area in um2, 0.68 % for 0.35 um by 135 um, so the two bleeds differ by 0.95 % (one
sigma) and their currents by 2.3 nA, which is 8 uV at the input with gm1 of 277 uS. The bleeds
take 0.5 uA of the 30 uA tail, matched, and lower the first stage's output resistance. With the
protection in, the loop bench's DC gain at tt fell by 3.7 dB and the CMRR at ss_hot by 3.4 dB
(85.4 dB against the stretch row's 90).

At each corner the operating point of a unity-gain follower is then solved from the tables by
the topology's own equations: the bias loop (VBN, VBPM, VBC1, VBNH, VBP) first, then the first
stage with its tracking VBC2, the load and the second stage, by fixed-point iteration. The small
signal figures of every device follow from its bias.

The loop gain comes from the nodal equations of OUT1, OUT and VBNH, with CC and RZ between OUT1
and OUT, times the doublet of the mirror pole. The model takes in these parts of the schematic:

- M9's Cgd bridges OUT1 and OUT beside CC and RZ. It is 58 fF at tt, 2.7 % of CC.
- M10's Cgd carries OUT's signal onto VBNH, which only MBH's gm holds, and M10 returns it
  multiplied by the mirror ratio of thirty. Below the pole of VBNH (about 26 MHz at tt) OUT sees
  some 1.3 pF more than its load, which lowers the second stage's gain by a fifth at 5 MHz.
- Each input resistor, with its value from its geometry at the corner's resistance, drives the
  gate through the capacitance that the differential half circuit gives it: the whole gate, the
  clamps and well selectors between the two gates counted twice, and the resistor's own half
  share of its substrate capacitance. At tt that pole lies at 166 MHz.
- INN loads OUT through its resistor: INN's gate at half (its source and body sit on a tail that
  follows half of the signal) and the clamps.
- The pair's drain-gate transcapacitance, the pole under the cascodes and the bleeds across the
  pair devices, as before.

OUT also carries the 2 pF load and the wiring allowance. Without M10's gate node the model put
the unity-gain frequency 11 % and the phase margin 5.5 degrees above the loop bench at tt, and
with the input pole taken at half the gate it read the input resistors' cost as 3.6 degrees
where the bench lost 6.6. Swing is the output span over which the open-loop gain, loaded by the
swing bench's 100 kOhm feedback resistor, stays at or above the gain row. Noise is the
input-referred density of the pair and the mirror with the thermal noise of both input resistors
added.

The tables are read through pygmid's Lookup, and every column that the sizing asks for (a
quantity along the Vgs grid at one swept length, Vds and Vsb) is interpolated bilinearly in Vds
and Vsb on the grid's own arrays. That is what Lookup's linear interpolation gives at the grid's
Vgs and L points, and ``tests/test_sizing_parts.py`` holds the two equal within 1e-9. Through
Lookup's scipy interpolation the sizing of opamp33 took 42 s, nearly all of it in some 190,000
column lookups of the root finders, and now takes about 4 s, with an equal sizing.

Design file
-----------

``designs/opamp33.toml`` holds the targets, the current budget and a choice for each device group
(model, allowed lengths, gm/ID or set Vds, and the counts that the layout needs).

.. list-table::
   :header-rows: 1

   * - target
     - value
     - use
   * - dc_gain_db, gain_margin_db
     - 70, 10
     - lengths of the cascodes and the second stage
   * - ugf_design_mhz
     - 15
     - CC, at ss_hot with high capacitance
   * - phase_margin_deg
     - 65, no upper bound
     - width of M9
   * - swing_vpp
     - 2.0
     - checked by the prediction
   * - noise_1khz_nv, noise_1mhz_nv
     - 150, 20
     - the pair's length and gm/ID
   * - headroom_v
     - 0.1
     - Vds - Vdsat of M0, M1/M2, M3/M4, M5/M6 at every corner and check point
   * - budget
     - 5, 5, 30, 150 uA
     - IBIAS, each bias stack, the pair, the second stage

The check point ss_cold (ss, -40 C, VDDH = 3.0 V, common mode 1.9 V) holds the headroom of the
second review's case 4. Layout constraints are stated in the design file: the pair has four units
a side and an even finger count, the input cell draws the cascodes with an even finger count, and
the load cell draws at most two fingers a cascode.

Predicted figures
-----------------

From ``make size`` on the chip machine on 2026-12-23 at commit 8fe1e8c
(``build/opamp33/sizing.json``), at VDDH/2:

.. csv-table::
   :header: "corner", "DC gain (dB)", "UGF (MHz)", "PM (deg)", "swing (Vpp)", "supply (uA)", "noise 1 kHz (nV/rtHz)", "noise 1 MHz (nV/rtHz)"

   "tt", "105.4", "19.0", "70.1", "3.05", "225.8", "170", "21.3"
   "ss_hot", "101.5", "13.9", "73.7", "2.66", "234.2", "200", "25.4"
   "ff_cold", "107.3", "24.8", "66.1", "3.39", "227.1", "155", "17.5"

The benches measure the same figures on the schematic (doc/benches.rst). In ``signoff run`` at
commit d39304a the noise bench gave 185 nV/rtHz at 1 kHz and 27.7 nV/rtHz at 1 MHz at ss_hot,
8 % under and 9 % over the sizing, and the swing bench 2.69 Vpp at ss_hot and 3.41 Vpp at
ff_cold. The operating points put the supply current at 225.8 uA to 233.8 uA, within 0.6 % of the
sizing.

Both noise rows (stretch rows) are given up at ss_hot. The 1 kHz figure is held up by the bound
on the pair's area: at L = 4 um the pair met it (138 nV/rtHz) but its zero cost 14 degrees, and
the loop check of that time, which read the phase margin about 7 degrees high (design review,
S4), gave 65.7 degrees at ff_cold. The mirror carries the pair's current at a gm/ID
near the pair's, so it adds about as much white noise as the pair. A lower gm/ID in the mirror
would cut that share but raise its Vsg, and at ss, -40 C, VDDH = 3.0 V and a common mode of 1.9 V
the mirror's Vsg already leaves M3 only 0.41 V.

opamp18
-------

``designs/opamp18.toml`` sizes the comparison design with the same tables: thin devices only on
1.8 V (corners in ``designs/opamp18.corners.toml``, the specification's processes and
temperatures with 1.62 V to 1.98 V), a simple nmos pair in its own p-well with the body on the
tail, a pmos mirror, a pmos common source and an nmos sink, about the same 215 uA and the same
2 pF load. Its common-mode range is 0.8 V to 0.95 V, where every device keeps 0.1 V above Vdsat,
and its gain margin is 5 dB, because no length takes the gain much past 76 dB at ss_hot. It
predicts 79 dB to 82 dB, 15 MHz to 29 MHz, 65 to 72 degrees and a swing of 1.2 Vpp to 1.6 Vpp,
which misses the 2.0 Vpp row, as the comparison expects. doc/comparison.rst will set the two
designs side by side once the benches exist.

Agreement with ngspice
----------------------

``kurstack agree`` runs ngspice's operating point on the rendered top schematic in a unity-gain
follower (INP at VDDH/2, or at the check point's common mode), one ngspice process a corner, and
compares every device with the sizing. A device's current must agree within 5 %, gm within 10 %,
gds within 30 % and Vgs within 25 mV, and the block's supply current (the supply source, which
also feeds IBIAS) within 5 %. ``tests/test_agreement.py`` holds these tolerances for
opamp33 and opamp18, and a figure outside them is listed in ``signoff/pending`` with both values.
The clamps MC5/MC6 are off in a follower and carry only leakage, so they are not compared.

The same command runs the loop bench (doc/benches.rst) at the three corners and sets its figures
beside the sizing's. ``tests/test_agreement.py`` holds them at tt within 3 dB, 15 % and
5 degrees. At commit 8fe1e8c the sizing predicts the unity-gain frequency 2.4 % (ss_hot) to 3.3 %
(ff_cold) high and the phase margin within 0.7 degrees of the bench at every corner.

Before the loop bench existed, ``kurstack agree`` broke the loop with 1 GH from OUT to INN and
drove INN through 1 F. That left INN's gate capacitance off OUT, and it took the phase margin
against the phase at 10 Hz, which the dominant pole near 80 Hz already turns by about 7 degrees,
so it reported the phase margin 7.6 degrees high at tt on the sizing of commit d4b9393 (82.6
against the loop bench's 75.0 degrees). The figures
of the earlier sizing notes that came from it (finding S1 of doc/design_review.rst) carry that
error. Adding the tables' missing overlap capacitances and INN's load on OUT took the sizing's own
prediction at tt from 80.5 to 79.0 degrees.

Away from the design point
~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_sizing_grid.py`` sizes copies of the design file for loads of 1, 2 and 5 pF and
design unity-gain frequencies of 15 and 30 MHz, runs the loop bench at tt on each that sizes, and
holds it within 3 dB, 15 % and 5 degrees. On the chip machine at commit 8fe1e8c:

.. csv-table::
   :header: "CL (pF)", "ugf_design_mhz", "UGF at tt (MHz), sizing / bench", "PM at tt (deg), sizing / bench", "result"

   "1", "15", "19.06 / 18.48", "70.8 / 70.3", "held"
   "2", "15", "19.04 / 18.46", "70.1 / 69.6", "held"
   "5", "15", "19.71 / 19.06", "71.3 / 70.8", "held, RZ lengthened"
   "1", "30", "", "", "stops: at best 60.8 degrees at ff_cold"
   "2", "30", "", "", "stops: at best 52.1 degrees at ff_cold"
   "5", "30", "", "", "stops: M9 would need a gm/ID of 15.3 at ss_hot"

Every design sized for 30 MHz stops, and each is listed as a
``brief:agreement-opamp33-...-grid-sizing`` row of signoff/pending. Designed for 30 MHz at the
noise corner, the loop crosses near 50 MHz at ff_cold. By an estimate from the model's own poles
at that crossing, the input resistors' pole (187 MHz) takes about 15 degrees, the mirror doublet
about 8 and the pair's right-half-plane zero, which the feedforward ratio holds at six times the
crossing, about 9.5, which leaves too little for 65 degrees with 150 uA in the second stage.

Tables
~~~~~~

The tables below were written by ``python3 -m kurstack agree`` from the sizing above, on the chip
machine on 2026-12-23, for opamp33 and opamp18 at commit 8fe1e8c. Each cell gives the predicted
and the ngspice figure. No figure is outside its tolerance.

opamp33
~~~~~~~

.. include:: agreement_opamp33.rst

opamp18
~~~~~~~

.. include:: agreement_opamp18.rst
