# =============================================================================
# kit.py
# The project's root and the kit's folder, for the layout scripts
# =============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def kit():
    """The sky130A folder of the kit, from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = pathlib.Path(root) / "sky130A"
    if not path.is_dir():
        sys.exit(f"PDK_ROOT={root} holds no sky130A")
    return path
