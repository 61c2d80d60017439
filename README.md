# eftune

eftune sizes and draws static master-slave flip-flops with set and reset for the SKY130 process,
and ships them with the cells around them as a small standard-cell library. Every cell is drawn
by our own generator from a width vector, in a 12-track template of our own, extracted with
parasitics, measured in ngspice and judged by the `signoff` command: Magic and KLayout DRC,
netgen LVS against a schematic that is a source file, extraction, LEF against the layout,
abutment in every flip, and no likeness to a kit cell.

## Commands

| command | what it does |
|---|---|
| `eftune template show` | prints the template numbers |
| `eftune build CELL [--widths FILE] [--out DIR]` | draws the cell into `build/mag/CELL.mag` and `build/gds/CELL.gds` |
| `eftune lef [CELL ...]` | Magic's `lef write` on the built cells, and the site LEF, into `build/lef/` |
| `eftune check CELL` | runs `signoff run signoff/eftune.toml --only drc,abutment,lvs,pex,lef,original` and passes its output and exit code through |
| `eftune extract [-j N]` | one `signoff extract` of every cell into `build/extracted/`, each netlist guarded, with the three heaviest signal nets of each cell printed |
| `eftune measure CELL --corner C` | one ngspice session on the extracted netlist; prints the figures and writes `build/measure/CELL/C.json` |
| `eftune measure --all --corners C1,C2` | every measured cell at every corner, sessions in parallel |
| `eftune report CELL` | `runs/measure/CELL.md` from the measured figures, beside the kit's flip-flop |
| `eftune steps [CELL ...] [--corner C] [--steps 1,2,5]` | every bench at each simulator step, each figure beside its value at the finest step |
| `eftune views [--corners C1,C2] [--out DIR] [--force]` | characterises every cell at each corner and writes the Liberty, Verilog, datasheets and the datasheets' delay plots (SVG, not committed) into `build/views/` (default corners tt_025C_1v80,ss_100C_1v60); a cell and corner whose inputs are unchanged since its last run is not simulated again unless `--force` is given |
| `eftune reference CELL [--corners C1,C2] [--name NAME --table-step PS --search-step PS]` | runs a flip-flop's fixed points (see [Reference](doc/characterisation.md#reference)) at a 1 ps step, or under NAME with other steps, into `build/reference/CELL/` |
| `eftune reference CELL --report --today REV` | `runs/reference/CELL.md` from those runs, beside the Liberty committed at REV and the one in `views/lib` |
| `eftune widths CELL` | each device's W beside the range the compiler can draw, and each tuner knob's range |
| `eftune tune CELL --goal balance --budget N [--seed S] [--workers W]` | searches the knobs of `cells/CELL.widths.toml` (see [Tuner](doc/tuner.md)), with every evaluation in `build/tune/CELL/evals.csv` and the report in `runs/tune/CELL.md` |
| `eftune tune CELL --keep K` | writes evaluation K's widths into `cells/CELL.widths.toml` and `cells/CELL.cdl` |
| `eftune block johnson8 [-j N]` | maps the test block with Yosys, places and routes it with OpenROAD, streams its GDS and times it with OpenSTA at tt and ss, one line per stage, into `build/johnson8/` |
| `eftune fmax johnson8` | extracts the routed block with Magic, simulates it in ngspice at tt, and prints the shortest clock period beside OpenSTA's into `runs/fmax/johnson8.md` |

The commands run from the top of the repository. `make` installs eftune into the venv `.venv`,
so call it as `.venv/bin/eftune`, or run `source .venv/bin/activate` once and then `eftune`.

`eftune build CELL --widths FILE` draws the cell from any width vector, but `eftune extract`
matches every layout against its schematic `cells/CELL.cdl`, whose widths are those of
`cells/CELL.widths.toml`. A cell drawn from another file therefore fails extraction, and the
error names the schematic that it was matched against.

