Design review
=============

The plan was reviewed once, before any design work, by reviewers who had no part in it and who
were given only the requirements and the plan. Each row below is a fault that a reviewer showed
with a failing case. The plan was fixed for every row, and the architecture carries each fix in
the section named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Magic has no paint type for nsdm, psdm or hvtp and regrows them from diffusion on ``gds write``. A 0.92 um cell came out with NSDM from x = -0.025 to 0.945 um, past both sides, so the GDS and the .mag disagree and abutment is judged on implants the template never chose.
     - high
     - The .mag writer writes the template's implant and hvtp rectangles as MASKHINTS_NSDM, MASKHINTS_PSDM and MASKHINTS_HVTP, and every diffusion stays at least 0.125 um inside the implant edges and the cell sides (the architecture, section Template).
     - tests/test_shapes.py, in which the GDS from eftune and the GDS that Magic writes from the .mag agree shape by shape on every layer (nsdm, psdm and hvtp included) for INVX1, BUFX2, TAP and FILL1, and signoff's abutment check in ``make test``.
   * - R2
     - A tuned nfet that crosses 0.42 um is extracted as a different device (special_nfet_01v8 below, nfet_01v8 above) while the CDL keeps its old name. signoff's LVS takes both names as one kind and still passes, but ngspice cannot simulate an nfet_01v8 under 0.42 um.
     - medium
     - The CDL writer picks the nfet name from W whenever it writes a width (the architecture, sections Devices and Schematics).
     - The CDL writer (``write_widths`` in eftune/netlist.py) writes W and the nfet name that goes with it and keeps every other word of the schematic. tests/test_cdl.py holds it to W and name at 0.41 and 0.42 um, to refusing 0.415 um, to the topology device by device and to a byte-for-byte round trip of every cell's own widths. tests/test_nfet_models.py draws and extracts INVX1 at 0.41 and 0.42 um and reads special_nfet_01v8 and nfet_01v8 from Magic's netlist. tests/test_tune.py evaluates a DFFRX1 candidate with MN_Q at 0.41 um, whose written CDL passes signoff's LVS inside ``signoff extract``. ``eftune tune --keep`` wrote the kept widths of both flip-flops into their CDL files, and signoff's lvs passes on them.
   * - R3
     - One ngspice session per cell and corner needs about 900 transients for DFFSRX1 (75 delay points, 72 constraint points at about 11 bisection steps, pulse widths and power). At 0.22 s (10 ps step) to 1.95 s (1 ps) each, that is 4.6 to 37 min per corner against the planned 3 CPU minutes, and up to 124 min for four flip-flops at two corners on 2 cores.
     - high
     - The corner's model files are included instead of ``.lib`` (0.3 s against 9 s to load), the largest step is fixed at 5 ps after a convergence run, each bisection starts from its neighbour with a 50 ps bracket, and rise and fall are searched together. The budget is a count of transients times a measured time, and sessions run in parallel with the longest first (the architecture, sections Figures and CI and budgets).
     - ``eftune views --corners tt_025C_1v80,ss_100C_1v60`` prints the transients, CPU seconds, wall seconds and peak memory of every session, and the README's characterisation budget table keeps them with the run that printed them. The models come from the corner's own files, the largest step is fixed (2 ps for tables, 5 ps for pass-or-fail runs), every search starts from its neighbour's answer and rise and fall are searched in one transient. Open: a run on 2 cores, and the four flip-flops, of which DFFRX1 and DFFSRX1 exist (DFFSRX1 at ss, 1324 transients and 2350 CPU s, sets the wall time of the views).
   * - R4
     - Two ``signoff extract`` runs of one cell without ``--out`` share a log folder. Of four started together, three exited 2 ("another run is using ..."), so CI's parallel tt and ss sessions of DFFRX1 would collide and tuner workers would lose 27 % (2 workers) to 89 % (8 workers) of their evaluations.
     - high
     - Every cell is extracted once by one ``signoff extract -j N`` before characterisation. Every other call gives its own ``--out`` and ``--to``, and an exit of 2 from signoff stops the run and is never a failed candidate (the architecture, section Extraction).
     - ``make test`` runs ``eftune extract`` (one ``signoff extract -j N`` for every cell) before any ngspice session, and then the tt and ss sessions run in parallel on that one netlist. tests/test_extract.py runs ``signoff extract`` with its own ``--out`` and ``--to`` and holds signoff's exit 2 to a stop, and tests/test_tune.py holds an exit 2 inside an evaluation to a stop of the tuner with the finished rows kept. The runs ``eftune tune DFFRX1 --goal balance --budget 40 --workers 2`` and the same for DFFSRX1, started together on one machine, lost no extraction: 80 evaluations, none failed (runs/tune/DFFRX1.md and runs/tune/DFFSRX1.md).
   * - R5
     - ``eftune fmax`` timed from the block's CLK pin counts the clock buffer on the launch side only (about 150 to 210 ps with kit cells as stand-ins). The answer lands 34 to 50 % away from OpenSTA, so the 10 % comparison misses on every run and blocks every release.
     - medium
     - Timing runs from the launching flip-flop's CLK pin to the capturing D pin, the capture-minus-launch clock arrival is printed on its own line, and OpenSTA uses propagated clocks (the architecture, section fmax).
     - ``eftune fmax johnson8`` in ``make test``. At commit ed39360 it gave 671.6 ps at tt against OpenSTA's 650.1 ps with propagated clocks (+3.3 %), and 1105.8 ps at ss against 1063.2 ps (+4.0 %), both on the path from ``_7_`` through the feedback inverter to ``_0_`` (runs/fmax/johnson8.md).
   * - R6
     - The constraint search had no sign and no checked bracket. Six of the nine entries in the kit's dfrtp_1 hold table are negative (down to -187 ps), and a search over separations of zero or more reports them as 0. A 1 ps bisection can also report 3 ps for a true 2 ps, and the cell then still works 30 % short of the reported value, which signoff's arcs check does not allow.
     - high
     - The search moves a signed offset of the data edge against CLK and simulates both bracket ends first. It stops with exit 1 naming the table point unless the near end fails and the far end passes, and it bisects to 0.1 ps (the architecture, section Figures).
     - tests/test_search.py (thresholds at -60, 0 and +2 ps within 0.1 ps and never below, a threshold 200 ps from the start, thresholds past the limit on either side, unequal rise and fall in both orders), and signoff's arcs check, which works DFFRX1 at each constraint of its tables at tt and ss in ``make test`` and disturbs it 30 % short of it.
   * - R7
     - ngspice keeps every transient's vectors until the session ends, about 0.4 MB per 8 ns run at 5 ps and 33 MB per 40 ns run at 1 ps. One DFFSRX1 session grows to about 0.9 GB (8 GB at 1 ps) against the planned 80 MB, and eight sessions at once can exhaust 24 GiB.
     - medium
     - ``destroy all`` runs after each run's measures are read, and the memory budget was restated (the architecture, sections Devices and CI and budgets).
     - Every ``eftune measure`` session ends each bench with ``destroy all``, and every ``eftune views`` session frees the vectors of each transient once its measures are read. The peak memory of each characterisation session is printed and kept in the README's budget table (about 50 MB for DFFRX1, the largest).
   * - R8
     - At ``--budget 1`` the tuner gives Sobol a share of 0, or 1 plus an uncounted starting design, which makes 2 evaluations against a budget of 1. A failing starting design leaves every normalised objective dividing by a missing value.
     - medium
     - Evaluation 0 is the starting design and counts in the budget, and the tuner exits 1 if it fails. A budget under 2 is refused with exit 2, and Sobol gets the largest power of two under a third of the budget (the architecture, section Tuner).
     - tests/test_tune.py: a budget of 1 exits 2, a budget of 2 spends the starting design and one COBYLA point, a budget of 40 spends 40 with 8 Sobol points, and a failing starting design exits 1 with its row in the log. The Sobol share is tested at budgets of 2, 3, 6, 24, 25 and 40.
   * - R9
     - With 40 evaluations and 6 to 10 knobs, Powell cannot finish one pass. Its bounded line search works to 1e-4 um, 50 times finer than the 0.005 um grid, and about half its points repeat snapped widths.
     - medium
     - COBYLA replaces Powell, with ``rhobeg`` at a quarter of each knob's range and a tolerance of one grid step. A snapped vector that was already evaluated is answered from the log at no cost (the architecture, section Tuner).
     - ``eftune tune DFFSRX1 --goal balance --budget 40`` and the same for DFFRX1 (runs/tune/): 40 evaluations each, no vector evaluated twice in either log, and 65 and 71 repeated vectors answered from the log at no cost. DFFSRX1's best point is at 0.20 % mismatch and DFFRX1's at 6.12 %, both under the specification's 10 % at tt. tests/test_tune.py holds a repeated vector to one evaluation.

