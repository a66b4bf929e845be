"""The glitch search, the noise deck and its reader on written run folders, and one height in plain ngspice."""
from pathlib import Path

import pytest

from ubod.benches import glitch, noise
from ubod.benches.waves import BenchError

from glitch_folders import FULL, STEP, write_folder
from plain_ngspice import EXTRACTED, header, kit_root, ngspice, start_up

ROOT = Path(__file__).resolve().parent.parent


# the search on cell models

def test_bisection_stops_at_the_step_around_the_threshold():
    threshold = 0.4321
    result = glitch.bisect(lambda height: height < threshold, FULL)
    assert len(result.tried) == glitch.HALVINGS + 1
    assert result.high - result.low == pytest.approx(STEP)
    assert result.low < threshold <= result.high
    assert not result.never_failed and not result.failed_every


@pytest.mark.parametrize("threshold", [STEP * 77, STEP * 77 + 1e-9])
def test_bisection_just_either_side_of_a_step(threshold):
    """A threshold on a step fails there; one just above it passes there."""
    result = glitch.bisect(lambda height: height < threshold, FULL)
    assert result.low == pytest.approx(STEP * (76 if threshold == STEP * 77 else 77))


def test_model_that_always_fails_reports_zero():
    result = glitch.bisect(lambda height: False, FULL)
    assert result.low == 0 and result.failed_every and result.high == pytest.approx(STEP)
    record = glitch.Record("case", "cell", "z0_a0", "A", "up", (("Z", 0),))
    assert "failed at every height" in glitch.describe(record, result)


def test_model_that_never_fails_reports_the_top_and_says_so():
    result = glitch.bisect(lambda height: True, FULL)
    assert result.low == FULL and result.never_failed
    assert result.tried == ((FULL, True),)
    record = glitch.Record("case", "cell", "z0_a0", "A", "up", (("Z", 0),))
    assert "never failed" in glitch.describe(record, result)


def test_band_edge():
    assert glitch.held(0.1 * FULL - 1e-6, FULL)
    assert not glitch.held(0.1 * FULL + 1e-6, FULL)


@pytest.mark.parametrize("rail, values", [(0.0, [0.0, -0.13, 0.0]), (FULL, [FULL, FULL + 0.13, FULL])])
def test_undershoot_and_overshoot_leave_the_band(rail, values):
    """At ss_1p08V_m40C ub_c2_1's Z undershot to -0.122 V under a full glitch, which fails the height."""
    deviation = glitch.excursion([0.0, 1e-9, 2e-9], values, rail, 0.0, 2e-9)
    assert deviation == pytest.approx(0.13) and not glitch.held(deviation, FULL)


def test_deck_judges_both_sides_of_each_rail():
    text = noise.DECK.read_text()
    for node, rail in (("z_ub_c2_1__z0_a0_b1__a", "0"), ("z_ub_c2_1__z1_a1_b0__a", "full")):
        assert f"if vecmax(v({node})) - {rail} > deviation" in text
        assert f"if {rail} - vecmin(v({node})) > deviation" in text


def test_a_case_that_survives_the_top_leaves_the_netlist():
    text = noise.DECK.read_text()
    name = "ub_c2_1__z0_a0_b0__a"
    block = text[text.index(f".if (keep_{name} == 1)"):]
    assert block[:block.index(".endif")].count(f"x{name} ") == 1
    assert f"        alterparam keep_{name} = 0" in text


def test_replay_fails_on_a_height_the_bisection_never_picks():
    result = glitch.bisect(lambda height: height < 0.5, FULL)
    heights = [height for height, _ in result.tried]
    outcomes = [passed for _, passed in result.tried]
    assert glitch.replay(heights, outcomes, FULL, "case").low == result.low
    with pytest.raises(BenchError, match="8 runs where the bisection takes 9"):
        glitch.replay(heights[:-1], outcomes[:-1], FULL, "case")
    heights[3] += 0.01
    with pytest.raises(BenchError, match="run 3 took"):
        glitch.replay(heights, outcomes, FULL, "case")


def test_replay_fails_on_a_run_after_passing_the_top_or_a_stop_after_failing_it():
    assert glitch.replay([FULL], [True], FULL, "case").never_failed
    with pytest.raises(BenchError, match="2 runs where the bisection takes 1"):
        glitch.replay([FULL, FULL], [True, True], FULL, "case")
    with pytest.raises(BenchError, match="1 runs where the bisection takes 9"):
        glitch.replay([FULL], [False], FULL, "case")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    found = {}
    for name, threshold in [("first", 0.7), ("second", 0.45), ("other", 0.2)][::order]:
        cell = "kit" if name == "other" else "ours"
        record = glitch.Record(name, cell, "z0", "A", "up", (("Z", 0),))
        found[name] = (record, glitch.bisect(lambda height, limit=threshold: height < limit, FULL))
    picked = glitch.worst(found)
    assert picked["ours"][0].name == "second" and picked["kit"][0].name == "other"


