"""Writes the kit bench's cases: python3 tests/cases/kit/write_cases.py.

Each case is a kit_arcs.txt over the whole Liberty index with made-up round figures. Ours
takes half the kit loop's delay and 0.4 of its internal energy, except where a case says
otherwise, and main() says what each file holds.
"""
from pathlib import Path

from ubod.benches.kit import CELLS, HEADER
from ubod.characterise.decks import LOADS, SLEWS

HERE = Path(__file__).resolve().parent

VDD = 1.2
ARCS = {name: cell.arcs for name, cell in CELLS.items()}
FIRST, LAST = (SLEWS[0], LOADS[0]), (SLEWS[-1], LOADS[-1])

LEAKAGE = 1e-9
WINDOW = 6e-9
KIT_DELAY = 200e-12
KIT_ENERGY = 10e-15


def record(cell, dut, arc, slew, load, delay_ratio=0.5, energy_ratio=0.4, z_miss=0.0):
    """One line; energy is internal, so the supply adds leakage and, on a rising Z, the load's share."""
    rising = arc.endswith("_rise")
    ours = dut == "ours"
    delay = KIT_DELAY * (delay_ratio if ours else 1.0)
    energy = KIT_ENERGY * (energy_ratio if ours else 1.0)
    start, end = (0.0, VDD - z_miss) if rising else (VDD, z_miss)
    supply = energy + LEAKAGE * WINDOW + (load * VDD * (end - start) if rising else 0.0)
    return f"{cell} {dut} {arc} {slew:g} {load:g} {delay:g} {supply:.10g} {LEAKAGE:g} {WINDOW:g} {start:g} {end:.6g}"


def lines(cells, special=None, drop=None, edit=None):
    """Every record in the deck's order; special maps (cell, arc, slew, load) to ours's ratios and Z miss."""
    special = special or {}
    found = [f"vdd {VDD}", HEADER]
    for slew in SLEWS:
        for cell in cells:
            for arc in ARCS[cell]:
                for load in LOADS:
                    for dut in ("ours", "kit"):
                        if drop == (cell, dut, arc, slew, load):
                            continue
                        options = special.get((cell, arc, slew, load), {}) if dut == "ours" else {}
                        found.append(record(cell, dut, arc, slew, load, **options))
    if edit:
        found = edit(found)
    return found


def write(name, found):
    (HERE / name).write_text("".join(line + "\n" for line in found))


def main():
    both = ("ub_c2_1", "ub_ac2p_1")

    # worst at the index's first point, next worst at its last
    write("worst_first.txt", lines(["ub_c2_1"], {
        ("ub_c2_1", "a_rise", *FIRST): {"delay_ratio": 0.9, "energy_ratio": 0.8},
        ("ub_c2_1", "b_fall", *LAST): {"delay_ratio": 0.85, "energy_ratio": 0.75},
    }))
    # worst at the index's last point, next worst at its first
    write("worst_last.txt", lines(["ub_c2_1"], {
        ("ub_c2_1", "a_rise", *FIRST): {"delay_ratio": 1.05, "energy_ratio": 0.7},
        ("ub_c2_1", "b_fall", *LAST): {"delay_ratio": 1.1},
        ("ub_c2_1", "b_rise", *LAST): {"energy_ratio": 0.8},
    }))
    # worst at the slowest slew and a middle load, next worst at the fastest slew and the same load
    write("worst_slow_slew.txt", lines(["ub_c2_1"], {
        ("ub_c2_1", "b_rise", SLEWS[0], LOADS[1]): {"delay_ratio": 1.02},
        ("ub_c2_1", "b_rise", SLEWS[-1], LOADS[1]): {"delay_ratio": 1.08},
    }))

    # Z ends its heaviest rise just inside and just outside 2 percent of VDD
    write("z_just_settled.txt", lines(["ub_c2_1"], {
        ("ub_c2_1", "a_rise", *LAST): {"energy_ratio": 0.6, "z_miss": 0.0199 * VDD}}))
    write("z_not_settled.txt", lines(["ub_c2_1"], {
        ("ub_c2_1", "a_rise", *LAST): {"energy_ratio": 0.6, "z_miss": 0.0201 * VDD}}))

    # a slew just inside and just outside the reader's match to the index
    def slew_moved(factor):
        def edit(found):
            target = f"ub_c2_1 ours a_fall {SLEWS[1]:g} {LOADS[2]:g} "
            index = next(number for number, line in enumerate(found) if line.startswith(target))
            found[index] = found[index].replace(f" {SLEWS[1]:g} ", f" {SLEWS[1] * factor:.8g} ", 1)
            return found
        return edit
    write("slew_just_on.txt", lines(["ub_c2_1"], edit=slew_moved(1 + 0.9e-4)))
    write("slew_just_off.txt", lines(["ub_c2_1"], edit=slew_moved(1 + 1.1e-4)))

    # a load just outside the match, below its index point
    def load_moved(found):
        target = f"ub_c2_1 kit b_rise {SLEWS[3]:g} {LOADS[3]:g} "
        index = next(number for number, line in enumerate(found) if line.startswith(target))
        found[index] = found[index].replace(f" {LOADS[3]:g} ", f" {LOADS[3] * (1 - 1.1e-4):.8g} ", 1)
        return found
    write("load_just_off.txt", lines(["ub_c2_1"], edit=load_moved))

    # inputs that must fail
    write("missing_point.txt", lines(["ub_c2_1"], drop=("ub_c2_1", "kit", "b_fall", *LAST)))
    write("garbled.txt", lines(["ub_c2_1"], edit=lambda found: found[:9] + [
        found[9].replace(" 2e-10 ", " 2e-1O ")] + found[10:]))
    write("repeated.txt", lines(["ub_c2_1"], edit=lambda found: found + [found[5]]))
    write("empty.txt", [])

    # ub_ac2p_1 beside ub_c2_1, whose worse ratios must stay its own
    worse_c2 = {("ub_c2_1", "b_fall", *FIRST): {"delay_ratio": 1.2}, ("ub_c2_1", "b_rise", *FIRST): {"energy_ratio": 0.9}}
    write("ac2p_worst_first.txt", lines(both, {
        **worse_c2, ("ub_ac2p_1", "a_rise", *FIRST): {"delay_ratio": 0.9, "energy_ratio": 0.8}}))
    worse_c2 = {("ub_c2_1", "a_rise", *LAST): {"delay_ratio": 1.2, "energy_ratio": 0.9}}
    write("ac2p_worst_last.txt", lines(both, {
        **worse_c2, ("ub_ac2p_1", "a_fall_p1", *LAST): {"delay_ratio": 1.1},
        ("ub_ac2p_1", "p_rise", *LAST): {"energy_ratio": 0.8}}))
    write("ac2p_missing_point.txt", lines(both, drop=("ub_ac2p_1", "kit", "a_fall_p1", *LAST)))
    write("ac2p_foreign_arc.txt", lines(both, edit=lambda found: found + [
        record("ub_ac2p_1", "ours", "b_rise", *FIRST)]))


if __name__ == "__main__":
    main()
