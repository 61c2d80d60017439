"""Fixed points of a flip-flop run by one method, and their report beside a 1 ps reference."""

import json
import shutil
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

from eftune import liberty, library, registry
from eftune.characterise.bench import CONSTRAINT_LOAD_PF, NS, PS, REFERENCE, Bench, Method
from eftune.characterise.jobs import EXTRACTED, guarded_copy
from eftune.characterise.searches import constraints_flop, search_points
from eftune.characterise.tables import asynchronous_point, clock_point, side_states
from eftune.errors import InputError, ToolError
from eftune.files import check_fresh, shown
from eftune.sim import corners as corners_module
from eftune.sim.pipe import Pipe
from eftune.template import ROOT

OUT = ROOT / "build" / "reference"
REPORTS = ROOT / "runs" / "reference"

# the corners of the delay table, and of the constraint and pulse-width tables
DELAY_POINTS = ((0, 0), (0, 4), (4, 0), (4, 4))
CONSTRAINT_CORNERS = ((0, 0), (0, 2), (2, 0), (2, 2))
PULSE_CORNERS = (0, 2)
DELAY_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def points(cell):
    """The searched points: each constraint at the corners of its table, each pulse at both ends."""
    kinds = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")
    return {(kind, pin, i, j) for kind, pin, i, j in search_points(cell)
            if (kind == "min_pulse_width" and i in PULSE_CORNERS) or (kind in kinds and (i, j) in CONSTRAINT_CORNERS)}


@dataclass
class Job:
    cell: str
    corner: object
    folder: Path
    method: Method
    weight: float = 1.0

    @property
    def json_path(self):
        return self.folder.parent / f"{self.folder.name}.json"


def plan(cell_name, corner_name, name, method, out=None):
    cell = registry.cell(cell_name)
    if not cell.ff:
        raise InputError(f"{cell_name} is not a flip-flop; the reference points are a flip-flop's")
    corner = corners_module.corner(corner_name)
    netlist = EXTRACTED / f"{cell_name}.spice"
    if not netlist.is_file():
        raise InputError(f"{shown(netlist)} does not exist; run eftune extract")
    check_fresh(cell_name, netlist)
    folder = Path(out or OUT) / cell_name / corner.name / name
    return Job(cell_name, corner, folder, method, 1.5 if corner.process == "ss" else 1.0)


def run(job, group=None):
    """One ngspice session over the points; writes NAME.json beside its run folder."""
    cell = registry.CELLS[job.cell]
    job.json_path.unlink(missing_ok=True)
    shutil.rmtree(job.folder, ignore_errors=True)
    job.folder.mkdir(parents=True)
    netlist = guarded_copy(EXTRACTED / f"{job.cell}.spice", job.cell, job.folder)

    pipe = Pipe(job.folder, group)
    try:
        bench = Bench(pipe, job.cell, job.corner, netlist.name, job.method)
        only = points(cell)
        bench.progress.plan(len(only))
        delays = {}
        for i, j in DELAY_POINTS:
            values = clock_point(bench, registry.TRANSITIONS_NS[i] * NS, registry.LOADS_PF[j], 0.0)
            delays[f"{i},{j}"] = {name: values[name] for name in DELAY_NAMES}

        # the slowest delay of each asynchronous pin, at the slowest edge, bounds its pulse search
        slowest = {}
        for kind, (pin, _, _) in (("clear", ("RESET_B", 0, None)), ("preset", ("SET_B", 1, None))):
            if pin in cell.inputs:
                values = asynchronous_point(bench, kind, registry.TRANSITIONS_NS[-1] * NS, CONSTRAINT_LOAD_PF,
                                            0.0, side_states(cell, kind))
                slowest[pin] = max(values["state_delays_ns"].values()) * NS
        constraints, pulse_widths, searches = constraints_flop(bench, slowest, only)
        pipe.close()
    except BaseException:
        pipe.kill()
        raise

    result = {"cell": job.cell, "corner": job.corner.name, "method": asdict(job.method), "delays_ns": delays,
              "constraints": constraints, "pulse_widths": pulse_widths, "searches": searches,
              "session": {"transients": pipe.transients, "points": pipe.points, "cpu_s": round(pipe.cpu_s, 3),
                          "wall_s": round(pipe.wall_s, 3), "run": shown(job.folder)}}
    job.json_path.write_text(json.dumps(result, indent=1) + "\n")
    return result


