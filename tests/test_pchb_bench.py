"""The pchb bench's reader on written cases, and the ring, its reset and ub_dor2_1's MEN in plain ngspice."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ubod.benches import pchb
from ubod.characterise import liberty

from plain_ngspice import CORNERS, MODELS, header, kit_root, ngspice, start_up

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/pchb"
BENCH = ROOT / "benches/pchb.sp"
DOR2_SCHEMATIC = ROOT / "cells/ub_dor2_1/ub_dor2_1.cdl"
C2_EXTRACTED = ROOT / "build/extracted/ub_c2_1.spice"
DC2_EXTRACTED = ROOT / "build/extracted/ub_dc2_1.spice"
MEN_PATCH = CASES / "dor2_men_removed.patch"
OUR_LIBERTY = ROOT / "lib/ubod_tt_1p20V_27C.lib"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

WAVES_FILE = "pchb_waves.txt"


def run_folder(tmp_path, waves=None):
    """A copy of the written run folder, its waveform file replaced by a case."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "bench", folder)
    if waves:
        shutil.copy(CASES / waves, folder / WAVES_FILE)
    return folder


def printed(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    assert found, text
    return float(found.group(1))


def script(folder, capsys):
    code = pchb.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# Counting

def test_written_folder(tmp_path, capsys):
    """A lap every 4.4 ns from 1.35 ns: 27 cycles end by 121 ns, the 28th would end at 122.15 ns."""
    code, text, _ = script(run_folder(tmp_path), capsys)
    assert code == 0
    assert printed(text, "cycles") == 27
    assert printed(text, "cycle_ps") == pytest.approx(4400.0, abs=0.01)
    assert "out1 completed 27 cycles in the 120 ns window from the reset's release at 1 ns" in text
    assert "its first cycle started at 1.3500 ns and its last ended at 117.9500 ns" in text


@pytest.mark.parametrize("waves", ["slow_first.txt", "slow_last.txt"])
def test_unequal_periods_in_either_order(waves, tmp_path, capsys):
    """Eight 6 ns gaps and sixteen 3 ns gaps, the slow ones first or last: 25 cycles, 96 ns over 24 gaps."""
    code, text, _ = script(run_folder(tmp_path, waves), capsys)
    assert code == 0
    assert printed(text, "cycles") == 25
    assert printed(text, "cycle_ps") == pytest.approx(4000.0, abs=0.01)
    assert "periods from 3000.00 ps to 6000.00 ps" in text
    assert "its last ended at 99.5500 ns" in text


@pytest.mark.parametrize("waves, cycles, period_ps", [
    ("end_inside.txt", 28, (118.77 - 1.35) / 27 * 1e3),
    ("end_outside.txt", 27, 4400.0),
])
def test_last_cycle_near_the_run_end(waves, cycles, period_ps, tmp_path, capsys):
    """The last fall back below 30 percent of VDD 10 ps before the end counts, 10 ps after does not."""
    code, text, _ = script(run_folder(tmp_path, waves), capsys)
    assert code == 0
    assert printed(text, "cycles") == cycles
    assert printed(text, "cycle_ps") == pytest.approx(period_ps, abs=0.01)


def test_runt_is_no_cycle(tmp_path, capsys):
    """A pulse on out1.f to 0.65 of VDD between two laps leaves the count at the written folder's."""
    code, text, _ = script(run_folder(tmp_path, "runt.txt"), capsys)
    assert code == 0
    assert printed(text, "cycles") == 27


# Stalls, just inside and just past the window's last quarter

def test_last_cycle_just_inside_the_last_quarter(tmp_path, capsys):
    code, text, _ = script(run_folder(tmp_path, "last_inside.txt"), capsys)
    assert code == 0
    assert printed(text, "cycles") == 20
    assert "its last ended at 91.0100 ns" in text


@pytest.mark.parametrize("waves, message", [
    ("last_outside.txt", "the ring stalled: out1's last cycle ended at 90.9900 ns, before the window's last "
                         "quarter from 91.0000 ns"),
    ("stalled_late.txt", "the ring stalled: out1's last cycle ended at 60.7500 ns"),
    ("stalled_at_reset.txt", "the ring stalled: out1 completed no cycle after the reset's release"),
])
def test_stalled_ring_fails(waves, message, tmp_path, capsys):
    code, text, error = script(run_folder(tmp_path, waves), capsys)
    assert code == 1 and text == ""
    assert error.startswith("pchb: ") and message in error, error


# Output that must fail, never printing a figure

@pytest.mark.parametrize("waves, message", [
    ("empty.txt", "is empty"),
    ("garbled.txt", "is not a number"),
    ("no_column.txt", "has no column v(out1_f)"),
    ("short_run.txt", "the run ends at 100 ns, before the window closes at 121 ns"),
    ("both_high.txt", "both rails of out2 are high at 25.2500 ns"),
    ("same_value.txt", "out1's token kept its value from one lap to the next, on rail t at 23.3500 ns"),
    ("busy_at_release.txt", "out1 is not empty at the reset's release"),
])
def test_bad_waveforms_fail(waves, message, tmp_path, capsys):
    code, text, error = script(run_folder(tmp_path, waves), capsys)
    assert code == 1 and text == ""
    assert error.startswith("pchb: ") and message in error, error


def swap_text(folder, old, new):
    path = folder / pchb.RING_FILE
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / pchb.RING_FILE).unlink(), "cannot read"),
    (lambda folder: (folder / pchb.RING_FILE).write_text(""), "is empty"),
    (lambda folder: (folder / WAVES_FILE).unlink(), "cannot read"),
    (lambda folder: swap_text(folder, "vdd 1.2", "vdd 1.2V"), "is not a number"),
    (lambda folder: swap_text(folder, "stop 1.21e-07\n", ""), "gives no stop"),
    (lambda folder: swap_text(folder, "stop 1.21e-07", "stop 1.21e-07\nstop 1.3e-07"), "gives stop twice"),
    (lambda folder: swap_text(folder, "stop 1.21e-07", "stop 1e-09"), "is empty"),
    (lambda folder: swap_text(folder, "release 1e-09", "release 1e-09 s"), "is not one of"),
    (lambda folder: swap_text(folder, "waves pchb_waves.txt", "waves ../pchb_waves.txt"), "outside the run folder"),
])
def test_bad_ring_files_fail(edit, message, tmp_path, capsys):
    folder = run_folder(tmp_path)
    edit(folder)
    code, text, error = script(folder, capsys)
    assert code == 1 and text == ""
    assert error.startswith("pchb: ") and message in error, error


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pchb.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR is not set" in captured.err


