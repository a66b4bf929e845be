"""Writes the grant-loads bench's cases: python3 tests/cases/grant_loads/write_cases.py.

bench/ is a whole run folder of made-up straight-line waveforms, and case.lib a small Liberty
of ub_mutex2_1 with the bench's eight arcs on a 2 by 3 index. Each written delay is case.lib's
value at the run's slew and the output's own load, times one plus the error that ERRORS gives
it. The slews lie on the index, so that value needs only a straight line between two loads. The
other files replace one waveform file of bench/ or stand for case.lib.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.2
PAIRS = {"light_largest": (1e-15, 300e-15), "largest_light": (300e-15, 1e-15), "fifo": (5e-15, 40e-15)}
FAST, SLOW = 18.6e-12, 2507.4e-12
LEAD = 1e-9
SETTLE = 8e-9
GRANT_EDGE = 100e-12

# The walk of benches/grant_loads.sp: the request that moves, its new level, and the grants after it
WALK = [("r1", 1, (1, 0)), ("r2", 1, (1, 0)), ("r1", 0, (0, 1)), ("r1", 1, (0, 1)),
        ("r2", 0, (1, 0)), ("r1", 0, (0, 0)), ("r2", 1, (0, 1)), ("r2", 0, (0, 0))]

# Liberty index in ns and pF, and each arc's delays in ns by (slot, grant)
SLEW_INDEX = (0.0186, 2.5074)
LOAD_INDEX = (0.001, 0.039, 0.3)
TABLES = {
    (0, "g1"): ("G1", "R1", "!R2", "cell_rise", [[0.40, 0.50, 1.30], [0.70, 0.80, 1.60]]),
    (2, "g1"): ("G1", "R1", "R2", "cell_fall", [[0.19, 0.23, 0.45], [0.72, 0.76, 0.98]]),
    (2, "g2"): ("G2", "R1", "R2", "cell_rise", [[0.56, 0.73, 1.85], [1.10, 1.26, 2.38]]),
    (4, "g1"): ("G1", "R2", "R1", "cell_rise", [[0.50, 0.60, 1.20], [0.90, 1.10, 2.00]]),
    (4, "g2"): ("G2", "R2", "R1", "cell_fall", [[0.19, 0.23, 0.46], [0.72, 0.76, 0.99]]),
    (5, "g1"): ("G1", "R1", "!R2", "cell_fall", [[0.18, 0.22, 0.45], [0.69, 0.73, 0.95]]),
    (6, "g2"): ("G2", "R2", "!R1", "cell_rise", [[0.42, 0.54, 1.30], [0.74, 0.86, 1.62]]),
    (7, "g2"): ("G2", "R2", "!R1", "cell_fall", [[0.19, 0.22, 0.45], [0.69, 0.73, 0.96]]),
}

# Errors of the written cell against case.lib by (slot, grant, pair, slew). The Liberty's delay
# is 8 percent above the cell's on one handover, 3 percent past the limit, and 6 percent below
# on another, 1 percent past it.
ERRORS = {(2, "g2", "light_largest", FAST): 1 / 1.08 - 1, (4, "g1", "fifo", SLOW): 1 / 0.94 - 1}
# the same two arcs with the sizes swapped
SWAPPED = {(2, "g2", "light_largest", FAST): 1 / 1.06 - 1, (4, "g1", "fifo", SLOW): 1 / 0.92 - 1}


def liberty_delay(slot, grant, slew, load):
    """case.lib's delay in seconds at an index slew, on a straight line between the loads either side."""
    rows = TABLES[slot, grant][4]
    row = rows[SLEW_INDEX.index(round(slew * 1e9, 4))]
    load_pf = load * 1e12
    for low, high, below, above in zip(LOAD_INDEX, LOAD_INDEX[1:], row, row[1:]):
        if low <= load_pf <= high:
            return (below + (above - below) * (load_pf - low) / (high - low)) * 1e-9
    raise ValueError(f"load {load} lies off the index")


