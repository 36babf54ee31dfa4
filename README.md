# kurstack

kurstack sizes, lays out and signs off SKY130 op-amps that run from a 3.3 V rail while their fast
devices stay inside the 1.8 V oxide class: thin input and mirror devices sit under thick-oxide
(g5v0d10v5) cascodes. The first block is opamp33, a two-stage Miller op-amp. Its first stage is
drawn today as two cells, the stacked input pair `opamp33_input` and the cascoded load
`opamp33_load` (doc/cells.rst). The bias, trim, second stage, compensation and top cell follow.

## Commands

On a fresh machine these two commands do all set-up, from the project's root:

| command | what it does |
|---|---|
| `make` | installs the Python packages, renders the schematics, writes the layouts through Magic, checks the guard rings and runs `signoff run signoff/opamp33.toml` |
| `make check` | the same set-up, the tests (pytest), then the same flow |

`.ci/run` installs what it uses and calls `make check`, then prints signoff/pending.
Smaller targets: `make render`, `make layout` (or `make layout CELL=opamp33_input` for one cell),
`make guardring`, `make signoff` and `make test`. `make lock` copies the locked specification from
the shared lock and is for developers only.

## Tools

The project needs these tools on PATH, all of which the chip machine ships: `signoff`, Magic,
netgen, ngspice 45 and KLayout, with the SKY130 kit in `$PDK_ROOT/sky130A`. The Python packages
(Jinja2, numpy, klayout, pytest) are listed in requirements.txt and installed by `make`.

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
| kurstack/ | the Python package (`python3 -m kurstack`): design files, rendering, layout generators, guard-ring check |
| kurstack/templates/ | Jinja2 templates of the cell schematics |
| designs/ | design files (opamp33.toml) |
| signoff/ | sign-off configuration, locked limits, pending list |
| studies/ | short simulation studies of the design review (`make -C studies/second_review`) |
| doc/ | cells, design review |
| tests/ | pytest, with the cases in cases/ and the planted faults in faults/ |

Nothing built is committed: schematics, Tcl, GDS, ring records and sign-off reports are written
under build/.

## Run times

Measured on the chip machine (8 cores, 24 GiB) on 2026-12-22, from a fresh clone with an empty
HOME. The runs differ by a few seconds from one run to the next. The two-core figures were taken with the run held to cores 0 and 1 by `taskset -c 0,1`.

| run | cores | wall time |
|---|---|---|
| `bash .ci/run` (39 tests, layout of both cells, `signoff run` with drc, lvs, pex and one fault) | 8 | 15 s |
| `bash .ci/run`, the same | 2 | 17 s |
| `make` (the same flow without the tests) | 8 | 17 s |
| `make -j2 -C studies/second_review` (five ngspice decks) | 2 | 22 s |
