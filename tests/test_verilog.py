import re
import subprocess
import sys
from pathlib import Path

import pytest

from eftune import liberty, library, verilog
from eftune.errors import InputError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "verilog"))
from synthetic_library import figures, lookup  # noqa: E402

COMMAND = "eftune views --corners tt_025C_1v80,ss_100C_1v60"
LIBERTY = "views/lib/eftune__tt_025C_1v80.lib"
DELAY = library.VERILOG_DELAY_ENTRY
CHECK = library.VERILOG_CONSTRAINT_ENTRY
WIDTH = CHECK[:1]

# every specify statement and the Liberty tables (pin, related pin, timing type, table, entry) behind it
EXPECTED = {
    "INVX1": {"(A -=> Y)": [("Y", "A", "combinational", "cell_rise", DELAY),
                            ("Y", "A", "combinational", "cell_fall", DELAY)]},
    "BUFX2": {"(A +=> X)": [("X", "A", "combinational", "cell_rise", DELAY),
                            ("X", "A", "combinational", "cell_fall", DELAY)]},
    "DFFRX1": {
        "(posedge CLK => (Q +: D))": [("Q", "CLK", "rising_edge", "cell_rise", DELAY),
                                      ("Q", "CLK", "rising_edge", "cell_fall", DELAY)],
        "(negedge RESET_B => (Q +: RESET_B))": [("Q", "RESET_B", "clear", "cell_fall", DELAY)],
        "$setuphold(posedge CLK, posedge D": [("D", "CLK", "setup_rising", "rise_constraint", CHECK),
                                              ("D", "CLK", "hold_rising", "rise_constraint", CHECK)],
        "$setuphold(posedge CLK, negedge D": [("D", "CLK", "setup_rising", "fall_constraint", CHECK),
                                              ("D", "CLK", "hold_rising", "fall_constraint", CHECK)],
        "$recrem(posedge RESET_B, posedge CLK": [("RESET_B", "CLK", "recovery_rising", "rise_constraint", CHECK),
                                                 ("RESET_B", "CLK", "removal_rising", "rise_constraint", CHECK)],
        "$width(posedge CLK": [("CLK", "CLK", "min_pulse_width", "rise_constraint", WIDTH)],
        "$width(negedge CLK": [("CLK", "CLK", "min_pulse_width", "fall_constraint", WIDTH)],
        "$width(negedge RESET_B": [("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", WIDTH)],
    },
    "DFFSRX1": {
        "(posedge CLK => (Q +: D))": [("Q", "CLK", "rising_edge", "cell_rise", DELAY),
                                      ("Q", "CLK", "rising_edge", "cell_fall", DELAY)],
        "(negedge RESET_B => (Q +: RESET_B))": [("Q", "RESET_B", "clear", "cell_fall", DELAY)],
        "(negedge SET_B => (Q -: SET_B))": [("Q", "SET_B", "preset", "cell_rise", DELAY)],
        "$setuphold(posedge CLK, posedge D": [("D", "CLK", "setup_rising", "rise_constraint", CHECK),
                                              ("D", "CLK", "hold_rising", "rise_constraint", CHECK)],
        "$setuphold(posedge CLK, negedge D": [("D", "CLK", "setup_rising", "fall_constraint", CHECK),
                                              ("D", "CLK", "hold_rising", "fall_constraint", CHECK)],
        "$recrem(posedge RESET_B, posedge CLK": [("RESET_B", "CLK", "recovery_rising", "rise_constraint", CHECK),
                                                 ("RESET_B", "CLK", "removal_rising", "rise_constraint", CHECK)],
        "$recrem(posedge SET_B, posedge CLK": [("SET_B", "CLK", "recovery_rising", "rise_constraint", CHECK),
                                               ("SET_B", "CLK", "removal_rising", "rise_constraint", CHECK)],
        "$setuphold(posedge SET_B, posedge RESET_B": [
            ("RESET_B", "SET_B", "non_seq_setup_rising", "rise_constraint", CHECK),
            ("RESET_B", "SET_B", "non_seq_hold_rising", "rise_constraint", CHECK)],
        "$width(posedge CLK": [("CLK", "CLK", "min_pulse_width", "rise_constraint", WIDTH)],
        "$width(negedge CLK": [("CLK", "CLK", "min_pulse_width", "fall_constraint", WIDTH)],
        "$width(negedge RESET_B": [("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", WIDTH)],
        "$width(negedge SET_B": [("SET_B", "SET_B", "min_pulse_width", "fall_constraint", WIDTH)],
    },
}


