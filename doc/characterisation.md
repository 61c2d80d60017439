# Characterisation

Every figure of the library comes from ngspice on the netlist that `signoff extract` writes, in one
session per cell and corner, and the same figures feed the Liberty, the Verilog models and the datasheets.

## Extraction and measurement

`eftune extract` runs `signoff extract` once for every cell and passes each netlist through the
guard in `eftune/extract.py`, which refuses an invented body node (VSUBS or a node named by its
position), a netlist with no capacitor, a missing port or a device outside the template. Then
`eftune measure` runs one ngspice session per cell and corner, in parallel up to the core count, on
that netlist and nothing else. Delays are taken at 50 % of VDD, with a 100 ps rail-to-rail input
ramp and 5 fF on the output. Each `CORNER.json` records the sha256 of the netlist and of every bench
that it measured with, and `eftune report` refuses figures whose netlist is missing or has changed
since, whose bench has changed, or whose layout is newer than that netlist.

The energy per cycle is all the charge drawn from VPWR times VDD. For INVX1 and BUFX2 it covers one
4 ns cycle of A, and for DFFRX1 two 10 ns clock periods, in which D and Q rise once and fall once,
divided by two. It holds the C VDD^2 of the 5 fF load, the crowbar current and the leakage over the
window, so it is not the internal energy of a Liberty table.