The planted fault in which the .mag writer drops its port records was expected to be caught by
signoff lvs, but the run showed that signoff's lvs still passes, because it goes through Magic's
GDS where the pin labels survive, and that the rebuilt check catches it instead, because Magic's
``lef write`` then gives a LEF with no PIN.

Second round: views and the test block
--------------------------------------

Held before the views and johnson8 work, with one reviewer who had no part in the plan. Rows
from that round are added here as their work lands.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R10
     - Yosys's ``abc`` against a Liberty file of INVX1, BUFX2, DFFRX1, TAP and FILL1 stops with "Library with only 2 cell classes cannot be used", so johnson8 cannot be mapped until a tie cell or a two-input gate exists.
     - high
     - johnson8 instantiates INVX1 and BUFX2 by name, and ``dfflibmap`` maps the eight flip-flops from the RTL, so nothing is left for ``abc`` (the architecture, section Test block).
     - ``eftune block johnson8`` in ``make test``: the Yosys log of johnson8 says "Don't call ABC as there is nothing to map" and ``stat`` lists 8 DFFRX1, 2 BUFX2 and 1 INVX1 (run at 865028b). The failure itself was run again at 865028b on a scratch flip-flop with an inferred exclusive-or: ``abc`` stopped with the same message.
   * - R11
     - The setup of DFFRX1 at tt moves 81 to 191 ps between neighbouring table points (13.9 ps at CLK 0.01 ns and D 0.01 ns, 204.6 ps at D 0.5 ns, -99.5 ps at CLK 0.5 ns), and the kit's dfrtp_1 tables move up to 307 ps at tt and about 1 ns at ss. A 50 ps bracket around the neighbour's answer fails at the second point, so the characterisation stops.
     - high
     - The search widens the failing end of its bracket outward, doubling the step, until the near end fails and the far end passes, and stops with exit 1 naming the table point only past the input ramp plus clock-to-Q (the architecture, section Figures).
     - tests/test_search.py (thresholds 200 ps above and below the start, and past the limit on either side), and ``eftune views`` at tt and ss in ``make test``.
   * - R12
     - A datasheet that names its commit can never equal its rebuilt copy, so datasheets were left out of ``[[rebuilt]]``, and a changed width vector would leave a stale datasheet under a green CI.
     - medium
     - Datasheets name the command and the Liberty files they were read from, with no commit and no date, and stand under ``[[rebuilt]]`` (the architecture, section Views).
     - signoff's rebuilt check on views/datasheets in ``make test``, and tests/test_datasheet.py, which holds a datasheet free of a date or commit and equal when written twice.
   * - R13
     - signoff's arcs check holds rise plus fall energy and three leakage states to a factor of 1.35, so a Liberty writer that swaps Q's rise_power and fall_power, or two leakage ``when`` labels, passes every check.
     - medium
     - The project's own second-source test at one point for DFFRX1 at tt: each power edge against a run of that edge alone, one leakage state against an operating point, one rise and one fall constraint against a direct run.
     - tests/test_second_source.py.

