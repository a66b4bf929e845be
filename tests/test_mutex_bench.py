"""The mutex bench's post-processing on written waveform cases, and its figures against plain ngspice decks."""
import math
import re
import shutil
from pathlib import Path

import pytest

from ubod.benches import mutex

from plain_ngspice import MODELS, kit_root, ngspice, start_up

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/mutex"
BENCH = ROOT / "benches/mutex.sp"
SCHEMATIC = ROOT / "cells/ub_mutex2_1/ub_mutex2_1.cdl"
MUTEX_EXTRACTED = ROOT / "build/extracted/ub_mutex2_1.spice"

# what tests/cases/mutex/write_cases.py built into bench/, by pair: tau in ps and offset in fs
KNOWN = {"light_light": (35.0, -2500.0), "light_largest": (36.0, -2512.0),
         "largest_light": (37.0, -2487.5), "largest_largest": (38.0, -2500.3)}


def run_folder(tmp_path, replaced=None, reverse=False):
    """A copy of the written run folder, with waveform files replaced by cases."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "bench", folder)
    for target, case in (replaced or {}).items():
        shutil.copy(CASES / case, folder / target)
    if reverse:
        lines = (folder / mutex.RUNS_FILE).read_text().splitlines()
        (folder / mutex.RUNS_FILE).write_text("\n".join(lines[:3] + lines[3:][::-1]) + "\n")
    return folder


def printed(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    assert found, text
    return float(found.group(1))


def script(folder, capsys):
    code = mutex.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def written_results():
    vdd, _, runs = mutex.read_runs(CASES / "bench" / mutex.RUNS_FILE)
    return mutex.judge_runs(CASES / "bench", vdd, runs)


# The written run folder

def test_written_case_figures(tmp_path, capsys):
    code, text, _ = script(run_folder(tmp_path), capsys)
    assert code == 0
    assert printed(text, "overlap_pct") == pytest.approx(100 * 0.0343 / 1.2, abs=1e-4)
    assert printed(text, "tau_ps") == pytest.approx(38.0, rel=2e-3)
    assert printed(text, "offset_fs") == pytest.approx(12.5, abs=0.05)
    assert printed(text, "balance_fs") == pytest.approx(-2500.0, abs=0.03)
    assert "worst overlap 2.858 % of VDD on the handover r1_releases with 300 fF on G1 and 1 fF on G2" in text
    assert "tau 38.00 ps from the pair largest_largest" in text
    assert "with 1 fF on both grants R2 must lead by 2499.986 fs to win, so R1 wins every closer arrival" in text
    assert "with 300 fF on G1 and 1 fF on G2 the request of the larger load must lead by 12.493 fs more" in text
    assert "first request lost at r2_first_1p for light_light" in text and "r1_first" not in text.split("lost at")[1]


@pytest.mark.parametrize("pair", KNOWN)
def test_bisection_finds_known_offset_and_tau(pair):
    bisection, fit = mutex.measure_pair(written_results(), pair)
    tau_ps, offset_fs = KNOWN[pair]
    assert bisection.half_width_s == pytest.approx(100e-12 / 2 ** 22, rel=1e-9)
    assert bisection.low_s < offset_fs * 1e-15 < bisection.high_s
    assert fit.tau_s * 1e12 == pytest.approx(tau_ps, rel=2e-3)
    assert fit.points >= mutex.FIT_LEAST_POINTS


@pytest.mark.parametrize("name, value", [("FIT_MOST_GAP_S", 20e-12), ("FIT_LEAST_GAP_S", 0.05e-15)])
def test_fit_range_leaves_out_the_bend_and_the_floor(name, value, monkeypatch):
    """The written resolution bends at 4 ps and stops growing below 0.3 fs, so a wider range must fail."""
    monkeypatch.setattr(mutex, name, value)
    with pytest.raises(mutex.BenchError, match="not a straight line"):
        mutex.measure_pair(written_results(), "light_light")


def line_points(gaps_fs, offset=0.0, tau=40e-12, residuals=None):
    """(lead, winner, resolution) exactly on the law, G1 above the offset and G2 below, each with its intercept."""
    points = []
    for index, gap in enumerate(gaps_fs):
        lead = offset + gap * 1e-15
        winner = 1 if lead > offset else 2
        intercept = 400e-12 if winner == 1 else 900e-12
        extra = residuals[index] if residuals else 0.0
        points.append((lead, winner, intercept - tau * math.log(abs(gap)) + extra))
    return points


def test_fit_of_exact_points():
    fit = mutex.fit_tau(line_points([20, 60, 200, 700, -30, -100, -400, -1500]), 0.0)
    assert fit.tau_s == pytest.approx(40e-12, rel=1e-9)
    assert fit.residual_s == pytest.approx(0.0, abs=1e-15)
    assert fit.points == 8


def test_fit_leaves_out_points_outside_the_range():
    inside = [20, 60, 200, 700, -30, -100]
    points = line_points(inside) + [(4e-12, 1, 0.0), (-3.5e-12, 2, 0.0), (10e-15, 1, 5e-9), (-15e-15, 2, 0.0)]
    fit = mutex.fit_tau(points, 0.0)
    assert fit.points == 6 and fit.tau_s == pytest.approx(40e-12, rel=1e-9)


@pytest.mark.parametrize("gaps, passes", [([20, 60, 200, -30, -100, -400], True), ([20, 60, 200, -30, -100], False)])
def test_fit_needs_six_points(gaps, passes):
    points = line_points(gaps)
    if passes:
        assert mutex.fit_tau(points, 0.0).points == 6
    else:
        with pytest.raises(mutex.BenchError, match="5 bisection runs lie 20 fs to 3000 fs .* tau needs 6"):
            mutex.fit_tau(points, 0.0)


@pytest.mark.parametrize("largest, passes", [(202.0, True), (198.0, False)])
def test_fit_needs_a_factor_of_ten(largest, passes):
    points = line_points([20, 40, 80, largest, -30, -60])
    if passes:
        assert mutex.fit_tau(points, 0.0).tau_s == pytest.approx(40e-12, rel=1e-9)
    else:
        with pytest.raises(mutex.BenchError, match="less than a factor of 10"):
            mutex.fit_tau(points, 0.0)


@pytest.mark.parametrize("share, passes", [(0.0199, True), (0.0201, False)])
def test_fit_residual_limit(share, passes):
    """Residuals that leave the fitted line where it is, with an rms of the given share of tau.

    Gaps doubling from 20 fs step ln(gap) evenly, and the pattern 1, -2, 1, 1, -2, 1 sums to zero
    against both a constant and the step count, so it moves neither intercept nor slope.
    """
    size = share * 40e-12 / math.sqrt(2)
    points = line_points([20, 40, 80, 160, 320, 640], residuals=[size * unit for unit in (1, -2, 1, 1, -2, 1)])
    if passes:
        fit = mutex.fit_tau(points, 0.0)
        assert fit.tau_s == pytest.approx(40e-12, rel=1e-9)
        assert fit.residual_s == pytest.approx(share * 40e-12, rel=1e-6)
    else:
        with pytest.raises(mutex.BenchError, match="not a straight line"):
            mutex.fit_tau(points, 0.0)


def test_fit_needs_resolution_that_grows():
    points = line_points([20, 60, 200, -30, -100, -400], tau=-40e-12)
    with pytest.raises(mutex.BenchError, match="does not grow"):
        mutex.fit_tau(points, 0.0)


# The worst, the slowest and the heaviest, in both orders

@pytest.mark.parametrize("order", [(0.01, 0.02), (0.02, 0.01)])
def test_worst_result_in_either_order(order):
    results = [mutex.Result("handover", "r1_releases", "light_light", value, 2) for value in order]
    assert mutex.worst(results).overlap_v == 0.02


@pytest.mark.parametrize("order", [(46e-12, 47e-12), (47e-12, 46e-12)])
def test_slowest_fit_in_either_order(order):
    fits = [mutex.Fit(pair, tau, 7, 0.0, 1e-14, 1e-12) for pair, tau in zip(("light_light", "largest_largest"), order)]
    assert mutex.slowest(fits).tau_s == 47e-12


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("heavy_g1, heavy_g2, pick", [(12.5, 12.0, "largest_light"), (12.0, 12.5, "light_largest")])
def test_heaviest_pair_in_either_order(heavy_g1, heavy_g2, pick, reverse):
    """The request of the 300 fF grant must lead further than at the balance: R1 on largest_light, R2 on light_largest."""
    balance = mutex.Bisection("light_light", -2500.01e-15, -2499.99e-15, ())
    def around(pair, offset_fs):
        return mutex.Bisection(pair, (offset_fs - 0.01) * 1e-15, (offset_fs + 0.01) * 1e-15, ())
    bisections = [balance, around("largest_light", -2500 + heavy_g1), around("light_largest", -2500 - heavy_g2),
                  around("largest_largest", -2400)]
    found = mutex.heaviest(bisections[::-1] if reverse else bisections, balance)
    assert found.pair == pick
    assert mutex.heavy_lead(found, balance) == pytest.approx(12.5e-15, abs=1e-21)


# Overlap against the row's 10 percent, and the worst of several runs

@pytest.mark.parametrize("case, above", [("handover_just_over.txt", True), ("handover_just_under.txt", False)])
def test_overlap_near_the_limit(case, above, tmp_path, capsys):
    folder = run_folder(tmp_path, {"mutex_handover_r2_releases.txt": case})
    code, text, _ = script(folder, capsys)
    assert code == 0
    figure = printed(text, "overlap_pct")
    assert figure == pytest.approx(10.05 if above else 9.95, abs=1e-3)
    assert (figure > 10) == above
    assert "worst overlap" in text and "handover r2_releases with 1 fF on G1 and 300 fF on G2" in text


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("arrival, handover, worst", [
    ("arrival_six_pct.txt", "handover_four_pct.txt", "arrival r1_first_100p with 1 fF on G1 and 1 fF on G2"),
    ("arrival_four_pct.txt", "handover_six_pct.txt", "handover r2_releases with 1 fF on G1 and 300 fF on G2"),
])
def test_worst_of_two_runs(arrival, handover, worst, reverse, tmp_path, capsys):
    folder = run_folder(tmp_path, {"mutex_arrival_r1_first_100p.txt": arrival,
                                   "mutex_handover_r2_releases.txt": handover}, reverse)
    code, text, _ = script(folder, capsys)
    assert code == 0
    assert printed(text, "overlap_pct") == pytest.approx(6.0, abs=1e-3)
    assert f"worst overlap 6.000 % of VDD on the {worst}" in text


def test_overlap_takes_the_crossing_between_samples():
    times = [0.0, 1.0]
    assert mutex.overlap(times, [0.0, 1.0], [1.0, 0.0]) == pytest.approx(0.5)
    assert mutex.overlap(times, [0.0, 0.2], [0.1, 0.3]) == pytest.approx(0.2)


# Runs and files that must fail, never printing a figure

def drop_line(folder, start):
    path = folder / mutex.RUNS_FILE
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(start)))


def swap_text(folder, old, new):
    path = folder / mutex.RUNS_FILE
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def copy_case(folder, case):
    for path in (CASES / case).iterdir():
        shutil.copy(path, folder / path.name)


@pytest.mark.parametrize("target, case, message", [
    ("mutex_arrival_r1_first_1f.txt", "arrival_no_grant.txt", "arrival r1_first_1f for light_light: no grant"),
    ("mutex_handover_r1_releases.txt", "handover_no_grant.txt",
     "handover r1_releases for largest_light: no grant before the release"),
    ("mutex_arrival_r2_first_1f.txt", "garbled.txt", "is not a number"),
    ("mutex_arrival_r2_first_1f.txt", "short_row.txt", "line 8 has 16 fields, not 17"),
    ("mutex_bisection_07.txt", "garbled_bisection.txt", "is not a number"),
])
def test_bad_waveforms_fail(target, case, message, tmp_path, capsys):
    code, text, error = script(run_folder(tmp_path, {target: case}), capsys)
    assert code == 1 and text == ""
    assert error.startswith("mutex: ") and message in error, error


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / "mutex_handover_r2_releases.txt").unlink(), "cannot read"),
    (lambda folder: (folder / "mutex_bisection_22.txt").unlink(), "cannot read"),
    (lambda folder: (folder / "mutex_arrival_r1_first_10p.txt").write_text(""), "is empty"),
    (lambda folder: (folder / "mutex_bisection_01.txt").write_text(""), "is empty"),
    (lambda folder: (folder / mutex.RUNS_FILE).unlink(), "cannot read"),
    (lambda folder: drop_line(folder, "arrival r2_first_1f largest_light"), "no arrival r2_first_1f for largest_light"),
    (lambda folder: drop_line(folder, "bisection 13 light_largest"), "no bisection 13 for light_largest"),
    (lambda folder: swap_text(folder, "bisection 22 light_light", "bisection 23 light_light"), "names halving '23'"),
    (lambda folder: swap_text(folder, "arrival r1_first_1f light_light 1E-15",
                              "arrival r1_first_1f light_light -1E-15"), "does not belong to r1_first_1f"),
    (lambda folder: swap_text(folder, "arrival r1_first_1f light_light 1E-15 mutex_arrival_r1_first_1f.txt",
                              "arrival r1_first_1f light_light 1E-15 mutex_arrival_r1_first_10f.txt"),
     "R1 leads by 10.000 fs in the waveforms, not 1.000 fs"),
    (lambda folder: swap_text(folder, "bisection 05 light_light -6.25E-12 mutex_bisection_05.txt",
                              "bisection 05 light_light -6.25E-12 mutex_bisection_04.txt"),
     "bisection 05 for light_light: R1 leads by -12500.000 fs in the waveforms, not -6250.000 fs"),
    (lambda folder: swap_text(folder, "bisection 05 light_light -6.25E-12", "bisection 05 light_light -6.2501E-12"),
     "bisection 05 for light_light: the runs file gives lead -6.2501e-12 s, not the bracket's middle -6.25e-12 s"),
    (lambda folder: swap_text(folder, "vdd 1.2", "vdd 1.2V"), "is not a number"),
])
def test_bad_run_folders_fail(edit, message, tmp_path, capsys):
    folder = run_folder(tmp_path)
    edit(folder)
    code, text, error = script(folder, capsys)
    assert code == 1 and text == ""
    assert error.startswith("mutex: ") and message in error, error


def test_bracket_that_never_closes_fails(tmp_path, capsys):
    """largest_largest's offset at +150 ps, so G2 wins every halving and the bracket's top end is never run."""
    folder = run_folder(tmp_path)
    copy_case(folder, "never_flips")
    code, text, error = script(folder, capsys)
    assert code == 1 and text == ""
    assert ("largest_largest: G2 wins all 22 bisection runs, so the bracket never closed "
            "and the decision offset lies at or beyond +100 ps") in error, error


def test_lead_that_lost_its_trim_fails(tmp_path, capsys):
    """light_largest's leads applied with six digits, off the bracket's middle by up to 5e-18 s."""
    folder = run_folder(tmp_path)
    copy_case(folder, "trim_lost")
    code, text, error = script(folder, capsys)
    assert code == 1 and text == ""
    assert re.search(r"bisection \d\d for light_largest: R1 leads by \S+ fs in the waveforms, "
                     r"not by the bracket's middle", error), error


def bisection_results(pair, offset, winners=None):
    """Results that follow a bisection exactly, G1 winning above the offset unless winners says otherwise."""
    results, low, high = [], -mutex.BISECTION_START_S, mutex.BISECTION_START_S
    for index, halving in enumerate(mutex.HALVINGS):
        middle = (low + high) / 2
        winner = winners[index] if winners else (1 if middle > offset else 2)
        results.append(mutex.Result("bisection", halving, pair, 0.0, winner, middle, 1e-9, middle))
        low, high = (low, middle) if winner == 1 else (middle, high)
    return results


@pytest.mark.parametrize("winner, edge", [(1, "-100 ps"), (2, "+100 ps")])
def test_one_grant_winning_the_whole_bisection_fails(winner, edge):
    results = bisection_results("light_light", 0.0, [winner] * len(mutex.HALVINGS))
    with pytest.raises(mutex.BenchError, match=f"G{winner} wins all 22 bisection runs.*beyond \\{edge}"):
        mutex.bisect(results, "light_light")


def test_bisection_that_flips_once_closes():
    """G1 wins the first run at 0 ps and G2 every later one: the bracket closes just below 0 ps."""
    results = bisection_results("light_light", 0.0, [1] + [2] * (len(mutex.HALVINGS) - 1))
    bisection = mutex.bisect(results, "light_light")
    assert bisection.high_s == 0.0 and bisection.low_s == pytest.approx(-100e-12 / 2 ** 21, rel=1e-12)


@pytest.mark.parametrize("winner, lead, fails", [(1, -2e-12, False), (1, -3e-12, True), (2, -3e-12, False),
                                                  (2, -2e-12, True)])
def test_arrival_winner_must_follow_the_bisection(winner, lead, fails):
    bisection = mutex.bisect(bisection_results("light_light", -2.5e-12), "light_light")
    arrival = mutex.Result("arrival", "r2_first_1p", "light_light", 0.0, winner, lead, 1e-9, lead)
    if fails:
        with pytest.raises(mutex.BenchError, match="does not follow the lead"):
            mutex.check_order([arrival], bisection)
    else:
        mutex.check_order([arrival], bisection)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mutex.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR is not set" in captured.err


# Plain ngspice at tt: the bench's handovers against a deck of their own, and tau around the balance

VDD = 1.2


def cell_netlist(folder):
    """The extracted ub_mutex2_1 where it exists, else its schematic with the kit's devices as subcircuit calls."""
    if MUTEX_EXTRACTED.is_file():
        return MUTEX_EXTRACTED
    lines = SCHEMATIC.read_text().splitlines()
    path = folder / "ub_mutex2_1.sp"
    path.write_text("\n".join("X" + line[1:] if line[:1] in "Mm" else line for line in lines) + "\n")
    return path


