"""Noise bench: the highest 300 ps input glitch each cell survives in every held state.

python3 -m ubod.benches.noise --deck benches/noise.sp writes the deck, and python3 -m ubod.benches.noise
(the bench's post script) reads a run folder and prints CELL_glitch_v for each cell, which signoff
names noise.CELL_glitch_v.
"""
import sys
from pathlib import Path

from . import glitch
from .waves import BenchError, post_script

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches/noise.sp"
PREFIX = "noise"

CELLS = ("ub_c2_1", "ub_ac2p_1", "ub_mutex2_1", "ub_dc2_1", "ub_dor2_1")

# the kit-cell loops of the kit bench, each with the function of the cell it stands for
LOOPS = (("ub_c2_kit", "ub_c2_1", "tests/cases/kit/ub_c2_kit.spice"),
         ("ub_ac2p_kit", "ub_ac2p_1", "tests/cases/kit/ub_ac2p_kit.spice"))

HEAD = """
* Written by python3 -m ubod.benches.noise --deck benches/noise.sp. Edit the generator, not this file.
* Every case enters its state through single input moves from a start that decides the outputs,
* one edge of 290 ps a slot, the characteriser's 174 ps slew. The glitch then rises and falls
* on one input in 150 ps each way, and each output carries 1 fF, the lightest Liberty load,
* where the cell is quickest to follow it. The kit-cell loops run the same cases for comparison.

* signoff drops the kit's netlist and supplies the kit cells as extracted, like our cells.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"""


def case_list(root=ROOT):
    found = []
    for name in CELLS:
        found += glitch.cell_cases(root, name)
    for loop, function, path in LOOPS:
        found += glitch.cell_cases(root, function, subckt=loop, ports_file=Path(root) / path, figure=loop)
    return found


def write_deck(path=DECK, root=ROOT):
    head = [HEAD] + [f".include $ROOT/{file}" for _, _, file in LOOPS]
    text = glitch.deck("noise bench: the highest 300 ps glitch every cell survives in every held state",
                       case_list(root), PREFIX, head=head)
    Path(path).write_text(text)


def report(folder):
    full, found = glitch.results(folder, PREFIX)
    picked = glitch.worst(found)
    missing = [name for name in CELLS + tuple(loop for loop, _, _ in LOOPS) if name not in picked]
    if missing:
        raise BenchError(f"no case of {', '.join(missing)}")
    lines = [f"{cell}_glitch_v = {result.low:.4f}" for cell, (record, result) in picked.items()]
    lines += [f"worst {glitch.describe(record, result)}" for record, result in picked.values()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    return post_script(argv, "noise", report, write_deck)


if __name__ == "__main__":
    sys.exit(main())