Third round: the denser compiler and DFFSRX1
--------------------------------------------

Held before the compiler and DFFSRX1 work, with one reviewer who had no part in the plan. No
DFFSRX1 existed yet, so the reviewer worked on a stand-in and on the kit's dfbbp_1.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R14
     - A flip-flop with both asynchronous inputs, after ``synth; dfflibmap`` against a Liberty file that holds DFFSRX1, leaves DFFSRX1 plus an and-not and an inverter for the set and reset priority, and ``abc`` stops ("only 2 cell classes"). No cell of the library is a two-input gate, so this never maps.
     - high
     - DFFSRX1 is instantiated by name in rtl/johnson8.v, like INVX1 (the architecture, section Test block).
     - ``eftune block johnson8`` in ``make test``. rtl/johnson8.v instantiates its first stage as a DFFSRX1 by name, with SET_B on a port of the block, and ``dfflibmap`` maps the other seven stages to DFFRX1, so the Yosys log says "Don't call ABC as there is nothing to map". signoff's routed check holds every row cell, DFFSRX1 among them, to the block.
   * - R15
     - A Verilog model in the usual edge form (``always @(posedge CLK or negedge RESET_B or negedge SET_B)``) sees no event when one of two low pins is released, so Q keeps its both-low value. signoff's logic check on the kit's dfbbp_1 in that form finds 9 of 95 steps wrong.
     - medium
     - The models of flip-flops with set and reset are level-sensitive on the asynchronous pins (the architecture, section Views).
     - tests/test_dffsr.py runs DFFSRX1's model in Icarus Verilog through 29 steps that release the pins in both orders and together, with and without ``-gspecify`` and ``USE_POWER_PINS``, and runs the edge form (tests/cases/verilog/dffsr_edge_model.v) through the same steps, where it misses every release of RESET_B while SET_B stays low. signoff's logic check on DFFSRX1 at tt and ss in ``make test``.
   * - R16
     - While clear and preset are both active, signoff's function model makes Q unknown and leaves it unjudged: dfbbp_1 with ``clear_preset_var1`` and ``clear_preset_var2`` flipped still passes logic. The datasheet row is not read at all.
     - medium
     - The project holds the Liberty's both-low variables and the datasheet's both-low row to an ngspice run with both pins low.
     - tests/test_dffsr.py simulates the extracted DFFSRX1 in ngspice at tt and ss with both pins low in eight slots (CLK low and high, either pin falling first, Q 0 and 1 before) and holds the committed Liberty's ``clear_preset_var1`` and ``clear_preset_var2``, the committed datasheet's both-low row and the committed Verilog model to the one level that Q takes there (0, the clear wins). Tests with a flipped pair, a missing variable, a garbled datasheet row and a model whose preset wins show that each reader fails or reads the other value.
   * - R17
     - Releasing SET_B and RESET_B close together gives a result that depends on the clock phase, and signoff moves one pin at a time, so nothing sees it. The kit's dfbbp_1 bounds it with non_seq_setup_rising and non_seq_hold_rising of RESET_B against SET_B.
     - medium
     - DFFSRX1's Liberty gets both non-sequential constraints, its Verilog model a ``$setuphold`` between the two pins, and one point is checked against a direct run.
     - tests/test_liberty.py holds both tables of DFFSRX1's Liberty to the figures they were written from, and tests/test_verilog.py the ``$setuphold(posedge SET_B, posedge RESET_B, ...)`` of its model to its Liberty entries. tests/test_dffsr.py searches the point at 0.01 ns on both pins again at tt and runs it directly at a 1 ps step in both clock phases: the hold works, and both fail 2 ps short. The setup with CLK low fails the direct run by under 0.1 ps (430.7 ps at tt, at e288b69), a listed miss kept as a strict expected failure; with the tuned widths (445.3 ps at tt) it still fails.
   * - R18
     - The tuner would bound each knob by the template's diffusion band (1.27 um nfet, 1.43 um pfet), while the flip-flop compiler draws nfets up to 0.52 um and pfets up to 0.72 um (0.84 um for MP_S and MP_Q), so a 0.60 um MN_Q exits 2 and most of a tuning budget is refused.
     - medium
     - The compiler reports each key's widest drawable width, and each knob is bounded by the tightest of its keys.
     - ``eftune widths CELL`` prints each key's drawable range and each knob's; tests/test_widths.py draws every knob of every ``[tune]`` table at both ends of its range and holds the knob range to its tightest key in both orders. The tuner takes its knob ranges from the same function, and tests/test_tune.py snaps points below and above every knob of DFFRX1 to the ends of that range. Neither 40-evaluation run had a candidate that the compiler refused.

