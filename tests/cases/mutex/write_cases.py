"""Writes the mutex bench's waveform cases: python3 tests/cases/mutex/write_cases.py.

bench/ is a whole run folder of made-up straight-line waveforms with round figures, and each
other file replaces one of its waveform files. Resolution follows tau ln(4 ps / gap) from a gap
of 4 ps down to 0.3 fs, where it stops growing, and a slope of 0.3 tau above 4 ps, so a fit that
took in points far beyond 20 fs to 3 ps would miss. The decision offsets lie near -2.5 ps, so the
first request loses the arrivals in which R2 leads by 1 ps or less, as on the drawn cell.
"""
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.2
LIGHT, LARGEST = 1e-15, 300e-15
PAIRS = ("light_light", "light_largest", "largest_light", "largest_largest")
GAPS = {"100p": 100e-12, "10p": 10e-12, "1p": 1e-12, "100f": 100e-15, "10f": 10e-15, "1f": 1e-15}
HALVINGS = [f"{step:02d}" for step in range(1, 23)]
BRACKET = 100e-12

TAU = {"light_light": 35e-12, "light_largest": 36e-12, "largest_light": 37e-12, "largest_largest": 38e-12}
OFFSET = {"light_light": -2500e-15, "light_largest": -2512e-15, "largest_light": -2487.5e-15,
          "largest_largest": -2500.3e-15}
BEND = 4e-12
FLOOR = 0.3e-15
# resolution at the bend, by the winning grant's load
BASE = {"light": 500e-12, "largest": 1300e-12}

START = 0.2e-9
EDGE = 50e-12
GRANT_EDGE = 100e-12
ARRIVAL_STOP = 6.0013e-9
HANDOVER_STOP = 11.5013e-9

# the losing grant's blip in an arrival, and the old grant's tail level in a handover
BLIP = 0.0006
TAIL = {("r1_releases", "light_light"): 0.0016, ("r2_releases", "light_light"): 0.0016,
        ("r1_releases", "light_largest"): 0.0005, ("r2_releases", "light_largest"): 0.030,
        ("r1_releases", "largest_light"): 0.0343, ("r2_releases", "largest_light"): 0.0005,
        ("r1_releases", "largest_largest"): 0.0208, ("r2_releases", "largest_largest"): 0.0208}


def loads(pair):
    return pair.split("_")


def resolution(pair, lead, winner, offset=None):
    gap = max(abs(lead - (OFFSET[pair] if offset is None else offset)), FLOOR)
    base = BASE[loads(pair)[winner - 1]]
    if gap <= BEND:
        return base + TAU[pair] * math.log(BEND / gap)
    return base - 0.3 * TAU[pair] * math.log(gap / BEND)


def ramp(start, stop, low, high):
    return [(start, low), (stop, high)]


