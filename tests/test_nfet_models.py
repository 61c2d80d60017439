import re

import pytest

from eftune import build as build_module
from eftune import template as template_module
from eftune import widths as widths_module
from eftune.errors import InputError
from eftune.extract import extract_cells, guard, read_netlist
from eftune.netlist import NFET, NFET_NARROW, read_cdl, write_widths

CELLS = template_module.ROOT / "cells"
WIDTHS = "length = 0.15\n\n[widths]\nMN = {nfet}\nMP = 0.84\n"


@pytest.mark.parametrize("width, model", [(410, NFET_NARROW), (420, NFET)])
def test_extracted_nfet_model(tmp_path, width, model):
    widths_path = tmp_path / "INVX1.widths.toml"
    widths_path.write_text(WIDTHS.format(nfet=width / 1000))
    widths = widths_module.load(widths_path, ["MN", "MP"], template_module.load())
    build_module.build("INVX1", widths_path, out=tmp_path / "layout")

    # the candidate's schematic, at its own W and nfet model
    schematics = tmp_path / "cells"
    schematics.mkdir()
    (schematics / "INVX1.cdl").write_text(write_widths(CELLS / "INVX1.cdl", widths))

    netlists = extract_cells(["INVX1"], tmp_path / "signoff", tmp_path / "extracted", jobs=1,
                             variables={"layout_dir": tmp_path / "layout" / "mag",
                                        "schematic_dir": schematics})
    netlist = read_netlist(netlists["INVX1"])
    nfets = [element for element in netlist.elements
             if element.name[0] in "XM" and element.nodes[3] == "VNB"]
    assert [(nfet.model, nfet.params["w"]) for nfet in nfets] == [(model, f"{width / 1000:g}")]
    guard(netlists["INVX1"], read_cdl(CELLS / "INVX1.cdl").ports)


def test_nfet_0415_refused(tmp_path):
    widths_path = tmp_path / "INVX1.widths.toml"
    widths_path.write_text(WIDTHS.format(nfet=0.415))
    with pytest.raises(InputError, match=re.escape(f"{widths_path}: widths.MN = 0.415 um is "
                                                   "refused: Magic extracts")):
        widths_module.load(widths_path, ["MN", "MP"], template_module.load())
