"""The plan and the job runner: one ngspice session for one cell at one corner, and the cell's
arcs, constraints, capacitance and leakage gathered into its JSON."""

import json
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from eftune import extract, registry
from eftune.characterise import inputs
from eftune.characterise.bench import ASYNCHRONOUS, CONSTRAINT_LOAD_PF, NS, Bench, asynchronous_kinds, empty_table
from eftune.characterise.searches import constraints_flop, search_points
from eftune.characterise.static import capacitance_flop, leakage_flop
from eftune.characterise.tables import (CLOCK_STATES, asynchronous_point, characterise_gate, clock_point, side_states,
                                       state_name)
from eftune.errors import InputError
from eftune.files import check_fresh, sha256, shown
from eftune.sim import deck as deck_module
from eftune.sim.parse import SimulationError
from eftune.sim.pipe import Pipe
from eftune.template import ROOT

OUT = ROOT / "build" / "views" / "char"
EXTRACTED = ROOT / "build" / "extracted"


@dataclass
class Job:
    cell: str
    corner: object
    folder: Path

    @property
    def json_path(self):
        return self.folder.parent / f"{self.corner.name}.json"

    @property
    def netlist(self):
        return EXTRACTED / f"{self.cell}.spice"

    @property
    def weight(self):
        # flip-flops take far more runs than gates, a preset adds about 60 %, and ss runs are the slowest
        cell = registry.CELLS[self.cell]
        base = (40 + 25 * bool(cell.preset_pin)) if cell.ff else (1 if cell.has_logic else 0)
        return base * (1.5 if self.corner.process == "ss" else 1.0)


def characterise_flop(bench):
    bench.progress.plan(len(search_points(bench.cell)))
    leakage_states = leakage_flop(bench)
    leak_w = sum(state["nw"] for state in leakage_states) / len(leakage_states) * 1e-9

    transitions = registry.TRANSITIONS_NS
    loads = registry.LOADS_PF
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_pj", "fall_pj")
    clock = {name: empty_table(len(transitions), len(loads)) for name in names}
    kinds = asynchronous_kinds(bench.cell)
    arc_tables = {}
    for kind in kinds:
        edge = "fall" if ASYNCHRONOUS[kind][1] == 0 else "rise"
        for _, when in CLOCK_STATES:
            arc_tables[kind, when] = {name: empty_table(len(transitions), len(loads))
                                      for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_pj", "states")}
    pin_energy = {pin: {"rise_pj": [None] * len(transitions), "fall_pj": [None] * len(transitions)}
                  for pin in bench.cell.inputs}

    for i, transition_ns in enumerate(transitions):
        slowest = {}
        for j, load_pf in enumerate(loads):
            values = clock_point(bench, transition_ns * NS, load_pf, leak_w)
            for name in names:
                clock[name][i][j] = values[name]
            if j == 1:
                for pin in ("CLK", "D"):
                    pin_energy[pin]["rise_pj"][i] = values[f"{pin}_rise_pj"]
                    pin_energy[pin]["fall_pj"][i] = values[f"{pin}_fall_pj"]

            # every side state at the lightest load, then the slowest of each clock state along the row
            for kind in kinds:
                pin = ASYNCHRONOUS[kind][0]
                states = side_states(bench.cell, kind) if j == 0 else tuple(slowest[kind].values())
                values = asynchronous_point(bench, kind, transition_ns * NS, load_pf, leak_w, states)
                slowest[kind] = {when: point["state"] for when, point in values["slowest"].items()}
                for when, point in values["slowest"].items():
                    for name, table in arc_tables[kind, when].items():
                        table[i][j] = state_name(point["state"]) if name == "states" else point[name]
                if j == 1:
                    pin_energy[pin]["rise_pj"][i] = values[f"{pin}_rise_pj"]
                    pin_energy[pin]["fall_pj"][i] = values[f"{pin}_fall_pj"]

    pins = capacitance_flop(bench)
    for pin, energy in pin_energy.items():
        pins[pin]["power"] = {"when": None, **energy}

    arcs = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
             "timing_sense": "non_unate", "when": None,
             "tables": {name: clock[name] for name in names[:4]},
             "power": {"rise_pj": clock["rise_pj"], "fall_pj": clock["fall_pj"]}}]
    for (kind, when), tables in arc_tables.items():
        pin, _, sense = ASYNCHRONOUS[kind]
        arcs.append({"pin": "Q", "related_pin": pin, "timing_type": kind, "timing_sense": sense, "when": when,
                     "tables": {name: table for name, table in tables.items()
                                if name.startswith("cell_") or name.endswith("_transition")},
                     "power": {name: table for name, table in tables.items() if name.endswith("_pj")},
                     "side_states": tables["states"]})
    # the slowest delay of each asynchronous arc at the constraint load bounds that pin's pulse search
    column = registry.LOADS_PF.index(CONSTRAINT_LOAD_PF)
    delays = {}
    for (kind, _), tables in arc_tables.items():
        pin = ASYNCHRONOUS[kind][0]
        slowest_ns = max(row[column] for name, table in tables.items() if name.startswith("cell_") for row in table)
        delays[pin] = max(delays.get(pin, 0.0), slowest_ns * NS)
    constraints, pulse_widths, searches = constraints_flop(bench, delays)
    return {"pins": pins, "arcs": arcs, "constraints": constraints,
            "pulse_widths": pulse_widths, "leakage": leakage_states, "searches": searches}



