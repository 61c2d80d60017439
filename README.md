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
| `eftune views [--corners C1,C2] [--out DIR] [--force]` | characterises every cell at each corner and writes the Liberty, Verilog and datasheets into `build/views/` (default corners tt_025C_1v80,ss_100C_1v60); a cell and corner whose inputs are unchanged since its last run is not simulated again unless `--force` is given |
| `eftune reference CELL [--corners C1,C2] [--name NAME --table-step PS --search-step PS]` | runs a flip-flop's fixed points (see Reference) at a 1 ps step, or under NAME with other steps, into `build/reference/CELL/` |
| `eftune reference CELL --report --today REV` | `runs/reference/CELL.md` from those runs, beside the Liberty committed at REV and the one in `views/lib` |
| `eftune widths CELL` | each device's W beside the range the compiler can draw, and each tuner knob's range |
| `eftune tune CELL --goal balance --budget N [--seed S] [--workers W]` | searches the knobs of `cells/CELL.widths.toml` (see Tuner), with every evaluation in `build/tune/CELL/evals.csv` and the report in `runs/tune/CELL.md` |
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
built from them, placed, routed, signed off and timed. The other four cells, the tuner
`eftune tune` and `eftune compare` follow, and every part that is not built yet has its own row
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

The layout comes from a small column compiler (`eftune/cells/columns.py`). Each diffusion island
alternates contact and gate columns, nfets on the nfet band and pfets on the pfet band. Nets meet
on seven met1 rows 0.37 um apart, so that mcon landings on neighbouring rows keep the met1
spacing. Contacts reach the rows through vertical li1, and gates through poly pads placed on a
row. The transmission gates cross their clocks with a poly jog for one clock and li1 and met1 for
the other.