def method_from(table_ps=None, search_ps=None, stop_ps=None, stop_share=None, exact=False, options=None):
    """The reference method, or today's with any of its steps and stop replaced."""
    if exact:
        return REFERENCE
    method = Method()
    changes = {}
    if table_ps is not None:
        changes["table_step"] = table_ps * PS
    if search_ps is not None:
        changes["search_step"] = search_ps * PS
    if stop_ps is not None:
        changes["stop_absolute"] = stop_ps * PS
    if stop_share is not None:
        changes["stop_relative"] = stop_share
    for key, value in changes.items():
        if not value > 0:
            raise InputError(f"{key} = {value}, must be above 0")
    if options:
        changes["options"] = options
    return Method(**{**asdict(method), **changes})


# the report

def figures(entry):
    """{point name: value in ps} from a reference JSON or from a Liberty cell."""
    found = {}
    if "delays_ns" in entry:
        for key, values in entry["delays_ns"].items():
            i, j = map(int, key.split(","))
            for name in DELAY_NAMES:
                found[_delay_name(name, i, j)] = values[name] * 1000
    else:
        arc = next(arc for arc in entry["arcs"] if arc["related_pin"] == "CLK")
        for i, j in DELAY_POINTS:
            for name in DELAY_NAMES:
                found[_delay_name(name, i, j)] = arc["tables"][name][i][j] * 1000
    for constraint in entry["constraints"]:
        if constraint["related_pin"] != "CLK":
            continue
        for edge in ("rise", "fall"):
            table = constraint.get(f"{edge}_ns")
            for i, j in CONSTRAINT_CORNERS:
                if table and table[i][j] is not None:
                    found[_constraint_name(constraint, edge, i, j)] = table[i][j] * 1000
    for pulse in entry["pulse_widths"]:
        for level in ("high", "low"):
            for i in PULSE_CORNERS:
                values = pulse.get(f"{level}_ns")
                if values and values[i] is not None:
                    found[f"min_pulse_width {pulse['pin']} {level}, {_ns(registry.CONSTRAINT_TRANSITIONS_NS[i])}"] = (
                        values[i] * 1000)
    return found


def _ns(value):
    return f"{value:g} ns"


def _delay_name(name, i, j):
    return f"CLK {name}, {_ns(registry.TRANSITIONS_NS[i])} and {registry.LOADS_PF[j] * 1000:g} fF"


def _constraint_name(constraint, edge, i, j):
    axis = registry.CONSTRAINT_TRANSITIONS_NS
    return (f"{constraint['timing_type'].replace('_rising', '')} {constraint['pin']} {edge}, "
            f"CLK {_ns(axis[i])}, {constraint['pin']} {_ns(axis[j])}")


