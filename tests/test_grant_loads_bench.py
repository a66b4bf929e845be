"""The grant-loads bench's reader on written cases, and one handover against a plain ngspice deck."""
import re
import shutil
from pathlib import Path

import pytest

from ubod.benches import grant_loads

from plain_ngspice import header, kit_root, ngspice, start_up

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/grant_loads"
LIBRARY = CASES / "case.lib"
BENCH = ROOT / "benches/grant_loads.sp"
MUTEX_EXTRACTED = ROOT / "build/extracted/ub_mutex2_1.spice"
CORNERS = ["tt_1p20V_27C", "ss_1p08V_125C", "ff_1p32V_125C", "tt_1p20V_m40C", "ss_1p08V_m40C", "ff_1p32V_m40C"]


def run_folder(tmp_path, replaced=None, reverse=False):
    """A copy of the written run folder, with waveform files replaced by cases."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "bench", folder)
    for target, case in (replaced or {}).items():
        shutil.copy(CASES / case, folder / target)
    if reverse:
        path = folder / grant_loads.RUNS_FILE
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:5] + lines[5:][::-1]) + "\n")
    return folder


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(found) == 1, text
    return float(found[0])


def script(folder, capsys, library=LIBRARY, monkeypatch=None):
    """The post script as signoff runs it, with the written Liberty in place of lib/."""
    if monkeypatch:
        monkeypatch.setattr(grant_loads, "liberty_path", lambda: library)
    code = grant_loads.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def find(arc_text):
    found = [arc for arc in grant_loads.ARCS if arc.describe() == arc_text]
    assert len(found) == 1
    return found[0]


# The walk and the written run folder

def test_walk_times_each_arc_of_the_liberty_once():
    arcs = {(arc.output, arc.table, arc.request, arc.when) for arc in grant_loads.ARCS}
    assert len(grant_loads.ARCS) == 8
    assert arcs == {("G1", "cell_rise", "R1", "!R2"), ("G1", "cell_fall", "R1", "R2"), ("G1", "cell_rise", "R2", "R1"),
                    ("G1", "cell_fall", "R1", "!R2"), ("G2", "cell_rise", "R2", "!R1"), ("G2", "cell_fall", "R2", "R1"),
                    ("G2", "cell_rise", "R1", "R2"), ("G2", "cell_fall", "R2", "!R1")}
    handovers = [arc for arc in grant_loads.ARCS if arc.slot in (2, 4)]
    assert [arc.describe() for arc in handovers] == [
        "G1 fall from R1 fall when R2", "G2 rise from R1 fall when R2",
        "G1 rise from R2 fall when R1", "G2 fall from R2 fall when R1"]


@pytest.mark.parametrize("library", ["case.lib", "case_ps.lib"])
def test_written_case_figure(library, tmp_path, capsys, monkeypatch):
    """case_ps.lib holds the same tables in ps, so the units come from its header."""
    code, text, _ = script(run_folder(tmp_path), capsys, CASES / library, monkeypatch)
    assert code == 0
    assert printed(text, "liberty_excess_pct") == pytest.approx(3.0, abs=1e-4)
    assert ("worst G2 rise from R1 fall when R2 with 1 fF on G1 and 300 fF on G2 at 18.6 ps, cell 1713.0 ps "
            "against the Liberty's 1850.0 ps, an error of +8.00 %") in text
    assert ("G1 rise from R2 fall when R1 with 5 fF on G1 and 40 fF on G2 at 2507.4 ps, cell 979.8 ps, "
            "Liberty 921.1 ps at 5 fF, error -6.00 %") in text
    assert len(re.findall(r"^grant_loads: G", text, re.M)) == 48


# The limit of 5 percent or 2 ps, and the worst of several delays

@pytest.mark.parametrize("cell, table, excess", [
    (1e-9, 1.049e-9, 0.0), (1e-9, 1.051e-9, 0.1), (1e-9, 0.951e-9, 0.0), (1e-9, 0.949e-9, 0.1),
    (20e-12, 21.9e-12, 0.0), (20e-12, 22.1e-12, 0.5), (20e-12, 18.1e-12, 0.0), (20e-12, 17.9e-12, 0.5),
])
def test_excess_past_five_percent_or_two_ps(cell, table, excess):
    """On 20 ps 5 percent is 1 ps, so 2 ps sets the limit there."""
    assert grant_loads.excess_pct(cell, table) == pytest.approx(excess, abs=1e-9)


@pytest.mark.parametrize("order", [(1.08e-9, 1.09e-9), (1.09e-9, 1.08e-9)])
def test_worst_delay_in_either_order(order):
    arc = grant_loads.ARCS[0]
    delays = [grant_loads.Delay(arc, "fifo", 18.6e-12, 5e-15, 1e-9, table) for table in order]
    assert grant_loads.worst(delays).liberty_s == 1.09e-9


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("swapped, figure, worst", [
    (False, 3.0, "worst G2 rise from R1 fall when R2 with 1 fF on G1 and 300 fF on G2 at 18.6 ps"),
    (True, 3.0, "worst G1 rise from R2 fall when R1 with 5 fF on G1 and 40 fF on G2 at 2507.4 ps"),
])
def test_worst_of_two_runs(swapped, figure, worst, reverse, tmp_path, capsys, monkeypatch):
    """3 and 1 percent past the limit in the two runs, the larger in the first run or the second."""
    replaced = {"grant_loads_run1.txt": "run1_swapped.txt", "grant_loads_run2.txt": "run2_swapped.txt"}
    folder = run_folder(tmp_path, replaced if swapped else None, reverse)
    code, text, _ = script(folder, capsys, monkeypatch=monkeypatch)
    assert code == 0
    assert printed(text, "liberty_excess_pct") == pytest.approx(figure, abs=1e-4)
    assert worst in text


# Settled levels against 90 and 10 percent of VDD

@pytest.mark.parametrize("case, passes", [("high_just_over.txt", True), ("high_just_under.txt", False),
                                          ("low_just_under.txt", True), ("low_just_over.txt", False)])
def test_settled_levels_near_the_limit(case, passes, tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path, {"grant_loads_run1.txt": case})
    code, text, error = script(folder, capsys, monkeypatch=monkeypatch)
    if passes:
        assert code == 0 and printed(text, "liberty_excess_pct") == pytest.approx(3.0, abs=1e-4)
        return
    assert code == 1 and text == ""
    if case.startswith("high"):
        assert "G2 of fifo ends slot 2 after R1 falls at 1.0680 V, below 90% of VDD" in error, error
    else:
        assert "G1 of light_largest ends slot 2 after R1 falls at 0.1320 V, above 10% of VDD" in error, error


# The Liberty: units, interpolation, and what must fail

def test_interpolation_by_hand():
    """G1 rise from R2 fall in case.lib, rows 0.50 0.60 1.20 and 0.90 1.10 2.00 ns over 1, 39 and 300 fF.

    1263 ps lies midway between the slews 18.6 and 2507.4 ps and 169.5 fF midway between 39 and
    300 fF, so the value is the mean of 0.60, 1.20, 1.10 and 2.00 ns, 1.225 ns. At 18.6 ps,
    10.5 fF lies a quarter of the way from 1 to 39 fF, 0.50 + 0.25 x 0.10 = 0.525 ns.
    """
    table = grant_loads.tables(LIBRARY)[find("G1 rise from R2 fall when R1")]
    assert table.at(1263e-12, 169.5e-15) == pytest.approx(1.225e-9, rel=1e-9)
    assert table.at(18.6e-12, 10.5e-15) == pytest.approx(0.525e-9, rel=1e-9)
    assert table.at(2507.4e-12, 300e-15) == pytest.approx(2.0e-9, rel=1e-9)
    with pytest.raises(grant_loads.BenchError, match="load 3.01e-13 lies outside the table's index"):
        table.at(18.6e-12, 301e-15)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_has_every_arc(corner):
    found = grant_loads.tables(ROOT / "lib" / f"ubod_{corner}.lib")
    assert set(found) == set(grant_loads.ARCS)
    handover = found[find("G2 rise from R1 fall when R2")]
    assert handover.slews[0] == pytest.approx(18.6e-12) and handover.loads[-1] == pytest.approx(300e-15)


@pytest.mark.parametrize("library, message", [
    ("case_no_arc.lib", "the Liberty has 0 cell_rise tables for ub_mutex2_1 G2 rise from R1 fall when R2, not one"),
    ("case_no_cell.lib", "the Liberty has 0 cells named ub_mutex2_1, not one"),
    ("case_garbled.lib", "G1 rise from R2 fall when R1: could not convert string to float: 'O.5'"),
    ("case_thresholds.lib", "the Liberty's input_threshold_pct_rise is 40, where the bench measures at 50"),
    ("missing.lib", "cannot read"),
])
def test_bad_liberty_fails(library, message, tmp_path, capsys, monkeypatch):
    code, text, error = script(run_folder(tmp_path), capsys, CASES / library, monkeypatch)
    assert code == 1 and text == ""
    assert error.startswith("grant_loads: ") and message in error, error


def test_corner_picks_its_liberty(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_1p08V_m40C")
    assert grant_loads.liberty_path() == ROOT / "lib/ubod_ss_1p08V_m40C.lib"


@pytest.mark.parametrize("corner, message", [
    (None, "SIGNOFF_CORNER is not set"), ("nocorner", "corner nocorner has no Liberty lib/ubod_nocorner.lib")])
def test_corner_without_liberty_fails(corner, message, tmp_path, capsys, monkeypatch):
    if corner:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    else:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code, text, error = script(run_folder(tmp_path), capsys)
    assert code == 1 and text == "" and message in error, error


# Run folders that must fail, never printing a figure

def edit_runs(folder, old, new):
    path = folder / grant_loads.RUNS_FILE
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def swap_columns(folder):
    path = folder / "grant_loads_run1.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(r1)", "v(rx)").replace("v(r2)", "v(r1)").replace("v(rx)", "v(r2)")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("target, case, message", [
    ("grant_loads_run1.txt", "garbled.txt", "is not a number"),
    ("grant_loads_run1.txt", "no_grant.txt",
     "G1 of largest_light does not rise in slot 0, so G1 rise from R1 rise when !R2 has no delay"),
    ("grant_loads_run2.txt", "wrong_slew.txt", "R1 has a 1263.00 ps slew in slot 0, not 2507.4 ps"),
])
def test_bad_waveforms_fail(target, case, message, tmp_path, capsys, monkeypatch):
    code, text, error = script(run_folder(tmp_path, {target: case}), capsys, monkeypatch=monkeypatch)
    assert code == 1 and text == ""
    assert error.startswith("grant_loads: ") and message in error, error


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / "grant_loads_run2.txt").unlink(), "cannot read"),
    (lambda folder: (folder / grant_loads.RUNS_FILE).unlink(), "cannot read"),
    (lambda folder: (folder / "grant_loads_run1.txt").write_text(""), "is empty"),
    (lambda folder: edit_runs(folder, "vdd 1.2", "vdd 1.2V"), "is not a number"),
    (lambda folder: edit_runs(folder, "pair fifo 5E-15 4E-14\n", ""), "has no pair fifo"),
    (lambda folder: edit_runs(folder, "pair fifo 5E-15 4E-14", "pair fifo 5E-15 3E-13"),
     "loads fifo with 5e-15 and 3e-13 F, not 5e-15 and 4e-14 F"),
    (lambda folder: edit_runs(folder, "2.5074E-09 1E-09 1.2179E-08 grant_loads_run2.txt\n", ""),
     "0 runs at 2507.4 ps, not one"),
    (lambda folder: edit_runs(folder, "2.5074E-09 1E-09", "1.263E-09 1E-09"), "a run at 1263 ps"),
    (lambda folder: edit_runs(folder, "1E-09 8.031E-09", "1E-09 7.031E-09"),
     "a slot of 7.031 ns leaves less than 8 ns after a ramp of 31 ps"),
    (swap_columns, "R1 does not rise in slot 0"),
])
def test_bad_run_folders_fail(edit, message, tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path)
    edit(folder)
    code, text, error = script(folder, capsys, monkeypatch=monkeypatch)
    assert code == 1 and text == ""
    assert error.startswith("grant_loads: ") and message in error, error


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert grant_loads.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR is not set" in captured.err


# Plain ngspice at tt: the bench's handover to a light grant from a heavy one against a .meas of its own

def test_handover_delay_matches_own_deck(tmp_path):
    """The bench at 18.6 ps alone, read by the post script, against one mutex on a 1 ps step at the default options.

    In the pair largest_light G1 carries 300 fF and G2 1 fF, and G2 takes the grant when R1 falls.
    """
    pdk = kit_root()
    if not MUTEX_EXTRACTED.is_file():
        pytest.fail(f"{MUTEX_EXTRACTED.relative_to(ROOT)} is missing: run make first")
    bench_folder = tmp_path / "bench"
    bench_folder.mkdir()
    start_up(bench_folder, pdk)
    text = BENCH.read_text()
    assert text.count("set slews = ( 18.6p 2507.4p )") == 1
    text = text.replace("set slews = ( 18.6p 2507.4p )", "set slews = ( 18.6p )")
    ngspice(bench_folder, "\n".join(header(pdk, "tt_1p20V_27C", "grant-loads bench at 18.6 ps",
                                           [MUTEX_EXTRACTED]) + [text.split("\n", 1)[1]]))
    vdd, _, runs = grant_loads.read_runs(bench_folder / grant_loads.RUNS_FILE)
    assert len(runs) == 1 and runs[0].slew_s == pytest.approx(18.6e-12)
    arc = find("G2 rise from R1 fall when R2")
    found = [delay for delay in grant_loads.measure(bench_folder, vdd, runs[0])
             if delay.arc == arc and delay.pair == "largest_light"]
    assert len(found) == 1 and found[0].load_f == 1e-15

    # R1 taken at 0.3 ns, R2 waiting from 1.5 ns, R1 released at 7 ns, each ramp 31 ps
    own_folder = tmp_path / "own"
    own_folder.mkdir()
    start_up(own_folder, pdk)
    log = ngspice(own_folder, "\n".join(header(pdk, "tt_1p20V_27C", "one handover", [MUTEX_EXTRACTED]) + [
        "vdd vdd 0 {vdd}",
        "vr1 r1 0 pwl(0 0 0.3n 0 0.331n {vdd} 7n {vdd} 7.031n 0)",
        "vr2 r2 0 pwl(0 0 1.5n 0 1.531n {vdd})",
        "xmutex r1 r2 g1 g2 vdd 0 ub_mutex2_1",
        "cg1 g1 0 300f",
        "cg2 g2 0 1f",
        ".tran 1p 12.0013n",
        ".meas tran handover trig v(r1) val={vdd/2} fall=1 targ v(g2) val={vdd/2} rise=1",
        ".end", ""]))
    measured = float(re.search(r"^handover\s*=\s*(\S+)", log, re.M).group(1))
    assert 300e-12 < measured < 3e-9
    assert found[0].cell_s == pytest.approx(measured, rel=0.01)
