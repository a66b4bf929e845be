"""The characteriser's pulse search on written results, without ngspice."""
import pytest

from ubod.characterise import cells, decks, liberty, pulses
from ubod.characterise.run import RunError

DOR2 = cells.cell("ub_dor2_1")
PULSE_A = DOR2.pulses[0]
TT = decks.Corner("tt_1p20V_27C", "tt", 1.2, 27)


def crossings(points, level):
    """Times at which a PWL passes LEVEL, by straight lines between its points."""
    found = []
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if (v1 - level) * (v2 - level) < 0:
            found.append(t1 + (level - v1) * (t2 - t1) / (v2 - v1))
    return found


# Pulse shape

@pytest.mark.parametrize("width", [20e-12, 290e-12, 1e-9])
def test_half_swing_crossings_lie_width_apart(width):
    points = pulses.shape(1e-9, width, 174e-12, 1.2, 1)
    rise, fall = crossings(points, 0.6)
    assert fall - rise == pytest.approx(width, rel=1e-9)


def test_narrow_pulse_turns_short_of_the_rail():
    ramp = decks.ramp(174e-12)
    points = pulses.shape(0.0, ramp / 2, 174e-12, 1.2, 1)
    peak = max(volts for _, volts in points)
    assert peak == pytest.approx(1.2 * 0.75)


def test_low_pulse_starts_high():
    points = pulses.shape(0.0, 1e-9, 18.6e-12, 1.2, 0)
    assert points[0][1] == 1.2 and min(volts for _, volts in points) == 0.0


# Search

def test_least_working_width_in_order():
    widths = [1e-12, 2e-12, 4e-12, 8e-12]
    assert pulses.least(widths, [False, False, True, True]) == (2e-12, 4e-12)


def test_least_working_width_in_reverse_order():
    widths = [8e-12, 4e-12, 2e-12, 1e-12]
    assert pulses.least(widths, [True, True, False, False]) == (2e-12, 4e-12)


def test_no_working_width_fails():
    with pytest.raises(RunError, match="no pulse"):
        pulses.least([1e-12, 2e-12], [False, False])


def test_narrowest_working_fails():
    with pytest.raises(RunError, match="narrowest"):
        pulses.least([1e-12, 2e-12], [True, True])


def test_failure_between_working_widths_fails():
    with pytest.raises(RunError, match="between"):
        pulses.least([1e-12, 2e-12, 4e-12, 8e-12], [False, True, False, True])


def test_fine_sweep_lies_inside_its_bracket():
    steps = pulses.fine(10e-12, 20e-12)
    assert len(steps) == pulses.FINE_STEPS - 1
    assert all(10e-12 < width < 20e-12 for width in steps)
    assert steps == tuple(sorted(steps))


def test_width_is_the_least_working_one_times_the_margin():
    trials = {pulses.Trial(PULSE_A, slew, width): width >= 40e-12 for slew in pulses.SLEWS for width in (20e-12, 30e-12, 40e-12, 50e-12)}
    trials |= {pulses.Trial(DOR2.pulses[1], slew, width): width >= 30e-12 for slew in pulses.SLEWS for width in (20e-12, 30e-12, 40e-12)}
    found = pulses.widths(DOR2, trials)
    assert found[PULSE_A] == pytest.approx([pulses.MARGIN * 40e-12] * len(pulses.SLEWS))
    assert found[DOR2.pulses[1]] == pytest.approx([pulses.MARGIN * 30e-12] * len(pulses.SLEWS))


def test_margin_leaves_the_disturbed_run_below_the_threshold():
    """signoff runs a pulse 30 percent short; it must fall below the least working width found."""
    step = 2 ** (1 / pulses.FINE_STEPS)
    assert 0.7 * pulses.MARGIN * step < 1


# Reading the runs

def text_for(trials, ends):
    return "\n".join(f"p{number}_end_z = {volts}" for number, volts in enumerate(ends))


def test_output_at_its_level_worked_and_between_the_rails_did_not():
    trials = [pulses.Trial(PULSE_A, 18.6e-12, width) for width in (10e-12, 20e-12, 40e-12)]
    found = pulses.worked(DOR2, TT, trials, text_for(trials, [0.0, 0.7, 1.195]))
    assert [found[trial] for trial in trials] == [False, False, True]


def test_missing_measure_fails():
    trials = [pulses.Trial(PULSE_A, 18.6e-12, width) for width in (10e-12, 20e-12)]
    with pytest.raises(RunError, match="no value"):
        pulses.worked(DOR2, TT, trials, text_for(trials, [0.0]))


def test_garbled_measure_fails():
    trials = [pulses.Trial(PULSE_A, 18.6e-12, 10e-12)]
    with pytest.raises(RunError, match="unparsed"):
        pulses.worked(DOR2, TT, trials, "p0_end_z = 1.2O")


# The pulses and their Liberty

def test_dor2_pulses_are_high_pulses_in_evaluation_that_set_z():
    assert [(pulse.pin, pulse.when(DOR2), pulse.level(DOR2), pulse.expected(DOR2)) for pulse in DOR2.pulses] == [
        ("A", "!B&EN", 1, (1,)), ("B", "!A&EN", 1, (1,))]


def test_pulse_that_moves_nothing_fails():
    still = pulses.Pulse("A", (0, 0, 0), (0,))
    with pytest.raises(RunError, match="moves no output"):
        still.expected(DOR2)


def test_liberty_bounds_a_high_pulse_with_rise_constraint():
    lines = liberty.pulse_groups(DOR2, "A", {PULSE_A: [1e-10] * len(pulses.SLEWS)})
    text = "\n".join(lines)
    assert "timing_type : min_pulse_width;" in text and 'when : "!B&EN";' in text
    assert "rise_constraint (pulse_slew)" in text and "fall_constraint" not in text
    assert liberty.pulse_groups(DOR2, "EN", {PULSE_A: [1e-10] * len(pulses.SLEWS)}) == []
