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

The commands run from the top of the repository. `make` installs eftune into the venv `.venv`,
so call it as `.venv/bin/eftune`, or run `source .venv/bin/activate` once and then `eftune`.

`eftune build CELL --widths FILE` draws the cell from any width vector, but `eftune extract`
matches every layout against its schematic `cells/CELL.cdl`, whose widths are those of
`cells/CELL.widths.toml`. A cell drawn from another file therefore fails extraction, and the
error names the schematic that it was matched against.

Bad input stops a command with one line and exit 2. This covers an unknown cell or corner, a
cell with no benches, an empty name in a corner list, a width under its device minimum, off the
0.005 um grid, past the diffusion band, missing or unknown, a length other than 0.15 um, a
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

    make          # sets up the venv, builds, extracts and measures every cell that exists
    make test     # every cell rebuilt and extracted, pytest, the measurements, signoff run
                  # whole, then the pending list

`make layouts` builds only the .mag, GDS and LEF of every cell, and `make extract` adds the
netlists with parasitics. `make layouts` checks `$PDK_ROOT` before it removes the old layouts,
so a missing kit leaves `build/` as it was. `make steps` runs `eftune steps` at tt. The machine
must have Python 3.11, Magic, netgen, ngspice, KLayout, Yosys, OpenROAD and the sky130A kit
under `$PDK_ROOT`.

The project also needs `signoff`, the sign-off command installed on the machine (read
`signoff help`). It is the judge of this library, and only its last line `SIGNOFF PASS` counts
as signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, so
`make test` can pass while the library is not signed off. No release is cut while
`signoff/pending` holds a row.

The library today holds five cells: the first flip-flop DFFRX1 and the inverter, buffer, tap
and fill cells around it. Each is measured at tt_025C_1v80 and ss_100C_1v60. The other
flip-flops, the views (Liberty, Verilog, datasheets), the tuner, the test block, `eftune tune`,
`eftune views`, `eftune block`, `eftune fmax`, `eftune compare` and the ff corner follow, and
every part that is not built yet has its own row in `signoff/pending`.

## Cells

| cell | function | ports in schematic order | sites | area (um2) |
|---|---|---|---|---|
| INVX1 | Y = !A | A VGND VNB VPB VPWR Y | 3 | 5.6304 |
| BUFX2 | X = A | A VGND VNB VPB VPWR X | 5 | 9.3840 |
| TAP | ties the nwell to VPWR and the substrate to VGND | VGND VPWR | 2 | 3.7536 |
| FILL1 | one site of rails and wells | VGND VNB VPB VPWR | 1 | 1.8768 |
| DFFRX1 | rising-edge flip-flop, RESET_B low clears Q | CLK D RESET_B VGND VNB VPB VPWR Q | 25 | 46.9200 |

The areas are the `area_um2` figures of `signoff run signoff/eftune.toml` in the CI run named
under CI and time below.

The logic cells are tapless. VPB is labelled on the nwell and VNB on the substrate, so every
body is a port, and TAP ties them to the rails in a row. TAP is two sites wide, because the tap
diffusion keeps 0.15 um from both sides (diffusions of neighbouring cells must stay 0.27 um
apart) and still has to hold a contact.

Device widths live in `cells/CELL.widths.toml` and the schematics in `cells/CELL.cdl`. A
schematic is a source file and is never derived from the layout. Its devices carry the names of
the width keys, and its nfets under 0.42 um are `sky130_fd_pr__special_nfet_01v8`, because the
kit's ngspice models have no `nfet_01v8` bin there.

## DFFRX1

DFFRX1 is a static master-slave flip-flop with transmission gates. A local clock pair makes
clkn and clkp from CLK. The master passes D while CLK is low, and its NAND with RESET_B drives
mb, which an inverter and a transmission gate feed back. The slave passes mb while CLK is high,
and its feedback goes through a second NAND with RESET_B, so RESET_B clears the cell in either
clock phase. Q is driven by an inverter of its own, so the load never reaches the storage node.

| net | meaning |
|---|---|
| clkn, clkp | CLK inverted once and twice |
| m, mb | master node and its NAND output |
| mf | master feedback |
| s, sb, sf | slave node, its inverter and its feedback NAND |

The layout comes from a small column compiler (`eftune/cells/columns.py`). Each diffusion
island alternates contact and gate columns, nfets on the nfet band and pfets on the pfet band.
Nets meet on seven met1 rows 0.37 um apart, so that mcon landings on neighbouring rows keep the
met1 spacing. Contacts reach the rows through vertical li1, and gates through poly pads placed
on a row. The transmission gates cross their clocks with a poly jog for one clock and li1 and
met1 for the other. A contact column that carries li1 through the gap sits 0.34 um from its
gates so that a gate pad can sit on any row beside it. This makes the cell 25 sites wide, 1.9
times the area of the kit's dfrtp_1.

