"""The study runner's parsing, Liberty look-ups and judges, on small written inputs."""
import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parent.parent / "studies" / "second_review" / "run.py"
SPEC = importlib.util.spec_from_file_location("second_review", RUNNER)
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

# A cut-down dlhq with round numbers, so that every look-up can be worked out on paper
LIBERTY = """
library (small) {
  cell ("sg13g2_other") {
    pin (GATE) { capacitance : 9.0; }
  }
  cell ("sg13g2_dlhq_1") {
    /* kept short */
    pin (Q) {
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.0, 1.0");
          index_2 ("0.0, 0.1");
          values ( \\
            "0.2, 0.4", \\
            "0.6, 0.8" \\
          );
        }
      }
    }
    pin (D) {
      capacitance : 0.002;
      rise_capacitance : 0.005;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0, 1.0");
          index_2 ("0.0, 1.0");
          values ( "0.1, 0.2", "0.3, 0.4" );
        }
      }
    }
    pin (GATE) {
      capacitance : 0.002;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.0, 1.0");
          values ( "0.1, 1.1" );
        }
      }
    }
  }
}
"""


# name = value lines

def test_figures_read_numbers_and_unmeasured():
    figures = run.read_figures("noise\ncase1.gate8.lt_peak_v = 0.5\ncase1.gate8.lt_up_ns = \n")
    assert figures == {"case1.gate8.lt_peak_v": 0.5, "case1.gate8.lt_up_ns": None}


@pytest.mark.parametrize("text", [
    "case1.gate8.lt_peak_v = half",
    "case1.gate8.lt_peak_v: 0.5",
    "case1.gate8.lt_peak_v = nan",
    "case1.a = 1\ncase1.a = 2",
    "no figures at all",
])
def test_garbled_figures_fail(text):
    with pytest.raises(run.StudyError):
        run.read_figures(text)


def test_need_fails_on_absent_and_unmeasured():
    figures = {"case4.z_lost_ms": None}
    with pytest.raises(run.StudyError):
        run.need(figures, "case4.z_lost_ms")
    with pytest.raises(run.StudyError):
        run.maybe(figures, "case4.window_ms")
    assert run.maybe(figures, "case4.z_lost_ms") is None


# Liberty

def test_liberty_tables_interpolate_and_extend():
    mpw = run.liberty_table(LIBERTY, "sg13g2_dlhq_1", "GATE", "GATE", "min_pulse_width", "rise_constraint")
    assert mpw.at(0.0) == pytest.approx(0.1)
    assert mpw.at(0.5) == pytest.approx(0.6)
    assert mpw.at(2.0) == pytest.approx(2.1)
    delay = run.liberty_table(LIBERTY, "sg13g2_dlhq_1", "Q", "D", "combinational", "cell_rise")
    assert delay.at(0.5, 0.05) == pytest.approx(0.5)
    setup = run.liberty_table(LIBERTY, "sg13g2_dlhq_1", "D", "GATE", "setup_falling", "rise_constraint")
    assert setup.at(1.0, 0.0) == pytest.approx(0.3)
    assert setup.at(0.0, 1.0) == pytest.approx(0.2)
    assert run.liberty_capacitance(LIBERTY, "sg13g2_dlhq_1", "D") == pytest.approx(0.002)


@pytest.mark.parametrize("edit", [
    ('cell ("sg13g2_dlhq_1")', 'cell ("sg13g2_dlhq_2")'),
    ('"0.1, 1.1"', '"0.1, fast"'),
    ('"0.1, 1.1"', '"0.1"'),
    ('index_1 ("0.0, 1.0");\n          values ( "0.1', 'index_1 ("1.0, 0.0");\n          values ( "0.1'),
    ("timing_type : min_pulse_width;", "timing_type : minimum_period;"),
    ("    /* kept short */\n", "    /* kept short */ {\n"),
])
def test_garbled_liberty_fails(edit):
    old, new = edit
    assert old in LIBERTY
    text = LIBERTY.replace(old, new, 1)
    with pytest.raises(run.StudyError):
        run.liberty_table(text, "sg13g2_dlhq_1", "GATE", "GATE", "min_pulse_width", "rise_constraint")


