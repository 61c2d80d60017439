import csv
import re
import resource
import shutil
import signal
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor
from concurrent.futures import wait as wait_for
from dataclasses import dataclass
from pathlib import Path

from eftune import build as build_module
from eftune import extract
from eftune import measure
from eftune import netlist as netlist_module
from eftune import template as template_module
from eftune import widths as widths_module
from eftune.errors import InputError, Interrupted, ToolError
from eftune.geometry.mag import mag_text
from eftune.sim import corners as corners_module
from eftune.sim import session as session_module

ROOT = template_module.ROOT
OUT = ROOT / "build" / "tune"
REPORTS = ROOT / "runs" / "tune"
CELLS = ROOT / "cells"
GOALS = ("balance",)
CORNER = "tt_025C_1v80"

# a margin under the specification's 10 %, so that the kept point holds on signoff's own run
MISMATCH_LIMIT_PCT = 9.0

# COBYLA works on knobs mapped to [0, 1]
RHOBEG = 0.25

# what COBYLA is told of a failed evaluation: worse than any drawn design on every term
FAILED_OBJECTIVE = 30.0
FAILED_CONSTRAINT = -100.0

FIGURES = ("ckq_rise_ps", "ckq_fall_ps", "mismatch_pct", "ckq_worst_ps", "clock_cap_ff",
           "energy_fj", "area_um2")
FRONT_FIGURES = ("mismatch_pct", "clock_cap_ff", "energy_fj", "area_um2")


@dataclass(frozen=True)
class Knob:
    name: str
    keys: tuple
    low: int
    high: int
    offsets: tuple

    @property
    def span(self):
        return self.high - self.low


@dataclass
class Space:
    cell: str
    path: Path
    start: dict
    knobs: tuple

    def unit(self, offsets):
        return [0.5 if knob.span == 0 else (offset - knob.low) / knob.span
                for knob, offset in zip(self.knobs, offsets)]

    def snap(self, point):
        """Clips a point of [0, 1]^n, then moves each knob to its nearest drawable offset."""
        offsets = []
        for knob, value in zip(self.knobs, point):
            value = min(max(float(value), 0.0), 1.0)
            wanted = knob.low + value * knob.span
            offsets.append(min(knob.offsets, key=lambda offset: (abs(offset - wanted), offset)))
        return tuple(offsets)

    def widths(self, offsets):
        widths = dict(self.start)
        for knob, offset in zip(self.knobs, offsets):
            for key in knob.keys:
                widths[key] = self.start[key] + offset
        return widths

    @property
    def tolerance(self):
        """One grid step over the widest knob range, in [0, 1]."""
        widest = max(knob.span for knob in self.knobs)
        return widths_module.GRID_NM / widest if widest else 1.0


def space(cell, path=None, template=None):
    """The knobs of a cell's [tune] table, each with its range and its drawable offsets."""
    _, keys, band = build_module.generator(cell)
    template = template or template_module.load()
    path = Path(path or CELLS / f"{cell}.widths.toml")
    start = widths_module.load(path, keys, template, band)
    table = widths_module.tune_table(path)
    if not table:
        raise InputError(f"{path}: no [tune] table, so {cell} has no knob to tune")
    ranges = widths_module.drawable(keys, template, band)

    knobs = []
    for name, moved in table.items():
        low, high = widths_module.knob_range(moved, start, ranges)
        offsets = tuple(offset for offset in range(low, high + 1, widths_module.GRID_NM)
                        if not any(widths_module.refused(key, start[key] + offset, template)
                                   for key in moved))
        knobs.append(Knob(name, tuple(moved), low, high, offsets))
    return Space(cell, path, start, tuple(knobs))


def sobol_count(budget):
    """The largest power of two under a third of the budget, or none."""
    count = 0
    while 2 ** count < budget / 3:
        count += 1
    return 2 ** (count - 1) if count else 0


def worst(rise, fall):
    return max(rise, fall)


def objective(figures, start):
    """CLK capacitance, energy and area, each over the starting design's."""
    return sum(figures[name] / start[name] for name in ("clock_cap_ff", "energy_fj", "area_um2"))