Fourth round: the tuner
-----------------------

Held before the tuner work, with one reviewer who had no part in the plan. The reviewer built,
extracted and simulated 20 DFFRX1 and INVX1 candidates at tt and ran a prototype of the planned
loop.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R19
     - Magic extracts a 0.415 um nfet as nfet_01v8, which ngspice cannot simulate ("could not find a valid modelname"), while signoff's LVS still passes. A 0.41 um nfet comes out as special_nfet_01v8. 0.415 um is a grid point of every nfet knob, and the prototype lost two evaluations on it.
     - high
     - The width reader refuses an nfet of 0.415 um with the key and the reason, and the tuner's snapping skips that grid point (the architecture, section Tuner).
     - tests/test_nfet_models.py extracts INVX1 at 0.41 and 0.42 um, checks both model names and holds 0.415 um to a refusal. tests/test_widths.py refuses 0.415 um in a widths file on one line, and tests/test_tune.py shows that snapping never lands a knob on it (clock_n near -0.005 um goes to 0 or -0.01 um, slave_inverter has no +0.055 um).
   * - R20
     - With mismatch first and the normalised CLK load, energy and area under 10 %, the prototype took DFFRX1 from 3.37 % and 387.1 ps to 9.53 % and 398.1 ps for 5.6 % less CLK load, and COBYLA stopped at the 10 % edge beside a point that beat it on every term.
     - high
     - COBYLA minimises the normalised sum of CLK capacitance, energy and area, with a mismatch of at most 9 % and a worst clock-to-Q no slower than the start's; a start over 9 % first minimises the mismatch alone.
     - The two 40-evaluation runs in runs/tune/: DFFRX1 from 0.97 % and 371.2 ps to 6.12 % and 370.5 ps with 8.8 % less CLK load, DFFSRX1 from 0.59 % and 410.4 ps to 0.20 % and 410.3 ps with 12.2 % less CLK load. tests/test_tune.py runs the search on a hand-made response surface, where the best point keeps both limits and beats the start, and a start over 9 % lowers the mismatch first.
   * - R21
     - The mismatch is symmetric in rise and fall, so a tuner patched to take min(rise, fall) for the worst delay changes no decision that the mismatch makes, and a test with unequal delays in both orders still passes.
     - medium
     - The worst-delay limit of R20 is computed in the tuner as max(rise, fall). With a start of 387 ps, candidates of (412, 382) and (382, 412) ps are both refused.
     - tests/test_tune.py (``test_worst_delay_is_the_slower_edge``) and the planted fault tests/faults/tuner_min_of_delays.patch, which signoff's faults check applies to a copy, where that test then fails.
   * - R22
     - scipy's COBYLA refuses a ``rhobeg`` array and evaluates points past its bounds (from (1, 0.5, 0) in [0, 1]^3 its second call is (1.25, 0.5, 0)). MN_Q and MP_Q start at the top of their ranges, so the first steps leave them.
     - medium
     - Each knob is mapped to [0, 1], ``rhobeg`` is 0.25, the tolerance is one grid step over the widest knob range, and every point is clipped, then snapped.
     - tests/test_tune.py snaps -0.3 and 1.25 to the ends of every knob of DFFRX1 and holds output_n, which starts at its upper end, to a snapped start of exactly zero.
   * - R23
     - The knob slave_inverter moves MN_S (0.36 um) and MP_S (0.42 um) together. One lower bound of 0.36 um makes MP_S illegal, one of 0.42 um puts the starting design outside the search.
     - medium
     - A knob is an offset added to its keys' starting widths, bounded per key by the device minimum and the widest drawable width, so evaluation 0 is every knob at 0.
     - tests/test_widths.py draws every knob of each ``[tune]`` table at both ends of its offset range, and tests/test_tune.py holds the starting design to the snapped point of zero offsets.