The compiler places each contact column as close to its gate as the rules allow there. The pitch
is 0.215 um (licon.11) where the contact's li1 and the gate's pads keep li.3 apart, 0.275 um to
the narrower of two gates of different W (the contact's diffusion takes the wider W, and the
narrower gate's poly end must keep poly.4 from it), and 0.34 um where a contact carries li1
through the gap beside a gate with a pad. Two gates across one contact whose pads sit on the same
or neighbouring rows stand 0.64 um apart, for npc.2. A pin is an li1 stub from its column to the
nearer li1 track that the stub reaches clear of other li1, labelled at the track crossing.

A contact's li1 strap can step 0.125 um sideways, away from a neighbouring gate's pad, at the
pad's height, and so keep the 0.215 um pitch. The step overlaps the straight strap by 0.17 um
(li.1) and never leaves the contact cuts. The compiler tries the straight strap and each step for
every contact, column by column from the left, keeps a step only where the cell gets narrower,
and places every column against all the li1 already placed, pin stubs and the two mcons of a met1
row included (ct.2). A contact between the two gates of a transmission-gate pair keeps 0.34 um,
because a pad stands on both sides of it at one height. The DFFRX1 plan moved two nets for the
steps: clkp also reaches TG2's pad on met1 row R1, and mb crosses to the slave on row N as well.

| compiler | DFFRX1 sites | commit |
|---|---|---|
| contact to gate at 0.34 um beside any gap li1, pin columns moved onto li1 tracks | 25 | 4a8fee3 |
| pins as li1 stubs to their track | 23 | a build of the working tree on 293ca9d, before pitch by need was written; not committed alone |
| pitch by need | 22 | 4834685 |
| straps that step around pads | 19 | 3644a0f |

DFFRX1 is now 19 sites (8.74 um), one site narrower than the kit's dfrtp_1 (20 sites of the
kit's 0.46 um site), with 18 contact-to-gate pitches at 0.215 um, 6 at 0.34 um and 2 at 0.275 um.
The narrower cell has less clock wire: `eftune extract` gives clkn 3.45 fF and clkp 3.01 fF at
e21a3cc, against 3.53 and 3.04 fF at 22 sites (b1066e3) and 3.67 and 3.12 fF at 25 sites (the CI
run of 293ca9d).

The flip-flop's pads limit its devices to nfets of 0.52 um and pfets of 0.72 um at most (the
output and slave inverters' pfets to 0.84 um), and the generator refuses wider ones. Both ends
of that range (`tests/cases/widths_dffrx1_widest.toml` and `_narrowest.toml`), and both ends of
every knob of both flip-flops, were drawn with the stepping straps and passed signoff's drc and
abutment checks in runs outside CI at e21a3cc (`signoff run signoff/eftune.toml -D
layout_dir=FOLDER --only drc,abutment`), which CI does not repeat. A width vector can change the
cell's width now: DFFSRX1 with its clock_n knob at the low end draws 25 sites instead of 24, and
passed those checks with a LEF of its own.

## DFFSRX1

DFFSRX1 is a static master-slave flip-flop with set and reset. A clocked inverter takes D into the
master while CLK is low, so D loads only two gates in either clock phase (a gate pair of 0.42 um
devices) instead of a transmission gate and the master node behind it. An inverter makes rst from
RESET_B. The node that each latch hands on (mb in the master, sf in the slave feedback) is driven
by an AOI21 that rst pulls low and SET_B low pulls high, so either pin holds Q in both clock
phases, and no clock edge can carry a stale master value into the slave while a pin is low. With
both pins low, rst wins and Q is 0. The schematic is `cells/DFFSRX1.cdl` (34 devices), and a
transient of it at tt took Q through clear, data, preset across a clock edge, both pins low and
both releases as intended (a run by hand with the first widths, before b1066e3, not in CI).

The cell is 25 sites (11.50 um, 46.92 um2) in four islands with three diffusion breaks, drawn by
the same compiler as DFFRX1, and it passes signoff's drc, abutment, lvs, pex, lef and original
checks. With its first widths it was 25 sites before the straps stepped around pads and 24
after, and the tuned widths take it back to 25 (see Tuner). The rst and clkn inverter island
is mirrored against the 25-site cell, which lets one more contact keep the narrow pitch. RESET_B
is then met on its gate column under the clkn met1 row, where OpenROAD found no access point
(DRT-0073), so its pad's li1 runs up to row R5, where an mcon and a short met1 stub, lengthened to
the met1 area rule (m1.6), give the pin a landing clear of every other net. The kit's dfbbp_1 is
11.96 um wide on its 2.72 um row (32.53 um2) and also has Q_N.

Its first extraction at tt gave a clock-to-Q mismatch of 15.5 % (fall 465.8 ps, rise 393.7 ps),
set by sb rising through MP_S into the output inverter. MP_S was widened by hand in three
extracted runs of `eftune measure DFFSRX1` before b1066e3 was committed: 0.64 um gave 3.69 %, 0.84
um 3.84 % and 0.72 um 0.33 %, which the widths file keeps. At 24 sites the same widths give
0.59 % at tt and 11.00 % at ss; the specification bounds the balance at tt only. The tuner then
took the sizing further (see Tuner).

| figure at a 60 ps input transition and 5 fF | DFFSRX1 tt | dfbbp_1 tt | DFFSRX1 ss | dfbbp_1 ss |
|---|---|---|---|---|
| CLK to Q rise (ps) | 409.5 | 513.5 | 686.6 | 966.7 |
| CLK to Q fall (ps) | 410.4 | 444.8 | 721.8 | 895.2 |
| mismatch (%) | 0.20 | 13.37 | 4.88 | 7.39 |
| RESET_B to Q, CLK low / high (ps) | 412.1 / 448.2 | 340.9 | 738.2 / 749.0 | 650.6 |
| SET_B to Q, CLK low / high (ps) | 637.3 / 595.1 | 381.6 | 1131.0 / 956.2 | 761.5 |
| CLK capacitance (fF) | 1.73 | 1.79 | 1.66 | 1.66 |
| area (um2) | 46.92 | 32.53 | 46.92 | 32.53 |

The figures are `runs/measure/DFFSRX1.md`, written by `eftune report DFFSRX1` from `eftune measure
DFFSRX1` on the extracted netlist of the tuned widths at 220fdba, with dfbbp_1 read from the
kit's Liberty. The tuning took the mismatch at ss from 11.00 % to 4.88 % as well. Clear and
preset are slower than the kit's, because SET_B reaches Q through an AOI21 and the slave's two
inverters, RESET_B through its own inverter first, and the AOI21s pull up through two pfets in
series. In the extraction, clkn carries 4.03 fF, clkp 3.32 fF and rst 3.71 fF; rst runs on the
met1 row between the two clock rows for most of the cell's width.

The Liberty figures of both corners, from `eftune views`, stand beside the kit's dfbbp_1 below
(delays at a 0.06 ns transition and 5 fF, constraints at 0.01 ns on both pins, as printed by the
run named under Budget, in the section Views).

| figure | DFFSRX1 tt | dfbbp_1 tt | DFFSRX1 ss | dfbbp_1 ss |
|---|---|---|---|---|
| clock to Q, Q rising (ps) | 409.51 | 513.50 | 686.55 | 966.65 |
| clock to Q, Q falling (ps) | 410.49 | 444.82 | 722.00 | 895.23 |
| RESET_B to Q (ps) | 448.24 | 340.92 | 749.10 | 650.55 |
| SET_B to Q (ps) | 642.62 | 381.57 | 1140.70 | 761.47 |
| setup, D rising (ps) | 267.58 | 71.58 | 394.82 | 148.48 |
| setup, D falling (ps) | 279.39 | 170.46 | 492.54 | 399.34 |
| hold, D rising (ps) | -38.57 | -46.83 | -62.79 | -106.03 |
| hold, D falling (ps) | -95.12 | -85.89 | -106.05 | -204.91 |
| recovery, RESET_B (ps) | 212.50 | 64.26 | 295.21 | 108.20 |
| removal, RESET_B (ps) | 1.56 | -38.28 | 42.58 | -49.27 |
| recovery, SET_B (ps) | -18.95 | -39.50 | -34.86 | -78.57 |
| removal, SET_B (ps) | 57.42 | 116.75 | 125.78 | 236.38 |
| CLK capacitance (fF) | 1.73 | 1.79 | 1.66 | 1.66 |
| D capacitance (fF) | 1.67 | 1.59 | 1.62 | 1.48 |
| RESET_B capacitance (fF) | 1.96 | 1.60 | 1.92 | 1.53 |
| SET_B capacitance (fF) | 4.21 | 3.44 | 4.11 | 3.19 |
| area (um2) | 46.92 | 32.53 | 46.92 | 32.53 |

D loads its driver with 1.67 fF with CLK low and 1.57 fF with CLK high at tt, under dfrtp_1's
1.98 fF and about dfbbp_1's 1.59 fF in the kit's Liberty, because the clocked inverter puts only
two gates on it. The price is setup: D must
settle about 260 to 280 ps before CLK at tt, against 72 to 170 ps for dfbbp_1, because the new
value must pass the clocked inverter and the master's AOI21 before the master closes. SET_B loads
its driver with 4.2 fF, because it drives a pfet and an nfet in each of the two AOI21s.

## Tuner

`eftune tune CELL --goal balance --budget N [--seed S] [--workers W]` searches the knobs of the
`[tune]` table in `cells/CELL.widths.toml`. A knob is an offset added to the starting widths of
the devices it names. Its range is the largest offset either way that keeps every one of them
between the device minimum and the widest width that the compiler draws (`eftune widths CELL`
prints both). Offsets step by 0.005 um and skip any offset that would draw an nfet of 0.415 um,
because Magic extracts that width as nfet_01v8, which the kit models only from 0.42 um, while
0.41 um comes out as special_nfet_01v8. The width reader refuses a 0.415 um nfet too.

Each evaluation runs in its own folder `build/tune/CELL/NNNN/`. It writes the widths, draws the
layout, writes the schematic from `cells/CELL.cdl` with the new W values and the nfet name that
goes with each, extracts it with `signoff extract` into folders of its own, and runs the benches
ckq_CELL, clockcap_CELL and energy_CELL in one ngspice session at tt. The area is the drawn
cell's. Evaluation 0 is the starting design, and the tuner exits 1 if it fails, because every
other figure is scaled by it. A scrambled Sobol sample follows (seed S, default 1), of the
largest power of two under a third of the budget (8 at 40), evaluated W at a time. COBYLA then
starts from the best point so far and asks for one point at a time. It works on knobs mapped to
[0, 1], with a `rhobeg` of 0.25 and a tolerance of one grid step over the widest knob, and its
points are clipped to the ranges before they are snapped, because it steps past its bounds.

COBYLA minimises the sum of CLK capacitance, energy per cycle and area, each over the starting
design's, with a mismatch of at most 9 % and a worst clock-to-Q, max(rise, fall), no slower than
the start's. The 9 % is a margin under the specification's 10 %. A start over 9 % is first
searched for the mismatch alone. The budget is a count of evaluations, and under 2 it is refused
with exit 2.

Every evaluation becomes a row of `build/tune/CELL/evals.csv` before the next one starts, with
the seed, the knobs, the widths, every figure, a status and a message. A candidate that cannot
be drawn, extracted or simulated is a row with status failed, and an exit 2 from signoff stops
the run with exit 2. A vector that was already evaluated is answered from the log and costs
nothing. Ctrl-C keeps every finished row, removes the folders of the running evaluations and
exits 130. The run prints a line for each evaluation and ends with `runs/tune/CELL.md` (the
start, the best point, the Pareto front over mismatch, CLK capacitance, energy and area, and
the widths that changed) and a plot of mismatch against CLK capacitance,
`build/tune/CELL/evals.png`. `eftune tune CELL --keep K` writes evaluation K's widths into
`cells/CELL.widths.toml` and `cells/CELL.cdl`, after which the layouts, the LEF and the views
are rebuilt (`make views-lef`, `make views` and `make views-update`).

Both flip-flops were tuned with a budget of 40 and two workers each, the two runs started together
on this machine (8 cores), from the widths of a0612c6. The runs were made on the working tree that
became 56ba27d, which differs from it only in that evaluation 0's objective and limits now also
reach its row of evals.csv. The reports are `runs/tune/DFFRX1.md` and `runs/tune/DFFSRX1.md`,
written by those runs.

| run | evaluations | failed | answered from the log | wall | CPU an evaluation | best mismatch |
|---|---|---|---|---|---|---|
| `eftune tune DFFRX1 --goal balance --budget 40 --workers 2` | 40 | 0 | 71 | 254 s | 7.7 s | 0.89 % (evaluation 9), 6.12 % at the best point |
| `eftune tune DFFSRX1 --goal balance --budget 40 --workers 2` | 40 | 0 | 65 | 285 s | 8.6 s | 0.07 % (evaluation 36, 1.6 ps slower than the start), 0.20 % at the best point |

The best point of each run was kept with `--keep` (DFFRX1 evaluation 37, DFFSRX1 evaluation
31), and signoff's drc, abutment, lvs, pex, lef and original checks pass on both.

| figure at tt | DFFRX1 start | DFFRX1 kept | DFFSRX1 start | DFFSRX1 kept |
|---|---|---|---|---|
| CLK to Q rise / fall (ps) | 367.6 / 371.2 | 370.5 / 347.9 | 410.4 / 408.0 | 409.5 / 410.3 |
| mismatch (%) | 0.97 | 6.12 | 0.59 | 0.20 |
| CLK capacitance (fF) | 2.148 | 1.958 (-8.8 %) | 1.976 | 1.734 (-12.2 %) |
| energy per cycle (fJ) | 83.48 | 81.25 (-2.7 %) | 100.12 | 99.12 (-1.0 %) |
| area (um2) | 35.66 | 35.66 | 45.04 | 46.92 (+4.2 %) |

DFFRX1 trades balance for CLK load within the 9 %. Its clock nfets and MN_TG3 went to 0.36 um, the
clock pfets to 0.51 um, MP_TG3 to 0.48 um and MN_Q to 0.385 um, which speeds the fall and leaves
the rise where it was. DFFSRX1 narrows its clock pair the same way, widens the slave inverter (MN_S
0.47 um, MP_S 0.83 um) and MP_TG3 (0.605 um), and narrows the output (MN_Q 0.515 um, MP_Q 0.6 um).
The cell grows from 24 to 25 sites, and the narrower clock devices are the cause: the kept vector
with only the four clock devices back at their starting widths draws 24 sites, while putting back
the slave inverter, MP_TG3, MN_TG3 or the output leaves 25 (builds with `eftune.build.draw` outside
CI). The tuner bounds the balance at tt only.

One evaluation of DFFRX1's starting design took 7.3 s wall and 107 MB at most (`/usr/bin/time
-v` on this machine, nothing else running). In the two runs above an evaluation took 5.2 to
8.4 s wall (DFFRX1) and 6.3 to 9.5 s (DFFSRX1), with both runs sharing the machine. CI runs
`tests/test_tune.py`, in which every search runs on a response surface written in the test,
and one real evaluation of a DFFRX1 candidate (about 8 s); the 40-evaluation runs are not part
of CI.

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
| delay or clock-to-Q, rise (ps) | 89.51 | 117.86 | 108.90 | 161.18 | 370.55 | 654.75 |
| delay or clock-to-Q, fall (ps) | 53.46 | 74.05 | 127.55 | 183.31 | 347.85 | 653.37 |
| rise/fall mismatch (%) | | | | | 6.12 | 0.21 |
| RESET_B to Q, CLK low / high (ps) | | | | | 343.65 / 411.79 | 668.06 / 761.83 |
| clock-pin capacitance (fF) | | | | | 1.958 | 1.887 |
| energy per cycle (fJ) | 21.83 | 17.61 | 41.06 | 33.03 | 81.25 | 64.61 |

These figures were printed by `eftune measure --all --corners tt_025C_1v80,ss_100C_1v60` on
the tree of commit 220fdba, with the tuned 19-site DFFRX1. The inverter and buffer figures are
the same as on commit b6df8de. Before tuning, the 19-site DFFRX1 gave 367.56 / 371.18 ps and
0.97 % at tt and 4.32 % at ss (e288b69), and the 25-site one 374.05 / 387.09 ps and 3.37 % at
tt. The specification bounds the DFFRX1 mismatch at tt to under 10 %, and signoff's own balance
bench (`benches/ckq_DFFRX1.sp`, on its own extraction) read 6.1243 % for DFFRX1 and 0.201568 %
for DFFSRX1 in `signoff run signoff/eftune.toml` on the tree of commit 220fdba.

The extracted DFFRX1 is much slower than its schematic, which gives 203.7 and 218.9 ps
clock-to-Q at tt with the tuned widths (`eftune measure DFFRX1 --corner tt_025C_1v80
--schematic` at 220fdba). The clock pair of 0.36 and 0.51 um drives 3.45 fF of extracted
capacitance on clkn and 3.00 fF on clkp (as `eftune extract` prints them), because the clock
rows run the length of the cell. `runs/measure/DFFRX1.md`, written by `eftune report DFFRX1`, sets the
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

## Views

`eftune views` characterises every cell at each corner and writes the library's views from the
figures. It runs one ngspice session per cell and corner, in parallel up to the core count with
DFFRX1 first, on the netlist that `eftune extract` wrote with `signoff extract`. The session is
interactive: eftune loads one deck with the cell, its supplies, a PWL source on every input and
a capacitor on the output, and then for every run it alters the sources and the load, runs a
transient, reads the measures and frees the vectors with `destroy all`. The models come from
the corner's own files, and every session runs with `set num_threads=1`. A session prints a line
every 50 transients with the searches still to run.

Each `CORNER.json` under `build/views/char/CELL/` records the sha256 of every input of its run:
the extracted netlist, every model file that the corner's files reach through their `.include`
and `.lib` lines (53 files at each corner), the deck's switches and spiceinit, the version lines
of `ngspice -v`, the table indices, the cell's widths and the template, and the source of every
eftune module that characterisation imports. `eftune views` does not simulate a cell and corner
again while that record is unchanged, and says so in one line. `--force` simulates every one. CI
starts from a clean clone and so always simulates.

| view | file | what it holds |
|---|---|---|
| Liberty | `views/lib/eftune__CORNER.lib` | NLDM in the kit's units (ns, pF, V, mA, nW), pg_pins, the `ff` group, every arc, setup and hold, recovery and removal, min_pulse_width, internal power and leakage by state; TAP and FILL1 with area and pg_pins only |
| Verilog | `views/verilog/CELL.v` | one module per cell, supply ports under `USE_POWER_PINS`, and a `specify` block from the tt Liberty |
| datasheet | `views/datasheets/CELL.md` | function table, pins with capacitance, size and the main figures at both corners |

Each view's first line names the command that wrote it, and the Verilog and datasheets name the
Liberty file that their figures were read from. None holds a date or a commit, so the rebuilt
views equal the committed ones, which signoff's rebuilt check holds them to.

### Tables

Delay, transition and power tables run over 5 input transitions by 5 loads: 0.01, 0.06, 0.2,
0.6 and 1.5 ns, and 0.5, 5, 20, 60 and 175 fF. The grid holds the balance point (a 60 ps
transition, which is the 100 ps rail-to-rail ramp of the balance bench, into 5 fF). Delays are
taken at 50 % and transitions from 20 to 80 %, and every input is a straight ramp whose 20 to
80 % time is the table's index. Constraint and pulse-width tables run over 0.01, 0.5 and 1.5 ns
of the clock's transition by the constrained pin's, with 5 fF on Q.

The clear arc (RESET_B falling to Q falling) and the preset arc (SET_B falling to Q rising) must
be those of the slowest side state. At the lightest load of each transition, every state of CLK
and D is simulated and the slowest is kept for the rest of that row. For DFFSRX1's clear, SET_B
low is a side state too, because the clear wins over the preset, so its clear arc is searched
over eight states. DFFRX1's slowest state is CLK high (411.9 ps against 343.7 ps with CLK low at tt), because the clear
then reaches Q through the master's NAND and the open slave transmission gate rather than through
the slave's own NAND.

The internal energy of an output edge is the energy drawn from VPWR over that edge's window,
less the leakage and less the energy that charged the load. The load's share is C VDD times the
rise of the output within the window, because a heavy load is still charging when its window
ends. An input pin's energy is taken from its edges that move no output (CLK with D equal to Q,
D with CLK low, RESET_B with Q already clear, SET_B with Q already set), at 5 fF.

A pin's capacitance is the charge that its source delivers over a full swing divided by VDD,
rising and falling, with a 60 ps ramp. The Liberty holds each input with CLK low. For DFFRX1's D
that is the larger figure, because the master's transmission gate is then open and D also
charges the master node (5.14 fF at tt in the views of this work, against 1.16 fF with CLK high), so a timing tool never sees less than the pin can draw.
DFFSRX1's D drives a clocked inverter and draws about the same in both states (1.67 fF with CLK low and 1.57 fF with CLK high at tt). The
datasheets give every input other than CLK in both clock states, from the same run.

Leakage is the power from every source in each state of the cell, by an operating point. A
transient sets each state, and the nodes at that moment seed the operating point, because a
latch has two solutions and a current read off a transient still holds the slow charging of
nodes such as the one between two off nfets. ngspice's default gmin of 1e-12 S stays in place,
and at that gmin the figure is mostly gmin current. For INVX1 with A high, signoff's arcs check
printed 5.889 pW at the default gmin and 2.653 pW at 1e-15 S, in a run on an earlier Liberty
whose leakage was still read off a transient (11.21 pW, which failed). DFFRX1 has twelve
states and DFFSRX1 twenty (eight with both pins high, four with each pin low alone and four with
both low), and INVX1 and BUFX2 have two each, which is every state that a one-input cell has.

### Constraints and pulse widths

A constraint is the signed offset of the constrained pin's 50 % point against CLK's 50 % point
at which the cell still passes. Passing means that Q ends within 10 % of its right rail and
that clock-to-Q is no more than 10 % over its value at a long separation (at the same CLK
transition and 5 fF).

| constraint | what moves | passes when |
|---|---|---|
| setup, D rising or falling | D, before CLK by the offset | Q takes the new D |
| hold, D rising or falling | D, after CLK by the offset | Q takes the old D |
| recovery of RESET_B | RESET_B rising, before CLK by the offset | Q takes D = 1 |
| removal of RESET_B | RESET_B rising, after CLK by the offset | Q stays under VDD/2 throughout and ends clear |
| recovery of SET_B | SET_B rising, before CLK by the offset | Q takes D = 0 |
| removal of SET_B | SET_B rising, after CLK by the offset | Q stays over VDD/2 throughout and ends set |
| non-sequential setup of RESET_B to SET_B | from both low, RESET_B rising before SET_B by the offset, with CLK low and with CLK high | Q ends set, within 10 % of the delay from RESET_B rising with SET_B held low |
| non-sequential hold of RESET_B to SET_B | from both low, RESET_B rising after SET_B by the offset, with CLK low and with CLK high | Q stays under VDD/2 throughout and ends clear |
| min_pulse_width of CLK high and low | the pulse's width | Q takes D, for D = 1 and D = 0, the wider kept |
| min_pulse_width of RESET_B and SET_B low | the pulse's width | Q clears or sets, with CLK low and high, the wider kept |

A release of both pins close together ends in a state that depends on the clock phase, and
signoff moves one pin at a time, so the non-sequential tables bound it. Each entry is the larger
of the CLK-low and CLK-high searches.

The search (`eftune/search.py`) starts from the answer of the neighbouring table point and
simulates both ends of a 100 ps bracket around it. While the near end passes or the far end
fails, the failing end moves outward and the step doubles. A bracket that would go past the
limit, which is the slower input's full ramp plus clock-to-Q at that CLK transition, stops the
command with exit 1 and names the table point and both ends. Inside the bracket, each run gives a
margin as well as pass or fail: Q's distance from VDD/2 at the latest passing time (clock-to-Q
plus 10 %) where the slot has a delay check, or Q's distance from VDD/2 at its extreme in the
window for removal and the non-sequential hold. The next offset is the secant's zero of those
margins, with the end that stayed twice weighted down by half (the Illinois rule) and moved a
little past the zero towards the other end, so that a good guess closes the bracket with the next
run. A bracket that has not halved in three runs, or a slot with no margin (a pulse, whose Q only
ends right or wrong), is halved instead. The search stops when the bracket is narrower than the
lesser of 0.5 ps and 1 % of the answer, and never goes below 0.1 ps, and the passing end is the
answer. Rise and fall are searched together, with one slot each in one transient. signoff's arcs
check works the cell at each constraint and disturbs it 30 % short of it, so an answer must be
tight as well as safe.

The clock-to-Q that a setup, hold or recovery slot is held to is read in the same transient, from
clock edges at the start of the run with D settled long before, at the point's CLK transition and
the same largest step. A constraint moves about 19 ps for every picosecond of that reference (a
hold of DFFRX1 at CLK 0.01 ns and D 1.5 ns, read in the design review), so a reference from
another run at another step would move the answer. A setup or hold slot ends at the latest
passing delay after CLK's ramp plus the load's settling time, and a release or pulse slot past
the search's limit, so neither end moves with the offset and the slots after them do not move
either. The non-sequential slots end after the later of the two releases, as before.

No min_pulse_width entry is narrower than one full rail-to-rail ramp of its transition (the 20 to
80 % time divided by 0.6), as in the kit's Liberty, because a narrower pulse with those edges
never reaches the rails. A pulse search therefore runs one probe at that floor first and searches
only if an edge fails there, and every answer is at least the floor. At tt every pulse of both
flip-flops at 0.5 and 1.5 ns stores at the floor, so those entries are 0.8333 and 2.5 ns. At ss
every 1.5 ns entry is 2.5 ns, and three at 0.5 ns need more than the floor: DFFRX1's RESET_B low
pulse (0.864 ns) and DFFSRX1's CLK low (0.842 ns) and SET_B low (1.013 ns) pulses.

### Steps and repeats

The largest simulator step is 5 ps for the delay and power tables and for the pass-or-fail runs
of the searches. It was chosen against the 1 ps reference below, on all its points, constraints
included, by `eftune reference DFFRX1 --name steps_T_S --table-step T --search-step S` at each
pair tried, each at tt and ss, on the tree of this work before its views were committed:

| table and search step (ps) | points that lost the accuracy of the Liberty before, of 46 at tt / ss | CPU of the point set at tt / ss (s) |
|---|---|---|
| 2 and 5 | 1 / 1 (0.003 and 0.02 ps past the looser bound) | 246.9 / 302.2 |
| 5 and 5 | 0 / 1 (0.01 ps past the looser bound) | 220.5 / 267.8 |
| 5 and 10 | 9 / 13 | 134.7 / 168.4 |
| 5 and 10, `.options trtol=1` | 10 / 13 | 118.9 / 145.3 |
| 5 and 20 | 13 / 6 | 93.9 / 104.1 |

A longer search step moves the constraints by 1 to 3 ps, in both directions, because the sharp
pass or fail of a slot is sampled more coarsely, and tighter truncation control does not bring
them back. The table step moves the delays and transitions by at most 0.3 ps (0.7 % of a 40 ps
transition), which keeps them within 0.5 ps of the reference, and it no longer moves a constraint,
because the push-out reference is read in the search's own run. Other truncation options were
not tried.

ngspice now and then stops a transient with "timestep too small" at a corner of a PWL source
(seen at ss with the 2 ps step). eftune then runs the same transient again with both steps 5 %
longer, at most twice, and counts the repeats in the session's `repeated` figure.

### Reference

`make reference` runs a fixed set of DFFRX1's points at tt and ss with a 1 ps largest step for
the tables and the searches, each search halved down to 0.1 ps: clock-to-Q and Q's transition at
the four corners of the delay table, setup and hold of both D edges, recovery and removal of
RESET_B at the four corners of their tables, and the CLK and RESET_B pulse widths at 0.01 and
1.5 ns. It is not part of CI (1048.7 and 1317.6 CPU s at tt and ss), and
`runs/reference/DFFRX1.md` is its report, which also holds each step pair that was tried. Its
runs were made on the working tree that became commit 73e2b6e, with the characteriser of that
commit. The method may only keep its accuracy: each point of the committed Liberty must be no further from
the reference than the Liberty before this method (commit 2319949), or within 0.5 ps and 0.1 %
of the reference, whichever is looser.

The 16 clock-to-Q and transition points keep their accuracy at both corners: the committed
Liberty lies at most 0.29 ps (tt) and 0.32 ps (ss) from the reference, the Liberty before at
most 0.03 and 0.05 ps. The constraint and pulse-width points, from the views committed with this
work:

| point at tt_025C_1v80 (ps) | reference | before | after | accuracy kept |
|---|---:|---:|---:|---|
| Setup D rise, CLK 0.01 ns, D 0.01 ns | 11.36 | 11.43 | 11.48 | yes |
| Setup D rise, CLK 0.01 ns, D 1.5 ns | 370.34 | 370.51 | 370.55 | yes |
| Setup D rise, CLK 1.5 ns, D 0.01 ns | -135.44 | -135.64 | -135.61 | yes |
| Setup D rise, CLK 1.5 ns, D 1.5 ns | 289.94 | 289.94 | 290.08 | yes |
| Setup D fall, CLK 0.01 ns, D 0.01 ns | 115.69 | 115.33 | 115.58 | yes |
| Setup D fall, CLK 0.01 ns, D 1.5 ns | 735.88 | 735.55 | 736.21 | yes |
| Setup D fall, CLK 1.5 ns, D 0.01 ns | 11.35 | 11.13 | 11.17 | yes |
| Setup D fall, CLK 1.5 ns, D 1.5 ns | 549.42 | 549.32 | 549.55 | yes |
| Hold D rise, CLK 0.01 ns, D 0.01 ns | 51.55 | 51.56 | 51.62 | yes |
| Hold D rise, CLK 0.01 ns, D 1.5 ns | 402.65 | 401.37 | 403.13 | yes |
| Hold D rise, CLK 1.5 ns, D 0.01 ns | 205.30 | 205.66 | 205.82 | no, 0.52 ps from the reference |
| Hold D rise, CLK 1.5 ns, D 1.5 ns | 103.26 | 103.32 | 103.41 | yes |
| Hold D fall, CLK 0.01 ns, D 0.01 ns | -5.53 | -5.66 | -5.64 | yes |
| Hold D fall, CLK 0.01 ns, D 1.5 ns | -234.40 | -235.16 | -234.93 | yes |
| Hold D fall, CLK 1.5 ns, D 0.01 ns | 14.50 | 14.75 | 14.72 | yes |
| Hold D fall, CLK 1.5 ns, D 1.5 ns | -369.41 | -369.34 | -369.19 | yes |
| Recovery RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | -42.41 | -42.48 | -42.31 | yes |
| Recovery RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | 193.60 | 193.55 | 193.93 | yes |
| Recovery RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | -234.61 | -234.86 | -234.70 | yes |
| Recovery RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | -25.31 | -25.29 | -25.33 | yes |
| Removal RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | 75.77 | 75.88 | 75.97 | yes |
| Removal RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | -77.96 | -78.03 | -78.02 | yes |
| Removal RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | 260.82 | 261.13 | 261.43 | no, 0.61 ps from the reference |
| Removal RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | 88.68 | 88.77 | 88.86 | yes |
| Min_pulse_width CLK high, 0.01 ns | 193.07 | 193.26 | 193.36 | yes |
| Min_pulse_width CLK high, 1.5 ns | 2500.00 | 292.09 | 2500.00 | yes, raised to a full ramp |
| Min_pulse_width CLK low, 0.01 ns | 224.61 | 224.51 | 224.61 | yes |
| Min_pulse_width CLK low, 1.5 ns | 2500.00 | 1034.38 | 2500.00 | yes, raised to a full ramp |
| Min_pulse_width RESET_B low, 0.01 ns | 254.39 | 254.10 | 254.30 | yes |
| Min_pulse_width RESET_B low, 1.5 ns | 2500.00 | 1236.91 | 2500.00 | yes, raised to a full ramp |

| point at ss_100C_1v60 (ps) | reference | before | after | accuracy kept |
|---|---:|---:|---:|---|
| Setup D rise, CLK 0.01 ns, D 0.01 ns | 25.05 | 25.29 | 25.49 | yes |
| Setup D rise, CLK 0.01 ns, D 1.5 ns | 687.77 | 687.89 | 688.20 | yes |
| Setup D rise, CLK 1.5 ns, D 0.01 ns | -454.08 | -454.20 | -454.03 | yes |
| Setup D rise, CLK 1.5 ns, D 1.5 ns | 163.57 | 163.57 | 163.76 | yes |
| Setup D fall, CLK 0.01 ns, D 0.01 ns | 161.35 | 160.94 | 161.60 | yes |
| Setup D fall, CLK 0.01 ns, D 1.5 ns | 908.13 | 907.71 | 908.63 | yes |
| Setup D fall, CLK 1.5 ns, D 0.01 ns | -250.83 | -251.07 | -251.01 | yes |
| Setup D fall, CLK 1.5 ns, D 1.5 ns | 415.21 | 415.14 | 415.42 | yes |
| Hold D rise, CLK 0.01 ns, D 0.01 ns | 116.71 | 116.60 | 116.99 | yes |
| Hold D rise, CLK 0.01 ns, D 1.5 ns | 543.77 | 541.21 | 543.66 | yes |
| Hold D rise, CLK 1.5 ns, D 0.01 ns | 596.90 | 597.17 | 597.39 | yes |
| Hold D rise, CLK 1.5 ns, D 1.5 ns | 467.28 | 466.60 | 467.06 | yes |
| Hold D fall, CLK 0.01 ns, D 0.01 ns | -6.91 | -6.93 | -6.88 | yes |
| Hold D fall, CLK 0.01 ns, D 1.5 ns | -369.67 | -370.70 | -370.28 | yes |
| Hold D fall, CLK 1.5 ns, D 0.01 ns | 302.06 | 302.34 | 302.51 | yes |
| Hold D fall, CLK 1.5 ns, D 1.5 ns | -249.56 | -249.51 | -249.34 | yes |
| Recovery RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | -80.27 | -80.37 | -79.98 | yes |
| Recovery RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | 303.80 | 303.71 | 304.32 | no, 0.52 ps from the reference |
| Recovery RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | -622.01 | -622.27 | -622.10 | yes |
| Recovery RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | -263.57 | -263.67 | -263.46 | yes |
| Removal RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | 152.27 | 152.25 | 152.52 | yes |
| Removal RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | -168.72 | -168.95 | -168.91 | yes |
| Removal RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | 678.74 | 679.00 | 679.20 | yes |
| Removal RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | 344.84 | 344.92 | 345.14 | yes |
| Min_pulse_width CLK high, 0.01 ns | 388.77 | 388.77 | 389.06 | yes |
| Min_pulse_width CLK high, 1.5 ns | 2500.00 | 1003.91 | 2500.00 | yes, raised to a full ramp |
| Min_pulse_width CLK low, 0.01 ns | 379.10 | 379.10 | 379.30 | yes |
| Min_pulse_width CLK low, 1.5 ns | 2500.00 | 1333.89 | 2500.00 | yes, raised to a full ramp |
| Min_pulse_width RESET_B low, 0.01 ns | 443.55 | 443.07 | 443.36 | yes |
| Min_pulse_width RESET_B low, 1.5 ns | 2500.00 | 1687.60 | 2500.00 | yes, raised to a full ramp |

Three points lose the accuracy by 0.02 to 0.11 ps, each on the safe side: the hold of D rising
at CLK 1.5 ns and D 0.01 ns and the removal at CLK 1.5 ns and RESET_B 0.01 ns at tt, and the
recovery at CLK 0.01 ns and RESET_B 1.5 ns at ss. A search keeps its passing end up to 0.5 ps
past the threshold, and the 5 ps step adds a few tenths of a picosecond, so a point can land just
past the 0.5 ps bound. They are listed misses in `signoff/pending`.

The same point set of DFFSRX1, with SET_B's recovery, removal and pulse width added, was run
once at the 1 ps reference as well (`eftune reference DFFSRX1`, 2097.8 and 2771.9 CPU s at tt and
ss), and `runs/reference/DFFSRX1.md` is its report. Five of its 80 constraint and pulse-width
points lose the accuracy by 0.02 to 0.21 ps, each on the safe side (three holds of D falling, the
removal of RESET_B at CLK 1.5 ns and RESET_B 0.01 ns at tt, and the recovery of SET_B at CLK
0.01 ns and SET_B 1.5 ns at ss), and they are listed in `signoff/pending`.

Against the Liberty before this work, every table point of INVX1, BUFX2 and DFFRX1 at both
corners lies within 0.5 ps or 1 %, except the pulse widths raised to the ramp floor. DFFSRX1 has
16 constraint points past both, setups of D rising and recoveries of RESET_B, all lower than
before by 0.9 to 6.7 ps. Eight of them are corner points of the reference, and at each the
reference is nearer to the new value than to the old one: the recovery at CLK 1.5 ns and RESET_B
0.01 ns at tt is -10.69 ps at the reference, -10.89 ps now and -6.84 ps before. The Liberty before
read each search against a clock-to-Q from another run at another step, which is the error that
the reference read in the search's own run removes. The other eight lie inside the tables, where
no reference run judges them, and they stay in `signoff/pending`.

### Verilog and datasheets

The `specify` block of each model takes its values from `views/lib/eftune__tt_025C_1v80.lib`.
Delays are the entries at a 0.06 ns input transition and 5 fF, and setup, hold, recovery,
removal and pulse widths the entries at 0.01 ns on both pins. `tests/test_verilog.py` holds
every value of each block to the Liberty entry that it names, and runs each model in Icarus
Verilog with and without `-gspecify` and `USE_POWER_PINS`. The DFFRX1 model is an edge-triggered
register with an asynchronous clear, and the clear arc carries one value, as in the kit's models,
because Q only falls there. The DFFSRX1 model acts on RESET_B and SET_B by level, because an
edge-triggered block sees no event when one of two low pins is released and would keep Q at its
both-low value. With both pins low its state is 0, and a `$setuphold` of RESET_B against SET_B
carries the non-sequential entries. `tests/test_dffsr.py` takes the model through 29 steps that
release the pins in both orders and together, and takes the edge-triggered form
(`tests/cases/verilog/dffsr_edge_model.v`) through the same steps, where it misses every release
of RESET_B while SET_B stays low.

The datasheets read both Liberty files and give the function table, the pins with their
capacitance at each corner, the size and the main figures at each corner, each with its table
entry. DFFSRX1's function table has its both-low row (Q = 0) and a sentence on the release of
both pins.

### Both pins low

signoff's logic check leaves Q unknown while clear and preset are both active, and reads no
datasheet, so `tests/test_dffsr.py` holds that state to the transistors itself. It simulates the
extracted DFFSRX1 in ngspice at tt and ss with both pins low in eight slots (CLK low and high,
either pin falling first, Q 0 and 1 before), takes the one level Q reaches in all of them, and
holds the committed Liberty's `clear_preset_var1` (L) and `clear_preset_var2` (H), the committed
datasheet's both-low row and the committed Verilog model to it. Q is 0 in every slot at both
corners.

### Budget

The sessions after this work are those of the CI run on commit 01c9542 (8 cores by `nproc`,
nothing else running). The sessions before it are those of the CI run on commit 412c26d, as
this README gave them then, and its time points and runs a search come from a run of the
characteriser of commit 2319949, which has the same cells and tables, in a scratch copy with the
one addition of a count of time points (its transients equal those of the CI run). Time points
are ngspice's accepted points summed over every transient of the session, repeats included, and
a search's runs include its probe at the pulse floor.

| cell | corner | transients before / after | runs a search before / after | time points before / after (M) | CPU before / after (s) | wall after (s) |
|---|---|---|---|---|---|---|
| DFFRX1 | tt_025C_1v80 | 641 / 462 | 13.93 / 9.67 | 3.31 / 1.83 | 799 / 316.5 | 317.4 |
| DFFRX1 | ss_100C_1v60 | 688 / 494 | 15.00 / 10.43 | 4.29 / 2.51 | 1075 / 447.7 | 448.7 |
| DFFSRX1 | tt_025C_1v80 | 1200 / 891 | 13.78 / 9.94 | 5.69 / 3.59 | 1820 / 933.5 | 935.4 |
| DFFSRX1 | ss_100C_1v60 | 1325 / 1003 | 15.28 / 11.35 | 7.52 / 5.07 | 2466 / 1359.6 | 1361.9 |

INVX1 and BUFX2 take 27 transients and under 3.5 s each at either corner. The flip-flops' four
sessions take 51.0 CPU minutes against about 102 before, and DFFSRX1 at ss, the longest, sets
the characterisation's wall time (22.7 min). The goals of this work were at most 300 CPU s for
DFFRX1 at tt and 1100 s for DFFSRX1 at ss, and both are missed (316.5 and 1359.6 s) and listed
in `signoff/pending`. In the CI run on 73e2b6e, which shared the cores with a reference run for
its first 12 minutes, the same sessions took 365.9, 490.8, 951.9 and 1339.8 s. A search step of 10 ps met both (259.6 and 923.8 s in a run of `eftune
views` with other runs sharing the cores) but moved constraints by 1 to 3 ps and lost the
accuracy of 9 reference points at tt and 13 at ss (Steps and repeats).

Of DFFRX1's simulated time at tt, the 56 table, capacitance and leakage runs take 1.24 us, the
18 setup and hold searches 4.56 us, the 18 recovery and removal searches 2.63 us and the 6 pulse
widths 0.57 us. Each setup and hold run holds two clock edges with D settled long before, which
give the push-out reference in the same run, and removal, whose margin is flat on the passing
side, takes 13.1 runs a search against 8.3 to 10.9 for the others.

### DFFRX1 beside dfrtp_1

`eftune views` prints DFFRX1's Liberty figures beside the kit's dfrtp_1, read from the kit's
Liberty of the same corner, with delays at the balance point (a 0.06 ns transition into 5 fF)
and constraints at 0.01 ns on both pins, where both libraries have a table entry. At tt, as
the run of this work named under Budget printed them for the tuned 19-site DFFRX1:

| figure | DFFRX1 | dfrtp_1 |
|---|---|---|
| clock to Q, Q rising (ps) | 370.56 | 335.50 |
| clock to Q, Q falling (ps) | 347.83 | 371.28 |
| RESET_B to Q (ps) | 411.79 | 214.48 |
| setup, D rising (ps) | 11.48 | 56.93 |
| setup, D falling (ps) | 115.58 | 106.98 |
| hold, D rising (ps) | 51.62 | -32.18 |
| hold, D falling (ps) | -5.64 | -39.50 |
| recovery, RESET_B (ps) | -42.31 | -228.71 |
| removal, RESET_B (ps) | 75.97 | 301.07 |
| CLK capacitance (fF) | 1.95 | 1.79 |
| D capacitance (fF) | 5.14 | 1.98 |
| RESET_B capacitance (fF) | 3.71 | 3.60 |
| area (um2) | 35.66 | 25.02 |

DFFRX1 clears twice as slowly as dfrtp_1 and its D pin draws almost three times the charge,
because D drives the master's transmission gate and node directly. Its hold of D rising is
positive (52 ps), where dfrtp_1 may let D change 32 ps before the edge. The tuned widths cost
setup of D falling, which was 79.59 ps before them (e288b69).

### Second sources

signoff re-simulates delays, slews and constraints, but holds energy, capacitance and leakage
only to a factor of 1.35, so the project checks them itself at one point.

| figure | second source | test |
|---|---|---|
| DFFRX1 Q rise and fall power of the CLK arc, at the table point where they differ most | a run of each edge alone, with its window held until Q has settled and the full C VDD^2 taken off the rise; each Liberty value within 10 % and nearer its own edge than the other | `tests/test_second_source.py` |
| DFFRX1 leakage of `!RESET_B&!CLK&D&!Q` | an `.op` of that state in a deck of its own, within 10 % and nearer than any other state | `tests/test_second_source.py` |
| DFFRX1 setup of D rising and falling and hold of D rising, at 0.01 ns | a direct run at the Liberty value (must pass) and at 2 ps less (must fail) | `tests/test_second_source.py` |
| every Verilog delay and check | the Liberty entry that it names | `tests/test_verilog.py` |
| the clear arc's side state and the pulse widths | unequal delays and widths in both orders | `tests/test_characterise.py` |
| DFFRX1 D capacitance with CLK low and high in the datasheet | a run of D's charge over a 0.2 ns ramp in each clock state (5.146 and 1.164 fF at tt against 5.15 and 1.16 fF, in a run at e288b69), each figure within 10 % and nearer its own state | `tests/test_second_source.py` |
| DFFSRX1 Q with both pins low in the Liberty, datasheet and Verilog model | ngspice on the extracted cell at tt and ss, eight slots | `tests/test_dffsr.py` |
| DFFSRX1 non-sequential setup and hold at 0.01 ns | a search at that point again and a direct run at a 1 ps step in both clock phases, at the value (must pass) and 2 ps less (must fail) | `tests/test_dffsr.py` |
| the comparison with dfbbp_1, pin by pin | the kit's Liberty entries of RESET_B and SET_B, which differ in sign | `tests/test_kit.py`, `tests/test_characterise.py` |

One of the direct runs is a miss, kept as an expected failure in the test. With D at exactly
the Liberty value, the setup of D falling fails against the 50 % mark at the push-out limit,
because in that bench, with a 1 ps step and its own reference clock-to-Q, the threshold lies
past the Liberty value. Before the tuned widths it failed by 0.4 to 1.5 mV (95.80 ps at tt, at
e288b69), and the hold of D rising failed the same way; with the tuned widths that hold passes
its direct run, and its expected failure was removed. The runs 2 ps short fail as they must,
and signoff's arcs check, which works the cell at each constraint, passes. With the views of
this work the setup of D falling is 115.58 ps at tt and still fails its direct run. DFFSRX1's
non-sequential setup with CLK low was a miss of the same kind (445.3 ps at tt in the Liberty of
220fdba, where Q was 5 mV short of the 50 % mark). The search that the test repeats now stops
with the characteriser's own rule and keeps its passing end (445.41 ps in that search), and the
direct run passes, so its expected failure was removed.

## Test block

johnson8 is the specification's test block, an 8-bit Johnson counter with an active-low
asynchronous reset (`rtl/johnson8.v`). Its first stage is a DFFSRX1 instantiated by name, and the
other seven flip-flops are inferred from the RTL and mapped to DFFRX1 by Yosys's `dfflibmap`. A
flip-flop with set and reset cannot be inferred, because `dfflibmap` would leave an and-not gate
for the priority of the two pins, which no cell of the library maps. The feedback inverter
(INVX1) and the clock, reset and set buffers (BUFX2) are instantiated by name too, because `abc`
refuses a Liberty file with only two cell classes. Nothing is left for `abc` to map, and its log
says so. SET_B comes from a port of the block until a tie cell exists, and it has a buffer of its
own like RESET_B: driven straight from the port, SET_B reached DFFSRX1 108 ps before the buffered
clock and missed its removal time by 75.7 ps at ss. As more cells are drawn, the block takes
them in.

| stage | tool and script | output in `build/johnson8/` |
|---|---|---|
| synthesis | Yosys, `flow/johnson8.ys`, against `views/lib/eftune__tt_025C_1v80.lib` | `johnson8.v`, `yosys.log` |
| floorplan, taps, rails, placement, fill, routing | OpenROAD, `flow/johnson8.tcl` and `flow/make_tracks.tcl` | `final.odb`, `final.def`, `final.v`, `openroad.log` |
| parasitics | OpenROAD's `extract_parasitics` with the kit's rules from `$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules` | `final.spef` |
| GDS | KLayout, `flow/def2gds.py`, with each cell's GDS from `build/gds/` | `final.gds` |
| timing at tt and ss | OpenSTA, `flow/johnson8_sta.tcl` and `flow/johnson8.sdc` | `sta_CORNER.rpt` |

OpenROAD reads the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef` under `$PDK_ROOT`), our site
LEF and our cell LEFs, and floorplans on site eftune12t at 45 % utilisation. The tracks follow the
template: li1 and met2 columns on the 0.46 um site pitch, met1 rows on the 0.34 um track pitch.
`tapcell` places TAP every 14 um in a checkerboard, under the 15 um of LU.2 and LU.3. `pdngen`
lays met1 rails over the cells' own rails and joins them with met4 straps, which carry the VPWR
and VGND pins. The clock is buffered by the BUFX2 in the RTL, so no clock tree is built. Routing
uses met1 to met4, and the script stops if detailed routing leaves a violation. FILL1 fills
every gap. The GDS labels each port on its own metal in the top cell.