# Plain ngspice: ub_dor2_1 from its schematic, our C-elements extracted, the kit's schematic netlists

# The plain ring run stops 30 ns after the release, about 7 cycles at tt.
SHORT_WINDOW = "30n"

# bench over hand sum, tight enough to catch a factor of 2
HAND_AGREEMENT = 1.4


def schematic_spice(cdl_text):
    """A CDL's MOS lines as calls of the kit's device subcircuits."""
    lines = []
    for line in cdl_text.splitlines():
        lines.append("X" + line[1:] if line[:1] in "Mm" else line)
    return "\n".join(lines) + "\n"


def bench_text(window=None, control=None):
    """The bench deck, with its window or its control block's analysis replaced where given."""
    text = BENCH.read_text()
    for old, new in ((".param window = 120n", window and f".param window = {window}"),
                     ("tran 50p $&stop", control)):
        assert text.count(old) == 1, old
        if new:
            text = text.replace(old, new)
    return text


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    pdk = kit_root()
    for netlist in (C2_EXTRACTED, DC2_EXTRACTED, DOR2_SCHEMATIC):
        if not netlist.is_file():
            pytest.fail(f"{netlist.relative_to(ROOT)} is missing: run make first")
    folder = tmp_path_factory.mktemp("pchb")
    (folder / "dor2.spice").write_text(schematic_spice(DOR2_SCHEMATIC.read_text()))
    return pdk, folder


def cells(folder, dor2="dor2.spice"):
    return [C2_EXTRACTED, DC2_EXTRACTED, folder / dor2]


