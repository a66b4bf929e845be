"""The mutex sizing runner's parsing, netlist faults and judges, on small written inputs."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/mutex_sizing"
RUNNER = ROOT / "studies/mutex_sizing/run.py"
SPEC = importlib.util.spec_from_file_location("mutex_sizing", RUNNER)
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

SUPPLY = 1.2
NO_OFFSET = {"offset_fs": 0.0, "half_width_fs": 0.006}


# name = value lines

def test_figures_read_numbers_and_unmeasured():
    text = "noise\narrival.r1_first.gap_1f.g1_ps = 1500.5\narrival.r1_first.gap_1f.g2_ps = \n"
    assert run.read_figures(text) == {"arrival.r1_first.gap_1f.g1_ps": 1500.5,
                                      "arrival.r1_first.gap_1f.g2_ps": None}


@pytest.mark.parametrize("text", [
    "offset.low_fs = fast",
    "offset.low_fs: 1.0",
    "offset.low_fs = inf",
    "offset.low_fs = 1\noffset.low_fs = 2",
    "no figures at all",
])
def test_garbled_figures_fail(text):
    with pytest.raises(run.StudyError):
        run.read_figures(text)


def test_winner_needs_one_grant_high_and_the_other_low():
    assert run.winner(0.9 * SUPPLY, 0.1 * SUPPLY, SUPPLY, "case") == 1
    assert run.winner(0.0, 0.9 * SUPPLY, SUPPLY, "case") == 2
    for g1, g2 in ((0.899 * SUPPLY, 0.0), (SUPPLY, 0.101 * SUPPLY), (SUPPLY, SUPPLY), (0.6, 0.6)):
        with pytest.raises(run.StudyError):
            run.winner(g1, g2, SUPPLY, "case")


# Schematic and planted faults

def device_lines(text):
    return [line for line in text.splitlines() if line[:1] in "MX"]


def test_schematic_becomes_device_calls():
    lines = device_lines(run.schematic_deck())
    assert len(lines) == 46 and all(line.startswith("X") for line in lines)


def test_filter_cut_opens_only_g1_filter_source():
    healthy = device_lines(run.schematic_deck())
    cut = device_lines(run.schematic_deck("mutex_filter_cut"))
    changed = [(old, new) for old, new in zip(healthy, cut) if old != new]
    assert len(changed) == 1
    assert changed[0][0].split()[:4] == ["XP9", "F1", "O1", "F1_SOURCE"]
    assert changed[0][1].split()[3] == "F1_SOURCE_CUT"
    assert sum("F1_SOURCE_CUT" in line for line in cut) == 1


def test_filter_bypass_moves_both_sources_to_vdd():
    healthy = device_lines(run.schematic_deck())
    bypassed = device_lines(run.schematic_deck("mutex_filter_bypassed"))
    changed = [(old.split(), new.split()) for old, new in zip(healthy, bypassed) if old != new]
    assert [old[0] for old, _ in changed] == ["XP9", "XP10"]
    assert all(new[3] == "VDD" and old[3] in ("F1_SOURCE", "F2_SOURCE") for old, new in changed)


@pytest.mark.parametrize("case, fault", [
    ("wrong_ports.cdl", "healthy"),
    ("short_device.cdl", "healthy"),
    ("no_filter_source.cdl", "mutex_filter_cut"),
    ("no_filter_source.cdl", "mutex_filter_bypassed"),
    ("two_filter_sources.cdl", "mutex_filter_cut"),
    ("missing.cdl", "healthy"),
])
def test_bad_schematics_fail(case, fault):
    with pytest.raises(run.StudyError):
        run.schematic_deck(fault, CASES / case)


def test_unknown_fault_fails():
    with pytest.raises(run.StudyError):
        run.schematic_deck("nokit_fault")


def test_wrapper_sets_corner_loads_and_limit():
    text = run.wrapper("handover", "ss_1p08V_125C", "g1_300f_g2_1f", 10.0)
    assert "mos_ss" in text and ".param supply=1.08" in text and ".temp 125" in text
    assert ".param load1=300f load2=1f heavy=300f" in text and ".param limit_pct=10.0" in text


# Decision offset

def offset_figures(**changes):
    figures = {"offset.low_end_winner": 2, "offset.high_end_winner": 1, "offset.low_fs": 12.61,
               "offset.high_fs": 12.622, "offset.unsettled": 0, "offset.steps": run.OFFSET_STEPS}
    figures.update({"offset." + name: value for name, value in changes.items()})
    return figures


def test_offset_is_the_middle_of_its_bracket():
    offset = run.judge_offset(offset_figures())
    assert offset["offset_fs"] == pytest.approx(12.616)
    assert offset["half_width_fs"] == pytest.approx(0.006)


@pytest.mark.parametrize("changes", [
    {"low_end_winner": 1},
    {"high_end_winner": 2},
    {"unsettled": 1},
    {"steps": 13},
    {"low_fs": 12.5},
    {"high_fs": None},
])
def test_offset_that_cannot_be_trusted_fails(changes):
    with pytest.raises(run.StudyError):
        run.judge_offset(offset_figures(**changes))


def test_expected_winner_on_both_sides_and_inside_the_bracket():
    offset = {"offset_fs": 5.0, "half_width_fs": 0.01}
    assert run.expected_winner(5.02, offset) == 1
    assert run.expected_winner(4.98, offset) == 2
    assert run.expected_winner(5.005, offset) is None


# Arrivals

def arrival_figures(tau_ps=40.0, offset_fs=0.0, overlaps=None, **changes):
    """Both orders at every gap; resolution follows tau against R1's lead less the offset."""
    figures = {}
    for order in run.ARRIVAL_ORDERS:
        first = 1 if order == "r1_first" else 2
        for gap, seconds in run.GAPS.items():
            lead = seconds * 1e15 if first == 1 else -seconds * 1e15
            won = 1 if lead > offset_fs else 2
            effective = abs(lead - offset_fs) * 1e-15
            key = f"arrival.{order}.gap_{gap}."
            figures[key + "overlap_pct"] = (overlaps or {}).get((order, gap), 0.05)
            figures[key + "g1_end_v"] = SUPPLY if won == 1 else 0.0
            figures[key + "g2_end_v"] = SUPPLY if won == 2 else 0.0
            figures[key + "r1_ps"] = 1025.0 + (0 if first == 1 else seconds * 1e12)
            figures[key + "r2_ps"] = 1025.0 + (seconds * 1e12 if first == 1 else 0)
            grant = 1025.0 + 500.0 + tau_ps * math.log(1e-12 / effective)
            figures[key + "g1_ps"] = grant if won == 1 else None
            figures[key + "g2_ps"] = grant if won == 2 else None
    figures.update(changes)
    return figures