The figures of every logic cell at tt and ss stand in the [README](../README.md#cells), with the
runs that printed them. Before tuning, the 19-site DFFRX1 gave 367.56 / 371.18 ps and 0.97 % at tt
and 4.32 % at ss (e288b69), and the 25-site one 374.05 / 387.09 ps and 3.37 % at tt. The
specification bounds the DFFRX1 mismatch at tt to under 10 %, and signoff's own balance bench
(`benches/ckq_DFFRX1.sp`, on its own extraction) read 6.1243 % for DFFRX1 and 0.201568 % for DFFSRX1
in `signoff run signoff/eftune.toml` on the tree of commit 220fdba.

The extracted DFFRX1 is much slower than its schematic, which gives 203.7 and 218.9 ps clock-to-Q at
tt with the tuned widths (`eftune measure DFFRX1 --corner tt_025C_1v80 --schematic` at 220fdba). The
clock pair of 0.36 and 0.51 um drives 3.45 fF of extracted capacitance on clkn and 3.00 fF on clkp
(as `eftune extract` prints them), because the clock rows run the length of the cell.
`runs/measure/DFFRX1.md`, written by `eftune report DFFRX1`, sets the flip-flop beside the kit's
dfrtp_1 read from the kit's Liberty at the same point.

Each bench is a plain ngspice deck in `benches/` with a title line. The models come from the
corner's own files in the kit's combined library rather than `.lib sky130.lib.spice`, which loads
far more than the 1.8 V fets. Each session prints how long its decks took to load ("decks loaded in
0.23 to 0.28 s" for DFFRX1 at tt in that run on commit f8cecf9).

### Bench steps

The largest simulator step of each bench was chosen by `make steps`, which runs every bench at 1, 2
and 5 ps at tt and prints each figure beside its value at 1 ps. The largest differences from 1 ps
that it printed on commit f8cecf9 were:

| bench | own step | at 2 ps | at 5 ps |
|---|---|---|---|
| gate_INVX1, gate_BUFX2 | 1 ps | 0.090 % (INVX1 transition_fall_ps) | 0.548 % (BUFX2 transition_fall_ps) |
| ckq_DFFRX1 | 2 ps | 0.078 % (mismatch_pct) | 0.202 % (mismatch_pct) |
| reset_DFFRX1, clockcap_DFFRX1, energy_DFFRX1 | 5 ps | 0.005 % (clock_cap_ff) | 0.027 % (clock_cap_ff) |

### Figures held to a second source

Some figures are not simulated again by signoff, so each is held to a second source:

| figure | second source | test |
|---|---|---|
| INVX1 energy | C VDD^2 of the extracted capacitors on Y and the load | `tests/test_measure.py` |
| DFFRX1 energy | C VDD^2 of the extracted and W L Cox gate capacitance of each node that switches, times how often it charges from VPWR, plus the load, within 1.0 to 1.7 times | `tests/test_benches.py` |
| DFFRX1 clock-pin capacitance | W L Cox of the devices on CLK plus the extracted capacitance on CLK | `tests/test_measure.py` |
| mismatch and worst clock-to-Q | a stand-in whose Q edges come at known delays, in both orders, and a max taken in the test | `tests/test_measure.py` |
| RESET_B to Q, CLK high and low | a stand-in whose two Q falls come at unequal known delays, in both orders | `tests/test_benches.py` |
| session peak memory | a log with two unequal sizes, in both orders | `tests/test_sim_parse.py` |

## Characterisation sessions

`eftune views` characterises every cell at each corner and writes the library's [views](views.md)
from the figures. It runs one ngspice session per cell and corner, in parallel up to the core count
with DFFRX1 first, on the netlist that `eftune extract` wrote with `signoff extract`. The session is
interactive: eftune loads one deck with the cell, its supplies, a PWL source on every input and a
capacitor on the output, and then for every run it alters the sources and the load, runs a
transient, reads the measures and frees the vectors with `destroy all`. The models come from the
corner's own files, and every session runs with `set num_threads=1`. A session prints a line every
50 transients with the searches still to run.

Each `CORNER.json` under `build/views/char/CELL/` records the sha256 of every input of its run: the
extracted netlist, every model file that the corner's files reach through their `.include` and
`.lib` lines (53 files at each corner), the deck's switches and spiceinit, the version lines of
`ngspice -v`, the table indices, the cell's widths and the template, and the source of every eftune
module that characterisation imports. `eftune views` does not simulate a cell and corner again while
that record is unchanged, and says so in one line. `--force` simulates every one. CI starts from a
clean clone and so always simulates.

## Tables

Delay, transition and power tables run over 5 input transitions by 5 loads: 0.01, 0.06, 0.2, 0.6 and
1.5 ns, and 0.5, 5, 20, 60 and 175 fF. The grid holds the balance point (a 60 ps transition, which
is the 100 ps rail-to-rail ramp of the balance bench, into 5 fF). Delays are taken at 50 % and
transitions from 20 to 80 %, and every input is a straight ramp whose 20 to 80 % time is the table's
index. Constraint and pulse-width tables run over 0.01, 0.5 and 1.5 ns of the clock's transition by
the constrained pin's, with 5 fF on Q.

Every measured delay and transition starts from an output at its rail. A session first runs the
output's rise and its fall into the lightest and the heaviest load (0.5 and 175 fF), each followed
for eight times the rule's settling below, and reads the time from the input's 50 % point until the
output is within 0.5 % of its rail. The wait after any edge that moves the output is the slower
edge's time, linear along the load between those two, or the rule's 0.8 ns plus 20 kohm times the
load (scaled by 1.8 V over VDD, and 1.5 times longer at ss), whichever is longer. Where a measured
edge starts, the output is read, and one that is not within 1 % of its rail stops the session with
an error instead of giving a figure. Each `CORNER.json` records its settling runs under `settling`.
DFFSRX1's Q rises into 175 fF with a 3.09 ns transition at tt and comes within 0.5 % of VDD 9.22 ns
after CLK, against 4.3 ns by the rule, so the clock-to-Q fall that follows it waited for the rule
only and started from about 94 % of VDD before this wait. At 5 fF, the load of every constraint and
pulse-width search, the rule's wait is the longer at every cell and corner.

The clear arc (RESET_B falling to Q falling) and the preset arc (SET_B falling to Q rising) must be
those of the slowest side state. At the lightest load of each transition, every state of CLK and D
is simulated and the slowest is kept for the rest of that row. For DFFSRX1's clear, SET_B low is a
side state too, because the clear wins over the preset, so its clear arc is searched over eight
states. DFFRX1's slowest state is CLK high (411.9 ps against 343.7 ps with CLK low at tt), because
the clear then reaches Q through the master's NAND and the open slave transmission gate rather than
through the slave's own NAND.

The internal energy of an output edge is the energy drawn from VPWR over that edge's window, less
the leakage and less the energy that charged the load. The load's share is C VDD times the rise of
the output within the window, because a heavy load is still charging when its window ends. An input
pin's energy is taken from its edges that move no output (CLK with D equal to Q, D with CLK low,
RESET_B with Q already clear, SET_B with Q already set), at 5 fF.

A pin's capacitance is the charge that its source delivers over a full swing divided by VDD, rising
and falling, with a 60 ps ramp. The Liberty holds each input with CLK low. For DFFRX1's D that is
the larger figure, because the master's transmission gate is then open and D also charges the master
node (5.14 fF at tt in the views of the characterisation budget work, against 1.16 fF with CLK
high), so a timing tool never sees less than the pin can draw. DFFSRX1's D drives a clocked inverter
and draws about the same in both states (1.67 fF with CLK low and 1.57 fF with CLK high at tt). The
datasheets give every input other than CLK in both clock states, from the same run.

Leakage is the power from every source in each state of the cell, by an operating point. A transient
sets each state, and the nodes at that moment seed the operating point, because a latch has two
solutions and a current read off a transient still holds the slow charging of nodes such as the one
between two off nfets. ngspice's default gmin of 1e-12 S stays in place, and at that gmin the figure
is mostly gmin current. For INVX1 with A high, signoff's arcs check printed 5.889 pW at the default
gmin and 2.653 pW at 1e-15 S, in a run on an earlier Liberty whose leakage was still read off a
transient (11.21 pW, which failed). DFFRX1 has twelve states and DFFSRX1 twenty (eight with both
pins high, four with each pin low alone and four with both low), and INVX1 and BUFX2 have two each,
which is every state that a one-input cell has.

## Constraints and pulse widths

A constraint is the signed offset of the constrained pin's 50 % point against CLK's 50 % point at
which the cell still passes. Passing means that Q ends within 10 % of its right rail and that
clock-to-Q is no more than 10 % over its value at a long separation (at the same CLK transition and
5 fF).

| constraint | what moves | passes when |
|---|---|---|
| setup, D rising or falling | D, before CLK by the offset | Q takes the new D |
| hold, D rising or falling | D, after CLK by the offset | Q takes the old D |
| recovery of RESET_B | RESET_B rising, before CLK by the offset | Q takes D = 1 |
| removal of RESET_B | RESET_B rising, after CLK by the offset | Q stays under VDD/2 throughout and ends clear |
| recovery of SET_B | SET_B rising, before CLK by the offset, after SET_B has been low since the run's operating point | Q takes D = 0 |
| removal of SET_B | SET_B rising, after CLK by the offset | Q stays over VDD/2 throughout and ends set |
| non-sequential setup of RESET_B to SET_B | from both low, RESET_B rising before SET_B by the offset, with CLK low and with CLK high | Q ends set, within 10 % of the delay from RESET_B rising with SET_B held low |
| non-sequential hold of RESET_B to SET_B | from both low, RESET_B rising after SET_B by the offset, with CLK low and with CLK high | Q stays under VDD/2 throughout and ends clear |
| min_pulse_width of CLK high and low | the pulse's width | Q takes D, for D = 1 and D = 0, the wider kept |
| min_pulse_width of RESET_B and SET_B low | the pulse's width | Q clears or sets, with CLK low and high, the wider kept |

The recovery of SET_B starts from a preset held since the operating point at the start of its
transient, with D low, CLK low and RESET_B high, and its push-out references follow the release
after a CLK pulse that loads Q. DFFSRX1's master holds a stacked node between two nfets that charges
slowly while SET_B is low and must discharge before the master takes D, and its charge grows with
the logarithm of the time held, so a longer hold in the transient does not reach the state of a
preset held for many cycles; at ss, CLK and SET_B at 0.01 ns, a preset of 2.5 ns passed a release
that one held since the operating point failed by 2.65 ps.

A release of both pins close together ends in a state that depends on the clock phase, and signoff
moves one pin at a time, so the non-sequential tables bound it. Each entry is the larger of the
CLK-low and CLK-high searches.

The search (`eftune/search.py`) starts from the answer of the neighbouring table point and simulates
both ends of a 100 ps bracket around it. While the near end passes or the far end fails, the failing
end moves outward and the step doubles. A bracket that would go past the limit, which is the slower
input's full ramp plus clock-to-Q at that CLK transition, stops the command with exit 1 and names
the table point and both ends. Inside the bracket, each run gives a margin as well as pass or fail:
Q's distance from VDD/2 at the latest passing time (clock-to-Q plus 10 %) where the slot has a delay
check, or Q's distance from VDD/2 at its extreme in the window for removal and the non-sequential
hold. The next offset is the secant's zero of those margins, with the end that stayed twice weighted
down by half (the Illinois rule) and moved a little past the zero towards the other end, so that a
good guess closes the bracket with the next run. A bracket that has not halved in three runs, or a
slot with no margin (a pulse, whose Q only ends right or wrong), is halved instead. The search stops
when the bracket is narrower than the lesser of 0.5 ps and 1 % of the answer, and never goes below
0.1 ps, and the passing end is the answer. Rise and fall are searched together, with one slot each
in one transient. signoff's arcs check works the cell at each constraint and disturbs it 30 % short
of it, so an answer must be tight as well as safe.

The clock-to-Q that a setup, hold or recovery slot is held to is read in the same transient, from
clock edges at the start of the run with D settled long before, at the point's CLK transition and
the same largest step. A constraint moves about 19 ps for every picosecond of that reference (a hold
of DFFRX1 at CLK 0.01 ns and D 1.5 ns, read in the design review), so a reference from another run
at another step would move the answer. A setup or hold slot ends at the latest passing delay after
CLK's ramp plus the load's settling time, and a release or pulse slot past the search's limit, so
neither end moves with the offset and the slots after them do not move either. The non-sequential
slots end after the later of the two releases, as before.

No min_pulse_width entry is narrower than one full rail-to-rail ramp of its transition (the 20 to 80
% time divided by 0.6), as in the kit's Liberty, because a narrower pulse with those edges never
reaches the rails. A pulse search therefore runs one probe at that floor first and searches only if
an edge fails there, and every answer is at least the floor. At tt every pulse of both flip-flops at
0.5 and 1.5 ns stores at the floor, so those entries are 0.8333 and 2.5 ns. At ss every 1.5 ns entry
is 2.5 ns, and three at 0.5 ns need more than the floor: DFFRX1's RESET_B low pulse (0.864 ns) and
DFFSRX1's CLK low (0.842 ns) and SET_B low (1.013 ns) pulses.

## Steps and repeats

The largest simulator step is 5 ps for the delay and power tables and for the pass-or-fail runs of
the searches. It was chosen against the 1 ps reference below, on all its points, constraints
included, by `eftune reference DFFRX1 --name steps_T_S --table-step T --search-step S` at each pair
tried, each at tt and ss, on the tree of the characterisation budget work before its views were
committed:

| table and search step (ps) | points that lost the accuracy of the Liberty before, of 46 at tt / ss | CPU of the point set at tt / ss (s) |
|---|---|---|
| 2 and 5 | 1 / 1 (0.003 and 0.02 ps past the looser bound) | 246.9 / 302.2 |
| 5 and 5 | 0 / 1 (0.01 ps past the looser bound) | 220.5 / 267.8 |
| 5 and 10 | 9 / 13 | 134.7 / 168.4 |
| 5 and 10, `.options trtol=1` | 10 / 13 | 118.9 / 145.3 |
| 5 and 20 | 13 / 6 | 93.9 / 104.1 |

A longer search step moves the constraints by 1 to 3 ps, in both directions, because the sharp pass
or fail of a slot is sampled more coarsely, and tighter truncation control does not bring them back.
The table step moves the delays and transitions by at most 0.3 ps (0.7 % of a 40 ps transition),
which keeps them within 0.5 ps of the reference, and it no longer moves a constraint, because the
push-out reference is read in the search's own run. Other truncation options were not tried.

ngspice now and then stops a transient with "timestep too small" at a corner of a PWL source (seen
at ss with the 2 ps step). eftune then runs the same transient again with both steps 5 % longer, at
most twice, and counts the repeats in the session's `repeated` figure.

## Reference

`make reference` runs a fixed set of DFFRX1's points at tt and ss with a 1 ps largest step for the
tables and the searches, each search halved down to 0.1 ps: clock-to-Q and Q's transition at the
four corners of the delay table, setup and hold of both D edges, recovery and removal of RESET_B at
the four corners of their tables, and the CLK and RESET_B pulse widths at 0.01 and 1.5 ns. It is not
part of CI, and `runs/reference/DFFRX1.md` is its report, which also holds each step pair that was
tried. Its runs were made again on the working tree that became commit aea11f5 (the settled starts, row V8 of the
design review), whose waits after an output edge follow the output's own settling (see [Tables](#tables)),
with views, ff and DFFSRX1 reference runs sharing the cores (1330.6 and 1654.6 CPU s at tt and ss,
against 1048.7 and 1317.6 s on the tree of commit 73e2b6e with the cores to itself). Against the runs
of 73e2b6e, only the clock-to-Q fall and Q's fall transition at 0.01 ns and 175 fF moved, in the
reference and in every step pair alike (the reference's fall from 1212.56 to 1224.03 ps at tt and
from 2300.61 to 2305.18 ps at ss), and every constraint and pulse-width point of every run is the
same. The method may only keep its accuracy: each
point of the committed Liberty must be no further from the reference than the Liberty before this
method (commit 2319949), or within 0.5 ps and 0.1 % of the reference, whichever is looser.

The 16 clock-to-Q and transition points keep their accuracy at both corners: the committed Liberty
lies at most 0.29 ps (tt) and 0.32 ps (ss) from the reference, the Liberty before at most 0.03 and
0.05 ps. The constraint and pulse-width points, from the views committed with that work:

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

Three points lose the accuracy by 0.02 to 0.11 ps, each on the safe side: the hold of D rising at
CLK 1.5 ns and D 0.01 ns and the removal at CLK 1.5 ns and RESET_B 0.01 ns at tt, and the recovery
at CLK 0.01 ns and RESET_B 1.5 ns at ss. A search keeps its passing end up to 0.5 ps past the
threshold, and the 5 ps step adds a few tenths of a picosecond, so a point can land just past the
0.5 ps bound. They are listed misses in `signoff/pending`.

The same point set of DFFSRX1, with SET_B's recovery, removal and pulse width added, runs at the 1 ps
reference as well (`eftune reference DFFSRX1`), and `runs/reference/DFFSRX1.md` is its report, made
on the working tree that became commit aea11f5, with the cores shared (2677.0 and 3779.7 CPU s at tt and ss).
Against its run on 73e2b6e, the clock-to-Q fall at 0.01 ns and 175 fF moved (1047.11 to 1110.69 ps
at tt, 1774.68 to 1818.51 ps at ss), and so did the recovery of SET_B, now searched from a preset
held since the operating point, by 0.7 to 2.4 ps, later each time (-34.75 to -32.32 ps at ss, CLK and
SET_B 0.01 ns). Four of its 80 constraint and pulse-width points lose the accuracy by 0.08 to 0.21
ps, each on the safe side (three holds of D falling, and the removal of RESET_B at CLK 1.5 ns and
RESET_B 0.01 ns at tt), and they are listed in `signoff/pending`.

Against the Liberty before the characterisation budget work, every table point of INVX1, BUFX2 and
DFFRX1 at both corners lies within 0.5 ps or 1 %, except the pulse widths raised to the ramp floor.
DFFSRX1 has 16 constraint points past both, setups of D rising and recoveries of RESET_B, all lower
than before by 0.9 to 6.7 ps. Eight of them are corner points of the reference, and at each the
reference is nearer to the new value than to the old one: the recovery at CLK 1.5 ns and RESET_B
0.01 ns at tt is -10.69 ps at the reference, -10.89 ps now and -6.84 ps before. The Liberty before
read each search against a clock-to-Q from another run at another step, which is the error that the
reference read in the search's own run removes. The other eight lie inside the tables, where no
reference run judges them, and they stay in `signoff/pending`.

## Budget

The sessions after the characterisation budget work are those of the CI run on commit 01c9542 (8
cores by `nproc`, nothing else running). The sessions before it are those of the CI run on commit
412c26d, as the README gave them then, and its time points and runs a search come from a run of the
characteriser of commit 2319949, which has the same cells and tables, in a scratch copy with the one
addition of a count of time points (its transients equal those of the CI run). Time points are
ngspice's accepted points summed over every transient of the session, repeats included, and a
search's runs include its probe at the pulse floor.

| cell | corner | transients before / after | runs a search before / after | time points before / after (M) | CPU before / after (s) | wall after (s) |
|---|---|---|---|---|---|---|
| DFFRX1 | tt_025C_1v80 | 641 / 462 | 13.93 / 9.67 | 3.31 / 1.83 | 799 / 316.5 | 317.4 |
| DFFRX1 | ss_100C_1v60 | 688 / 494 | 15.00 / 10.43 | 4.29 / 2.51 | 1075 / 447.7 | 448.7 |
| DFFSRX1 | tt_025C_1v80 | 1200 / 891 | 13.78 / 9.94 | 5.69 / 3.59 | 1820 / 933.5 | 935.4 |
| DFFSRX1 | ss_100C_1v60 | 1325 / 1003 | 15.28 / 11.35 | 7.52 / 5.07 | 2466 / 1359.6 | 1361.9 |

INVX1 and BUFX2 take 27 transients and under 3.5 s each at either corner. The flip-flops' four
sessions take 51.0 CPU minutes against about 102 before, and DFFSRX1 at ss, the longest, sets the
characterisation's wall time (22.7 min). The goals of that work were at most 300 CPU s for DFFRX1 at
tt and 1100 s for DFFSRX1 at ss, and both are missed (316.5 and 1359.6 s) and listed in
`signoff/pending`. In the CI run on 73e2b6e, which shared the cores with a reference run for its
first 12 minutes, the same sessions took 365.9, 490.8, 951.9 and 1339.8 s. A search step of 10 ps
met both (259.6 and 923.8 s in a run of `eftune views` with other runs sharing the cores) but moved
constraints by 1 to 3 ps and lost the accuracy of 9 reference points at tt and 13 at ss (see [Steps
and repeats](#steps-and-repeats)).

The clear and preset arcs for each clock state (see [Views](views.md#what-tools-read)) put the
slowest side state of both clock levels in each asynchronous transient after the lightest load,
where one state stood before. In the CI run on commit 78a0e53 the transients were unchanged and the
time points grew by 2.7 %: DFFRX1 at tt 1.88 M points and 364.7 CPU s, DFFRX1 at ss 2.58 M and
490.9 s, DFFSRX1 at tt 3.69 M and 939.7 s, DFFSRX1 at ss 5.21 M and 1393.8 s, 53.2 CPU minutes for
the four sessions. The CPU times of this machine vary by more than that from run to run (see the
README's CI table), so the points are the figure to compare.

The settled starts (see [Tables](#tables)) add four settling transients to each session and longer
waits after output edges into heavy loads. In the CI run on commit aea11f5 the time points grew by
2.3 to 3.2 %: DFFRX1 at tt 1.92 M points and 563.6 CPU s, DFFRX1 at ss 2.65 M and 753.4 s, DFFSRX1
at tt 3.79 M and 1450.2 s, DFFSRX1 at ss 5.38 M and 1928.9 s, 78.3 CPU minutes for the four
sessions. That run was on a slower day of this machine (pytest 226.8 s against 125.0 s on 78a0e53),
so its CPU times do not compare with those above.

Of DFFRX1's simulated time at tt, the 56 table, capacitance and leakage runs take 1.24 us, the 18
setup and hold searches 4.56 us, the 18 recovery and removal searches 2.63 us and the 6 pulse widths
0.57 us. Each setup and hold run holds two clock edges with D settled long before, which give the
push-out reference in the same run, and removal, whose margin is flat on the passing side, takes
13.1 runs a search against 8.3 to 10.9 for the others.

## Second sources

signoff re-simulates delays, slews and constraints, but holds energy, capacitance and leakage only
to a factor of 1.35, so the project checks them itself at one point.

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

One of the direct runs is a miss, kept as an expected failure in the test. With D at exactly the
Liberty value, the setup of D falling fails against the 50 % mark at the push-out limit, because in
that bench, with a 1 ps step and its own reference clock-to-Q, the threshold lies past the Liberty
value. Before the tuned widths it failed by 0.4 to 1.5 mV (95.80 ps at tt, at e288b69), and the hold
of D rising failed the same way; with the tuned widths that hold passes its direct run, and its
expected failure was removed. The runs 2 ps short fail as they must, and signoff's arcs check, which
works the cell at each constraint, passes. With the views of the characterisation budget work the
setup of D falling is 115.58 ps at tt and still fails its direct run. DFFSRX1's non-sequential setup
with CLK low was a miss of the same kind (445.3 ps at tt in the Liberty of 220fdba, where Q was 5 mV
short of the 50 % mark). The search that the test repeats now stops with the characteriser's own
rule and keeps its passing end (445.41 ps in that search), and the direct run passes, so its
expected failure was removed.
