#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# itrim_target.py  writes the current trim target from the model
# -----------------------------------------------------------------------------
"""Usage: python3 records/itrim_target.py

Runs the model_iout bench at tt through signoff sim, solves the model's
nominal IBIAS curve at code 0 from -40 to 125 C, and writes
ankor/itrim_target.json: 1.000 uA times the curve's value at 27 C over the
midpoint of its extremes. Every die is trimmed to this one number.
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
    laws = tt_laws("model_iout")
    curve = model.ibias_curve(model.design_of(ROOT), model.current_design_of(ROOT), laws, GRID)
    middle = (curve.max() + curve.min()) / 2
    at_27 = float(curve[int(np.argmin(np.abs(GRID - 27.0)))])
    target = trim.target_from_curve(GRID, curve / middle, nominal=1.0)
    record = {
        "target_ua": round(target, 6),
        "written_by": "records/itrim_target.py from the model's nominal tt curve at code 0",
        "commit": commit("ip", "bench", "layout", "ankor"),
        "curve_low_ua": round(curve.min() * 1e6, 6),
        "curve_high_ua": round(curve.max() * 1e6, 6),
        "curve_at_27_ua": round(at_27 * 1e6, 6),
    }
    (ROOT / "ankor/itrim_target.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"current trim target {target:.6f} uA")


if __name__ == "__main__":
    main()
