import dataclasses
import json
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from eftune import pdk
from eftune.errors import InputError, ToolError
from eftune.template import ROOT

DESIGNS = ("johnson8",)
CELLS = ("INVX1", "BUFX2", "DFFRX1", "DFFSRX1", "TAP", "FILL1")
FILLER = "FILL1"
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
SITE_LEF = "views/lef/eftune12t_site.lef"

STAT_CELL = re.compile(r"^\s*(\d+)\s+[\d.]+\s+(\S+)\s*$")
CHIP_AREA = re.compile(r"^\s*Chip area for module '\\?(\S+)':\s*([\d.]+)")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
WIRE_LENGTH = re.compile(r"^Total wire length = ([\d.]+) um")
ROW = re.compile(r"^ROW\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)")
UNITS = re.compile(r"^UNITS DISTANCE MICRONS (\d+)")
COMPONENT = re.compile(r"^-\s+(\S+)\s+(\S+)")
SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)")


@dataclass
class Block:
    design: str
    folder: Path
    seconds: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


def folder(design):
    return ROOT / "build" / design


def check_design(design):
    if design not in DESIGNS:
        raise InputError(f"no block {design!r}; the blocks are {', '.join(DESIGNS)}")
    return design


def _run(command, what, log, env=None):
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, env=env)
    except FileNotFoundError:
        raise ToolError(f"{command[0]} is not on PATH, so {what} cannot run") from None
    if result.returncode != 0:
        lines = [line for line in result.stdout.splitlines() if line.strip()]
        if log.is_file():
            lines += [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
        errors = [line for line in lines if "ERROR" in line or "rror:" in line]
        last = (errors or lines or ["no output"])[-1].strip()
        raise ToolError(f"{what} exited {result.returncode}: {last} (log {log.relative_to(ROOT)})")
    return result.stdout


# synthesis

def read_stat(text, design):
    """Cells by kind and the Liberty area from the last `stat -liberty` of a Yosys log."""
    start = text.rfind(f"=== {design} ===")
    if start < 0:
        raise ToolError(f"the Yosys log holds no statistics of {design}")
    cells = {}
    total = None
    area = None
    for line in text[start:].splitlines()[1:]:
        match = STAT_CELL.match(line)
        if match and match.group(2) == "cells":
            total = int(match.group(1))
        elif match and total is not None:
            cells[match.group(2)] = int(match.group(1))
            continue
        match = CHIP_AREA.match(line)
        if match:
            area = float(match.group(2))
            break
    if area is None:
        raise ToolError(f"the Yosys statistics of {design} end without a chip area")
    if not cells or sum(cells.values()) != total:
        raise ToolError(f"the Yosys statistics of {design} list {sum(cells.values())} cells by "
                        f"kind against a total of {total}")
    foreign = sorted(name for name in cells if name not in CELLS)
    if foreign:
        raise ToolError(f"synthesis left {', '.join(foreign)}, which is no cell of the library")
    return cells, area


def synthesise(block, jobs):
    log = block.folder / "yosys.log"
    scratch = block.folder / "tmp"
    scratch.mkdir(parents=True, exist_ok=True)
    # Yosys caches converted Liberty files under TMPDIR, and each block keeps its own
    env = dict(os.environ, TMPDIR=str(scratch))
    _run(["yosys", "-q", "-l", str(log), f"flow/{block.design}.ys"], "yosys", log, env)
    cells, area = read_stat(log.read_text(), block.design)
    # the flow places TAP and FILL1; synthesis maps the rest
    check_uses(cells, [cell for cell in CELLS if cell not in ("TAP", FILLER)],
               f"the mapped {block.design}")
    block.figures["mapped"] = cells
    block.figures["mapped_area_um2"] = area
    kinds = ", ".join(f"{count} {name}" for name, count in sorted(cells.items(), key=lambda i: -i[1]))
    return f"{sum(cells.values())} cells ({kinds}), {area:.1f} um2"


# place and route

def read_route_log(text):
    """Total wire length in um from an OpenROAD log whose detailed route ended clean."""
    violations = VIOLATIONS.findall(text)
    if not violations:
        raise ToolError("the OpenROAD log holds no count of detailed-route violations")
    if int(violations[-1]):
        raise ToolError(f"detailed routing left {violations[-1]} violations")
    lengths = [float(match.group(1)) for match in map(WIRE_LENGTH.match, text.splitlines()) if match]
    if not lengths:
        raise ToolError("the OpenROAD log holds no total wire length")
    return lengths[-1]


def check_uses(kinds, needed, what):
    missing = [cell for cell in needed if not kinds.get(cell)]
    if missing:
        raise ToolError(f"{what} does not use {', '.join(missing)}")


def macro_sizes(paths):
    """Width and height of each MACRO and SITE in these LEF files, in um."""
    sizes = {}
    for path in paths:
        macro = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if words[:1] in (["MACRO"], ["SITE"]) and len(words) == 2:
                macro = words[1]
            match = SIZE.match(line)
            if match and macro:
                sizes[macro] = (float(match.group(1)), float(match.group(2)))
                macro = None
    return sizes


def read_def(text, sizes):
    """Core area from the rows, and instances by kind, from a placed DEF."""
    units = None
    for line in text.splitlines():
        units = UNITS.match(line)
        if units:
            break
    if not units:
        raise ToolError("the DEF gives no UNITS DISTANCE MICRONS")
    per_um = int(units.group(1))

    core = 0.0
    rows = 0
    for line in text.splitlines():
        match = ROW.match(line)
        if not match:
            continue
        site, count, repeat, step = match.group(1), int(match.group(4)), int(match.group(5)), \
            int(match.group(6))
        if site not in sizes:
            raise ToolError(f"the DEF's rows are on site {site}, whose size is unknown")
        core += count * repeat * step / per_um * sizes[site][1]
        rows += 1
    if not rows:
        raise ToolError("the DEF holds no ROW")

    start = text.find("\nCOMPONENTS ")
    end = text.find("\nEND COMPONENTS")
    if start < 0 or end < 0:
        raise ToolError("the DEF holds no COMPONENTS section")
    kinds = {}
    for line in text[start:end].splitlines()[1:]:
        match = COMPONENT.match(line.strip())
        if match:
            kinds[match.group(2)] = kinds.get(match.group(2), 0) + 1
    unknown = sorted(kind for kind in kinds if kind not in sizes)
    if unknown:
        raise ToolError(f"the DEF places {', '.join(unknown)}, whose size is unknown")
    return rows, core, kinds


def lef_files():
    return [pdk.kit_root() / TECH_LEF, ROOT / SITE_LEF] + [ROOT / "views" / "lef" / f"{cell}.lef"
                                                         for cell in CELLS]


def place_and_route(block, jobs):
    log = block.folder / "openroad.log"
    env = dict(os.environ, EFTUNE_JOBS=str(jobs))
    _run(["openroad", "-exit", "-no_init", "-log", str(log), f"flow/{block.design}.tcl"],
         "openroad", log, env)
    wire = read_route_log(log.read_text())

    sizes = macro_sizes([ROOT / SITE_LEF] + lef_files()[2:])
    rows, core, kinds = read_def((block.folder / "final.def").read_text(), sizes)
    used = sum(count * sizes[kind][0] * sizes[kind][1] for kind, count in kinds.items()
               if kind != FILLER)
    check_uses(kinds, CELLS, f"the routed {block.design}")
    block.figures.update(placed=kinds, rows=rows, core_area_um2=round(core, 3),
                         cell_area_um2=round(used, 3), utilisation_pct=round(100 * used / core, 1),
                         wire_length_um=wire, route_violations=0)
    return (f"{sum(kinds.values())} instances in {rows} rows, core {core:.1f} um2, "
            f"utilisation {100 * used / core:.1f} %, wire {wire:.0f} um, 0 violations")


# GDS

def stream(block, jobs):
    gds = block.folder / "final.gds"
    gds.unlink(missing_ok=True)
    cell_gds = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS]
    absent = [str(path.relative_to(ROOT)) for path in cell_gds if not path.is_file()]
    if absent:
        raise ToolError(f"{', '.join(absent)} not built; run make layouts first")
    command = [sys.executable, "flow/def2gds.py", str(block.folder / "final.def"), str(gds),
               block.design, *map(str, lef_files()), "--", *map(str, cell_gds)]
    _run(command, "flow/def2gds.py", block.folder / "final.def")
    if not gds.is_file():
        raise ToolError(f"flow/def2gds.py exited 0 but wrote no {gds.relative_to(ROOT)}")
    return f"{gds.relative_to(ROOT)}, {gds.stat().st_size} bytes"


