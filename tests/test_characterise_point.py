"""One grid point of the typical Liberty's A arcs of ub_c2_1 against a plain ngspice deck."""
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from ubod.characterise import liberty

from plain_ngspice import EXTRACTED, MODELS, kit_root, start_up

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib/ubod_tt_1p20V_27C.lib"

VDD = 1.2
SLEW_NS, LOAD_PF = 0.0186, 0.3
LIMIT = 0.01

# B moves first, A follows once the internal nodes have settled
B_EDGE, A_EDGE, STOP = 0.1e-9, 1.1e-9, 5.1e-9

# edge: (when, delay table, transition table)
ARCS = {
    "rise": ("B", "cell_rise", "rise_transition"),
    "fall": ("!B", "cell_fall", "fall_transition"),
}


class MeasureError(Exception):
    pass


# Plain deck

def deck(edge, pdk):
    """A and B from the side state, A moving at the grid slew into the grid load."""
    ramp = SLEW_NS * 1e-9 / 0.6
    start, end = (0.0, VDD) if edge == "rise" else (VDD, 0.0)

    def source(name, at):
        return f"v{name} {name} 0 pwl(0 {start:g} {at:.6e} {start:g} {at + ramp:.6e} {end:g})"

    # slew from 20 to 80 percent of Z in the direction it moves
    first, second = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    after = f"td={A_EDGE:.6e}"
    return "\n".join([
        f"* ub_c2_1 A {edge} at {SLEW_NS} ns into {LOAD_PF} pF, plain reference",
        f".lib {pdk}/{MODELS} mos_tt",
        ".temp 27",
        f".include {EXTRACTED}",
        "xdut a b z vdd vss ub_c2_1",
        f"vvdd vdd 0 {VDD:g}",
        "vvss vss 0 0",
        source("b", B_EDGE),
        source("a", A_EDGE),
        f"cload z 0 {LOAD_PF}p",
        f".tran 1p {STOP:.6e} 0 1p",
        f".meas tran delay trig v(a) val={0.5 * VDD:g} {edge}=1 {after} targ v(z) val={0.5 * VDD:g} {edge}=1 {after}",
        f".meas tran transition trig v(z) val={first * VDD:g} {edge}=1 {after} targ v(z) val={second * VDD:g} {edge}=1 {after}",
        ".end",
        "",
    ])


def measured(log, names):
    """The named .meas results of an ngspice log in seconds; any error or failed measure raises."""
    trouble = [line.strip() for line in log.splitlines() if re.search(r"error|failed", line, re.I)]
    if trouble:
        raise MeasureError("ngspice reports: " + " | ".join(trouble))
    found = {}
    for name in names:
        hits = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if len(hits) != 1:
            raise MeasureError(f"{name} is in the log {len(hits)} times")
        try:
            value = float(hits[0])
        except ValueError:
            raise MeasureError(f"{name} = {hits[0]} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} = {hits[0]} is not a time")
        found[name] = value
    return found


def run_deck(edge, folder, pdk):
    folder.mkdir()
    start_up(folder, pdk)
    (folder / "point.sp").write_text(deck(edge, pdk))
    run = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = run.stdout + run.stderr
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode}: {log[-2000:]}")
    return measured(log, ["delay", "transition"])


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    """{edge: {"delay", "transition"}} in seconds from the plain decks."""
    pdk = kit_root()
    folder = tmp_path_factory.mktemp("point")
    return {edge: run_deck(edge, folder / edge, pdk) for edge in ARCS}


# Liberty

def position(text, wanted):
    numbers = [float(value) for value in text.split(",")]
    hits = [index for index, value in enumerate(numbers) if math.isclose(value, wanted, rel_tol=1e-6)]
    assert len(hits) == 1, f"{wanted} is not once in {text}"
    return hits[0]


