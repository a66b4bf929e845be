"""The paper's plain domino OR2 stages, and the domino bench that runs them next to ub_dor2_1."""
import re
import sys
from pathlib import Path

from ubod import netlist

from . import glitch
from .waves import BenchError, parse_number, post_script, text_lines

PORTS = ("A", "B", "EN", "Z", "VDD", "VSS")


# The three stages of the paper's Table 1 that carry no scheme of their own, as its Problem
# Statement describes them: a precharge PMOS, A and B in parallel, an output inverter, and the
# feedback keeper and the clocked foot where the name says so. The figures are missing from our
# text of the paper, so the circuits are the standard ones that section describes. Each device
# takes the name and size of the ub_dor2_1 device it copies. VEVAL is 0 V and senses the evaluation
# network's current at its sources, which stay still while a keeperless N_DYN droops; at the drains
# the droop's displacement current would hide part of the leakage.
def variant(name, foot, keeper):
    """One stage's subcircuit text: the shared devices, with the foot and the keeper where asked."""
    lines = [f".SUBCKT {name} A B EN Z VDD VSS",
             "* ub_dor2_1's M1", "M1 N_DYN EN VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1",
             f"* ub_dor2_1's MA and MB, sources on {'N_FOOT' if foot else 'VSS'} through VEVAL",
             "MA N_DYN A N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1",
             "MB N_DYN B N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1",
             f"VEVAL N_EVAL {'N_FOOT' if foot else 'VSS'} 0"]
    if foot:
        lines += ["* ub_dor2_1's M4", "M4 N_FOOT EN VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1"]
    lines += ["* ub_dor2_1's M7", "M7 Z N_DYN VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1",
              "* ub_dor2_1's M6, source on VSS", "M6 Z N_DYN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1"]
    if keeper:
        lines += ["* ub_dor2_1's MKP", "MKP N_DYN Z VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1"]
    return "\n".join(lines + [".ENDS", ""])


VARIANTS = {"dom_footless_bare": variant("dom_footless_bare", foot=False, keeper=False),
            "dom_footless_keeper": variant("dom_footless_keeper", foot=False, keeper=True),
            "dom_footed_keeper": variant("dom_footed_keeper", foot=True, keeper=True)}

# a 0 V source between two nets, the only line besides CDL that a variant may hold
SENSE = re.compile(r"(V\w+)\s+(\S+)\s+(\S+)\s+0")


def read(name, text=None):
    """(subcircuit, sense sources) of the variant NAME, from TEXT where given.

    The sense sources map each source's name to its (plus, minus) nets. A variant whose name,
    ports or any line cannot be read fails.
    """
    if text is None:
        if name not in VARIANTS:
            raise netlist.NetlistError(f"no domino variant {name}")
        text = VARIANTS[name]
    kept, senses = [], {}
    for line in text.splitlines():
        if line[:1] not in "Vv":
            kept.append(line)
            continue
        match = SENSE.fullmatch(line.strip())
        if not match:
            raise netlist.NetlistError(f"{name}: cannot read sense source {line.strip()!r}")
        source, plus, minus = match.groups()
        if source in senses:
            raise netlist.NetlistError(f"{name}: sense source {source} twice")
        senses[source] = (plus, minus)
    cell = netlist.parse("\n".join(kept), name, name)
    if cell.ports != PORTS:
        raise netlist.NetlistError(f"{name}: ports {' '.join(cell.ports)}, not {' '.join(PORTS)}")
    return cell, senses


def mismatches(cell, reference):
    """Devices of CELL whose model, width or length differ from REFERENCE's device of the same name.

    A device that REFERENCE lacks is a mismatch too, since every variant device copies one.
    """
    found = []
    for name, device in cell.devices.items():
        if name not in reference.devices:
            found.append(f"{cell.name} {name}: {reference.name} has no {name}")
            continue
        original = reference.devices[name]
        for field in ("model", "width", "length"):
            if getattr(device, field) != getattr(original, field):
                found.append(f"{cell.name} {name}: {field} {getattr(device, field)}, "
                             f"{reference.name}'s is {getattr(original, field)}")
    return found


# the domino bench

# figure name of each stage, and its subcircuit
STAGES = {"dor2": "ub_dor2_1", "footless_bare": "dom_footless_bare", "footless_keeper": "dom_footless_keeper",
          "footed_keeper": "dom_footed_keeper"}
REFERENCE = "footed_keeper"
PREFIX = "domino"
DECK = Path(__file__).resolve().parents[2] / "benches/domino.sp"

# EN rises from a precharged start with A = B = 0, which leaves the stage waiting to evaluate.
WAIT = ((0, 0, 0), (0, 0, 1))

# The kept stages' supply current settles within 100 ns of EN's rise. The keeperless stage's N_DYN
# floats down from EN's kick and leaves its band within 100 ns at ff, so its evaluation network is
# read 10 ns after the rise, and its supply current, which M1 and the droop make meaningless, not at all.
SETTLED = 100e-9
FLOATING = 10e-9
READING = 1e-9
KEPT = ("dor2", "footless_keeper", "footed_keeper")

HEAD = """
* Written by python3 -m ubod.benches.domino --deck benches/domino.sp. Edit the generator, not this file.
* The paper's footless keeperless, footless-with-keeper and footed-with-keeper OR2 stages run next to
* the extracted ub_dor2_1. Each waits to evaluate (EN high, A = B = 0, Z low) while a 300 ps glitch
* on A grows by bisection, and a second copy of each, on its own supply, gives the leakage."""


