# -----------------------------------------------------------------------------
# record.py  commit name for the records in doc/
# -----------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit(*folders):
    """Short hash of HEAD, marked when the given folders have local changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", *folders], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")