@pytest.fixture(scope="module")
def ring(plain):
    """The bench deck at tt over a 30 ns window, with every stage's rails, and its reader's report."""
    pdk, folder = plain
    run = folder / "ring"
    run.mkdir()
    start_up(run, pdk)
    ngspice(run, "\n".join(header(pdk, "tt_1p20V_27C", "pchb bench, 30 ns window", cells(folder))
                           + [bench_text(window=SHORT_WINDOW)]))
    return run, pchb.report(run)


def test_plain_ring_counts_every_stage_alike(ring):
    """One token: stages 0 and 2 complete as many cycles as stage 1, give or take the one in flight."""
    run, text = ring
    cycles = printed(text, "cycles")
    assert cycles >= 5
    ring_file = pchb.read_ring(run / pchb.RING_FILE)
    assert ring_file.window_s == pytest.approx(30e-9)
    names = [pchb.column(stage, rail) for stage in pchb.STAGES for rail in pchb.RAILS]
    times, waves = pchb.read_waves(run / ring_file.waves, names)
    for stage in ("out0", "out2"):
        found = pchb.tokens(times, waves[pchb.column(stage, "t")], waves[pchb.column(stage, "f")], ring_file.vdd, stage)
        done = [token for token in found if token.start_s and ring_file.release_s < token.start_s
                and token.end_s and token.end_s <= ring_file.stop_s]
        assert abs(len(done) - cycles) <= 1, (stage, len(done), cycles)
        period = (done[-1].start_s - done[0].start_s) / (len(done) - 1)
        assert period * 1e12 == pytest.approx(printed(text, "cycle_ps"), rel=0.01)


# The reset

STATE = {"out0_t": 1, "out0_f": 0, "out1_t": 0, "out1_f": 0, "out2_t": 0, "out2_f": 0,
         "ack0": 0, "ack1": 1, "ack2": 1, "en0": 1, "en1": 1, "en2": 0}


@pytest.mark.parametrize("corner", CORNERS)
def test_reset_state_is_the_only_operating_point(plain, corner):
    """The operating point under RESET, with every state-holding net first pushed to its other level."""
    pdk, folder = plain
    section, vdd, _ = CORNERS[corner]
    run = folder / f"reset_{corner}"
    run.mkdir()
    start_up(run, pdk)
    nodeset = " ".join(f"v({net})={(1 - level) * vdd}" for net, level in STATE.items())
    control = "op\nprint " + " ".join(STATE) + "\nquit"
    log = ngspice(run, "\n".join(header(pdk, corner, "pchb reset, pushed the other way", cells(folder))
                                 + [f".nodeset {nodeset}", bench_text(control=control)]))
    for net, level in STATE.items():
        found = re.search(rf"^{net} = (\S+)$", log, re.M)
        assert found, net
        assert float(found.group(1)) == pytest.approx(level * vdd, abs=0.02 * vdd), net


# The ring's period against a hand sum of its stage delays

# The ring's slowest loop at tt, from out1.t rising to out1.f rising, read off the run's edges:
# each step is an instance, the input that moves and the output's edge.
LOOP = (
    ("xout_neutral_1", "A", "fall"), ("xack_1", "B", "fall"), ("xenable_0", "B", "fall"),
    ("xen0_t", "A", "fall"), ("xdor_0_t", "EN", "fall"),
    ("xout_neutral_0", "A", "rise"), ("xack_0", "B", "rise"), ("xenable_2", "B", "rise"),
    ("xdor_2_f", "EN", "rise"),
    ("xout_neutral_2", "B", "fall"), ("xack_2", "B", "fall"), ("xenable_1", "B", "fall"),
    ("xen1_gate", "A", "fall"), ("xdor_1_t", "EN", "fall"),
    ("xout_neutral_1", "A", "rise"), ("xack_1", "B", "rise"), ("xenable_0", "B", "rise"),
    ("xen0_f", "A", "rise"), ("xdor_0_f", "EN", "rise"),
    ("xout_neutral_0", "B", "fall"), ("xack_0", "B", "fall"), ("xenable_2", "B", "fall"),
    ("xdor_2_f", "EN", "fall"),
    ("xout_neutral_2", "B", "rise"), ("xack_2", "B", "rise"), ("xenable_1", "B", "rise"),
    ("xen1_gate", "A", "rise"), ("xdor_1_f", "EN", "rise"),
)
DOR2 = "ub_dor2_1"
# a guess at ub_dor2_1's output slew in ns, for the first pass only
GUESS_NS = 0.1


