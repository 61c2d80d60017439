import klayout.db as kdb
import pytest

from eftune import build as build_module
from eftune.cells import GENERATORS
from eftune.errors import ToolError
from eftune.geometry.compare import differences, magic_gds, read_layers

CELLS = list(GENERATORS)
NSDM, PSDM, HVTP, AREAID_SC = (93, 44), (94, 20), (78, 44), (81, 4)


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, tmp_path_factory):
    """A cell's .mag, eftune's GDS and Magic's GDS of the same .mag."""
    cell = request.param
    folder = tmp_path_factory.mktemp(cell)
    mag, gds = build_module.build(cell, out=folder)
    (folder / "magic").mkdir()
    return cell, mag, gds, magic_gds(mag, folder / "magic" / f"{cell}.gds")


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return build_module.build("INVX1", out=tmp_path_factory.mktemp("inverter"))


def edited(gds, path, layer, edit):
    layout = kdb.Layout()
    layout.read(str(gds))
    edit(layout, layout.top_cell(), layout.find_layer(*layer))
    layout.write(str(path))
    return path


def test_same_shapes(drawn):
    _, _, gds, magic = drawn
    assert differences(gds, magic) == []


def test_magic_implants_inside_cell(drawn):
    cell, _, _, magic = drawn
    width = build_module.draw(cell).width
    _, shapes, _ = read_layers(magic)

    expected = [NSDM, PSDM, AREAID_SC] + ([] if cell == "TAP" else [HVTP])
    for layer in expected:
        assert layer in shapes, f"{cell} has no {layer[0]}/{layer[1]}"
        box = shapes[layer].bbox()
        assert 0 <= box.left and box.right <= width, f"{cell} {layer[0]}/{layer[1]} at {box}"
    if cell == "TAP":
        assert HVTP not in shapes


def test_moved_shape_found(inverter, tmp_path):
    _, gds = inverter

    def move(layout, top, index):
        top.shapes(index).transform(kdb.Trans(0, 50))

    found = differences(gds, edited(gds, tmp_path / "moved.gds", NSDM, move))
    assert len(found) == 2
    assert all(line.startswith("layer 93/44:") for line in found)


def test_dropped_layer_found(inverter, tmp_path):
    _, gds = inverter

    def drop(layout, top, index):
        layout.clear_layer(index)

    found = differences(gds, edited(gds, tmp_path / "dropped.gds", HVTP, drop))
    assert len(found) == 1
    assert found[0].startswith("layer 78/44:")


def test_missing_gds_raises(inverter, tmp_path):
    _, gds = inverter
    with pytest.raises((ToolError, OSError, RuntimeError), match="missing.gds"):
        differences(gds, tmp_path / "missing.gds")


def test_mask_hints_needed(inverter, tmp_path):
    mag, gds = inverter
    text = mag.read_text()
    assert "string MASKHINTS_NSDM " in text

    # Magic regrows the implants from diffusion alone when the hints are gone
    bare = tmp_path / "INVX1.mag"
    bare.write_text("".join(line for line in text.splitlines(keepends=True)
                            if not line.startswith("string MASKHINTS_")))
    found = differences(gds, magic_gds(bare, tmp_path / "INVX1.gds"))
    assert any(line.startswith("layer 93/44:") for line in found)
