# kurstack

kurstack sizes, lays out and signs off SKY130 op-amps that run from a 3.3 V rail while their fast
devices stay inside the 1.8 V oxide class: thin input and mirror devices sit under thick-oxide
(g5v0d10v5) cascodes. The first block is opamp33, a two-stage Miller op-amp with a 5-bit offset
trim. Its schematic is sized from gm/ID tables of the kit's transistors (doc/sizing.rst), and it is
drawn as eight cells, among them the stacked input pair `opamp33_input` and the cascoded load
`opamp33_load` (doc/cells.rst), each clean in signoff's drc, lvs and pex. Input resistors and gate clamps in a well on the lower gate,
bleeds on the pair's drains, an always-on reference for the start-up and keep-alive currents, and
an active power-down (a detector on a held node and thick switches that empty every node with a p+
drain as VDDH falls, in `opamp33_power`) protect the thin devices in overload and on supply
ramps of 10 us or longer (doc/stress.rst). The trim DAC `opamp33_trim` steers binary-weighted unit sinks to the load
nodes through thick switches, and a replica of one pair finger sets its unit current so that the
correction follows gm1 over temperature. The Monte Carlo spread of the untrimmed offset sets its
range, step and replica resistor (`make trim`), and signoff's trim bench finds each sample's code
at 27 C and 3.3 V and holds it at the corner (doc/trim.rst). Benches of loop gain, swing, supply
current, trim, CMRR, PSRR, noise, slew and overstress run in `signoff` at every corner
(doc/benches.rst). The top cell is drawn too, but not yet given to signoff, because the benches
run many times longer on its extraction with wire resistance (doc/cells.rst), so every row is
still held to the schematic.
opamp18, a plain op-amp of thin devices on 1.8 V, is sized with the same tables for comparison.

## Commands

On a fresh machine these two commands do all set-up, from the project's root:

| command | what it does |
|---|---|
| `make` | installs the Python packages, sweeps the transistors into gm/ID tables, sizes opamp33 and opamp18, runs the trim's Monte Carlo spread and places its replica resistor, renders the schematics and the benches, writes the layouts through Magic, checks the guard rings and runs `signoff run signoff/opamp33.toml` |
| `make check` | the same set-up, sweeps, sizing, trim design and rendering, the tests (pytest), then the layouts, guard rings and `signoff run` |

`.ci/run` installs what it uses and calls `make check`, then prints signoff/pending.
Smaller targets: `make devices`, `make size`, `make render`, `make benches`, `make layout` (or
`make layout CELL=opamp33_input` for one cell, with a picture of each in build/plots), `make guardring`, `make trim`, `make signoff` and
`make test`.
Each target builds the sweeps, sizings and renderings that it needs.
`python3 -m kurstack size designs/opamp33.toml` takes about 4 s on one core. Nearly all of it goes
to some 225,000 table columns that the root finders of the bias and the follower ask for, each
interpolated on the grid's own arrays; through Lookup's scipy interpolation the same sizing took
42 s. Where the loop model can't reach the phase-margin target at every corner, the command prints
one line, exits with status 2 and writes no sizing. A design file may carry any name: its top
cell takes it, and the sub-cells keep the topology's names.
`python3 -m kurstack trim build/opamp33/sizing.json` (`make trim`) runs the Monte Carlo spread at tt
(200 samples) and the drift of 30 samples of each extreme corner's process, places the replica
resistor, prints the range, step, unit current and the trim budget at each corner, and writes
build/opamp33/trim.json. The renderer takes the resistor's length from it, so `make render` runs it
first. `make benches` solves the trim bench's circuit at tt and writes its operating point into the
deck as nodesets, from which every operating point of the bench starts (doc/trim.rst).
`make lock` copies the locked specification from the shared lock and is for developers only.
`python3 -m kurstack agree build/opamp33/sizing.json` compares a sizing with ngspice's operating
point and loop gain and writes build/opamp33/agreement.rst, from which doc/agreement_opamp33.rst
is copied (likewise for opamp18). `signoff sim signoff/opamp33.toml loop --corner tt --schematic`
runs one bench while designing, and the loop, swing and slew benches leave their plots in
build/plots/. `python3 -m kurstack stress NETLIST... --deck build/benches/stress.spice --corner tt`
holds every device of a netlist against the limit table (kurstack/data/limits.toml) in each
state of the stress bench.

## Tools

The project needs these tools on PATH, all of which the chip machine ships: `signoff`, Magic,
netgen, ngspice 45 and KLayout, with the SKY130 kit in `$PDK_ROOT/sky130A`. The Python packages
(Jinja2, numpy, scipy, pygmid, klayout, matplotlib, pytest) are listed in requirements.txt and
installed by `make`.