def instances():
    """{instance: (cell, nets)} from the bench deck's subcircuit calls."""
    found = {}
    for line in BENCH.read_text().splitlines():
        if line[:1] == "x":
            words = line.split()
            found[words[0]] = (words[-1], words[1:-1])
    return found


def ports(path, cell):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] in ([".subckt", cell], [".SUBCKT", cell]):
            return words[2:]
    pytest.fail(f"{path} defines no {cell}")


def table(group, template_groups, slew, load):
    """A delay or transition table at (slew, load), interpolated linearly in both."""
    rows = liberty.values(group)
    template = template_groups[group.name]
    first = group.attributes.get("index_1") or template.attributes["index_1"]
    second = group.attributes.get("index_2") or template.attributes["index_2"]
    slews = [float(value) for value in first[0][0].split(",")]
    loads = [float(value) for value in second[0][0].split(",")]

    def bracket(axis, value):
        at = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= value) - 1))
        return at, (value - axis[at]) / (axis[at + 1] - axis[at])

    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


class Library:
    """Pin capacitances and arcs of the kit's and our cells from Liberty, in ns and pF."""

    def __init__(self, paths):
        self.cells, self.templates = {}, {}
        for path in paths:
            group = liberty.read(path)
            self.templates.update({template.name: template for template in group.all("lu_table_template")})
            self.cells.update({cell.name: cell for cell in group.all("cell")})

    def capacitance(self, cell, pin):
        found = [group for group in self.cells[cell].all("pin") if group.name == pin]
        assert len(found) == 1, (cell, pin)
        return float(found[0].attributes["capacitance"])

    def arc(self, cell, pin, edge, slew, load):
        """(delay, output slew) of the arc from PIN with the output moving by EDGE."""
        arcs = [timing for output in self.cells[cell].all("pin") if output.attributes.get("direction") == "output"
                for timing in output.all("timing") if timing.attributes.get("related_pin") == pin
                and timing.all(f"cell_{edge}")]
        assert len(arcs) == 1, (cell, pin, edge, len(arcs))
        return (table(arcs[0].all(f"cell_{edge}")[0], self.templates, slew, load),
                table(arcs[0].all(f"{edge}_transition")[0], self.templates, slew, load))


def dor2_deck(steps, vdd):
    """ub_dor2_1 arcs from EN, one copy for each (edge, EN slew in ns, load in pF), and its pin capacitances.

    A rising EN evaluates with A high since precharge; a falling EN precharges with A and B low
    and Z high. The pin copies move A in precharge and EN with A and B low, at 100 ps.
    """
    lines = ["vdd vdd 0 {vdd}"]
    measures = []
    for index, (edge, slew, load) in enumerate(steps):
        ramp = slew / 0.6
        if edge == "rise":
            a = "pwl(0 0 1n 0 1.1n {vdd})"
            en = f"pwl(0 0 3n 0 {3 + ramp}n {{vdd}})"
        else:
            a = "pwl(0 0 1n 0 1.1n {vdd} 1.5n {vdd} 1.6n 0)"
            en = f"pwl(0 {{vdd}} 3n {{vdd}} {3 + ramp}n 0)"
        lines += [f"va_{index} a_{index} 0 {a}", f"ven_{index} en_{index} 0 {en}",
                  f"x_{index} a_{index} 0 en_{index} z_{index} vdd 0 {DOR2}", f"c_{index} z_{index} 0 {load}p"]
        first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
        measures += [
            f"meas tran delay_{index} trig v(en_{index}) val={vdd / 2} {edge}=1 targ v(z_{index}) val={vdd / 2} "
            f"{edge}=1",
            f"meas tran slew_{index} trig v(z_{index}) val={first * vdd} {edge}=1 targ v(z_{index}) "
            f"val={last * vdd} {edge}=1",
        ]
    lines += ["va_pin a_pin 0 pwl(0 0 1n 0 1.1666n {vdd} 5n {vdd} 5.1666n 0)",
              "ven_pin en_pin 0 pwl(0 0 1n 0 1.1666n {vdd} 5n {vdd} 5.1666n 0)",
              f"x_a_pin a_pin 0 0 z_a_pin vdd 0 {DOR2}", f"x_en_pin 0 0 en_pin z_en_pin vdd 0 {DOR2}",
              "c_a_pin z_a_pin 0 5f", "c_en_pin z_en_pin 0 5f"]
    for pin in ("a", "en"):
        measures += [f"meas tran {pin}_rise integ i(v{pin}_pin) from=0.9n to=4.9n",
                     f"meas tran {pin}_fall integ i(v{pin}_pin) from=4.9n to=8.9n"]
    return lines + [".control", "tran 20p 9n", *measures, ".endc", ".end", ""]


