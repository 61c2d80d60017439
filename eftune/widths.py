import tomllib
from pathlib import Path

from eftune.errors import InputError

GRID_NM = 5


def device_kind(key):
    if key.startswith("MN"):
        return "nfet"
    if key.startswith("MP"):
        return "pfet"
    raise InputError(f"device key {key} starts with neither MN nor MP")


def limits(template):
    dev = template["devices"]
    return {
        "nfet": (template.nm("devices", "nfet_min_width"),
                 template.nm("devices", "nfet_top") - template.nm("devices", "nfet_bottom"),
                 dev["nfet_min_width"]),
        "pfet": (template.nm("devices", "pfet_min_width"),
                 template.nm("devices", "pfet_top") - template.nm("devices", "pfet_bottom"),
                 dev["pfet_min_width"]),
    }


def load(path, keys, template, band=None):
    """Reads and checks a width vector for the devices `keys`; returns {key: width in nm}.

    `band` may narrow the template's diffusion bands for a cell, in nm, by device kind or
    by key (a key's own entry wins).
    """
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: no such widths file") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None

    length = data.get("length")
    wanted = template["devices"]["length"]
    if length is None:
        raise InputError(f"{path}: length is missing, the template needs {wanted} um")
    if not isinstance(length, (int, float)) or isinstance(length, bool) \
            or abs(length * 1000 - round(wanted * 1000)) > 1e-6:
        raise InputError(f"{path}: length = {length} um, the template allows only {wanted} um")

    unknown_tables = set(data) - {"length", "widths", "tune"}
    if unknown_tables:
        raise InputError(f"{path}: unknown key {sorted(unknown_tables)[0]}")
    widths = data.get("widths")
    if not isinstance(widths, dict):
        raise InputError(f"{path}: table [widths] is missing")

    for key in keys:
        if key not in widths:
            raise InputError(f"{path}: widths.{key} is missing")
    for key in widths:
        if key not in keys:
            raise InputError(f"{path}: widths.{key} = {widths[key]} is unknown, "
                             f"the cell has {', '.join(keys)}")

    # tuner knobs name the devices they move
    tune = data.get("tune", {})
    if not isinstance(tune, dict):
        raise InputError(f"{path}: tune must be a table of knobs")
    for knob, moved in tune.items():
        if not isinstance(moved, list) or not moved or not all(isinstance(k, str) for k in moved):
            raise InputError(f"{path}: tune.{knob} must list device keys")
        for key in moved:
            if key not in keys:
                raise InputError(f"{path}: tune.{knob} moves {key}, which the cell does not have")

    ranges = drawable(keys, template, band)
    result = {}
    for key in keys:
        value = widths[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise InputError(f"{path}: widths.{key} = {value!r} is not a number in um")
        value_nm = value * 1000
        if abs(value_nm - round(value_nm)) > 1e-6 or round(value_nm) % GRID_NM:
            raise InputError(f"{path}: widths.{key} = {value} um is off the 0.005 um grid")
        value_nm = round(value_nm)
        kind = device_kind(key)
        least, most = ranges[key]
        if value_nm < least:
            raise InputError(f"{path}: widths.{key} = {value} um is under the {kind} minimum "
                             f"of {least / 1000:g} um")
        if value_nm > most:
            raise InputError(f"{path}: widths.{key} = {value} um does not fit the diffusion band "
                             f"of {most / 1000} um")
        if refused(key, value_nm, template):
            raise InputError(f"{path}: widths.{key} = {value} um is refused: {refusal(template)}")
        result[key] = value_nm
    return result


def refused(key, width_nm, template):
    """True for an nfet at the width that Magic extracts as a model with no bin for it."""
    return device_kind(key) == "nfet" and width_nm == template.nm("devices", "nfet_refused_width")


def refusal(template):
    """Why refused() refuses a width, for an error message."""
    devices = template["devices"]
    width = template.nm("devices", "nfet_refused_width")
    return (f"Magic extracts a {width / 1000:g} um nfet as {devices['nfet']}, which has no model "
            f"under {devices['nfet_narrow_below']:g} um; use {(width - GRID_NM) / 1000:g} or "
            f"{(width + GRID_NM) / 1000:g}")


def drawable(keys, template, band=None):
    """{key: (least, widest)} in nm: the device minimum and the widest W the cell can draw."""
    bounds = limits(template)
    ranges = {}
    for key in keys:
        kind = device_kind(key)
        least, most, _ = bounds[kind]
        if band:
            most = min(most, band.get(key, band[kind]))
        ranges[key] = (least, most)
    return ranges


def tune_table(path):
    """The [tune] table of a widths file: {knob: [keys]}, as load() has checked it."""
    data = tomllib.loads(Path(path).read_text())
    return dict(data.get("tune", {}))


def knob_range(knob_keys, widths, ranges):
    """Least and greatest offset in nm that moves every key of a knob together and keeps each
    within its drawable range, so the knob is bounded by the tightest of its keys."""
    low = max(ranges[key][0] - widths[key] for key in knob_keys)
    high = min(ranges[key][1] - widths[key] for key in knob_keys)
    if low > high:
        raise InputError(f"keys {', '.join(knob_keys)} have no common offset that every one "
                         "of them can draw")
    return low, high
