import os
import stat
from pathlib import Path

import pytest

from ubod.characterise import cells, decks, liberty, run, tables, verilog
from ubod.characterise.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
C2 = cells.cell("ub_c2_1")
TT = decks.corner("tt_1p20V_27C")


# Cell description

def test_c_element_arcs():
    arcs = {(event.pin, event.edge, event.side) for event in C2.arcs()}
    assert arcs == {("A", 1, "B"), ("B", 1, "A"), ("A", 0, "!B"), ("B", 0, "!A")}
    for event in C2.arcs():
        assert event.switching == {"Z": event.edge}


def test_c_element_paths_start_decided():
    for (vector, z), path in C2.states().items():
        assert C2.decided(path[0]) is not None
        assert path[-1] == vector
    assert len(C2.states()) == 6


def test_statetable():
    assert C2.statetable() == [(("L", "L"), ("L",)), (("L", "H"), ("N",)), (("H", "L"), ("N",)), (("H", "H"), ("H",))]


def test_plus_element_arcs():
    plus = cells.cell("ub_ac2p_1")
    arcs = {(event.pin, event.edge, event.side) for event in plus.arcs()}
    assert arcs == {("A", 1, "P"), ("A", 0, "P"), ("A", 0, "!P"), ("P", 1, "A")}
    assert plus.statetable() == [(("L", "L"), ("L",)), (("L", "H"), ("L",)), (("H", "L"), ("N",)), (("H", "H"), ("H",))]


def test_mutex_arcs_and_statetable():
    mutex = cells.cell("ub_mutex2_1")
    assert ((1, 1), (0, 0)) not in mutex.states()
    assert mutex.decided((1, 1)) is None
    assert mutex.statetable()[-1] == (("H", "H"), ("N", "N"))
    handovers = [event for event in mutex.arcs() if len(event.switching) == 2]
    assert {(event.pin, event.side, tuple(sorted(event.switching.items()))) for event in handovers} == {
        ("R1", "R2", (("G1", 0), ("G2", 1))), ("R2", "R1", (("G1", 1), ("G2", 0)))}


def test_oscillating_cell_fails():
    ring = cells.Cell("ring", ("A",), ("Z",), lambda levels: (1 - levels["Z"],), "state_z = !state_z;", "ring")
    with pytest.raises(cells.CellError):
        ring.states()


def test_cell_that_never_decides_fails():
    latch = cells.Cell("hold", ("A",), ("Z",), lambda levels: (levels["Z"],), "state_z = state_z;", "hold")
    with pytest.raises(cells.CellError, match="decides"):
        latch.states()


def test_unknown_cell_fails():
    with pytest.raises(cells.CellError, match="nocell"):
        cells.cell("nocell")


# Decks

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="run make"):
        decks.timed_deck(C2, TT, tmp_path / "ub_c2_1.spice", decks.timed_runs(C2))


def test_netlist_without_port_fails(tmp_path):
    netlist = tmp_path / "ub_c2_1.spice"
    netlist.write_text(".subckt ub_c2_1 A Z VDD VSS\n.ends\n")
    with pytest.raises(decks.DeckError, match="no port B"):
        decks.timed_deck(C2, TT, netlist, decks.timed_runs(C2))


def test_unknown_corner_fails():
    with pytest.raises(decks.DeckError):
        decks.corner("nokit_1p20V_27C")


def test_timed_edge_is_the_slew_over_the_middle_share():
    run_ = decks.Run(C2.arcs()[0], 174e-12, 1e-15)
    _, edge, _ = run_.times()
    points = run_.sources(1.2)[C2.arcs()[0].pin].split()
    times = [float(word) for word in points[0::2]]
    assert edge in times
    start = times.index(edge)
    assert times[start + 1] - times[start] == pytest.approx(174e-12 / 0.6)


def test_runs_cover_the_grid():
    runs = decks.timed_runs(C2)
    assert len(runs) == len(C2.arcs()) * 25 + len(C2.quiet()) * 5