def constraints(figures, start):
    """Margins that must not be negative: mismatch under the limit, worst delay under the start's."""
    start_worst = worst(start["ckq_rise_ps"], start["ckq_fall_ps"])
    candidate_worst = worst(figures["ckq_rise_ps"], figures["ckq_fall_ps"])
    return (MISMATCH_LIMIT_PCT - figures["mismatch_pct"],
            100 * (start_worst - candidate_worst) / start_worst)


def feasible(figures, start):
    return all(margin >= 0 for margin in constraints(figures, start))


def pareto_front(rows):
    """The rows that no other row beats on one figure while matching it on the rest; rows
    equal on every figure all stay."""
    front = []
    for row in rows:
        values = [row[name] for name in FRONT_FIGURES]
        beaten = False
        for other in rows:
            others = [other[name] for name in FRONT_FIGURES]
            if all(o <= v for o, v in zip(others, values)) and others != values:
                beaten = True
                break
        if not beaten:
            front.append(row)
    return front


# the log

class Log:
    """build/tune/CELL/evals.csv, a row appended and flushed as each evaluation ends."""

    def __init__(self, path, space, seed):
        self.path = Path(path)
        self.space = space
        self.seed = seed
        self.rows = []
        self.by_offsets = {}
        self.repeats = 0
        self.lock = threading.Lock()
        self.columns = (["number", "phase", "seed", "status", "message"]
                        + [knob.name for knob in space.knobs] + list(space.start)
                        + list(FIGURES) + ["objective", "feasible", "wall_s"])
        with open(self.path, "w", newline="") as handle:
            csv.writer(handle).writerow(self.columns)

    def append(self, row):
        with self.lock:
            self.rows.append(row)
            self.by_offsets[row["offsets"]] = row
            with open(self.path, "a", newline="") as handle:
                csv.writer(handle).writerow([self._cell(row, column) for column in self.columns])

    def _cell(self, row, column):
        knobs = {knob.name: offset for knob, offset in zip(self.space.knobs, row["offsets"])}
        if column == "seed":
            return self.seed
        if column in knobs:
            return f"{knobs[column] / 1000:.3f}"
        if column in self.space.start:
            return f"{row['widths'][column] / 1000:.3f}"
        value = row.get(column)
        if value is None:
            return ""
        if isinstance(value, float):
            return f"{value:.6g}"
        return value


def read_log(path):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            return list(csv.DictReader(handle))
    except FileNotFoundError:
        raise InputError(f"{measure.shown(path)} does not exist; run eftune tune first") from None


# one evaluation

def evaluate(cell, widths, folder, group=None, template=None):
    """Draws, extracts and simulates one width vector in its own folder; returns its figures.

    A candidate that cannot be drawn, extracted or simulated raises ToolError. signoff's
    exit 2 comes out as InputError, which stops the run."""
    folder = Path(folder)
    template = template or template_module.load()

    # widths file, layout and schematic
    widths_path = folder / f"{cell}.widths.toml"
    widths_path.write_text(widths_text(cell, widths, template))
    try:
        drawn = build_module.draw(cell, widths_path, template)
    except InputError as error:
        raise ToolError(f"not drawn: {error}") from None
    (folder / "mag").mkdir()
    (folder / "mag" / f"{cell}.mag").write_text(mag_text(drawn))
    (folder / "schematic").mkdir()
    (folder / "schematic" / f"{cell}.cdl").write_text(
        netlist_module.write_widths(CELLS / f"{cell}.cdl", widths, template))

    # signoff extract with its own log and netlist folders
    variables = {"layout_dir": measure.shown(folder / "mag"),
                 "schematic_dir": measure.shown(folder / "schematic")}
    netlists = extract.extract_cells([cell], folder / "signoff", folder / "extracted", 1,
                                     variables=variables)

    # balance, CLK load and energy at the typical corner
    corner = corners_module.corner(CORNER)
    source = netlists[cell]
    devices = sum(element.name[0].lower() in "mx"
                  for element in extract.read_netlist(source).elements)
    benches = (f"ckq_{cell}", f"clockcap_{cell}", f"energy_{cell}")
    plan = measure.Plan(cell, corner, source, "extracted", folder / "sim" / corner.name,
                        benches, devices)
    result = measure.run(plan, group)

    figures = {name: result["figures"][name] for name in FIGURES if name != "area_um2"}
    figures["area_um2"] = round(drawn.width * drawn.height / 1e6, 6)
    return figures


