Benches
=======

Every figure of the specification is measured by a plain ngspice deck. The decks are Jinja2
templates in ``kurstack/templates/benches/``, one a bench and named after it, and
``make benches`` (``python3 -m kurstack benches build/opamp33/sizing.json``) renders them into
``build/benches/`` with the design's load, reference current and gain row. Each deck instantiates
the top cell, named after the design (``opamp33``), as ``xdut``, feeds it from ``{vdd}`` and
prints its figures as "name = number". ``signoff run signoff/opamp33.toml`` supplies the models,
the temperature, the cells and the corner's parameters (``vdd``, ``vddl``, and ``vcm`` for the
common-mode rows), which follow the deck's own defaults and so win over them. Until the top cell
is laid out, signoff holds each row to the schematic.

Each deck sets the input common mode at VDDH/2 (``vcm = {vdd/2}``), sources IBIAS's 5 uA from
VDDH, and loads OUT with 2 pF. VDDL, at the corner's ``vddl``, feeds only the trim DAC, and the
TRIM pins are held at the mid code 16 (each set bit at VDDL) unless the bench sets another. The
stress bench sets its own input levels for each state.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - bench
     - method
     - prints
   * - loop
     - Unity-gain follower with the loop broken at INN by double injection (Tian): a zero-volt
       source from INN to OUT and a current source into INN, each driven in turn by one AC run
       from 0.1 Hz to 10 GHz, 50 points a decade. The loop gain is Middlebrook's combination
       (Tv Ti − 1)/(Tv + Ti + 2) of the voltage return ratio Tv = −v(OUT)/v(INN) and the current
       return ratio Ti. DC gain is read at 1 Hz, the unity-gain frequency at the first fall
       through 0 dB, and the phase margin as 180 degrees plus the continuous phase there.
     - dc_gain_db, ugf_mhz, pm_deg
   * - swing
     - Inverting gain of −1 with 100 kOhm input and feedback resistors and INP at vcm. The output
       is set on a grid of 20 mV steps from 20 mV above VSS to 20 mV below VDDH. An AC point at
       0.1 Hz gives the open-loop gain −v(OUT)/v(INN) at a step, and the output level is read from
       the operating point that the AC analysis solves for itself (``option keepopinfo``). The gain
       is taken at the middle step and at every fifth step out from it up to the first step under
       the 70 dB row (or the end of the grid), and then step by step beyond the last step at or
       above the row up to the first step under it. The span is the run of steps round the middle
       whose gain is at or above the row, with its ends interpolated to 70 dB, and swing_vpp is 0
       when the middle step is under the row. ``swing.data`` holds the simulated steps alone.
     - swing_vpp, and out_low_v, out_high_v and gain_middle_db
   * - supply
     - Operating point of the follower, with IBIAS sourced from its own supply so that each current
       is read apart. idd_ua is the sum of the VDDH, VDDL and IBIAS currents.
     - idd_ua, and iddh_ua and ibias_ua
   * - trim
     - Unity-gain follower. The untrimmed offset at code 16 is taken at the corner, then the code is
       found at 27 C, 3.3 V, VDDL 1.8 V and 1.65 V by a binary search from bit 4 down, the better of
       the found code and its upper neighbour is held, and the offset is measured at the corner's
       temperature, supplies and vcm. The trim point's and the corner's levels and codes are set
       by ``alterparam`` and a reset, the temperature by ``option temp`` after it, and the codes
       of the search by ``alter``. signoff draws each reset's mismatch from the run's seed, so a
       reset keeps the sample. Every operating point starts from the nodesets that
       ``make benches`` writes (doc/trim.rst).
     - trimmed_offset_mv, untrimmed_offset_mv, trim_code, and held_offset_mv and
       trim_point_offset_mv
   * - cmrr
     - DC transfer (``tf``) of the follower from one source that moves both INP (through a unit
       VCVS on the common mode) and INN (through a unit VCVS in the feedback path). The output then
       moves by the input change over the CMRR.
     - cmrr_db
   * - psrr
     - DC transfer (``tf``) of the follower from VDDH to OUT, which is the supply gain over the
       open-loop gain.
     - psrr_db
   * - noise
     - ``.noise`` of the follower from 100 Hz to 100 MHz, ten points a decade, with each device's
       contribution kept (one point a summary). The input-referred density is read at the grid
       points 1 kHz and 1 MHz. The deck writes the noise plot as an ASCII raw file, which
       ``python3 -m kurstack noise`` reads (see below).
     - en_1khz_nv, en_1mhz_nv, and from the audit pair_en_1khz_nv, pair_en_1mhz_nv and
       cut_contributions
   * - slew
     - A 1 V step (1 ns edges) from vcm − 0.5 V to vcm + 0.5 V and back at the follower's input.
       Each rate is taken between 20 % and 80 % of the step (vcm ∓ 0.3 V at OUT). slew_vus is the
       lower of the rising and falling rates.
     - slew_vus, and rise_vus and fall_vus
   * - stress
     - Operating points of the normal and overload states, a follower let go from VDDH and both
       supply-ramp orders (doc/stress.rst), each at trim codes 0, 15, 16 and 31 with the set bits
       riding on VDDL, and each written as an ASCII raw file. signoff runs
       ``python3 -m kurstack stress`` on the netlist that it simulates, with this deck and the
       corner's header, so it is a ``command`` bench.
     - violations, margin_mv, operating_point_violations, breakdown_violations, the largest
       forward bias of each group (forward_thin_n_mv and the like), devices, states,
       passed_over_r and passed_over_c
   * - stress_op
     - The stress bench's 52 operating points alone (``stress_op.spice.j2`` renders the stress
       template with its transient states left out), for the row overstress_operating_points. It
       takes 23 s of CPU a corner against 211 s for the whole stress bench (``signoff sim`` at tt,
       2026-12-24), so the planted fault held to that row, cascode_gate_to_rail, runs no
       transient. It still fails the row (1792 violations at tt with the fault's patch).
     - the stress bench's figures, over the operating points

Every operating point of the block from scratch needs gmin stepping, and a DC sweep gains
nothing from continuation because each of its steps falls back to gmin stepping too. The swing
bench therefore solves only the steps that its span needs (35 to 42 of 149 to 179). A notch in the
gain under the row that is narrower than 100 mV and lies between two of the coarse steps is not
seen, where a full grid of steps would end the span there. ``tests/test_benches.py`` runs the
deck on a behavioural stand-in for the block and holds its figures to the full grid's within
1 uV. From commit c718958, the full grid (an operating point and an AC point at every step) and
this deck were run on the schematic with ``signoff sim signoff/opamp33.toml swing --schematic``,
each on one core. Both print the same figures to ten digits, and every step in ``swing.data``
has the full grid's output and gain at that step. At commit 4798af5 this deck printed the same
figures again, in 33.6 s, 21.6 s and 48.7 s of CPU at tt, ss_hot and ff_cold.

.. csv-table::
   :header: "corner", "swing_vpp (Vpp)", "out_low_v (V)", "out_high_v (V)", "steps simulated", "user CPU, full grid (s)", "user CPU, this deck (s)"

   "tt", "3.0857", "0.085049", "3.1707", "38 of 164", "278.2", "30.9"
   "ss_hot", "2.7136", "0.11885", "2.8324", "35 of 149", "145.3", "19.3"
   "ff_cold", "3.4263", "0.066668", "3.4929", "42 of 179", "422.4", "47.0"

The specification's common-mode rows (``dc_gain_cm_range``, ``ugf_cm_range``,
``phase_margin_cm_range``) run the loop bench again with ``vcm`` at 1.3 V and 1.9 V.

