import json
import os
import shutil
import signal
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from concurrent.futures import wait as wait_for
from dataclasses import dataclass
from pathlib import Path

from eftune import extract
from eftune.errors import InputError, Interrupted, ToolError
from eftune.files import check_fresh, sha256, shown
from eftune.netlist import read_cdl
from eftune.sim import corners as corners_module
from eftune.sim import deck as deck_module
from eftune.sim import session as session_module
from eftune.sim.netlist import schematic_spice
from eftune.sim.parse import SimulationError
from eftune.template import ROOT

OUT = ROOT / "build" / "measure"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "cells"


@dataclass(frozen=True)
class Figure:
    name: str
    bench: str
    unit: str
    about: str
    derived: bool = False


@dataclass(frozen=True)
class Cell:
    ports: tuple
    figures: tuple

    @property
    def benches(self):
        return tuple(dict.fromkeys(figure.bench for figure in self.figures))


def gate_figures(bench, output):
    return (
        Figure("delay_rise_ps", bench, "ps", f"A 50 % to {output} 50 %, {output} rising"),
        Figure("delay_fall_ps", bench, "ps", f"A 50 % to {output} 50 %, {output} falling"),
        Figure("transition_rise_ps", bench, "ps", f"{output} 20 % to 80 %"),
        Figure("transition_fall_ps", bench, "ps", f"{output} 80 % to 20 %"),
        Figure("energy_fj", bench, "fJ", "from VPWR over one cycle of A"),
    )


def flop_figures(cell, preset=False):
    """The benches of a flip-flop: clock-to-Q, clear, preset where it has one, CLK load, energy."""
    figures = [
        Figure("ckq_rise_ps", f"ckq_{cell}", "ps", "CLK 50 % to Q 50 %, Q rising"),
        Figure("ckq_fall_ps", f"ckq_{cell}", "ps", "CLK 50 % to Q 50 %, Q falling"),
        Figure("mismatch_pct", f"ckq_{cell}", "%", "100 (max - min) / max of the two"),
        Figure("ckq_worst_ps", f"ckq_{cell}", "ps", "max of the two", derived=True),
        Figure("reset_clk_low_ps", f"reset_{cell}", "ps", "RESET_B 50 % to Q 50 %, CLK low"),
        Figure("reset_clk_high_ps", f"reset_{cell}", "ps", "RESET_B 50 % to Q 50 %, CLK high"),
    ]
    if preset:
        figures += [
            Figure("set_clk_low_ps", f"set_{cell}", "ps", "SET_B 50 % to Q 50 %, CLK low"),
            Figure("set_clk_high_ps", f"set_{cell}", "ps", "SET_B 50 % to Q 50 %, CLK high"),
        ]
    figures += [
        Figure("clock_cap_ff", f"clockcap_{cell}", "fF", "charge into CLK, rising, / VDD"),
        Figure("energy_fj", f"energy_{cell}", "fJ", "from VPWR per 10 ns period, D and Q toggling"),
    ]
    return tuple(figures)


CELLS = {
    "INVX1": Cell(("A", "VGND", "VNB", "VPB", "VPWR", "Y"), gate_figures("gate_INVX1", "Y")),
    "BUFX2": Cell(("A", "VGND", "VNB", "VPB", "VPWR", "X"), gate_figures("gate_BUFX2", "X")),
    "DFFRX1": Cell(("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"),
                   flop_figures("DFFRX1")),
    "DFFSRX1": Cell(("CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"),
                    flop_figures("DFFSRX1", preset=True)),
}


def mismatch_pct(rise, fall):
    return 100 * (max(rise, fall) - min(rise, fall)) / max(rise, fall)


def worst(rise, fall):
    return max(rise, fall)


def cell(name):
    from eftune.cells import GENERATORS

    if name in CELLS:
        return CELLS[name]
    if name in GENERATORS:
        raise InputError(f"{name} has no benches; cells with benches: {', '.join(CELLS)}")
    raise InputError(f"unknown cell {name}; known cells: {', '.join(CELLS)}")


