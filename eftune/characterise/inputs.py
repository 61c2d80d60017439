"""The inputs of one cell's characterisation at one corner, and figures that still match them."""

import ast
import functools
import hashlib
import json
import re
import shlex
import shutil
import subprocess
import threading
from pathlib import Path

import eftune
from eftune import pdk, registry, template
from eftune.errors import InputError, ToolError
from eftune.files import sha256, shown
from eftune.sim import deck

PACKAGE = Path(eftune.__file__).resolve().parent
CHARACTERISER = "eftune.characterise.jobs"
WIDTHS = template.ROOT / "cells"
INCLUDE = re.compile(r"\s*\.(include|inc|lib)(\s.*)?$", re.IGNORECASE)
# ngspice -v also prints a banner, copyright lines, addresses and its build date
VERSION_LINES = ("ngspice-", "Compiled with")
VERSION_LOCK = threading.Lock()


def record(job):
    """{input name: sha256} of every input that the job's figures depend on."""
    corner = job.corner
    found = {"cell": text_digest(job.cell),
             "corner name": text_digest(corner.name),
             "corner process": text_digest(corner.process),
             "corner vdd": text_digest(repr(corner.vdd)),
             "corner temp": text_digest(repr(corner.temp))}
    if registry.CELLS[job.cell].has_logic:
        netlist = job.netlist
        if not netlist.is_file():
            raise InputError(f"{shown(netlist)} does not exist; run eftune extract")
        found["netlist"] = sha256(netlist)

    # the area comes from drawing the cell
    widths = WIDTHS / f"{job.cell}.widths.toml"
    for name, path in (("widths", widths), ("template", template.DEFAULT)):
        if not path.is_file():
            raise InputError(f"{shown(path)} does not exist")
        found[name] = sha256(path)

    kit = pdk.kit_root().resolve()
    for path in model_files(corner):
        name = path.relative_to(kit) if path.is_relative_to(kit) else path
        found[f"model {name}"] = sha256(path)
    found["deck settings"] = text_digest("\n".join(deck.SWITCHES + deck.SPICEINIT))
    found["ngspice"] = text_digest(ngspice_version())
    found["index transition_ns"] = text_digest(json.dumps(registry.TRANSITIONS_NS))
    found["index load_pf"] = text_digest(json.dumps(registry.LOADS_PF))
    found["index constraint_ns"] = text_digest(json.dumps(registry.CONSTRAINT_TRANSITIONS_NS))
    for path in module_files(PACKAGE):
        found[f"module {path.relative_to(PACKAGE.parent)}"] = sha256(path)
    return found


def fresh(job):
    """The job's stored figures if they were made from the inputs found now, else None."""
    try:
        stored = json.loads(job.json_path.read_text())
    except (FileNotFoundError, UnicodeDecodeError, json.JSONDecodeError):
        return None
    if not isinstance(stored, dict) or "inputs" not in stored:
        return None
    return stored if stored["inputs"] == record(job) else None


def text_digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def model_files(corner):
    """Every file that the corner's deck loads, each once, in the order first named."""
    deck_lines = [(None, number, line) for number, line in enumerate(deck.model_lines(corner), 1)]
    found = {}
    pending = deck_lines[::-1]
    while pending:
        including, number, line = pending.pop()
        name = included_name(line, including, number)
        if name is None:
            continue
        path = Path(name) if including is None else including.parent / name
        if not path.is_file():
            raise InputError(f"{place(including, number)}: {name} does not exist")
        path = path.resolve()
        if path in found:
            continue
        found[path] = True
        lines = path.read_text().splitlines()
        pending += reversed([(path, number, line) for number, line in enumerate(lines, 1)])
    return list(found)


def included_name(line, including, number):
    """The file named by an include or library line, or None for any other line."""
    match = INCLUDE.match(line)
    if not match:
        return None
    try:
        words = shlex.split(match.group(2) or "")
    except ValueError:
        words = None
    keyword = match.group(1).lower()
    # ".lib SECTION" alone opens a section of a library file
    if keyword == "lib" and words is not None and len(words) == 1:
        return None
    if words is None or len(words) != (2 if keyword == "lib" else 1):
        raise InputError(f"{place(including, number)}: cannot read {line.strip()!r}")
    return words[0]


def place(including, number):
    return f"{shown(including) if including else 'the model lines of deck'}:{number}"


def ngspice_version():
    program = shutil.which("ngspice")
    if not program:
        raise ToolError("ngspice is not on PATH")
    # jobs run in threads, and the lock keeps them to one ngspice -v
    with VERSION_LOCK:
        return _version(program)


@functools.cache
def _version(program):
    try:
        done = subprocess.run([program, "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ToolError(f"{program} -v: {error}") from None
    if done.returncode:
        raise ToolError(f"{program} -v exited with status {done.returncode}")
    lines = [line.strip("* \t") for line in done.stdout.splitlines()]
    kept = [line for line in lines if line.startswith(VERSION_LINES)]
    if not any(line.startswith(VERSION_LINES[0]) for line in kept):
        raise ToolError(f"{program} -v printed no version line")
    return "\n".join(kept)


@functools.cache
def module_files(package):
    """Sources of every module of the package that the characteriser imports, at any depth and
    from inside functions too, sorted."""
    found = set()
    pending = [CHARACTERISER]
    while pending:
        module = pending.pop()
        parts = module.split(".")
        for depth in range(1, len(parts) + 1):
            path = module_path(package, parts[:depth])
            if path is None:
                raise InputError(f"no source for module {'.'.join(parts[:depth])} under {package}")
            if path not in found:
                found.add(path)
                pending += imported(path, ".".join(parts[:depth]), package)
    return sorted(found)


def module_path(package, parts):
    folder = package.joinpath(*parts[1:])
    for path in (folder / "__init__.py", folder.with_suffix(".py")):
        if path.is_file():
            return path
    return None


def imported(path, module, package):
    """Names of the package's modules that a source file imports."""
    tree = ast.parse(path.read_text(), filename=str(path))
    home = module.split(".") if path.name == "__init__.py" else module.split(".")[:-1]
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names if alias.name.split(".")[0] == package.name]
        elif isinstance(node, ast.ImportFrom):
            base = node.module.split(".") if node.module else []
            if node.level:
                base = home[:len(home) - node.level + 1] + base
            if base[0] != package.name:
                continue
            names.append(".".join(base))
            # "from package import name" imports a module when the name is one
            names += [".".join(base + [alias.name]) for alias in node.names
                      if module_path(package, base + [alias.name]) is not None]
    return names
