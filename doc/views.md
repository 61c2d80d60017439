# Views

`eftune views` writes the library's views from the figures of each cell and corner (see
[Characterisation](characterisation.md)), and `eftune lef` writes the LEF from the layouts.

| view | file | what it holds |
|---|---|---|
| Liberty | `views/lib/eftune__CORNER.lib` | NLDM in the kit's units (ns, pF, V, mA, nW), pg_pins, the `ff` group, every arc, setup and hold, recovery and removal, min_pulse_width, internal power and leakage by state; TAP and FILL1 with area and pg_pins only |
| Verilog | `views/verilog/CELL.v` | one module per cell, supply ports under `USE_POWER_PINS`, and a `specify` block from the tt Liberty |
| datasheet | `views/datasheets/CELL.md` | function table, pins with capacitance, size and the main figures at both corners |
| LEF | `views/lef/CELL.lef`, `views/lef/eftune12t_site.lef` | each cell as Magic's `lef write` gives it, and the site |

Each view's first line names the command that wrote it, and the Verilog and datasheets name the
Liberty file that their figures were read from. None holds a date or a commit, so the rebuilt views
equal the committed ones, which signoff's rebuilt check holds them to.

## What tools read

Timing and placement tools rely on several attributes that signoff does not judge, so we set them
from the figures and test them ourselves with OpenSTA and Icarus Verilog.

