"""ub_mutex2_1's grants against Liberty's arcs in the cases that a table cannot index, on the extracted cell."""
import re

import pytest

from plain_ngspice import MODELS, ROOT, kit_root, ngspice, start_up

MUTEX = ROOT / "build/extracted/ub_mutex2_1.spice"
VDD = 1.2
RAMP = 31e-12

# R2 rises this long after R1 falls, in steps of 50 ps, past the end of G1's hold time at tt
LATE_STEPS = tuple(round(step * 0.05, 2) for step in range(25))


def header(pdk):
    if not MUTEX.is_file():
        pytest.fail(f"{MUTEX.relative_to(ROOT)} is missing: run make first")
    return [f".lib {pdk}/{MODELS} mos_tt", ".temp 27", f".include {MUTEX}", f"vdd vdd 0 {VDD}",
            ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"]


def measures(log):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M)}


@pytest.fixture(scope="module")
def late(tmp_path_factory):
    """G2's delay from R1's fall with R2 rising at each step after it, and the two arcs on their own."""
    pdk = kit_root()
    folder = tmp_path_factory.mktemp("late")
    start_up(folder, pdk)
    lines = ["* requests that arrive while the other grant's timer runs"] + header(pdk) + [
        f"vr1 r1 0 pwl(0 0 0.2n 0 {0.2e-9 + RAMP} {VDD} 4n {VDD} {4e-9 + RAMP} 0)",
        f"vwait r2_wait 0 pwl(0 0 1n 0 {1e-9 + RAMP} {VDD})",
        "xhandover r1 r2_wait g1_handover g2_handover vdd 0 ub_mutex2_1",
        "vidle r1_idle 0 0",
        f"valone r2_alone 0 pwl(0 0 1n 0 {1e-9 + RAMP} {VDD})",
        "xalone r1_idle r2_alone g1_alone g2_alone vdd 0 ub_mutex2_1"]
    measured = [f"meas tran handover trig v(r1) val={VDD / 2} fall=1 targ v(g2_handover) val={VDD / 2} rise=1",
                f"meas tran arrival trig v(r2_alone) val={VDD / 2} rise=1 targ v(g2_alone) val={VDD / 2} rise=1"]
    for index, after in enumerate(LATE_STEPS):
        start = 4e-9 + after * 1e-9
        lines.append(f"vr2_{index} r2_{index} 0 pwl(0 0 {start:.6e} 0 {start + RAMP:.6e} {VDD})")
        lines.append(f"x{index} r1 r2_{index} g1_{index} g2_{index} vdd 0 ub_mutex2_1")
        measured.append(f"meas tran late_{index} trig v(r1) val={VDD / 2} fall=1 targ v(g2_{index}) val={VDD / 2} rise=1")
    for net in ["g1_handover", "g2_handover", "g1_alone", "g2_alone"] + [f"g{side}_{index}" for index in range(len(LATE_STEPS))
                                                                      for side in (1, 2)]:
        lines.append(f"c_{net} {net} 0 1f")
    lines += [".control", "tran 1p 10n 0 5p", *measured, ".endc", ".end", ""]
    return measures(ngspice(folder, "\n".join(lines)))


def test_late_request_waits_for_the_later_arc(late):
    """G2 comes no later than the later of the two arcs STA takes for it, within 5 percent of R2's delay."""
    handover, arrival = late["handover"], late["arrival"]
    assert 0.2e-9 < arrival < handover < 3e-9
    worst = 0.0
    for index, after in enumerate(LATE_STEPS):
        request = after * 1e-9
        grant = late[f"late_{index}"]
        bound = max(handover, request + arrival)
        assert grant > bound - 0.05 * arrival
        worst = max(worst, (grant - bound) / (grant - request))
    assert worst <= 0.05


def test_late_request_past_the_hold_time_is_an_arrival(late):
    """Once the timer has run out, R2's delay is the arrival arc's within 2 ps."""
    last = len(LATE_STEPS) - 1
    assert late[f"late_{last}"] - LATE_STEPS[last] * 1e-9 == pytest.approx(late["arrival"], abs=2e-12)


def test_short_grant_gets_its_full_hold_time(tmp_path):
    """R1 released the moment a 300 fF G1 reaches 90 percent: TIMER1 is already full and the overlap small."""
    pdk = kit_root()
    start_up(tmp_path, pdk)
    deck = ["* a grant released as soon as it is seen"] + header(pdk) + [
        ".param release = 10n",
        f"vr1 r1 0 pwl(0 0 0.2n 0 {0.2e-9 + RAMP} {VDD} {{release}} {VDD} {{release + {RAMP}}} 0)",
        f"vr2 r2 0 pwl(0 0 0.3n 0 {0.3e-9 + RAMP} {VDD})",
        "xmutex r1 r2 g1 g2 vdd 0 ub_mutex2_1",
        "cg1 g1 0 300f",
        "cg2 g2 0 1f",
        "bboth both 0 v=min(v(g1), v(g2))",
        ".control",
        "tran 1p 20n 0 5p",
        f"meas tran seen when v(g1)={0.9 * VDD} rise=1",
        f"meas tran timer find v(xmutex.timer1) when v(g1)={0.9 * VDD} rise=1",
        "let at = seen",
        "alterparam release = $&at",
        "reset",
        "tran 1p 20n 0 5p",
        "meas tran overlap max v(both)",
        "meas tran g2_end find v(g2) at=19n",
        ".endc", ".end", ""]
    found = measures(ngspice(tmp_path, "\n".join(deck)))
    assert found["timer"] > 0.99 * VDD
    assert found["g2_end"] > 0.9 * VDD
    assert found["overlap"] < 0.05 * VDD
