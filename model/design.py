# ==============================================================================
# design.py : design constants shared by the benches and the models
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench.deck import BenchError  # noqa: E402
from bench.measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
DIVIDE     = 32
F_REF      = 100e6
REFERENCES = (97.5e6, 100e6, 102.5e6)
WINDOW     = (0.45, 1.35)

# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
BANDS    = 16
CODES    = 8
AMP_BANK = 8


def nearest_band(frequencies, target):
    """Band whose frequency lies nearest the target; the lower code on a tie."""
    if not frequencies:
        raise BenchError("no band was measured")
    return min(sorted(frequencies), key=lambda code: abs(frequencies[code] - target))


def held_code(margins):
    """Tail code that AMP holds: one above the first whose detector margin is positive, capped at 7.

    A code with no positive margin at all leaves AMP at its top, 7.
    """
    if len(margins) != CODES or not np.all(np.isfinite(margins)):
        raise MeasureError(f"a detector margin for each of the {CODES} tail codes is needed")
    asserted = [code for code, level in enumerate(margins) if level > 0]
    return min(asserted[0] + 1, CODES - 1) if asserted else CODES - 1