# ngspice output

def test_measures_read():
    text = "r0_delay            =  9.523240e-11 targ=  2.39e-09 trig=  2.29e-09\nr0_slew = 3.1e-11\n"
    assert run.measures(text, ["r0_delay", "r0_slew"]) == {"r0_delay": 9.52324e-11, "r0_slew": 3.1e-11}


def test_missing_measure_fails():
    with pytest.raises(run.RunError, match="r0_slew"):
        run.measures("r0_delay = 1e-10\n", ["r0_delay", "r0_slew"])


def test_garbled_measure_fails():
    with pytest.raises(run.RunError, match="unparsed"):
        run.measures("r0_delay = failed\n", ["r0_delay"])


def test_measure_printed_twice_fails():
    with pytest.raises(run.RunError, match="twice"):
        run.measures("r0_delay = 1e-10\nr0_delay = 2e-10\n", ["r0_delay"])


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return {"PATH": f"{folder}:{os.environ['PATH']}"}


def test_ngspice_error_fails(tmp_path, monkeypatch):
    for name, value in fake_ngspice(tmp_path, "echo 'Error: unknown subckt'\n").items():
        monkeypatch.setenv(name, value)
    with pytest.raises(run.RunError, match="unknown subckt"):
        run.simulate("* deck\n.end\n", tmp_path / "work")


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    for name, value in fake_ngspice(tmp_path, "exit 3\n").items():
        monkeypatch.setenv(name, value)
    with pytest.raises(run.RunError, match="exit code 3"):
        run.simulate("* deck\n.end\n", tmp_path / "work")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run.RunError, match="not installed"):
        run.simulate("* deck\n.end\n", tmp_path / "work")


# Tables from measures

def timed_text(runs, vdd, zend=None, delay=1e-10):
    lines = []
    for number, one in enumerate(runs):
        values = {"qvdd": -2e-15, "ivdd": -1e-10, "qpin": -6e-15, "ipin": 0.0,
                  "end_z": one.event.state_after[0] * vdd if zend is None else zend(one), "delay_z": delay, "slew_z": 5e-11}
        lines += [f"{name} = {values[name.split('_', 1)[1]]:.6e}" for name in tables.run_names(number, one.event)]
    return "\n".join(lines) + "\n"


def leakage_text(states, vdd, power=2e-10, lose=None):
    lines = []
    for number, state in enumerate(states):
        z = state[1][0] * vdd
        if state == lose:
            z = vdd / 2
        lines += [f"s{number}_power = {power:.6e}", f"s{number}_z = {z:.6e}"]
    return "\n".join(lines) + "\n"


def test_assemble_energy_and_capacitance():
    runs, states = decks.timed_runs(C2), sorted(C2.states())
    result = tables.assemble(C2, TT, runs, timed_text(runs, TT.vdd), states, leakage_text(states, TT.vdd))
    one = runs[0]
    _, edge, end = one.times()
    supply = -TT.vdd * (-2e-15 + 1e-10 * (end - edge))
    rising = next(arc for arc in result.arcs if arc.edge == 1)
    falling = next(arc for arc in result.arcs if arc.edge == 0)
    assert rising.energy[0][4] == pytest.approx(supply - decks.LOADS[4] * TT.vdd ** 2, rel=0.05)
    assert falling.energy[0][0] > 0
    assert result.capacitance["A"][1] == pytest.approx(6e-15 / TT.vdd)
    assert set(result.leakage) == {tables.when(C2, *state) for state in states}


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_unsettled_output_fails(share, fails):
    runs, states = decks.timed_runs(C2), sorted(C2.states())
    last = runs[-1]

    def zend(one):
        rail = one.event.state_after[0] * TT.vdd
        return rail + (share * TT.vdd if one is last and one.event.state_after[0] == 0 else -share * TT.vdd if one is last else 0)

    text = timed_text(runs, TT.vdd, zend)
    if fails:
        with pytest.raises(run.RunError, match="Z ends"):
            tables.read_timed(C2, TT, runs, text)
    else:
        tables.read_timed(C2, TT, runs, text)


