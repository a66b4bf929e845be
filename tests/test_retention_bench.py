"""The retention bench's reader on written cases, and the bench in plain ngspice on ub_dc2_1 with and without its keeper."""
import importlib.util
import math
import re
import shutil
from pathlib import Path

import pytest

from ubod.benches import retention
from ubod.characterise import liberty

from plain_ngspice import MODELS, kit_root, ngspice, start_up

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/retention"
BENCH = ROOT / "benches/retention.sp"
DC2_EXTRACTED = ROOT / "build/extracted/ub_dc2_1.spice"
DOR2_SCHEMATIC = ROOT / "cells/ub_dor2_1/ub_dor2_1.cdl"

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


def test_written_folder_dor2(tmp_path, capsys):
    """ub_dor2_1's figure is printed after ub_dc2_1's, from the stalled token at 12 ms."""
    code, text, _ = script(run_folder(tmp_path), capsys)
    assert code == 0
    assert printed(text, "ub_dor2_1_pause_ms") == pytest.approx(12.0, abs=1e-6)
    assert text.index("ub_dc2_1_pause_ms") < text.index("ub_dor2_1_pause_ms")
    assert "ub_dor2_1's least pause comes from z1_a0_b0_en1, Z high with A low, B low and EN high\n" in text
    assert ("ub_dor2_1 z0_a0_b0_en0 (Z low with A low, B low and EN low) held Z for 15 ms, "
            "then Z left 0.0000 V") in text
    assert "ub_dor2_1 z1_a1_b0_en0 (Z high with A high, B low and EN low) held Z within 10% of VDD" in text


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("waves, state", [("least_first.txt", "z1_a1_b0"), ("least_last.txt", "z0_a0_b1")])
def test_least_pause_in_either_order(waves, state, reverse, tmp_path, capsys):
    """1.5 ms and 4 ms, the shorter in the first column once and in the last once."""
    code, text, _ = script(run_folder(tmp_path, waves, reverse), capsys)
    assert code == 0
    assert printed(text, "ub_dc2_1_pause_ms") == pytest.approx(1.5, abs=1e-6)
    assert f"least pause comes from {state}, " in text


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("waves, state", [("dor2_least_first.txt", "z0_a0_b0_en0"),
                                          ("dor2_least_last.txt", "z1_a0_b0_en1")])
def test_dor2_least_pause_in_either_order(waves, state, reverse, tmp_path, capsys):
    """3 ms and 7 ms on ub_dor2_1, the shorter in its first column once and in its last once."""
    code, text, _ = script(run_folder(tmp_path, waves, reverse), capsys)
    assert code == 0
    assert printed(text, "ub_dor2_1_pause_ms") == pytest.approx(3.0, abs=1e-6)
    assert printed(text, "ub_dc2_1_pause_ms") == 20.0
    assert f"ub_dor2_1's least pause comes from {state}, " in text


@pytest.mark.parametrize("waves, figure", [("dor2_sag_under.txt", 20.0), ("dor2_sag_over.txt", 5.0 + 1e-3 * 0.1 / 0.101)])
def test_dor2_sag_near_ten_percent(waves, figure, tmp_path, capsys):
    """The stalled token's Z sags at 5 ms by 9.9 or 10.1 percent of VDD on a 1 us ramp."""
    code, text, _ = script(run_folder(tmp_path, waves), capsys)
    assert code == 0
    assert printed(text, "ub_dor2_1_pause_ms") == pytest.approx(figure, abs=1e-6)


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
    assert ("every state of ub_dc2_1 held Z for the whole 20 ms window" in text) == held


# Output that must fail, never printing a figure

