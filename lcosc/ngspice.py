# ============================================================================
# ngspice.py                  one ngspice run in its own folder
# ============================================================================
# One thread a run (the kit's .spiceinit with num_threads set to 1, and
# OMP_NUM_THREADS=1), the kit's models found through PDK=ihp-sg13g2. Standard
# library only, for the benches that signoff runs with the system's Python.

import os
import re
import subprocess
import time
from pathlib import Path


class NgspiceError(RuntimeError):
    """A run that ngspice ended with an error or a non-zero exit."""


def kit_dir():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def run_deck(text, folder, remove=()):
    """Run the deck text in folder (made if need be) beside the kit's .spiceinit; the files
    named in remove are deleted first. Returns (stdout, seconds); the log is ngspice.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in remove:
        (folder / name).unlink(missing_ok=True)
    spiceinit = (kit_dir() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    errors = re.findall(r"^\s*Error.*$", log, re.M)
    if done.returncode != 0 or errors:
        raise NgspiceError(f"ngspice failed in {folder}: {'; '.join(e.strip() for e in errors[:3]) or done.returncode}")
    return done.stdout, seconds
