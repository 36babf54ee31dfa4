Offset trim
===========

opamp33 is trimmed once, at 27 C, VDDH 3.3 V, VDDL 1.8 V and an input common mode of 1.65 V, by a
5-bit current DAC in the first-stage load, and must then hold its offset over temperature and
supply. The DAC (cell ``opamp33_trim``) steers binary-weighted unit currents (1, 2, 4, 8 and 16
units) to the load node LA (the drain of M5) or LB (the drain of M6). Code c puts 31 − c units on LA
and c units on LB, so that the total never changes with the code, adjacent codes differ by two
units, and codes 15 and 16 sit one unit either side of no correction. The follower's offset
v(OUT) − v(INP) rises with the code.

The DAC
-------

.. list-table:: ports of opamp33_trim
   :header-rows: 1

   * - port
     - use
   * - LA, LB
     - the load nodes that the unit sinks pull on
   * - IBIAS
     - gate of the replica's tail, a copy of the reference MB0
   * - VBPM, VBC1
     - the bias cell's thick pmos mirror gate and the tail cascode gate
   * - PD
     - the power-down line, which empties the replica's p+ nodes as VDDH falls
   * - VDDH, VDDL, VSS
     - supplies; VDDL feeds only the inverters
   * - TRIM0 to TRIM4
     - the code, 1.8 V logic

Each unit is a thin nmos sink (1 um by 20 um) whose drain S{bit} is steered to LA or LB through a
pair of thick nmos switches (0.42 um by 0.5 um), one gated by the TRIM bit and the other by that
bit's inverter of thick devices on VDDL. The thick switch sits between a node near 3 V and the
thin sink, so it is both switch and shield, and no thin gate sits on VDDL or a TRIM pin. Each
steering node also carries a cap_mim_m3_1 of 4.5 um by 4.5 um a unit (see Stress below).

The unit current is set by a replica of one pair finger (5 um by 2 um, MRA and MRB) at the pair's
current density: its tail MRT copies the reference at two fingers' current (3.75 uA), one finger of
the thick pmos bias unit (MTG, 1.67 uA) flows through the res_xhigh_po resistor RT into the diode
MG, and so the replica's gates sit I_G·R apart. Thick cascodes on VBC1, each in its own p-well with
its body on its source, hold the replica's drains. A thick pmos mirror (4 um by 8 um) subtracts one
side's current from the other and copies the difference into the unit diode MUD of 16 units, which
biases every sink. The correction of one unit is then I_G·R/128, a fixed voltage against gm1, so
that the correction follows gm1 as it falls with temperature.

The DAC adds about 7.6 uA at tt to the supply current: the replica's 3.75 uA and 1.67 uA, the unit
diode and the load current of the units on LA through both mirror devices. The sizing's supply
figure and its mirror currents take it in at the mid code.

Layout
------

The 31 unit sinks and the 16 fingers of MUD form one array of two columns of 26 slices, with a
dummy at each end of each column and one more in the middle. The right column sits half a slice
higher than the left, and each left slice holds the same kind as the right slice that lies
point-symmetric to it about the array's centre. Bits 1 to 4 and MUD then share the array's
centroid exactly, and bit 0, a single unit, sits about 17 um left of it with a dummy in its partner
slot. Every slice carries its unit's MSA and MSB beside it, facing a central channel of TRIM and
TRIMB tracks. LA and LB run as mirrored met2 pairs and join above the switches, and extraction
gives them 25.2 fF and 25.1 fF of wiring. The steering capacitors stand in four columns over the
units, each top plate landed on its bit's S track, so the cell's met4 covers most of the array.

Below the array sit three rows joined by met3 channels: MIN and the power-down switches in an
mvptap ring on VSS beside MIP in their own n-well on VDDL, more than 2.3 um from every other
n-well; MTG and the replica's pmos mirror in one n-well on VDDH; and a deep n-well holding the
p-wells on RA (MCA), TR (MRA, MRB) and RB (MCB), each in a p-tap ring, beside MG, MRT and RT on the
substrate. RT is drawn at the length that ``kurstack trim`` writes to trim.json, as the schematic
takes it. The pins are on met3 at the left edge but for LA and LB, which are on met2 at the top
edge.