A fifth round was held before the characterisation budget work, with one reviewer who had no part
in the plan. It read the plan, the work's brief and a scratch study of the cost with its
prototypes, and ran the prototypes on DFFRX1 at tt in its own folder.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R27
     - On 2 cores the characterisation of four flip-flops at two corners alone takes about 58 to 78 min at 1.2 to 1.4 s a transient, so 60 min on 2 cores cannot hold. On 8 cores the slowest session (DFFSRX1 at ss, about 35 to 43 min) sets the wall time.
     - medium
     - The 60 min is stated for the 8-core machine, and the characterisation has CPU goals per flip-flop: DFFRX1 at most 300 s at tt, DFFSRX1 at most 1100 s at ss.
     - The README's budget table, per cell and corner, from the sessions of the CI run.
   * - R29
     - A stop at the lesser of 1 ps and 10 % of the answer, with the passing end kept, moved 3 of 36 setup and hold edges at tt by 0.56 to 0.65 ps, past the goal of 0.5 ps or 1 %, and a synthetic margin gave up to 0.95 ps.
     - medium
     - A search stops when its bracket is narrower than the lesser of 0.5 ps and 1 % of the answer, never under 0.1 ps.
     - tests/test_search.py holds the answer within that tolerance with the zero where 1 % of the answer lies just under and just over 0.5 ps (49.9 and 50.1 ps, both signs), under 0.1 ps (0.03 and 5 ps), with a smooth margin and with one flat on the passing side. runs/reference/DFFRX1.md sets the committed tables beside the 1 ps reference and the Liberty before this work.
   * - R30
     - A table step of 5 ps instead of 2 ps moves a constraint point's push-out reference by 0.09 ps (0.03 %) and its hold by 1.69 ps (CLK 0.01 ns, D 1.5 ns), so a step chosen on delays alone moves constraints.
     - medium
     - The clock-to-Q that each setup, hold and recovery slot is held to is read in the search transient itself, from clock edges at the start of the run, at the search's step; the table step only places the slots and bounds the search. Steps are judged on constraint points too.
     - runs/reference/DFFRX1.md, whose points include a setup, hold, recovery and removal at the four corners of their tables, at tt and ss, each with its value at every step tried. tests/test_characterise.py holds a set recovery to the falling clock-to-Q of its own transient.
   * - R31
     - Pulse-width searches at 0.5 and 1.5 ns cost 119 CPU s at tt and 149 s at ss, and every answer at tt (0.31 to 1.26 ns) lies under the one-ramp floor, so the work is thrown away.
     - medium
     - Every min_pulse_width entry is at least one full ramp of its transition. One probe runs at that floor and a search follows only if an edge fails there.
     - tests/test_characterise.py: a pulse that stores at the floor takes one run, one that needs more is searched with no edge under the floor (unequal edges in both orders), and every committed entry at both corners is at least a ramp. The budget table counts the pulse widths' runs.
   * - R32
     - A cache keyed on netlist, corner and characteriser source misses the model files that the corner's files include from elsewhere in the kit, the deck settings, the ngspice version and the table indices, so a kit update or a spiceinit change reuses stale tables.
     - low
     - The record of a run holds every model file followed through ``.include`` and ``.lib`` lines, the deck settings, the version lines of ``ngspice -v``, the indices, the widths and template, and every eftune module that characterisation imports.
     - tests/test_inputs.py: a changed netlist, a model file reached only through an include of an include, a changed index and a changed characteriser module each change the record, an unchanged set keeps it, a missing included file and a missing ngspice fail, and ``eftune views`` reruns a stale job and keeps a fresh one unless forced.

