"""The kit bench's post-processing on written cases, and its ratios against a second reading of one slew's waveforms."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ubod.benches import kit
from ubod.characterise import decks

from plain_ngspice import EXTRACTED, MODELS, kit_root, start_up

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/kit"
BENCH = ROOT / "benches/kit.sp"
AC2P_EXTRACTED = ROOT / "build/extracted/ub_ac2p_1.spice"

# the deck's names for the loads of the Liberty index
LOADS = ("load1", "load39", "load108", "load180", "load300")
FARADS = dict(zip(LOADS, decks.LOADS))
DUTS = ("ours", "kit")
CELLS = ("ub_c2_1", "ub_ac2p_1")


def compared(name, cell):
    return kit.compare(*kit.read_arcs(CASES / name), cell)


# Worst ratios over the Liberty index

FIRST = (pytest.approx(18.6e-12), pytest.approx(1e-15))
LAST = (pytest.approx(2507.4e-12), pytest.approx(3e-13))


def where(row):
    return (row.arc, row.slew_s, row.load_f)


def test_worst_first_in_file():
    delay, energy = compared("worst_first.txt", "ub_c2_1")
    assert where(delay) == ("a_rise", *FIRST) and delay.ratio == pytest.approx(0.9)
    assert where(energy) == ("a_rise", *FIRST) and energy.ratio == pytest.approx(0.8)


def test_worst_last_in_file():
    delay, energy = compared("worst_last.txt", "ub_c2_1")
    assert where(delay) == ("b_fall", *LAST) and delay.ratio == pytest.approx(1.1)
    assert where(energy) == ("b_rise", *LAST) and energy.ratio == pytest.approx(0.8)


def test_worst_at_slowest_slew():
    delay, _ = compared("worst_slow_slew.txt", "ub_c2_1")
    assert where(delay) == ("b_rise", pytest.approx(2507.4e-12), pytest.approx(39e-15))
    assert delay.ratio == pytest.approx(1.08)


@pytest.mark.parametrize("rows", [
    [(0.7, "a_rise", 18.6e-12, 1e-15, 7.0, 10.0), (1.2, "b_fall", 2507.4e-12, 3e-13, 12.0, 10.0)],
    [(1.2, "b_fall", 2507.4e-12, 3e-13, 12.0, 10.0), (0.7, "a_rise", 18.6e-12, 1e-15, 7.0, 10.0)],
])
def test_worst_row_in_either_order(rows):
    assert kit.worst(rows).arc == "b_fall"


def test_rising_arc_loses_its_load_share():
    vdd, arcs = kit.read_arcs(CASES / "worst_first.txt")
    assert kit.internal_energy(arcs[("ub_c2_1", "ours", "a_rise", 18.6e-12, 1e-15)], vdd) == pytest.approx(8e-15)
    assert kit.internal_energy(arcs[("ub_c2_1", "kit", "a_fall", 18.6e-12, 1e-15)], vdd) == pytest.approx(10e-15)


# ub_ac2p_1's arcs, with ub_c2_1's worse ratios in the same file

def test_ac2p_worst_first_in_file():
    delay, energy = compared("ac2p_worst_first.txt", "ub_ac2p_1")
    assert where(delay) == ("a_rise", *FIRST) and delay.ratio == pytest.approx(0.9)
    assert where(energy) == ("a_rise", *FIRST) and energy.ratio == pytest.approx(0.8)


def test_ac2p_worst_last_in_file():
    delay, energy = compared("ac2p_worst_last.txt", "ub_ac2p_1")
    assert where(delay) == ("a_fall_p1", *LAST) and delay.ratio == pytest.approx(1.1)
    assert where(energy) == ("p_rise", *LAST) and energy.ratio == pytest.approx(0.8)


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
    assert where(energy) == ("a_rise", *LAST)
    assert energy.ratio == pytest.approx(0.6)


def test_z_just_past_settling_fails():
    with pytest.raises(kit.BenchError, match="not within 2%"):
        compared("z_not_settled.txt", "ub_c2_1")


# A slew or load names an index point within 1e-4 of it

def test_slew_just_inside_the_match_counts():
    vdd, arcs = kit.read_arcs(CASES / "slew_just_on.txt")
    assert ("ub_c2_1", "ours", "a_fall", 174e-12, 108e-15) in arcs


def test_slew_just_past_the_match_fails():
    with pytest.raises(kit.BenchError, match="slew 1.74019e-10, which is not on the Liberty index"):
        compared("slew_just_off.txt", "ub_c2_1")


def test_load_just_past_the_match_fails():
    with pytest.raises(kit.BenchError, match="load 1.7998e-13, which is not on the Liberty index"):
        compared("load_just_off.txt", "ub_c2_1")


# Inputs that must fail

@pytest.mark.parametrize("name, cell, message", [
    ("absent.txt", "ub_c2_1", "cannot read"),
    ("empty.txt", "ub_c2_1", "is empty"),
    ("garbled.txt", "ub_c2_1", "is not a number"),
    ("repeated.txt", "ub_c2_1", "repeats ub_c2_1 kit a_rise at 18.6 ps, 39 fF"),
    ("missing_point.txt", "ub_c2_1", "ub_c2_1: no kit b_fall at 2507.4 ps, 300 fF"),
    ("ac2p_missing_point.txt", "ub_ac2p_1", "ub_ac2p_1: no kit a_fall_p1 at 2507.4 ps, 300 fF"),
    ("ac2p_foreign_arc.txt", "ub_ac2p_1", "'b_rise', which ub_ac2p_1 does not have"),
])
def test_bad_arcs_fail(name, cell, message):
    with pytest.raises(kit.BenchError, match=message):
        compared(name, cell)


@pytest.mark.parametrize("case, message", [
    (None, "cannot read"),
    ("garbled.txt", "is not a number"),
    ("worst_first.txt", "ub_ac2p_1: no ours a_rise at 18.6 ps, 1 fF"),
    ("ac2p_missing_point.txt", "ub_ac2p_1: no kit a_fall_p1 at 2507.4 ps, 300 fF"),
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
    assert "kit: worst delay on a_fall_p1 at 2507.4 ps, 300 fF, ub_ac2p_1 220.0 ps" in text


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

# The second reading runs the bench at its slowest slew only, where the worst delay ratios
# lay at tt, and takes the slot timing from benches/kit.sp.
SLEW = decks.SLEWS[-1]
LEAD = 1e-9
SLOT = SLEW / 0.6 + 6e-9
ARC_ORDER = ("a_rise", "a_fall", "b_rise", "b_fall")


def waveform_delays(times, waves, half, cell):
    """{(arc, load): ours over kit delay} from 50 percent crossings, arcs found by the order of input edges."""
    ratios = {}
    for arc, (source, rising, index) in INPUT_EDGES[cell].items():
        edge = crossings(times, waves[source], half, rising)[index]
        for load in LOADS:
            delays = {}
            for dut in DUTS:
                output = f"z_{cell}_{dut}_{load}"
                after = [time for time in crossings(times, waves[output], half, rising) if time > edge]
                assert after, f"{output} does not follow {arc}"
                delays[dut] = after[0] - edge
            ratios[arc, load] = delays["ours"] / delays["kit"]
    return ratios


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
    """The bench at tt and one slew in plain ngspice, with its waveforms, its arcs and the post script's answer."""
    pdk = kit_root()
    if not AC2P_EXTRACTED.is_file():
        pytest.fail(f"{AC2P_EXTRACTED.relative_to(ROOT)} is missing: run make first")
    folder = tmp_path_factory.mktemp("kit")
    vdd = 1.2
    instances = [f"{cell}_{dut}_{load}" for cell in CELLS for load in LOADS for dut in DUTS]
    voltages = ["a", "b"] + [f"z_{name}" for name in instances]
    start_up(folder, pdk)

    bench = BENCH.read_text()
    index = "set slews = ( 18.6p 174p 640.8p 1263p 2507.4p )"
    assert bench.count(index) == 1, "benches/kit.sp no longer sets the slews as this test expects"
    (folder / "kit.sp").write_text(bench.replace(index, "set slews = ( 2507.4p )"))

    # The bench includes the kit's spice and the baseline itself, through $PDK_ROOT and $ROOT.
    (folder / "plain.sp").write_text("\n".join([
        "* kit bench at tt and one slew in plain ngspice",
        f".lib {pdk}/{MODELS} mos_tt",
        f".param vdd={vdd}",
        ".temp 27",
        f".include {EXTRACTED}",
        f".include {AC2P_EXTRACTED}",
        ".include kit.sp",
        ".control",
        "wrdata waves.txt " + " ".join([*(f"v({name})" for name in voltages), *(f"i(v{name})" for name in instances)]),
        ".endc",
        ".end",
        "",
    ]))
    environment = dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"error", log, re.I), log[-3000:]

    post = subprocess.run([sys.executable, "-m", "ubod.benches.kit", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    times, waves = read_waves(folder / "waves.txt", voltages + [f"i_{name}" for name in instances])
    vdd_read, arcs = kit.read_arcs(folder / kit.ARCS_FILE)
    assert vdd_read == pytest.approx(vdd)
    return vdd, times, waves, arcs, post


def printed(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    assert found, text
    return float(found.group(1))


def bench_ratio(arcs, cell, arc, load, figure):
    ours, baseline = (arcs[cell, dut, arc, SLEW, FARADS[load]] for dut in DUTS)
    return figure(ours) / figure(baseline)


@pytest.mark.parametrize("cell", CELLS)
def test_delay_ratios_match_waveform_reading(plain_run, cell):
    vdd, times, waves, arcs, _ = plain_run
    for (arc, load), ratio in waveform_delays(times, waves, vdd / 2, cell).items():
        assert bench_ratio(arcs, cell, arc, load, lambda record: record.delay_s) == pytest.approx(ratio, rel=0.01), \
            (arc, load)


def test_energy_ratios_match_waveform_integration(plain_run):
    vdd, times, waves, arcs, _ = plain_run
    energies = waveform_energies(times, waves, vdd)
    for arc in ARC_ORDER:
        for load in LOADS:
            ratio = energies["ours", arc, load] / energies["kit", arc, load]
            found = bench_ratio(arcs, "ub_c2_1", arc, load, lambda record: kit.internal_energy(record, vdd))
            assert found == pytest.approx(ratio, rel=0.02), (arc, load)


def test_heavy_rise_draws_the_load_energy(plain_run):
    """A rising Z at 300 fF takes C VDD^2 from the supply, plus the cell's own few femtojoules."""
    vdd, times, waves, _, _ = plain_run
    start = LEAD + SLOT
    for dut in DUTS:
        supply = -vdd * integral(times, waves[f"i_ub_c2_1_{dut}_load300"], start, start + SLOT)
        assert 1.0 < supply / (FARADS["load300"] * vdd ** 2) < 1.15


def test_one_slew_is_not_the_index(plain_run):
    """The post script refuses a run that left out the rest of the Liberty index."""
    *_, post = plain_run
    assert post.returncode == 1
    assert "kit: ub_c2_1: no ours a_rise at 18.6 ps, 1 fF" in post.stderr, post.stderr
