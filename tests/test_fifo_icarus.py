"""tb_ub_fifo4 under Icarus on a copy of the block, clean and with each planted fault."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# each planted fault with the part of the FAIL line that names its catch
FAULTS = {"fifo_bits_swapped": " sent ", "fifo_item_dropped": " sent ", "ring_start_dropped": "the ring is 0000",
          "merge_grant_ignored": " sent "}


def last_line(output):
    lines = output.rstrip("\n").splitlines()
    return lines[-1] if lines else ""


def passed(output):
    return last_line(output).startswith("PASS ub_fifo4: ")


def failed(output):
    return last_line(output).startswith("FAIL ub_fifo4: ")


def kit_verilog():
    for tool in ("iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            pytest.fail(f"{model} is missing")
    return models


def copy_project(folder):
    for part in ("block", "cells"):
        shutil.copytree(ROOT / part, folder / part)


def simulate(folder, kit):
    """Compile and run as make icarus does, and return what vvp printed."""
    # a cell with a schematic but no Verilog model yet is not built, as make icarus leaves it out too
    cells = sorted(cell for cell in folder.glob("cells/*/") if (cell / f"{cell.name}.v").is_file())
    sources = ["block/ub_fifo4/tb_ub_fifo4.v", "block/ub_fifo4/ub_fifo4.v"]
    sources += [f"cells/{cell.name}/{cell.name}.v" for cell in cells]
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "ub_fifo4.vvp", *sources, *map(str, kit)],
                              cwd=folder, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr[-2000:]
    run = subprocess.run(["vvp", "-n", "ub_fifo4.vvp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return run.stdout


# Reading a run

def test_pass_line_is_a_pass():
    output = "full 94 times, empty 63 times, most items held 2\nPASS ub_fifo4: 256 items in order\n"
    assert passed(output)
    assert not failed(output)


def test_fail_at_the_end_is_a_failure():
    output = "PASS ub_fifo4: 256 items in order\nFAIL ub_fifo4: AIN x, ROUT 0\n"
    assert not passed(output)
    assert failed(output)


def test_no_verdict_is_neither():
    for output in ("", "\n", "full 94 times, empty 63 times, most items held 2\n",
                   "PASS ub_fifo4: 256 items in order\ntb_ub_fifo4.v:48: $finish called at 8711790 (1ps)\n",
                   "PASS ub_fifo3: 256 items in order\n"):
        assert not passed(output)
        assert not failed(output)


# Tools and kit

def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT"):
        kit_verilog()


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pytest.fail.Exception, match="missing"):
        kit_verilog()


def test_missing_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog"):
        kit_verilog()


# Runs

def test_clean_copy_passes(tmp_path):
    kit = kit_verilog()
    copy_project(tmp_path)
    output = simulate(tmp_path, kit)
    assert passed(output), output[-2000:]
    assert last_line(output) == "PASS ub_fifo4: 256 items in order, 128 from producer 1 and 128 from producer 2"


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_fails(tmp_path, fault):
    kit = kit_verilog()
    copy_project(tmp_path)
    patch = ROOT / f"tests/faults/{fault}.patch"
    planted = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert planted.returncode == 0, planted.stdout + planted.stderr
    output = simulate(tmp_path, kit)
    assert failed(output), output[-2000:]

    # a wrong item or a dead ring, not some other failure
    assert FAULTS[fault] in last_line(output)
