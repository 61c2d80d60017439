"""Paths as the project shows them, file digests, and the freshness of an extracted netlist: below
the stages that measure and characterise."""

import hashlib
from pathlib import Path

from eftune.errors import InputError
from eftune.template import ROOT

LAYOUTS = ROOT / "build" / "mag"


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def check_fresh(cell_name, netlist):
    """Refuses an extracted netlist whose layout is missing or newer."""
    layout = LAYOUTS / f"{cell_name}.mag"
    if not layout.is_file():
        raise InputError(f"{shown(layout)} does not exist, so {shown(netlist)} cannot be "
                         f"checked against it; run eftune build {cell_name} and eftune extract")
    if layout.stat().st_mtime > netlist.stat().st_mtime:
        raise InputError(f"{shown(netlist)} is older than {shown(layout)}; run eftune extract")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