The flip-flop's pads limit its devices to nfets of 0.52 um and pfets of 0.72 um at most (the
output and slave inverters' pfets to 0.84 um), and the generator refuses wider ones. Both ends
of that range (`tests/cases/widths_dffrx1_widest.toml` and `_narrowest.toml`) were drawn and
passed signoff's drc and abutment checks in one run outside CI
(`signoff run signoff/eftune.toml -D layout_dir=FOLDER --only drc,abutment`), which CI does not
repeat.

## Figures

`eftune extract` runs `signoff extract` once for every cell and passes each netlist through the
guard in `eftune/extract.py`, which refuses an invented body node (VSUBS or a node named by its
position), a netlist with no capacitor, a missing port or a device outside the template. Then
`eftune measure` runs one ngspice session per cell and corner, in parallel up to the core count,
on that netlist and nothing else. Delays are taken at 50 % of VDD, with a 100 ps rail-to-rail
input ramp and 5 fF on the output. Each `CORNER.json` records the sha256 of the netlist and of
every bench that it measured with, and `eftune report` refuses figures whose netlist is missing
or has changed since, whose bench has changed, or whose layout is newer than that netlist.

The energy per cycle is all the charge drawn from VPWR times VDD. For INVX1 and BUFX2 it covers
one 4 ns cycle of A, and for DFFRX1 two 10 ns clock periods, in which D and Q rise once and fall
once, divided by two. It holds the C VDD^2 of the 5 fF load, the crowbar current and the leakage
over the window, so it is not the internal energy of a Liberty table.

| figure | INVX1 tt | INVX1 ss | BUFX2 tt | BUFX2 ss | DFFRX1 tt | DFFRX1 ss |
|---|---|---|---|---|---|---|
| delay or clock-to-Q, rise (ps) | 89.51 | 117.86 | 108.90 | 161.18 | 374.05 | 611.47 |
| delay or clock-to-Q, fall (ps) | 53.46 | 74.05 | 127.55 | 183.31 | 387.09 | 658.04 |
| rise/fall mismatch (%) | | | | | 3.37 | 7.08 |
| RESET_B to Q, CLK low / high (ps) | | | | | 351.83 / 444.54 | 612.08 / 758.20 |
| clock-pin capacitance (fF) | | | | | 2.100 | 2.056 |
| energy per cycle (fJ) | 21.83 | 17.61 | 41.06 | 33.03 | 85.97 | 68.79 |

These figures were printed by `make measure` on commit b6df8de, and again, unchanged, by
`eftune measure --all --corners tt_025C_1v80,ss_100C_1v60` on commit f8cecf9. The
specification bounds the DFFRX1 mismatch at tt to under 10 %, and signoff's own balance bench
(`benches/ckq_DFFRX1.sp`, on its own extraction) read 3.368 % in `signoff run
signoff/eftune.toml` on commit b6df8de and again in the CI run on commit 2905d71.

The extracted DFFRX1 is much slower than its schematic, which gives 211 and 229 ps clock-to-Q
at tt (`eftune measure DFFRX1 --corner tt_025C_1v80 --schematic`). The clock pair of 0.42 and
0.64 um drives 3.67 fF of extracted capacitance on clkn and 3.12 fF on clkp (as `eftune
extract` prints them), because the clock rows run the length of the cell. The widths have not
been tuned yet. `runs/measure/DFFRX1.md`, written by `eftune report DFFRX1`, sets the
flip-flop beside the kit's dfrtp_1 read from the kit's Liberty at the same point.

Each bench is a plain ngspice deck in `benches/` with a title line. The models come from the
corner's own files in the kit's combined library rather than `.lib sky130.lib.spice`, which
loads far more than the 1.8 V fets. Each session prints how long its decks took to load
("decks loaded in 0.23 to 0.28 s" for DFFRX1 at tt in that run on commit f8cecf9).

The largest simulator step of each bench was chosen by `make steps`, which runs every bench at
1, 2 and 5 ps at tt and prints each figure beside its value at 1 ps. The largest differences
from 1 ps that it printed on commit f8cecf9 were:

| bench | own step | at 2 ps | at 5 ps |
|---|---|---|---|
| gate_INVX1, gate_BUFX2 | 1 ps | 0.090 % (INVX1 transition_fall_ps) | 0.548 % (BUFX2 transition_fall_ps) |
| ckq_DFFRX1 | 2 ps | 0.078 % (mismatch_pct) | 0.202 % (mismatch_pct) |
| reset_DFFRX1, clockcap_DFFRX1, energy_DFFRX1 | 5 ps | 0.005 % (clock_cap_ff) | 0.027 % (clock_cap_ff) |

