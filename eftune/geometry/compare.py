import subprocess
from pathlib import Path

import klayout.db as kdb

from eftune import pdk
from eftune.errors import ToolError

GDS_SCRIPT = """\
crashbackups stop
drc off
load {mag}
select top cell
gds write {gds}
quit -noprompt
"""


def magic_gds(mag_path, gds_path):
    """Magic's own GDS export of a .mag, mask hints and all."""
    mag_path, gds_path = Path(mag_path).resolve(), Path(gds_path).resolve()
    script = gds_path.with_suffix(".tcl")
    script.write_text(GDS_SCRIPT.format(mag=mag_path.with_suffix(""), gds=gds_path))
    gds_path.unlink(missing_ok=True)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), str(script)],
                         cwd=gds_path.parent, capture_output=True, text=True, timeout=120)
    if run.returncode or not gds_path.is_file():
        raise ToolError(f"magic gds write of {mag_path} failed (exit {run.returncode})")
    return gds_path


def read_layers(gds_path):
    """Merged shapes and labels of the top cell, by (layer, datatype)."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise ToolError(f"{gds_path}: cannot be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ToolError(f"{gds_path}: {len(tops)} top cells, expected one")
    top = tops[0]
    shapes, labels = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            shapes[key] = region
        texts = sorted((s.text.string, s.text.x, s.text.y) for s in top.shapes(index).each() if s.is_text())
        if texts:
            labels[key] = texts
    return top.name, shapes, labels


def differences(first, second):
    """Layer by layer, what one GDS has that the other does not; empty when they agree."""
    name_a, shapes_a, labels_a = read_layers(first)
    name_b, shapes_b, labels_b = read_layers(second)
    found = []
    if name_a != name_b:
        found.append(f"top cell {name_a} against {name_b}")
    for key in sorted(set(shapes_a) | set(shapes_b)):
        a = shapes_a.get(key, kdb.Region())
        b = shapes_b.get(key, kdb.Region())
        extra = a - b
        short = b - a
        if not extra.is_empty():
            found.append(f"layer {key[0]}/{key[1]}: {first} has {extra.bbox()} that {second} lacks")
        if not short.is_empty():
            found.append(f"layer {key[0]}/{key[1]}: {second} has {short.bbox()} that {first} lacks")
    for key in sorted(set(labels_a) | set(labels_b)):
        a = labels_a.get(key, [])
        b = labels_b.get(key, [])
        if a != b:
            found.append(f"labels {key[0]}/{key[1]}: {a} against {b}")
    return found
