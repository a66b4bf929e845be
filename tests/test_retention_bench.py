"""The retention bench's reader on written cases, and the bench in plain ngspice on ub_dc2_1 with and without its keeper."""
import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ubod.benches import retention

from plain_ngspice import MODELS, kit_root, start_up

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/retention"
BENCH = ROOT / "benches/retention.sp"
DC2_EXTRACTED = ROOT / "build/extracted/ub_dc2_1.spice"

WAVES_FILE = "retention_waves.txt"
STATES = retention.CELLS["ub_dc2_1"]


def run_folder(tmp_path, waves=None, reverse=False):
    """A copy of the written run folder, its waveform file replaced by a case."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "bench", folder)
    if waves:
        shutil.copy(CASES / waves, folder / WAVES_FILE)
    if reverse:
        lines = (folder / retention.RUNS_FILE).read_text().splitlines()
        (folder / retention.RUNS_FILE).write_text("\n".join(lines[:2] + lines[2:][::-1]) + "\n")
    return folder


def printed(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    assert found, text
    return float(found.group(1))


def script(folder, capsys):
    code = retention.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# State names

def test_levels_and_words():
    assert retention.levels("z1_a0_b1") == {"z": 1, "a": 0, "b": 1}
    assert retention.describe("z0_a1_b0") == "Z low with A high and B low"
    assert retention.describe("z1_a0_b0_en1") == "Z high with A low, B low and EN high"


@pytest.mark.parametrize("name", ["a1_z1_b0", "z1", "z1_a2_b0", "z1_a1_a0", "z1_a1_b0_"])
def test_bad_state_names_fail(name):
    with pytest.raises(retention.BenchError, match="is not Z's level"):
        retention.levels(name)


# The least pause, in both orders

def test_written_folder(tmp_path, capsys):
    code, text, _ = script(run_folder(tmp_path), capsys)
    assert code == 0
    assert printed(text, "ub_dc2_1_pause_ms") == pytest.approx(2.0, abs=1e-6)
    assert "least pause comes from z1_a1_b0, Z high with A high and B low\n" in text
    assert "z0_a0_b1 (Z low with A low and B high) held Z for 5 ms, then Z left 0.0000 V" in text
    assert "z0_a1_b0 (Z low with A high and B low) held Z within 10% of VDD for the whole window" in text
    assert "for the whole 20 ms window" not in text


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("waves, state", [("least_first.txt", "z1_a1_b0"), ("least_last.txt", "z0_a0_b1")])
def test_least_pause_in_either_order(waves, state, reverse, tmp_path, capsys):
    """1.5 ms and 4 ms, the shorter in the first column once and in the last once."""
    code, text, _ = script(run_folder(tmp_path, waves, reverse), capsys)
    assert code == 0
    assert printed(text, "ub_dc2_1_pause_ms") == pytest.approx(1.5, abs=1e-6)
    assert f"least pause comes from {state}, " in text


@pytest.mark.parametrize("order", [(3e-3, 2e-3), (2e-3, 3e-3)])
def test_least_result_in_either_order(order):
    results = [retention.Result("ub_dc2_1", state, 13e-9, pause, False, 1.2, 1.08)
               for state, pause in zip(("z1_a1_b0", "z1_a0_b1"), order)]
    assert retention.least(results).pause_s == 2e-3
    assert retention.least(results).state == ("z1_a0_b1" if order[0] > order[1] else "z1_a1_b0")


def test_every_state_held(tmp_path, capsys):
    code, text, _ = script(run_folder(tmp_path, "all_held.txt"), capsys)
    assert code == 0
    assert printed(text, "ub_dc2_1_pause_ms") == 20.0
    assert ("every state of ub_dc2_1 held Z for the whole 20 ms window, so the figure is the window's "
            "length and not a measured pause") in text
    assert "least pause comes from z1_a1_b0, Z high with A high and B low, tied with z1_a0_b1, z0_a1_b0, z0_a0_b1" in text


# Just inside and just past the band and the window

@pytest.mark.parametrize("waves, figure", [("sag_under.txt", 20.0), ("sag_over.txt", 5.0 + 1e-3 * 0.1 / 0.101)])
def test_sag_near_ten_percent(waves, figure, tmp_path, capsys):
    """Z sags at 5 ms by 9.9 or 10.1 percent of VDD on a 1 us ramp."""
    code, text, _ = script(run_folder(tmp_path, waves), capsys)
    assert code == 0
    assert printed(text, "ub_dc2_1_pause_ms") == pytest.approx(figure, abs=1e-6)


@pytest.mark.parametrize("waves, figure, held", [("lost_inside.txt", 19.999, False), ("lost_outside.txt", 20.0, True)])
def test_loss_near_the_window_end(waves, figure, held, tmp_path, capsys):
    code, text, _ = script(run_folder(tmp_path, waves), capsys)
    assert code == 0
    assert printed(text, "ub_dc2_1_pause_ms") == pytest.approx(figure, abs=1e-6)
    assert ("whole 20 ms window" in text) == held


# Output that must fail, never printing a figure

@pytest.mark.parametrize("waves, message", [
    ("empty.txt", "is empty"),
    ("garbled.txt", "is not a number"),
    ("no_column.txt", "has no column v(z_ub_dc2_1_z1_a0_b1)"),
    ("short_run.txt", "z1_a1_b0: the run ends at 19 ms, before the window closes"),
    ("z_not_set.txt", "z1_a1_b0 never entered its state: Z stands at 0 V"),
    ("no_moves.txt", "z0_a1_b0 never entered its state: no input moved"),
    ("input_not_held.txt", "z0_a0_b1: B is not held at 1.2 V through the window"),
])
def test_bad_waveforms_fail(waves, message, tmp_path, capsys):
    code, text, error = script(run_folder(tmp_path, waves), capsys)
    assert code == 1 and text == ""
    assert error.startswith("retention: ") and message in error, error


def drop_line(folder, start):
    path = folder / retention.RUNS_FILE
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(start)))


def swap_text(folder, old, new):
    path = folder / retention.RUNS_FILE
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / retention.RUNS_FILE).unlink(), "cannot read"),
    (lambda folder: (folder / retention.RUNS_FILE).write_text(""), "is empty"),
    (lambda folder: (folder / WAVES_FILE).unlink(), "cannot read"),
    (lambda folder: swap_text(folder, "vdd 1.2", "vdd 1.2V"), "is not a number"),
    (lambda folder: swap_text(folder, "cell state file\n", ""), "has no column line"),
    (lambda folder: drop_line(folder, "ub_dc2_1 z0_a1_b0"), "ub_dc2_1 z0_a1_b0 never ran"),
    (lambda folder: swap_text(folder, "ub_dc2_1 z1_a0_b1", "ub_dc2_1 z1_a1_b1"), "names state 'z1_a1_b1'"),
    (lambda folder: swap_text(folder, "z0_a1_b0 retention_waves.txt", "z0_a1_b0 retention_waves.txt extra"),
     "has 4 fields, not 3"),
    (lambda folder: swap_text(folder, "ub_dc2_1 z1_a0_b1", "ub_dc2_1 z1_a1_b0"), "repeats ub_dc2_1 z1_a1_b0"),
    (lambda folder: swap_text(folder, "z0_a0_b1 retention_waves.txt", "z0_a0_b1 ../retention_waves.txt"),
     "outside the run folder"),
])
def test_bad_run_folders_fail(edit, message, tmp_path, capsys):
    folder = run_folder(tmp_path)
    edit(folder)
    code, text, error = script(folder, capsys)
    assert code == 1 and text == ""
    assert error.startswith("retention: ") and message in error, error


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert retention.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR is not set" in captured.err


# The keeper-deleted copy against the extracted netlist it comes from

def cases_module():
    spec = importlib.util.spec_from_file_location("retention_cases", CASES / "write_cases.py")
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    return cases


def test_no_keeper_drops_the_keeper_alone():
    if not DC2_EXTRACTED.is_file():
        pytest.fail(f"{DC2_EXTRACTED.relative_to(ROOT)} is missing: run make first")
    text = cases_module().no_keeper()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 11 and not any("l=0.5u" in line or "l=1u" in line for line in devices)


# Plain ngspice at ff_1p32V_125C

SECTION, VDD, TEMP = "mos_ff", 1.32, 125

# The hold runs step at most 5 ns and write every step. The bench's pause must lie within one
# such step of the moment Z moves in a run that holds the state for just that long.
OUTPUT_STEP_S = 5e-9
# The keeper-deleted cell loses Z = 1 in about 0.5 us at ff, so its bench run stops after 2 us.
SHORT_WINDOW_S = 2e-6
# bench over hand calculation, tight enough to catch a factor of 2
HAND_AGREEMENT = 1.4


def ngspice(folder, deck):
    (folder / "plain.sp").write_text(deck)
    environment = dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"error|too small", log, re.I), log[-3000:]
    return log


def header(pdk, netlist, title):
    return [f"* {title}", f".lib {pdk}/{MODELS} {SECTION}", f".param vdd={VDD}", f".temp {TEMP}",
            f".include {netlist}"]


def bench_text(window=None, stop=None, tran=None):
    """The bench deck, with its window, its end and its tran line replaced where given."""
    text = BENCH.read_text()
    for old, new in ((".param window = 20m", window and f".param window = {window}"),
                     (".param stop = {window+100u}", stop and f".param stop = {stop}"),
                     ("tran 10p $&stop 0 20u", tran)):
        assert text.count(old) == 1, old
        if new:
            text = text.replace(old, new)
    return text


def run_bench(pdk, folder, netlist, title, window_s=retention.WINDOW_S, **changes):
    folder.mkdir()
    start_up(folder, pdk)
    ngspice(folder, "\n".join(header(pdk, netlist, title) + [bench_text(**changes)]))
    vdd, runs = retention.read_runs(folder / retention.RUNS_FILE)
    assert vdd == VDD
    return retention.judge_runs(folder, vdd, runs, window_s)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    pdk = kit_root()
    if not DC2_EXTRACTED.is_file():
        pytest.fail(f"{DC2_EXTRACTED.relative_to(ROOT)} is missing: run make first")
    folder = tmp_path_factory.mktemp("retention")
    # Extraction output is never committed, so the keeper-deleted copy is written here.
    (folder / "no_keeper.spice").write_text(cases_module().no_keeper())
    return pdk, folder


@pytest.fixture(scope="module")
def keeper_deleted(plain):
    """The bench's results on the keeper-deleted copy, 2 us after each last input edge."""
    pdk, folder = plain
    results = run_bench(pdk, folder / "no_keeper", folder / "no_keeper.spice", "retention bench, keeper deleted",
                        SHORT_WINDOW_S, window="2u", stop="{window+100n}")
    return results, retention.least(results)