def widths_text(cell, widths, template):
    length = template["devices"]["length"]
    lines = [f"# {cell} widths of one tuner evaluation, in um", f"length = {length}", "",
             "[widths]"]
    lines += [f"{key} = {um(width)}" for key, width in widths.items()]
    return "\n".join(lines) + "\n"


def um(width_nm):
    return f"{width_nm / 1000:.3f}".rstrip("0").rstrip(".")


# the search

class Budget(Exception):
    """Every evaluation of the budget is spent."""


class Skipped(Exception):
    """An evaluation not started, because another one stopped the run."""


class Feasible(Exception):
    """The mismatch-only search has found a point under the limit."""


class Tuner:
    def __init__(self, space, budget, seed, workers, out, evaluator=None, echo=print):
        self.space = space
        self.budget = budget
        self.seed = seed
        self.workers = workers
        self.out = Path(out)
        self.evaluator = evaluator or evaluate
        self.echo = echo
        self.log = Log(self.out / "evals.csv", space, seed)
        self.group = session_module.Group()
        self.interrupted = threading.Event()
        self.stopping = threading.Event()
        self.removed = 0
        self.start = None
        self.best = None

    @property
    def used(self):
        return len(self.log.rows)

    def folder(self, number):
        return self.out / f"{number:04d}"

    def _one(self, number, phase, offsets):
        if self.stopping.is_set():
            raise Skipped
        folder = self.folder(number)
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        widths = self.space.widths(offsets)
        row = {"number": number, "phase": phase, "offsets": offsets, "widths": widths,
               "status": "ok", "message": ""}
        began = time.monotonic()
        try:
            row.update(self.evaluator(self.space.cell, widths, folder, self.group))
        except ToolError as error:
            row["status"], row["message"] = "failed", str(error)
        except BaseException:
            self.stopping.set()
            raise
        row["wall_s"] = round(time.monotonic() - began, 3)
        if self.interrupted.is_set():
            raise Interrupted("interrupted")
        if row["status"] == "ok" and phase == "start":
            self.start = row
        if row["status"] == "ok" and self.start is not None:
            row["objective"] = objective(row, self.start)
            row["feasible"] = "yes" if feasible(row, self.start) else "no"
        self.log.append(row)
        self._progress(row)
        return row

    def _progress(self, row):
        if row["status"] == "ok":
            if self._better(row):
                self.best = row
            figures = (f"mismatch {row['mismatch_pct']:5.2f} %  CLK {row['clock_cap_ff']:.3f} fF  "
                       f"energy {row['energy_fj']:.2f} fJ  area {row['area_um2']:.2f} um2")
        else:
            figures = f"failed: {row['message']}"
        best = "" if self.best is None else (f"  best {self.best['number']}"
                                             + (f" ({self.best['objective']:.4f})"
                                                if "objective" in self.best else ""))
        self.echo(f"{self.space.cell} {row['number']:4d} {row['phase']:<6} {figures}{best}")

    def _better(self, row):
        """Feasible and lower in objective; while nothing is feasible, lower in mismatch."""
        if self.best is None or self.start is None:
            return self.best is None
        if row["feasible"] != self.best["feasible"]:
            return row["feasible"] == "yes"
        if row["feasible"] == "yes":
            return row["objective"] < self.best["objective"]
        return row["mismatch_pct"] < self.best["mismatch_pct"]

    def batch(self, phase, points):
        """Evaluates new points in parallel, each numbered in the order given."""
        jobs = []
        for offsets in points:
            if offsets in self.log.by_offsets or offsets in [o for _, o in jobs]:
                self.log.repeats += 1
                continue
            if self.used + len(jobs) >= self.budget:
                break
            jobs.append((self.used + len(jobs), offsets))
        if not jobs:
            return
        pool = ThreadPoolExecutor(max_workers=min(self.workers, len(jobs)))
        futures = [pool.submit(self._one, number, phase, offsets) for number, offsets in jobs]
        try:
            wait_for(futures, return_when=FIRST_EXCEPTION)
            errors = [future.exception() for future in futures
                      if future.done() and future.exception()]
            errors.sort(key=lambda error: isinstance(error, Skipped))
            if errors:
                raise errors[0]
            wait_for(futures)
        except BaseException as error:
            # ngspice runs in a session of its own, so it is ended before the pool is waited on
            if isinstance(error, (KeyboardInterrupt, Interrupted)):
                self.interrupted.set()
                self.group.stop()
            pool.shutdown(wait=True, cancel_futures=True)
            finished = {row["number"] for row in self.log.rows}
            for number, _ in jobs:
                if number not in finished and self.folder(number).exists():
                    shutil.rmtree(self.folder(number), ignore_errors=True)
                    self.removed += 1
            raise
        finally:
            pool.shutdown(wait=True)

    def point(self, phase, offsets):
        """One evaluation for COBYLA, answered from the log where it can be."""
        if offsets in self.log.by_offsets:
            self.log.repeats += 1
            return self.log.by_offsets[offsets]
        if self.used >= self.budget:
            raise Budget
        self.batch(phase, [offsets])
        return self.log.by_offsets[offsets]

    def run(self):
        # the starting design, against which every figure is normalised
        zero = tuple(0 for _ in self.space.knobs)
        self.batch("start", [zero])
        first = self.log.rows[0]
        if first["status"] != "ok":
            raise ToolError(f"the starting design {measure.shown(self.space.path)} failed: "
                            f"{first['message']}")
        self.best = first

        # scrambled Sobol sample
        count = sobol_count(self.budget)
        if count:
            from scipy.stats import qmc

            sample = qmc.Sobol(len(self.space.knobs), scramble=True, rng=self.seed).random(count)
            self.batch("sobol", [self.space.snap(point) for point in sample])

        # COBYLA, on mismatch alone while the best point is over the limit
        try:
            if self.best["mismatch_pct"] > MISMATCH_LIMIT_PCT:
                self._cobyla(self._mismatch_only, [])
            self._cobyla(self._objective, [{"type": "ineq", "fun": self._mismatch_margin},
                                           {"type": "ineq", "fun": self._delay_margin}])
        except Budget:
            pass
        return self.best

    def _cobyla(self, function, conditions):
        from scipy.optimize import minimize

        try:
            minimize(function, self.space.unit(self.best["offsets"]), method="COBYLA",
                     constraints=conditions,
                     options={"rhobeg": RHOBEG, "tol": self.space.tolerance,
                              "maxiter": 20 * self.budget})
        except Feasible:
            pass

    def _row(self, point):
        return self.point("cobyla", self.space.snap(point))

    def _mismatch_only(self, point):
        row = self._row(point)
        if row["status"] != "ok":
            return 1e3
        if row["mismatch_pct"] <= MISMATCH_LIMIT_PCT:
            raise Feasible
        return row["mismatch_pct"]

    def _objective(self, point):
        row = self._row(point)
        return row["objective"] if row["status"] == "ok" else FAILED_OBJECTIVE

    def _mismatch_margin(self, point):
        row = self._row(point)
        return constraints(row, self.start)[0] if row["status"] == "ok" else FAILED_CONSTRAINT

    def _delay_margin(self, point):
        row = self._row(point)
        return constraints(row, self.start)[1] if row["status"] == "ok" else FAILED_CONSTRAINT