| attribute | rule |
|---|---|
| `max_capacitance` | on every output, per corner: the largest load at which every rise and fall transition table of the output stays within `default_max_transition` (1.5 ns) at every input transition, interpolated linearly along the load axis, rounded down to 0.1 fF and never past the last load of the table (175 fF). An output with no timing arc (a tie cell's constant) has no transition table and gets none. |
| `default_fanout_load : 1.0` | in each header, as in the kit's Liberty, so that OpenSTA counts one per sink and `set_max_fanout` takes effect |
| clear and preset arcs | given once for each clock state, under `when` and `sdf_cond` "CLK" and "!CLK", each at the slowest side state that its condition allows |
| `min_pulse_width` | every entry at least one rail-to-rail ramp of its transition |
| `cell_footprint` | one per function and drive family: inv, buf, tap, fill, dffr and dffsr, so DFFRX2 will share dffr with DFFRX1 |
| LEF `USE CLOCK` | on CLK of each flip-flop. The compiler labels the clock pin with that use, the .mag writer puts it in the port record and Magic's `lef write` carries it. |

The characteriser used to keep one clear arc at the slower clock state, with no condition, so
min-delay analysis through RESET_B saw the slow value only. It now runs every side state at the
lightest load and then, along each row, the slowest state of each clock level in one transient.
A flip-flop whose clear or preset arc is not given exactly once for each clock state is refused by
the Liberty writer and reader.

The limits and the clear and preset delays by clock state below were read from the Liberty files
written by `eftune views --corners tt_025C_1v80,ss_100C_1v60` on the tree of commit 78a0e53. The CI
run of that commit wrote them again, and signoff's rebuilt check held them to the committed
ones (Liberty figures within 1 %). Delays are at a 0.06 ns input transition into 5 fF. `eftune measure`, whose bench is written
apart from the characteriser, gave DFFSRX1 at ss in the same CI run 749.03 / 738.23 ps for RESET_B
and 956.17 / 1130.98 ps for SET_B (CLK high / low), so both benches agree on which clock state is
the slower.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| max_capacitance of INVX1 Y (fF) | 115.4 | 84.3 |
| max_capacitance of BUFX2 X (fF) | 175.0 (the last load) | 148.0 |
| max_capacitance of DFFRX1 Q (fF) | 119.2 | 85.7 |
| max_capacitance of DFFSRX1 Q (fF) | 84.3 | 57.6 |
| DFFRX1 RESET_B to Q, CLK high / low (ps) | 411.79 / 348.53 | 761.84 / 676.33 |
| DFFSRX1 RESET_B to Q, CLK high / low (ps) | 448.25 / 412.09 | 749.06 / 738.83 |
| DFFSRX1 SET_B to Q, CLK high / low (ps) | 595.41 / 642.12 | 957.79 / 1139.68 |

The flat 175 fF of before let a tool load INVX1's Y and DFFRX1's Q past the slew limit (Q rises in
2.19 ns at tt into 175 fF). In the second-source run of `tests/test_max_capacitance_run.py` on the committed Liberty of 78a0e53 at tt, INVX1's Y rose in 1.466 ns into 115.4 fF
and DFFRX1's Q in 1.498 ns into 119.2 fF, with 1.5 ns input ramps. The two clock states of one
asynchronous arc differ by up to 16 % (SET_B to Q at ss), which min-delay analysis now sees.

`tests/test_liberty.py` holds the max_capacitance rule to a hand calculation, to crossings just
inside, on and just past a grid point, to rise and fall limiting in both orders, and to garbled and
short tables. `tests/test_max_capacitance_run.py` is the second source. It runs INVX1 and DFFRX1
in ngspice at the committed max_capacitance with 1.5 ns input ramps and holds the slowest output
transition within 3 % of 1.5 ns at tt. `tests/test_limits.py` runs OpenSTA's
`report_check_types -max_slew -max_capacitance -max_fanout` on small netlists of our cells at both
corners. A load 0.1 fF over INVX1's limit is a violation and one 0.1 fF under is not, and a net
with 20 sinks under `set_max_fanout 10` is a violation while one with 9 is not. Without
`default_fanout_load` OpenSTA counts a fanout of 0, which a test pins down.

## LEF

`eftune lef` runs Magic's `lef write` on the built cells and writes their LEF, with the site LEF,
into `build/lef/`. If Magic exits 0 without a LEF that holds `MACRO CELL`, the command fails with
exit 1. `make views-lef` rebuilds the layouts and copies that LEF over the committed `views/lef`.
signoff's lef check holds each LEF to its layout, and its rebuilt check holds the committed LEF to
every later build.

## Verilog and datasheets

The `specify` block of each model takes its values from `views/lib/eftune__tt_025C_1v80.lib`. Delays
are the entries at a 0.06 ns input transition and 5 fF, and setup, hold, recovery, removal and pulse
widths the entries at 0.01 ns on both pins. Each clear and preset delay is given twice, under
`if (CLK)` and `if (!CLK)`, the same text as the arc's `when` and `sdf_cond`, so an SDF written from
the Liberty annotates the right path. `tests/test_verilog.py` holds every value of each block to the
Liberty entry that it names, and runs each model in Icarus Verilog with and without `-gspecify`,
`FUNCTIONAL` and `USE_POWER_PINS`. The DFFRX1 model is an edge-triggered register with an
asynchronous clear, and each clear path carries one value, as in the kit's models, because Q only
falls there. The DFFSRX1 model acts on RESET_B and SET_B by level, because an edge-triggered block
sees no event when one of two low pins is released and would keep Q at its both-low value. With both
pins low its state is 0, and a `$setuphold` of RESET_B against SET_B carries the non-sequential
entries. `tests/test_dffsr.py` takes the model through 29 steps that release the pins in both orders
and together, and takes the edge-triggered form (`tests/cases/verilog/dffsr_edge_model.v`) through
the same steps, where it misses every release of RESET_B while SET_B stays low.

Both flip-flop models also read the level of their asynchronous pins once at time 0, in an `initial`
block after `#0`, by the same rule. A testbench that holds RESET_B or SET_B low from a variable's
declaration (`reg RB = 0;`), a usual way to write a power-on reset, gives the pin its first value with
no event, so an event-driven block alone left Q at X until the first CLK edge (DFFRX1) or until a
clock edge after the release (DFFSRX1). `tests/test_clear_from_time_zero.py` holds each model, with
RESET_B held from time 0 and for DFFSRX1 also SET_B alone, to the datasheet's function table during
the pin, after a CLK edge during it and after its release, in Icarus Verilog with and without
`-gspecify`, with `FUNCTIONAL` and with `USE_POWER_PINS`.

The flip-flop models follow the kit's manner for gate-level runs with timing checks. Every check
passes a `notifier` register, and a toggle of the notifier turns the state to X. D's `$setuphold`
and the CLK widths are guarded by `&&&` with a condition that holds only while the asynchronous
pins are high, so no check fires during a clear. On DFFSRX1 the recovery, removal and width of each
asynchronous pin are guarded while the other pin is high. `$setuphold` and `$recrem` carry
delayed-signal arguments (`CLK_delayed`, `D_delayed`, `RESET_B_delayed`, `SET_B_delayed`), and the
register reads only those nets, so a simulator that supports negative limits (DFFRX1's hold of D
falling and recovery of RESET_B are negative) does not clamp them to 0. With `FUNCTIONAL` defined
the model has no `specify` block and assigns each delayed net from its pin.

Icarus Verilog prints "Timing checks are not supported" and never fires a check, so our tests cannot
fire one there. They toggle the notifier from the testbench and see Q go to X, and release RESET_B
and SET_B while D moves and see no X. Icarus makes each delayed net a copy of its pin with and
without `-gspecify`. A second driver on a delayed net leaves it at X in Icarus, which is why the
assignments stand only under `FUNCTIONAL`. Verilator 5.046 copies the delayed nets of `$setuphold`
but not of `$recrem`, so DFFRX1's `RESET_B_delayed` never moves there unless `FUNCTIONAL` is
defined. That case is kept in `tests/test_verilog.py` as an expected failure.

The datasheets read both Liberty files and give the function table, the pins with their capacitance
at each corner, the size and the main figures at each corner, each with its table entry. Each
output's max_capacitance and max transition stand in a table by corner, with the index ranges of the
tables. A flip-flop's sheet also gives Q's transition at the balance point (a 0.06 ns CLK transition
into 5 fF), the clear and preset delays with CLK high and with CLK low, and every input other than CLK
in both clock states (D loads DFFRX1 with 5.14 fF while CLK is low and 1.16 fF while it is high at
tt). DFFSRX1's function table has its both-low row (Q = 0) and a sentence on the release of both
pins.

`eftune views` also writes an SVG plot of clock-to-Q (or A to the output, for a gate) against load
at the balance-point transition, one line for each corner and edge, beside each built datasheet in
`build/views/datasheets/`. The plots are not committed, because a rebuilt Liberty may move a figure
by 1 %, which signoff's rebuilt check allows for Liberty but not for a file compared byte by byte.

## Both pins low

signoff's logic check leaves Q unknown while clear and preset are both active, and reads no
datasheet, so `tests/test_dffsr.py` holds that state to the transistors itself. It simulates the
extracted DFFSRX1 in ngspice at tt and ss with both pins low in eight slots (CLK low and high,
either pin falling first, Q 0 and 1 before), takes the one level Q reaches in all of them, and holds
the committed Liberty's `clear_preset_var1` (L) and `clear_preset_var2` (H), the committed
datasheet's both-low row and the committed Verilog model to it. Q is 0 in every slot at both
corners.