Plots
-----

The loop, swing and slew benches write their curves with ``wrdata``, and the ``post`` command of
each bench in signoff/opamp33.toml draws them with matplotlib (``python3 -m kurstack plot``) as
PNG files under ``build/plots/``: ``loop-CORNER.png`` (and ``loop-CORNER-vcmV.png`` for the
common-mode rows), the Bode plot of the loop gain; ``swing-CORNER.png``, the open-loop gain
against the output level; and ``slew-CORNER.png``, the step response of INP and OUT. The plots
are built files and are not committed.

Noise audit
-----------

The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise, which ngspice writes as nan for
that generator and subtracts from the total, so a conducting thick switch can cut the result.
``python3 -m kurstack noise RAW``, the noise bench's ``post``, reads every device's contribution
at 1 kHz and 1 MHz and lists a device as cut when one of its generators is not a finite,
non-negative density, or when its generators' power does not add up to the device's. It also
checks that the devices' power adds up to the total output noise within 1e-6. It prints the
number of cut contributions and exits non-zero when there is any, which voids the noise run.
It also prints the input pair's own share, referred to the input (``pair_en_*``).
``tests/cases/noise_trap.spice``, a divider through a fully-on nfet_g5v0d10v5, is the case that
must be cut (``tests/test_benches.py``).

Given the deck that wrote the file and its cells' netlists (``--deck`` and ``--netlist``, as the
bench's ``post`` passes them), the command bounds each cut transistor before it judges. It finds
the device's drain and source in the flattened netlist, runs the deck's circuit once more with the
input source silenced and a unit AC current injected from drain to source, and takes the
transimpedance to OUT at 1 kHz and 1 MHz with the device's gds at the operating point. Ten times
4kT·gds, the device's own channel noise at Vds = 0, through that transimpedance must stay under
1e-6 of the output power at both spots. A cut transistor that holds is printed as ``bounded:``
and no longer counts, and one that does not, or a cut that is not a transistor (a sum that does
not add up), still voids the run.

