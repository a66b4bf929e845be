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

LOADS = ("light", "middle", "heavy")
DUTS = ("ours", "kit")


def compared(name):
    return kit.compare(*kit.read_arcs(CASES / name))


# Worst ratios

def test_worst_first_in_file():
    delay, energy = compared("worst_first.txt")
    assert (delay.arc, delay.load_f) == ("a_rise", pytest.approx(1e-15))
    assert delay.ratio == pytest.approx(0.9)
    assert (energy.arc, energy.load_f) == ("a_rise", pytest.approx(1e-15))
    assert energy.ratio == pytest.approx(0.8)


def test_worst_last_in_file():
    delay, energy = compared("worst_last.txt")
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
    assert kit.internal_energy(arcs[("ours", "a_rise", 1e-15)], vdd) == pytest.approx(8e-15)
    assert kit.internal_energy(arcs[("kit", "a_fall", 1e-15)], vdd) == pytest.approx(10e-15)


# Settling of Z by the end of each window, 2 percent of VDD

def test_z_just_inside_settling_counts():
    _, energy = compared("z_just_settled.txt")
    assert (energy.arc, energy.load_f) == ("a_rise", pytest.approx(3e-13))
    assert energy.ratio == pytest.approx(0.6)


def test_z_just_past_settling_fails():
    with pytest.raises(kit.BenchError, match="not within 2%"):
        compared("z_not_settled.txt")


# Inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("absent.txt", "cannot read"),
    ("empty.txt", "is empty"),
    ("garbled.txt", "is not a number"),
    ("missing_arc.txt", "no kit b_fall at 300 fF"),
])
def test_bad_arcs_fail(name, message):
    with pytest.raises(kit.BenchError, match=message):
        compared(name)


@pytest.mark.parametrize("case", [None, "garbled.txt"])
def test_script_exits_nonzero(case, tmp_path, capsys):
    if case:
        shutil.copy(CASES / case, tmp_path / kit.ARCS_FILE)
    assert kit.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("kit: ")


# Area

def test_baseline_cells_from_netlist():
    assert kit.baseline_cells() == ["sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_a21oi_1", "sg13g2_inv_1"]


def test_area_ratio_from_lef():
    ratio, ours, baseline = kit.area_ratio()
    assert ours == pytest.approx(14.515, abs=1e-3)
    assert baseline == pytest.approx(32.66, abs=1e-2)
    assert ratio == pytest.approx(ours / baseline)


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


def waveform_delay_ratio(times, waves, half):
    """Worst ours-over-kit delay from 50 percent crossings, arcs found by the order of input edges."""
    edges = {
        "a_rise": crossings(times, waves["a"], half, True)[0],
        "a_fall": crossings(times, waves["a"], half, False)[0],
        "b_rise": crossings(times, waves["b"], half, True)[1],
        "b_fall": crossings(times, waves["b"], half, False)[1],
    }
    ratios = []
    for arc, edge in edges.items():
        rising = arc.endswith("_rise")
        for load in LOADS:
            delays = {}
            for dut in DUTS:
                after = [time for time in crossings(times, waves[f"z_{dut}_{load}"], half, rising) if time > edge]
                assert after, f"z_{dut}_{load} does not follow {arc}"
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
    """{(dut, arc, load): supply energy of the arc's slot, less the load's C VDD^2 on a rising Z}."""
    found = {}
    for number, arc in enumerate(ARC_ORDER, start=1):
        start = LEAD + (2 * number - 1) * SLOT
        for load in LOADS:
            for dut in DUTS:
                supply = -vdd * integral(times, waves[f"i_{dut}_{load}"], start, start + SLOT)
                found[dut, arc, load] = supply - (FARADS[load] * vdd ** 2 if arc.endswith("_rise") else 0.0)
    return found


@pytest.fixture(scope="module")
def plain_run(tmp_path_factory):
    """The bench at tt in plain ngspice, with its waveforms and the post script's figures."""
    pdk = kit_root()
    folder = tmp_path_factory.mktemp("kit")
    vdd = 1.2
    voltages = ["a", "b"] + [f"z_{dut}_{load}" for load in LOADS for dut in DUTS]
    currents = [f"{dut}_{load}" for load in LOADS for dut in DUTS]
    start_up(folder, pdk)
    # The bench includes the kit's spice and the baseline itself, through $PDK_ROOT and $ROOT.
    (folder / "plain.sp").write_text("\n".join([
        "* kit bench at tt in plain ngspice",
        f".lib {pdk}/{MODELS} mos_tt",
        f".param vdd={vdd}",
        ".temp 27",
        f".include {EXTRACTED}",
        f".include {BENCH}",
        ".control",
        "wrdata waves.txt " + " ".join([*(f"v({name})" for name in voltages), *(f"i(v{name})" for name in currents)]),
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
    times, waves = read_waves(folder / "waves.txt", voltages + [f"i_{name}" for name in currents])
    return vdd, times, waves, post.stdout


def printed(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    assert found, text
    return float(found.group(1))


def test_delay_ratio_matches_waveform_reading(plain_run):
    vdd, times, waves, text = plain_run
    from_waves = waveform_delay_ratio(times, waves, vdd / 2)
    assert printed(text, "ub_c2_1_delay_ratio") == pytest.approx(from_waves, rel=0.02)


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
        supply = -vdd * integral(times, waves[f"i_{dut}_heavy"], start, start + SLOT)
        assert 1.0 < supply / (FARADS["heavy"] * vdd ** 2) < 1.15