def committed_liberty(revision, corner):
    """Our cell figures from the Liberty committed at revision."""
    path = f"views/lib/{library.NAME}__{corner}.lib"
    shown_path = f"{revision}:{path}"
    try:
        text = subprocess.run(["git", "show", shown_path], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ToolError(f"git show {shown_path} failed: {getattr(error, 'stderr', error)}") from None
    scratch = OUT / f"{revision}__{corner}.lib"
    scratch.parent.mkdir(parents=True, exist_ok=True)
    scratch.write_text(text)
    return liberty.read(scratch, earlier=True)["cells"]


def accuracy_kept(reference, today, after):
    """After is no further from the reference than today, or within 0.5 ps and 0.1 %, whichever is looser."""
    return abs(after - reference) <= max(abs(today - reference), 0.5, 0.001 * abs(reference))


def report_text(cell, corner_rows, today_revision, candidates):
    lines = [f"# {cell}: fixed points against a reference at a 1 ps step", "",
             f"Written by `eftune reference {cell} --report --today {today_revision}` from the JSON files under "
             f"build/reference/{cell}/. The reference runs every table and search at a 1 ps largest step and "
             "halves each search to 0.1 ps. Before is the Liberty committed at "
             f"{today_revision}; after is views/lib in this tree; the other columns are the named runs of "
             "`eftune reference --name NAME`. A point keeps its accuracy when after is no further from the "
             "reference than before, or within 0.5 ps and 0.1 % of it, whichever is looser.", ""]
    for corner, rows, sessions in corner_rows:
        names = list(candidates)
        lines += [f"## {corner}", "",
                  "| point (ps) | reference | before | after | " + " | ".join(names) + (" | " if names else "")
                  + "after kept |",
                  "|---|---:|---:|---:|" + "---:|" * len(names) + "---|"]
        for point, reference, today, after, others in rows:
            kept = "yes" if accuracy_kept(reference, today, after) else "no"
            if point.startswith("min_pulse_width") and after > today + 0.5:
                kept += ", raised to a full ramp"
            lines.append(f"| {point} | {reference:.2f} | {today:.2f} | {after:.2f} | "
                         + "".join(f"{value:.2f} | " if value is not None else "- | " for value in others) + f"{kept} |")
        lines += ["", "| run | transients | CPU (s) |", "|---|---:|---:|"]
        lines += [f"| {name} | {session['transients']} | {session['cpu_s']:.1f} |" for name, session in sessions]
        lines.append("")
    return "\n".join(lines)


def read_run(path):
    try:
        return json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{shown(path)}: {error}") from None


def report(cell, corners, today_revision, out=None):
    out = Path(out or OUT)
    candidates = {}
    corner_rows = []
    for corner in corners:
        folder = out / cell / corner
        path = folder / "reference.json"
        if not path.is_file():
            raise InputError(f"{shown(path)} does not exist; run eftune reference {cell} --corners {corner}")
        loaded = {path.stem: read_run(path) for path in sorted(folder.glob("*.json"))}
        exact = loaded.pop("reference")
        reference = figures(exact)
        sessions = [("reference", exact["session"])] + [(name, entry["session"]) for name, entry in loaded.items()]
        for name in loaded:
            candidates[name] = True
        today = figures(committed_liberty(today_revision, corner)[cell])
        after_path = ROOT / "views" / "lib" / f"{library.NAME}__{corner}.lib"
        after = figures(liberty.read(after_path)["cells"][cell])
        others = {name: figures(entry) for name, entry in loaded.items()}
        rows = []
        for point, value in reference.items():
            if point not in today or point not in after:
                raise InputError(f"{point} is missing from the Liberty of {corner}")
            rows.append((point, value, today[point], after[point], [others[name].get(point) for name in loaded]))
        corner_rows.append((corner, rows, sessions))
    names = sorted(candidates)
    # every corner's table lists the same candidates, with a dash where one was not run
    for index, (corner, rows, sessions) in enumerate(corner_rows):
        present = [name for name, _ in sessions[1:]]
        fixed = []
        for point, value, today, after, others in rows:
            by_name = dict(zip(present, others))
            fixed.append((point, value, today, after, [by_name.get(name) for name in names]))
        corner_rows[index] = (corner, fixed, sessions)
    REPORTS.mkdir(parents=True, exist_ok=True)
    path = REPORTS / f"{cell}.md"
    path.write_text(report_text(cell, corner_rows, today_revision, names) + "\n")
    return path


def command(cell, corner_text, name, method, report_only=False, today=None):
    from eftune.measure import corner_names, run_all

    corners = corner_names(corner_text)
    if report_only:
        if not today:
            raise InputError("--report needs --today REVISION, the commit whose Liberty is today's")
        print(shown(report(cell, corners, today)))
        return 0
    jobs = [plan(cell, corner, name, method) for corner in corners]
    futures = run_all(jobs, runner=run)
    status = 0
    for job in jobs:
        try:
            result = futures[id(job)].result()
        except ToolError as error:
            print(f"eftune: {job.cell} at {job.corner.name} failed in {shown(job.folder)}: {error}")
            status = 1
            continue
        session = result["session"]
        print(f"{job.cell} at {job.corner.name} ({name}): {session['transients']} transients, "
              f"{session['cpu_s']:.1f} s CPU; {shown(job.json_path)}")
    return status
