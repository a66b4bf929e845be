"""Writes the pchb bench's cases: python3 tests/cases/pchb/write_cases.py.

bench/ is a whole run folder of made-up straight-line waveforms at 1.2 V with the deck's window,
a token that laps the ring every 4.4 ns, and each other .txt file replaces its waveform file.
Every edge is a 100 ps ramp centred on its half-VDD time, so the reader's times are exact.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent

VDD = 1.2
RELEASE = 1e-9
STOP = 121e-9
EDGE = 100e-12

# Stage 1 first turns valid 0.35 ns after the release, stage 2 follows 1.4 ns after stage 1 and
# stage 0 1.5 ns after stage 2. Each stage stays valid for 2.2 ns. Stage 0 holds the reset's
# token until 2.2 ns.
FIRST = 1.35e-9
TO_STAGE_2 = 1.4e-9
TO_STAGE_0 = 2.9e-9
WIDTH = 2.2e-9
RESET_TOKEN_END = 2.2e-9
PERIOD = 4.4e-9

COLUMNS = ("v(reset)", "v(out0_t)", "v(out0_f)", "v(out1_t)", "v(out1_f)", "v(out2_t)", "v(out2_f)")


def laps(periods):
    """Stage 1's valid times, one a lap, from FIRST with the given gaps."""
    starts = [FIRST]
    for period in periods:
        starts.append(starts[-1] + period)
    return starts


def regular(stop=STOP):
    """Gaps of PERIOD for as long as the run lasts."""
    count = int((stop - FIRST) / PERIOD) + 2
    return [PERIOD] * count


def phases(starts, widths=None, values=None, offsets=None):
    """{stage: [(rail, rise, fall)]} for a token that enters stage 1 at each start.

    Stage 1 carries t on even laps and f on odd ones, stage 2 the other value (the crossed link)
    and stage 0 stage 2's. WIDTHS and VALUES replace stage 1's width and value on chosen laps,
    OFFSETS adds to stage 1's rise on chosen laps.
    """
    widths, values, offsets = widths or {}, values or {}, offsets or {}
    found = {"out0": [("t", None, RESET_TOKEN_END)], "out1": [], "out2": []}
    for lap, start in enumerate(starts):
        value = values.get(lap, "t" if lap % 2 == 0 else "f")
        other = "f" if value == "t" else "t"
        rise = start + offsets.get(lap, 0.0)
        found["out1"].append((value, rise, rise + widths.get(lap, WIDTH)))
        found["out2"].append((other, start + TO_STAGE_2, start + TO_STAGE_2 + WIDTH))
        found["out0"].append((other, start + TO_STAGE_0, start + TO_STAGE_0 + WIDTH))
    return found


def rail_points(spans):
    """Breakpoints of one rail, high over each (rise, fall); a rise of None is high from time 0."""
    spans = sorted(spans, key=lambda span: -1.0 if span[0] is None else span[0])
    points = [(0.0, VDD if spans and spans[0][0] is None else 0.0)]
    for rise, fall in spans:
        if rise is not None:
            points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD)]
        points += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return points


