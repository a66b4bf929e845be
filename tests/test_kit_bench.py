"""The kit bench's post-processing on written cases, and its ratios against a second reading of one run's waveforms."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ubod.benches import kit

from plain_ngspice import EXTRACTED, MODELS, kit_root, start_up

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/kit"
BENCH = ROOT / "benches/kit.sp"
AC2P_EXTRACTED = ROOT / "build/extracted/ub_ac2p_1.spice"

LOADS = ("light", "middle", "heavy")
DUTS = ("ours", "kit")
CELLS = ("ub_c2_1", "ub_ac2p_1")


def compared(name, cell):
    return kit.compare(*kit.read_arcs(CASES / name), cell)


# Worst ratios

def test_worst_first_in_file():
    delay, energy = compared("worst_first.txt", "ub_c2_1")
    assert (delay.arc, delay.load_f) == ("a_rise", pytest.approx(1e-15))
    assert delay.ratio == pytest.approx(0.9)
    assert (energy.arc, energy.load_f) == ("a_rise", pytest.approx(1e-15))
    assert energy.ratio == pytest.approx(0.8)


def test_worst_last_in_file():
    delay, energy = compared("worst_last.txt", "ub_c2_1")
    assert (delay.arc, delay.load_f) == ("b_fall", pytest.approx(3e-13))
    assert delay.ratio == pytest.approx(1.1)
    assert (energy.arc, energy.load_f) == ("b_rise", pytest.approx(3e-13))
    assert energy.ratio == pytest.approx(0.8)


@pytest.mark.parametrize("rows", [
    [(0.7, "a_rise", 1e-15, 7.0, 10.0), (1.2, "b_fall", 3e-13, 12.0, 10.0)],
    [(1.2, "b_fall", 3e-13, 12.0, 10.0), (0.7, "a_rise", 1e-15, 7.0, 10.0)],
])
def test_worst_row_in_either_order(rows):
    assert kit.worst(rows).arc == "b_fall"


def test_rising_arc_loses_its_load_share():
    vdd, arcs = kit.read_arcs(CASES / "worst_first.txt")
    assert kit.internal_energy(arcs[("ub_c2_1", "ours", "a_rise", 1e-15)], vdd) == pytest.approx(8e-15)
    assert kit.internal_energy(arcs[("ub_c2_1", "kit", "a_fall", 1e-15)], vdd) == pytest.approx(10e-15)


# ub_ac2p_1's arcs, with ub_c2_1's worse ratios in the same file

def test_ac2p_worst_first_in_file():
    delay, energy = compared("ac2p_worst_first.txt", "ub_ac2p_1")
    assert (delay.arc, delay.load_f, delay.ratio) == ("a_rise", pytest.approx(1e-15), pytest.approx(0.9))
    assert (energy.arc, energy.load_f, energy.ratio) == ("a_rise", pytest.approx(1e-15), pytest.approx(0.8))


def test_ac2p_worst_last_in_file():
    delay, energy = compared("ac2p_worst_last.txt", "ub_ac2p_1")
    assert (delay.arc, delay.load_f, delay.ratio) == ("a_fall_p1", pytest.approx(3e-13), pytest.approx(1.1))
    assert (energy.arc, energy.load_f, energy.ratio) == ("p_rise", pytest.approx(3e-13), pytest.approx(0.8))


@pytest.mark.parametrize("name, delay, energy", [
    ("ac2p_worst_first.txt", ("b_fall", 1.2), ("b_rise", 0.9)),
    ("ac2p_worst_last.txt", ("a_rise", 1.2), ("a_rise", 0.9)),
])
def test_c2_keeps_its_own_worst(name, delay, energy):
    found = compared(name, "ub_c2_1")
    assert [(row.arc, row.ratio) for row in found] == [
        (delay[0], pytest.approx(delay[1])), (energy[0], pytest.approx(energy[1]))]


# Settling of Z by the end of each window, 2 percent of VDD

def test_z_just_inside_settling_counts():
    _, energy = compared("z_just_settled.txt", "ub_c2_1")
    assert (energy.arc, energy.load_f) == ("a_rise", pytest.approx(3e-13))
    assert energy.ratio == pytest.approx(0.6)


def test_z_just_past_settling_fails():
    with pytest.raises(kit.BenchError, match="not within 2%"):
        compared("z_not_settled.txt", "ub_c2_1")


# Inputs that must fail

@pytest.mark.parametrize("name, cell, message", [
    ("absent.txt", "ub_c2_1", "cannot read"),
    ("empty.txt", "ub_c2_1", "is empty"),
    ("garbled.txt", "ub_c2_1", "is not a number"),
    ("missing_arc.txt", "ub_c2_1", "ub_c2_1: no kit b_fall at 300 fF"),
    ("ac2p_missing_arc.txt", "ub_ac2p_1", "ub_ac2p_1: no kit a_fall_p1 at 300 fF"),
    ("ac2p_foreign_arc.txt", "ub_ac2p_1", "'b_rise', which ub_ac2p_1 does not have"),
])
def test_bad_arcs_fail(name, cell, message):
    with pytest.raises(kit.BenchError, match=message):
        compared(name, cell)


@pytest.mark.parametrize("case, message", [
    (None, "cannot read"),
    ("garbled.txt", "is not a number"),
    ("worst_first.txt", "ub_ac2p_1: no ours a_rise at 1 fF"),
    ("ac2p_missing_arc.txt", "ub_ac2p_1: no kit a_fall_p1 at 300 fF"),
])
def test_script_exits_nonzero(case, message, tmp_path, capsys):
    if case:
        shutil.copy(CASES / case, tmp_path / kit.ARCS_FILE)
    assert kit.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("kit: ") and message in error, error


def test_script_prints_both_cells(tmp_path, capsys):
    shutil.copy(CASES / "ac2p_worst_last.txt", tmp_path / kit.ARCS_FILE)
    assert kit.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert printed(text, "ub_c2_1_delay_ratio") == pytest.approx(1.2)
    assert printed(text, "ub_ac2p_1_delay_ratio") == pytest.approx(1.1)
    assert printed(text, "ub_ac2p_1_energy_ratio") == pytest.approx(0.8)
    assert "kit: worst delay on a_fall_p1 at 300 fF, ub_ac2p_1 220.0 ps" in text


# Area

@pytest.mark.parametrize("cell, kit_cells", [
    ("ub_c2_1", ["sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_a21oi_1", "sg13g2_inv_1"]),
    ("ub_ac2p_1", ["sg13g2_o21ai_1", "sg13g2_inv_1"]),
])
def test_baseline_cells_from_netlist(cell, kit_cells):
    baseline = kit.CELLS[cell]
    assert kit.baseline_cells(baseline.baseline, baseline.baseline_netlist) == kit_cells


def test_baseline_of_another_name_fails():
    with pytest.raises(kit.BenchError, match="no subcircuit ub_c2_kit"):
        kit.baseline_cells("ub_c2_kit", kit.CELLS["ub_ac2p_1"].baseline_netlist)


@pytest.mark.parametrize("cell, ours, baseline", [
    ("ub_c2_1", 14.515, 32.659),
    ("ub_ac2p_1", 10.886, 14.515),
])
def test_area_ratio_from_lef(cell, ours, baseline):
    ratio, ours_area, baseline_area = kit.area_ratio(cell)
    assert ours_area == pytest.approx(ours, abs=1e-3)
    assert baseline_area == pytest.approx(baseline, abs=1e-3)
    assert ratio == pytest.approx(ours_area / baseline_area)


@pytest.mark.parametrize("text, message", [
    ("MACRO other\n  SIZE 1 BY 2 ;\nEND other\n", "no MACRO ub_c2_1"),
    ("MACRO ub_c2_1\n  CLASS CORE ;\nEND ub_c2_1\n", "no SIZE"),
    ("MACRO ub_c2_1\n  SIZE 3.84 BY wide ;\nEND ub_c2_1\n", "is not a number"),
])
def test_bad_lef_fails(text, message):
    with pytest.raises(kit.BenchError, match=message):
        kit.macro_area(text, "ub_c2_1", "case")


# The deck in plain ngspice at tt, its waveforms read again here

def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            step = times[index] - times[index - 1]
            found.append(times[index - 1] + step * (level - before) / (after - before))
    return found


def read_waves(path, names):
    """wrdata's columns, a time and a value for each vector."""
    rows = [[float(field) for field in line.split()] for line in path.read_text().splitlines() if line.strip()]
    assert rows and all(len(row) == 2 * len(names) for row in rows), f"{path} is not {len(names)} pairs"
    times = [row[0] for row in rows]
    return times, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}