def specify(text):
    """Head and values of every statement of the specify block."""
    block = re.search(r"^\s*specify\n(.*?)^\s*endspecify", text, re.S | re.M).group(1)
    found = {}
    for line in block.splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(.*?)(?: = \(|, )(-?\d+\.\d{4}(?:, -?\d+\.\d{4})*)\)?\);?", line)
        assert match, f"unparsed specify line: {line}"
        found[match.group(1)] = [float(value) for value in match.group(2).split(", ")]
    return found


def test_synthetic_values_distinct():
    # at the precision the views print: ns to 0.1 ps, pF and pJ to 0.01 fF and fJ, nW to 0.001
    printed = {"ns": 1e4, "pf": 1e5, "pj": 1e5, "nw": 1e3}
    numbers = []

    def walk(value, unit):
        if isinstance(value, dict):
            for key, item in value.items():
                if key not in ("index", "corner", "session", "area_um2"):
                    walk(item, next((name for name in printed if key.endswith(name)), unit))
        elif isinstance(value, list):
            for item in value:
                walk(item, unit)
        elif isinstance(value, float):
            numbers.append((unit, round(abs(value) * printed[unit])))

    walk(figures("DFFRX1"), "ns")
    assert len(numbers) > 300
    assert len(set(numbers)) == len(numbers)


@pytest.mark.parametrize("cell", ["INVX1", "BUFX2", "DFFRX1", "DFFSRX1"])
def test_specify_values_are_their_liberty_entries(cell):
    data = figures(cell)
    text = verilog.text(cell, data, LIBERTY, COMMAND)
    written = specify(text)
    assert list(written) == list(EXPECTED[cell])

    for head, tables in EXPECTED[cell].items():
        assert written[head] == pytest.approx([lookup(data, *table) for table in tables], abs=5e-5), head

    # the claims of delay_sources, read back on their own
    sources = verilog.delay_sources(cell, data)
    assert [[tuple(source[:5]) for source in claimed] for _, claimed in sources] == list(EXPECTED[cell].values())
    for _, claimed in sources:
        for source in claimed:
            assert source.value == lookup(data, *source[:5])


def test_text_head_and_form():
    text = verilog.text("DFFRX1", figures("DFFRX1"), LIBERTY, COMMAND)
    lines = text.splitlines()
    assert lines[0] == f"// Written by {COMMAND}; specify values from {LIBERTY}"
    assert "`timescale 1ns/1ps" in lines
    assert "// delays at input transition 0.06 ns, load 5 fF" in text
    assert "// checks at clock transition 0.01 ns, constrained pin transition 0.01 ns" in text
    assert not re.search(r"20\d\d-\d\d-\d\d|\b[0-9a-f]{7,40}\b", text)
    assert text == verilog.text("DFFRX1", figures("DFFRX1"), LIBERTY, COMMAND)

    ports = re.search(r"module DFFRX1 \((.*?)\);", text, re.S).group(1)
    assert re.findall(r"\w+", ports.replace("`ifdef USE_POWER_PINS", "").replace("`endif", "")) == \
        list(library.CELLS["DFFRX1"].ports)


def broken(change):
    data = figures("DFFRX1")
    change(data)
    return data


def arc(data, related):
    return next(item for item in data["arcs"] if item["related_pin"] == related)


def constraint(data, timing_type):
    return next(item for item in data["constraints"] if item["timing_type"] == timing_type)


def entry(table, value):
    table[DELAY[0]][DELAY[1]] = value


MISSING = [
    (lambda data: arc(data, "CLK")["tables"].pop("cell_fall"),
     "cell_fall of Q (rising_edge on CLK) is missing"),
    (lambda data: entry(arc(data, "CLK")["tables"]["cell_rise"], None),
     "cell_rise of Q (rising_edge on CLK) [1, 1] is None"),
    (lambda data: entry(arc(data, "RESET_B")["tables"]["cell_fall"], "0.1"), "[1, 1] is '0.1', not a number"),
    (lambda data: entry(arc(data, "RESET_B")["tables"]["cell_fall"], float("nan")), "[1, 1] is nan, not a number"),
    (lambda data: arc(data, "CLK")["tables"]["cell_rise"].__setitem__(1, [0.2]), "has no entry [1, 1]"),
    (lambda data: data["constraints"].remove(constraint(data, "hold_rising")),
     "0 constraints with pin D, related_pin CLK, timing_type hold_rising"),
    (lambda data: constraint(data, "removal_rising").pop("rise_ns"),
     "rise_constraint of RESET_B (removal_rising on CLK) is missing"),
    (lambda data: data["pulse_widths"][1].pop("low_ns"),
     "fall_constraint of RESET_B (min_pulse_width on RESET_B) is missing"),
    (lambda data: data["arcs"].append(arc(data, "CLK")),
     "2 arcs with pin Q, related_pin CLK, timing_type rising_edge"),
    (lambda data: data["index"]["load_pf"].__setitem__(1, 0.005 * (1 + 2e-9)), "index load_pf is"),
    (lambda data: data["index"].pop("constraint_ns"), "index constraint_ns is None"),
    (lambda data: data.__setitem__("cell", "INVX1"), "the figures are of 'INVX1'"),
    (lambda data: entry(arc(data, "CLK")["tables"]["cell_fall"], -0.0001), "cannot go into a specify path"),
]