# Case 1

def case1_figures(**changes):
    figures = {}
    for load in run.CASE1_LOADS:
        values = {"internal_gap_ps": 300.0, "lt_peak_v": 1.0, "lt_up_ns": 7.0, "lt_down_ns": 7.8,
                  "q_after_v": 1.2, "lt_rise_slew_ps": 500.0, "q_end_v": 1.2}
        values.update(changes.get(load, {}))
        figures.update({f"case1.{load}.{name}": value for name, value in values.items()})
    return figures


def test_case1_width_just_past_the_slew_indexed_minimum():
    # At 500 ps of slew the cut-down table asks for 600 ps.
    rows = run.judge_case1(case1_figures(gate8={"lt_down_ns": 7.601}), 1.2, LIBERTY)
    assert rows[0]["required_ps"] == pytest.approx(600)
    assert rows[0]["meets"]
    rows = run.judge_case1(case1_figures(gate8={"lt_down_ns": 7.599}), 1.2, LIBERTY)
    assert not rows[0]["meets"]
    assert run.case1_holds(rows)


def test_case1_peak_just_under_half_supply_is_no_pulse():
    rows = run.judge_case1(case1_figures(lump300f={"lt_peak_v": 0.599, "lt_up_ns": None, "lt_down_ns": None}),
                           1.2, LIBERTY)
    assert rows[2]["width_ps"] is None and not rows[2]["meets"]
    rows = run.judge_case1(case1_figures(lump300f={"lt_peak_v": 0.601}), 1.2, LIBERTY)
    assert rows[2]["meets"]


def test_case1_data_just_under_half_supply_is_lost():
    rows = run.judge_case1(case1_figures(gate8_wire={"q_after_v": 0.599}), 1.2, LIBERTY)
    assert not rows[1]["captured"] and not rows[1]["meets"]


def test_case1_any_failing_load_decides_in_either_order():
    good = {"lt_down_ns": 7.8}
    bad = {"lt_down_ns": 7.1}
    first = run.judge_case1(case1_figures(gate8=bad, lump300f=good), 1.2, LIBERTY)
    last = run.judge_case1(case1_figures(gate8=good, lump300f=bad), 1.2, LIBERTY)
    assert run.case1_holds(first) and run.case1_holds(last)
    assert not run.case1_holds(run.judge_case1(case1_figures(), 1.2, LIBERTY))


@pytest.mark.parametrize("changes", [
    {"gate8": {"lt_peak_v": 0.5}},
    {"gate8": {"lt_down_ns": None}},
    {"gate8": {"lt_down_ns": 6.9}},
    {"gate8": {"q_end_v": 0.1}},
    {"gate8": {"lt_rise_slew_ps": None}},
])
def test_case1_contradictory_or_missing_figures_fail(changes):
    with pytest.raises(run.StudyError):
        run.judge_case1(case1_figures(**changes), 1.2, LIBERTY)


def test_case1_absent_figure_fails():
    figures = case1_figures()
    del figures["case1.gate8_wire.internal_gap_ps"]
    with pytest.raises(run.StudyError):
        run.judge_case1(figures, 1.2, LIBERTY)


# Case 2

def case2_figures(lt_fall=None, q_end=None):
    """Data 0.3 ns per stage, request 0.6 ns per stage, LT 0.5 ns after the request."""
    figures = {}
    for hop in run.CASE2_HOPS:
        figures[f"case2.{hop}.hop_cap_ff"] = 10.0
        for stage in range(run.CASE2_STAGES):
            key = f"case2.{hop}.stage{stage}."
            d = 1.0 + 0.3 * stage
            figures.update({
                key + "d_ns": d,
                key + "x_ns": 1.2 + 0.6 * stage,
                key + "y_ns": 1.5 + 0.6 * stage,
                key + "lt_fall_ns": (lt_fall or {}).get((hop, stage), 1.5 + 0.6 * stage),
                key + "q_ns": d + 0.3,
                key + "d_slew_ps": 0.0,
                key + "gate_fall_slew_ps": 0.0,
                key + "q_end_v": (q_end or {}).get((hop, stage), 1.2),
            })
    return figures


