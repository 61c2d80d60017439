import os
import re
import shutil
import subprocess
from pathlib import Path

from eftune import pdk
from eftune.errors import InputError, ToolError

ROOT = Path(__file__).resolve().parent.parent


def site_lef(template):
    site = template["site"]
    return (
        "# Written by eftune lef from template/eftune12t.toml\n"
        "VERSION 5.7 ;\n"
        f"SITE {site['name']}\n"
        "  CLASS CORE ;\n"
        f"  SYMMETRY {site['symmetry']} ;\n"
        f"  SIZE {site['width']:.3f} BY {site['height']:.3f} ;\n"
        f"END {site['name']}\n\n"
        "END LIBRARY\n"
    )


def write_lef(cells, template, build=ROOT / "build"):
    """Magic's own lef write on each built .mag, and the site LEF."""
    rc = pdk.magicrc()
    if not shutil.which("magic"):
        raise InputError("magic is not on PATH")
    build = Path(build)
    mag_dir, lef_dir = build / "mag", build / "lef"
    for cell in cells:
        if not (mag_dir / f"{cell}.mag").is_file():
            raise InputError(f"{mag_dir / cell}.mag is missing; run eftune build {cell} first")
    lef_dir.mkdir(parents=True, exist_ok=True)

    # Old abstracts go first, so that a Magic run that writes nothing cannot pass on them.
    for cell in cells:
        (lef_dir / f"{cell}.lef").unlink(missing_ok=True)

    env = {"EFTUNE_MAG": str(mag_dir), "EFTUNE_LEF": str(lef_dir), "EFTUNE_CELLS": " ".join(cells)}
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "flow" / "lef.tcl")],
                         env={**os.environ, **env}, capture_output=True, text=True, timeout=300)
    if run.returncode:
        lines = [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.strip()]
        raise ToolError(f"magic lef write exited {run.returncode}: {lines[-1] if lines else 'no output'}")

    # one abstract of each cell
    for cell in cells:
        path = lef_dir / f"{cell}.lef"
        if not path.is_file():
            raise ToolError(f"magic lef write exited 0 but wrote no {path} for {cell}")
        text = path.read_text(errors="replace")
        if not re.search(rf"^MACRO {re.escape(cell)}\s*$", text, re.M):
            raise ToolError(f"magic lef write exited 0 but {path} holds no MACRO {cell}")
        path.write_text("# Written by eftune lef with Magic's lef write from build/mag\n" + text)
    site = lef_dir / f"{template['site']['name']}_site.lef"
    site.write_text(site_lef(template))
    return [lef_dir / f"{c}.lef" for c in cells] + [site]