def value(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write(path, found, stop=STOP, dropped=(), extra=None):
    """Each stage's phases as a wrdata file with one time column and vector names.

    EXTRA: {column: points} that replace a column's waveform.
    """
    columns = {"v(reset)": [(0.0, VDD), (RELEASE, VDD), (RELEASE + EDGE, 0.0)]}
    for stage, spans in found.items():
        for rail in ("t", "f"):
            columns[f"v({stage}_{rail})"] = rail_points([(rise, fall) for own, rise, fall in spans if own == rail])
    columns.update(extra or {})
    names = [name for name in COLUMNS if name not in dropped]
    # on a femtosecond grid, so that no two rows print the same time
    times = sorted({0.0, stop} | {round(time * 1e15) / 1e15 for points in columns.values() for time, _ in points
                                  if 0.0 < time < stop})
    lines = [" ".join(f"{name:<18}" for name in ["time"] + names)]
    for time in times:
        lines.append(" ".join(f"{number:.10e}" for number in [time] + [value(columns[name], time) for name in names]))
    path.write_text("\n".join(lines) + "\n")


def ring_file(folder):
    lines = [f"vdd {VDD}", f"release {RELEASE:g}", f"stop {STOP:g}", "waves pchb_waves.txt"]
    (folder / "pchb_ring.txt").write_text("\n".join(lines) + "\n")


def main():
    bench = HERE / "bench"
    bench.mkdir(exist_ok=True)
    ring_file(bench)
    write(bench / "pchb_waves.txt", phases(laps(regular())))

    # 8 gaps of 6 ns and 16 of 3 ns, slow ones first and last; the token then stops in stage 0
    write(HERE / "slow_first.txt", phases(laps([6e-9] * 8 + [3e-9] * 16)))
    write(HERE / "slow_last.txt", phases(laps([3e-9] * 16 + [6e-9] * 8)))

    # the window's last quarter starts at 91 ns: the last cycle ends 10 ps inside it or 10 ps before it
    gaps = [PERIOD] * 19
    last = laps(gaps)[-1] + WIDTH
    write(HERE / "last_inside.txt", phases(laps(gaps[:-1] + [PERIOD + 91.01e-9 - last])))
    write(HERE / "last_outside.txt", phases(laps(gaps[:-1] + [PERIOD + 90.99e-9 - last])))

    # A last cycle whose rail is back below 30 percent of VDD 10 ps before the run's end counts,
    # one that gets there 10 ps after the end does not. The ramp takes 20 ps from half VDD to 30 percent.
    starts = laps(regular())
    inside = [start for start in starts if start + WIDTH < STOP - 1e-9]
    write(HERE / "end_inside.txt", phases(inside + [STOP - 30e-12 - WIDTH]))
    write(HERE / "end_outside.txt", phases(inside + [STOP - 10e-12 - WIDTH]))

    # a runt on stage 1's f rail between two laps, reaching 0.65 of VDD, is no cycle
    found = phases(starts)
    runt = starts[3] + WIDTH + 1e-9
    points = rail_points([(rise, fall) for own, rise, fall in found["out1"] if own == "f"])
    points = sorted(points + [(runt, 0.0), (runt + 0.2e-9, 0.65 * VDD), (runt + 0.4e-9, 0.0)])
    write(HERE / "runt.txt", found, extra={"v(out1_f)": points})

    # stalls: no lap at all, and laps that stop at 60 ns
    write(HERE / "stalled_at_reset.txt", {"out0": [("t", None, STOP + 1e-9)], "out1": [], "out2": []})
    write(HERE / "stalled_late.txt", phases([start for start in starts if start < 60e-9]))

    # broken rings: both rails of stage 2 high at once, a value that does not flip, stage 1 full at the release
    broken = phases(starts)
    rail, rise, fall = broken["out2"][5]
    broken["out2"].append(("f" if rail == "t" else "t", rise + 0.5e-9, fall - 0.5e-9))
    write(HERE / "both_high.txt", broken)
    write(HERE / "same_value.txt", phases(starts, values={5: "t"}))
    write(HERE / "busy_at_release.txt", phases(starts, offsets={0: -0.6e-9}))

    # files that cannot be read: a letter O for a zero, a missing column, an early end, nothing
    write(HERE / "no_column.txt", phases(starts), dropped=("v(out1_f)",))
    write(HERE / "short_run.txt", phases(starts), stop=100e-9)
    lines = (bench / "pchb_waves.txt").read_text().splitlines()
    lines[6] = lines[6].replace("0e+00", "Oe+00", 1)
    (HERE / "garbled.txt").write_text("\n".join(lines) + "\n")
    (HERE / "empty.txt").write_text("")


if __name__ == "__main__":
    main()