signoff's `routed` check reads `final.odb` and `final.gds`. It holds every row cell to the block
as it is drawn now, and runs DRC (Magic and KLayout) and LVS on the block. Magic's full rule set
holds LU.2 and LU.3: with the eight TAP instances taken out of a copy of the GDS, it reports 178
LU.2 and 154 LU.3 errors, and none with them in (a run by hand at 865028b, not part of CI).

The SDC sets a 2 ns clock on CLK, propagated through the built tree, BUFX2 as the driver of every
input, 0.4 ns of input delay on RESET_B and SET_B, and 0.4 ns of output delay with 5.5 fF (about
one D pin) on each Q. OpenSTA reports the worst setup and hold slack, the shortest period of the setup paths
between flip-flops (`report_clock_min_period`), and the worst minimum pulse width of the clock.
The block's shortest period is the larger of the setup period and the 50 % duty period at which
the worst pulse-width slack reaches zero (`period - 2 slack`). Every loaded net must carry the
SPEF's parasitics, and any warning in the report fails the run. OpenSTA does not check the
pulse width of RESET_B and SET_B, which carry no clock.

`eftune fmax johnson8` applies T_clk >= t_clk-to-Q + t_logic + t_setup to the routed block.
`flow/extract_block.tcl` has Magic read the block's GDS, label each flip-flop's CLK and D pin,
flatten it and extract it with capacitance to substrate and coupling capacitance, and no
resistance. The netlist guard reads the result and refuses a netlist without a capacitor, and
`eftune fmax` also refuses one in which a timed node carries none. One ngspice run at the corner
holds RESET_B low for 1 ns, holds SET_B high, and then clocks the block for 20 cycles of 3 ns, so that every
flip-flop's D rises and falls after a launching edge. For every path between two flip-flops and
both D edges, the first two terms are measured from CLK rising at the launching flip-flop's own
CLK pin to the capturing flip-flop's D pin, the clock arrival at the capture pin minus that at the
launch pin is printed on its own line, and the setup time is read from the corner's Liberty at the
measured D and CLK slews. The worst path sets the period, which is printed beside OpenSTA's
shortest period of the setup paths on the same routed block and corner. A difference of more than
10 % is printed as a miss, to be listed in `signoff/pending`.