def case_list():
    ports = ("A", "B", "EN", "Z", "VDD", "VSS")
    return [glitch.Case(short, subckt, ports, ("A", "B", "EN"), ("Z",), WAIT, (0,), "A")
            for short, subckt in STAGES.items()]


def subcircuits():
    """The variants for ngspice: each MOS line becomes a call of the kit's device subcircuit."""
    lines = []
    for name in VARIANTS:
        try:
            read(name)
        except netlist.NetlistError as error:
            raise BenchError(str(error)) from None
        lines += ["X" + line[1:] if line[:1] in "Mm" else line for line in VARIANTS[name].splitlines()]
        lines.append("")
    return lines


def sense(short):
    return f"i(v.xleak_{short}.veval)"


def leakage_netlist():
    lines = []
    for short, subckt in STAGES.items():
        lines += [f"vleak_{short} vdd_leak_{short} 0 {{vdd}}",
                  f"ven_leak_{short} en_leak_{short} 0 pwl(0 0 {{lead}} 0 {{lead+edge}} {{vdd}})",
                  f"xleak_{short} 0 0 en_leak_{short} z_leak_{short} vdd_leak_{short} 0 {subckt}",
                  f"cz_leak_{short} z_leak_{short} 0 {{load}}", ""]
    return lines


def leakage_saves():
    saves = []
    for short in STAGES:
        saves += [f"i(vleak_{short})", f"v(z_leak_{short})"]
        if short != "dor2":
            saves.append(sense(short))
    return saves


def leakage_control():
    """Two short runs before the bisection: each stage's currents over the nanosecond before its reading."""
    runs = f"{PREFIX}_runs.txt"
    lines = []
    for after, stages in ((FLOATING, [short for short in STAGES if short not in KEPT]), (SETTLED, KEPT)):
        stop = glitch.LEAD + after
        lines.append(f"tran 100p {stop:.6g} {stop - READING:.6g}")
        for short in stages:
            lines += [f"let current = -mean(i(vleak_{short}))", f"echo \"leak {short} supply $&current\" >> {runs}",
                      f"let current = vecmax(v(z_leak_{short}))", f"echo \"leak {short} z $&current\" >> {runs}"]
            if short != "dor2":
                lines += [f"let current = mean({sense(short)})", f"echo \"leak {short} eval $&current\" >> {runs}"]
    return lines


def write_deck(path=DECK):
    text = glitch.deck("domino bench: the paper's OR2 stages next to ub_dor2_1, leakage and glitch height",
                       case_list(), PREFIX, head=[HEAD, ""] + subcircuits(), extra=leakage_netlist(),
                       saves=leakage_saves(), before=leakage_control())
    Path(path).write_text(text)


def leakage(folder, full):
    """{stage: {kind: value}} from the runs file's leak lines, each checked for its wait state."""
    path = Path(folder) / f"{PREFIX}_runs.txt"
    found = {}
    for number, line in enumerate(text_lines(path), start=1):
        fields = line.split()
        if fields[:1] != ["leak"]:
            continue
        if len(fields) != 4 or fields[1] not in STAGES or fields[2] not in ("supply", "z", "eval"):
            raise BenchError(f"{path.name} line {number} is not understood: {line.strip()!r}")
        found.setdefault(fields[1], {})[fields[2]] = parse_number(fields[3], f"{path.name} line {number}:")
    for short in STAGES:
        wanted = {"supply", "z"} | (set() if short == "dor2" else {"eval"})
        missing = sorted(wanted - set(found.get(short, {})))
        if missing:
            raise BenchError(f"{path.name} gives no {' or '.join(missing)} reading of {short}")
        if not glitch.held(found[short]["z"], full):
            raise BenchError(f"{short}'s Z reached {found[short]['z']:.3f} V while it waited for its leakage reading")
    for short in KEPT:
        if found[short]["supply"] <= 0:
            raise BenchError(f"{short} draws {found[short]['supply']:.3g} A from its supply while it waits")
    return found


def report(folder):
    full, cases = glitch.results(folder, PREFIX)
    heights = {record.cell: result for record, result in cases.values()}
    missing = [short for short in STAGES if short not in heights]
    if missing:
        raise BenchError(f"no glitch case of {', '.join(missing)}")
    currents = leakage(folder, full)
    reference = heights[REFERENCE]
    if reference.failed_every:
        raise BenchError(f"{REFERENCE} failed at every glitch height, so dor2_glitch_ratio has no value")
    lines = [f"{short}_glitch_v = {heights[short].low:.4f}" for short in STAGES]
    lines += [f"{short}_leak_na = {currents[short]['supply'] * 1e9:.4g}" for short in KEPT]
    lines += [f"{short}_eval_na = {currents[short]['eval'] * 1e9:.4g}" for short in STAGES if short != "dor2"]
    lines.append(f"dor2_leak_ratio = {currents['dor2']['supply'] / currents[REFERENCE]['supply']:.4f}")
    lines.append(f"dor2_glitch_ratio = {heights['dor2'].low / reference.low:.4f}")
    for short in STAGES:
        if heights[short].never_failed:
            lines.append(f"{short} survived a glitch of the full supply, so its height is a lower bound")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return post_script(argv, "domino", report, write_deck)


if __name__ == "__main__":
    sys.exit(main())