# the deck

def test_committed_deck_is_the_generated_one(tmp_path):
    """benches/noise.sp is written by the generator; a change to either alone shows here."""
    noise.write_deck(tmp_path / "noise.sp")
    assert (tmp_path / "noise.sp").read_text() == noise.DECK.read_text()


def test_every_cell_state_and_input_has_a_case():
    found = noise.case_list()
    names = {case.cell for case in found}
    assert names == set(noise.CELLS) | {loop for loop, _, _ in noise.LOOPS}
    dor2 = {(case.state, case.pin) for case in found if case.cell == "ub_dor2_1"}
    for state in ("z0_a0_b0_en1", "z1_a0_b0_en1", "z0_a0_b0_en0", "z1_a1_b0_en0"):
        assert {(state, pin) for pin in ("A", "B", "EN")} <= dor2
    mutex = [case for case in found if case.cell == "ub_mutex2_1"]
    assert len(mutex) == 10 and all(len(case.levels) == 2 for case in mutex)


def test_glitch_source_is_a_triangle_on_the_case_pin():
    case = next(case for case in noise.case_list() if case.name == "ub_c2_1__z1_a1_b0__a")
    text = glitch.source(case, "A")
    assert "{glitch} {1*vdd} {glitch+base/2} {1*vdd-height_ub_c2_1__z1_a1_b0__a} {glitch+base} {1*vdd}" in text
    assert "height" not in glitch.source(case, "B")


def test_instance_without_a_driven_port_fails():
    case = noise.case_list()[0]
    broken = glitch.Case(case.cell, case.subckt, case.ports + ("EXTRA",), case.inputs, case.outputs, case.path,
                         case.levels, case.pin)
    with pytest.raises(BenchError, match="EXTRA"):
        glitch.instance(broken)


# the reader on written folders

def every_cell(thresholds=None):
    found = {}
    for cell in noise.CELLS + tuple(loop for loop, _, _ in noise.LOOPS):
        found[f"{cell}__z0__a"] = (cell, (thresholds or {}).get(cell, 0.6), 0)
    return found


def printed(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name}_glitch_v = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in {text!r}")


def test_written_folder(tmp_path, capsys):
    results = write_folder(tmp_path, "noise", every_cell({"ub_dor2_1": 0.35, "ub_c2_kit": 0.9}))
    assert noise.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert printed(text, "ub_dor2_1") == pytest.approx(results["ub_dor2_1__z0__a"].low, abs=1e-4)
    assert printed(text, "ub_c2_kit") == pytest.approx(results["ub_c2_kit__z0__a"].low, abs=1e-4)
    assert 0.35 - STEP < printed(text, "ub_dor2_1") < 0.35
    assert "worst ub_dor2_1: " in text and "state z0_a0, A up" in text


@pytest.mark.parametrize("order", [1, -1])
def test_reader_picks_the_worst_case_in_either_order(order, tmp_path, capsys):
    thresholds = every_cell()
    extra = [("ub_c2_1__z1__b", ("ub_c2_1", 0.31, 1)), ("ub_c2_1__z0__b", ("ub_c2_1", 0.8, 0))]
    thresholds = dict(list(thresholds.items()) + extra[::order])
    write_folder(tmp_path, "noise", thresholds)
    assert noise.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert 0.31 - STEP < printed(text, "ub_c2_1") < 0.31
    assert "worst ub_c2_1: " in text and "z1_a0" in text


def replace(name, old, new):
    def edit(folder):
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return edit


def remove(name):
    return lambda folder: (folder / name).unlink()


