import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PLANTED = {"mag/INVX1.mag": "planted mag\n", "gds/INVX1.gds": "planted gds\n",
           "lef/INVX1.lef": "planted lef\n"}


def scratch_project(folder):
    """A copy of the project in which make runs with the venv of this tree, taken as made."""
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copy2(ROOT / "pyproject.toml", folder)
    (folder / ".venv").symlink_to(ROOT / ".venv")

    # The package is copied, not linked, since eftune finds its tree through its own files
    # and would write into this tree's build/ from a link.
    shutil.copytree(ROOT / "eftune", folder / "eftune",
                    ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("template", "cells", "flow"):
        (folder / name).symlink_to(ROOT / name)

    for name, text in PLANTED.items():
        path = folder / "build" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def make(folder, target, kit):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if kit is not None:
        environment["PDK_ROOT"] = str(kit)

    # setup would rebuild the venv of this tree through the link, so it must be up to date
    made = subprocess.run(["make", "-q", ".venv/.installed"], cwd=folder, env=environment)
    assert made.returncode == 0, "make setup would rebuild .venv; run make setup in the tree first"

    return subprocess.run(["make", target, "CELLS=INVX1"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)


NOT_SET = "make layouts: PDK_ROOT is not set; it must name the folder that holds sky130A"

# kit folder under tmp_path (None: PDK_ROOT unset), sky130A folders in it, the line make gives
NO_KIT = [
    (None, [], NOT_SET),
    ("", [], NOT_SET),
    ("kit", [], "make layouts: PDK_ROOT={kit} holds no sky130A"),
    ("kit", ["sky130A/libs.ref"], "make layouts: PDK_ROOT={kit} holds no sky130A"),
]


@pytest.mark.parametrize("kit, folders, line", NO_KIT,
                         ids=["unset", "empty", "no sky130A", "no libs.tech"])
def test_layouts_without_kit(tmp_path, kit, folders, line):
    project = scratch_project(tmp_path / "project")
    if kit:
        kit = tmp_path / kit
        kit.mkdir()
        for name in folders:
            (kit / name).mkdir(parents=True)

    run = make(project, "layouts", kit)
    assert run.returncode != 0
    for name, text in PLANTED.items():
        assert (project / "build" / name).read_text() == text
    assert line.format(kit=kit) in run.stderr.splitlines()


def test_layouts_with_kit(tmp_path):
    project = scratch_project(tmp_path / "project")
    run = make(project, "layouts", os.environ["PDK_ROOT"])
    assert run.returncode == 0, run.stderr

    assert (project / "build" / "mag" / "INVX1.mag").read_text() != PLANTED["mag/INVX1.mag"]
    assert "MACRO INVX1" in (project / "build" / "lef" / "INVX1.lef").read_text().splitlines()