The design review expected the extraction without parasitics to give a netlist with no capacitor.
The planted fault turns Magic's capacitance and coupling extraction off, and the run confirms it:
Magic writes the 218 devices and no capacitor, and the guard stops `make fmax`. Two smaller forms
of the fault were run by hand on a copy. Taking out only the zero threshold of `ext2spice` leaves
6 capacitors above Magic's default threshold, which the guard lets through and the timed-node
check refuses. Turning off only the coupling capacitance leaves 80 capacitors to substrate, and
`eftune fmax` refuses a netlist in which no capacitor joins two signal nodes.

### Block figures

The block was built by `eftune block johnson8 -j 8` on the tree of commit 220fdba, with the
tuned 19-site DFFRX1, the tuned 25-site DFFSRX1 and the Liberty files of that commit, and
`eftune fmax johnson8` ran at tt and ss on the same build, the two runs side by side
(`runs/fmax/johnson8.md` and `runs/fmax/johnson8_ss_100C_1v60.md`). The machine has 8 cores
(`nproc`).

| figure | value |
|---|---|
| cells | 7 DFFRX1, 1 DFFSRX1, 3 BUFX2, 1 INVX1, 4 TAP, 164 FILL1 (180 instances in 6 rows) |
| die and core | 31.1 x 31.1 um die, core of 6 rows of 58 sites, 653.1 um2 |
| utilisation | 52.9 % (345.3 um2 of cells and taps in the core) |
| wire length | 412 um, 0 detailed-route violations |
| OpenSTA at tt, 2 ns clock | setup slack 810.1 ps, hold slack 226.6 ps |
| OpenSTA at ss, 2 ns clock | setup slack 333.5 ps, hold slack 81.2 ps |
| OpenSTA shortest period at tt | 842.5 ps (1187.0 MHz), set by the low pulse width of CLK at DFFSRX1; the setup paths need 790.8 ps |
| OpenSTA shortest period at ss | 1472.1 ps (679.3 MHz), set by the same pulse width; the setup paths need 1358.4 ps |
| `eftune fmax` at tt | 833.9 ps (1199.1 MHz), +5.5 % from OpenSTA's 790.8 ps |
| `eftune fmax` at ss | 1463.6 ps (683.2 MHz), +7.7 % from OpenSTA's 1358.4 ps |
| wall time of `eftune block johnson8` | 6.3 s (synthesis 0.2 s, place and route 5.6 s, GDS 0.3 s, OpenSTA 0.1 s a corner) |
| wall time of `eftune fmax johnson8` | 72.9 s at tt and 71.9 s at ss, side by side, nearly all in ngspice on one thread |