Spread, range and step
----------------------

``make trim`` (``python3 -m kurstack trim build/opamp33/sizing.json --out build/opamp33``) runs a
fixed-seed Monte Carlo of the follower at tt, 200 samples (seeds 1 to 200), many a process with
``setseed`` and ``reset``, one folder a worker and one thread a run, on the cells rendered with the
sizing's own resistor. Each sample is measured at codes 0, 15, 16 and 31 by ``alter`` of the TRIM
sources alone, which keeps the sample. The mean of codes 15 and 16 is the untrimmed offset, their
difference the step at the mid-code carry, and (code 31 − code 0)/31 the sample's mean step.

Every operating point starts from nodesets, the schematic's own operating point at tt and code 16
(see the trim bench below), and is solved at reltol 1e-6. From the nodesets, Newton stops after a
few iterations, and at the default reltol of 1e-3 the offsets of 24 samples lay up to 0.06 mV from
the same samples solved from zero by gmin stepping. At 1e-6 they lie within 0.3 uV of them (24
samples at four codes, ``kurstack trim --samples 24`` against the 200-sample run of commit fcf01cf,
2026-12-24). A share of six samples then takes 12 s of CPU where it took 41 s. The whole ``make
trim`` with the nodesets (2026-12-24, 85 s on the 8-core machine) gave back every figure of the
two tables below to the digits shown.

The range is the mean's magnitude plus 4.5 sigma, and the step two thirty-firsts of it. The range
must hold at the corner of least resistance (ff_cold, low R, 0.853 of the typical resistance), so
the typical step is larger by the inverse. ``kurstack trim`` then places RT: it renders the cells
with a length, runs codes 0 and 31 without mismatch at tt, and scales the resistance by the ratio
of the step asked for to the step simulated until the simulated step lies at or up to 2 % above it.
The result goes to ``build/opamp33/trim.json``, from which the renderer takes RT's length, and the
histogram to ``build/plots/trim-histogram.png``.

.. list-table:: ``make trim`` on the chip machine, 2026-12-23, design of commit fcf01cf
   :header-rows: 1

   * - figure
     - value
   * - mean
     - 0.098 mV
   * - sigma, Monte Carlo
     - 1.055 mV
   * - sigma, hand figure
     - 0.981 mV
   * - range
     - 4.85 mV
   * - step asked, typical resistance
     - 0.366 mV
   * - step simulated without mismatch
     - 0.368 mV
   * - unit correction and unit current at tt
     - 0.184 mV and 51.8 nA
   * - RT
     - 0.35 um by 2.00 um
   * - carry's sigma, Monte Carlo and hand figure
     - 0.0162 mV and 0.0151 mV
   * - spread of the DAC's gain (sigma of the mean step over its mean)
     - 11.9 %

The hand sigma takes the kit's threshold-mismatch constants from ``models_global.spice`` (3.356
mV·um for nfet_01v8 with its geometry factor, 5.856 mV·um for pfet_01v8), each finger's sigma as the
constant over the root of its area, and sigma = sqrt(2 s_pair² + 2 (gm_mirror/gm_pair)² s_mirror²).
The carry's error is the step from 15 to 16 less the sample's mean step, and half of it enters the
residual. Its hand figure is the unit's gm/ID times its threshold sigma times sqrt(31) unit
corrections, since bit 4's sixteen units stand against the fifteen of the lower bits.

The gain's spread comes from the replica's own mismatch against its 23 mV gate voltage and from its
pmos mirror. A sample keeps half of its own step, so a high gain widens the half step and a low one
narrows the range. Its 11.9 % is large: at three sigma of low gain the 31 units cover 3.13 mV at
ff_cold, short of the 4.85 mV range (``brief:trim-gain-spread``).

Drift and tracking
------------------

