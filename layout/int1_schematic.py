#!/usr/bin/env python3
# =============================================================================
# int1_schematic.py
# Writes the MIM unit array schematic from its table
# =============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import array_table  # noqa: E402
from array_table import write_schematic  # noqa: E402
from kit import ROOT  # noqa: E402

TABLE = ROOT / "layout" / "int1_array.txt"

PORTS = "sump sumn outp outn topp topn bsp bsn bdp bdn bgp bgn"
UNIT  = "sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75"

# Top plate first, as the MIM model and LVS want it
PLATES = {
    "I": ("sumn", "outp"),
    "i": ("sump", "outn"),
    "S": ("topp", "bsp"),
    "s": ("topn", "bsn"),
    "D": ("topp", "bdp"),
    "d": ("topn", "bdn"),
    "G": ("topp", "bgp"),
    "g": ("topn", "bgn"),
    "x": ("vss",  "vss"),
}
COUNTS = {"I": 311, "S": 37, "D": 36, "G": 1}


# -----------------------------------------------------------------------------
# Table and schematic
# -----------------------------------------------------------------------------

def read_array(path=TABLE):
    """Rows of unit letters, bottom row first."""
    return array_table.read_array(path, PLATES, COUNTS)


def main():
    write_schematic("int1_array", read_array(), PLATES, PORTS, UNIT, "int1_schematic.py")


if __name__ == "__main__":
    main()