def tune(cell, budget, seed=1, workers=1, out=None, evaluator=None, echo=print, path=None):
    """Runs the search from the widths file `path` (default cells/CELL.widths.toml); returns
    the tuner, whose log holds every evaluation."""
    if not isinstance(budget, int) or isinstance(budget, bool) or budget < 2:
        raise InputError(f"--budget {budget}: the tuner needs at least 2 evaluations, the "
                         "starting design and one more")
    if not isinstance(workers, int) or isinstance(workers, bool) or workers < 1:
        raise InputError(f"--workers {workers}: give a whole number of at least 1")
    knobs = space(cell, path)
    out = Path(out or OUT / cell)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    tuner = Tuner(knobs, budget, seed, workers, out, evaluator, echo)

    # Only the first Ctrl-C counts, so that a second one cannot cut the clean-up short
    def on_interrupt(number, frame):
        if not tuner.interrupted.is_set():
            tuner.interrupted.set()
            raise KeyboardInterrupt

    main = threading.current_thread() is threading.main_thread()
    previous = signal.signal(signal.SIGINT, on_interrupt) if main else None
    try:
        tuner.run()
    except (KeyboardInterrupt, Interrupted):
        tuner.interrupted.set()
        tuner.group.stop()
        raise Interrupted(f"interrupted; {len(tuner.log.rows)} finished evaluations kept in "
                          f"{measure.shown(tuner.log.path)}, {tuner.removed} running ones "
                          "removed") from None
    finally:
        if main:
            signal.signal(signal.SIGINT,
                          signal.SIG_IGN if tuner.interrupted.is_set() else previous)
    return tuner