def hand_sum(pdk, folder, vdd):
    """The loop's delays summed twice, the second pass with ub_dor2_1's slews from the first."""
    found = instances()
    library = Library([OUR_LIBERTY, Path(pdk) / KIT_LIBERTY])
    pins = {cell: ports(Path(pdk) / KIT_SPICE if cell.startswith("sg13g2_") else
                        folder / "dor2.spice" if cell == DOR2 else ROOT / f"build/extracted/{cell}.spice", cell)
            for cell, _ in found.values()}
    outputs = {"X", "Y", "Z"}

    def simulate(steps, tag):
        run = folder / f"hand_{tag}"
        run.mkdir()
        start_up(run, pdk)
        log = ngspice(run, "\n".join(header(pdk, "tt_1p20V_27C", f"ub_dor2_1 arcs, {tag}", [folder / "dor2.spice"])
                                     + dor2_deck(steps, vdd)))
        return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)}

    figures = simulate([], "pins")
    dor2_pins = {pin.upper(): (abs(figures[f"{pin}_rise"]) + abs(figures[f"{pin}_fall"])) / 2 / vdd * 1e12
                 for pin in ("a", "en")}

    def capacitance(cell, pin):
        return dor2_pins[pin] if cell == DOR2 else library.capacitance(cell, pin)

    def load(net):
        return sum(capacitance(cell, pin) for cell, nets in found.values()
                   for pin, other in zip(pins[cell], nets) if other == net and pin not in outputs | {"VDD", "VSS"})

    def output(name):
        cell, nets = found[name]
        return nets[[pin in outputs for pin in pins[cell]].index(True)]

    # ub_dor2_1's output slews in the second pass are the first run's
    dor2_steps = [index for index, (name, _, _) in enumerate(LOOP) if found[name][0] == DOR2]
    dor2 = {index: (None, GUESS_NS) for index in dor2_steps}
    for tag in ("first", "second"):
        slew = dor2[dor2_steps[-1]][1]
        steps, kit_and_ours = [], 0.0
        for index, (name, pin, edge) in enumerate(LOOP):
            cell, _ = found[name]
            if cell == DOR2:
                steps.append((edge, slew, load(output(name))))
                slew = dor2[index][1]
            else:
                delay, slew = library.arc(cell, pin, edge, slew, load(output(name)))
                kit_and_ours += delay
        figures = simulate(steps, tag)
        dor2 = {index: (figures[f"delay_{at}"] * 1e9, figures[f"slew_{at}"] * 1e9)
                for at, index in enumerate(dor2_steps)}
    return kit_and_ours + sum(delay for delay, _ in dor2.values()), dor2_pins


def test_period_against_hand_sum(plain, ring):
    """cycle_ps against the loop's 28 delays: Liberty for the kit's and our C-elements, ngspice for ub_dor2_1."""
    pdk, folder = plain
    _, text = ring
    total_ns, dor2_pins = hand_sum(pdk, folder, CORNERS["tt_1p20V_27C"][1])
    assert 0.5e-3 < dor2_pins["A"] < 10e-3 and 0.5e-3 < dor2_pins["EN"] < 20e-3
    period_ns = printed(text, "cycle_ps") / 1e3
    assert 1 / HAND_AGREEMENT < period_ns / total_ns < HAND_AGREEMENT, (period_ns, total_ns)


