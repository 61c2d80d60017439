import re

from eftune.netlist import read_cdl

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


def spice_number(text):
    """A SPICE number with an optional scale suffix (2.1e-17, 5f, 11n)."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def schematic_spice(cdl_path):
    """The CDL's subcircuit for ngspice, with each kit device called as the subcircuit it is."""
    subckt = read_cdl(cdl_path)
    lines = [f"* {subckt.name} from {cdl_path}", f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        nodes = " ".join([device.drain, device.gate, device.source, device.body])
        lines.append(f"X{device.name} {nodes} {device.model} "
                     f"w={device.width_nm / 1000:g} l={device.length_nm / 1000:g}")
    lines.append(f".ends {subckt.name}")
    return "\n".join(lines) + "\n"