def test_case2_slack_just_past_setup():
    # Setup is 100 ps at zero slews, and stage 0 has 500 ps of margin.
    hops = run.judge_case2(case2_figures(), 1.2, LIBERTY)
    assert hops[0]["stages"][0]["slack_ps"] == pytest.approx(400)
    assert hops[0]["request_per_stage_ps"] == pytest.approx(600)
    assert hops[0]["data_per_stage_ps"] == pytest.approx(300)
    assert not run.case2_holds(hops)
    tight = run.judge_case2(case2_figures(lt_fall={("hop50um", 2): 1.6 + 0.1 + 0.001}), 1.2, LIBERTY)
    assert not tight[1]["data_loses"]
    late = run.judge_case2(case2_figures(lt_fall={("hop50um", 2): 1.6 + 0.1 - 0.001}), 1.2, LIBERTY)
    assert late[1]["data_loses"] and late[1]["least_stage"] == 2
    assert run.case2_holds(late)


def test_case2_least_slack_in_either_order():
    early = run.judge_case2(case2_figures(lt_fall={("hop0um", 0): 1.3}), 1.2, LIBERTY)
    late = run.judge_case2(case2_figures(lt_fall={("hop0um", 3): 2.2}), 1.2, LIBERTY)
    assert early[0]["least_stage"] == 0 and early[0]["least_slack_ps"] == pytest.approx(200)
    assert late[0]["least_stage"] == 3 and late[0]["least_slack_ps"] == pytest.approx(200)


def test_case2_uncaptured_data_loses():
    hops = run.judge_case2(case2_figures(q_end={("hop200um", 3): 0.599}), 1.2, LIBERTY)
    assert hops[2]["data_loses"]


def test_case2_missing_figure_fails():
    figures = case2_figures()
    figures["case2.hop0um.stage1.q_ns"] = None
    with pytest.raises(run.StudyError):
        run.judge_case2(figures, 1.2, LIBERTY)


# Case 3

def case3_figures(overlaps, **changes):
    figures = {}
    for pair, overlap in zip(run.CASE3_PAIRS, overlaps):
        figures.update({f"case3.{pair}.g1_before_v": 1.2, f"case3.{pair}.g2_end_v": 1.2,
                        f"case3.{pair}.overlap_pct": overlap})
    figures.update(changes)
    return figures


def test_case3_worst_pair_in_either_order():
    heavy_old = run.judge_case3(case3_figures([1, 2, 50, 40]), 1.2, 10)
    heavy_new = run.judge_case3(case3_figures([1, 50, 2, 40]), 1.2, 10)
    assert heavy_old["worst"] == "g1_300f_g2_1f" and run.case3_holds(heavy_old)
    assert heavy_new["worst"] == "g1_1f_g2_300f" and not run.case3_holds(heavy_new)
    equal_worst = run.judge_case3(case3_figures([1, 2, 40, 50]), 1.2, 10)
    assert not run.case3_holds(equal_worst)


def test_case3_limit_just_past():
    assert not run.case3_holds(run.judge_case3(case3_figures([1, 1, 10.0, 2]), 1.2, 10))
    verdict = run.judge_case3(case3_figures([1, 1, 10.01, 2]), 1.2, 10)
    assert run.case3_holds(verdict) and not verdict["rows"][2]["meets"]


@pytest.mark.parametrize("changes", [
    {"case3.g1_300f_g2_1f.g1_before_v": 1.07},
    {"case3.g1_1f_g2_1f.g2_end_v": 0.5},
    {"case3.g1_1f_g2_300f.overlap_pct": None},
    {"case3.sweep_g1_10f_g2_1f.overlap_pct": None},
])
def test_case3_unsettled_or_missing_figures_fail(changes):
    with pytest.raises(run.StudyError):
        run.judge_case3(case3_figures([1, 2, 3, 4], **changes), 1.2, 10)