The same command draws 30 samples (seeds 1 to 30) of each extreme corner's process, with the
corner's R and C models, at the trim point and at the corner. A sample is drawn again by its seed
(``setseed`` and ``reset``) at each point, after ``alterparam`` has set the point's levels, so that
the nodesets follow them, and the temperature is set after the reset. The offsets of six samples a
corner at both points lie within 24 nV of those of the earlier deck, which took each sample from the
trim point to the corner by ``alter`` and ``option temp`` alone. Codes 15 and 16 at both points give the untrimmed offset and the step, so
the untrimmed drift is fitted as a share of the offset plus a constant, and the correction's drift
is the mean ratio of the corner's step to the trim point's. The tracking error is the correction's
drift less the untrimmed share.

.. list-table:: drift, same run
   :header-rows: 1

   * - corner
     - untrimmed drift
     - correction drift
     - tracking error
   * - ss_hot (ss, 125 C, 3.0 V)
     - +1.79 % of the offset − 28 uV
     - −0.54 %
     - −2.33 %
   * - ff_cold (ff, −40 C, 3.6 V)
     - +2.63 % of the offset + 15 uV
     - +0.18 %
     - −2.45 %

The replica's drain voltage sets its tracking. With the gate diode MG at 0.6 um by 8 um the replica
ran at a Vds of 0.14 V against the pair's 0.30 V, and the correction drifted by +4.4 % (ss_hot) and
−0.9 % (ff_cold) in the nominal run. A lower MG lowers the replica's tail and opens its Vds, and
these forms were run without mismatch (the drift deck of ``kurstack trim``, one nominal sample)
on the design as it stood before MG and the mirror were changed (unit sinks 1 um by 20 um, pmos
mirror 2 um by 4 um, RT 1.87 um), with MG alone changed in the rendered netlist.

.. list-table:: correction drift against MG, nominal
   :header-rows: 1

   * - MG (W by L, um)
     - ss_hot
     - ff_cold
   * - 0.6 by 8
     - +4.80 %
     - −1.15 %
   * - 1 by 4
     - −0.13 %
     - −0.01 %
   * - 2 by 4
     - −0.48 %
     - +0.31 %
   * - 4 by 4
     - −0.98 %
     - +0.80 %
   * - 2 by 2
     - −2.72 %
     - +2.64 %
   * - 5 by 2
     - −4.21 %
     - +3.66 %

