"""Plain ngspice runs for the tests: prerequisites and a start-up file that loads the kit's models."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/ub_c2_1.spice"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"


def kit_root():
    """$PDK_ROOT; the test fails where the extracted netlist, the kit or ngspice is missing."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing: run make first")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    return root


def start_up(folder, root):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {root}/{OSDI}/psp103.osdi\n"
        f"osdi {root}/{OSDI}/psp103_nqs.osdi\n")


CORNERS = {"tt_1p20V_27C": ("mos_tt", 1.2, 27), "ss_1p08V_125C": ("mos_ss", 1.08, 125),
           "ff_1p32V_125C": ("mos_ff", 1.32, 125)}


def ngspice(folder, deck):
    """One batch run of the deck in the folder; an error, a too-small step or a non-zero exit fails it."""
    (folder / "plain.sp").write_text(deck)
    environment = dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"error|too small", log, re.I), log[-3000:]
    return log


def header(pdk, corner, title, netlists):
    section, vdd, temperature = CORNERS[corner]
    return [f"* {title}", f".lib {pdk}/{MODELS} {section}", f".param vdd={vdd}", f".temp {temperature}",
            *(f".include {netlist}" for netlist in netlists)]