def test_tau_is_fitted_for_each_winner():
    verdict = run.judge_arrivals(arrival_figures(tau_ps=38.0), SUPPLY, NO_OFFSET)
    assert verdict["taus"]["g1_wins"] == pytest.approx(38.0, rel=1e-3)
    assert verdict["taus"]["g2_wins"] == pytest.approx(38.0, rel=1e-3)
    assert verdict["losses"] == []


def test_tau_uses_the_lead_less_the_offset():
    offset = {"offset_fs": 12.6, "half_width_fs": 0.006}
    verdict = run.judge_arrivals(arrival_figures(tau_ps=40.0, offset_fs=12.6), SUPPLY, offset)
    assert verdict["taus"]["g2_wins"] == pytest.approx(40.0, rel=1e-3)
    # G1 wins only from 100 ps down to 100 fs, which leaves two points in the fitted range
    assert verdict["taus"]["g1_wins"] is None
    assert [(row["order"], row["gap"]) for row in verdict["losses"]] == [("r1_first", "10f"), ("r1_first", "1f")]


def test_fit_needs_more_than_one_gap():
    assert run.fit_tau([(1e-12, 500.0), (1e-15, 500.0 + 40 * math.log(1000))]) == pytest.approx(40.0)
    with pytest.raises(run.StudyError):
        run.fit_tau([(1e-12, 500.0), (1e-12, 510.0)])


@pytest.mark.parametrize("order", run.ARRIVAL_ORDERS)
def test_worst_arrival_overlap_in_either_order(order):
    overlaps = {(order, "1f"): 3.0, (order, "100p"): 2.0}
    verdict = run.judge_arrivals(arrival_figures(overlaps=overlaps), SUPPLY, NO_OFFSET)
    assert (verdict["worst"]["order"], verdict["worst"]["gap"]) == (order, "1f")
    assert verdict["worst"]["overlap_pct"] == 3.0


def test_first_request_losing_past_the_offset_fails():
    figures = arrival_figures(**{"arrival.r1_first.gap_1p.g1_end_v": 0.0,
                                 "arrival.r1_first.gap_1p.g2_end_v": SUPPLY,
                                 "arrival.r1_first.gap_1p.g2_ps": 1600.0})
    with pytest.raises(run.StudyError):
        run.judge_arrivals(figures, SUPPLY, NO_OFFSET)