Bad input stops a command with one line and exit 2. This covers an unknown cell or corner, a
cell with no benches, an empty name in a corner list, a width under its device minimum, an nfet
of 0.415 um, off the 0.005 um grid, past the diffusion band, missing or unknown, a length other than 0.15 um, a
garbled file, a `$PDK_ROOT` that holds no sky130A, and a layout that is missing or newer than
its extracted netlist. Nothing is written then. An ngspice error, a failed measure or a netlist
that the guard refuses stops `eftune measure` with exit 1, the run folder and the first error
line, and no figure. Magic exiting 0 without a LEF that holds `MACRO CELL` fails `eftune lef`
with exit 1. `eftune check` judges every cell of the configuration, because signoff does.

Ctrl-C during `eftune measure` or `eftune steps` cancels the queued sessions, kills every
running ngspice with its process group, removes the run folder and `CORNER.json` of every
session that had not finished, prints one line and exits 130. A second Ctrl-C does not cut
that clean-up short.

## Getting started

A new machine needs two commands, run from the top of the repository:

    make          # sets up the venv, builds, extracts, measures and characterises every
                  # cell that exists, writes the views into build/views, and builds johnson8
    make test     # every cell rebuilt and extracted, the test block, pytest, eftune fmax,
                  # the measurements, the views at both corners, signoff run whole, then
                  # the pending list

`make layouts` builds only the .mag, GDS and LEF of every cell, and `make extract` adds the
netlists with parasitics. `make layouts` checks `$PDK_ROOT` before it removes the old layouts,
so a missing kit leaves `build/` as it was. `make steps` runs `eftune steps` at tt. The machine
must have Python 3.11, Magic, netgen, ngspice, KLayout, Yosys, OpenROAD, OpenSTA (`sta`),
Icarus Verilog and the sky130A kit under `$PDK_ROOT`.

The project also needs `signoff`, the sign-off command installed on the machine (read
`signoff help`). It is the judge of this library, and only its last line `SIGNOFF PASS` counts
as signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, so
`make test` can pass while the library is not signed off. No release is cut while
`signoff/pending` holds a row.

The library today holds six cells: the flip-flops DFFRX1 and DFFSRX1 and the inverter, buffer,
tap and fill cells around them. Each is characterised at tt_025C_1v80 and ss_100C_1v60, and its
Liberty, Verilog model and datasheet are committed under `views/`. The test block johnson8 is
built from them, placed, routed, signed off and timed. The other four cells and
`eftune compare` follow, and every part that is not built yet has its own row
in `signoff/pending`.

`make views` runs `eftune views` at both corners into `build/views/`, and `make views-update`
copies the result over the committed `views/lib`, `views/verilog` and `views/datasheets`, which
signoff's rebuilt check then holds to every later build. `make ff` characterises every cell at
the specification's third corner, ff_n40C_1v95, writes its Liberty under `build/ff/lib/` and
runs `signoff run signoff/eftune-ff.toml`, which adds that corner to the configuration. The ff
Liberty is not committed, because CI does not rebuild it.

## Cells

| cell | function | ports in schematic order | sites | area (um2) |
|---|---|---|---|---|
| INVX1 | Y = !A | A VGND VNB VPB VPWR Y | 3 | 5.6304 |
| BUFX2 | X = A | A VGND VNB VPB VPWR X | 5 | 9.3840 |
| TAP | ties the nwell to VPWR and the substrate to VGND | VGND VPWR | 2 | 3.7536 |
| FILL1 | one site of rails and wells | VGND VNB VPB VPWR | 1 | 1.8768 |
| DFFRX1 | rising-edge flip-flop, RESET_B low clears Q | CLK D RESET_B VGND VNB VPB VPWR Q | 19 | 35.6592 |
| DFFSRX1 | rising-edge flip-flop, RESET_B low clears Q, SET_B low presets Q, both low clear it | CLK D RESET_B SET_B VGND VNB VPB VPWR Q | 25 | 46.9200 |

The areas are the `area_um2` figures of `signoff run signoff/eftune.toml` in the CI run named
under CI and time below.