def corner_names(text):
    """The corners of a --corners list, each known, in order and once."""
    names = (text or "").split(",")
    if not all(name.strip() for name in names):
        raise InputError(f"--corners {text!r} holds an empty name; give corners joined by single "
                         "commas, for example tt_025C_1v80,ss_100C_1v60")
    for name in names:
        corners_module.corner(name)
    return list(dict.fromkeys(names))


@dataclass
class Plan:
    cell: str
    corner: corners_module.Corner
    source: Path
    kind: str
    folder: Path
    benches: tuple
    devices: int
    step_ps: float = None

    @property
    def json_path(self):
        return self.folder.parent / f"{self.corner.name}.json"

    @property
    def weight(self):
        """Rough run time, for starting the longest sessions first."""
        stop = sum(deck_module.tran_stop(deck_module.bench_text(b)) for b in self.benches)
        return self.devices * stop / self.corner.vdd


def plan(cell_name, corner_name, schematic=False, out=None, benches=None, step_ps=None):
    """Checks the request and names the netlist and the run folder; runs nothing."""
    definition = cell(cell_name)
    corner = corners_module.corner(corner_name)
    if schematic:
        source, kind = SCHEMATICS / f"{cell_name}.cdl", "schematic"
    else:
        source, kind = EXTRACTED / f"{cell_name}.spice", "extracted"
    if not source.is_file():
        raise InputError(f"{shown(source)} does not exist; run eftune extract, or pass "
                         f"--schematic to simulate {shown(SCHEMATICS / f'{cell_name}.cdl')}")
    if schematic:
        devices = len(read_cdl(source).devices)
    else:
        check_fresh(cell_name, source)
        devices = sum(element.name[0].lower() in "mx"
                      for element in extract.read_netlist(source).elements)
    deck_module.model_lines(corner)
    benches = tuple(benches or definition.benches)
    for bench in benches:
        deck_module.bench_text(bench)
    folder = Path(out or OUT) / cell_name / corner.name
    return Plan(cell_name, corner, source, kind, folder, benches, devices, step_ps)


def run(job, group=None):
    """One ngspice session for one cell at one corner; writes CORNER.json beside the run."""
    definition = CELLS[job.cell]
    job.json_path.unlink(missing_ok=True)
    shutil.rmtree(job.folder, ignore_errors=True)
    job.folder.mkdir(parents=True)

    # the benches place the cell by port order, so the order must be the schematic's
    netlist_file = job.folder / f"{job.cell}.spice"
    if job.kind == "schematic":
        netlist_file.write_text(schematic_spice(job.source))
        netlist = extract.read_netlist(netlist_file)
        if netlist.name != job.cell or tuple(netlist.ports) != definition.ports:
            raise SimulationError(f"{shown(job.source)}: .subckt {netlist.name} "
                                  f"{' '.join(netlist.ports)}, the benches expect {job.cell} "
                                  f"{' '.join(definition.ports)}")
    else:
        shutil.copyfile(job.source, netlist_file)
        summary = extract.guard(netlist_file, list(definition.ports))
        if summary.name != job.cell:
            raise SimulationError(f"{shown(job.source)}: .subckt {summary.name}, "
                                  f"the benches expect {job.cell}")

    figures = [f for f in definition.figures if f.bench in job.benches]
    expected = {bench: [f.name for f in figures if f.bench == bench and not f.derived]
                for bench in job.benches}
    decks = {}
    for bench in job.benches:
        text = deck_module.bench_text(bench)
        if job.step_ps:
            text = deck_module.with_step(text, job.step_ps)
        decks[bench] = deck_module.deck(text, job.corner, netlist_file.name)
    session = session_module.run(job.folder, f"eftune {job.cell} {job.corner.name}", decks,
                                 expected, group=group)

    values = {}
    for bench in job.benches:
        values.update(session.values[bench])
    values = derived(values)

    result = {
        "cell": job.cell,
        "corner": job.corner.name,
        "vdd": job.corner.vdd,
        "temp_c": job.corner.temp,
        "netlist": shown(job.source),
        "netlist_sha256": sha256(netlist_file if job.kind == "extracted" else job.source),
        "netlist_kind": job.kind,
        "bench_sha256": {bench: sha256(deck_module.bench_path(bench)) for bench in job.benches},
        "run": shown(job.folder),
        "figures": {f.name: values[f.name] for f in figures},
        "units": {f.name: f.unit for f in figures},
        "session": {"wall_s": round(session.wall_s, 3), "cpu_s": round(session.cpu_s, 3),
                    "peak_mb": session.peak_mb, "benches": session.times},
    }
    partial = job.json_path.with_suffix(".json.partial")
    partial.write_text(json.dumps(result, indent=2) + "\n")
    os.replace(partial, job.json_path)
    return result