The views work added R28 from the review of that round, and one row for each fault that OpenSTA
and OpenROAD showed on the committed views of main at 8000502 (V1 to V7), each with its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R28
     - A rule that every output's max_capacitance comes from its transition table, with a missing table an error, stops ``eftune views`` on TIEHILO, whose constant outputs have no arc.
     - low
     - An output with no timing arc gets no max_capacitance, the one stated exception. Every other output with no transition table is an error.
     - tests/test_liberty.py writes the output pin of a constant-output cell (HI = 1, no arc) with no max_capacitance and no timing group, and refuses a clear arc that has lost its transition table.
   * - V1
     - Every output had ``max_capacitance : 0.175`` at both corners. INVX1 and DFFRX1 Q rise in 2.19 ns at tt and 3.03 ns at ss into 175 fF, past the library's 1.5 ns max_transition, and OpenSTA passed 150 fF on INVX1 by capacitance while its slew was 1.88 ns.
     - high
     - max_capacitance per output and corner is the largest load at which every rise and fall transition table of the output stays within ``default_max_transition`` at every input transition, interpolated linearly along the load axis, rounded down to 0.1 fF and never past the last load.
     - tests/test_liberty.py: a crossing just inside, on and just past a grid point, rise and fall limiting in both orders, a row and a clear arc that set the limit, a table that never reaches 1.5 ns, a short, garbled or too slow table, a hand calculation, and a written value that the tables do not give. tests/test_max_capacitance_run.py runs INVX1 and DFFRX1 in ngspice at the committed max_capacitance with 1.5 ns input ramps and holds the slowest transition within 3 % of 1.5 ns at tt. tests/test_limits.py runs OpenSTA's ``report_check_types -max_slew -max_capacitance -max_fanout`` with a load 0.1 fF over and 0.1 fF under INVX1's max_capacitance at tt and ss, and reads back the Liberty's limit.
   * - V2
     - No ``default_fanout_load``: OpenSTA counted fanout 0 on a net with 20 sinks, and OpenROAD's ``repair_design`` under ``set_max_fanout 10`` inserted no buffer.
     - medium
     - ``default_fanout_load : 1.0`` in each Liberty header, as in the kit's.
     - tests/test_liberty.py holds the header line. tests/test_limits.py runs OpenSTA at tt and ss: a net of 20 INVX1 sinks under ``set_max_fanout 10`` is a violation and one of 9 is not, and without ``default_fanout_load`` the fanout counts 0. A limit of 19 on 20 sinks is an expected failure, because OpenSTA 3.1.0 prints that slack of -1 as a blank field, which the test's reader refuses. OpenROAD's ``repair_design`` was not run on the new Liberty.
   * - V3
     - One clear arc, at the slowest clock state, with no ``when``. RESET_B to Q was 351.8 ps with CLK low and 444.5 ps with CLK high at tt, so min-delay analysis through RESET_B was about 90 ps optimistic.
     - medium
     - The characteriser keeps the slowest side state of each clock level, and the Liberty gives each clear and preset arc twice, under ``when`` and ``sdf_cond`` "CLK" and "!CLK". A flip-flop whose clear or preset arc is not given once for each clock state is refused. The Verilog model gives each value under ``if (CLK)`` and ``if (!CLK)``.
     - tests/test_liberty.py places each clock state's tables under its own when and sdf_cond and refuses a missing, doubled or other when, and a read sdf_cond that differs from its when. tests/test_characterise.py sets the slower clock state beside the kit's arc in both orders. tests/test_verilog.py holds each ``if (CLK)`` and ``if (!CLK)`` value to its own arc's entry in both orders and refuses a missing or other clock-state arc. signoff's arcs check simulates each arc at the slowest side state that its when allows.
   * - V4
     - min_pulse_width entries at 0.5 and 1.5 ns lay under one rail-to-rail ramp (DFFRX1 CLK high 0.313 and 0.394 ns, RESET_B low 0.665 and 1.255 ns), so a timing tool accepted pulses that never reach the rails.
     - medium
     - Every entry is at least one full ramp of its transition (R31).
     - tests/test_characterise.py holds every committed entry of both flip-flops at both corners to one ramp.
   * - V5
     - LEF ``PIN CLK ... USE SIGNAL`` on both flip-flops, because Magic's ``lef write`` takes the port's use from the .mag, so clock-tree and routing tools took CLK for a data pin.
     - medium
     - The flip-flop compiler labels the cell's clock pin with the use ``clock``, which the .mag writer puts in the port record, and Magic writes ``USE CLOCK``.
     - tests/test_shapes.py holds CLK's port record to ``clock input``, and tests/test_lef.py holds Magic's LEF of DFFRX1 and DFFSRX1 to ``USE CLOCK`` on CLK and ``USE SIGNAL`` on every other signal pin. signoff's lef and rebuilt checks on the rebuilt LEF.
   * - V6
     - No ``cell_footprint``, so ``repair_design`` and ``repair_timing -match_cell_footprint`` could not swap drive strengths.
     - low
     - One footprint per function and drive family (inv, buf, tap, fill, dffr, dffsr), so DFFRX2 will share dffr with DFFRX1.
     - tests/test_liberty.py holds each cell's footprint and refuses a read file whose footprint is missing or another cell's.
   * - V7
     - The Verilog ``specify`` blocks had no notifier and no conditions. ``$setuphold`` on D fired while RESET_B was low, a violation never turned Q into X, and negative hold (-6.5 ps) and recovery (-41.8 ps) were clamped to 0 by simulators without delayed-signal arguments.
     - medium
     - The flip-flop models carry a notifier that turns the state to X, ``&&&`` conditions that turn D's checks off while an asynchronous pin is active, and delayed-signal arguments on ``$setuphold`` and ``$recrem``.
     - tests/test_verilog.py toggles the notifier of each flip-flop model in Icarus Verilog and sees Q go to X, releases RESET_B and SET_B while D moves and sees no X, and compiles every model with and without ``-gspecify``, ``FUNCTIONAL`` and ``USE_POWER_PINS``. Icarus never fires a timing check (it prints "Timing checks are not supported"), so no test fires one. Verilator leaves the delayed nets of ``$recrem`` undriven, an expected failure in the same file. signoff's logic and liberty checks pass on the new models.
   * - V8
     - DFFSRX1 entries measured from unsettled states: 175 fF CLK-to-Q fall 5.8 % fast (tt), SET_B recovery 2.65 ps optimistic (ss).
     - high
     - Waits follow the output's settling; unsettled starts are errors; SET_B recovery starts from a held preset.
     - tests/test_settled.py.
   * - V9
     - A clear or preset held from a declaration at time 0 made no event: Q stayed X in Icarus (DFFSRX1 until a clock after release).
     - low
     - Each model also reads its asynchronous pins' level once at time 0.
     - tests/test_clear_from_time_zero.py.
