"""The domino variants study's judges, searches and netlist edits, on small written inputs, without ngspice."""
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/domino_variants"
STUDY = ROOT / "studies/domino_variants"
SPEC = importlib.util.spec_from_file_location("domino_variants", STUDY / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)
PLOT_SPEC = importlib.util.spec_from_file_location("domino_variants_plot", STUDY / "plot.py")
plot = importlib.util.module_from_spec(PLOT_SPEC)
PLOT_SPEC.loader.exec_module(plot)

SUPPLY = 1.2
BAND = run.RAIL_SHARE * SUPPLY
NS = 1e-9
STAGE = run.FOOTED


# Glitches

def glitch_wave(height, z_high=0.0, z_low=0.0, z_start=0.0, stop_ns=8.3):
    """A glitch on every stage's A, with Z lifted to Z_HIGH at 4 ns and pulled to Z_LOW at 5 ns."""
    times = [index * 10e-12 for index in range(round(stop_ns * 1e3 / 10) + 1)]

    def a(moment):
        if 3 * NS <= moment <= 3.15 * NS:
            return height * (moment - 3 * NS) / (0.15 * NS)
        if 3.15 * NS < moment <= 3.3 * NS:
            return height * (3.3 * NS - moment) / (0.15 * NS)
        return 0.0

    def z(moment):
        if moment < 3 * NS:
            return z_start
        return z_high if abs(moment - 4 * NS) < 1e-12 else z_low if abs(moment - 5 * NS) < 1e-12 else 0.0

    wave = {"time": times}
    for stage in run.STAGES:
        wave[f"v(a_{stage})"] = [a(moment) for moment in times]
        wave[f"v(z_{stage})"] = [z(moment) for moment in times]
    return wave


def test_glitch_just_inside_the_band_survives():
    result = run.judge_glitch(glitch_wave(0.6, z_high=BAND - 1e-3, z_low=-(BAND - 1e-3)), SUPPLY, STAGE, 0.6)
    assert result["survives"]


def test_glitch_just_past_the_band_fails():
    result = run.judge_glitch(glitch_wave(0.6, z_high=BAND + 1e-3), SUPPLY, STAGE, 0.6)
    assert not result["survives"] and not result["undershoot_only"]


def test_undershoot_past_the_band_fails_and_says_so():
    result = run.judge_glitch(glitch_wave(0.6, z_low=-(BAND + 1e-3)), SUPPLY, STAGE, 0.6)
    assert not result["survives"] and result["undershoot_only"]


@pytest.mark.parametrize("wave, height", [
    (glitch_wave(0.6, z_start=BAND + 1e-3), 0.6),
    (glitch_wave(0.6), 0.5),
    (glitch_wave(0.6, stop_ns=8.0), 0.6),
])
def test_undecided_glitch_fails(wave, height):
    with pytest.raises(run.StudyError):
        run.judge_glitch(wave, SUPPLY, STAGE, height)


def thresholds_runner(thresholds):
    """HOLDS for bisect_heights: a stage survives every height up to its threshold."""
    return lambda heights: {stage: heights[stage] <= thresholds[stage] for stage in heights}


@pytest.mark.parametrize("thresholds", [
    {"low": 0.3, "high": 0.9, "beyond": 2.0},
    {"low": 0.9, "high": 0.3, "beyond": 2.0},
])
def test_bisection_brackets_each_stage(thresholds):
    found = run.bisect_heights(thresholds_runner(thresholds), tuple(thresholds), SUPPLY)
    for stage in ("low", "high"):
        survived, failed = found[stage]
        assert survived <= thresholds[stage] < failed
        assert failed - survived == pytest.approx(SUPPLY / 256)
    assert found["beyond"] == (SUPPLY, None)


def test_bisection_fails_when_a_stage_loses_z_with_no_glitch():
    with pytest.raises(run.StudyError):
        run.bisect_heights(thresholds_runner({"good": 0.5, "lost": -0.1}), ("good", "lost"), SUPPLY)


def test_grid_that_contradicts_the_bracket_fails():
    found = {"one": (0.45, 0.4547)}
    run.check_grid(found, {0.3: {"one": {"survives": True}}, 0.6: {"one": {"survives": False}}})
    for grid in ({0.3: {"one": {"survives": False}}}, {0.6: {"one": {"survives": True}}}):
        with pytest.raises(run.StudyError):
            run.check_grid(found, grid)


# Leakage