def derived(values):
    """The measured values with the figures made from them."""
    values = dict(values)
    if "ckq_rise_ps" in values and "ckq_fall_ps" in values:
        values["ckq_worst_ps"] = worst(values["ckq_rise_ps"], values["ckq_fall_ps"])
    return values


def table(result):
    definition = CELLS[result["cell"]]
    lines = [f"{result['cell']} at {result['corner']} ({result['vdd']:g} V, "
             f"{result['temp_c']:g} C), {result['netlist_kind']} netlist {result['netlist']}"]
    for figure in definition.figures:
        if figure.name in result["figures"]:
            value = result["figures"][figure.name]
            digits = 3 if figure.unit == "fF" else 2
            lines.append(f"    {figure.name:<20} {value:>9.{digits}f} {figure.unit:<3}  "
                         f"{figure.about}")
    session = result["session"]
    loads = [times["load_s"] for times in session["benches"].values()]
    loaded = f", decks loaded in {min(loads):.2f} to {max(loads):.2f} s" if loads else ""
    lines.append(f"    session {session['wall_s']:.2f} s wall, {session['cpu_s']:.2f} s CPU, "
                 f"{session['peak_mb']:.0f} MB at most{loaded}; run {result['run']}")
    return "\n".join(lines)


def command(cell_names, every, corner_text, schematic=None):
    """eftune measure: sessions in parallel up to the core count, the longest first.

    schematic is None, "*" for every cell, or the cells joined by commas whose schematic is
    simulated instead of the extracted netlist."""
    cell_names = list(CELLS) if every else list(dict.fromkeys(cell_names))
    if not cell_names:
        raise InputError(f"name a cell or --all; known cells: {', '.join(CELLS)}")
    if not corner_text:
        known = corners_module.corners()
        raise InputError(f"name a corner with --corner; known corners: {', '.join(known)}")
    corner_list = corner_names(corner_text)
    if schematic == "*":
        schematic_cells = set(cell_names)
    else:
        schematic_cells = set(schematic.split(",")) if schematic else set()
        for name in schematic_cells:
            cell(name)
    jobs = [plan(name, corner, name in schematic_cells) for name in cell_names
            for corner in corner_list]
    for job in jobs:
        job.json_path.unlink(missing_ok=True)
    futures = run_all(jobs)

    status = 0
    for job in jobs:
        try:
            print(table(futures[id(job)].result()))
        except ToolError as error:
            print(f"eftune: {job.cell} at {job.corner.name} failed in {shown(job.folder)}: "
                  f"{error}", file=sys.stderr)
            status = 1
    return status