def header(pdk, netlist):
    return [f".lib {pdk}/{MODELS} mos_tt", f".param vdd={VDD}", ".temp 27", f".include {netlist}"]


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    pdk = kit_root()
    folder = tmp_path_factory.mktemp("mutex")
    start_up(folder, pdk)
    return pdk, folder, cell_netlist(folder)


def test_handover_overlap_matches_own_deck(plain):
    """The bench's handovers alone, read by the post script, against a .meas of the worst pair on its own."""
    pdk, folder, netlist = plain
    text = BENCH.read_text()
    arrivals, handovers = text.index("* Arrivals:"), text.index("* Handovers:")
    bisection, end = text.index("* Bisection:"), text.index(".endc")
    bench_folder = folder / "handovers"
    bench_folder.mkdir()
    shutil.copy(folder / ".spiceinit", bench_folder)
    ngspice(bench_folder, "\n".join(["* mutex bench handovers at tt"] + header(pdk, netlist)
                                    + [text[:arrivals] + text[handovers:bisection] + text[end:]]))
    lines = (bench_folder / mutex.RUNS_FILE).read_text().splitlines()
    runs = [mutex.Run(kind, case, pair, 0.0, file) for kind, case, pair, _, file in map(str.split, lines[3:])]
    assert len(runs) == 8 and {run.kind for run in runs} == {"handover"}
    found = mutex.worst(mutex.judge_runs(bench_folder, VDD, runs))
    assert (found.case, found.pair) in (("r1_releases", "largest_light"), ("r2_releases", "light_largest"))

    # the same case, the old request taken at 0.3 ns, the other waiting from 1 ns, the release at 6 ns
    old = mutex.HANDOVERS[found.case]
    loads = ["300f" if load == "largest" else "1f" for load in mutex.PAIRS[found.pair]]
    requests = {old: "pwl(0 0 0.3n 0 0.35n {vdd} 6n {vdd} 6.05n 0)", 3 - old: "pwl(0 0 1n 0 1.05n {vdd})"}
    log = ngspice(folder, "\n".join(["* worst handover on its own"] + header(pdk, netlist) + [
        "vdd vdd 0 {vdd}",
        f"vr1 r1 0 {requests[1]}",
        f"vr2 r2 0 {requests[2]}",
        "xmutex r1 r2 g1 g2 vdd 0 ub_mutex2_1",
        f"cg1 g1 0 {loads[0]}",
        f"cg2 g2 0 {loads[1]}",
        "bboth both 0 v=min(v(g1), v(g2))",
        ".tran 1p 12.0013n",
        ".meas tran overlap max v(both)",
        ".end", ""]))
    measured = float(re.search(r"^overlap\s*=\s*(\S+)", log, re.M).group(1))
    assert found.overlap_v == pytest.approx(measured, rel=0.03)