@pytest.fixture(scope="module")
def point():
    """{edge: (delay, transition)} in ns of the A arcs at the grid point."""
    library = liberty.read(LIBERTY)
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["capacitive_load_unit"] == [["1", "pf"]]
    template = [group for group in library.all("lu_table_template") if group.name == "delay_slew_load"]
    assert len(template) == 1, "no single delay_slew_load template"
    row = position(template[0].attributes["index_1"][0][0], SLEW_NS)
    column = position(template[0].attributes["index_2"][0][0], LOAD_PF)

    (cell,) = [group for group in library.all("cell") if group.name == "ub_c2_1"]
    (z,) = [group for group in cell.all("pin") if group.name == "Z"]
    found = {}
    for edge, (when, delay, transition) in ARCS.items():
        (timing,) = [group for group in z.all("timing")
                     if group.attributes.get("related_pin") == "A" and group.attributes.get("when") == when]
        tables = {group.kind: group for group in timing.groups}
        assert tables[delay].name == tables[transition].name == "delay_slew_load"
        found[edge] = tuple(liberty.values(tables[kind])[row][column] for kind in (delay, transition))
    return found


# Comparison

def off(liberty_ns, plain_s):
    """Difference of a Liberty figure from the plain deck's, as a fraction of the plain deck's."""
    return abs(liberty_ns * 1e-9 - plain_s) / plain_s


def agrees(liberty_ns, plain_s):
    return off(liberty_ns, plain_s) <= LIMIT


@pytest.mark.parametrize("liberty_ns, plain_s, expected", [
    (1.0099, 1e-9, True),
    (0.9901, 1e-9, True),
    (1.0101, 1e-9, False),
    (0.9899, 1e-9, False),
])
def test_comparison_at_its_limit(liberty_ns, plain_s, expected):
    assert agrees(liberty_ns, plain_s) is expected


def test_point_has_unequal_rise_and_fall(point):
    rise, fall = point["rise"][0], point["fall"][0]
    assert abs(rise - fall) / min(rise, fall) > 0.05


@pytest.mark.parametrize("edge", ARCS)
def test_liberty_matches_plain_deck(edge, point, plain):
    delay, transition = point[edge]
    assert agrees(delay, plain[edge]["delay"]), (delay, plain[edge]["delay"])
    assert agrees(transition, plain[edge]["transition"]), (transition, plain[edge]["transition"])


@pytest.mark.parametrize("edge, swapped", [("rise", "fall"), ("fall", "rise")])
def test_swapped_edge_is_caught(edge, swapped, point, plain):
    delay = point[edge][0]
    assert not agrees(delay, plain[swapped]["delay"]), (delay, plain[swapped]["delay"])


# Reader of the plain deck's log

GOOD = """
  Measurements for Transient Analysis

delay               =  9.726547e-10 targ=  2.088155e-09 trig=  1.115500e-09
transition          =  1.289302e-09 targ=  2.824468e-09 trig=  1.535166e-09
"""

FAILED = """
  Measurements for Transient Analysis

Error: measure  delay  trig(TRIG) : out of interval
 .meas tran delay trig v(a) val=0.6 rise=1 td=1.100000e-09 targ v(z) val=0.6 rise=1 td=1.100000e-09 failed!

transition          =  1.289302e-09 targ=  2.824468e-09 trig=  1.535166e-09
"""


def test_reader_takes_measures():
    assert measured(GOOD, ["delay", "transition"]) == {"delay": 9.726547e-10, "transition": 1.289302e-09}


@pytest.mark.parametrize("log, message", [
    (FAILED, "out of interval"),
    ("Error: unknown subckt: xdut a b z vdd vss ub_c2_1\n" + GOOD, "unknown subckt"),
    (GOOD.replace("transition  ", "other       "), "transition is in the log 0 times"),
    (GOOD.replace("9.726547e-10", "nan"), "not a time"),
    (GOOD.replace("9.726547e-10", "9.72e-1O"), "not a number"),
])
def test_reader_fails_loudly(log, message):
    with pytest.raises(MeasureError, match=message):
        measured(log, ["delay", "transition"])
