import tomllib
from dataclasses import dataclass

from eftune.errors import InputError
from eftune.template import ROOT

LIMITS = ROOT / "signoff" / "eftune.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The corners that sign-off judges, in the order the limits file gives them."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]))
            for entry in table.get("corner", [])}


def corner(name, path=LIMITS):
    known = corners(path)
    if name not in known:
        raise InputError(f"unknown corner {name}; known corners: {', '.join(known)}")
    return known[name]
