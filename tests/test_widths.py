from pathlib import Path

import tomllib

import klayout.db as kdb
import pytest

from eftune import widths as widths_module
from eftune.errors import InputError

CASES = Path(__file__).resolve().parent / "cases"

# file, then the key, value and limit that stderr must name
REFUSED = [
    ("widths_nfet_0355.toml", ["widths.MN", "0.355", "0.36 um"]),
    ("widths_nfet_0415.toml", ["widths.MN = 0.415 um is refused", "as nfet_01v8",
                               "no model under 0.42 um", "use 0.41 or 0.42"]),
    ("widths_pfet_0415.toml", ["widths.MP", "0.415", "0.42 um"]),
    ("widths_nfet_1275.toml", ["widths.MN", "1.275", "1.27 um"]),
    ("widths_pfet_1435.toml", ["widths.MP", "1.435", "1.43 um"]),
    ("widths_length_018.toml", ["length", "0.18", "0.15 um"]),
    ("widths_length_01504.toml", ["length", "0.1504", "0.15 um"]),
    ("widths_off_grid.toml", ["widths.MN", "0.523", "0.005 um"]),
    ("widths_missing_key.toml", ["widths.MP", "missing"]),
    ("widths_unknown_key.toml", ["widths.MX", "0.52", "MN, MP"]),
    ("widths_garbled.toml", ["line 3"]),
]

# file, then the nfet and pfet W in nm
ACCEPTED = [
    ("widths_nfet_0360.toml", 360, 840),
    ("widths_nfet_0410.toml", 410, 840),
    ("widths_nfet_0420.toml", 420, 840),
    ("widths_pfet_0420.toml", 520, 420),
    ("widths_nfet_1270.toml", 1270, 840),
    ("widths_pfet_1430.toml", 520, 1430),
]


@pytest.mark.parametrize("case, words", REFUSED, ids=[c for c, _ in REFUSED])
def test_refused(eftune, tmp_path, case, words):
    path = CASES / case
    code, out, err = eftune("build", "INVX1", "--widths", path, "--out", tmp_path)
    assert code == 2, out + err
    assert str(path) in err
    message = err.replace(str(path), "")
    for word in words:
        assert word in message
    assert list(tmp_path.iterdir()) == []


def test_unknown_cell(eftune, tmp_path):
    code, out, err = eftune("build", "NAND2", "--widths", CASES / "widths_nand2.toml",
                            "--out", tmp_path)
    assert code == 2, out + err
    assert "unknown cell NAND2" in err
    assert list(tmp_path.iterdir()) == []


def test_refused_on_one_line(eftune, tmp_path):
    path = CASES / "widths_nfet_0415.toml"
    code, out, err = eftune("build", "INVX1", "--widths", path, "--out", tmp_path)
    assert code == 2, out + err
    assert any(str(path) in line and "widths.MN = 0.415 um" in line and "use 0.41 or 0.42" in line
               for line in err.splitlines())


def test_pfet_0415_meets_the_minimum_first(eftune, tmp_path):
    from eftune import template

    assert not widths_module.refused("MP", 415, template.load())
    code, out, err = eftune("build", "INVX1", "--widths", CASES / "widths_pfet_0415.toml",
                            "--out", tmp_path)
    assert code == 2, out + err
    assert "under the pfet minimum of 0.42 um" in err
    assert "Magic" not in err


@pytest.mark.parametrize("key, width, expected", [
    ("MN", 415, True), ("MN_Q", 415, True), ("MN", 410, False), ("MN", 420, False),
    ("MP", 415, False), ("MP_Q", 415, False),
])
def test_refused_helper(key, width, expected):
    from eftune import template

    assert widths_module.refused(key, width, template.load()) is expected