`eftune fmax` and OpenSTA pick the same worst path, `_6_` through the feedback inverter to the
DFFSRX1 `first_stage` with D falling, because DFFSRX1's setup (238.7 ps at tt on that path) is
far longer than DFFRX1's. The extraction has capacitance and no resistance, so every CLK pin of
the clock net is one node and the skew line reads 0 by construction. The ngspice bench drives CLK
and RESET_B with ideal 100 ps ramps and holds SET_B high, while the SDC puts a BUFX2 in front of
every input. The CLK slew at the flip-flops comes out at 233.5 to 234.2 ps in ngspice at tt (it
was 249.8 ps in ngspice and 192.4 ps in OpenSTA at e288b69; OpenSTA's was not read again). Both
runs of `eftune fmax` sum the setup path only, as the guide does. OpenSTA's shortest period at
both corners is set by DFFSRX1's CLK low pulse width, which is now longer than both its own
setup period and the ngspice sum.

With the views of the characterisation budget work, every min_pulse_width entry at 0.5 and 1.5 ns
is one full ramp (0.8333 and 2.5 ns), and OpenSTA interpolates between 0.01 and 0.5 ns. At the
CLK slew of about 0.2 ns that the flip-flops see at tt, DFFRX1's CLK high entry reads 418.6 ps
(about 223 ps before), so OpenSTA's shortest period at tt is 933.1 ps, set by the CLK
high pulse width of `_5_`, against 791.0 ps for the setup paths and 834.1 ps from `eftune
fmax`. At ss it is 1472.3 ps, still set by DFFSRX1's CLK low pulse width. These figures are from
`eftune block johnson8` and `eftune fmax johnson8` (tt) in the CI run on commit 73e2b6e. The kit's dfrtp_1 has the same one-ramp entries at 0.5 and 1.5 ns, as the design review
read them, so the same interpolation applies to it.

The tuned widths made the block slower. Before them, at e288b69, OpenSTA's shortest period was
781.4 ps at tt and 1325.8 ps at ss (the same pulse width), and `eftune fmax` gave 806.3 and
1391.0 ps. DFFSRX1's CLK low pulse width grew from 424.0 to 447.9 ps at tt and from 716.2 to
783.9 ps at ss (datasheet entries at a 0.01 ns CLK transition), and DFFRX1's clock-to-Q at ss
from 627.6 to 654.8 ps. The tuner's goal holds the worst clock-to-Q at tt only and does not see
pulse widths or setup times. With 22-site DFFRX1 cells and no DFFSRX1 the same block needed
649.1 ps at tt (setup) and 1194.2 ps at ss (pulse width) at commit 14be87d.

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
specification's balance rows) and lists the cells, their .mag layouts, schematics, LEFs and
Verilog models, the tap cell, the Liberty of each corner, the committed views that must equal
the rebuilt ones (LEF, Liberty, Verilog and datasheets), and the planted faults.
`signoff/eftune-ff.toml` includes it and adds ff_n40C_1v95 with the Liberty under `build/ff/`.
It keeps the name `eftune`, so that the locked limits and the pending rows apply to it too.

| fault | patch | caught by |
|---|---|---|
| the .mag writer drops port records | `tests/faults/mag_writer_drops_ports.patch` | `rebuilt`: Magic's `lef write` then gives LEF with no PIN |
| the block's extraction runs without parasitics | `tests/faults/extract_without_parasitics.patch` | `make fmax`: the netlist guard refuses the block's netlist, which then holds no capacitor |
| DFFSRX1's schematic lists SET_B before RESET_B | `tests/faults/dffsr_set_reset_swapped.patch` | `lvs`: the port order differs from the .mag |
| the tuner takes min instead of max of the rise and fall delays | `tests/faults/tuner_min_of_delays.patch` | `tests/test_tune.py -k worst_delay`: candidates of (412, 382) and (382, 412) ps against a start of 387 ps pass the worst-delay limit |

The .mag writer fault was expected to fail `lvs`, but signoff's LVS reads the GDS that Magic writes, where
the pin labels survive, and it still passes.

## CI and time

`.ci/run` installs the apt packages it uses (make, patch), stops with a clear line if a tool is
missing, builds the venv and runs `make test`.

| run | commit | machine (`nproc`) | wall time |
|---|---|---|---|
| `bash .ci/run` on a clean clone, with HOME unset, venv built from nothing (pytest 897 passed and 1 expected failure in 82.7 s; the characterisation of this work at 5 ps steps, 51.0 CPU minutes for the four flip-flop sessions; johnson8 built, `eftune fmax` at tt; signoff OPEN with 13 checks passed, rebuilt, arcs and faults 4 of 4 among them, and only spec open on its two pending rows) | 01c9542 | 8 | 26 min 41 s |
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

The longest session is DFFSRX1's characterisation at ss, 1361.9 s of wall time on one core in
the CI run on commit 01c9542 (2466 s in the run on 412c26d), and it sets the time of CI on 8
cores. The four flip-flop sessions take 51.0 CPU minutes in all. On 2 cores, with the longest
session first, one core would take DFFSRX1 at ss and the other the three others (28.3 min), so
the views alone would take about 29 min and CI about 40 min. No run on 2 cores has been made.
In the run on 01c9542, `eftune block johnson8` took 5.1 s, pytest 82.7 s, `eftune fmax johnson8`
32.3 s and signoff's faults check 47 s. In the run on 412c26d, `eftune block johnson8` took 6.6 s, pytest 105.7 s, `eftune fmax
johnson8` 42.5 s and signoff's faults check, which runs `make fmax` and the tuner's worst-delay
test each in a clean copy and in one with the fault planted, 59 s. In the run on e7b3dd3, `eftune
block johnson8` took 3.7 s and `eftune fmax johnson8` 30.2 s.

## Packages

Python packages come from PyPI: gdstk, klayout, matplotlib, numpy, scipy, tomli-w and pytest. Every package
that the project names is served, so no stand-in is used.