pygmid's `Lookup` reads the gm/ID tables. Its sweep is not used, because it writes Spectre
netlists and reads Spectre's PSF output, so it can't drive ngspice. Lookup interpolates the drain
current linearly, which below threshold errs by several per cent between 25 mV steps, so
kurstack/sizing/tables.py takes Lookup's columns and interpolates the current in log along Vgs and
Vsb. The sweeps are the project's
own (kurstack/devices.py) and write their tables in pygmid's format. The tables (about 100 MB in
build/gm_id) are generated by `make devices` and are not committed.

`signoff` is the project's sign-off command. It judges drc, lvs, pex, the specification rows and
the planted faults, and its last line is the verdict. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list, and no release is cut while
that list holds a row.

## Specification and pending list

signoff/opamp33.limits.toml is an exact copy of the locked specification, and
signoff/opamp33.toml includes it. signoff/pending lists every row that is not met yet and every
part of the specification that is not built yet (rows under `brief:`), each with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| kurstack/ | the Python package (`python3 -m kurstack`): device sweeps, sizing, rendering, operating-point comparison, bench rendering, noise audit, overstress checker, plots, layout generators, guard-ring check |
| kurstack/data/ | the limit table of the overstress checker, each number cited from the kit's device pages |
| kurstack/sizing/ | table lookup, shared equations, and one module a topology (opamp33, opamp18) |
| kurstack/templates/ | Jinja2 templates of the cell schematics, and of the benches in benches/ |
| designs/ | design files of targets and device choices (opamp33.toml, opamp18.toml) |
| signoff/ | sign-off configuration, locked limits, pending list |
| studies/ | short simulation studies of the design review, run outside CI (`make -C studies/second_review`, `make -C studies/cm_sweep`, `make -C studies/stress`, `make -C studies/trim_replica`) |
| doc/ | cells, sizing with its generated agreement tables, benches, overstress, offset trim, design review |
| tests/ | pytest, with the cases in cases/, the kit's e-test figures in fixtures/ and the planted faults in faults/ |
| views/ | the top cell's LEF, which `make layout` writes to build/lef and `make views` copies here |

Nothing else built is committed: gm/ID tables, sizing results, schematics, benches, plots, Tcl,
GDS, ring records and sign-off reports are written under build/. signoff's rebuilt check holds the
committed LEF equal to the one each build writes.

## Run times

Measured on the chip machine (8 cores, 24 GiB) from fresh clones with an empty HOME. The two-core
figures were taken with the run held to two cores by `taskset` (the make stages one after the
other). Each row names the commit and the day of its run. A commit's run was not repeated, so the
spread from one run to the next is not measured.

