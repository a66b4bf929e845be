"""ngspice decks for one cell at one corner: every timed run in one deck, the leakage states in another."""
import dataclasses
import re
import tomllib
from pathlib import Path

from ..rules import kit_file

ROOT = Path(__file__).resolve().parents[2]
LIMITS = [ROOT / "signoff/ubod.limits.toml", ROOT / "signoff/ubod_corners.limits.toml"]
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ["ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi", "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi"]

# 5 by 5 index from the kit's 7 by 7 one, in seconds and farads
SLEWS = (18.6e-12, 174e-12, 640.8e-12, 1263e-12, 2507.4e-12)
LOADS = (1e-15, 39e-15, 108e-15, 180e-15, 300e-15)

# input edges: straight ramps whose 20 to 80 percent part is the slew
RAMP_PER_SLEW = 1 / 0.6
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8

# set-up edges before the timed one
QUICK_SLEW = SLEWS[0]
START = 0.2e-9

OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"

# print step and largest time step; against a 0.5 ps step these moved delays by 0.2 percent and slews by 1.1 percent
STEP, LARGEST = 10e-12, 50e-12


class DeckError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners():
    """The corners of the specification, from the locked limits files."""
    found = {}
    for path in LIMITS:
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    return found


def corner(name):
    known = corners()
    if name not in known:
        raise DeckError(f"no corner {name}; the limits name {', '.join(known)}")
    return known[name]


def ports(netlist, cell):
    """Port order of the cell's .subckt line."""
    if not netlist.exists():
        raise DeckError(f"{netlist} is missing; run make to extract {cell}")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist.read_text())
    if not match:
        raise DeckError(f"{netlist} has no .subckt {cell}")
    return match[1].split()


def ramp(slew):
    return slew * RAMP_PER_SLEW


def settle(load):
    """Time allowed for the output to settle at a load: generous for the ss corner at 300 fF."""
    return 2e-9 + 40 * load / 1e-12 * 1e-9


@dataclasses.dataclass(frozen=True)
class Run:
    """One transient: walk the event's path with quick edges, then move its pin at the slew."""

    event: object
    slew: float
    load: float

    def times(self):
        """(set-up edge starts, timed edge start, end)."""
        step = settle(self.load)
        setups = [START + at * step for at in range(len(self.event.path) - 1)]
        edge = START + (len(self.event.path) - 1) * step
        return setups, edge, edge + ramp(self.slew) + step

    def sources(self, vdd):
        """{input: PWL points as text}."""
        setups, edge, end = self.times()
        path = self.event.path + (self.event.after,)
        starts = setups + [edge]
        found = {}
        for at, pin in enumerate(self.event.inputs):
            level = path[0][at]
            points = [(0.0, level)]
            for step, start in enumerate(starts):
                new = path[step + 1][at]
                if new != level:
                    length = ramp(self.slew if step == len(starts) - 1 else QUICK_SLEW)
                    points += [(start, level), (start + length, new)]
                    level = new
            points.append((end + 1e-9, level))
            found[pin] = " ".join(f"{time:.6e} {volts * vdd:.6g}" for time, volts in points)
        return found


def timed_runs(cell):
    runs = [Run(event, slew, load) for event in cell.arcs() for slew in SLEWS for load in LOADS]
    runs += [Run(event, slew, LOADS[0]) for event in cell.quiet() for slew in SLEWS]
    return runs


def header(corner, netlist):
    return [f".lib \"{kit_file(MODELS)}\" mos_{corner.process}", f".temp {corner.temp:g}", f".include \"{netlist}\""]


def spiceinit():
    return "\n".join(["set num_threads=1", *(f"osdi {kit_file(path)}" for path in OSDI)]) + "\n"


def node(port):
    return port.lower()