# Each arc's input, whether that input rises, and which of its rising or falling edges
# starts the arc. Z moves the way the input does. ub_ac2p_1's P is the source b.
INPUT_EDGES = {
    "ub_c2_1": {"a_rise": ("a", True, 0), "a_fall": ("a", False, 0),
                "b_rise": ("b", True, 1), "b_fall": ("b", False, 1)},
    "ub_ac2p_1": {"a_rise": ("a", True, 0), "a_fall_p0": ("a", False, 0),
                  "p_rise": ("b", True, 1), "a_fall_p1": ("a", False, 1)},
}


def waveform_delay_ratio(times, waves, half, cell):
    """Worst ours-over-kit delay of the cell from 50 percent crossings, arcs found by the order of input edges."""
    ratios = []
    for arc, (source, rising, index) in INPUT_EDGES[cell].items():
        edge = crossings(times, waves[source], half, rising)[index]
        for load in LOADS:
            delays = {}
            for dut in DUTS:
                output = f"z_{cell}_{dut}_{load}"
                after = [time for time in crossings(times, waves[output], half, rising) if time > edge]
                assert after, f"{output} does not follow {arc}"
                delays[dut] = after[0] - edge
            ratios.append(delays["ours"] / delays["kit"])
    return max(ratios)


# bench timing and loads, as benches/kit.sp sets them
LEAD, SLOT = 1e-9, 6e-9
FARADS = {"light": 1e-15, "middle": 39e-15, "heavy": 300e-15}
ARC_ORDER = ("a_rise", "a_fall", "b_rise", "b_fall")