def run_all(jobs, runner=None):
    """Runs the jobs in parallel up to the core count, the longest first; {id(job): future}.

    Ctrl-C cancels the queued jobs, kills every running ngspice, removes the run folder and
    figures of every job that had not finished and raises Interrupted."""
    group = session_module.Group()
    order = sorted(jobs, key=lambda job: job.weight, reverse=True)

    # Only the first Ctrl-C counts. A second one must not cut the clean-up short, because
    # that left ngspice running with parent 1.
    interrupted = threading.Event()

    def on_interrupt(number, frame):
        if not interrupted.is_set():
            interrupted.set()
            raise KeyboardInterrupt

    main = threading.current_thread() is threading.main_thread()
    previous = signal.signal(signal.SIGINT, on_interrupt) if main else None
    pool = ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1))
    futures = {}
    try:
        for job in order:
            futures[id(job)] = pool.submit(runner or run, job, group)
        wait_for(futures.values())
    except KeyboardInterrupt:
        interrupted.set()
        finished = {key for key, future in futures.items()
                    if future.done() and not future.exception()}
        group.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        unfinished = [job for job in jobs if id(job) not in finished]
        for job in unfinished:
            shutil.rmtree(job.folder, ignore_errors=True)
            job.json_path.unlink(missing_ok=True)
            job.json_path.with_suffix(".json.partial").unlink(missing_ok=True)
        raise Interrupted(f"interrupted; {len(unfinished)} of {len(jobs)} sessions stopped or "
                          "cancelled, their run folders and figures removed") from None
    finally:
        pool.shutdown(wait=True)
        # once interrupted, the command is on its way out with 130 and a later Ctrl-C waits
        if main:
            signal.signal(signal.SIGINT, signal.SIG_IGN if interrupted.is_set() else previous)
    return futures


# the kit's flip-flop beside ours, and the point its tables are read at: a 100 ps
# rail-to-rail ramp is 60 ps from 20 to 80 %, into the 5 fF load
KIT_FLOP = {"DFFRX1": "dfrtp_1", "DFFSRX1": "dfbbp_1"}
KIT_TRANSITION_NS = 0.060
KIT_LOAD_PF = 0.005
REPORTS = ROOT / "runs" / "measure"


def report_text(cell_name, corner_names, area_um2):
    """runs/measure/CELL.md from build/measure/CELL/CORNER.json and the kit's Liberty."""
    from eftune import kit

    definition = cell(cell_name)
    for corner in corner_names:
        corners_module.corner(corner)
    kit_cell = KIT_FLOP.get(cell_name)
    results = {corner: measured(cell_name, corner) for corner in corner_names}

    kit_figures = {}
    if kit_cell:
        for corner in corner_names:
            flop = kit.read_flop(kit_cell, kit.liberty_path(corner))
            rise = flop.clock_to_q_rise.at(KIT_TRANSITION_NS, KIT_LOAD_PF) * 1000
            fall = flop.clock_to_q_fall.at(KIT_TRANSITION_NS, KIT_LOAD_PF) * 1000
            kit_figures[corner] = {"ckq_rise_ps": rise, "ckq_fall_ps": fall,
                                   "mismatch_pct": mismatch_pct(rise, fall),
                                   "ckq_worst_ps": worst(rise, fall),
                                   "clock_cap_ff": flop.clock_pf * 1000, "area_um2": flop.area_um2}
            if flop.clear_to_q_fall:
                # the kit's one clear arc, whatever the clock does
                clear = flop.clear_to_q_fall.at(KIT_TRANSITION_NS, KIT_LOAD_PF) * 1000
                kit_figures[corner].update(reset_clk_low_ps=clear, reset_clk_high_ps=clear)
            if flop.preset_to_q_rise:
                preset = flop.preset_to_q_rise.at(KIT_TRANSITION_NS, KIT_LOAD_PF) * 1000
                kit_figures[corner].update(set_clk_low_ps=preset, set_clk_high_ps=preset)

    lines = [
        f"# {cell_name} figures",
        "",
        f"Written by `eftune report {cell_name}` from `build/measure/{cell_name}/CORNER.json`, "
        f"which `eftune measure {cell_name} --corner CORNER` wrote from the netlist of "
        "`eftune extract` (one `signoff extract` call for every cell). "
        + (f"The kit's {kit_cell} figures are read from the kit's Liberty of the same corner, "
           f"interpolated at a {KIT_TRANSITION_NS * 1000:.0f} ps input transition (a 100 ps "
           f"rail-to-rail ramp from 20 to 80 %) and a {KIT_LOAD_PF * 1000:.0f} fF load."
           if kit_cell else ""),
        "",
    ]
    header = "| figure | unit |"
    rule = "|---|---|"
    for corner in corner_names:
        header += f" {cell_name} {corner} |"
        rule += "---|"
        if kit_cell:
            header += f" {kit_cell} {corner} |"
            rule += "---|"
    lines += [header, rule]
    rows = [(f.name, f.unit) for f in definition.figures] + [("area_um2", "um2")]
    for name, unit in rows:
        row = f"| {name} | {unit} |"
        for corner in corner_names:
            value = area_um2 if name == "area_um2" else results[corner]["figures"][name]
            row += f" {value:.2f} |"
            if kit_cell:
                theirs = kit_figures[corner].get(name)
                row += f" {theirs:.2f} |" if theirs is not None else " not compared |"
        lines.append(row)

    lines += ["", "| session | corner | wall (s) | CPU (s) | peak memory (MB) | run folder |",
              "|---|---|---|---|---|---|"]
    for corner in corner_names:
        session = results[corner]["session"]
        lines.append(f"| {cell_name} | {corner} | {session['wall_s']:.2f} | {session['cpu_s']:.2f} "
                     f"| {session['peak_mb']:.0f} | {results[corner]['run']} |")
    lines += ["", f"The area is the outline of {cell_name} as the generator draws it from "
              f"`cells/{cell_name}.widths.toml`."]
    if kit_cell:
        lines += ["", f"The kit's Liberty has one clear arc for {kit_cell}, so its value stands in "
                  "both reset rows. Its energy is given as internal power tables, which are not "
                  "compared here."]
    return "\n".join(lines) + "\n"