@pytest.mark.parametrize("changes", [
    {"arrival.r2_first.gap_10f.g2_end_v": 0.6},
    {"arrival.r1_first.gap_100p.overlap_pct": None},
    {"arrival.r2_first.gap_1f.g2_ps": None},
])
def test_unsettled_or_missing_arrival_fails(changes):
    with pytest.raises(run.StudyError):
        run.judge_arrivals(arrival_figures(**changes), SUPPLY, NO_OFFSET)


def test_missing_arrival_line_fails():
    figures = arrival_figures()
    del figures["arrival.r2_first.gap_100f.r2_ps"]
    with pytest.raises(run.StudyError):
        run.judge_arrivals(figures, SUPPLY, NO_OFFSET)


# Handovers

def handover_figures(overlaps=(2.0, 0.1), **changes):
    figures = {}
    for order, overlap in zip(run.HANDOVER_ORDERS, overlaps):
        old, new = (1, 2) if order == "r1_releases" else (2, 1)
        key = f"handover.{order}."
        figures.update({
            key + "overlap_pct": overlap,
            key + f"g{old}_before_v": SUPPLY, key + f"g{new}_before_v": 0.0,
            key + f"g{old}_end_v": 0.0, key + f"g{new}_end_v": SUPPLY,
            key + f"g{old}_fall_ps": 400.0, key + f"g{new}_rise_ps": 900.0,
            key + f"g{old}_rise_ps": None, key + f"g{new}_fall_ps": None,
        })
    figures.update(changes)
    return figures


def test_worst_handover_in_either_order():
    assert run.judge_handover(handover_figures((2.0, 0.1)), SUPPLY)["worst"]["order"] == "r1_releases"
    assert run.judge_handover(handover_figures((0.1, 2.0)), SUPPLY)["worst"]["order"] == "r2_releases"


@pytest.mark.parametrize("changes", [
    {"handover.r1_releases.g1_before_v": 0.89 * SUPPLY},
    {"handover.r2_releases.g1_end_v": 0.5},
    {"handover.r1_releases.g1_end_v": SUPPLY},
    {"handover.r2_releases.g1_rise_ps": None},
])
def test_unsettled_or_missing_handover_fails(changes):
    with pytest.raises(run.StudyError):
        run.judge_handover(handover_figures(**changes), SUPPLY)


# Largest load

def load_figures(**changes):
    figures = {}
    for order in run.HANDOVER_ORDERS:
        key = f"largest_load.{order}."
        figures.update({key + "low_end_overlap_pct": 0.2, key + "high_end_overlap_pct": 21.0,
                        key + "low_ff": 376.0, key + "high_ff": 378.5, key + "unsettled": 0,
                        key + "grant_ps": 400.0})
    figures.update(changes)
    return figures


def test_largest_load_is_the_last_passing_load():
    result = run.judge_largest_load(load_figures(), 10.0)
    assert result["r1_releases"] == {"largest_ff": 376.0, "failing_ff": 378.5, "beyond": False, "grant_ps": 400.0}


def test_largest_load_beyond_the_search_just_at_the_limit():
    result = run.judge_largest_load(load_figures(**{"largest_load.r2_releases.high_end_overlap_pct": 10.0}), 10.0)
    assert result["r2_releases"]["beyond"] and result["r2_releases"]["largest_ff"] == 1000
    assert not result["r1_releases"]["beyond"]


@pytest.mark.parametrize("changes", [
    {"largest_load.r1_releases.low_end_overlap_pct": 10.01},
    {"largest_load.r2_releases.unsettled": 1},
    {"largest_load.r1_releases.low_ff": 0.5},
    {"largest_load.r2_releases.high_ff": None},
    {"largest_load.r1_releases.grant_ps": None},
])
def test_load_search_that_cannot_be_trusted_fails(changes):
    with pytest.raises(run.StudyError):
        run.judge_largest_load(load_figures(**changes), 10.0)


# Planted faults

def fault_figures(g1_rises=True, worst_pct=0.1):
    """Each case ends with its grant high; with G1 stuck low, R1's grants go nowhere or to G2."""
    ends = {"r1_alone": 1, "r2_alone": 2, "r1_releases": 2, "r2_releases": 1, "r1_releases_light": 2,
            "r1_first_1fs": 1, "r2_first_1fs": 2}
    g1_high = ("r1_alone", "r1_releases", "r2_releases", "r1_releases_light", "r1_first_1fs")
    figures = {}
    for case in run.FAULT_CASES:
        key = f"faults.{case}."
        end = ends[case]
        if not g1_rises and end == 1:
            end = 2 if case == "r1_first_1fs" else 0
        figures.update({key + "overlap_pct": worst_pct if case == "r1_releases" else 0.05,
                        key + "g1_peak_v": SUPPLY if g1_rises and case in g1_high else 0.001,
                        key + "g2_peak_v": SUPPLY if case != "r1_alone" else 0.001,
                        key + "g1_end_v": SUPPLY if end == 1 else 0.0,
                        key + "g2_end_v": SUPPLY if end == 2 else 0.0})
    return figures