def value(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def arrival(pair, lead, blip=BLIP, grant=True, offset=None):
    """Waveforms of one pair: R1, R2, G1, G2 as point lists."""
    offset = OFFSET[pair] if offset is None else offset
    rise1 = START + max(-lead, 0.0)
    rise2 = START + max(lead, 0.0)
    requests = [ramp(rise1, rise1 + EDGE, 0.0, VDD), ramp(rise2, rise2 + EDGE, 0.0, VDD)]
    winner = 1 if lead > offset else 2
    middle = min(rise1, rise2) + EDGE / 2 + resolution(pair, lead, winner, offset)
    rising = ramp(middle - GRANT_EDGE / 2, middle + GRANT_EDGE / 2, 0.0, VDD) if grant else [(0.0, 0.0)]
    blipped = [(middle - 20e-12, 0.0), (middle, blip), (middle + 20e-12, 0.0)] if grant else [(0.0, 0.0)]
    grants = [rising, blipped] if winner == 1 else [blipped, rising]
    return requests + grants


def handover(pair, order, tail, grant=True):
    old = 1 if order == "r1_releases" else 2
    release = 5e-9
    old_request = [(START, 0.0), (START + EDGE, VDD), (release, VDD), (release + EDGE, 0.0)]
    new_request = ramp(0.6e-9, 0.6e-9 + EDGE, 0.0, VDD)
    old_grant = [(0.5e-9, 0.0), (0.6e-9, VDD), (5.2e-9, VDD), (5.4e-9, tail), (5.6e-9, tail), (5.7e-9, 0.0)]
    if not grant:
        old_grant = [(0.0, 0.0)]
    new_grant = ramp(5.5e-9, 5.7e-9, 0.0, VDD)
    if old == 1:
        return [old_request, new_request, old_grant, new_grant]
    return [new_request, old_request, new_grant, old_grant]


def write(path, signals, stop):
    """signals: {pair: [R1, R2, G1, G2]}, written as wrdata does with one time column."""
    times = sorted({0.0, stop} | {time for waves in signals.values() for wave in waves for time, _ in wave
                                  if 0.0 < time < stop})
    names = ["time"] + [f"v({signal}_{pair})" for pair in PAIRS for signal in ("r1", "r2", "g1", "g2")]
    lines = [" ".join(f"{name:<22}" for name in names)]
    for time in times:
        row = [time] + [value(wave, time) for pair in PAIRS for wave in signals[pair]]
        lines.append(" ".join(f"{number:.15e}" for number in row))
    path.write_text("\n".join(lines) + "\n")


def arrival_file(path, order, gap, changes=None):
    lead = GAPS[gap] if order == "r1_first" else -GAPS[gap]
    signals = {pair: arrival(pair, lead, **(changes or {}).get(pair, {})) for pair in PAIRS}
    write(path, signals, ARRIVAL_STOP)


def handover_file(path, order, changes=None):
    signals = {}
    for pair in PAIRS:
        change = dict((changes or {}).get(pair, {}))
        tail = change.pop("tail", TAIL[order, pair])
        signals[pair] = handover(pair, order, tail, **change)
    write(path, signals, HANDOVER_STOP)


def bisection_leads(offsets):
    """Each pair's lead in every halving, as the deck's bisection sets them: {halving: {pair: lead}}."""
    brackets = {pair: (-BRACKET, BRACKET) for pair in PAIRS}
    leads = {}
    for halving in HALVINGS:
        leads[halving] = {}
        for pair in PAIRS:
            low, high = brackets[pair]
            middle = (low + high) / 2
            leads[halving][pair] = middle
            brackets[pair] = (low, middle) if middle > offsets[pair] else (middle, high)
    return leads


def bisection_files(folder, offsets, rounded=()):
    """The bisection's waveform files and runs lines; pairs in rounded get leads cut to six digits."""
    lines = []
    for halving, leads in bisection_leads(offsets).items():
        file = f"mutex_bisection_{halving}.txt"
        signals = {}
        for pair, lead in leads.items():
            applied = float(f"{lead:.6G}") if pair in rounded else lead
            signals[pair] = arrival(pair, applied, offset=offsets[pair])
            lines.append(f"bisection {halving} {pair} {lead:.6G} {file}")
        write(folder / file, signals, ARRIVAL_STOP)
    return lines


def runs_file(folder, bisection_lines):
    runs = ["vdd 1.2", "loads 1e-15 3e-13", "kind case pair lead_s file"]
    for order in ("r1_first", "r2_first"):
        for gap, seconds in GAPS.items():
            lead = seconds if order == "r1_first" else -seconds
            runs += [f"arrival {order}_{gap} {pair} {lead:.6G} mutex_arrival_{order}_{gap}.txt" for pair in PAIRS]
    for order in ("r1_releases", "r2_releases"):
        runs += [f"handover {order} {pair} - mutex_handover_{order}.txt" for pair in PAIRS]
    (folder / "mutex_runs.txt").write_text("\n".join(runs + bisection_lines) + "\n")


def main():
    bench = HERE / "bench"
    bench.mkdir(exist_ok=True)
    for order in ("r1_first", "r2_first"):
        for gap in GAPS:
            arrival_file(bench / f"mutex_arrival_{order}_{gap}.txt", order, gap)
    for order in ("r1_releases", "r2_releases"):
        handover_file(bench / f"mutex_handover_{order}.txt", order)
    runs_file(bench, bisection_files(bench, OFFSET))

    # overlap just over and just under 10 percent of 1.2 V, 1 fF on G1 and 300 fF on G2
    handover_file(HERE / "handover_just_over.txt", "r2_releases", {"light_largest": {"tail": 0.1206}})
    handover_file(HERE / "handover_just_under.txt", "r2_releases", {"light_largest": {"tail": 0.1194}})
    # 6 and 4 percent, one in the first file the runs list and one in the last
    arrival_file(HERE / "arrival_six_pct.txt", "r1_first", "100p", {"light_light": {"blip": 0.072}})
    arrival_file(HERE / "arrival_four_pct.txt", "r1_first", "100p", {"light_light": {"blip": 0.048}})
    handover_file(HERE / "handover_six_pct.txt", "r2_releases", {"light_largest": {"tail": 0.072}})
    handover_file(HERE / "handover_four_pct.txt", "r2_releases", {"light_largest": {"tail": 0.048}})
    # neither grant rises where one must
    arrival_file(HERE / "arrival_no_grant.txt", "r1_first", "1f", {"light_light": {"grant": False}})
    handover_file(HERE / "handover_no_grant.txt", "r1_releases", {"largest_light": {"grant": False}})

    # a letter O for a zero, and a row one field short
    lines = (bench / "mutex_arrival_r2_first_1f.txt").read_text().splitlines()
    lines[5] = lines[5].replace("0e+00", "Oe+00", 1)
    (HERE / "garbled.txt").write_text("\n".join(lines) + "\n")
    lines = (bench / "mutex_arrival_r2_first_1f.txt").read_text().splitlines()
    lines[7] = lines[7].rsplit(" ", 1)[0]
    (HERE / "short_row.txt").write_text("\n".join(lines) + "\n")
    lines = (bench / "mutex_bisection_07.txt").read_text().splitlines()
    lines[3] = lines[3].replace("e-", "e_", 1)
    (HERE / "garbled_bisection.txt").write_text("\n".join(lines) + "\n")

    # largest_largest's offset at +150 ps, past the bracket, so that G2 wins every halving
    never = HERE / "never_flips"
    never.mkdir(exist_ok=True)
    runs_file(never, bisection_files(never, dict(OFFSET, largest_largest=150e-12)))
    # light_largest's leads applied with six digits only, as if the deck had dropped the trim
    rounded = HERE / "trim_lost"
    rounded.mkdir(exist_ok=True)
    runs_file(rounded, bisection_files(rounded, OFFSET, rounded=("light_largest",)))


if __name__ == "__main__":
    main()
