"""The ub_dor2_1 sizing runner's readers, judges, pulse search and netlist edits, on small written inputs."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/dor2_sizing"
STUDY = ROOT / "studies/dor2_sizing"
SPEC = importlib.util.spec_from_file_location("dor2_sizing", STUDY / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

SUPPLY = 1.2
NS = 1e-9

# the walk deck's 47 moves, one every 3 ns from 3 ns on
MOVES = ("EN A A EN B EN EN A EN B EN A A B B EN B EN B B A EN B A "
         "EN EN A B A A EN B B A A B EN EN A A EN B EN B A B EN").split()


def walk(moves=MOVES, rise=300e-12, fall=400e-12, z_error=0.0):
    """An ideal walk sampled every 50 ps: inputs ramp in 200 ps, Z follows the statetable RISE or FALL later.

    Every ramp starts on a sample, so the crossings interpolate exactly. Z_ERROR is added to Z's level
    after the last move.
    """
    steps = round((len(moves) + 1) * 3 * NS / 50e-12) + 1
    times = [index * 50e-12 for index in range(steps)]
    levels = {"EN": 0, "A": 0, "B": 0}
    z = 0
    events = []
    for index, pin in enumerate(moves):
        levels[pin] ^= 1
        z = run.statetable(levels["EN"], levels["A"], levels["B"], z)
        events.append(((index + 1) * 3 * NS, dict(levels), z))

    def level(moment, name):
        value = 0.0
        previous = 0
        for start, pins, z_level in events:
            target = (z_level if name == "Z" else pins[name]) * SUPPLY
            lag = (rise if z_level > previous else fall) if name == "Z" else 0.0
            previous = z_level
            begin = start + lag
            if moment >= begin + 200e-12:
                value = target
            elif moment > begin:
                value = value + (target - value) * (moment - begin) / 200e-12
        return value

    wave = {"time": times}
    for name in ("EN", "A", "B", "Z"):
        wave[f"v({name.lower()})"] = [level(moment, name) for moment in times]
    last = events[-1][0] + 1 * NS
    wave["v(z)"] = [value + (z_error if moment > last else 0.0) for moment, value in zip(times, wave["v(z)"])]
    return wave


# Statetable and the walk deck

def test_statetable_has_twelve_stable_states():
    states = run.stable_states()
    assert len(states) == 12
    # the stalled token holds, and an input rising in precharge leaves Z low
    assert (1, 0, 0, 1) in states and (0, 1, 0, 0) in states
    assert run.statetable(0, 0, 0, 1) == 0 and run.statetable(1, 1, 0, 0) == 1


def deck_moves():
    """The walk deck's moves, read back from the period multiples of its three sources."""
    text = (STUDY / "walk.sp").read_text()
    found = {}
    for pin in ("en", "a", "b"):
        source = re.search(rf"^v{pin} {pin} 0 pwl\((.*?)\)$", text, re.MULTILINE | re.DOTALL)
        assert source, f"no source for {pin}"
        edges = sorted({int(k) for k in re.findall(r"\{(\d+)\*period\}", source.group(1))})
        found.update({edge: pin.upper() for edge in edges})
    assert sorted(found) == list(range(1, len(found) + 1))
    return [found[index] for index in sorted(found)]


def test_walk_deck_takes_the_listed_moves():
    assert deck_moves() == MOVES


def test_walk_deck_sets_and_stalls_straight_after_a_clear():
    assert MOVES[:4] == ["EN", "A", "A", "EN"]


# Waveform files

def test_waveforms_read_by_name():
    text = " time v(a) v(z)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n"
    assert run.read_waveforms(text, ["v(z)"]) == {"time": [0.0, 1e-9], "v(z)": [0.2, 0.4]}


@pytest.mark.parametrize("text", [
    "",
    " v(a) time\n 0 0\n 1 1\n",
    " time v(a)\n 0 0\n 1e-9\n",
    " time v(a)\n 0 0\n 1e-9 high\n",
    " time v(a)\n 0 0\n",
    " time v(a)\n 1e-9 0\n 0 0\n",
    " time v(a)\n 0 0\n 1e-9 nan\n",
    " time v(b)\n 0 0\n 1e-9 0\n",
    (CASES / "pulse_garbled.txt").read_text(),
])
def test_garbled_waveforms_fail(text):
    with pytest.raises(run.StudyError):
        run.read_waveforms(text, ["v(a)"])