# timing

def timer(corner_name):
    def time_block(block, jobs):
        from eftune import sta

        timing = sta.run(corner_name, block.folder.relative_to(ROOT))
        block.figures[f"sta_{corner_name}"] = dataclasses.asdict(timing)
        return sta.summary_line(timing).removeprefix(f"sta {corner_name}: ")
    return time_block


STA_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
STAGES = (("synth", synthesise), ("place and route", place_and_route), ("gds", stream),
          *((f"sta {corner.split('_')[0]}", timer(corner)) for corner in STA_CORNERS))


def run(design, jobs, stages=STAGES, echo=print):
    block = Block(check_design(design), folder(design))
    block.folder.mkdir(parents=True, exist_ok=True)
    pdk.kit_root()
    started = time.monotonic()
    for name, stage in stages:
        begun = time.monotonic()
        text = stage(block, jobs)
        block.seconds[name] = round(time.monotonic() - begun, 1)
        echo(f"{design}: {name:<16}{text} ({block.seconds[name]:.1f} s)")
    block.seconds["total"] = round(time.monotonic() - started, 1)
    block.figures["cores"] = os.cpu_count()
    block.figures["seconds"] = block.seconds
    (block.folder / "block.json").write_text(json.dumps(block.figures, indent=1, sort_keys=True) + "\n")
    echo(f"{design}: done in {block.seconds['total']:.1f} s on {os.cpu_count()} cores; "
         f"figures in {(block.folder / 'block.json').relative_to(ROOT)}")
    return block


def command(args):
    run(args.design, args.jobs)
    return 0