def test_cut_filter_leaves_g1_low():
    verdict = run.judge_fault(fault_figures(g1_rises=False), SUPPLY, 10.0)
    assert verdict["g1_never_rises"] and not verdict["g1_grants"] and verdict["g2_grants"]
    assert not verdict["first_wins_1fs"]
    healthy = run.judge_fault(fault_figures(), SUPPLY, 10.0)
    assert healthy["first_wins_1fs"] and not healthy["g1_never_rises"] and healthy["g1_grants"]


def test_overlap_just_past_the_limit_breaks_the_row():
    assert not run.judge_fault(fault_figures(worst_pct=10.0), SUPPLY, 10.0)["breaks_overlap"]
    verdict = run.judge_fault(fault_figures(worst_pct=10.01), SUPPLY, 10.0)
    assert verdict["breaks_overlap"] and verdict["worst_case"] == "r1_releases"


@pytest.mark.parametrize("name, value", [("faults.r2_first_1fs.g1_peak_v", None),
                                         ("faults.r1_first_1fs.g1_end_v", 0.6)])
def test_missing_or_undecided_fault_figure_fails(name, value):
    figures = fault_figures()
    figures[name] = value
    with pytest.raises(run.StudyError):
        run.judge_fault(figures, SUPPLY, 10.0)


# Limits and the whole report

def test_overlap_limit_from_the_specification():
    assert run.spec_limit("mutex_overlap", "max") == 10.0
    for path in (CASES / "garbled_limits.toml", CASES / "no_overlap_row.toml", CASES / "missing.toml"):
        with pytest.raises(run.StudyError):
            run.spec_limit("mutex_overlap", "max", path)


def whole_study(bypassed_pct=31.0, handover_pct=2.0):
    results = {}
    for deck, corner, pair, fault in run.runs():
        supply = run.CORNERS[corner][1]
        if deck == "arrivals":
            figures = arrival_figures()
            for name in list(figures):
                if name.endswith("_end_v") and figures[name]:
                    figures[name] = supply
        elif deck == "handover":
            figures = handover_figures((handover_pct, 0.1))
            for name in list(figures):
                if figures[name] == SUPPLY:
                    figures[name] = supply
        elif deck == "offset":
            figures = offset_figures(low_fs=-0.006, high_fs=0.006)
        elif deck == "largest_load":
            figures = load_figures()
        else:
            figures = {"healthy": fault_figures(),
                       "mutex_filter_cut": fault_figures(g1_rises=False),
                       "mutex_filter_bypassed": fault_figures(worst_pct=bypassed_pct)}[fault]
        results[(deck, corner, pair, fault)] = figures
    return results


def test_report_of_a_whole_study():
    text = run.report(whole_study(), 10.0)
    assert "at 300 fF, all pairs and corners: holds" in text
    assert "mutex_filter_cut: G1 alone no grant, G2 alone grants, G1 never rises, first request does not win" in text
    assert "mutex_filter_bypassed" in text and "31.00 percent (r1_releases), breaks the overlap row" in text
    assert text.count("largest old-grant load") == 3


def test_report_with_a_handover_just_past_the_limit():
    assert "all pairs and corners: fails" in run.report(whole_study(handover_pct=10.01), 10.0)


# Sizing variants

@pytest.mark.parametrize("variant", run.VARIANTS)
def test_variants_keep_the_ports_and_filter_sources(variant):
    fault, schematic = run.netlist_source(variant)
    assert fault == "healthy" and schematic.parent == run.VARIANT_DIR
    assert "F1_SOURCE_CUT" in run.schematic_deck("mutex_filter_cut", schematic)


def test_variants_report_takes_the_least_load_of_both_orders():
    results = {}
    for deck, corner, pair, netlist in run.runs(variants=True):
        results[(deck, corner, pair, netlist)] = load_figures(**{
            "largest_load.r2_releases.low_ff": 350.0, "largest_load.r2_releases.high_ff": 352.0,
            "largest_load.r1_releases.grant_ps": 420.0})
    text = run.variants_report(results, 10.0)
    assert "ub_mutex2_1 schematic (46 transistors)" in text and "first_guess (24 transistors)" in text
    assert text.count("tt_1p20V_27C 350 fF, 420 ps") == len(run.VARIANTS) + 1


def test_device_count_of_a_missing_schematic_fails():
    with pytest.raises(run.StudyError):
        run.device_count(CASES / "missing.cdl")