def integral(times, values, start, stop):
    total = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high > low:
            total += (values[index - 1] + values[index]) / 2 * (high - low)
    return total


def waveform_energies(times, waves, vdd):
    """{(dut, arc, load): ub_c2_1's supply energy of the arc's slot, less the load's C VDD^2 on a rising Z}."""
    found = {}
    for number, arc in enumerate(ARC_ORDER, start=1):
        start = LEAD + (2 * number - 1) * SLOT
        for load in LOADS:
            for dut in DUTS:
                supply = -vdd * integral(times, waves[f"i_ub_c2_1_{dut}_{load}"], start, start + SLOT)
                found[dut, arc, load] = supply - (FARADS[load] * vdd ** 2 if arc.endswith("_rise") else 0.0)
    return found


@pytest.fixture(scope="module")
def plain_run(tmp_path_factory):
    """The bench at tt in plain ngspice, with its waveforms and the post script's figures."""
    pdk = kit_root()
    if not AC2P_EXTRACTED.is_file():
        pytest.fail(f"{AC2P_EXTRACTED.relative_to(ROOT)} is missing: run make first")
    folder = tmp_path_factory.mktemp("kit")
    vdd = 1.2
    instances = [f"{cell}_{dut}_{load}" for cell in CELLS for load in LOADS for dut in DUTS]
    voltages = ["a", "b"] + [f"z_{name}" for name in instances]
    start_up(folder, pdk)
    # The bench includes the kit's spice and the baseline itself, through $PDK_ROOT and $ROOT.
    (folder / "plain.sp").write_text("\n".join([
        "* kit bench at tt in plain ngspice",
        f".lib {pdk}/{MODELS} mos_tt",
        f".param vdd={vdd}",
        ".temp 27",
        f".include {EXTRACTED}",
        f".include {AC2P_EXTRACTED}",
        f".include {BENCH}",
        ".control",
        "wrdata waves.txt " + " ".join([*(f"v({name})" for name in voltages), *(f"i(v{name})" for name in instances)]),
        ".endc",
        ".end",
        "",
    ]))
    environment = dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"error", log, re.I), log[-3000:]

    post = subprocess.run([sys.executable, "-m", "ubod.benches.kit", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    times, waves = read_waves(folder / "waves.txt", voltages + [f"i_{name}" for name in instances])
    return vdd, times, waves, post.stdout


def printed(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    assert found, text
    return float(found.group(1))


@pytest.mark.parametrize("cell", CELLS)
def test_delay_ratio_matches_waveform_reading(plain_run, cell):
    vdd, times, waves, text = plain_run
    from_waves = waveform_delay_ratio(times, waves, vdd / 2, cell)
    assert printed(text, f"{cell}_delay_ratio") == pytest.approx(from_waves, rel=0.02)


def test_energy_ratio_matches_waveform_integration(plain_run):
    vdd, times, waves, text = plain_run
    energies = waveform_energies(times, waves, vdd)
    from_waves = max(energies["ours", arc, load] / energies["kit", arc, load] for arc in ARC_ORDER for load in LOADS)
    assert printed(text, "ub_c2_1_energy_ratio") == pytest.approx(from_waves, rel=0.02)


def test_heavy_rise_draws_the_load_energy(plain_run):
    """A rising Z at 300 fF takes C VDD^2 from the supply, plus the cell's own few femtojoules."""
    vdd, times, waves, _ = plain_run
    start = LEAD + SLOT
    for dut in DUTS:
        supply = -vdd * integral(times, waves[f"i_ub_c2_1_{dut}_heavy"], start, start + SLOT)
        assert 1.0 < supply / (FARADS["heavy"] * vdd ** 2) < 1.15