@pytest.mark.parametrize("case, nfet, pfet", ACCEPTED, ids=[c for c, _, _ in ACCEPTED])
def test_accepted(eftune, tmp_path, case, nfet, pfet):
    code, out, err = eftune("build", "INVX1", "--widths", CASES / case, "--out", tmp_path)
    assert code == 0, err
    assert (tmp_path / "mag" / "INVX1.mag").is_file()
    gds = tmp_path / "gds" / "INVX1.gds"
    assert gds.is_file()

    # one diffusion box per device, as tall as its W
    layout = kdb.Layout()
    layout.read(str(gds))
    diff = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(65, 20))).merged()
    heights = sorted(polygon.bbox().height() for polygon in diff.each())
    assert heights == sorted([nfet, pfet])


# the flip-flop's own band, just past and at each limit
DFFRX1_REFUSED = [
    ("widths_dffrx1_nfet_0525.toml", ["widths.MN_Q", "0.525", "0.52 um"]),
    ("widths_dffrx1_pfet_0845.toml", ["widths.MP_Q", "0.845", "0.84 um"]),
    ("widths_dffrx1_pfet_0725.toml", ["widths.MP_TG1", "0.725", "0.72 um"]),
    ("widths_dffrx1_unknown_knob_key.toml", ["tune.output_p", "MP_QX"]),
]


@pytest.mark.parametrize("case, words", DFFRX1_REFUSED, ids=[c for c, _ in DFFRX1_REFUSED])
def test_flipflop_band_refused(eftune, tmp_path, case, words):
    code, out, err = eftune("build", "DFFRX1", "--widths", CASES / case, "--out", tmp_path)
    assert code == 2, out + err
    for word in words:
        assert word in err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case", ["widths_dffrx1_widest.toml", "widths_dffrx1_narrowest.toml"])
def test_flipflop_band_accepted(eftune, tmp_path, case):
    code, out, err = eftune("build", "DFFRX1", "--widths", CASES / case, "--out", tmp_path)
    assert code == 0, err
    assert (tmp_path / "mag" / "DFFRX1.mag").is_file()


# every knob of every [tune] table, at both ends of its range

def _knobs():
    from eftune.build import ROOT, generator

    cases = []
    for path in sorted((ROOT / "cells").glob("*.widths.toml")):
        cell = path.name.split(".")[0]
        for knob in widths_module.tune_table(path):
            cases.extend((cell, knob, end) for end in ("low", "high"))
    return cases


@pytest.mark.parametrize("cell, knob, end", _knobs())
def test_knob_end_draws(tmp_path, cell, knob, end):
    import tomli_w

    from eftune import build, template
    from eftune.build import ROOT, generator

    source = ROOT / "cells" / f"{cell}.widths.toml"
    data = tomllib.loads(source.read_text())
    _, keys, band = generator(cell)
    layout = template.load()
    ranges = widths_module.drawable(keys, layout, band)
    start = widths_module.load(source, keys, layout, band)
    moved = data["tune"][knob]
    low, high = widths_module.knob_range(moved, start, ranges)
    offset = low if end == "low" else high
    for key in moved:
        data["widths"][key] = (start[key] + offset) / 1000
    shifted = tmp_path / f"{cell}.widths.toml"
    shifted.write_text(tomli_w.dumps(data))

    cell_drawn = build.draw(cell, shifted)
    assert cell_drawn.width > 0
    # one key of the knob sits exactly at its own limit
    edge = [ranges[key][0 if end == "low" else 1] for key in moved]
    assert any(start[key] + offset == limit for key, limit in zip(moved, edge))


def test_knob_range_is_the_tightest_key():
    ranges = {"MN_A": (360, 520), "MP_A": (420, 720)}
    widths = {"MN_A": 420, "MP_A": 640}
    # MN_A can go down 60 nm and MP_A 220; MN_A up 100 and MP_A 80
    assert widths_module.knob_range(["MN_A", "MP_A"], widths, ranges) == (-60, 80)
    assert widths_module.knob_range(["MP_A", "MN_A"], widths, ranges) == (-60, 80)


def test_knob_range_without_a_common_offset_fails():
    # a start under its own range needs at least +60 nm, which MN_B cannot take
    ranges = {"MN_A": (360, 400), "MN_B": (500, 520)}
    with pytest.raises(InputError, match="no common offset"):
        widths_module.knob_range(["MN_A", "MN_B"], {"MN_A": 300, "MN_B": 520}, ranges)
