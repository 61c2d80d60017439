import re
import tomllib
from pathlib import Path

import pytest

from eftune import template as template_module

CASES = Path(__file__).resolve().parent / "cases"


def um(value):
    return f"{value:.2f}"


def test_show_prints_the_file(eftune):
    code, out, err = eftune("template", "show")
    assert code == 0, err
    data = tomllib.loads(template_module.DEFAULT.read_text())
    tracks, site, rails, devices = data["tracks"], data["site"], data["rails"], data["devices"]

    # one line per topic: a label, then its numbers
    printed = dict(re.split(r"\s{2,}", line.strip(), maxsplit=1) for line in out.splitlines()[1:])
    assert printed["tracks"] == f"{tracks['count']} x {um(tracks['pitch'])} um"
    assert printed["row height"] == f"{um(site['height'])} um"
    assert printed["site"].startswith(f"{site['name']}, {um(site['width'])} x {um(site['height'])} um")
    assert f"{um(rails['width'])} um wide" in printed["rails"]
    assert printed["horizontal tracks"] == (f"y = {um(tracks['first'])} + {um(tracks['pitch'])} k "
                                            f"(k = 0 to {tracks['count'] - 1})")
    pin_y = tracks["first"] + data["pins"]["row"] * tracks["pitch"]
    assert printed["pins"].endswith(f"row y = {um(pin_y)} um")
    assert printed["nfet band"] == f"y = {um(devices['nfet_bottom'])} to {um(devices['nfet_top'])} um"
    assert printed["pfet band"] == f"y = {um(devices['pfet_bottom'])} to {um(devices['pfet_top'])} um"
    assert f"W >= {um(devices['nfet_min_width'])} um" in printed["devices"]
    assert f"W >= {um(devices['pfet_min_width'])} um" in printed["devices"]
    assert f"L = {um(devices['length'])} um" in printed["devices"]

    # the committed template, written out
    for text in ("12 x 0.34 um", "4.08 um", "eftune12t, 0.46 x 4.08 um", "0.48 um wide"):
        assert text in out


@pytest.mark.parametrize("case, words", [
    ("template_missing_pitch.toml", ["tracks.pitch is missing"]),
    ("template_garbled.toml", ["line 11"]),
    ("template_short_row.toml", ["11 tracks of 0.34 um", "4.08 um"]),
    ("template_pitch_text.toml", ["tracks.pitch = '0.34' is not a number"]),
    ("template_missing_refused_width.toml", ["devices.nfet_refused_width is missing"]),
])
def test_refused(eftune, case, words):
    path = CASES / case
    code, out, err = eftune("template", "show", "--template", path)
    assert code == 2
    assert out == ""
    assert str(path) in err
    for word in words:
        assert word in err