# Walk

def test_walk_gives_every_arc_and_hold():
    rows = run.judge_walk(walk(), SUPPLY)
    assert len(rows) == 47
    delays = run.arc_delays(rows)
    assert set(delays) == set(run.ARCS.values())
    # input and output ramps alike, so the delay is the lag between them
    assert delays["a_rise"] == pytest.approx(300, abs=0.5) and delays["en_rise_ab"] == pytest.approx(300, abs=0.5)
    assert delays["en_fall"] == pytest.approx(400, abs=0.5) and delays["b_fall"] == pytest.approx(400, abs=0.5)
    assert run.worst_excursion(rows)["excursion_mv"] == pytest.approx(0.0, abs=1e-9)


def test_z_just_inside_its_rail_band_passes_and_just_outside_fails():
    # the last move, EN rising with A and B high, leaves Z high
    run.judge_walk(walk(z_error=-0.099 * SUPPLY), SUPPLY)
    with pytest.raises(run.StudyError):
        run.judge_walk(walk(z_error=-0.101 * SUPPLY), SUPPLY)


def test_walk_missing_a_move_fails():
    with pytest.raises(run.StudyError, match="misses"):
        run.judge_walk(walk(MOVES[:40]), SUPPLY)


def test_z_that_never_switches_fails():
    wave = walk()
    wave["v(z)"] = [0.0 for _ in wave["time"]]
    with pytest.raises(run.StudyError):
        run.judge_walk(wave, SUPPLY)


def test_z_that_clears_in_evaluation_fails():
    # A falling from en1_a1_b0_z1 must leave Z high; this Z follows a plain OR instead
    wave = walk()
    times = wave["time"]
    a, b = wave["v(a)"], wave["v(b)"]
    wave["v(z)"] = [SUPPLY if max(a[index], b[index]) > SUPPLY / 2 else 0.0 for index in range(len(times))]
    with pytest.raises(run.StudyError):
        run.judge_walk(wave, SUPPLY)


def rows_with(values, **fields):
    return [dict({"move": index + 1, "switches": False, "excursion_mv": value, "pin": "EN",
                  "rising": True, "before": (0, 1, 0, 1), "high": "A"}, **fields)
            for index, value in enumerate(values)]


