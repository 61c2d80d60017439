import os
from pathlib import Path

from eftune.errors import InputError

KIT = "sky130A"


def kit_root():
    """The sky130A folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    kit = Path(root) / KIT
    if not (kit / "libs.tech").is_dir():
        raise InputError(f"PDK_ROOT={root} holds no {KIT}")
    return kit


def magicrc():
    return kit_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
