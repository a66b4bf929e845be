"""PCHB ring bench: handshake cycles of a ring of ub_dor2_1 stages, counted on one stage's output rail pair."""
import sys
from dataclasses import dataclass
from pathlib import Path

from .waves import BenchError, parse_number, post_script, read_waves, text_lines

RING_FILE = "pchb_ring.txt"
KEYS = ("vdd", "release", "stop", "waves")

# Each stage's output rail pair, as benches/pchb.sp names the nets, and the stage whose cycles count
STAGES = ("out0", "out1", "out2")
COUNTED = "out1"
RAILS = ("t", "f")

# A rail turns high once it passes 70 percent of VDD and low once it passes 30 percent, and the
# edge is timed where it crossed half VDD. A runt that turns back between the two is no edge, and
# a cycle counts only once its rail is back below 30 percent inside the run.
HIGH = 0.7
LOW = 0.3
HALF = 0.5

# The ring has stalled unless the counted stage completes a cycle in the window's last quarter.
LAST_PART = 0.25


@dataclass(frozen=True)
class Ring:
    vdd: float
    release_s: float
    stop_s: float
    waves: str

    @property
    def window_s(self):
        return self.stop_s - self.release_s


@dataclass(frozen=True)
class Token:
    """One valid phase of a rail pair: the rail that carried it, when it turned valid and neutral again."""
    rail: str
    start_s: float
    end_s: float | None


@dataclass(frozen=True)
class Count:
    cycles: int
    period_s: float
    shortest_s: float
    longest_s: float
    first_s: float
    last_end_s: float


# What the deck wrote


def read_ring(path):
    """VDD, the reset's release, the run's end and the waveform file, each given once."""
    found = {}
    for number, line in enumerate(text_lines(path), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in KEYS:
            raise BenchError(f"{path} line {number} is not one of {', '.join(KEYS)} with a value: {line!r}")
        if fields[0] in found:
            raise BenchError(f"{path} gives {fields[0]} twice")
        found[fields[0]] = fields[1]
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise BenchError(f"{path} gives no {', '.join(missing)}")

    vdd = parse_number(found["vdd"], "vdd")
    release = parse_number(found["release"], "release")
    stop = parse_number(found["stop"], "stop")
    if vdd <= 0:
        raise BenchError(f"vdd {vdd} is not positive")
    if not 0 <= release < stop:
        raise BenchError(f"the window from {release:g} s to {stop:g} s is empty")
    if Path(found["waves"]).name != found["waves"]:
        raise BenchError(f"{path} names waveform file {found['waves']!r} outside the run folder")
    return Ring(vdd, release, stop, found["waves"])


def column(stage, rail):
    return f"v({stage}_{rail})"


# Edges and cycles

def edges(times, values, vdd):
    """(time, rising) of each edge of one rail, from low, timed at its half-VDD crossing."""
    found = []
    high = values[0] >= HALF * vdd
    crossed = None
    for index in range(1, len(times)):
        before, value = values[index - 1], values[index]
        threshold = HALF * vdd
        if (before < threshold <= value) or (before >= threshold > value):
            crossed = times[index - 1] + (times[index] - times[index - 1]) * (threshold - before) / (value - before)
        if not high and value >= HIGH * vdd:
            high = True
            found.append((crossed, True))
        elif high and value <= LOW * vdd:
            high = False
            found.append((crossed, False))
    return found


def tokens(times, true_rail, false_rail, vdd, stage):
    """The valid phases of a rail pair in time order. Both rails valid at once is an error."""
    merged = sorted([(time, rising, "t") for time, rising in edges(times, true_rail, vdd)]
                    + [(time, rising, "f") for time, rising in edges(times, false_rail, vdd)])
    high = [rail for rail, values in (("t", true_rail), ("f", false_rail)) if values[0] >= HALF * vdd]
    if len(high) == 2:
        raise BenchError(f"both rails of {stage} are high at {times[0] * 1e9:.4f} ns")
    valid = high[0] if high else None
    start = None
    found = []
    for time, rising, rail in merged:
        if rising:
            if valid is not None:
                raise BenchError(f"both rails of {stage} are high at {time * 1e9:.4f} ns")
            valid, start = rail, time
        else:
            found.append(Token(rail, start, time))
            valid = None
    if valid is not None:
        found.append(Token(valid, start, None))
    return found


def count(found, ring, stage=COUNTED):
    """Cycles of the counted stage that start and end inside the window, and their mean period."""
    early = [token for token in found if token.start_s is None or token.start_s < ring.release_s]
    if early:
        raise BenchError(f"{stage} is not empty at the reset's release, {ring.release_s * 1e9:.4g} ns")
    for earlier, later in zip(found, found[1:]):
        if earlier.rail == later.rail:
            raise BenchError(f"{stage}'s token kept its value from one lap to the next, on rail {later.rail} at "
                             f"{later.start_s * 1e9:.4f} ns; the crossed link flips it on every lap")

    done = [token for token in found if token.end_s is not None and token.end_s <= ring.stop_s]
    if not done:
        raise BenchError(f"the ring stalled: {stage} completed no cycle after the reset's release")
    last_part = ring.stop_s - LAST_PART * ring.window_s
    if done[-1].end_s < last_part:
        raise BenchError(f"the ring stalled: {stage}'s last cycle ended at {done[-1].end_s * 1e9:.4f} ns, "
                         f"before the window's last quarter from {last_part * 1e9:.4f} ns")
    if len(done) < 2:
        raise BenchError(f"{stage} completed a single cycle, which gives no period")
    periods = [later.start_s - earlier.start_s for earlier, later in zip(done, done[1:])]
    mean = (done[-1].start_s - done[0].start_s) / (len(done) - 1)
    return Count(len(done), mean, min(periods), max(periods), done[0].start_s, done[-1].end_s)


def judge(folder):
    """The counted stage's cycles, after checking that no stage ever holds both rails high."""
    ring = read_ring(Path(folder) / RING_FILE)
    names = [column(stage, rail) for stage in STAGES for rail in RAILS]
    times, waves = read_waves(Path(folder) / ring.waves, names)
    if times[-1] < ring.stop_s * (1 - 1e-9):
        raise BenchError(f"the run ends at {times[-1] * 1e9:.6g} ns, before the window closes at "
                         f"{ring.stop_s * 1e9:.6g} ns")
    found = {stage: tokens(times, waves[column(stage, "t")], waves[column(stage, "f")], ring.vdd, stage)
             for stage in STAGES}
    return ring, count(found[COUNTED], ring)


# Report

def report(folder):
    ring, result = judge(folder)
    return "\n".join([
        f"cycles = {result.cycles}",
        f"cycle_ps = {result.period_s * 1e12:.2f}",
        f"pchb: {COUNTED} completed {result.cycles} cycles in the {ring.window_s * 1e9:.6g} ns window from the "
        f"reset's release at {ring.release_s * 1e9:.6g} ns",
        f"pchb: its first cycle started at {result.first_s * 1e9:.4f} ns and its last ended at "
        f"{result.last_end_s * 1e9:.4f} ns",
        f"pchb: periods from {result.shortest_s * 1e12:.2f} ps to {result.longest_s * 1e12:.2f} ps, "
        f"the token's value flipping on every lap",
    ]) + "\n"


def main(argv=None):
    return post_script(argv, "pchb", report)


if __name__ == "__main__":
    sys.exit(main())
