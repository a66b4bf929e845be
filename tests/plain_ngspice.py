"""Plain ngspice runs for the tests: prerequisites and a start-up file that loads the kit's models."""
import os
import shutil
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
