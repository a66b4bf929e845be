"""Characterise one cell at one corner: run its decks and turn the measures into tables."""
import dataclasses
from pathlib import Path

from . import decks
from .run import RunError, measures, pool

# Z must end each run this close to its rail, as a share of VDD
SETTLED = 0.01


@dataclasses.dataclass
class Arc:
    pin: str
    related: str
    edge: int  # 1 where Z rises
    when: str
    delay: list  # [slew][load], seconds
    slew: list
    energy: list  # joules, the load's C VDD^2 taken out of a rising Z


@dataclasses.dataclass
class Result:
    cell: str
    corner: object
    arcs: list
    input_energy: dict  # {(pin, when): {edge: [joules at each slew]}}
    capacitance: dict  # {pin: {edge: farads}}
    leakage: dict  # {when: watts}


def run_names(number, event):
    names = ["qvdd", "ivdd", "qpin", "ipin", "zend"]
    if event.z_before != event.z_after:
        names += ["delay", "slew"]
    return [f"r{number}_{name}" for name in names]


def when(cell, vector, z):
    levels = [*zip(cell.inputs, vector), (cell.output, z)]
    return "&".join(("" if level else "!") + name for name, level in levels)


def timed_job(cell, corner, netlist, folder):
    runs = decks.timed_runs(cell)
    return runs, (decks.timed_deck(cell, corner, netlist, runs), Path(folder) / "timed")


def leakage_job(cell, corner, netlist, folder):
    states = sorted(cell.states())
    return states, (decks.leakage_deck(cell, corner, netlist, states), Path(folder) / "leakage")


def read_timed(cell, corner, runs, text):
    expected = [name for number, run in enumerate(runs) for name in run_names(number, run.event)]
    found = measures(text, expected)
    vdd, points = corner.vdd, {}
    for number, run in enumerate(runs):
        value = {name.split("_", 1)[1]: found[name] for name in run_names(number, run.event)}
        rail = run.event.z_after * vdd
        if abs(value["zend"] - rail) > SETTLED * vdd:
            raise RunError(f"{cell.name} at {corner.name}: Z ends at {value['zend']:.4g} V, not {rail:g} V, "
                           f"after {run.event.label} at slew {run.slew:.3g} s, load {run.load:.3g} F")
        _, edge, end = run.times()
        window = end - edge
        value["supply"] = -vdd * (value["qvdd"] - value["ivdd"] * window)
        value["charge"] = abs(value["qpin"])
        for kind in ("delay", "slew"):
            if kind in value and value[kind] <= 0:
                raise RunError(f"{cell.name} at {corner.name}: {kind} {value[kind]:.4g} s is not positive for {run.event.label}")
        points[run.event, run.slew, run.load] = value
    return points


def characterise(cell, corner, netlist, folder, workers=None):
    """Tables of the cell at the corner, from two decks run side by side."""
    runs, timed = timed_job(cell, corner, netlist, folder)
    states, leaky = leakage_job(cell, corner, netlist, folder)
    texts = pool([timed, leaky], workers)
    return assemble(cell, corner, runs, texts[0], states, texts[1])


def assemble(cell, corner, runs, timed_text, states, leakage_text):
    points = read_timed(cell, corner, runs, timed_text)
    vdd = corner.vdd
    arcs = []
    for event in cell.arcs():
        rising = event.z_after
        grid = [[points[event, slew, load] for load in decks.LOADS] for slew in decks.SLEWS]
        arcs.append(Arc(cell.output, event.pin, rising, event.side,
                        [[value["delay"] for value in row] for row in grid],
                        [[value["slew"] for value in row] for row in grid],
                        [[value["supply"] - rising * load * vdd ** 2 for value, load in zip(row, decks.LOADS)] for row in grid]))
    input_energy = {}
    for event in cell.quiet():
        energies = [points[event, slew, decks.LOADS[0]]["supply"] for slew in decks.SLEWS]
        input_energy.setdefault((event.pin, event.side), {})[event.edge] = energies
    capacitance = {}
    for event in cell.events():
        value = points.get((event, decks.SLEWS[0], decks.LOADS[0]))
        if value:
            capacitance.setdefault(event.pin, {}).setdefault(event.edge, []).append(value["charge"] / vdd)
    capacitance = {pin: {edge: sum(values) / len(values) for edge, values in edges.items()} for pin, edges in capacitance.items()}
    leakage = read_leakage(cell, corner, states, leakage_text)
    return Result(cell.name, corner, arcs, input_energy, capacitance, leakage)


def read_leakage(cell, corner, states, text):
    expected = [f"s{number}_{kind}" for number in range(len(states)) for kind in ("power", "z")]
    found = measures(text, expected)
    leakage = {}
    for number, (vector, z) in enumerate(states):
        level = found[f"s{number}_z"]
        if abs(level - z * corner.vdd) > SETTLED * corner.vdd:
            raise RunError(f"{cell.name} at {corner.name}: the leakage state {when(cell, vector, z)} lost its level ({level:.4g} V)")
        power = found[f"s{number}_power"]
        if power <= 0:
            raise RunError(f"{cell.name} at {corner.name}: leakage {power:.4g} W in state {when(cell, vector, z)} is not positive")
        leakage[when(cell, vector, z)] = power
    return leakage
