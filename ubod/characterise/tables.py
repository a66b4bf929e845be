"""Characterise one cell at one corner: run its decks and turn the measures into tables."""
import dataclasses
from pathlib import Path

from . import decks
from .run import RunError, measures, pool

# outputs must end each run this close to their rails, as a share of VDD
SETTLED = 0.01


@dataclasses.dataclass
class Arc:
    pin: str
    related: str
    edge: int  # 1 where the output rises
    when: str
    sense: str  # positive_unate where the output moves the way the related pin does
    delay: list  # [slew][load], seconds
    slew: list
    energy: list  # joules, shared among the outputs that move, the load's C VDD^2 taken out of a rising one


@dataclasses.dataclass
class Result:
    cell: str
    corner: object
    arcs: list
    input_energy: dict  # {(pin, when): {edge: [joules at each slew]}}
    capacitance: dict  # {pin: {edge: farads}}
    leakage: dict  # {when: watts}


def run_names(number, event):
    names = ["qvdd", "ivdd", "qpin", "ipin", *(f"end_{decks.node(output)}" for output in event.outputs)]
    for output in event.switching:
        names += [f"delay_{decks.node(output)}", f"slew_{decks.node(output)}"]
    return [f"r{number}_{name}" for name in names]


def when(cell, vector, state):
    levels = [*zip(cell.inputs, vector), *zip(cell.outputs, state)]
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
        for output, level in zip(cell.outputs, run.event.state_after):
            ended = value[f"end_{decks.node(output)}"]
            if abs(ended - level * vdd) > SETTLED * vdd:
                raise RunError(f"{cell.name} at {corner.name}: {output} ends at {ended:.4g} V, not {level * vdd:g} V, "
                               f"after {run.event.label} at slew {run.slew:.3g} s, load {run.load:.3g} F")
        _, edge, end = run.times()
        window = end - edge
        value["supply"] = -vdd * (value["qvdd"] - value["ivdd"] * window)
        value["charge"] = abs(value["qpin"])
        for name, figure in value.items():
            if name.startswith(("delay_", "slew_")) and figure <= 0:
                raise RunError(f"{cell.name} at {corner.name}: {name.replace('_', ' of ')} {figure:.4g} s is not positive "
                               f"for {run.event.label}")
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
        grid = [[points[event, slew, load] for load in decks.LOADS] for slew in decks.SLEWS]
        moving = event.switching
        rising = sum(moving.values())
        energy = [[(value["supply"] - rising * load * vdd ** 2) / len(moving) for value, load in zip(row, decks.LOADS)]
                  for row in grid]
        for output, level in moving.items():
            out = decks.node(output)
            sense = "positive_unate" if level == event.edge else "negative_unate"
            arcs.append(Arc(output, event.pin, level, event.side, sense,
                            [[value[f"delay_{out}"] for value in row] for row in grid],
                            [[value[f"slew_{out}"] for value in row] for row in grid], energy))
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
    expected = [f"s{number}_{kind}" for number in range(len(states)) for kind in ("power", *map(decks.node, cell.outputs))]
    found = measures(text, expected)
    leakage = {}
    for number, (vector, state) in enumerate(states):
        for output, level in zip(cell.outputs, state):
            held = found[f"s{number}_{decks.node(output)}"]
            if abs(held - level * corner.vdd) > SETTLED * corner.vdd:
                raise RunError(f"{cell.name} at {corner.name}: the leakage state {when(cell, vector, state)} lost its level "
                               f"on {output} ({held:.4g} V)")
        power = found[f"s{number}_power"]
        if power <= 0:
            raise RunError(f"{cell.name} at {corner.name}: leakage {power:.4g} W in state {when(cell, vector, state)} is not positive")
        leakage[when(cell, vector, state)] = power
    return leakage
