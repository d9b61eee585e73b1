#!/usr/bin/env python3
# =============================================================================
# sine.py
# SNDR, harmonics and integrator errors of a transistor sine record
# =============================================================================

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import measure  # noqa: E402
from model import agreement, loop, netlist, residual, settling, sndr  # noqa: E402


def record_figures(lead, x, v, y1, y2, capacitors, tone):
    """Figures of the record that follows the lead-in."""
    bits = v[lead:]
    bins = sndr.Bins(bits.size, tone)
    snr, harmonics = sndr.distortion(bits, bins)
    figures = {
        "sndr_db": sndr.sndr_db(bits, bins),
        "snr_db": snr,
        "hd2_dbc": harmonics[2],
        "hd3_dbc": harmonics[3],
    }
    figures |= residual.figures(x[lead:], v[lead:], y1[lead:], y2[lead:], capacitors)
    figures |= residual.int1_term_shares(x[lead:], v[lead:], y1[lead:], y2[lead:], capacitors)

    # each bit against the sign of the y2 it decided on
    wrong = bits != np.where(y2[lead:] >= 0, 1.0, -1.0)
    figures["bit_sign_mismatches"] = int(np.count_nonzero(wrong))
    # the largest |y2| that a bit went against, 0 when none did
    figures["bit_sign_mismatch_max_mv"] = float(np.max(np.abs(y2[lead:][wrong]), initial=0.0)) * 1e3
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = measure.read_waves(os.path.join(folder, "waves.txt"))
        record = int(round(measure.parameter(waves, "prec")))
        tone = measure.parameter(waves, "ptone")
        if abs(tone - round(tone)) > 1e-6:
            raise measure.WaveError(f"tone bin {tone} is not a whole bin")
        settled = measure.require_lead_in(waves, round(measure.parameter(waves, "plead")))
        capacitors = netlist.read_capacitors(os.path.join(folder, "cells.spice"))
        lead, x, v, y1, y2 = agreement.cycle_samples(waves, record)
        figures = record_figures(lead, x, v, y1, y2, capacitors, int(round(tone)))
        time = measure.column(waves, "time")
        period = measure.parameter(waves, "ptper")
        for name in ("y1", "y2"):
            figures |= settling.figures(name, time, measure.differential(waves, f"xdut.{name}"),
                                        x[lead:], period, lead)
        np.savetxt(os.path.join(folder, "cycles.txt"), np.column_stack((x, v, y1, y2)),
                   header="x v y1 y2", fmt="%.9g")
    except (measure.WaveError, loop.ModelError, netlist.NetlistError, ValueError) as error:
        print(f"sine.py: {error}", file=sys.stderr)
        return 1
    figures["lead_in_settled_cycles"] = settled
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