Some figures are not simulated again by signoff, so each is held to a second source:

| figure | second source | test |
|---|---|---|
| INVX1 energy | C VDD^2 of the extracted capacitors on Y and the load | `tests/test_measure.py` |
| DFFRX1 energy | C VDD^2 of the extracted and W L Cox gate capacitance of each node that switches, times how often it charges from VPWR, plus the load, within 1.0 to 1.7 times | `tests/test_benches.py` |
| DFFRX1 clock-pin capacitance | W L Cox of the devices on CLK plus the extracted capacitance on CLK | `tests/test_measure.py` |
| mismatch and worst clock-to-Q | a stand-in whose Q edges come at known delays, in both orders, and a max taken in the test | `tests/test_measure.py` |
| RESET_B to Q, CLK high and low | a stand-in whose two Q falls come at unequal known delays, in both orders | `tests/test_benches.py` |
| session peak memory | a log with two unequal sizes, in both orders | `tests/test_sim_parse.py` |

## Template

`template/eftune12t.toml` holds every number of the template and `eftune template show` prints
them. In short:

| item | value |
|---|---|
| tracks | 12 of 0.34 um, so rows are 4.08 um high |
| site | eftune12t, 0.46 x 4.08 um, SYMMETRY Y (`views/lef/eftune12t_site.lef`) |
| rails | VGND and VPWR on met1, 0.48 um wide, centred on the row edges, with li1 and an mcon on every site |
| pins | li1, centred on a track crossing (x = 0.23 + 0.46 k, y = 0.17 + 0.34 k) |
| devices | nfet_01v8 from 0.36 um, pfet_01v8_hvt from 0.42 um, L = 0.15 um |
| nfet band | y = 0.32 to 1.59 um |
| pfet band | y = 2.28 to 3.71 um |
| nwell, psdm, hvtp | from y = 2.10 um |

Every implant and the hvtp stop 0.19 um short of the row edges. Cells in flipped rows can meet
corner to corner (a TAP beside a logic cell, above a logic cell beside a TAP), and implants that
reached the row edge would then touch at a single point. With the margin, such corners are
0.38 um apart, the implant spacing. TAP has its own implant edges (psdm up to y = 1.00 um, nsdm
from y = 3.08 um), which keep 0.38 um from the opposite implant of any neighbour.

Magic has no paint for nsdm, psdm and hvtp and regrows them from diffusion on GDS output. The
.mag writer therefore writes the template's implant, hvtp and standard-cell marker rectangles as
`MASKHINTS_*` properties, and `tests/test_shapes.py` holds the GDS that Magic writes from the
.mag equal, shape by shape on every layer, to the GDS that eftune writes itself.

## Sign-off configuration

`signoff/eftune.toml` includes the locked `signoff/eftune.limits.toml` (corners and the
specification's balance rows) and lists the cells, their .mag layouts, schematics and LEFs, the
tap cell, the committed LEF views that must equal the rebuilt ones, and the planted faults.

| fault | patch | caught by |
|---|---|---|
| the .mag writer drops port records | `tests/faults/mag_writer_drops_ports.patch` | `rebuilt`: Magic's `lef write` then gives LEF with no PIN |

The fault was expected to fail `lvs`, but signoff's LVS reads the GDS that Magic writes, where
the pin labels survive, and it still passes.

## CI and time

`.ci/run` installs the apt packages it uses (make, patch), stops with a clear line if a tool is
missing, builds the venv and runs `make test`.

| run | commit | machine (`nproc`) | wall time |
|---|---|---|---|
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 190 passed in 19.8 s) | 2905d71 | 8 | 85 s |
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 15.7 s) | b6df8de | 8 | 88 s |
| `signoff run signoff/eftune.toml`, five cells, run twice in that clean clone | b6df8de | 8 | 22.4 s and 21.6 s |
| `eftune measure --all --corners tt_025C_1v80,ss_100C_1v60`, six sessions in parallel | b6df8de | 8 | 6.1 s (13.8 s CPU) |
| `signoff run signoff/eftune.toml`, the first four cells only | 47597dd | 8 | 19.8 s and 20.1 s |
| `bash .ci/run` on a clean clone (four cells, no measurements) | 47597dd | 8 | 62 s |

The longest session, DFFRX1 at ss, took 5.1 s on one core on commit b6df8de, so six sessions
on 2 cores should take about 10 s of wall time. No run on 2 cores has been made yet.

## Packages

Python packages come from PyPI: gdstk, klayout, numpy, scipy, tomli-w and pytest. Every package
that the project names is served, so no stand-in is used.
