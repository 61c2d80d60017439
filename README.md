# eftune

eftune sizes and draws static master-slave flip-flops with set and reset for the SKY130 process,
and ships them with the cells around them as a small standard-cell library. Every cell is drawn
by our own generator from a width vector, in a 12-track template of our own, and is judged by
the `signoff` command: Magic and KLayout DRC, netgen LVS against a schematic that is written by
hand, extraction, LEF against the layout, abutment in every flip, and no likeness to a kit cell.

The library today holds the first four cells. The flip-flops, the views (Liberty, Verilog,
datasheets), the tuner and the test block follow, and every part that is not built yet has its
own row in `signoff/pending`.

## Getting started

A new machine needs two commands, run from the top of the repository:

    make          # sets up the venv, then builds every cell that exists
    make test     # pytest, every cell rebuilt from source, signoff run whole, the pending list

`make layouts` builds only the .mag, GDS and LEF of every cell. The machine must have Python
3.11, Magic, netgen, ngspice, KLayout, Yosys, OpenROAD and the sky130A kit under `$PDK_ROOT`.

The project also needs `signoff`, the sign-off command installed on the machine (read
`signoff help`). It is the judge of this library, and only its last line `SIGNOFF PASS` counts
as signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, so
`make test` can pass while the library is not signed off. No release is cut while
`signoff/pending` holds a row.

## Cells

| cell | function | ports in schematic order | sites | area (um2) |
|---|---|---|---|---|
| INVX1 | Y = !A | A VGND VNB VPB VPWR Y | 3 | 5.6304 |
| BUFX2 | X = A | A VGND VNB VPB VPWR X | 5 | 9.3840 |
| TAP | ties the nwell to VPWR and the substrate to VGND | VGND VPWR | 2 | 3.7536 |
| FILL1 | one site of rails and wells | VGND VNB VPB VPWR | 1 | 1.8768 |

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

## Commands

| command | what it does |
|---|---|
| `eftune template show` | prints the template numbers |
| `eftune build CELL [--widths FILE] [--out DIR]` | draws the cell into `build/mag/CELL.mag` and `build/gds/CELL.gds` |
| `eftune lef [CELL ...]` | Magic's `lef write` on the built cells, and the site LEF, into `build/lef/` |
| `eftune check CELL` | runs `signoff run signoff/eftune.toml --only drc,abutment,lvs,pex,lef,original` and passes its output and exit code through |

Bad input stops a command with one line and exit 2: an unknown cell, a width under its device
minimum, off the 0.005 um grid, past the diffusion band, missing or unknown, a length other than
0.15 um, a garbled file, or a `$PDK_ROOT` that holds no sky130A. Nothing is written then.
`eftune check` judges every cell of the configuration, because signoff does.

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

| run | machine (`nproc`) | wall time |
|---|---|---|
| `signoff run signoff/eftune.toml`, four cells, run twice in the clean clone below | 8 | 19.8 s and 20.1 s |
| `bash .ci/run` on a clean clone of main, with HOME unset, venv built from nothing | 8 | 62 s |

Both rows were measured on commit 47597dd, and pytest took 4.1 s of that CI run. No
run on 2 cores has been made yet.

## Packages

Python packages come from PyPI: gdstk, klayout, numpy, scipy, tomli-w and pytest. Every package
that the project names is served, so no stand-in is used.