def one_mutex(pdk, netlist, title):
    """A deck of one mutex with 1 fF on each grant, R1 leading by lead + trim, at the bench's bisection reltol."""
    return ["* " + title] + header(pdk, netlist) + [
        ".options reltol=1e-7",
        ".param lead = 0 trim = 0",
        "vdd vdd 0 {vdd}",
        "vr1 r1 0 pwl(0 0 {0.2n+max(-lead-trim,0)} 0 {0.25n+max(-lead-trim,0)} {vdd})",
        "vr2 r2 0 pwl(0 0 {0.2n+max(lead+trim,0)} 0 {0.25n+max(lead+trim,0)} {vdd})",
        "xmutex r1 r2 g1 g2 vdd 0 ub_mutex2_1",
        "cg1 g1 0 1f",
        "cg2 g2 0 1f",
        "bgrant grant 0 v=max(v(g1), v(g2))"]


MEASURE = ["  tran 20p 2.0013n",
           "  meas tran request when v(r1)=0.6 rise=1",
           "  meas tran other when v(r2)=0.6 rise=1",
           "  meas tran granted when v(grant)=0.6 rise=1",
           "  let resolution = granted - min(request, other)",
           "  let g1_end = v(g1)[length(time)-1]"]


def test_tau_matches_a_slope_around_the_balance(plain):
    """The bench's fit on a plain bisection against a slope over arrivals 30, 100 and 300 fs from its balance.

    The second slope averages both orders at each gap, which cancels the two grants' intercepts.
    """
    pdk, folder, netlist = plain
    log = ngspice(folder, "\n".join(one_mutex(pdk, netlist, "bisection for tau") + [
        ".control",
        "let low = -100e-12",
        "let high = 100e-12",
        "let middle = 0",
        "let trim = 0",
        "let g1_end = 0",
        "let halving = 0",
        "while halving < 22",
        "  let middle = (low + high) / 2",
        '  set coarse = "$&middle"',
        "  let trim = middle - ($coarse)",
        "  alterparam lead = $coarse",
        "  alterparam trim = $&trim",
        "  reset"] + MEASURE + [
        "  echo \"halving $&resolution $&g1_end\"",
        "  if g1_end > 0.6",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  let halving = halving + 1",
        "end",
        ".endc",
        ".end", ""]))
    found = re.findall(r"^halving (\S+) (\S+)$", log, re.M)
    assert len(found) == 22, log[-2000:]
    results, low, high = [], -100e-12, 100e-12
    for index, (resolution, g1_end) in enumerate(found):
        middle = (low + high) / 2
        winner = 1 if float(g1_end) > VDD / 2 else 2
        results.append(mutex.Result("bisection", mutex.HALVINGS[index], "light_light", 0.0, winner, middle,
                                    float(resolution), middle))
        low, high = (low, middle) if winner == 1 else (middle, high)
    bisection = mutex.bisect(results, "light_light")
    points = [(step.lead_s, step.winner, step.resolution_s) for step in bisection.steps]
    bench_tau = mutex.fit_tau(points, bisection.offset_s, "light_light").tau_s

    # arrivals at the balance plus and minus each gap, each lead written out in full
    gaps = {"30f": 30e-15, "100f": 100e-15, "300f": 300e-15}
    leads = [repr(bisection.offset_s + sign * seconds) for seconds in gaps.values() for sign in (1, -1)]
    log = ngspice(folder, "\n".join(one_mutex(pdk, netlist, "arrivals around the balance") + [
        ".control",
        "foreach lead " + " ".join(leads),
        "  alterparam lead = $lead",
        "  reset"] + MEASURE + [
        "  echo \"arrival $&resolution $&g1_end\"",
        "end",
        ".endc",
        ".end", ""]))
    found = re.findall(r"^arrival (\S+) (\S+)$", log, re.M)
    assert len(found) == 6, log[-2000:]
    assert [float(g1_end) > VDD / 2 for _, g1_end in found] == [True, False] * 3
    xs = [math.log(seconds) for seconds in gaps.values()]
    ys = [(float(found[2 * index][0]) + float(found[2 * index + 1][0])) / 2 for index in range(3)]
    mean_x, mean_y = sum(xs) / 3, sum(ys) / 3
    other_tau = -sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    assert 20e-12 < other_tau < 120e-12
    assert bench_tau == pytest.approx(other_tau, rel=0.02)