The measured figures of the logic cells are listed below. Delays are taken at 50 % of VDD, with
a 100 ps rail-to-rail input ramp (a 60 ps input transition) and 5 fF on the output. The energy
per cycle is defined under [Characterisation](doc/characterisation.md#extraction-and-measurement).

| figure | INVX1 tt | INVX1 ss | BUFX2 tt | BUFX2 ss | DFFRX1 tt | DFFRX1 ss | DFFSRX1 tt | DFFSRX1 ss |
|---|---|---|---|---|---|---|---|---|
| delay or clock-to-Q, rise (ps) | 89.51 | 117.86 | 108.90 | 161.18 | 370.55 | 654.75 | 409.5 | 686.6 |
| delay or clock-to-Q, fall (ps) | 53.46 | 74.05 | 127.55 | 183.31 | 347.85 | 653.37 | 410.4 | 721.8 |
| rise/fall mismatch (%) | | | | | 6.12 | 0.21 | 0.20 | 4.88 |
| RESET_B to Q, CLK low / high (ps) | | | | | 343.65 / 411.79 | 668.06 / 761.83 | 412.1 / 448.2 | 738.2 / 749.0 |
| SET_B to Q, CLK low / high (ps) | | | | | | | 637.3 / 595.1 | 1131.0 / 956.2 |
| clock-pin capacitance (fF) | | | | | 1.958 | 1.887 | 1.73 | 1.66 |
| energy per cycle (fJ) | 21.83 | 17.61 | 41.06 | 33.03 | 81.25 | 64.61 | | |

The INVX1, BUFX2 and DFFRX1 figures were printed by `eftune measure --all --corners
tt_025C_1v80,ss_100C_1v60` on the tree of commit 220fdba, with the tuned 19-site DFFRX1. The
inverter and buffer figures are the same as on commit b6df8de. The DFFSRX1 figures are those of
`runs/measure/DFFSRX1.md`, written by `eftune report DFFSRX1` from `eftune measure DFFSRX1` on
the extracted netlist of the tuned widths at 220fdba. The corners are tt_025C_1v80 and
ss_100C_1v60.

## Design

The design of the library and of its flow is described stage by stage:

| page | what it covers |
|---|---|
| [Cells](doc/cells.md) | the template, the logic, tap and fill cells, DFFRX1, DFFSRX1 and the column compiler |
| [Characterisation](doc/characterisation.md) | extraction and measurement, the tables, constraints and pulse widths, simulator steps, the 1 ps reference, the budget and the second sources |
| [Views](doc/views.md) | Liberty, LEF, Verilog models, datasheets, and DFFSRX1 with both pins low |
| [Tuner](doc/tuner.md) | `eftune tune`, its search and the tuned widths of both flip-flops |
| [Test block](doc/block.md) | johnson8, its flow, its figures and `eftune fmax` |
| [Sign-off](doc/signoff.md) | the sign-off configuration, the planted faults and the Python packages |

## CI and time

`.ci/run` installs the apt packages it uses (make, patch), stops with a clear line if a tool is
missing, builds the venv and runs `make test`.

| run | commit | machine (`nproc`) | wall time |
|---|---|---|---|
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 1114 passed and 4 expected failures in 226.8 s; the views rebuilt with settled starts and SET_B's recovery from a held preset, 78.3 CPU minutes for the four flip-flop sessions on a machine that ran slower than on 78a0e53 (`eftune fmax johnson8` 69.9 s against 32.3 s on 01c9542); johnson8 built; signoff OPEN with 13 checks passed, arcs 206 of 206, rebuilt and faults 4 of 4 among them, and only spec open on its two pending rows) | aea11f5 | 8 | 40 min 6 s |
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 1084 passed and 4 expected failures in 125.0 s; the views rebuilt with the clear and preset arcs for each clock state, 53.2 CPU minutes for the four flip-flop sessions; johnson8 built, `eftune fmax` at tt; signoff OPEN with 13 checks passed, liberty, arcs, logic, lef, rebuilt and faults 4 of 4 among them, and only spec open on its two pending rows) | 78a0e53 | 8 | 27 min 58 s |
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 897 passed and 1 expected failure in 82.7 s; the characterisation at 5 ps steps (see [Budget](doc/characterisation.md#budget)), 51.0 CPU minutes for the four flip-flop sessions; johnson8 built, `eftune fmax` at tt; signoff OPEN with 13 checks passed, rebuilt, arcs and faults 4 of 4 among them, and only spec open on its two pending rows) | 01c9542 | 8 | 26 min 41 s |
| the same on 73e2b6e, with a 1 ps reference run of DFFSRX1 on two of the cores for the first 12 minutes (pytest 897 passed and 1 expected failure in 100.4 s, 52.5 CPU minutes for the flip-flops, signoff OPEN with the same 13 checks passed) | 73e2b6e | 8 | 26 min 54 s |
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 834 passed and 2 expected failures in 105.7 s, the tuner's tests among them; DFFRX1 and DFFSRX1 at their tuned widths drawn and characterised at both corners, johnson8 built, `eftune fmax` at tt; signoff OPEN with 13 checks passed, faults 4 of 4 among them, and only spec open on its two pending rows) | 412c26d | 8 | 46 min 2 s |
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 755 passed and 3 expected failures in 121.1 s; the 19-site DFFRX1 and the 24-site DFFSRX1 drawn and characterised at both corners, johnson8 built with DFFSRX1, `eftune fmax` at tt; signoff OPEN with 13 checks passed, routed, logic, liberty, arcs and faults among them, and only spec open on its two pending rows) | 0b8d92f | 8 | 46 min 26 s |
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 666 passed and 2 expected failures in 51.1 s; the 22-site DFFRX1 and DFFSRX1 drawn, johnson8 built, `eftune fmax` at tt, the views of the five characterised cells at both corners; signoff OPEN with 9 checks passed and routed, logic, liberty, arcs and spec open on their pending rows, faults 3 of 3) | 2450153 | 8 | 19 min 10 s |
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 619 passed and 2 expected failures in 38.6 s; johnson8 built, `eftune fmax` at tt, the views at both corners; signoff OPEN with 13 checks passed, routed and faults among them, and only spec open) | e7b3dd3 | 8 | 15 min 35 s |
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 431 passed and 2 expected failures in 50.2 s; the views at both corners) | 5dba5b7 | 8 | 17 min 55 s |
| `make ff` (the views at ff_n40C_1v95 and `signoff run signoff/eftune-ff.toml`, SIGNOFF OPEN on routed and spec only) | 5dba5b7 | 8 | 12 min 41 s |
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 190 passed in 19.8 s) | 2905d71 | 8 | 85 s |
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 15.7 s) | b6df8de | 8 | 88 s |
| `signoff run signoff/eftune.toml`, five cells, run twice in that clean clone | b6df8de | 8 | 22.4 s and 21.6 s |
| `eftune measure --all --corners tt_025C_1v80,ss_100C_1v60`, six sessions in parallel | b6df8de | 8 | 6.1 s (13.8 s CPU) |
| `signoff run signoff/eftune.toml`, the first four cells only | 47597dd | 8 | 19.8 s and 20.1 s |
| `bash .ci/run` on a clean clone (four cells, no measurements) | 47597dd | 8 | 62 s |

