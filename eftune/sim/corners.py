import tomllib
from pathlib import Path
from dataclasses import dataclass

from eftune.errors import InputError
from eftune.template import ROOT

LIMITS = ROOT / "signoff" / "eftune.limits.toml"
# the specification's third corner, which make ff adds
EXTRA = ROOT / "signoff" / "eftune-ff.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS, extra=EXTRA):
    """The corners that sign-off judges, in the order the limits file gives them, then the
    corners that only make ff adds."""
    known = {}
    for source in (path, extra):
        if source is None or (source == extra and not Path(source).is_file()):
            continue
        with open(source, "rb") as handle:
            table = tomllib.load(handle)
        for entry in table.get("corner", []):
            if "process" in entry:
                known[entry["name"]] = Corner(entry["name"], entry["process"],
                                              float(entry["vdd"]), float(entry["temp"]))
    return known


def corner(name, path=LIMITS, extra=EXTRA):
    known = corners(path, extra)
    if name not in known:
        raise InputError(f"unknown corner {name}; known corners: {', '.join(known)}")
    return known[name]