def test_hold_just_past_the_pause(plain, keeper_deleted):
    """Runs that hold the worst state for the bench's pause plus and minus one output step."""
    pdk, folder = plain
    results, worst = keeper_deleted
    assert not worst.held and 0.1e-6 < worst.pause_s < SHORT_WINDOW_S
    moved = {}
    for sign, name in ((1, "longer"), (-1, "shorter")):
        hold = worst.pause_s + sign * OUTPUT_STEP_S
        stop_ps = math.ceil((worst.start_s + hold) * 1e12)
        step = f"{OUTPUT_STEP_S * 1e9:g}n"
        found = run_bench(pdk, folder / f"hold_{name}", folder / "no_keeper.spice", f"hold {name} than the pause", hold,
                          stop=f"{stop_ps}p", tran=f"tran {step} $&stop 0 {step}")
        state = next(result for result in found if result.state == worst.state)
        assert state.start_s == pytest.approx(worst.start_s, abs=1e-12)
        moved[name] = not state.held
    assert moved == {"longer": True, "shorter": False}


def test_pause_against_hand_calculation(plain, keeper_deleted):
    """C(N_DYN) times the swing that moves Z by 10 percent, over the leakage into N_DYN.

    N_DYN is a port of a copy of the keeper-deleted netlist and a source holds it. A DC sweep of
    that source gives the swing, from 0 V, where the set stack left N_DYN, to the level at which Z
    has fallen by 10 percent of VDD. At the middle of the swing an operating point gives the
    leakage, the current the source takes from N_DYN, and a 1 MHz small-signal run gives the
    node's whole capacitance, wiring, gates and junctions, from the current through the source.
    """
    pdk, folder = plain
    _, worst = keeper_deleted
    levels = retention.levels(worst.state)
    assert levels["z"] == 1, f"the keeper-deleted cell loses {worst.state} first, not a state with Z high"

    text = (folder / "no_keeper.spice").read_text()
    assert text.count(".subckt ub_dc2_1 A B Z VDD VSS\n") == 1
    probe = folder / "probe.spice"
    probe.write_text(text.replace(".subckt ub_dc2_1 A B Z VDD VSS\n", ".subckt ub_dc2_1_probe A B Z VDD VSS n_dyn\n"))
    wiring = sum(float(line.split()[3]) for line in text.splitlines()
                 if line.startswith("Cw") and "n_dyn" in line.split()[1:3])

    hand = folder / "hand"
    hand.mkdir()
    start_up(hand, pdk)
    log = ngspice(hand, "\n".join(header(pdk, probe, "hand calculation of the keeper-deleted pause") + [
        ".param middle = 0",
        "vdd vdd 0 {vdd}",
        f"va a 0 {levels['a'] * VDD}",
        f"vb b 0 {levels['b'] * VDD}",
        "vn n_dyn 0 dc {middle} ac 1",
        "xcell a b z vdd 0 n_dyn ub_dc2_1_probe",
        "cz z 0 1f",
        ".control",
        f"dc vn 0 {VDD} 1m",
        f"meas dc swing when v(z)={(1 - retention.MOVED) * VDD} fall=1",
        'echo "hand swing $&swing"',
        "alterparam middle = $&swing/2",
        "reset",
        "op",
        "let leakage = i(vn)",
        'echo "hand leakage $&leakage"',
        "ac lin 1 1meg 1meg",
        "let capacitance = -imag(i(vn))/(2*pi*frequency)",
        'echo "hand capacitance $&capacitance"',
        ".endc",
        ".end", ""]))
    hand_figures = dict(re.findall(r"^hand (\w+) (\S+)$", log, re.M))
    swing, leakage, capacitance = (float(hand_figures[name]) for name in ("swing", "leakage", "capacitance"))
    assert 0.2 * VDD < swing < 0.8 * VDD
    assert leakage > 0, "N_DYN is not charged by its leakage"
    assert wiring < capacitance < 5 * wiring
    estimate = capacitance * swing / leakage
    assert 1 / HAND_AGREEMENT < worst.pause_s / estimate < HAND_AGREEMENT, (worst.pause_s, estimate)


def test_healthy_cell_holds_the_window(plain, keeper_deleted):
    """The bench itself on the extracted cell: the state that the keeper-deleted copy loses first holds 20 ms."""
    pdk, folder = plain
    _, worst = keeper_deleted
    results = run_bench(pdk, folder / "healthy", DC2_EXTRACTED, "retention bench, extracted ub_dc2_1")
    assert {result.state for result in results} == set(STATES)
    assert all(result.held for result in results)
    state = next(result for result in results if result.state == worst.state)
    assert state.pause_s == retention.WINDOW_S
    text = retention.report(folder / "healthy")
    assert printed(text, "ub_dc2_1_pause_ms") == 20.0