@pytest.mark.parametrize("values", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_excursion_takes_the_greatest_in_either_order(values):
    assert run.worst_excursion(rows_with(values))["excursion_mv"] == 5.0
    assert run.worst_excursion(rows_with(values), run.enable_moves_with_z_high)["excursion_mv"] == 5.0


def test_excursion_filters_pick_their_moves():
    with pytest.raises(run.StudyError):
        run.worst_excursion(rows_with((3.0,)), run.rising_in_precharge)
    rising = rows_with((2.0,), pin="A", before=(0, 0, 0, 0), high="")
    assert run.worst_excursion(rising, run.rising_in_precharge)["excursion_mv"] == 2.0


def switching(pin, rising, high, delay):
    return {"switches": True, "pin": pin, "rising": rising, "high": high, "delay_ps": delay,
            "move": 1, "name": f"{pin}"}


def every_arc(delay=200.0):
    return [switching(pin, rising, high, delay) for pin, rising, high in run.ARCS]


@pytest.mark.parametrize("first, second", [(310.0, 300.0), (300.0, 310.0)])
def test_an_arc_taken_twice_keeps_the_slower_in_either_order(first, second):
    rows = every_arc() + [switching("EN", False, "", value) for value in (first, second)]
    assert run.arc_delays(rows)["en_fall"] == 310.0


def test_a_missing_or_forbidden_arc_fails():
    with pytest.raises(run.StudyError):
        run.arc_delays(every_arc()[:-1])
    with pytest.raises(run.StudyError):
        run.arc_delays(every_arc() + [switching("EN", True, "", 200.0)])


# Pulses

def pulse_wave(width_ps, z_end, pin="A", z_peak=None, tail_ns=15.0, other_moves=False):
    """A pulse of WIDTH_PS above 100 ps crossing half supply at 2 ns; Z peaks 0.5 ns after its fall, ends at Z_END."""
    rise = 2 * NS
    fall = rise + width_ps * 1e-12
    end = fall + tail_ns * NS
    times = [0.0, rise - 50e-12, rise + 50e-12, fall - 50e-12, fall + 50e-12, fall + 0.5 * NS, fall + 1 * NS, end]
    pulsed = [0.0, 0.0, SUPPLY, SUPPLY, 0.0, 0.0, 0.0, 0.0]
    peak = z_end if z_peak is None else z_peak
    z = [0.0, 0.0, 0.0, 0.0, 0.0, peak, z_end, z_end]
    still = [0.0] * len(times)
    other = [0.0, 0.0, 0.0, SUPPLY, 0.0, 0.0, 0.0, 0.0] if other_moves else still
    wave = {"time": times, "v(z)": z}
    wave[f"v({pin.lower()})"] = pulsed
    wave[f"v({'b' if pin == 'A' else 'a'})"] = other
    return wave


def test_pulse_that_sets_z_gives_its_settling_time():
    found = run.judge_pulse(pulse_wave(200, SUPPLY), SUPPLY, "A", 200)
    assert found["sets"] and found["peak_v"] == SUPPLY
    # Z crosses 90 percent of VDD on its ramp from 0.05 to 0.5 ns after the fall
    assert found["settle_ns"] == pytest.approx(0.05 + 0.45 * 0.9, rel=1e-6)


def test_pulse_on_b_is_read_from_b():
    assert run.judge_pulse(pulse_wave(200, SUPPLY, pin="B"), SUPPLY, "B", 200)["sets"]


def test_pulse_just_inside_and_outside_the_band():
    assert run.judge_pulse(pulse_wave(200, 0.901 * SUPPLY), SUPPLY, "A", 200)["sets"]
    assert not run.judge_pulse(pulse_wave(200, 0.099 * SUPPLY, z_peak=0.4), SUPPLY, "A", 200)["sets"]
    with pytest.raises(run.StudyError, match="neither set nor clear"):
        run.judge_pulse(pulse_wave(200, 0.899 * SUPPLY), SUPPLY, "A", 200)
    with pytest.raises(run.StudyError, match="neither set nor clear"):
        run.judge_pulse(pulse_wave(200, 0.101 * SUPPLY), SUPPLY, "A", 200)


def test_failing_pulse_gives_its_peak_and_return():
    found = run.judge_pulse(pulse_wave(200, 0.0, z_peak=0.5), SUPPLY, "A", 200)
    assert not found["sets"] and found["peak_v"] == 0.5
    # Z falls from 0.5 V at 0.5 ns to 0 at 1 ns and is last above 0.12 V at the sample at 0.5 ns
    assert found["back_ns"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("wave, width, what", [
    (pulse_wave(200, SUPPLY), 205, "between crossings"),
    (pulse_wave(200, SUPPLY, tail_ns=14.0), 200, "ends"),
    (pulse_wave(200, SUPPLY, other_moves=True), 200, "moved too"),
    (pulse_wave(200, SUPPLY), 0, "no width"),
])
def test_bad_pulse_runs_fail(wave, width, what):
    with pytest.raises(run.StudyError, match=what):
        run.judge_pulse(wave, SUPPLY, "A", width)


def test_pulse_with_z_high_before_it_fails():
    wave = pulse_wave(200, SUPPLY)
    wave["v(z)"] = [SUPPLY] * len(wave["time"])
    with pytest.raises(run.StudyError, match="not low"):
        run.judge_pulse(wave, SUPPLY, "A", 200)


@pytest.mark.parametrize("threshold", [97.3, 100.0, 639.9, 700.0, 2000.0])
def test_bisection_brackets_the_threshold(threshold):
    widths = []

    def sets(width):
        widths.append(width)
        return width >= threshold

    low, high = run.bisect_pulse(sets)
    assert low < threshold <= high
    # the bracket that is halved spans the last doubling
    top = run.PULSE_FIRST_PS
    while top < threshold:
        top *= 2
    span = top if top == run.PULSE_FIRST_PS else top / 2
    assert high - low == pytest.approx(span / 2 ** run.PULSE_HALVINGS)
    assert 0 not in widths


def test_bisection_with_no_setting_pulse_fails():
    with pytest.raises(run.StudyError):
        run.bisect_pulse(lambda width: False)


# Retention

def drift(shift, stop=20e-3):
    """Z held high from 1 ns, drifting down by SHIFT volts in a straight line to STOP."""
    return [0.0, 1e-9, 6e-9, stop], [SUPPLY, SUPPLY, SUPPLY, SUPPLY - shift]


def test_pause_just_past_its_band_is_found_and_just_within_is_none():
    times, z = drift(0.101 * SUPPLY)
    assert run.pause(times, z, 1e-9, SUPPLY, 20e-3) == pytest.approx(20e-3 * 0.1 / 0.101, rel=1e-3)
    times, z = drift(0.099 * SUPPLY)
    assert run.pause(times, z, 1e-9, SUPPLY, 20e-3) is None


def test_pause_of_a_run_that_stopped_early_fails():
    times, z = drift(0.0, stop=10e-3)
    with pytest.raises(run.StudyError):
        run.pause(times, z, 1e-9, SUPPLY, 20e-3)


def retention_wave(z_for=None, en_for=None):
    """Every state entered by A rising and, where it is held low, falling again, then held to 20 ms."""
    times = [0.0, 1e-9, 1.2e-9, 2e-9, 2.2e-9, 10e-9, 20e-3]
    wave = {"time": times}
    for state in run.STATES:
        en, a, b, z = run.state_levels(state)
        wave[f"v(en_{state})"] = (en_for or {}).get(state, [en * SUPPLY] * 7)
        wave[f"v(a_{state})"] = [0.0, 0.0, SUPPLY, SUPPLY] + [a * SUPPLY] * 3
        wave[f"v(b_{state})"] = [b * SUPPLY] * 7
        wave[f"v(z_{state})"] = (z_for or {}).get(state, [z * SUPPLY] * 7)
        wave[f"i(vdd_{state})"] = [-1e-9] * 7
    return wave


def test_retention_reads_each_state():
    result = run.judge_retention(retention_wave(), SUPPLY, 20e-3)
    assert all(row["settled"] and row["pause_s"] is None for row in result.values())
    assert result["en1_a0_b0_z1"]["current_na"] == pytest.approx(1.0)


def test_a_lost_state_has_a_pause():
    lost = {"en0_a1_b0_z1": [SUPPLY] * 6 + [0.0]}
    result = run.judge_retention(retention_wave(lost), SUPPLY, 20e-3)
    # A's last move is its half-supply crossing at 1.1 ns, and Z is judged from 6.1 ns on
    expected = (20e-3 - 10e-9) * 0.1 + 10e-9 - 1.1e-9
    assert result["en0_a1_b0_z1"]["pause_s"] == pytest.approx(expected, rel=1e-6)


def test_retention_with_an_input_off_its_level_fails():
    with pytest.raises(run.StudyError, match="EN is held"):
        run.judge_retention(retention_wave(en_for={"en1_a0_b0_z1": [0.0] * 7}), SUPPLY, 20e-3)


# Leakage and slopes

def leakage_figures(**changes):
    figures = {}
    for state in run.STATES:
        figures[f"leakage.{state}.current_na"] = 30.0
        figures[f"leakage.{state}.z_v"] = run.state_levels(state)[3] * SUPPLY
    figures.update(changes)
    return figures


def test_leakage_with_z_off_its_rail_or_unmeasured_fails():
    assert run.judge_leakage(leakage_figures(), SUPPLY)["en1_a0_b0_z1"] == 30.0
    with pytest.raises(run.StudyError):
        run.judge_leakage(leakage_figures(**{"leakage.en1_a0_b0_z1.z_v": 0.89 * SUPPLY}), SUPPLY)
    with pytest.raises(run.StudyError):
        run.judge_leakage(leakage_figures(**{"leakage.en0_a1_b0_z0.current_na": None}), SUPPLY)


def slope_figures(**changes):
    figures = {}
    for copy in run.SLOPE_COPIES:
        figures.update({f"slope.{copy}.before_v": SUPPLY, f"slope.{copy}.end_v": SUPPLY,
                        f"slope.{copy}.fall_low_v": 0.99 * SUPPLY, f"slope.{copy}.rise_low_v": 0.9 * SUPPLY})
    figures.update(changes)
    return figures


def test_slope_gives_each_dip_in_percent():
    result = run.judge_slope(slope_figures(), SUPPLY)
    assert result["load1_ramp31"]["rise"] == pytest.approx(10.0)
    assert result["load39_ramp2500"]["fall"] == pytest.approx(1.0)


@pytest.mark.parametrize("changes", [
    {"slope.load1_ramp31.before_v": 0.89 * SUPPLY},
    {"slope.load39_ramp290.end_v": 0.5 * SUPPLY},
    {"slope.load1_ramp290.rise_low_v": None},
])
def test_slope_with_z_off_its_rail_or_unmeasured_fails(changes):
    with pytest.raises(run.StudyError):
        run.judge_slope(slope_figures(**changes), SUPPLY)


def test_slope_with_a_copy_missing_fails():
    figures = {name: value for name, value in slope_figures().items() if "load39_ramp31" not in name}
    with pytest.raises(run.StudyError):
        run.judge_slope(figures, SUPPLY)


@pytest.mark.parametrize("first, second", [(10.0, 11.7), (11.7, 10.0)])
def test_dips_agree_within_their_share_in_either_order(first, second):
    # 1.7 points of 1.2 V is 20.4 mV, so only the share can pass them
    assert run.dips_agree(first, second, SUPPLY)
    assert not run.dips_agree(first, second + (0.1 if second > first else -0.1), SUPPLY)


def test_small_dips_agree_within_the_floor():
    # 0.24 points of 1.2 V is 2.9 mV, and 0.26 points 3.1 mV
    assert run.dips_agree(0.50, 0.74, SUPPLY)
    assert not run.dips_agree(0.50, 0.76, SUPPLY)


def test_agreement_is_relative_to_the_larger():
    assert run.agree(100.0, 102.0, 0.02)
    assert not run.agree(100.0, 102.1, 0.02)
    assert not run.agree(102.1, 100.0, 0.02)


# Schematic and its edits

def device_lines(text):
    return [line.split() for line in text.splitlines() if line[:1] == "X"]


def test_schematic_becomes_twenty_two_device_calls():
    names = [words[0] for words in device_lines(run.schematic_deck())]
    assert len(names) == 22 and {"X1", "XA", "XB", "X4", "X6", "X7", "XEN", "XKZ"} <= set(names)


def test_variants_and_faults_change_what_they_name():
    healthy = {words[0]: words for words in device_lines(run.schematic_deck())}
    for netlist, change in list(run.VARIANTS.items()) + list(run.FAULTS.items()):
        edited = {words[0]: words for words in device_lines(run.schematic_deck(netlist))}
        dropped = {"X" + name[1:] for name in change.get("drop", ())}
        assert set(healthy) - set(edited) == dropped
    narrow = {words[0]: words for words in device_lines(run.schematic_deck("narrow_kz"))}
    assert "w=0.3u" in narrow["XKZ"] and "w=0.64u" in healthy["XKZ"]
    keeper = {words[0]: words for words in device_lines(run.schematic_deck("keeper_from_n_dyn"))}
    assert keeper["XKP"][2] == keeper["XKN"][2] == "N_KEEP" and keeper["XKIN"][1:3] == ["N_KEEP", "N_DYN"]
    assert keeper["XKN"][3] == healthy["XKN"][3] == "N_FOOT"


@pytest.mark.parametrize("case, netlist", [
    ("wrong_ports.cdl", "healthy"),
    ("short_device.cdl", "healthy"),
    ("no_output_keeper.cdl", "output_keeper_deleted"),
    ("no_output_keeper.cdl", "narrow_kz"),
    ("missing.cdl", "healthy"),
])
def test_bad_schematics_fail(case, netlist):
    with pytest.raises(run.StudyError):
        run.schematic_deck(netlist, CASES / case)


def test_unknown_netlist_fails():
    with pytest.raises(run.StudyError):
        run.schematic_deck("no_keeper_at_all")


def test_wrapper_sets_corner_window_and_pulse():
    text = run.wrapper("retention", "ss_1p08V_125C", "healthy", {"width": "290p"})
    assert "mos_ss" in text and ".param supply=1.08 load=39f edge=290p period=3n" in text and ".temp 125" in text
    assert ".param stop=20m maxstep=20u" in text and ".param width=290p" in text
    fine = run.wrapper("retention_fine", "ff_1p32V_125C", "output_keeper_deleted")
    assert f".param stop={run.FINE_WINDOW_US}u maxstep=1n" in fine and "retention.sp" in fine
    pulse = run.wrapper("pulse", "tt_1p20V_27C", "healthy", {"load": "300f", "width": "97.5p"})
    assert "load=300f edge" in pulse and "39f" not in pulse and ".param width=97.5p" in pulse


def test_every_deck_the_runner_names_exists():
    decks = {deck for deck, _, _ in run.runs() + run.retention_runs()} | {"pulse"}
    for deck in decks:
        assert (STUDY / f"{'retention' if deck == 'retention_fine' else deck}.sp").is_file()