def test_negative_delay_fails():
    runs = decks.timed_runs(C2)
    with pytest.raises(run.RunError, match="not positive"):
        tables.read_timed(C2, TT, runs, timed_text(runs, TT.vdd, delay=-1e-12))


def test_lost_leakage_state_fails():
    states = sorted(C2.states())
    with pytest.raises(run.RunError, match="lost its level"):
        tables.read_leakage(C2, TT, states, leakage_text(states, TT.vdd, lose=states[2]))


def test_negative_leakage_fails():
    states = sorted(C2.states())
    with pytest.raises(run.RunError, match="not positive"):
        tables.read_leakage(C2, TT, states, leakage_text(states, TT.vdd, power=-1e-12))


# Liberty and Verilog

@pytest.fixture()
def written(tmp_path):
    runs, states = decks.timed_runs(C2), sorted(C2.states())
    result = tables.assemble(C2, TT, runs, timed_text(runs, TT.vdd), states, leakage_text(states, TT.vdd))
    lef = tmp_path / "ub_c2_1.lef"
    lef.write_text("MACRO ub_c2_1\n  SIZE 3.84 BY 3.78 ;\nEND ub_c2_1\n")
    path = tmp_path / "ubod_tt.lib"
    path.write_text(liberty.library(TT, [liberty.cell_group(C2, result, lef)]))
    return path


def test_liberty_reads_back(written):
    text = written.read_text()
    assert text.startswith("/* generated by python3 -m ubod.characterise")
    library = liberty.read(written)
    cell = library.all("cell")[0]
    assert float(cell.attributes["area"]) == pytest.approx(14.5152)
    assert cell.all("statetable")[0].attributes["table"] == "L L : - : L, L H : - : N, H L : - : N, H H : - : H"
    timings = cell.all("pin")[-1].all("timing")
    assert {(timing.attributes["related_pin"], timing.attributes["when"]) for timing in timings} == {("A", "B"), ("A", "!B"), ("B", "A"), ("B", "!A")}