The untrimmed offset grows at both extreme corners, so no temperature coefficient of the correction
follows both. MG at 2 um by 4 um leaves the least of the larger error of the two, and with the
mirror at 4 um by 8 um (which narrows the gain's spread from 12.8 % to 11.8 %) the Monte Carlo
above gives −2.3 % and −2.5 %.

Budget
------

The budget of the largest offset that the range covers is half the corner's step for a sample
three sigma above the mean gain, plus the untrimmed drift's constant, plus the tracking error times
the range, plus three sigma of the carry's error. tt is the trim point and has no drift.

.. list-table:: budget, same run (limit 0.5 mV)
   :header-rows: 1

   * - corner
     - half step
     - drift
     - tracking
     - carry
     - total
   * - tt
     - 0.249 mV
     - 0
     - 0
     - 0.049 mV
     - 0.298 mV
   * - ss_hot
     - 0.286 mV
     - 0.028 mV
     - 0.113 mV
     - 0.056 mV
     - 0.483 mV
   * - ff_cold
     - 0.213 mV
     - 0.015 mV
     - 0.119 mV
     - 0.041 mV
     - 0.388 mV

Trim bench
----------

The trim bench (``kurstack/templates/benches/trim.spice.j2``) runs in ``signoff`` for the rows
trimmed_offset, untrimmed_offset and trimmed_offset_cm_range, one sample a run. It first measures
the untrimmed offset (code 16) at the corner. It then sets the trim point's supplies, input and
code 16 by ``alterparam``, resets, sets ``option temp``, and finds the code by a binary search from
bit 4 down, changing the TRIM sources by ``alter``: a bit is kept while the offset stays at or below
zero. It takes the better of the found code and its upper neighbour, sets the corner's levels and
that code by ``alterparam``, resets, and measures the offset at the corner's temperature, VDDH,
VDDL and input common mode (1.3 V and 1.9 V for the cm_range row, whose code is still found at
1.65 V). signoff draws a run's mismatch from its seed, so each reset draws the same sample again.
A sample costs seven operating points and two resets, or eight operating points where the search
left the found code or its neighbour unsimulated. It prints trimmed_offset_mv (the magnitude),
untrimmed_offset_mv and trim_code. ``tests/test_trim_bench.py`` checks the search against the
offset at all 32 codes from one more run, with the offset shifted so that the code lands on each
side of a step and at both ends.

From zero, an operating point of the whole op-amp takes about 1800 Newton iterations (direct
iteration fails, then dynamic gmin stepping, then true gmin stepping completes), 1.3 s of CPU. The
bench therefore starts every operating point from nodesets. ``make benches`` solves the bench's own
circuit at tt and code 16 and at VDDH 0.3 V higher and the common mode 0.35 V lower, and writes
each net's voltage with its two slopes as an expression of the bench's levels, so that after a reset
the nodesets follow the corner's VDDH and common mode. Nets that move by more than 0.1 V between
codes 16 and 15 (the inverter outputs TRIMB0 to TRIMB4) are left out, because a nodeset held at the
other code's level stops Newton from converging. Most operating points then converge in under ten
iterations. The others fall back to gmin stepping or to the transient, which the deck's reltol of
1e-6 keeps within tens of nanovolts. A run costs 1.9 s (ss_hot) to 4.3 s (ff_cold) of CPU, the mean
of 12 runs a corner with ``signoff sim signoff/opamp33.toml trim --schematic --samples 4``
(2026-12-24, the machine shared with other runs), against 13.7 s before. The figures of those 36
runs lie within 37 nV of the same runs without nodesets (``signoff run`` at commit fcf01cf), and
every code is the same. In ``.ci/run`` on two cores (commit 15fa27c, 2026-12-24) the 270 runs took
828 CPU seconds, 48 % of the spec's, and the worst trimmed offsets (0.268 mV at vcm 1.65 V and
0.288 mV at 1.9 V, both ss_hot) were those of the run of commit fcf01cf.
``tests/test_trim_bench.py`` also solves four codes from zero and holds them to the same offsets.

.. list-table:: ``signoff run signoff/opamp33.toml`` at commit fcf01cf, 30 samples a corner, on the schematic
   :header-rows: 1

   * - corner
     - worst trimmed offset, vcm 1.65 V
     - worst at 1.3 V and 1.9 V
     - over 0.5 mV
   * - tt
     - 0.208 mV
     - 0.204 and 0.213 mV
     - 0
   * - ss_hot
     - 0.268 mV
     - 0.277 and 0.288 mV
     - 0
   * - ff_cold
     - 0.200 mV
     - 0.199 and 0.201 mV
     - 0

The untrimmed offset's three sigma is at most 3.10 mV (tt) against the stretch row's 8 mV. In an
earlier run of the bench alone (``signoff sim ... trim --schematic --samples 30`` on the design
before the steering capacitors), the codes found lay between 11 and 22 and the untrimmed sigma
between 0.94 mV and 0.96 mV at the three corners.

In that run, from the trim point to the corner the held offset moved by −0.127 mV to +0.042 mV at ss_hot and by
−0.041 mV to +0.076 mV at ff_cold. The residual at the trim point reached 0.237 mV (ss_hot, sample
10), past half the nominal step, because that sample's own step is larger (the gain's spread).
signoff draws the same mismatch for a sample at every corner, so the code and the residual are the
same in the three runs of a sample. Without nodesets the three corners took 57 CPU minutes (7 or 8
operating points a run, 12.3 s to 12.6 s a run alone), two thirds of it for the common-mode ends.

Held code
---------

