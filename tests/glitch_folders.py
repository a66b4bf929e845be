"""Run folders as a glitch deck writes them, from cell models that fail above a threshold."""
from ubod.benches import glitch

FULL = 1.2
STEP = FULL / 256
WINDOW = (6.5e-9, 7e-9, 12.3e-9)


def write_folder(folder, prefix, thresholds, edit=None, extra=()):
    """A run folder as a glitch deck writes it, for cases of one output each that fail above their threshold.

    thresholds maps each case to its figure name, the height it first fails at and its rail. Extra
    lines go at the end of the runs file.
    """
    state_from, start, stop = WINDOW
    lines = [f"vdd {FULL}", f"window {state_from} {start} {stop}"]
    cases = list(thresholds.items())
    for name, (cell, threshold, rail) in cases:
        lines.append(f"case {name} {cell} z{rail}_a0 A up Z={rail}")
    results = {name: glitch.bisect(lambda height, limit=threshold: height < limit, FULL)
               for name, (_, threshold, _) in cases}
    for run in range(glitch.HALVINGS + 1):
        header = ["time"]
        columns = []
        for name, (cell, threshold, rail) in cases:
            if run >= len(results[name].tried):
                continue
            height, passed = results[name].tried[run]
            level = rail * FULL
            moved = level if passed else abs(FULL - level)
            header += [f"v(z_{name})", f"v(a_{name})"]
            columns.append(([level, level, level, moved, moved], [0, 0, height, 0, 0]))
            lines.append(f"height {run} {name} {height:.10g}")
        times = [state_from, start, start + 150e-12, start + 300e-12, stop]
        rows = [" ".join(header)]
        for index, time in enumerate(times):
            values = [f"{time:.6e}"]
            for output, pin in columns:
                values += [f"{output[index]:.6e}", f"{pin[index]:.6e}"]
            rows.append(" ".join(values))
        (folder / f"{prefix}_run_{run}.txt").write_text("\n".join(rows) + "\n")
        lines.append(f"run {run} {prefix}_run_{run}.txt")
    (folder / f"{prefix}_runs.txt").write_text("\n".join(lines + list(extra)) + "\n")
    if edit:
        edit(folder)
    return results
