# ============================================================================
# conftest.py                 shared fixtures of the tests
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def kit_dir():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def run_ngspice(deck, folder):
    """Run one deck in its own folder, one thread; return its 'name = value' lines."""
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice 45 runs two OpenMP threads unless told otherwise; it does not read OMP_NUM_THREADS
    init = (kit_dir() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^Error", log, re.M):
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", done.stdout, re.M):
        figures[name] = float(value)
    return figures


def bench_on_schematic(bench, cells, vdd=1.2):
    """A bench deck as signoff would run it, on the schematic netlists at tt."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    head = [
        lines[0],
        f".param vdd = {vdd}",
        ".temp 27",
        ".lib cornerHBT.lib hbt_typ",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        ".lib cornerRES.lib res_typ",
    ] + [f".include {ROOT / 'netlist' / cell}.spice" for cell in cells]
    return "\n".join(head + lines[1:]) + "\n"


def klayout(*args):
    """One KLayout script in batch mode, from the project's root, with the kit's PCells.

    The kit's PCell library writes and removes a file of a fixed name in the temporary
    folder as it loads (bondpad_code_pre.py), so two KLayout processes of parallel test
    workers would race on it: each run gets a temporary folder of its own."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    with tempfile.TemporaryDirectory(prefix="klayout-") as own:
        env = dict(os.environ, KLAYOUT_PATH=str(kit_dir() / "libs.tech/klayout"), TMPDIR=own)
        return subprocess.run(["klayout", "-zz", "-r", *args], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=300)


@pytest.fixture
def ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return lambda deck, name="run": run_ngspice(deck, tmp_path / name)