def leakage_wave(currents=None, end_share=1.0, z_after=None, dyn=SUPPLY):
    """EN rises at 1 ns; every stage holds its currents in nA, the kept ones scaled by END_SHARE at the end."""
    currents = currents or {}
    times = [0.0, 1 * NS, 1.29 * NS, 2 * NS, 50 * NS, 200 * NS, 20e-6]
    wave = {"time": times, "v(en)": [0, 0, SUPPLY, SUPPLY, SUPPLY, SUPPLY, SUPPLY]}
    for stage in run.STAGES:
        supply_na, eval_na = currents.get(stage, (10.0, 4.0))
        last = end_share if stage not in run.FLOATING else 1.0
        wave[f"i(vdd_{stage})"] = [-supply_na * 1e-9] * 6 + [-supply_na * 1e-9 * last]
        wave[f"i(v.x_{stage}.veval)"] = [eval_na * 1e-9] * 6 + [eval_na * 1e-9 * last]
        wave[f"v(z_{stage})"] = [0.0] * 6 + [z_after if z_after is not None and stage == STAGE else 0.0]
        wave[f"v(x_{stage}.n_dyn)"] = [dyn] * 7
    for source in run.SENSES:
        wave[f"i(v.x_{run.CELL}.{source.lower()})"] = [1e-9] * 6 + [1e-9 * end_share]
    return wave


def test_leakage_reads_each_stage():
    result = run.judge_leakage(leakage_wave({STAGE: (24.0, 8.5)}), SUPPLY)
    assert result[STAGE]["reading"] == {"supply": pytest.approx(24.0), "eval": pytest.approx(8.5)}
    assert result[run.CELL]["reading"]["pull_down"] == pytest.approx(3.0)
    assert result[run.FLOATING[0]]["after_ns"] == run.LEAK_FLOATING_NS


def test_leakage_settled_within_the_agreement_passes():
    run.judge_leakage(leakage_wave(end_share=1.04), SUPPLY)


@pytest.mark.parametrize("wave", [
    leakage_wave(end_share=1.06),
    leakage_wave(end_share=0.94),
    leakage_wave(z_after=BAND + 1e-3),
    leakage_wave({STAGE: (24.0, -1.0)}),
    leakage_wave({STAGE: (-1.0, 8.5)}),
    leakage_wave(dyn=SUPPLY - BAND - 1e-3),
])
def test_leakage_out_of_the_wait_state_or_unsettled_fails(wave):
    with pytest.raises(run.StudyError):
        run.judge_leakage(wave, SUPPLY)


def test_floating_stage_may_return_current_to_vdd():
    result = run.judge_leakage(leakage_wave({run.FLOATING[0]: (-0.05, 0.2)}), SUPPLY)
    assert result[run.FLOATING[0]]["reading"]["supply"] == pytest.approx(-0.05)


def hand_leakage(share):
    devices = {device: 1.0 for device in run.DEVICES}
    leakage = {stage: {"reading": {what: share * run.hand_sum(devices, stage, what) for what in run.HAND[stage]}}
               for stage in run.STAGES}
    return leakage, devices


@pytest.mark.parametrize("share", [0.91, 1.11])
def test_hand_sum_within_the_agreement_passes(share):
    run.check_hand(*hand_leakage(share))


@pytest.mark.parametrize("share", [0.89, 1.12])
def test_hand_sum_past_the_agreement_fails(share):
    with pytest.raises(run.StudyError):
        run.check_hand(*hand_leakage(share))


# Delays

def delay_wave(rising=True, a_twice=False):
    """A rises through half supply at 4.145 ns; stage k's Z crosses 100 + 50 k ps later, on a 50 ps ramp."""
    times = [index * 5e-12 for index in range(2001)]

    def ramp(moment, start, length=290e-12):
        return SUPPLY * min(1.0, max(0.0, (moment - start) / length))

    wave = {"time": times, "v(a)": [ramp(moment, 4 * NS) - (ramp(moment, 5 * NS) - ramp(moment, 6 * NS) if a_twice
                                                          else 0) for moment in times]}
    for index, stage in enumerate(run.STAGES):
        start = 4.145 * NS + (100 + 50 * index - 25) * 1e-12
        z = [ramp(moment, start, 50e-12) for moment in times]
        wave[f"v(z_{stage})"] = z if rising else [SUPPLY - value for value in z]
    return wave


def test_delay_reads_each_stage():
    delays = run.judge_delay(delay_wave(), SUPPLY)
    assert [round(delays[stage]) for stage in run.STAGES] == [100, 150, 200, 250]


@pytest.mark.parametrize("wave", [delay_wave(rising=False), delay_wave(a_twice=True)])
def test_delay_with_a_wrong_edge_fails(wave):
    with pytest.raises(run.StudyError):
        run.judge_delay(wave, SUPPLY)


def delays(cell=471.0, scale=1.0):
    values = {stage: 300.0 * scale for stage in run.STAGES}
    values[run.CELL] = cell * scale
    return values


def test_delay_second_readings_within_their_agreement_pass():
    run.compare_delays("ss_1p08V_125C", delays(), delays(scale=1.009), delays(scale=1.019), delays(scale=1.019))