def test_lef_without_size_fails(tmp_path):
    lef = tmp_path / "ub_c2_1.lef"
    lef.write_text("MACRO ub_c2_1\nEND ub_c2_1\n")
    with pytest.raises(ValueError, match="SIZE"):
        liberty.area(lef)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (x) {\n  cell (y) {\n    area : 1;\n")
    with pytest.raises(liberty.LibertyError, match="unbalanced"):
        liberty.read(path)


def test_specify_takes_the_chosen_entry(written):
    library = liberty.read(written)
    delays = verilog.path_delays(library, C2)
    assert set(delays) == {("A", "Z"), ("B", "Z")}
    text = verilog.model(C2, library, "tt_1p20V_27C")
    assert text.startswith("// generated by python3 -m ubod.characterise verilog")
    assert "(A => Z) = (0.1000, 0.1000);" in text


def grid(offset):
    return ", ".join(f'"{", ".join(str(offset + 10 * row + column) for column in range(5))}"' for row in range(5))


def test_specify_picks_rise_from_rise_and_fall_from_fall(tmp_path):
    path = tmp_path / "two.lib"
    arcs = "".join(f'   timing () {{\n    related_pin : "{pin}";\n    {kind} (t) {{ values ({grid(offset)}); }}\n   }}\n'
                   for pin in ("A", "B") for kind, offset in (("cell_fall", 100), ("cell_rise", 0)))
    path.write_text("library (two) {\n cell (ub_c2_1) {\n  pin (Z) {\n" + arcs + "  }\n }\n}\n")
    delays = verilog.path_delays(liberty.read(path), C2)
    assert delays == {("A", "Z"): (11.0, 111.0), ("B", "Z"): (11.0, 111.0)}


def test_specify_one_edge_input_takes_it_both_ways(tmp_path):
    path = tmp_path / "half.lib"
    path.write_text('library (half) {\n cell (ub_c2_1) {\n  pin (Z) {\n'
                    + "".join(f'   timing () {{\n    related_pin : "{pin}";\n    cell_rise (t) {{ values ({grid(0)}); }}\n   }}\n'
                              for pin in ("A", "B"))
                    + '  }\n }\n}\n')
    assert verilog.path_delays(liberty.read(path), C2) == {("A", "Z"): (11.0, 11.0), ("B", "Z"): (11.0, 11.0)}


@pytest.mark.parametrize("offsets", [(200, 100), (100, 200)])
def test_specify_takes_the_slowest_side_state(tmp_path, offsets):
    path = tmp_path / "sides.lib"
    arcs = "".join(f'   timing () {{\n    related_pin : "{pin}";\n    cell_fall (t) {{ values ({grid(offset)}); }}\n   }}\n'
                   for offset in offsets for pin in ("A", "B"))
    path.write_text("library (sides) {\n cell (ub_c2_1) {\n  pin (Z) {\n" + arcs + "  }\n }\n}\n")
    assert verilog.path_delays(liberty.read(path), C2)["A", "Z"] == (211.0, 211.0)


def test_specify_without_delay_fails(tmp_path):
    path = tmp_path / "none.lib"
    path.write_text('library (none) {\n cell (ub_c2_1) {\n  pin (Z) {\n   timing () {\n    related_pin : "A";\n'
                    '    cell_rise (t) { values ("1, 2", "3, 4"); }\n   }\n  }\n }\n}\n')
    with pytest.raises(verilog.VerilogError, match="no delay from B"):
        verilog.path_delays(liberty.read(path), C2)


# Command line

def test_missing_netlist_writes_no_library(tmp_path, capsys):
    out = tmp_path / "lib"
    out.mkdir()
    old = out / "ubod_tt_1p20V_27C.lib"
    old.write_text("stale\n")
    code = main(["liberty", "ub_c2_1", "--corners", "tt_1p20V_27C", "--out", str(out),
                 "--extracted", str(tmp_path / "none"), "--work", str(tmp_path / "work")])
    assert code == 1
    assert "run make" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_failed_run_writes_no_library(tmp_path, monkeypatch, capsys):
    for name, value in fake_ngspice(tmp_path, "echo 'Error: measure r0_delay failed'\n").items():
        monkeypatch.setenv(name, value)
    extracted, out = tmp_path / "extracted", tmp_path / "lib"
    extracted.mkdir()
    (extracted / "ub_c2_1.spice").write_text(".subckt ub_c2_1 A B Z VDD VSS\nX0 Z z_n VSS VSS sg13_lv_nmos\n.ends\n")
    code = main(["liberty", "ub_c2_1", "--corners", "tt_1p20V_27C", "--out", str(out), "--workers", "1",
                 "--extracted", str(extracted), "--work", str(tmp_path / "work")])
    assert code == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not out.exists() or not list(out.iterdir())


def test_leakage_deck_starts_inverted_net(tmp_path):
    netlist = tmp_path / "ub_c2_1.spice"
    netlist.write_text(".subckt ub_c2_1 A B Z VDD VSS\nX0 Z z_n VSS VSS sg13_lv_nmos\n.ends\n")
    deck = decks.leakage_deck(C2, TT, netlist, [((0, 1), (0,))])
    assert ".nodeset v(xs0.z_n)=1.2" in deck
    assert ".nodeset v(s0_z)=0" in deck


def test_leakage_deck_without_state_net_fails(tmp_path):
    netlist = tmp_path / "ub_c2_1.spice"
    netlist.write_text(".subckt ub_c2_1 A B Z VDD VSS\n.ends\n")
    with pytest.raises(decks.DeckError, match="z_n"):
        decks.leakage_deck(C2, TT, netlist, [((0, 1), (0,))])