``make -C studies/trim_replica`` repeats the search and the held code outside signoff, in plain
ngspice (``alter`` and ``option temp`` alone, one ``setseed`` and ``reset`` a sample), for the
replica of the design and for a unit current fixed as a share of IBIAS (two copies of the bias
diode finger on VBPM into 72 unit diodes, the same unit current at tt). It writes each sample's
code, residual at 27 C and held offset to ``build/studies/trim_replica/held_code.csv``.

.. list-table:: ``make -C studies/trim_replica``, 2026-12-23, design of commit 935c496, 30 samples
   :header-rows: 1

   * - unit current
     - corner
     - worst residual at 27 C
     - worst held offset
     - over 0.5 mV
     - mean drift
   * - replica
     - ss_hot
     - 0.226 mV
     - 0.236 mV
     - 0
     - −0.024 mV
   * - replica
     - ff_cold
     - 0.152 mV
     - 0.197 mV
     - 0
     - +0.016 mV
   * - fixed share of IBIAS
     - ss_hot
     - 0.182 mV
     - 0.628 mV
     - 2
     - −0.049 mV
   * - fixed share of IBIAS
     - ff_cold
     - 0.203 mV
     - 0.438 mV
     - 0
     - +0.037 mV

The fixed share drifts by +0.079 mV (ss_hot) and −0.061 mV (ff_cold) a code away from the middle,
about a fifth of a step, where the replica's drift is under 0.01 mV a code. The 30 samples land on
codes 10 to 22, so the study does not reach the range's ends. The netlist of commit 935c496
differs from the present one by the steering capacitors, which add no DC path, and by RT, which
the placement then set at 1.98 um and now sets at 2.00 um. The study was not run again.

One sample under alter
----------------------

``reset`` in ngspice 45 draws new kit mismatch (design review R11). ``tests/test_trim_sample.py``
draws seed 7 with the mismatch switched on, measures its untrimmed offset (0.856 mV), makes five
code changes with ``alter`` alone and measures it again to within 1 uV, and shows that one more
``reset`` draws another sample (1.667 mV).

Stress with the DAC
-------------------

Every stress state and both ramp orders run at codes 0, 15, 16 and 31, VDDL at the corner's level
(1.98 V at ff_cold). In the ramps with VDDL first, the unit sinks are off while VDDH comes up, and
each steering node floats behind its switch. Without the steering capacitors ngspice lifted every
steering node to 7.1 V at ff_cold as the sinks' gate D rose from 0.15 V to 0.5 V, about ten times
D's own rise, which put 6,820 gate and drain-source pairs of the thin sinks past their limit. The
charge comes from the sinks' own channel as their gate comes up, and it grows with their gate
area: with the node's junction areas given it was 5.0 V, with the sinks at 1 um by 8 um 2.6 V, and
at 1 um by 4 um 1.95 V. An ideal 10 fF a unit held the node at 1.67 V and 40 fF at 1.35 V (all in
one state, ramp_vddl_first_inp_high_inn_low_code0 at ff_cold). The design takes a cap_mim_m3_1 of
4.5 um by 4.5 um a unit. doc/stress.rst gives the figures of the stress bench.

.. list-table:: stress bench with the steering capacitors, ``signoff run`` at commit fcf01cf
   :header-rows: 1

   * - corner
     - violations
     - breakdown
     - operating points
     - margin
   * - tt
     - 13815
     - 0
     - 0
     - 358 mV
   * - ss_hot
     - 13245
     - 0
     - 0
     - 442 mV
   * - ff_cold
     - 13895
     - 0
     - 0
     - 222 mV

Every violation is a forward-biased junction. The largest are the DAC's thick inverters on VDDL
(MIP4 0.51 V at tt while VDDH rises ahead of VDDL, MIN4 0.37 V at tt on the way down), whose
outputs no power-down switch reaches yet, and the pair's M2 drain junction, 0.37 V at tt on the way
down with VDDL first at code 31, past the thin class's 0.3 V.

Open items
----------

The layout of opamp33_trim is not drawn. The inverter outputs TRIMB0 to TRIMB4 on VDDL have no
power-down switch yet (design review C1). The spread of the DAC's gain is listed as
``brief:trim-gain-spread``.
