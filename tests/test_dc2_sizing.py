"""The ub_dc2_1 sizing runner's waveform reader, judges and netlist edits, on small written inputs."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/dc2_sizing"
RUNNER = ROOT / "studies/dc2_sizing/run.py"
SPEC = importlib.util.spec_from_file_location("dc2_sizing", RUNNER)
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

SUPPLY = 1.2
NS = 1e-9

# the deck's sixteen moves, one every 3 ns from 3 ns on
MOVES = "A+ A- B+ B- A+ B+ A- A+ B- B+ B- A- B+ A+ A- B-".split()


def walk(moves=MOVES, rise=300e-12, fall=400e-12, z_error=0.0, foot=0.1):
    """An ideal walk sampled every 10 ps: inputs ramp in 200 ps, Z follows the C-element RISE or FALL later.

    Z_ERROR is added to Z's level after the last move, and N_FOOT sits at FOOT volts throughout.
    """
    steps = round((len(moves) + 1) * 3 * NS / 10e-12) + 1
    times = [index * 10e-12 for index in range(steps)]
    events = []
    a = b = z = 0
    for index, move in enumerate(moves):
        moment = (index + 1) * 3 * NS
        if move[0] == "A":
            a = int(move[1] == "+")
        else:
            b = int(move[1] == "+")
        z = run.c_element(a, b, z)
        events.append((moment, a, b, z))

    def level(moment, which):
        value = 0.0
        previous = 0
        for start, *levels in events:
            target = levels[which] * SUPPLY
            lag = (rise if levels[2] > previous else fall) if which == 2 else 0.0
            previous = levels[2]
            begin = start + lag
            if moment >= begin + 200e-12:
                value = target
            elif moment > begin:
                value = value + (target - value) * (moment - begin) / 200e-12
        return value

    wave = {"time": times,
            "v(a)": [level(moment, 0) for moment in times],
            "v(b)": [level(moment, 1) for moment in times],
            "v(z)": [level(moment, 2) for moment in times],
            "v(xcell.n_foot)": [foot for _ in times]}
    last = events[-1][0] + 1 * NS
    wave["v(z)"] = [value + (z_error if moment > last else 0.0) for moment, value in zip(times, wave["v(z)"])]
    return wave


# Waveform files

def test_waveforms_read_by_name():
    text = " time v(a) v(z)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n"
    wave = run.read_waveforms(text, ["v(z)"])
    assert wave == {"time": [0.0, 1e-9], "v(z)": [0.2, 0.4]}


@pytest.mark.parametrize("text", [
    "",
    " v(a) time\n 0 0\n 1 1\n",
    " time v(a)\n 0 0\n 1e-9\n",
    " time v(a)\n 0 0\n 1e-9 high\n",
    " time v(a)\n 0 0\n",
    " time v(a)\n 1e-9 0\n 0 0\n",
    " time v(b)\n 0 0\n 1e-9 0\n",
    (CASES / "walk_garbled.txt").read_text(),
])
def test_garbled_waveforms_fail(text):
    with pytest.raises(run.StudyError):
        run.read_waveforms(text, ["v(a)"])


def test_crossings_and_values_interpolate():
    times, values = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    assert run.crossings(times, values, 0.25) == [(0.25, True), (1.75, False)]
    assert run.crossings(times, values, 0.25, after=1.0) == [(1.75, False)]
    assert run.value_at(times, values, 1.5) == pytest.approx(0.5)
    with pytest.raises(run.StudyError):
        run.value_at(times, values, 2.5)


# Walk

def test_walk_gives_every_arc_and_hold():
    rows = run.judge_walk(walk(), SUPPLY)
    assert len(rows) == 16
    delays = run.arc_delays(rows)
    assert set(delays) == set(run.ARCS)
    # input and output ramps alike, so the delay is the lag between them
    assert delays["a_rise"] == pytest.approx(300, abs=0.5) and delays["b_rise"] == pytest.approx(300, abs=0.5)
    assert delays["a_fall"] == pytest.approx(400, abs=0.5) and delays["b_fall"] == pytest.approx(400, abs=0.5)
    assert run.worst_excursion(rows)["excursion_mv"] == pytest.approx(0.0, abs=1e-9)
    assert run.foot_peak(rows)["foot_peak_mv"] == pytest.approx(100)


def test_z_just_inside_its_rail_band_passes_and_just_outside_fails():
    # the last move leaves Z low
    run.judge_walk(walk(z_error=0.099 * SUPPLY), SUPPLY)
    with pytest.raises(run.StudyError):
        run.judge_walk(walk(z_error=0.101 * SUPPLY), SUPPLY)


def test_walk_missing_a_move_fails():
    # without the last A- and B- the moves from a1_b0_z1 and a0_b1_z1 to a0_b0 are never taken
    with pytest.raises(run.StudyError):
        run.judge_walk(walk(MOVES[:11]), SUPPLY)


def test_z_that_never_switches_fails():
    wave = walk()
    wave["v(z)"] = [0.0 for _ in wave["time"]]
    with pytest.raises(run.StudyError):
        run.judge_walk(wave, SUPPLY)


def rows_with(values, key):
    return [{"move": index + 1, "switches": False, key: value} for index, value in enumerate(values)]


@pytest.mark.parametrize("values", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_excursion_and_foot_peak_take_the_greatest_in_either_order(values):
    assert run.worst_excursion(rows_with(values, "excursion_mv"))["excursion_mv"] == 5.0
    assert run.foot_peak(rows_with(values, "foot_peak_mv"))["foot_peak_mv"] == 5.0


@pytest.mark.parametrize("first, second", [(310.0, 300.0), (300.0, 310.0)])
def test_an_arc_taken_twice_keeps_the_slower_in_either_order(first, second):
    rows = [{"switches": True, "pin": pin, "rising": rising, "delay_ps": 200.0}
            for pin in ("A", "B") for rising in (True, False)]
    rows += [{"switches": True, "pin": "A", "rising": True, "delay_ps": value} for value in (first, second)]
    assert run.arc_delays(rows)["a_rise"] == 310.0


def test_a_missing_arc_fails():
    rows = [{"switches": True, "pin": "A", "rising": True, "delay_ps": 200.0}]
    with pytest.raises(run.StudyError):
        run.arc_delays(rows)


# Retention

def drift(shift, stop=20e-3):
    """Z held high from 1 ns, drifting down by SHIFT volts in a straight line to STOP."""
    times = [0.0, 1e-9, 6e-9, stop]
    return times, [SUPPLY, SUPPLY, SUPPLY, SUPPLY - shift]


def test_pause_just_past_its_band_is_found_and_just_within_is_none():
    times, z = drift(0.101 * SUPPLY)
    found = run.pause(times, z, 1e-9, SUPPLY, 20e-3)
    assert found == pytest.approx(20e-3 * 0.1 / 0.101, rel=1e-3)
    times, z = drift(0.099 * SUPPLY)
    assert run.pause(times, z, 1e-9, SUPPLY, 20e-3) is None


def test_pause_of_a_run_that_stopped_early_fails():
    times, z = drift(0.0, stop=10e-3)
    with pytest.raises(run.StudyError):
        run.pause(times, z, 1e-9, SUPPLY, 20e-3)


def retention_wave(z_for=None):
    """Every state entered by its last input at 1 ns and held to 20 ms, with Z at its rail."""
    times = [0.0, 1e-9, 1.2e-9, 10e-9, 20e-3]
    wave = {"time": times}
    for state in run.STATES:
        z_level, a_level, b_level = run.state_levels(state)
        # the A input rises at 1 ns in every state, B sits at its held level
        wave[f"v(a_{state})"] = [0.0, 0.0, SUPPLY, a_level * SUPPLY, a_level * SUPPLY]
        wave[f"v(b_{state})"] = [b_level * SUPPLY] * 5
        wave[f"v(z_{state})"] = (z_for or {}).get(state, [z_level * SUPPLY] * 5)
        wave[f"i(vdd_{state})"] = [-1e-9] * 5
    return wave


def test_retention_reads_each_state():
    result = run.judge_retention(retention_wave(), SUPPLY, 20e-3)
    assert all(row["settled"] and row["pause_s"] is None for row in result.values())
    assert result["z1_a1_b0"]["current_na"] == pytest.approx(1.0)


def test_a_lost_state_has_a_pause():
    lost = {"z1_a1_b0": [SUPPLY, SUPPLY, SUPPLY, SUPPLY, 0.0]}
    result = run.judge_retention(retention_wave(lost), SUPPLY, 20e-3)
    assert result["z1_a1_b0"]["pause_s"] == pytest.approx((20e-3 - 10e-9) * 0.1 + 10e-9 - 1.1e-9, rel=1e-6)


# Leakage and glitches

def leakage_figures(**changes):
    figures = {}
    for state in run.STATES:
        figures[f"leakage.{state}.current_na"] = 30.0
        figures[f"leakage.{state}.z_v"] = run.state_levels(state)[0] * SUPPLY
    figures.update(changes)
    return figures


def test_leakage_with_z_off_its_rail_or_unmeasured_fails():
    assert run.judge_leakage(leakage_figures(), SUPPLY)["z0_a0_b0"] == 30.0
    with pytest.raises(run.StudyError):
        run.judge_leakage(leakage_figures(**{"leakage.z1_a0_b1.z_v": 0.89 * SUPPLY}), SUPPLY)
    with pytest.raises(run.StudyError):
        run.judge_leakage(leakage_figures(**{"leakage.z0_a1_b0.current_na": None}), SUPPLY)


@pytest.mark.parametrize("state, pin, sign", [
    ("z0_a1_b0", "b", 1), ("z0_a0_b1", "a", 1), ("z1_a1_b0", "a", -1), ("z1_a0_b1", "b", -1)])
def test_glitch_goes_on_the_input_that_would_switch_z(state, pin, sign):
    levels = run.glitch_levels(state)
    assert levels[f"{pin}_glitch"] == sign
    assert levels[f"{'a' if pin == 'b' else 'b'}_glitch"] == 0


def glitch_figures(highest, lowest, before=0.0):
    return {"glitch.before_v": before, "glitch.highest_v": highest, "glitch.lowest_v": lowest}


def test_glitch_survival_at_its_band():
    assert run.survives(glitch_figures(0.099 * SUPPLY, 0.0), SUPPLY, "z0_a1_b0")
    assert not run.survives(glitch_figures(0.101 * SUPPLY, 0.0), SUPPLY, "z0_a1_b0")
    assert not run.survives(glitch_figures(SUPPLY, 0.899 * SUPPLY, SUPPLY), SUPPLY, "z1_a1_b0")
    with pytest.raises(run.StudyError):
        run.survives(glitch_figures(0.0, 0.0, before=0.2 * SUPPLY), SUPPLY, "z0_a1_b0")


def test_agreement_is_relative_to_the_larger():
    assert run.agree(100.0, 102.0, 0.02)
    assert not run.agree(100.0, 102.1, 0.02)
    assert not run.agree(102.1, 100.0, 0.02)


# Schematic and its edits

def device_lines(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XV"]


def test_schematic_becomes_thirteen_device_calls():
    lines = device_lines(run.schematic_deck())
    assert len(lines) == 13 and all(words[0].startswith("X") for words in lines)


def test_keeper_deleted_drops_only_the_two_keeper_devices():
    healthy = {words[0] for words in device_lines(run.schematic_deck())}
    faulty = {words[0] for words in device_lines(run.schematic_deck("keeper_deleted"))}
    assert healthy - faulty == {"XKP", "XKN"} and faulty <= healthy


def test_variants_change_what_they_name():
    single = [words[0] for words in device_lines(run.schematic_deck("single_fingers"))]
    # the M of each device name becomes the X of a subcircuit call
    assert "X4A" in single and "X4B" not in single and "X6B" not in single and len(single) == 11

    widened = [words for words in device_lines(run.schematic_deck("m2_widened")) if words[2] == "N_FOOT"]
    assert [words[0] for words in widened] == ["X2", "X2_WIDE"]

    no_m5 = {words[0]: words for words in device_lines(run.schematic_deck("no_m5"))}
    assert "X5" not in no_m5 and no_m5["X2"][3] == "VSS"

    no_mirror = {words[0] for words in device_lines(run.schematic_deck("no_mirror"))}
    assert not no_mirror & {"X2", "X5"} and len(no_mirror) == 11

    no_m4 = {words[0]: words for words in device_lines(run.schematic_deck("no_m4"))}
    assert not {"X4A", "X4B"} & set(no_m4) and no_m4["VM4_SHORT"][1:] == ["N_FOOT", "VSS", "0"]


@pytest.mark.parametrize("case, netlist", [
    ("wrong_ports.cdl", "healthy"),
    ("short_device.cdl", "healthy"),
    ("no_keeper.cdl", "keeper_deleted"),
    ("no_keeper.cdl", "single_fingers"),
    ("two_mirrors.cdl", "no_m5"),
    ("two_mirrors.cdl", "m2_widened"),
    ("missing.cdl", "healthy"),
])
def test_bad_schematics_fail(case, netlist):
    with pytest.raises(run.StudyError):
        run.schematic_deck(netlist, CASES / case)


def test_unknown_netlist_fails():
    with pytest.raises(run.StudyError):
        run.schematic_deck("no_keeper_at_all")


def test_wrapper_sets_corner_and_window():
    text = run.wrapper("retention", "ss_1p08V_125C", "healthy")
    assert "mos_ss" in text and ".param supply=1.08 load=39f edge=290p period=3n" in text and ".temp 125" in text
    assert ".param stop=20m maxstep=20u" in text
    fine = run.wrapper("retention_fine", "ff_1p32V_125C", "keeper_deleted")
    assert ".param stop=5u maxstep=1n" in fine and "retention.sp" in fine
    glitch = run.wrapper("glitch", "ff_1p32V_125C", "healthy", {"height": "0.5", "step": "10p"})
    assert ".param height=0.5" in glitch and ".param step=10p" in glitch