In opamp33 every thick device of the signal path (the cascodes M3/M4, M0C, M7/M8, the replica
stacks, M9 and M10) and every conducting switch of the trim DAC is in saturation. At ff_cold the
audit finds MIN4, the inverter nfet of bit 4 that holds TRIMB4 at VSS, cut, and bounds it at
2.9e-20 (1 kHz) and 8.3e-11 (1 MHz) of the output power, because TRIMB4 drives only the gates of
switches. The noise rows are then measured at ff_cold too: 140.0 nV/rtHz at 1 kHz and 17.7 nV/rtHz
at 1 MHz (``signoff sim signoff/opamp33.toml noise --corner ff_cold --schematic``, 2026-12-24).
The trap's switch, in the signal path, is not bounded (``tests/test_noise_dac.py``).

Hand checks
-----------

signoff re-simulates every figure that a row names. The figures that it does not re-simulate are
compared with a hand calculation in ``tests/test_benches.py``:

- the two-pole hand model of the loop (``kurstack.sizing.core.two_pole``: gm1/CC rolled off by the
  second pole, with the RZ zero, the RZ·C1 pole and the input pole) with CC and with CC/4 against the loop bench at
  tt, ss_hot and ff_cold (design review R8). Each unity-gain frequency must agree within 20 % and
  each phase margin within 10 degrees, the drop in phase margin from CC to CC/4 within 5 degrees,
  and the rise in unity-gain frequency within 15 %;
- the input pair's own noise, 2 (4kTγ/gm1 + flicker/(W L)) from the gm/ID tables at the sizing's
  bias, against the pair's share that the noise audit reads from the noise bench at ss_hot
  (design review R9), within 25 % at 1 kHz and 1 MHz.

The sizing's own loop prediction is held against the loop bench at tt within 3 dB, 15 % and
5 degrees (``tests/test_agreement.py``), and doc/sizing.rst sets it beside the bench at the three
corners.

Results on the schematic
------------------------

From ``signoff run signoff/opamp33.toml`` at commit 8fe1e8c on the chip machine, on the schematic
(the top cell is not laid out yet), with the protection and the power-down of doc/stress.rst in
the block.

.. csv-table::
   :header: "row", "limit", "unit", "tt", "ss_hot", "ff_cold"

   "dc_gain", "≥ 70", "dB", "105.5", "102.1", "107.2"
   "ugf", "≥ 10", "MHz", "18.46", "13.54", "23.99"
   "phase_margin", "≥ 55", "deg", "69.63", "73.71", "65.43"
   "swing", "≥ 2.0", "Vpp", "3.068", "2.693", "3.409"
   "supply_current", "≤ 300", "uA", "225.8", "233.8", "227.4"
   "overstress", "≤ 0", "count", "2006", "1664", "2008"
   "overstress_operating_points", "≤ 0", "count", "0", "0", "0"
   "overstress_breakdown", "≤ 0", "count", "0", "0", "0"
   "stress_margin", "≥ 100 (stretch)", "mV", "357.5", "364.4", "202.5"
   "cmrr", "≥ 90 (stretch)", "dB", "90.64", "85.38", "94.2"
   "psrr", "≥ 80 (stretch)", "dB", "89.87", "84.79", "93.61"
   "noise_1khz", "≤ 150 (stretch)", "nV/rtHz", "163.7", "185", "151.5"
   "noise_1mhz", "≤ 20 (stretch)", "nV/rtHz", "21.49", "27.72", "17.5"
   "slew", "≥ 10 (stretch)", "V/us", "11.49", "10.38", "12.71"
   "dc_gain_cm_range", "≥ 70", "dB", "103.8 to 106.9", "97.62 to 103.1", "106.7 to 109.1"
   "ugf_cm_range", "≥ 10", "MHz", "18.41 to 18.48", "13.52 to 13.57", "23.9 to 24.0"
   "phase_margin_cm_range", "≥ 55", "deg", "69.53 to 69.70", "73.60 to 73.76", "65.36 to 65.63"

Every binding row that has a bench is met on the schematic at every corner and, for the
common-mode rows, at both ends of the range, but overstress. The overstress row is missed at
every corner, every violation a forward-biased junction on a supply ramp or in follower_start,
while the project's rows overstress_operating_points and overstress_breakdown are met
(doc/stress.rst). The trimmed-offset rows waited for the trim DAC in that run. Stretch rows that miss: CMRR at
ss_hot (85.4 dB against 90), the 1 kHz noise at every corner, and the 1 MHz noise at tt and ss_hot
(27.7 nV/rtHz at ss_hot against 20), which the input resistors raised from 25.6 (design review
A4). The noise rows were given up in the sizing (design review R9). The planted faults are caught
in the same run: ``comp_cap_quarter`` (CC cut to a quarter, RZ kept) on phase_margin,
``cascode_gate_to_rail`` on overstress_operating_points, ``limit_classes_swapped`` by the
checker's tests and ``guard_ring_gap`` by the guard-ring check. ``bleeds_removed`` is not caught
(doc/stress.rst, Planted faults).
