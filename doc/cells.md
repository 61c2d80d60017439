# Cells

Every cell is drawn by our own generator from a width vector, in a 12-track template of our own, and
extracted with parasitics before it is measured. The cells, their ports and areas and their measured
figures are listed in the [README](../README.md#cells).

## Template

The template is eftune12t, twelve tracks high. `template/eftune12t.toml` holds every number of it,
and `eftune template show` prints them. In short:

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
reached the row edge would then touch at a single point. With the margin, such corners are 0.38 um
apart, the implant spacing. TAP has its own implant edges (psdm up to y = 1.00 um, nsdm from y =
3.08 um), which keep 0.38 um from the opposite implant of any neighbour.

Magic has no paint for nsdm, psdm and hvtp and regrows them from diffusion on GDS output. The .mag
writer therefore writes the template's implant, hvtp and standard-cell marker rectangles as
`MASKHINTS_*` properties, and `tests/test_shapes.py` holds the GDS that Magic writes from the .mag
equal, shape by shape on every layer, to the GDS that eftune writes itself.

## Wells, taps and schematics

The logic cells are tapless. VPB is labelled on the nwell and VNB on the substrate, so every body is
a port, and TAP ties them to the rails in a row. TAP is two sites wide, because the tap diffusion
keeps 0.15 um from both sides (diffusions of neighbouring cells must stay 0.27 um apart) and still
has to hold a contact.

Device widths live in `cells/CELL.widths.toml` and the schematics in `cells/CELL.cdl`. A schematic
is a source file and is never derived from the layout. Its devices carry the names of the width
keys, and its nfets under 0.42 um are `sky130_fd_pr__special_nfet_01v8`, because the kit's ngspice
models have no `nfet_01v8` bin there.

## DFFRX1

DFFRX1 is a static master-slave flip-flop with transmission gates. A local clock pair makes clkn and
clkp from CLK. The master passes D while CLK is low, and its NAND with RESET_B drives mb, which an
inverter and a transmission gate feed back. The slave passes mb while CLK is high, and its feedback
goes through a second NAND with RESET_B, so RESET_B clears the cell in either clock phase. Q is
driven by an inverter of its own, so the load never reaches the storage node.

| net | meaning |
|---|---|
| clkn, clkp | CLK inverted once and twice |
| m, mb | master node and its NAND output |
| mf | master feedback |
| s, sb, sf | slave node, its inverter and its feedback NAND |

### Layout

The layout comes from a small column compiler (`eftune/cells/columns.py`). Each diffusion island
alternates contact and gate columns, nfets on the nfet band and pfets on the pfet band. Nets meet on
seven met1 rows 0.37 um apart, so that mcon landings on neighbouring rows keep the met1 spacing.
Contacts reach the rows through vertical li1, and gates through poly pads placed on a row. The
transmission gates cross their clocks with a poly jog for one clock and li1 and met1 for the other.

The compiler places each contact column as close to its gate as the rules allow there. The pitch is
0.215 um (licon.11) where the contact's li1 and the gate's pads keep li.3 apart, 0.275 um to the
narrower of two gates of different W (the contact's diffusion takes the wider W, and the narrower
gate's poly end must keep poly.4 from it), and 0.34 um where a contact carries li1 through the gap
beside a gate with a pad. Two gates across one contact whose pads sit on the same or neighbouring
rows stand 0.64 um apart, for npc.2. A pin is an li1 stub from its column to the nearer li1 track
that the stub reaches clear of other li1, labelled at the track crossing.

A contact's li1 strap can step 0.125 um sideways, away from a neighbouring gate's pad, at the pad's
height, and so keep the 0.215 um pitch. The step overlaps the straight strap by 0.17 um (li.1) and
never leaves the contact cuts. The compiler tries the straight strap and each step for every
contact, column by column from the left, keeps a step only where the cell gets narrower, and places
every column against all the li1 already placed, pin stubs and the two mcons of a met1 row included
(ct.2). A contact between the two gates of a transmission-gate pair keeps 0.34 um, because a pad
stands on both sides of it at one height. The DFFRX1 plan moved two nets for the steps: clkp also
reaches TG2's pad on met1 row R1, and mb crosses to the slave on row N as well.

| compiler | DFFRX1 sites | commit |
|---|---|---|
| contact to gate at 0.34 um beside any gap li1, pin columns moved onto li1 tracks | 25 | 4a8fee3 |
| pins as li1 stubs to their track | 23 | a build of the working tree on 293ca9d, before pitch by need was written; not committed alone |
| pitch by need | 22 | 4834685 |
| straps that step around pads | 19 | 3644a0f |

DFFRX1 is now 19 sites (8.74 um), one site narrower than the kit's dfrtp_1 (20 sites of the kit's
0.46 um site), with 18 contact-to-gate pitches at 0.215 um, 6 at 0.34 um and 2 at 0.275 um. The
narrower cell has less clock wire: `eftune extract` gives clkn 3.45 fF and clkp 3.01 fF at e21a3cc,
against 3.53 and 3.04 fF at 22 sites (b1066e3) and 3.67 and 3.12 fF at 25 sites (the CI run of
293ca9d).

The flip-flop's pads limit its devices to nfets of 0.52 um and pfets of 0.72 um at most (the output
and slave inverters' pfets to 0.84 um), and the generator refuses wider ones. Both ends of that
range (`tests/cases/widths_dffrx1_widest.toml` and `_narrowest.toml`), and both ends of every knob
of both flip-flops, were drawn with the stepping straps and passed signoff's drc and abutment checks
in runs outside CI at e21a3cc (`signoff run signoff/eftune.toml -D layout_dir=FOLDER --only
drc,abutment`), which CI does not repeat. A width vector can change the cell's width now: DFFSRX1
with its clock_n knob at the low end draws 25 sites instead of 24, and passed those checks with a
LEF of its own.

### DFFRX1 beside dfrtp_1

`eftune views` prints DFFRX1's Liberty figures beside the kit's dfrtp_1, read from the kit's Liberty
of the same corner, with delays at the balance point (a 0.06 ns transition into 5 fF) and
constraints at 0.01 ns on both pins, where both libraries have a table entry. At tt, as the run of
the characterisation budget work named under [Budget](characterisation.md#budget) printed them for
the tuned 19-site DFFRX1:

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

DFFRX1 clears twice as slowly as dfrtp_1 and its D pin draws almost three times the charge, because
D drives the master's transmission gate and node directly. Its hold of D rising is positive (52 ps),
where dfrtp_1 may let D change 32 ps before the edge. The tuned widths cost setup of D falling,
which was 79.59 ps before them (e288b69).

## DFFSRX1

DFFSRX1 is a static master-slave flip-flop with set and reset. A clocked inverter takes D into the
master while CLK is low, so D loads only two gates in either clock phase (a gate pair of 0.42 um
devices) instead of a transmission gate and the master node behind it. An inverter makes rst from
RESET_B. The node that each latch hands on (mb in the master, sf in the slave feedback) is driven by
an AOI21 that rst pulls low and SET_B low pulls high, so either pin holds Q in both clock phases,
and no clock edge can carry a stale master value into the slave while a pin is low. With both pins
low, rst wins and Q is 0. The schematic is `cells/DFFSRX1.cdl` (34 devices), and a transient of it
at tt took Q through clear, data, preset across a clock edge, both pins low and both releases as
intended (a run by hand with the first widths, before b1066e3, not in CI).

The cell is 25 sites (11.50 um, 46.92 um2) in four islands with three diffusion breaks, drawn by the
same compiler as DFFRX1, and it passes signoff's drc, abutment, lvs, pex, lef and original checks.
With its first widths it was 25 sites before the straps stepped around pads and 24 after, and the
tuned widths take it back to 25 (see [Tuner](tuner.md)). The rst and clkn inverter island is
mirrored against the 25-site cell, which lets one more contact keep the narrow pitch. RESET_B is
then met on its gate column under the clkn met1 row, where OpenROAD found no access point
(DRT-0073), so its pad's li1 runs up to row R5, where an mcon and a short met1 stub, lengthened to
the met1 area rule (m1.6), give the pin a landing clear of every other net. The kit's dfbbp_1 is
11.96 um wide on its 2.72 um row (32.53 um2) and also has Q_N.

Its first extraction at tt gave a clock-to-Q mismatch of 15.5 % (fall 465.8 ps, rise 393.7 ps), set
by sb rising through MP_S into the output inverter. MP_S was widened by hand in three extracted runs
of `eftune measure DFFSRX1` before b1066e3 was committed: 0.64 um gave 3.69 %, 0.84 um 3.84 % and
0.72 um 0.33 %, which the widths file keeps. At 24 sites the same widths give 0.59 % at tt and 11.00
% at ss; the specification bounds the balance at tt only. The tuner then took the sizing further
(see [Tuner](tuner.md)).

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
DFFSRX1` on the extracted netlist of the tuned widths at 220fdba, with dfbbp_1 read from the kit's
Liberty. The tuning took the mismatch at ss from 11.00 % to 4.88 % as well. Clear and preset are
slower than the kit's, because SET_B reaches Q through an AOI21 and the slave's two inverters,
RESET_B through its own inverter first, and the AOI21s pull up through two pfets in series. In the
extraction, clkn carries 4.03 fF, clkp 3.32 fF and rst 3.71 fF; rst runs on the met1 row between the
two clock rows for most of the cell's width.

The Liberty figures of both corners stand beside the kit's dfbbp_1 below (delays at a 0.06 ns
transition and 5 fF, with the clear and preset arcs at their slower clock state, constraints at 0.01
ns on both pins), as printed by `eftune views --corners tt_025C_1v80,ss_100C_1v60` on the working tree that became
commit aea11f5 (the settled starts, row V8 of the design review), whose Liberty is the committed one.

| figure | DFFSRX1 tt | dfbbp_1 tt | DFFSRX1 ss | dfbbp_1 ss |
|---|---|---|---|---|
| clock to Q, Q rising (ps) | 409.53 | 513.50 | 686.53 | 966.65 |
| clock to Q, Q falling (ps) | 410.51 | 444.82 | 721.98 | 895.23 |
| RESET_B to Q, slower clock state (ps) | 448.25 | 340.92 | 749.06 | 650.55 |
| SET_B to Q, slower clock state (ps) | 642.12 | 381.57 | 1139.68 | 761.47 |
| setup, D rising (ps) | 267.34 | 71.58 | 393.73 | 148.48 |
| setup, D falling (ps) | 279.66 | 170.46 | 492.84 | 399.34 |
| hold, D rising (ps) | -38.43 | -46.83 | -62.51 | -106.03 |
| hold, D falling (ps) | -94.81 | -85.89 | -105.58 | -204.91 |
| recovery, RESET_B (ps) | 211.55 | 64.26 | 291.08 | 108.20 |
| removal, RESET_B (ps) | 1.57 | -38.28 | 42.84 | -49.27 |
| recovery, SET_B (ps) | -17.74 | -39.50 | -32.09 | -78.57 |
| removal, SET_B (ps) | 57.46 | 116.75 | 125.93 | 236.38 |
| CLK capacitance (fF) | 1.73 | 1.79 | 1.66 | 1.66 |
| D capacitance (fF) | 1.67 | 1.59 | 1.62 | 1.48 |
| RESET_B capacitance (fF) | 1.96 | 1.60 | 1.91 | 1.53 |
| SET_B capacitance (fF) | 4.21 | 3.44 | 4.10 | 3.19 |
| area (um2) | 46.92 | 32.53 | 46.92 | 32.53 |

D loads its driver with 1.67 fF with CLK low and 1.57 fF with CLK high at tt, under dfrtp_1's 1.98
fF and about dfbbp_1's 1.59 fF in the kit's Liberty, because the clocked inverter puts only two
gates on it. The price is setup: D must settle about 260 to 280 ps before CLK at tt, against 72 to
170 ps for dfbbp_1, because the new value must pass the clocked inverter and the master's AOI21
before the master closes. SET_B loads its driver with 4.2 fF, because it drives a pfet and an nfet
in each of the two AOI21s.
