"""Draw Z of the four domino stages under growing glitches, from a run of run.py, as an SVG."""
import argparse
import html
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import run as study  # noqa: E402
from figures import StudyError  # noqa: E402

OUTPUT = study.REPOSITORY / "doc/studies/domino_variants_glitch.svg"

# window in ns and in shares of VDD, panel size and margins in px
FIRST_NS, LAST_NS = 2.8, 8.3
LOWEST, HIGHEST = -0.2, 1.05
PANEL_WIDTH, PANEL_HEIGHT = 230, 150
LEFT, TOP, GAP_X, GAP_Y, BOTTOM = 70, 60, 30, 70, 80
# a point is dropped where the trace passes within this many px of the line that skips it
TOLERANCE_PX = 0.4
# from the lowest glitch to the highest
COLOURS = ("#c6dbef", "#9ecae1", "#6baed6", "#4292c6", "#2171b5", "#08519c", "#08306b", "#000000")


def simplify(points, tolerance=TOLERANCE_PX):
    """POINTS with those dropped that lie within TOLERANCE of the chord around them (Douglas-Peucker)."""
    if len(points) < 3:
        return list(points)
    keep = [False] * len(points)
    keep[0] = keep[-1] = True
    spans = [(0, len(points) - 1)]
    while spans:
        first, last = spans.pop()
        (x1, y1), (x2, y2) = points[first], points[last]
        length = ((x2 - x1) ** 2 + (y2 - y1) ** 2) ** 0.5
        worst, where = -1.0, None
        for index in range(first + 1, last):
            x, y = points[index]
            if length == 0:
                distance = ((x - x1) ** 2 + (y - y1) ** 2) ** 0.5
            else:
                distance = abs((x2 - x1) * (y1 - y) - (x1 - x) * (y2 - y1)) / length
            if distance > worst:
                worst, where = distance, index
        if where is not None and worst > tolerance:
            keep[where] = True
            spans += [(first, where), (where, last)]
    return [point for point, kept in zip(points, keep) if kept]


def load(work):
    """plot.json of the run in WORK and each grid run's waveform, by corner and height."""
    try:
        data = json.loads((Path(work) / "plot.json").read_text())
    except OSError as error:
        raise StudyError(f"cannot read plot.json in {work}: {error}") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"plot.json in {work} is garbled: {error}") from None
    if set(data) != set(study.CORNERS):
        raise StudyError(f"plot.json holds corners {sorted(data)}, not {sorted(study.CORNERS)}")
    waves = {}
    for corner, entry in data.items():
        if entry.get("stages") != list(study.STAGES) or len(entry.get("runs", ())) != len(study.GRID):
            raise StudyError(f"plot.json: {corner} does not hold the study's stages and {len(study.GRID)} runs")
        for run in entry["runs"]:
            try:
                text = Path(run["file"]).read_text()
            except OSError as error:
                raise StudyError(f"cannot read {run['file']}: {error}") from None
            waves[(corner, run["height"])] = study.dor2.read_waveforms(text, study.WAVEFORMS["glitch"][1])
    return data, waves