@pytest.mark.parametrize("second", [
    (delays(), delays(scale=1.011), delays(), delays()),
    (delays(scale=1.011), delays(), delays(), delays()),
    (delays(), delays(), delays(scale=1.021), delays(scale=1.021)),
    (delays(), delays(), delays(scale=0.979), delays(scale=0.979)),
])
def test_delay_second_readings_past_their_agreement_fail(second):
    read, measured, fine_read, fine_measured = second
    with pytest.raises(run.StudyError):
        run.compare_delays("ss_1p08V_125C", read, measured, fine_read, fine_measured)


@pytest.mark.parametrize("cell", [472 * 0.969, 472 * 1.032])
def test_delay_away_from_the_sizing_study_fails(cell):
    with pytest.raises(run.StudyError):
        run.compare_delays("ss_1p08V_125C", delays(cell), delays(cell), delays(cell), delays(cell))


# Ratios

def ratio_result(cell_glitch=(0.9, 0.905), footed_glitch=(0.8, 0.805)):
    leakage = {run.CELL: {"reading": {"supply": 80.0, "eval": 8.0, "pull_down": 32.0}},
               run.FOOTED: {"reading": {"supply": 20.0, "eval": 8.0}}}
    return {"leakage": leakage, "glitch": {run.CELL: cell_glitch, run.FOOTED: footed_glitch}}


def test_ratios():
    found = run.ratios(ratio_result())
    assert (found["leak_supply"], found["leak_eval"], found["leak_pull_down"]) == (4.0, 1.0, 4.0)
    assert found["glitch"] == pytest.approx(1.125) and not found["glitch_at_least"]


def test_glitch_ratio_is_a_bound_or_undecided_when_a_stage_survives_vdd():
    assert run.ratios(ratio_result(cell_glitch=(1.2, None)))["glitch_at_least"]
    assert run.ratios(ratio_result(footed_glitch=(1.2, None)))["glitch"] is None
    with pytest.raises(run.StudyError):
        run.ratios(ratio_result(footed_glitch=(0.0, 0.005)))


# Netlists

def test_sensed_copy_moves_each_pull_down_source():
    text = run.sensed_schematic(run.SCHEMATIC.read_text())
    lines = text.splitlines()
    assert f".SUBCKT {run.SENSED} A B EN Z VDD VSS" in lines
    assert "MA N_DYN A N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1" in lines
    assert "MKN N_DYN Z N_KEEPER_EVAL VSS sg13_lv_nmos m=1 w=0.3u l=1u ng=1" in lines
    assert [line for line in lines if line.startswith("V")] == [
        "VEVAL N_EVAL N_FOOT 0", "VMIRROR N_MIRROR_EVAL N_MIRROR 0", "VKEEPER N_KEEPER_EVAL N_FOOT 0"]


@pytest.mark.parametrize("old, new", [
    (".ENDS", "MEXTRA N_DYN A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1\n.ENDS"),
    ("MB N_DYN B N_FOOT VSS", "MB N_DYN B VSS VSS"),
    (".SUBCKT ub_dor2_1 A B EN Z VDD VSS", ".SUBCKT ub_dor2_1 A B Z EN VDD VSS"),
])
def test_sensed_copy_of_a_changed_cell_fails(old, new):
    text = run.SCHEMATIC.read_text()
    assert old in text
    with pytest.raises(run.StudyError):
        run.sensed_schematic(text.replace(old, new, 1))


def test_device_lines_become_kit_calls():
    lines = ["* label", "MA N_DYN A N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1", "VEVAL N_EVAL VSS 0"]
    assert run.to_ngspice(lines) == ["* label", "XA N_DYN A N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1",
                                     "VEVAL N_EVAL VSS 0"]


# Plot

def test_simplify_keeps_corners_and_drops_straight_runs():
    line = [(float(x), 2.0 * x) for x in range(50)]
    assert plot.simplify(line) == [line[0], line[-1]]
    step = [(float(x), 0.0) for x in range(20)] + [(float(x), 10.0) for x in range(20, 40)]
    kept = plot.simplify(step)
    assert (19.0, 0.0) in kept and (20.0, 10.0) in kept and len(kept) == 4


def test_plot_without_a_run_fails(tmp_path):
    with pytest.raises(run.StudyError):
        plot.load(tmp_path)
    (tmp_path / "plot.json").write_text("{not json")
    with pytest.raises(run.StudyError):
        plot.load(tmp_path)
    (tmp_path / "plot.json").write_text(json.dumps({"tt_1p20V_27C": {}}))
    with pytest.raises(run.StudyError):
        plot.load(tmp_path)


def test_plot_with_a_missing_waveform_fails(tmp_path):
    runs = [{"height": index * 0.1, "file": str(tmp_path / f"missing{index}.txt")} for index in run.GRID]
    entry = {"supply": SUPPLY, "stages": list(run.STAGES), "survived": {}, "runs": runs}
    (tmp_path / "plot.json").write_text(json.dumps({corner: entry for corner in run.CORNERS}))
    with pytest.raises(run.StudyError):
        plot.load(tmp_path)