# sessions

def plan(cell_name, corner_name, out=None):
    from eftune.sim import corners as corners_module

    registry.cell(cell_name)
    corner = corners_module.corner(corner_name)
    if registry.CELLS[cell_name].has_logic:
        netlist = EXTRACTED / f"{cell_name}.spice"
        if not netlist.is_file():
            raise InputError(f"{shown(netlist)} does not exist; run eftune extract")
        check_fresh(cell_name, netlist)
        deck_module.model_lines(corner)
    folder = Path(out or OUT) / cell_name / corner.name
    return Job(cell_name, corner, folder)


def guarded_copy(source, cell_name, folder):
    """The extracted netlist copied into a run folder, once the guard has passed it."""
    netlist = folder / source.name
    shutil.copyfile(source, netlist)
    summary = extract.guard(netlist, list(registry.CELLS[cell_name].ports))
    if summary.name != cell_name:
        raise SimulationError(f"{shown(source)}: .subckt {summary.name}, expected {cell_name}")
    return netlist


def run(job, group=None):
    """One ngspice session for one cell at one corner; writes CORNER.json beside the run."""
    from eftune import build as build_module

    cell = registry.CELLS[job.cell]
    # the record comes first, so that a missing tool or file leaves the last figures in place
    record = inputs.record(job)
    job.json_path.unlink(missing_ok=True)
    shutil.rmtree(job.folder, ignore_errors=True)
    job.folder.mkdir(parents=True)
    drawn = build_module.draw(job.cell)
    result = {"cell": job.cell,
              "corner": {"name": job.corner.name, "process": job.corner.process,
                         "vdd": job.corner.vdd, "temp": job.corner.temp},
              "area_um2": round(drawn.width * drawn.height / 1e6, 6),
              "inputs": record}

    if cell.has_logic:
        source = EXTRACTED / f"{job.cell}.spice"
        netlist = guarded_copy(source, job.cell, job.folder)
        result.update({"netlist": shown(source), "netlist_sha256": sha256(netlist),
                       "index": {"transition_ns": list(registry.TRANSITIONS_NS),
                                 "load_pf": list(registry.LOADS_PF),
                                 "constraint_ns": list(registry.CONSTRAINT_TRANSITIONS_NS)}})
        pipe = Pipe(job.folder, group)
        try:
            bench = Bench(pipe, job.cell, job.corner, netlist.name)
            if cell.ff:
                result.update(characterise_flop(bench))
            else:
                (output, function), = cell.outputs.items()
                result.update(characterise_gate(bench, output, function.startswith("(!")))
            result["settling"] = bench.settling
            pipe.close()
        except BaseException:
            pipe.kill()
            raise
        result["session"] = {"transients": pipe.transients, "repeated": pipe.retries, "points": pipe.points,
                             "wall_s": round(pipe.wall_s, 3),
                             "cpu_s": round(pipe.cpu_s, 3), "peak_mb": pipe.peak_mb,
                             "run": shown(job.folder)}
    else:
        result["session"] = {"transients": 0, "repeated": 0, "points": 0, "wall_s": 0.0, "cpu_s": 0.0,
                             "peak_mb": 0.0, "run": None}

    partial = job.json_path.with_suffix(".json.partial")
    partial.write_text(json.dumps(result, indent=1) + "\n")
    os.replace(partial, job.json_path)
    return result