@pytest.mark.parametrize("change, words", MISSING, ids=[
    "no table", "None", "text", "nan", "short row", "no hold", "no removal table", "no low width",
    "two arcs", "other axis", "no axis", "other cell", "negative delay"])
def test_missing_or_garbled_figures_refused(change, words):
    with pytest.raises(InputError, match=re.escape(words)) as error:
        verilog.text("DFFRX1", broken(change), LIBERTY, COMMAND)
    assert "DFFRX1 at tt_025C_1v80" in str(error.value)


def test_limits_met_are_written():
    def change(data):
        entry(arc(data, "CLK")["tables"]["cell_fall"], 0.0)
        data["index"]["load_pf"][1] = 0.005 * (1 + 1e-12)

    written = specify(verilog.text("DFFRX1", broken(change), LIBERTY, COMMAND))
    assert written["(posedge CLK => (Q +: D))"][1] == 0.0


# testbench steps of 2 ns: inputs set at the start, output sampled 1 ns later
GATE_STEPS = [({"A": 0}, 1), ({"A": 1}, 0), ({"A": 0}, 1), ({"A": 1}, 0)]
DFF_STEPS = [
    ({"CLK": 0, "D": 0, "RESET_B": 1}, "x"),
    ({"RESET_B": 0}, 0),
    ({"RESET_B": 1, "D": 1}, 0),   # release keeps 0
    ({"CLK": 1}, 1),               # captures 1
    ({"D": 0}, 1),                 # holds while CLK is high
    ({"CLK": 0}, 1),
    ({"CLK": 1}, 0),               # captures 0
    ({"D": 1}, 0),
    ({"CLK": 0}, 0),
    ({"CLK": 1}, 1),
    ({"RESET_B": 0}, 0),           # clear while CLK is high
    ({"CLK": 0}, 0),
    ({"CLK": 1}, 0),               # edges are ignored while cleared
    ({"RESET_B": 1}, 0),           # release while CLK is high keeps 0
    ({"CLK": 0}, 0),
    ({"CLK": 1}, 1),
    ({"D": 0, "CLK": 0}, 1),       # holds while CLK is low
    ({"RESET_B": 0}, 0),           # clear while CLK is low
    ({"RESET_B": 1, "D": 1}, 0),
    ({"CLK": 1}, 1),
]
SUPPLIES = {"VPWR": "1'b1", "VPB": "1'b1", "VGND": "1'b0", "VNB": "1'b0"}


def bench(cell, steps, power):
    inputs = library.CELLS[cell].inputs
    connections = [f".{pin}({pin})" for pin in inputs + tuple(library.CELLS[cell].outputs)]
    if power:
        connections += [f".{pin}({SUPPLIES[pin]})" for pin in library.CELLS[cell].pg_pins]
    lines = ["`timescale 1ns/1ps", "module bench;"]
    lines += [f"    reg {pin};" for pin in inputs] + [f"    wire {pin};" for pin in library.CELLS[cell].outputs]
    lines.append(f"    {cell} dut ({', '.join(connections)});")
    for output in library.CELLS[cell].outputs:
        lines.append(f'    always @({output}) $display("change %b %0.3f", {output}, $realtime);')
    lines.append("    initial begin")
    for number, (values, _) in enumerate(steps):
        lines.append("        " + " ".join(f"{pin} = 1'b{value};" for pin, value in values.items()))
        lines += [f'        #1 $display("step {number} %b", {output});' for output in library.CELLS[cell].outputs]
        lines.append("        #1;")
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def simulate(tmp_path, cell, steps, timing, power):
    (tmp_path / f"{cell}.v").write_text(verilog.text(cell, figures(cell), LIBERTY, COMMAND))
    (tmp_path / "bench.v").write_text(bench(cell, steps, power))
    command = ["iverilog", "-g2012", "-o", "bench.vvp", f"{cell}.v", "bench.v"]
    command[1:1] = ["-gspecify"] * timing + ["-DUSE_POWER_PINS"] * power
    run = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    # iverilog warns once for each timing check it does not run
    noise = [line for line in (run.stdout + run.stderr).splitlines()
             if line.strip() and "Timing checks are not supported" not in line]
    assert not noise
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    samples = re.findall(r"^step \d+ ([01xz])$", run.stdout, re.M)
    changes = [(int(value), float(time)) for value, time in re.findall(r"^change ([01]) ([\d.]+)$", run.stdout, re.M)]
    return samples, changes