def timed_deck(cell, corner, netlist, runs):
    """Every run of the cell at the corner, each followed by its measures. Every output takes the run's load."""
    order = ports(netlist, cell.name)
    supplies = {"VDD": corner.vdd, "VSS": 0.0}
    missing = [port for port in [*cell.inputs, *cell.outputs, *supplies] if port not in order]
    if missing:
        raise DeckError(f"{netlist}: {cell.name} has no port {', '.join(missing)}")
    lines = [f"* {cell.name} at {corner.name}: delay, slew, energy and pin charge", *header(corner, netlist),
             f"xdut {' '.join(map(node, order))} {cell.name}",
             *(f"v{node(port)} {node(port)} 0 {volts:g}" for port, volts in supplies.items()),
             *(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs),
             *(f"cload_{node(output)} {node(output)} 0 1f" for output in cell.outputs), f".option {OPTIONS}", ".control"]
    for number, run in enumerate(runs):
        event, vdd = run.event, corner.vdd
        _, edge, end = run.times()
        pin, rising = node(event.pin), event.edge
        lines += [f"alter @v{node(name)}[pwl] = [ {points} ]" for name, points in run.sources(vdd).items()]
        lines += [f"alter cload_{node(output)} = {run.load:.6g}" for output in cell.outputs]
        lines.append(f"tran {STEP:.4g} {end + STEP:.6g} 0 {LARGEST:.4g}")
        word = "rise" if rising else "fall"
        after = f"td={edge:.6e}"
        prefix = f"r{number}_"
        for output, level in event.switching.items():
            out, out_word = node(output), "rise" if level else "fall"
            first, second = (LOWER, UPPER) if level else (UPPER, LOWER)
            lines += [f"meas tran {prefix}delay_{out} trig v({pin}) val={MIDDLE * vdd:.6g} {word}=1 {after} "
                      f"targ v({out}) val={MIDDLE * vdd:.6g} {out_word}=1 {after}",
                      f"meas tran {prefix}slew_{out} trig v({out}) val={first * vdd:.6g} {out_word}=1 {after} "
                      f"targ v({out}) val={second * vdd:.6g} {out_word}=1 {after}"]
        lines += [f"meas tran {prefix}qvdd integ i(vvdd) from={edge:.6e} to={end:.6e}",
                  f"meas tran {prefix}ivdd find i(vvdd) at={end:.6e}",
                  f"meas tran {prefix}qpin integ i(v{pin}) from={edge:.6e} to={end:.6e}",
                  f"meas tran {prefix}ipin find i(v{pin}) at={end:.6e}",
                  *(f"meas tran {prefix}end_{node(output)} find v({node(output)}) at={end:.6e}" for output in cell.outputs),
                  "destroy all"]
    return "\n".join([*lines, "quit", ".endc", ".end"]) + "\n"


def leakage_deck(cell, corner, netlist, states):
    """One instance for each (input vector, outputs) state with its own supply, the outputs and their inverted nets
    started at their levels.

    The output alone does not pick the held state: at tt -40 C the operating point of a C-element holding Z = 0
    came out at Z = 1 with only v(Z) given.
    """
    order = ports(netlist, cell.name)
    words = set(netlist.read_text().lower().split())
    missing = [net for net, _ in cell.inverted if net.lower() not in words]
    if missing:
        raise DeckError(f"{netlist} has no net {', '.join(missing)}, which holds {cell.name}'s state")
    lines = [f"* {cell.name} at {corner.name}: leakage in every state", *header(corner, netlist)]
    for number, (vector, state) in enumerate(states):
        levels = dict(zip(cell.inputs, vector)) | {"VDD": 1, "VSS": 0}
        held = dict(zip(cell.outputs, state))
        nets = {port: f"s{number}_{node(port)}" for port in order}
        lines.append(f"xs{number} {' '.join(nets.values())} {cell.name}")
        lines += [f"vs{number}_{node(port)} {nets[port]} 0 {level * corner.vdd:g}" for port, level in levels.items()]
        lines += [f".nodeset v({nets[output]})={level * corner.vdd:g}" for output, level in held.items()]
        lines += [f".nodeset v(xs{number}.{net.lower()})={(1 - held[output]) * corner.vdd:g}" for net, output in cell.inverted]
    lines += [f".option {OPTIONS}", ".control", "op"]
    for number, (vector, state) in enumerate(states):
        powered = [port for port in [*cell.inputs, "VDD"] if port == "VDD" or vector[cell.inputs.index(port)]]
        total = " + ".join(f"i(vs{number}_{node(port)})" for port in powered)
        lines += [f"let s{number}_power = -{corner.vdd:g} * ({total})", f"print s{number}_power"]
        for output in cell.outputs:
            lines += [f"let s{number}_{node(output)} = v(s{number}_{node(output)})", f"print s{number}_{node(output)}"]
    return "\n".join([*lines, "quit", ".endc", ".end"]) + "\n"
