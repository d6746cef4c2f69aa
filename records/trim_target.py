#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# trim_target.py  writes the trim target from the model's tt curve
# -----------------------------------------------------------------------------
"""Usage: python3 records/trim_target.py

Runs the model bench at tt through signoff sim, solves the model's nominal
curve from -40 to 125 C, and writes ankor/trim_target.json: 1.200 V plus the
curve's offset at 27 C from the midpoint of its extremes. Every die is
trimmed to this one number, as a tester would.
"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ankor import model, trim  # noqa: E402
from record import CURVE_GRID as GRID, commit, tt_laws  # noqa: E402


def main():
    laws = tt_laws("model")
    design = model.design_of(ROOT)
    curve = [model.solve(design, laws, celsius).vref for celsius in GRID]
    target = trim.target_from_curve(GRID, curve)
    record = {
        "target_v": round(target, 6),
        "written_by": "records/trim_target.py from the model's nominal tt curve",
        "commit": commit("ip", "bench", "layout", "ankor"),
        "curve_low_v": round(min(curve), 6),
        "curve_high_v": round(max(curve), 6),
        "curve_at_27_v": round(curve[int(np.argmin(np.abs(GRID - 27.0)))], 6),
    }
    (ROOT / "ankor/trim_target.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"trim target {target:.6f} V")


if __name__ == "__main__":
    main()
