from pathlib import Path

from eftune import template as template_module
from eftune import widths as widths_module
from eftune.cells import GENERATORS
from eftune.errors import InputError
from eftune.geometry.gds import write_gds
from eftune.geometry.mag import mag_text

ROOT = template_module.ROOT


def generator(cell_name):
    if cell_name not in GENERATORS:
        raise InputError(f"unknown cell {cell_name}; known cells: {', '.join(GENERATORS)}")
    return GENERATORS[cell_name]


def draw(cell_name, widths_path=None, template=None):
    """Checks the width vector and draws the cell; writes nothing."""
    template = template or template_module.load()
    make, keys, band = generator(cell_name)
    widths_path = widths_path or ROOT / "cells" / f"{cell_name}.widths.toml"
    widths = widths_module.load(widths_path, keys, template, band)
    return make(template, widths)


def build(cell_name, widths_path=None, out=None):
    cell = draw(cell_name, widths_path)
    out = Path(out or ROOT / "build")
    text = mag_text(cell)
    (out / "mag").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    mag_path = out / "mag" / f"{cell_name}.mag"
    gds_path = out / "gds" / f"{cell_name}.gds"
    mag_path.write_text(text)
    write_gds(cell, gds_path)
    return mag_path, gds_path