def measured(cell_name, corner):
    """The figures of build/measure/CELL/CORNER.json, refused when they are not those of the
    extracted netlist and the benches that are there now."""
    path = OUT / cell_name / f"{corner}.json"
    again = f"run eftune measure {cell_name} --corner {corner}"
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{shown(path)} is missing; {again}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{shown(path)} cannot be read ({error}); {again}") from None

    keys = ("netlist", "netlist_kind", "netlist_sha256", "bench_sha256", "figures", "session",
            "run")
    missing = [key for key in keys if key not in result]
    missing += [key for key in ("figures", "bench_sha256")
                if key in result and not isinstance(result[key], dict)]
    if missing:
        raise InputError(f"{shown(path)} has no {' or '.join(missing)}; {again}")
    if result["netlist_kind"] != "extracted":
        raise InputError(f"{shown(path)} comes from the schematic; the report needs the "
                         "extracted netlist")

    netlist = ROOT / result["netlist"]
    if not netlist.is_file():
        raise InputError(f"{shown(path)} was measured on {result['netlist']}, which is missing; "
                         f"run eftune extract and {again}")
    if sha256(netlist) != result["netlist_sha256"]:
        raise InputError(f"{shown(path)} was measured on another {result['netlist']} than the "
                         f"one there now; {again}")
    check_fresh(cell_name, netlist)

    for bench in cell(cell_name).benches:
        if result["bench_sha256"].get(bench) != sha256(deck_module.bench_path(bench)):
            raise InputError(f"{shown(path)} was not measured with the "
                             f"{shown(deck_module.bench_path(bench))} there now; {again}")

    for figure in cell(cell_name).figures:
        value = result["figures"].get(figure.name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise InputError(f"{shown(path)} has no figure {figure.name}; {again}")
    return result


def write_report(cell_name, corner_names):
    from eftune import build as build_module

    drawn = build_module.draw(cell_name)
    area = drawn.width * drawn.height / 1e6
    REPORTS.mkdir(parents=True, exist_ok=True)
    path = REPORTS / f"{cell_name}.md"
    path.write_text(report_text(cell_name, corner_names, area))
    return path