def expected_delay(cell, data, steps, value, time):
    values = steps[int(time // 2)][0]
    if cell != "DFFRX1":
        output = next(iter(library.CELLS[cell].outputs))
        return lookup(data, output, "A", "combinational", "cell_rise" if value else "cell_fall", DELAY)
    if values.get("RESET_B") == 0:
        return lookup(data, "Q", "RESET_B", "clear", "cell_fall", DELAY)
    return lookup(data, "Q", "CLK", "rising_edge", "cell_rise" if value else "cell_fall", DELAY)


@pytest.mark.parametrize("power", [False, True], ids=["no power pins", "power pins"])
@pytest.mark.parametrize("timing", [False, True], ids=["no specify", "specify"])
@pytest.mark.parametrize("cell", ["INVX1", "BUFX2", "DFFRX1"])
def test_model_simulates(tmp_path, cell, timing, power):
    steps = DFF_STEPS if cell == "DFFRX1" else GATE_STEPS
    if cell == "BUFX2":
        steps = [(values, values["A"]) for values, _ in GATE_STEPS]
    samples, changes = simulate(tmp_path, cell, steps, timing, power)
    assert samples == [str(output) for _, output in steps]

    # each output edge comes its specify delay after its cause, rounded to the 1 ps precision
    data = figures(cell)
    assert changes
    for value, time in changes:
        delay = time - 2 * (time // 2)
        wanted = round(expected_delay(cell, data, steps, value, time), 3) if timing else 0.0
        assert delay == pytest.approx(wanted, abs=1.1e-3), (value, time)


@pytest.mark.parametrize("power", [False, True], ids=["no power pins", "power pins"])
@pytest.mark.parametrize("cell", ["TAP", "FILL1"])
def test_supply_cell_compiles(tmp_path, cell, power):
    text = verilog.text(cell, figures(cell), None, COMMAND)
    assert text.splitlines()[0] == f"// Written by {COMMAND}; {cell} holds no logic and no specify block"
    assert "specify" not in text.split("\n", 1)[1] and "assign" not in text
    ports = re.search(rf"module {cell} \((.*?)\);", text, re.S).group(1)
    assert re.findall(r"\b[A-Z]\w*\b", ports.replace("USE_POWER_PINS", "")) == list(library.CELLS[cell].ports)

    (tmp_path / f"{cell}.v").write_text(text)
    connections = ", ".join(f".{pin}({SUPPLIES[pin]})" for pin in library.CELLS[cell].ports) if power else ""
    (tmp_path / "bench.v").write_text(f"module bench;\n    {cell} dut ({connections});\nendmodule\n")
    command = ["iverilog", "-g2012"] + ["-DUSE_POWER_PINS"] * power + ["-o", "bench.vvp", f"{cell}.v", "bench.v"]
    run = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and not (run.stdout + run.stderr).strip(), run.stdout + run.stderr


def test_committed_models_rewritten_unchanged():
    # the models of the cells before DFFSRX1, from the committed typical Liberty
    root = Path(__file__).resolve().parents[1]
    cells = liberty.read(root / LIBERTY)["cells"]
    for cell in ("INVX1", "BUFX2", "TAP", "FILL1", "DFFRX1"):
        path = root / "views" / "verilog" / f"{cell}.v"
        command = re.match(r"// Written by (.*?);", path.read_text()).group(1)
        assert verilog.text(cell, cells[cell], LIBERTY, command) == path.read_text(), cell


def test_set_reset_model_acts_by_level():
    text = verilog.text("DFFSRX1", figures("DFFSRX1"), LIBERTY, COMMAND)
    assert "always @(RESET_B or SET_B)" in text and "always @(posedge CLK)" in text
    assert "negedge RESET_B or" not in text and "negedge SET_B or" not in text


@pytest.mark.parametrize("ff, words", [
    ({"clear_preset_var1": "H", "clear_preset_var2": "L"}, "a clear that wins over the preset only"),
    ({"preset": "SET_B"}, "if any, an active-low preset only"),
])
def test_model_writer_refuses_what_it_cannot_write(monkeypatch, ff, words):
    cell = library.CELLS["DFFSRX1"]
    monkeypatch.setitem(library.CELLS, "DFFSRX1", library.LibraryCell(
        cell.name, cell.ports, cell.inputs, cell.outputs, cell.clock, {**cell.ff, **ff}, cell.about))
    with pytest.raises(InputError, match=re.escape(words)):
        verilog.text("DFFSRX1", figures("DFFSRX1"), LIBERTY, COMMAND)