# report, plot and keep

def report(tuner, command_line, cpu_s, wall_s):
    rows = [row for row in tuner.log.rows if row["status"] == "ok"]
    front = sorted(pareto_front(rows), key=lambda row: row["number"])
    start, best = tuner.start, tuner.best
    failed = len(tuner.log.rows) - len(rows)
    used = len(tuner.log.rows)
    lines = [
        f"# Tuner run of {tuner.space.cell}",
        "",
        f"Written by `eftune tune` from build/tune/{tuner.space.cell}/evals.csv. Command: "
        f"`{command_line}` (seed {tuner.seed}, budget {tuner.budget}, {tuner.workers} "
        f"workers), at {CORNER} on the netlists of `signoff extract`.",
        "",
        f"{used} evaluations were used, {failed} of them failed, and {tuner.log.repeats} "
        f"repeated vectors were answered from the log. The run took {wall_s:.0f} s wall and "
        f"{cpu_s:.0f} s CPU, {cpu_s / used:.1f} s CPU an evaluation.",
        "",
        "The goal is the least sum of CLK capacitance, energy and area, each over the starting "
        f"design's, with a mismatch of at most {MISMATCH_LIMIT_PCT:g} % and a worst clock-to-Q "
        "no slower than the starting design's.",
        "",
        "| evaluation | mismatch (%) | rise (ps) | fall (ps) | CLK (fF) | energy (fJ) | "
        "area (um2) | objective | within limits |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for label, row in (("start", start), ("best", best)):
        lines.append(_table_row(f"{row['number']} ({label})", row))
    lines += ["", "Pareto front over mismatch, CLK capacitance, energy and area:", "",
              "| evaluation | mismatch (%) | rise (ps) | fall (ps) | CLK (fF) | energy (fJ) | "
              "area (um2) | objective | within limits |",
              "|---|---|---|---|---|---|---|---|---|"]
    lines += [_table_row(str(row["number"]), row) for row in front]

    changed = [(key, width) for key, width in best["widths"].items()
               if width != tuner.space.start[key]]
    lines += ["", "Widths of the best evaluation that differ from the starting ones:", ""]
    if changed:
        lines += ["| device | start (um) | best (um) |", "|---|---|---|"]
        lines += [f"| {key} | {um(tuner.space.start[key])} | {um(width)} |"
                  for key, width in changed]
    else:
        lines.append("none; the starting design is the best point found.")
    return "\n".join(lines) + "\n"


def _table_row(label, row):
    return (f"| {label} | {row['mismatch_pct']:.2f} | {row['ckq_rise_ps']:.1f} | "
            f"{row['ckq_fall_ps']:.1f} | {row['clock_cap_ff']:.3f} | {row['energy_fj']:.2f} | "
            f"{row['area_um2']:.2f} | {row['objective']:.4f} | {row['feasible']} |")


def plot(tuner, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    rows = [row for row in tuner.log.rows if row["status"] == "ok"]
    front = pareto_front(rows)
    figure, axes = pyplot.subplots(figsize=(6, 4.5))
    axes.scatter([row["clock_cap_ff"] for row in rows], [row["mismatch_pct"] for row in rows],
                 s=14, color="grey", label="evaluations")
    axes.scatter([row["clock_cap_ff"] for row in front], [row["mismatch_pct"] for row in front],
                 s=30, facecolors="none", edgecolors="tab:red", label="Pareto front")
    axes.scatter([tuner.start["clock_cap_ff"]], [tuner.start["mismatch_pct"]], marker="s",
                 color="tab:blue", label="start")
    axes.axhline(MISMATCH_LIMIT_PCT, color="tab:orange", linewidth=0.8)
    axes.set_xlabel("CLK capacitance (fF)")
    axes.set_ylabel("clock-to-Q mismatch (%)")
    axes.set_title(f"{tuner.space.cell} at {CORNER}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def keep(cell, number, out=None):
    """Writes one evaluation's widths into cells/CELL.widths.toml and cells/CELL.cdl."""
    out = Path(out or OUT / cell)
    knobs = space(cell)
    rows = read_log(out / "evals.csv")
    wanted = [row for row in rows if row.get("number") == str(number)]
    if not wanted:
        raise InputError(f"{measure.shown(out / 'evals.csv')} has no evaluation {number}")
    row = wanted[0]
    if row.get("status") != "ok":
        raise InputError(f"evaluation {number} {row.get('status')}: {row.get('message')}; "
                         "only a finished evaluation can be kept")
    first = [entry for entry in rows if entry.get("number") == "0"]
    try:
        widths = {key: round(float(row[key]) * 1000) for key in knobs.start}
        started = {key: round(float(first[0][key]) * 1000) for key in knobs.start} if first else {}
    except (KeyError, ValueError):
        raise InputError(f"{measure.shown(out / 'evals.csv')}: evaluation {number} lacks a "
                         "readable width of every device") from None
    if started != knobs.start:
        raise InputError(f"{measure.shown(out / 'evals.csv')} started from other widths than "
                         f"{measure.shown(knobs.path)}; run eftune tune again")

    # check the vector as the compiler would, before any file changes
    _, keys, band = build_module.generator(cell)
    template = template_module.load()
    text = knobs.path.read_text()
    kept = replace_widths(text, widths, knobs.path)
    scratch = out / "kept.widths.toml"
    scratch.write_text(kept)
    widths_module.load(scratch, keys, template, band)
    schematic = netlist_module.write_widths(CELLS / f"{cell}.cdl", widths, template)

    knobs.path.write_text(kept)
    (CELLS / f"{cell}.cdl").write_text(schematic)
    return knobs.path, CELLS / f"{cell}.cdl"


def replace_widths(text, widths, path):
    """The widths file with the values of its [widths] table replaced, all else kept."""
    lines = text.splitlines(keepends=True)
    table = None
    seen = set()
    for index, line in enumerate(lines):
        header = re.match(r"\s*\[([^\]]+)\]", line)
        if header:
            table = header.group(1).strip()
            continue
        entry = re.match(r"(\s*)([A-Za-z_0-9]+)(\s*=\s*)([0-9.]+)(.*)$", line, re.S)
        if table == "widths" and entry and entry.group(2) in widths:
            key = entry.group(2)
            lines[index] = (entry.group(1) + key + entry.group(3) + um(widths[key])
                            + entry.group(5))
            seen.add(key)
    missing = [key for key in widths if key not in seen]
    if missing:
        raise InputError(f"{path}: no line for widths.{missing[0]} to replace")
    return "".join(lines)


def command(args):
    if args.keep is not None:
        if args.goal or args.budget is not None:
            raise InputError("--keep takes no --goal or --budget")
        widths_path, cdl_path = keep(args.cell, args.keep)
        print(f"{args.cell}: evaluation {args.keep} written to {measure.shown(widths_path)} and "
              f"{measure.shown(cdl_path)}; rebuild the layouts and views")
        return 0
    if args.goal is None or args.budget is None:
        raise InputError("name --goal balance and --budget N, or --keep K")
    if args.goal not in GOALS:
        raise InputError(f"unknown goal {args.goal}; known goals: {', '.join(GOALS)}")

    began = time.monotonic()
    tuner = tune(args.cell, args.budget, args.seed, args.workers)
    wall_s = time.monotonic() - began
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    command_line = (f"eftune tune {args.cell} --goal {args.goal} --budget {args.budget} "
                    f"--seed {args.seed} --workers {args.workers}")
    text = report(tuner, command_line, cpu_s, wall_s)
    REPORTS.mkdir(parents=True, exist_ok=True)
    path = REPORTS / f"{args.cell}.md"
    path.write_text(text)
    plot(tuner, tuner.out / "evals.png")
    print(text, end="")
    print(f"written {measure.shown(path)}, {measure.shown(tuner.out / 'evals.png')}")
    return 0