| run | cores | commit, day | wall time |
|---|---|---|---|
| `bash .ci/run` as in the next row, with the top cell's LEF view and signoff's rebuilt check, 419 tests; green, last line SIGNOFF OPEN; run alone | 2 | 0402102, 2026-12-24 | 38 min 11 s: pytest 6 min 44 s, signoff spec 14 min 25 s and faults 10 min 32 s |
| `bash .ci/run` with the layouts of all eight cells and the top cell (drawn, not given to signoff), 417 tests, `signoff run`: drc, lvs and pex of eight cells, ten benches at three corners, six faults; green, last line SIGNOFF OPEN; its first ten minutes beside single-bench runs on other cores | 2 | f1141ed, 2026-12-24 | 39 min 7 s: pytest 6 min 6 s, signoff drc 13 s, pex 17 s, lvs 17 s, spec 15 min 24 s and faults 10 min 49 s |
| `bash .ci/run` of the eight cells' layouts without the top cell, beside other runs on the remaining six cores (a full pytest, Magic extractions and four benches on the top's extraction), green | 2 | e9cdbbc, 2026-12-24 | 51 min 48 s: pytest 7 min 46 s, signoff spec 22 min 7 s and faults 12 min 12 s |
| `bash .ci/run` as in the next row, with the noise audit's bound (the noise rows measured at ff_cold too), green, last line SIGNOFF OPEN; run beside a run of 078648d (37 min 12 s), each on its own two cores | 2 | 12f7148, 2026-12-24 | 37 min 19 s: sweeps and sizing 1 min 19 s, `make trim` 4 min 34 s, pytest 5 min 40 s (341 tests), signoff spec 14 min 54 s and faults 10 min 39 s |
| `bash .ci/run` (pip, 116 sweeps, sizing, `make trim`, 338 tests, layout of both cells, `signoff run`: drc, lvs, pex, ten benches at three corners with 270 runs of the trim bench, then six faults), green, last line SIGNOFF OPEN; run beside the next row's run, each on its own two cores | 2 | 15fa27c, 2026-12-24 | 37 min 0 s: sweeps and sizing 1 min 25 s, `make trim` 4 min 23 s, pytest 5 min 41 s, signoff spec 14 min 36 s and faults 10 min 43 s |
| the trim bench's share of that run: 270 runs, 828 of the spec's 1729 CPU seconds (the stress bench 626, the swing bench 94); in the faults, trim_bit_halved's 90 runs 251 s and bleeds_removed's stress bench 620 s | 2 | 15fa27c, 2026-12-24 | about 7 min of the spec |
| `bash .ci/run` as above, with the swing bench's full grid of 164 points a corner (940 CPU seconds) | 2 | 4798af5, 2026-12-24 | 47 min 56 s (spec 22 min 8 s, faults 10 min 39 s) |
| `signoff sim signoff/opamp33.toml trim --schematic --samples 30` at tt, ss_hot and ff_cold (270 runs of the trim bench without nodesets; 57 CPU minutes, the machine loaded by other runs) | 3 | bench of fcf01cf on the design before the steering capacitors, 2026-12-23 | 20 min 6 s |
| `signoff run signoff/opamp33.toml` (spec with the trim bench and 96 stress states a corner, then six faults; the machine loaded by a pytest run) | 8 | fcf01cf, 2026-12-23 | 45 min (spec 23 min 26 s, faults 21 min 43 s) |
| `bash .ci/run` (sweeps, sizing, 210 tests with the sizing grid, layout of both cells, `signoff run` with drc, lvs, pex, eight benches at three corners with the stress bench's 24 states, and five faults) | 2 | 9a61abb, 2026-12-23 | 12 min 29 s |
| `bash .ci/run` (sweeps, sizing, 175 tests, layout of both cells, `signoff run` with drc, lvs, pex, eight benches at three corners with the stress bench's 24 states, and five faults) | 2 | 1c42b3d, 2026-12-23 | 14 min 59 s |
| `bash .ci/run` (sweeps, sizing, 164 tests, layout of both cells, `signoff run` with drc, lvs, pex, eight benches at three corners with the stress bench's operating points and transients, and four faults) | 2 | 645bfb7, 2026-12-23 | 12 min 31 s |
| `bash .ci/run` (sweeps, sizing, 160 tests, layout of both cells, `signoff run` with drc, lvs, pex, eight benches with the stress bench's operating points at three corners, and four faults) | 2 | 9962753, 2026-12-23 | 9 min 27 s |
| `bash .ci/run` (sweeps, sizing, 113 tests, layout of both cells, `signoff run` with drc, lvs, pex, seven benches at three corners and the common-mode points, and two faults) | 2 | e9c9aab, 2026-12-23 | 7 min 47 s |
| `bash .ci/run` (84 tests, no benches) | 8 | d3fcd8a, 2026-12-22 | 2 min 42 s |
| `make devices` (112 ngspice sweeps) | 2 | d3fcd8a, 2026-12-22 | 2 min 44 s |
| `python3 -m kurstack size` of opamp33 and opamp18 side by side, tables already swept | 2 | 8fe1e8c, 2026-12-23 | 4.3 s |
| `make size` (opamp33 and opamp18 side by side, through Lookup's interpolation; opamp33 alone took 42 s) | 2 | d3fcd8a, 2026-12-22 | 44 s |
| pytest within `make test`, after the sweeps and sizing (112 tests, with e-test runs, operating points, loop, noise and two-pole runs in ngspice) | 2 | 72f72c3, 2026-12-23 | 91 s |
| `make layout guardring signoff` (the swing bench, about 55 s a corner, is the longest run) | 2 | e9c9aab, 2026-12-23 | 1 min 48 s |
| `make -C studies/cm_sweep JOBS=2` (15 loop-bench runs and 15 operating points) | 2 | e9c9aab, 2026-12-23 | 36 s |
| `make -j2 -C studies/second_review` (five ngspice decks) | 2 | e9e337c, 2026-12-22 | 22 s |
| `make -C studies/stress JOBS=3` (extraction of two cells and eight runs of the whole stress bench) | 8 | d39304a, 2026-12-23 | 1 min 58 s |
| `make -C studies/stress JOBS=3` (extraction of two cells and eight runs of the stress bench's operating points) | 3 | 9962753, 2026-12-23 | 14 s |