def draw(data, waves):
    corners = list(study.CORNERS)
    width = LEFT + len(study.STAGES) * (PANEL_WIDTH + GAP_X)
    height = TOP + len(corners) * (PANEL_HEIGHT + GAP_Y) + BOTTOM - GAP_Y
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="11">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{LEFT}" y="22" font-size="14">Z under a {study.GLITCH_BASE_PS} ps triangular glitch on A '
             f'while each stage waits to evaluate (1 fF on Z)</text>',
             f'<text x="{LEFT}" y="40">Glitch heights k/8 of VDD, k = 1 to 8; dashed: 10 percent of VDD from VSS; '
             f'shaded: the glitch. Schematics, from python3 studies/domino_variants/run.py</text>']
    for row, corner in enumerate(corners):
        entry = data[corner]
        supply = entry["supply"]
        for column, stage in enumerate(study.STAGES):
            x0 = LEFT + column * (PANEL_WIDTH + GAP_X)
            y0 = TOP + row * (PANEL_HEIGHT + GAP_Y)

            def x_of(seconds):
                return x0 + (seconds * 1e9 - FIRST_NS) / (LAST_NS - FIRST_NS) * PANEL_WIDTH

            def y_of(volts):
                return y0 + PANEL_HEIGHT - (volts / supply - LOWEST) / (HIGHEST - LOWEST) * PANEL_HEIGHT

            start = study.GLITCH_START_NS * 1e-9
            parts.append(f'<rect x="{x_of(start):.1f}" y="{y0}" width="{x_of(start + study.GLITCH_BASE_PS * 1e-12) - x_of(start):.1f}" '
                         f'height="{PANEL_HEIGHT}" fill="#eeeeee"/>')
            parts.append(f'<rect x="{x0}" y="{y0}" width="{PANEL_WIDTH}" height="{PANEL_HEIGHT}" fill="none" stroke="#555"/>')
            for share in (-study.RAIL_SHARE, study.RAIL_SHARE):
                band = y_of(share * supply)
                parts.append(f'<line x1="{x0}" y1="{band:.1f}" x2="{x0 + PANEL_WIDTH}" y2="{band:.1f}" stroke="#c00" '
                             f'stroke-dasharray="4 3"/>')
            for index, run in enumerate(entry["runs"]):
                wave = waves[(corner, run["height"])]
                points = [(x_of(moment), y_of(value)) for moment, value in zip(wave["time"], wave[f"v(z_{stage})"])
                          if FIRST_NS <= moment * 1e9 <= LAST_NS]
                if any(not y0 <= y <= y0 + PANEL_HEIGHT for _, y in points):
                    raise StudyError(f"{corner} {stage}: Z leaves the panel's range")
                path = " ".join(f"{x:.1f},{y:.1f}" for x, y in simplify(points))
                parts.append(f'<polyline points="{path}" fill="none" stroke="{COLOURS[index]}" stroke-width="1.2"/>')
            survived = entry["survived"][stage]
            parts.append(f'<text x="{x0}" y="{y0 - 8}">{html.escape(stage)}, survives {survived:.3f} V</text>')
            for volts in (0, supply):
                parts.append(f'<text x="{x0 - 4}" y="{y_of(volts) + 4:.1f}" text-anchor="end">{volts:.2f}</text>')
            for nanoseconds in range(3, 9):
                x = x_of(nanoseconds * 1e-9)
                parts.append(f'<line x1="{x:.1f}" y1="{y0 + PANEL_HEIGHT}" x2="{x:.1f}" y2="{y0 + PANEL_HEIGHT + 4}" stroke="#555"/>')
                parts.append(f'<text x="{x:.1f}" y="{y0 + PANEL_HEIGHT + 16}" text-anchor="middle">{nanoseconds}</text>')
        parts.append(f'<text x="14" y="{TOP + row * (PANEL_HEIGHT + GAP_Y) + PANEL_HEIGHT / 2:.0f}" '
                     f'transform="rotate(-90 14 {TOP + row * (PANEL_HEIGHT + GAP_Y) + PANEL_HEIGHT / 2:.0f})" '
                     f'text-anchor="middle">{corner}, Z (V)</text>')
    bottom = TOP + len(corners) * (PANEL_HEIGHT + GAP_Y) - GAP_Y
    parts.append(f'<text x="{LEFT + len(study.STAGES) * (PANEL_WIDTH + GAP_X) / 2:.0f}" y="{bottom + 34}" '
                 f'text-anchor="middle">time (ns)</text>')
    for index, colour in enumerate(COLOURS):
        x = LEFT + index * 70
        parts.append(f'<line x1="{x}" y1="{bottom + 56}" x2="{x + 20}" y2="{bottom + 56}" stroke="{colour}" stroke-width="2"/>')
        parts.append(f'<text x="{x + 24}" y="{bottom + 60}">{index + 1}/8 VDD</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the run's folder, as run.py printed it")
    parser.add_argument("--out", type=Path, default=OUTPUT, help=f"SVG to write (default {OUTPUT})")
    arguments = parser.parse_args(argv)
    try:
        data, waves = load(arguments.work)
    except StudyError as error:
        print(f"domino variants plot: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(draw(data, waves))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
