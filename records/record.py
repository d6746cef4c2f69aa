# -----------------------------------------------------------------------------
# record.py  commit name and model runs for the records
# -----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Temperatures of the model's nominal curves for the trim targets
CURVE_GRID = np.sort(np.append(np.arange(-40.0, 125.1, 5.0), 27.0))


def commit(*folders):
    """Short hash of HEAD, marked when the given folders have local changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", *folders], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def tt_laws(bench):
    """The model's parameters from a run of a model bench at tt through signoff sim."""
    sys.path.insert(0, str(ROOT))
    from ankor import model

    run = ROOT / f"build/signoff/ankor.sim.{bench}/spec/{bench}/tt"
    result = subprocess.run(["signoff", "sim", "signoff/ankor.toml", bench, "--corner", "tt"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"bench {bench} failed at tt; see {run}/command.log")
    return model.load(run / "model_parameters.json")
