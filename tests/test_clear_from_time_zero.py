"""The committed flip-flop models with a clear or a preset asserted from time 0 in a declaration, as a
power-on reset is often written, against the datasheet's function table, in Icarus Verilog."""

import re
import shutil
import subprocess

import pytest

from eftune import library
from eftune.errors import ToolError
from eftune.template import ROOT

VIEWS = ROOT / "views"
# iverilog options of each way of compiling the models
MODES = {"default": [], "specify": ["-gspecify"], "functional": ["-DFUNCTIONAL"]}
SUPPLIES = {"VPWR": "1'b1", "VPB": "1'b1", "VGND": "1'b0", "VNB": "1'b0"}
# Q read during the held pin at 5 ns, after a CLK edge during it at 10 ns, after its release at 15 ns
SAMPLES = ("during", "after a CLK edge", "after the release")
# (cell, the pin held low from time 0), with every other asynchronous pin high
HELD = [("DFFRX1", "RESET_B"), ("DFFSRX1", "RESET_B"), ("DFFSRX1", "SET_B")]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise ToolError(f"{name} is not on PATH")
    return path


def function_rows(cell):
    """The rows of the datasheet's function table, each a dict of its columns."""
    text = (VIEWS / "datasheets" / f"{cell}.md").read_text()
    if "## Function" not in text:
        raise ToolError(f"the datasheet of {cell} has no function table")
    section = text.split("## Function", 1)[1].split("##", 1)[0]
    table = [[field.strip() for field in line.strip().strip("|").split("|")] for line in section.splitlines()
             if line.startswith("| ")]
    if len(table) < 3:
        raise ToolError(f"the function table of {cell} holds no rows")
    return [dict(zip(table[0], row)) for row in table[2:]]


def held_q(rows, pin, cell):
    """Q of the row with the pin at 0, every other asynchronous pin at 1, and CLK and D any."""
    others = [name for name in ("RESET_B", "SET_B") if name in library.CELLS[cell].inputs and name != pin]
    found = [row for row in rows if row.get(pin) == "0" and all(row.get(name) == "1" for name in others)
             and row.get("CLK") == "any" and row.get("D") == "any"]
    if len(found) != 1 or found[0].get("Q") not in ("0", "1"):
        raise ToolError(f"the function table of {cell} holds no single row with {pin} at 0: {found}")
    return found[0]["Q"]


def bench(cell, pin, power):
    inputs = library.CELLS[cell].inputs
    levels = {name: 0 if name == pin else 1 for name in ("RESET_B", "SET_B") if name in inputs}
    levels.update(CLK=0, D=1 if pin == "RESET_B" else 0)
    connections = [f".{name}({name})" for name in inputs] + [".Q(Q)"]
    if power:
        connections += [f".{name}({SUPPLIES[name]})" for name in library.CELLS[cell].pg_pins]
    return "\n".join([
        "`timescale 1ns/1ps", "module bench;",
        # the held pin and every other input set in their declarations, which make no event at time 0
        "    reg " + ", ".join(f"{name} = 1'b{levels[name]}" for name in inputs) + ";", "    wire Q;",
        f"    {cell} dut ({', '.join(connections)});",
        "    initial begin",
        '        #5 $display("sample %b", Q);',
        '        CLK = 1\'b1; #5 $display("sample %b", Q);',
        f'        CLK = 1\'b0; {pin} = 1\'b1; #5 $display("sample %b", Q);',
        "        $finish;", "    end", "endmodule", ""])


def simulate(folder, cell, pin, mode, power):
    (folder / "bench.v").write_text(bench(cell, pin, power))
    command = [tool("iverilog"), "-g2012", *MODES[mode], *["-DUSE_POWER_PINS"] * power,
               "-o", "bench.vvp", str(VIEWS / "verilog" / f"{cell}.v"), "bench.v"]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    if run.returncode:
        raise ToolError(run.stdout + run.stderr)
    run = subprocess.run([tool("vvp"), "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    if run.returncode:
        raise ToolError(run.stdout + run.stderr)
    samples = re.findall(r"^sample ([01xz])$", run.stdout, re.M)
    if len(samples) != len(SAMPLES):
        raise ToolError(f"{len(samples)} samples printed, not {len(SAMPLES)}: {run.stdout}")
    return dict(zip(SAMPLES, samples))


@pytest.mark.parametrize("power", [False, True], ids=["", "power pins"])
@pytest.mark.parametrize("mode", list(MODES))
@pytest.mark.parametrize("cell, pin", HELD, ids=[f"{cell} {pin}" for cell, pin in HELD])
def test_a_pin_held_from_time_zero_acts_at_once(tmp_path, cell, pin, mode, power):
    wanted = held_q(function_rows(cell), pin, cell)
    samples = simulate(tmp_path, cell, pin, mode, power)
    # Q takes the held value at once, keeps it through the CLK edge and after the release
    assert samples == dict.fromkeys(SAMPLES, wanted), (cell, pin, mode, samples)


def test_the_function_rows_of_a_held_pin():
    assert held_q(function_rows("DFFRX1"), "RESET_B", "DFFRX1") == "0"
    assert held_q(function_rows("DFFSRX1"), "RESET_B", "DFFSRX1") == "0"
    assert held_q(function_rows("DFFSRX1"), "SET_B", "DFFSRX1") == "1"


def test_a_function_table_without_the_row_is_refused():
    rows = [{"CLK": "any", "D": "any", "RESET_B": "0", "SET_B": "0", "Q": "0"}]
    with pytest.raises(ToolError, match="no single row with RESET_B at 0"):
        held_q(rows, "RESET_B", "DFFSRX1")