def value(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def slot_length(slew):
    return slew / 0.6 + SETTLE


def waves(slew, errors, changes=None, driven=None):
    """{column: points} of one run. changes maps (pair, grant, slot) to {"level": volts} or {"moves": False}, and
    driven gives the requests another slew than the run's."""
    ramp = (driven or slew) / 0.6
    slot = slot_length(slew)
    requests = {"r1": [(0.0, 0.0)], "r2": [(0.0, 0.0)]}
    grants = {(pair, grant): [(0.0, 0.0)] for pair in PAIRS for grant in ("g1", "g2")}
    before = (0, 0)
    for number, (request, level, after) in enumerate(WALK):
        start = LEAD + number * slot
        requests[request] += [(start, (1 - level) * VDD), (start + ramp, level * VDD)]
        middle = start + ramp / 2
        for pair, loads in PAIRS.items():
            for index, grant in enumerate(("g1", "g2")):
                if before[index] == after[index]:
                    continue
                change = (changes or {}).get((pair, grant, number), {})
                if change.get("moves") is False:
                    continue
                delay = liberty_delay(number, grant, slew, loads[index])
                delay *= 1 + errors.get((number, grant, pair, slew), 0.0)
                points = grants[pair, grant]
                old, new = points[-1][1], change.get("level", after[index] * VDD)
                if old == new:
                    continue
                crossing = middle + delay
                share = (VDD / 2 - old) / (new - old)
                points += [(crossing - share * GRANT_EDGE, old), (crossing + (1 - share) * GRANT_EDGE, new)]
        before = after
    columns = {"v(r1)": requests["r1"], "v(r2)": requests["r2"]}
    for pair in PAIRS:
        for grant in ("g1", "g2"):
            columns[f"v({grant}_{pair})"] = grants[pair, grant]
    return columns, LEAD + len(WALK) * slot + 100e-12


def write_run(path, slew, errors=None, changes=None, driven=None):
    """One run as wrdata writes it with one time column and vector names."""
    columns, stop = waves(slew, ERRORS if errors is None else errors, changes, driven)
    times = sorted({0.0, stop} | {time for points in columns.values() for time, _ in points if 0.0 < time < stop})
    lines = [" ".join(f"{name:<24}" for name in ["time", *columns])]
    for time in times:
        lines.append(" ".join(f"{number:.15e}" for number in [time] + [value(points, time) for points in columns.values()]))
    path.write_text("\n".join(lines) + "\n")


def runs_file(folder, slews=(FAST, SLOW)):
    lines = ["vdd 1.2", "pair light_largest 1E-15 3E-13", "pair largest_light 3E-13 1E-15", "pair fifo 5E-15 4E-14",
             "slew_s lead_s slot_s file"]
    lines += [f"{slew:.6G} {LEAD:.6G} {slot_length(slew):.6G} grant_loads_run{number}.txt"
              for number, slew in enumerate(slews, start=1)]
    (folder / "grant_loads_runs.txt").write_text("\n".join(lines) + "\n")


def numbers(values):
    return ", ".join(f"{number:g}" for number in values)


def library(time_unit="1ns", time_scale=1.0, thresholds=50, cell="ub_mutex2_1", drop=(), garble=None):
    """case.lib, or a variant: another time unit, other delay thresholds, another cell name, arcs
    left out by (slot, grant), or one table's first number garbled."""
    lines = ["library (case) {", "  delay_model : table_lookup;", f"  time_unit : \"{time_unit}\";",
             "  voltage_unit : \"1V\";", "  capacitive_load_unit (1, pf);"]
    for kind in ("input", "output"):
        lines += [f"  {kind}_threshold_pct_rise : {thresholds};", f"  {kind}_threshold_pct_fall : {thresholds};"]
    for edge in ("rise", "fall"):
        lines += [f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["  slew_derate_from_library : 1;", "  lu_table_template (delay_slew_load) {",
              "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
              f"    index_1 (\"{numbers([slew * time_scale for slew in SLEW_INDEX])}\");", f"    index_2 (\"{numbers(LOAD_INDEX)}\");", "  }",
              f"  cell ({cell}) {{"]
    for pin in ("G1", "G2"):
        lines += [f"    pin ({pin}) {{", "      direction : output;"]
        for key, (output, related, when, kind, rows) in TABLES.items():
            if output != pin or key in drop:
                continue
            texts = [numbers([number * time_scale for number in row]) for row in rows]
            if key == garble:
                texts[0] = texts[0].replace("0", "O", 1)
            lines += ["      timing () {", f"        related_pin : \"{related}\";", f"        when : \"{when}\";",
                      f"        {kind} (delay_slew_load) {{",
                      "          values ( " + ", ".join(f"\"{text}\"" for text in texts) + " );", "        }", "      }"]
        lines.append("    }")
    return "\n".join(lines + ["  }", "}"]) + "\n"


def main():
    bench = HERE / "bench"
    bench.mkdir(exist_ok=True)
    write_run(bench / "grant_loads_run1.txt", FAST)
    write_run(bench / "grant_loads_run2.txt", SLOW)
    runs_file(bench)
    (HERE / "case.lib").write_text(library())

    # the two errors with their sizes swapped, so that the slow run holds the worst
    write_run(HERE / "run1_swapped.txt", FAST, SWAPPED)
    write_run(HERE / "run2_swapped.txt", SLOW, SWAPPED)

    # fifo's G2 rises in slot 2 to just over and just under 90 percent of VDD, and light_largest's
    # G1 falls in slot 2 to just under and just over 10 percent
    write_run(HERE / "high_just_over.txt", FAST, changes={("fifo", "g2", 2): {"level": 0.91 * VDD}})
    write_run(HERE / "high_just_under.txt", FAST, changes={("fifo", "g2", 2): {"level": 0.89 * VDD}})
    write_run(HERE / "low_just_under.txt", FAST, changes={("light_largest", "g1", 2): {"level": 0.09 * VDD}})
    write_run(HERE / "low_just_over.txt", FAST, changes={("light_largest", "g1", 2): {"level": 0.11 * VDD}})
    # largest_light's G1 never rises in slot 0
    write_run(HERE / "no_grant.txt", FAST, changes={("largest_light", "g1", 0): {"moves": False}})
    # the slow run driven at 1263 ps, while the runs file says 2507.4 ps
    write_run(HERE / "wrong_slew.txt", SLOW, driven=1263e-12)
    # a letter O for a zero in the fifth sample
    lines = (bench / "grant_loads_run1.txt").read_text().splitlines()
    lines[5] = lines[5].replace("0e", "Oe", 1)
    (HERE / "garbled.txt").write_text("\n".join(lines) + "\n")

    (HERE / "case_ps.lib").write_text(library(time_unit="1ps", time_scale=1000))
    (HERE / "case_no_arc.lib").write_text(library(drop=[(2, "g2")]))
    (HERE / "case_no_cell.lib").write_text(library(cell="ub_mutex2_2"))
    (HERE / "case_garbled.lib").write_text(library(garble=(4, "g1")))
    (HERE / "case_thresholds.lib").write_text(library(thresholds=40))


if __name__ == "__main__":
    main()