@pytest.mark.parametrize("edit, message", [
    (remove("noise_runs.txt"), "cannot read"),
    (remove("noise_run_4.txt"), "cannot read"),
    (replace("noise_run_2.txt", "e-09", "e-0x"), "not a number"),
    (replace("noise_runs.txt", "run 8 noise_run_8.txt\n", ""), "names runs"),
    (replace("noise_runs.txt", "height 5 ub_c2_1__z0__a", "height 5 ub_c2_1__z0__b"), "heights for runs"),
    (replace("noise_runs.txt", "vdd 1.2\n", ""), "no vdd"),
    (replace("noise_runs.txt", "window", "windows"), "not understood"),
    (replace("noise_runs.txt", "Z=0", "Z=x"), "is not PIN=0"),
])
def test_bad_run_folders_fail(edit, message, tmp_path, capsys):
    write_folder(tmp_path, "noise", every_cell(), edit)
    assert noise.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def set_sample(path, row, column, value):
    """One sample of a written waveform file, by its row after the header and its column after time."""
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[column] = f"{value:.6e}"
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_case_that_never_reached_its_state_fails(tmp_path, capsys):
    write_folder(tmp_path, "noise", every_cell(), lambda folder: set_sample(folder / "noise_run_0.txt", 1, 1, 0.6))
    assert noise.main([str(tmp_path)]) == 1
    assert "never reached its state" in capsys.readouterr().err


def test_glitch_short_of_its_height_fails(tmp_path, capsys):
    write_folder(tmp_path, "noise", every_cell(), lambda folder: set_sample(folder / "noise_run_0.txt", 3, 2, 1.1))
    assert noise.main([str(tmp_path)]) == 1
    assert "glitch reached" in capsys.readouterr().err


def test_deck_that_moved_the_wrong_way_fails(tmp_path, capsys):
    """Run 2 of the first case glitches to a height that its bracket does not hold, in the waves too."""
    results = write_folder(tmp_path, "noise", every_cell())
    wrong = results["ub_c2_1__z0__a"].tried[1][0] * 1.5
    edit = replace("noise_runs.txt", f"height 2 ub_c2_1__z0__a {results['ub_c2_1__z0__a'].tried[2][0]:.10g}",
                   f"height 2 ub_c2_1__z0__a {wrong:.10g}")
    edit(tmp_path)
    set_sample(tmp_path / "noise_run_2.txt", 3, 2, wrong)
    assert noise.main([str(tmp_path)]) == 1
    assert "bisection leads to" in capsys.readouterr().err


def test_cell_without_a_case_fails(tmp_path, capsys):
    thresholds = every_cell()
    del thresholds["ub_mutex2_1__z0__a"]
    write_folder(tmp_path, "noise", thresholds)
    assert noise.main([str(tmp_path)]) == 1
    assert "no case of ub_mutex2_1" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# One height against a second simulation: the generated deck bisects ub_c2_1's B glitch while A is high
# and Z low, and a plain deck with its sources in literal numbers runs that height and one step above it.

CASE = "ub_c2_1__z0_a1_b0__b"

PLAIN = """
va a 0 pwl(0 0 1n 0 1.29n 1.2)
vb b 0 pwl(0 0 7n 0 7.15n {height} 7.3n 0)
x1 a b z vdd 0 ub_c2_1
cz z 0 1f
vdd vdd 0 1.2
.control
set wr_singlescale
set wr_vecnames
tran 5p 12.3n 6.5n
wrdata plain_waves.txt v(z) v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def bisected(tmp_path_factory):
    pdk = kit_root()
    folder = tmp_path_factory.mktemp("noise")
    start_up(folder, pdk)
    case = next(case for case in noise.case_list() if case.name == CASE)
    text = glitch.deck("one noise case", [case], "noise")
    ngspice(folder, "\n".join(header(pdk, "tt_1p20V_27C", "one noise case", [EXTRACTED])) + "\n" + text)
    full, found = glitch.results(folder, "noise")
    return pdk, full, found[CASE][1]


def plain_excursion(pdk, folder, height):
    folder.mkdir()
    start_up(folder, pdk)
    ngspice(folder, "\n".join(header(pdk, "tt_1p20V_27C", "plain glitch", [EXTRACTED]))
            + PLAIN.replace("{height}", f"{height:.6f}"))
    time, values = glitch.read_waves(folder / "plain_waves.txt", ["v(z)", "v(b)"])
    assert max(values["v(b)"]) == pytest.approx(height, abs=1e-6)
    return glitch.excursion(time, values["v(z)"], 0.0, 7e-9, 12.3e-9)


def test_height_against_a_plain_deck(bisected, tmp_path):
    pdk, full, result = bisected
    assert full == pytest.approx(FULL)
    assert 0 < result.low < full
    at = plain_excursion(pdk, tmp_path / "at", result.low)
    above = plain_excursion(pdk, tmp_path / "above", result.low + full / 256)
    assert glitch.held(at, full) and not glitch.held(above, full), (result.low, at, above)
