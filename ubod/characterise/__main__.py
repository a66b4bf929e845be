"""python3 -m ubod.characterise liberty|verilog CELL... : Liberty at each corner, or Verilog from the typical one."""
import argparse
import sys
import time
from pathlib import Path

from . import cells, decks, liberty, pulses, tables, verilog
from .run import RunError, cores
from .run import pool as run_pool

ROOT = decks.ROOT
TYPICAL = "tt_1p20V_27C"


def build_liberty(names, corner_names, out, workers, extracted, work, lefs):
    chosen = [cells.cell(name) for name in names]
    corners = [decks.corner(name) for name in corner_names]

    # an old library must not outlive a failed run
    for corner in corners:
        (out / f"ubod_{corner.name}.lib").unlink(missing_ok=True)

    jobs, plans = [], []
    for corner in corners:
        for cell in chosen:
            netlist = extracted / f"{cell.name}.spice"
            folder = work / cell.name / corner.name
            runs, timed = tables.timed_job(cell, corner, netlist, folder)
            states, leaky = tables.leakage_job(cell, corner, netlist, folder)
            plans.append((cell, corner, runs, states, len(jobs)))
            jobs += [timed, leaky]
    # The coarse pulse sweeps run beside the timed decks, and the fine ones across the steps they find.
    keys = [(cell, corner) for corner in corners for cell in chosen if cell.pulses]
    coarse = {(cell.name, corner.name): pulses.coarse_trials(cell) for cell, corner in keys}
    texts = run_pool(jobs + pulse_jobs(keys, coarse, extracted, work, "coarse"), workers)
    found = pulse_results(keys, coarse, texts[len(jobs):])
    fine = {(cell.name, corner.name): pulses.fine_trials(cell, found[cell.name, corner.name]) for cell, corner in keys}
    found = pulse_results(keys, fine, run_pool(pulse_jobs(keys, fine, extracted, work, "fine"), workers))
    widths = {key: pulses.widths(cells.cell(key[0]), results) for key, results in found.items()}
    groups = {}
    for cell, corner, runs, states, at in plans:
        result = tables.assemble(cell, corner, runs, texts[at], states, texts[at + 1])
        lef = lefs / f"{cell.name}.lef"
        groups.setdefault(corner.name, []).extend(liberty.cell_group(cell, result, lef, widths.get((cell.name, corner.name))))
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        (out / f"ubod_{corner.name}.lib").write_text(liberty.library(corner, [groups[corner.name]]))
        print(f"wrote {out / f'ubod_{corner.name}.lib'}")


def pulse_jobs(keys, trials, extracted, work, word):
    return [(pulses.deck(cell, corner, extracted / f"{cell.name}.spice", trials[cell.name, corner.name]),
             work / cell.name / corner.name / f"pulses_{word}") for cell, corner in keys]


def pulse_results(keys, trials, texts):
    return {(cell.name, corner.name): pulses.worked(cell, corner, trials[cell.name, corner.name], text)
            for (cell, corner), text in zip(keys, texts)}


def build_verilog(names, lib, out):
    library = liberty.read(lib)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = cells.cell(name)
        path = out / f"{name}.v"
        path.write_text(verilog.model(cell, library, TYPICAL))
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("view", choices=["liberty", "verilog"])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", default="tt_1p20V_27C,ss_1p08V_125C,ff_1p32V_125C")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--lib", type=Path, default=ROOT / f"build/lib/ubod_{TYPICAL}.lib")
    parser.add_argument("--workers", type=int, default=cores())
    parser.add_argument("--extracted", type=Path, default=ROOT / "build/extracted")
    parser.add_argument("--lef-dir", type=Path, default=ROOT / "build/lef")
    parser.add_argument("--work", type=Path, default=ROOT / "build/char", help="one folder a deck, under CELL/CORNER")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.view == "liberty":
            build_liberty(args.cells, args.corners.split(","), args.out, args.workers, args.extracted, args.work, args.lef_dir)
        else:
            build_verilog(args.cells, args.lib, args.out)
    except (RunError, decks.DeckError, cells.CellError, liberty.LibertyError, verilog.VerilogError, ValueError, OSError) as error:
        print(f"ubod.characterise: {error}", file=sys.stderr)
        return 1
    print(f"{args.view} done in {time.monotonic() - started:.1f} s on {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
