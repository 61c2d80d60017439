import re
from dataclasses import dataclass
from pathlib import Path

from eftune.errors import InputError

NFET = "sky130_fd_pr__nfet_01v8"
NFET_NARROW = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


def spice_number(text):
    """A SPICE number with an optional scale suffix (2.1e-17, 5f, 11n); ValueError otherwise."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def micrometres(text):
    """A device size as the kit's netlists write it, in um with an optional u."""
    match = re.fullmatch(r"([0-9.eE+-]+)u?", text)
    if not match:
        raise ValueError(f"not a size in um: {text!r}")
    return float(match.group(1))


def nfet_model(width_nm, template=None):
    """The model an nfet of this width simulates as: the plain one has no bin under 0.42 um."""
    from eftune import template as template_module

    template = template or template_module.load()
    return NFET_NARROW if width_nm < template.nm("devices", "nfet_narrow_below") else NFET


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width_nm: int
    length_nm: int
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    line: int


def _length(text, path, number):
    try:
        return round(micrometres(text) * 1000)
    except ValueError:
        raise InputError(f"{path}:{number}: cannot read the length {text!r}") from None


def read_cdl(path):
    """Reads the one subcircuit of a cell's CDL."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None

    subckt = None
    ended = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if subckt or len(words) < 2:
                raise InputError(f"{path}:{number}: unexpected .subckt line")
            subckt = Subckt(words[1], words[2:], [], number)
        elif head == ".ends":
            if not subckt:
                raise InputError(f"{path}:{number}: .ends before .subckt")
            ended = True
        elif head.startswith("m") and subckt and not ended:
            params = {}
            for word in words[6:]:
                key, sep, value = word.partition("=")
                if not sep:
                    raise InputError(f"{path}:{number}: cannot read {word!r}")
                params[key.lower()] = value
            if len(words) < 6 or "w" not in params or "l" not in params:
                raise InputError(f"{path}:{number}: a device needs four nodes, a model, w and l")
            subckt.devices.append(Device(words[0], *words[1:6], _length(params["w"], path, number),
                                         _length(params["l"], path, number), number))
        else:
            raise InputError(f"{path}:{number}: cannot read {line!r}")
    if not subckt or not ended:
        raise InputError(f"{path}: no complete .subckt")
    return subckt


def size_text(width_nm):
    """A width in um as the cells' CDL writes it: two decimals, three off the 0.01 um grid."""
    return f"{width_nm / 1000:.2f}" if width_nm % 10 == 0 else f"{width_nm / 1000:.3f}"


def write_widths(source_path, widths_nm, template=None):
    """The text of a cell's CDL with each device at its key's width in nm, and each nfet under
    the model of its width. Every other character of the file stays as it is."""
    from eftune import template as template_module
    from eftune import widths as widths_module

    path = Path(source_path)
    template = template or template_module.load()
    subckt = read_cdl(path)

    # devices and keys pair up
    names = {device.name for device in subckt.devices}
    for device in subckt.devices:
        if device.name not in widths_nm:
            raise InputError(f"{path}:{device.line}: {device.name} has no key in the widths")
    for key in widths_nm:
        if key not in names:
            raise InputError(f"{path}:{subckt.line}: .subckt {subckt.name} has no device {key} "
                             f"for widths.{key}")

    lines = path.read_text().splitlines(keepends=True)
    for device in subckt.devices:
        where = f"{path}:{device.line}"
        width = widths_nm[device.name]
        nfet = device.model in (NFET, NFET_NARROW)
        if nfet and widths_module.refused(device.name, width, template):
            raise InputError(f"{where}: {device.name} at w={width / 1000:g} um is refused: "
                             f"{widths_module.refusal(template)}")

        # words at odd places, the blanks between them at even ones
        raw = lines[device.line - 1]
        body = raw.rstrip("\r\n")
        parts = re.split(r"(\S+)", body)
        if nfet:
            parts[11] = nfet_model(width, template)
        for place in range(13, len(parts), 2):
            key, sep, _ = parts[place].partition("=")
            if sep and key.lower() == "w":
                parts[place] = f"{key}={size_text(width)}"
        lines[device.line - 1] = "".join(parts) + raw[len(body):]
    return "".join(lines)


def check_against_widths(subckt, widths, path="CDL"):
    """Every device of the CDL has its key's width, and every nfet the model of its width."""
    from eftune import template as template_module

    template = template_module.load()
    problems = []
    names = {d.name for d in subckt.devices}
    for key in widths:
        if key not in names:
            problems.append(f"{path}: no device {key} for widths.{key}")
    for device in subckt.devices:
        if device.name not in widths:
            problems.append(f"{path}:{device.line}: {device.name} has no key in the widths file")
            continue
        if device.width_nm != widths[device.name]:
            problems.append(f"{path}:{device.line}: {device.name} w={device.width_nm / 1000} um, "
                            f"the widths file says {widths[device.name] / 1000} um")
        if device.model in (NFET, NFET_NARROW) and device.model != nfet_model(device.width_nm, template):
            problems.append(f"{path}:{device.line}: {device.name} at w={device.width_nm / 1000} um "
                            f"must be {nfet_model(device.width_nm, template)}")
        if device.model not in (NFET, NFET_NARROW, PFET):
            problems.append(f"{path}:{device.line}: {device.name} is a {device.model}, "
                            "which the template does not allow")
    return problems