# ub_dor2_1 without MEN, a patch applied to a copy of its schematic

# While an input is high in precharge the healthy cell holds Z within 0.2 mV of VSS and draws
# leakage alone. The limits sit a decade or more from both cells at every CI corner.
LIFT_LIMIT = 0.01
CURRENT_LIMIT = 1e-6


def devices(cdl_text):
    return {line.split()[0]: line.split()[1:5] for line in cdl_text.splitlines() if line[:1] in "Mm"}


@pytest.fixture(scope="module")
def men_removed(plain):
    """The schematic with the patch applied, as a copy beside the healthy one."""
    _, folder = plain
    patched = folder / "dor2_men_removed.cdl"
    run = subprocess.run(["patch", "-o", str(patched), str(DOR2_SCHEMATIC), str(MEN_PATCH)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    (folder / "dor2_men_removed.spice").write_text(schematic_spice(patched.read_text()))
    return patched


def test_patch_removes_men_alone(men_removed):
    """MEN, the EN-gated device between M6 and Z, is gone and M6 drives Z; nothing else changes."""
    healthy, patched = devices(DOR2_SCHEMATIC.read_text()), devices(men_removed.read_text())
    gated = [name for name, (drain, gate, source, _) in healthy.items() if gate == "EN" and "Z" in (drain, source)]
    assert gated == ["MEN"]
    assert set(healthy) - set(patched) == {"MEN"} and set(patched) <= set(healthy)
    assert patched["M6"][0] == "Z" and healthy["M6"][0] == healthy["MEN"][2]
    assert {name: words for name, words in patched.items() if name != "M6"} == \
           {name: words for name, words in healthy.items() if name not in ("M6", "MEN")}


def precharge_rise(pdk, folder, corner, dor2):
    """Z's highest level and the mean supply current while A is high in precharge, after Z was cleared.

    EN is high for a first token (A up and down), falls to precharge so that Z clears, and A
    rises again 2 ns later and stays. The hold is read from 10 ns to 100 ns.
    """
    run = folder / f"precharge_{corner}_{dor2.split('.')[0]}"
    run.mkdir()
    start_up(run, pdk)
    log = ngspice(run, "\n".join(header(pdk, corner, "ub_dor2_1, A rising in precharge", [folder / dor2]) + [
        "vdd vdd 0 {vdd}",
        "ven en 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)",
        "va a 0 pwl(0 0 1n 0 1.1n {vdd} 1.5n {vdd} 1.6n 0 4n 0 4.1n {vdd})",
        "xcell a 0 en z vdd 0 ub_dor2_1",
        "cz z 0 5f",
        ".control",
        "tran 10p 100n 0 1n",
        "meas tran z_set find v(z) at=1.9n",
        "meas tran z_clear find v(z) at=3.9n",
        "meas tran z_lift max v(z) from=10n to=100n",
        "meas tran supply avg i(vdd) from=10n to=100n",
        ".endc",
        ".end", ""]))
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    vdd = CORNERS[corner][1]
    assert figures["z_set"] > 0.9 * vdd and figures["z_clear"] < 0.1 * vdd, figures
    return figures["z_lift"] / vdd, -figures["supply"]


@pytest.mark.parametrize("corner", CORNERS)
def test_men_removed_lifts_z_in_precharge(plain, men_removed, corner):
    """An input rising in precharge leaves Z at 0 in the cell, and lifts it through M6 in the patched copy."""
    pdk, folder = plain
    lift, current = precharge_rise(pdk, folder, corner, "dor2.spice")
    assert lift < LIFT_LIMIT and current < CURRENT_LIMIT, (lift, current)
    lift, current = precharge_rise(pdk, folder, corner, "dor2_men_removed.spice")
    assert lift > LIFT_LIMIT and current > CURRENT_LIMIT, (lift, current)