The longest session is DFFSRX1's characterisation at ss, 1935.7 s of wall time on one core in
the CI run on commit aea11f5 (1398.4 s on 78a0e53 and 2466 s on 412c26d), and it sets the time of
CI on 8 cores. The four flip-flop sessions took 78.3 CPU minutes in all in that run (53.2 on
78a0e53), although their time points grew only 2.3 to 3.2 %: the same run took 226.8 s for pytest
and 69.9 s for `eftune fmax johnson8`, against 125.0 s for pytest on 78a0e53 and 32.3 s for `eftune
fmax` on 01c9542, so this machine ran about 1.4 to 2 times slower that day. On 2 cores, with the
longest session first, one core would take DFFSRX1 at ss (32.3 min) and the other the three others
(46.1 min at that speed, 29.9 min on 78a0e53), and the rest of CI took about 8 min on 8 cores, so CI
would take about 56 min at that speed and about 42 min at the speed of 78a0e53. No run on 2 cores
has been made.
In the run on 01c9542, `eftune block johnson8` took 5.1 s, pytest 82.7 s, `eftune fmax johnson8`
32.3 s and signoff's faults check 47 s. In the run on 412c26d, `eftune block johnson8` took 6.6 s, pytest 105.7 s, `eftune fmax
johnson8` 42.5 s and signoff's faults check, which runs `make fmax` and the tuner's worst-delay
test each in a clean copy and in one with the fault planted, 59 s. In the run on e7b3dd3, `eftune
block johnson8` took 3.7 s and `eftune fmax johnson8` 30.2 s.