@pytest.mark.parametrize("waves, message", [
    ("empty.txt", "is empty"),
    ("garbled.txt", "is not a number"),
    ("no_column.txt", "has no column v(z_ub_dc2_1_z1_a0_b1)"),
    ("short_run.txt", "z1_a1_b0: the run ends at 19 ms, before the window closes"),
    ("z_not_set.txt", "z1_a1_b0 never entered its state: Z stands at 0 V"),
    ("no_moves.txt", "z0_a1_b0 never entered its state: no input moved"),
    ("input_not_held.txt", "z0_a0_b1: B is not held at 1.2 V through the window"),
    ("dor2_token_not_set.txt", "ub_dor2_1 z1_a0_b0_en1 never entered its state: Z stands at 0 V"),
    ("dor2_en_not_held.txt", "ub_dor2_1 z1_a1_b0_en0: EN is not held at 0 V through the window"),
    ("dor2_no_column.txt", "has no column v(en_ub_dor2_1_z0_a0_b0_en1)"),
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
    (lambda folder: drop_line(folder, "ub_dor2_1 z1_a0_b0_en1"), "ub_dor2_1 z1_a0_b0_en1 never ran"),
    (lambda folder: drop_line(folder, "ub_dor2_1 z0_a0_b0_en0"), "ub_dor2_1 z0_a0_b0_en0 never ran"),
    (lambda folder: swap_text(folder, "ub_dor2_1 z1_a0_b0_en1", "ub_dor2_1 z1_a0_b0"), "names state 'z1_a0_b0'"),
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


# The stalled token's pulse against Liberty

FASTEST_SLEW_NS = 0.0186


def liberty_pulse(path):
    """ub_dor2_1's min_pulse_width on A while B is low and EN high at the fastest slew, in seconds."""
    library = liberty.read(path)
    cells = [cell for cell in library.all("cell") if cell.name == "ub_dor2_1"]
    if len(cells) != 1:
        raise liberty.LibertyError(f"{path.name} has no cell ub_dor2_1")
    pins = [pin for pin in cells[0].all("pin") if pin.name == "A"]
    groups = [timing for pin in pins for timing in pin.all("timing")
              if (timing.attributes.get("timing_type"), timing.attributes.get("related_pin"),
                  timing.attributes.get("when")) == ("min_pulse_width", "A", "!B&EN")]
    if len(groups) != 1:
        raise liberty.LibertyError(f"{path.name} has {len(groups)} min_pulse_width groups on ub_dor2_1's A "
                                   f"when !B&EN, not 1")
    tables = groups[0].all("rise_constraint")
    if len(tables) != 1:
        raise liberty.LibertyError(f"{path.name}: ub_dor2_1's pulse group has no single rise_constraint")
    templates = [group for group in library.all("lu_table_template") if group.name == tables[0].name]
    index = tables[0].attributes.get("index_1") or (templates[0].attributes.get("index_1") if templates else None)
    if not index:
        raise liberty.LibertyError(f"{path.name}: no index for template {tables[0].name!r}")
    slews = [float(number) for number in index[0][0].split(",")]
    matches = [at for at, slew in enumerate(slews) if abs(slew - FASTEST_SLEW_NS) < 1e-9]
    if len(matches) != 1:
        raise liberty.LibertyError(f"{path.name}: the pulse table has no slew of {FASTEST_SLEW_NS} ns")
    return liberty.values(tables[0])[0][matches[0]] * 1e-9


def deck_pulse():
    found = re.findall(r"^\.param dor2_pulse = (\S+)$", BENCH.read_text(), re.M)
    assert len(found) == 1, "the deck sets dor2_pulse once"
    value = found[0]
    scale = {"p": 1e-12, "n": 1e-9}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def test_dor2_pulse_is_the_largest_liberty_width():
    """The deck's pulse is the largest min_pulse_width of the six committed Liberty files, within 0.1 percent."""
    paths = sorted((ROOT / "lib").glob("ubod_*.lib"))
    assert len(paths) == 6, [path.name for path in paths]
    widths = {}
    for path in paths:
        try:
            widths[path.name] = liberty_pulse(path)
        except (OSError, liberty.LibertyError) as error:
            pytest.fail(f"{path.relative_to(ROOT)}: {error}")
    assert deck_pulse() == pytest.approx(max(widths.values()), rel=1e-3), widths


LIBERTY_CELL = """library (case) {
  lu_table_template (pulse_slew) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.174");
  }
  cell (ub_dor2_1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        when : "WHEN";
        rise_constraint (pulse_slew) {
          values ("0.100794, 0.253984");
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("when, width", [("!B&EN", 100.794e-12), ("!A&EN", None)])
def test_liberty_pulse_read_or_missing(when, width, tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBERTY_CELL.replace("WHEN", when))
    if width:
        assert liberty_pulse(path) == pytest.approx(width, rel=1e-9)
    else:
        with pytest.raises(liberty.LibertyError, match="0 min_pulse_width groups"):
            liberty_pulse(path)


def test_liberty_without_the_cell_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBERTY_CELL.replace("ub_dor2_1", "ub_dc2_1"))
    with pytest.raises(liberty.LibertyError, match="has no cell ub_dor2_1"):
        liberty_pulse(path)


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
# ub_dor2_1 rides along in these runs, from its schematic until it is extracted. Its stalled token
# takes 200 ps on A, about three times the least pulse that set Z at ff on the schematic (62 ps),
# since these runs judge ub_dc2_1 and the bench's own pulse comes from Liberty in signoff.
DOR2_PULSE_S = 200e-12
# bench over hand calculation, tight enough to catch a factor of 2
HAND_AGREEMENT = 1.4


def dor2_stand_in():
    """ub_dor2_1's schematic with its devices as the kit's subcircuits, as an extracted netlist has them."""
    lines = []
    for line in DOR2_SCHEMATIC.read_text().splitlines():
        if line.startswith("M"):
            line = re.sub(r" (m|ng)=\S+", "", "X" + line[1:])
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(pdk, netlist, title):
    return [f"* {title}", f".lib {pdk}/{MODELS} {SECTION}", f".param vdd={VDD}", f".temp {TEMP}",
            f".include {netlist}"]


def bench_text(window=None, stop=None, tran=None, pulse=None):
    """The bench deck, with its window, its end, its tran line and its pulse replaced where given."""
    text = BENCH.read_text()
    pulse_line = re.search(r"^\.param dor2_pulse = \S+$", text, re.M)[0]
    for old, new in ((".param window = 20m", window and f".param window = {window}"),
                     (pulse_line, pulse and f".param dor2_pulse = {pulse}"),
                     (".param stop = {window+100u}", stop and f".param stop = {stop}"),
                     ("tran 10p $&stop 0 20u", tran)):
        assert text.count(old) == 1, old
        if new:
            text = text.replace(old, new)
    return text


def run_bench(pdk, folder, netlist, title, window_s=retention.WINDOW_S, pulse=DOR2_PULSE_S, **changes):
    folder.mkdir()
    start_up(folder, pdk)
    # the module's folder holds ub_dor2_1's stand-in beside every run folder
    ngspice(folder, "\n".join(header(pdk, netlist, title)
                              + [f".include {folder.parent / 'ub_dor2_1_schematic.spice'}",
                                 bench_text(pulse=pulse, **changes)]))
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
    (folder / "ub_dor2_1_schematic.spice").write_text(dor2_stand_in())
    return pdk, folder


@pytest.fixture(scope="module")
def keeper_deleted(plain):
    """The bench's results on the keeper-deleted copy, 2 us after each last input edge."""
    pdk, folder = plain
    results = run_bench(pdk, folder / "no_keeper", folder / "no_keeper.spice", "retention bench, keeper deleted",
                        SHORT_WINDOW_S, window="2u", stop="{window+100n}")
    return results, retention.least([result for result in results if result.cell == "ub_dc2_1"])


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
    own = [result for result in results if result.cell == "ub_dc2_1"]
    assert {result.state for result in own} == set(STATES)
    assert all(result.held for result in own)
    state = next(result for result in results if result.state == worst.state)
    assert state.pause_s == retention.WINDOW_S
    text = retention.report(folder / "healthy")
    assert printed(text, "ub_dc2_1_pause_ms") == 20.0


def test_dor2_token_needs_the_pulse(plain):
    """On ub_dor2_1's schematic at ff a 40 ps pulse on A leaves Z low, and the bench fails the stalled token."""
    pdk, folder = plain
    with pytest.raises(retention.BenchError, match="ub_dor2_1 z1_a0_b0_en1 never entered its state"):
        run_bench(pdk, folder / "short_pulse", folder / "no_keeper.spice", "retention bench, a pulse too short",
                  SHORT_WINDOW_S, pulse=40e-12, window="2u", stop="{window+100n}")