# Case 4

def case4_figures(**changes):
    figures = {"case4.window_ms": 20.0, "case4.z_set_v": 1.32, "case4.z_lost_ms": None,
               "case4.z_least_v": 1.30, "case4.ndyn_end_v": 0.44, "case4.ndyn_1us_v": 0.42,
               "case4.supply_ua": 7.0, "case4.tied.supply_ua": 0.03}
    figures.update({"case4." + name: value for name, value in changes.items()})
    return figures


def test_case4_whole_window_meets():
    verdict = run.judge_case4(case4_figures(), 1.32, 10)
    assert verdict["whole_window"] and verdict["pause_ms"] == 20 and not run.case4_holds(verdict)


def test_case4_pause_just_past_the_limit():
    assert run.judge_case4(case4_figures(z_lost_ms=10.001, z_least_v=0.5), 1.32, 10)["meets"]
    short = run.judge_case4(case4_figures(z_lost_ms=9.999, z_least_v=0.5), 1.32, 10)
    assert not short["meets"] and run.case4_holds(short)


@pytest.mark.parametrize("changes", [
    {"z_least_v": 1.0},
    {"z_set_v": 1.0},
    {"window_ms": None},
    {"supply_ua": None},
])
def test_case4_contradictory_or_missing_figures_fail(changes):
    with pytest.raises(run.StudyError):
        run.judge_case4(case4_figures(**changes), 1.32, 10)


# Inputs from the repository

def test_spec_limit_reads_one_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "mutex_overlap"\nmax = 10\n')
    assert run.spec_limit("mutex_overlap", "max", limits) == 10
    with pytest.raises(run.StudyError):
        run.spec_limit("mutex_overlap", "min", limits)
    with pytest.raises(run.StudyError):
        run.spec_limit("retention_ub_dor2_1", "min", limits)
    limits.write_text("[[spec]\n")
    with pytest.raises(run.StudyError):
        run.spec_limit("mutex_overlap", "max", limits)


def test_c_element_schematic_becomes_subcircuit_calls(tmp_path):
    schematic = tmp_path / "ub_c2_1.cdl"
    schematic.write_text(".SUBCKT ub_c2_1 A B Z VDD VSS\nMN1 N1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u\n.ENDS\n")
    assert "XN1 N1 A VSS VSS sg13_lv_nmos" in run.c_element_deck(schematic)
    schematic.write_text(".SUBCKT ub_c2_1 A Z VDD VSS\n.ENDS\n")
    with pytest.raises(run.StudyError):
        run.c_element_deck(schematic)
    with pytest.raises(run.StudyError):
        run.c_element_deck(tmp_path / "nokit.cdl")


# Running ngspice

class Finished:
    def __init__(self, returncode, stdout):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = ""


@pytest.mark.parametrize("returncode, log", [
    (1, "case4.window_ms = 20\n"),
    (0, "Error on line 12 or its substitute:\ncase4.window_ms = 20\n"),
    (0, "Unable to find definition of model x1.xn0:sg13g2_lv_nmos_psp\n"),
    (0, "no figures\n"),
])
def test_failed_ngspice_runs_fail(tmp_path, monkeypatch, returncode, log):
    monkeypatch.setattr(run.subprocess, "run", lambda *args, **kwargs: Finished(returncode, log))
    with pytest.raises(run.StudyError):
        run.run_deck("case4_dor2_stall", "ff_1p32V_125C", tmp_path)


def test_clean_ngspice_run_gives_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(run.subprocess, "run", lambda *args, **kwargs: Finished(0, "case4.window_ms = 20\n"))
    assert run.run_deck("case4_dor2_stall", "ff_1p32V_125C", tmp_path) == {"case4.window_ms": 20.0}


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run.main(["--work", str(tmp_path)]) == 1
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run.main(["--work", str(tmp_path)]) == 1
