Offset trim
===========

opamp33 is trimmed once, at 27 C and 3.3 V, by a 5-bit current DAC in the first-stage load. The
DAC steers binary-weighted unit currents (1, 2, 4, 8 and 16 units) to one load node or the other,
so that adjacent codes differ by two units and codes 15 and 16 sit one unit either side of zero.
The DAC is not yet part of the block. This page gives the measured spread that sets its range and
step, and a study of the unit-current replica.

Spread of the untrimmed offset
------------------------------

``python3 -m kurstack trim build/opamp33/sizing.json --out build/opamp33`` (``make trim``) runs
the untrimmed follower at tt with INP at VDDH/2 and the kit's mismatch switched on. Each ngspice
process draws many samples in turn (``setseed`` then ``reset``, seeds 1 to 200, one folder a
worker and one thread a run), and the offset is v(OUT) − v(INP). From the spread it derives the
trim range (the mean's magnitude plus 4.5 sigma), the code step (two thirty-firsts of the range),
the unit correction (half a step) and the unit current (the unit correction times gm1 at tt). It
writes ``build/opamp33/trim.json`` and the histogram ``build/plots/trim-histogram.png``.

The hand figure beside it takes the kit's threshold-mismatch constants from
``models_global.spice`` (3.356 mV·um for nfet_01v8 with its geometry factor, 5.856 mV·um for
pfet_01v8), each finger's sigma as the constant over the root of its area, and
sigma = sqrt(2 s_pair² + 2 (gm_mirror/gm_pair)² s_mirror²).

.. list-table:: ``make trim``, 200 samples at tt, on the chip machine
   :header-rows: 1

   * - figure
     - mirror 0.5 um (commit a3f7663)
     - mirror 1 um (commit 11a1442)
   * - mean
     - −0.018 mV
     - 0.094 mV
   * - sigma, Monte Carlo
     - 1.710 mV
     - 1.028 mV
   * - sigma, hand figure
     - 1.633 mV
     - 0.955 mV
   * - trim range
     - 7.72 mV
     - 4.72 mV
   * - code step
     - 0.498 mV
     - 0.305 mV
   * - unit current
     - 70.1 nA
     - 42.9 nA

With the 0.5 um mirror its threshold mismatch, at a gm of 0.83 times the pair's, gave 1.54 mV of
the 1.63 mV hand figure. At 1 um and the same gm/ID the mirror's area is four times larger, its
share falls to 0.78 mV, and the pair's 0.55 mV is unchanged. The loop bench's least phase margin
falls from 65.4 to 63.5 degrees (ff_cold, ``signoff run`` at commit 11a1442), because the
mirror's gates bring its doublet down.

Unit-current replica
--------------------

The correction of one unit is Iunit/gm1, and gm1 at a fixed current falls with temperature, so a
unit current that is a fixed share of IBIAS would not follow it. The candidate replica in
``studies/trim_replica`` copies one finger of the pair (5/2 um) at the pair's current density. A
thin NMOS diode sets one gate, and one finger of the thick PMOS bias unit (a third of a stack
current, matched to the bias mirror) flows through a res_xhigh_po resistor into that diode, so
the other gate sits I_G R higher. Each side's drain is cascoded by two thick NMOS fingers in an
isolated p-well with the body on the source, gated by VBC1, which holds the replica's Vds near the
pair's. A thick PMOS mirror subtracts one side's current from the other, and the difference is
copied into a diode of 16 thin unit devices (1/8 um) whose gate biases the 31 unit sinks. Each
unit sink drives LA or LB through a thick NMOS switch gated by its TRIM bit or by that bit's
inverter of thick devices on VDDL.

``make -C studies/trim_replica`` (commit 11a1442, resistor 1.4 um) gives, from codes 0 and 31
without mismatch, the offset change a code at each point, and from 30 mismatch samples of each
extreme corner's process the untrimmed offset at 27 C and 3.3 V and at the corner. The drift is
fitted as a share of the offset plus a constant. The tracking error is the correction's drift
less the untrimmed offset's proportional drift.

.. list-table:: ``make -C studies/trim_replica`` at commit 11a1442
   :header-rows: 1

   * - corner
     - offset change a code, trim point / corner
     - correction drift
     - untrimmed drift
     - tracking error
   * - ss_hot (ss, 125 C, 3.0 V)
     - 277.0 / 289.2 uV
     - +4.4 %
     - +1.9 % of the offset − 26 uV
     - +2.5 %
   * - ff_cold (ff, −40 C, 3.6 V)
     - 287.3 / 281.7 uV
     - −2.0 %
     - +2.8 % of the offset + 8 uV
     - −4.8 %

The 30 samples give a sigma of 0.93 mV at both processes.

Earlier forms of the replica were run in scratch decks outside the study, and are not kept. With
the cascodes on the substrate the replica's drains sat about 50 mV above its tail, so the
cascodes were moved into their own wells. A narrow copy of IBIAS for the gate current (1/2 um
against the reference's 5/2 um) then rose by 12 % from 27 C to 125 C, and the correction drifted
by +13.6 % (ss_hot) and −8.0 % (ff_cold). A 5/10 um copy gave −2.7 % and −6.6 % with a 5 um
resistor, −4.3 % and −2.3 % with 2.5 um, and −4.0 % and −1.2 % with 1.5 um. The matched PMOS
finger gave +5.3 % and −2.2 % with a 2 um resistor, and the figures above with 1.4 um.

Budget
------

The budget of a sample with offset V is half a step, plus the constant part of the untrimmed
drift, plus the tracking error times V, plus the DAC's unit mismatch at the mid-code carry, and it
must stay under 0.5 mV at the largest offset that the range covers. From the figures above, by
arithmetic and without the unit mismatch, the range of 4.72 mV gives 0.152 + 0.026 + 0.025 × 4.72
= 0.30 mV at ss_hot and 0.152 + 0.008 + 0.048 × 4.72 = 0.39 mV at ff_cold. The tracking error at
ff_cold is above the 2 % aimed at. These are estimates from the study, not a trim bench result.

Open items
----------

The trim DAC is not in the block, so the top cell has no VDDL or TRIM pins and the benches do not
feed them. The trim bench with its binary search and held code, the budget printed by
``kurstack trim``, the trim figures in the sizing result, the repeatability test of one sample
under ``alter`` (design review R11), the stress states at codes 0, 15, 16 and 31, the noise audit
with the switches, and the fault trim_bit_halved are not built. Each is listed in signoff/pending.
