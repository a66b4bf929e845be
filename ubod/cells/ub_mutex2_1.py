"""ub_mutex2_1: placement and routing of the two-way mutex, 45 sites.

The latch sits in the middle, R2's NAND gate on the left and R1's on the right, and each
NAND's PMOS shares its drain with the interlock stack that its node feeds. The filters,
grant buffers and output stages follow outwards, G1's on the left and G2's on the right,
and each grant's hold timer sits at the cell's edge beside its output stage.
Metal1 runs along the cell in eight lanes. Where an output would have to cross lanes that
other nets hold, a short Metal2 strip carries it up or down instead.
"""
import math

from ..layout import Drawing, LayoutError

SITES = 45

# Gate columns of the left half from the edge inwards, and their mirrors on the right
LEFT = ["restore1b", "restore1a", "capacitor1", "replica1", "pull1", "finger1a", "finger1b", "finger1c", "buffer1",
        "filter1", "lock1_outer", "lock1_inner", "request2", "latch_o1"]
RIGHT = ["restore2b", "restore2a", "capacitor2", "replica2", "pull2", "finger2a", "finger2b", "finger2c", "buffer2",
         "filter2", "lock2_outer", "lock2_inner", "request1", "latch_o2"]

# Diffusion runs left to right, each with the net at its left end
NMOS_RUNS = [
    (["MN20"], "VSS"),
    (["MN19", "MN18", "MN17"], "HOLD1_N"),
    (["MN13", "MN12", "MN11", "MN9"], "G1"),
    (["MN5", "MN7", "MN3", "MN4"], "VSS"),
    (["MN2", "MN1", "MN8", "MN6"], "O1"),
    (["MN10", "MN14", "MN15", "MN16"], "G2_N"),
    (["MN21", "MN22", "MN23"], "TIMER2"),
    (["MN24"], "HOLD2"),
]
PMOS_RUNS = [
    (["MP18"], "VDD"),
    (["MP17", "MP16"], "HOLD1_N"),
    (["MP15"], "TIMER1"),
    (["MP13", "MP11"], "G1"),
    (["MP9"], "F1"),
    (["MP6", "MP5", "MP3", "MP4"], "F1_SOURCE"),
    (["MP2", "MP1", "MP7", "MP8"], "O1"),
    (["MP10"], "F2_SOURCE"),
    (["MP12", "MP14"], "G2_N"),
    (["MP19"], "VDD"),
    (["MP20", "MP21"], "VDD"),
    (["MP22"], "HOLD2"),
]
COLUMN = {
    "MN20": "restore1b", "MP18": "restore1b", "MN19": "restore1a", "MP17": "restore1a",
    "MN18": "capacitor1", "MP16": "capacitor1", "MN17": "replica1", "MP15": "pull1",
    "MN24": "restore2b", "MP22": "restore2b", "MN23": "restore2a", "MP21": "restore2a",
    "MN22": "capacitor2", "MP20": "capacitor2", "MN21": "replica2", "MP19": "pull2",
    "MN13": "finger1a", "MN12": "finger1b", "MN11": "finger1c", "MN9": "buffer1", "MN5": "filter1",
    "MN7": "lock1_outer", "MN3": "request2", "MN4": "latch_o1",
    "MN2": "latch_o2", "MN1": "request1", "MN8": "lock2_outer", "MN6": "filter2", "MN10": "buffer2",
    "MN14": "finger2c", "MN15": "finger2b", "MN16": "finger2a",
    "MP13": "finger1c", "MP11": "buffer1", "MP9": "filter1", "MP6": "lock1_outer", "MP5": "lock1_inner",
    "MP3": "request2", "MP4": "latch_o1",
    "MP2": "latch_o2", "MP1": "request1", "MP7": "lock2_inner", "MP8": "lock2_outer", "MP10": "filter2",
    "MP12": "buffer2", "MP14": "finger2c",
}


def build(schematic, rules=None):
    cell = Drawing("ub_mutex2_1", SITES, schematic, rules)
    r = cell.rules
    cell.frame()

    contact = r["Cnt.a"]
    half = contact / 2
    cap = r["M1.c1"]
    pad = contact + 2 * r["Cnt.d"]
    gate_half = r["Gat.a"] / 2
    wire = r["M1.a"] / 2
    lean = pad / 2 - gate_half
    via_pad = r["V1.a"] / 2 + r["V1.c"]
    via_long = r["V1.a"] / 2 + r["V1.c1"]
    track = r["site_width"]

    capacitor, replica = schematic.device("MN18").length, schematic.device("MN17").length
    x = gate_columns(r, cell.width, capacitor, replica)
    diffusion = gate_half + r["Cnt.f"] + half
    stub = gate_half + r["Gat.b"] + pad / 2

    rows = cell.rows(schematic.device("MN1").width, schematic.device("MP2").width)
    n_low, n_high = rows.n_low, rows.n_high
    t1, t2, t3 = rows.tracks
    p_low, p_mid, p_high = rows.p_low, rows.p_mid, rows.p_high

    # devices
    for runs, edge in ((NMOS_RUNS, {"bottom": rows.n_bottom}), (PMOS_RUNS, {"top": rows.p_top})):
        for names, start in runs:
            cell.chain(names, start)
            cell.row(names, [x[COLUMN[name]] for name in names], **edge,
                     lengths=[schematic.device(name).length for name in names])
    pairs = [(n, p) for n in COLUMN for p in COLUMN
             if n.startswith("MN") and p.startswith("MP") and COLUMN[n] == COLUMN[p]]
    cell.columns([n for n, _ in pairs], [p for _, p in pairs])

    # Gate poly. Columns with no PMOS end in the bar over the finger gates, and the
    # stacks' inner columns and the hold pull-ups, which have no NMOS, start at the bar
    # that feeds them.
    lengths = {"capacitor1": capacitor, "capacitor2": capacitor, "replica1": replica, "replica2": replica}
    for name in LEFT + RIGHT:
        low, high = rows.n_bottom - r["Gat.c"], rows.p_top + r["Gat.c"]
        if name in ("finger1a", "finger1b", "finger2a", "finger2b", "replica1", "replica2"):
            high = t2 + pad / 2
        elif name in ("lock1_inner", "pull1", "pull2"):
            low = t2 - pad / 2
        elif name == "lock2_inner":
            low = p_mid - pad / 2
        cell.gate(x[name], low, high, lengths.get(name))

    def box(net, cx, cy, caps="x"):
        """A contact with its Metal1 endcaps along x or y."""
        cell.contact(net, cx, cy, metal=False)
        wide, high = (half + cap, half) if caps == "x" else (half, half + cap)
        cell.metal1(net, cx - wide, cy - high, cx + wide, cy + high)

    def hline(net, x1, x2, y):
        low, high = sorted((x1, x2))
        cell.metal1(net, low - wire, y - wire, high + wire, y + wire)

    def vline(net, vx, y1, y2):
        low, high = sorted((y1, y2))
        cell.metal1(net, vx - wire, low, vx + wire, high)

    def poly(x1, x2, y):
        low, high = sorted((x1, x2))
        cell.box("GatPoly", low, y - pad / 2, high, y + pad / 2)

    def mid(a, b):
        return (x[a] + x[b]) / 2

    def raised(net, at, y):
        """Metal1 over a Via1 pad at (at, y) carried upwards to the least Metal1 area, where
        the lanes on either side leave no room to stretch it along the row."""
        rise = math.ceil(r["M1.d"] / (2 * via_long) / r["grid"] - 1e-6) * r["grid"]
        cell.metal1(net, at - via_long, y - via_pad, at + via_long, y - via_pad + rise)

    def landing(net, at, toward, y):
        """Metal1 beside a Via1 pad at (at, y), stretched toward TOWARD to the least Metal1 area."""
        length = math.ceil(r["M1.d"] / (2 * via_pad) / r["grid"] - 1e-6) * r["grid"]
        far = at + (length if toward > at else -length)
        cell.metal1(net, min(at, far), y - via_pad, max(at, far), y + via_pad)

    # supply straps
    for a, b in (("finger1a", "finger1b"), ("finger1c", "buffer1"), ("lock1_outer", "request2"),
                 ("finger2a", "finger2b"), ("finger2c", "buffer2"), ("lock2_outer", "request1")):
        cell.rail_strap("VSS", mid(a, b), n_low, 0)
    cell.rail_strap("VSS", x["filter1"] - diffusion, n_low, 0)
    cell.rail_strap("VSS", x["filter2"] + diffusion, n_low, 0)
    for a, b in (("finger1c", "buffer1"), ("request2", "latch_o1"), ("finger2c", "buffer2"),
                 ("request1", "latch_o2")):
        cell.rail_strap("VDD", mid(a, b), p_high, cell.height)

    # The hold capacitors' sources and drains sit on the rails, and so do the sources of
    # the replica, the pull-up and the inverters. The first inverter shares the capacitor's.
    reach = capacitor / 2 + r["Cnt.f"] + half
    for name, sign in (("restore1b", 1), ("restore2b", -1)):
        cell.rail_strap("VSS", x[name] - sign * diffusion, n_low, 0)
        cell.rail_strap("VDD", x[name] - sign * diffusion, p_high, cell.height)
    for name, replica_name, pull, sign in (("capacitor1", "replica1", "pull1", 1),
                                           ("capacitor2", "replica2", "pull2", -1)):
        for side in (-1, 1):
            cell.rail_strap("VDD", x[name] + side * reach, p_high, cell.height)
        cell.rail_strap("VSS", x[name] - sign * reach, n_low, 0)
        cell.rail_strap("VSS", (x[name] + sign * capacitor / 2 + x[replica_name] - sign * replica / 2) / 2, n_low, 0)
        cell.rail_strap("VDD", x[pull] + sign * diffusion, p_high, cell.height)

    # Grants: finger drains along n_high, a strap up to the output PMOS, and the pin on a
    # stub along t1 to the Metal2 track outside the strap, clear of the G1_N and G2_N pads.
    # The p_mid lane above is the hold nodes'.
    for net, outer, inner, sign in (("G1", "finger1a", "finger1c", -1), ("G2", "finger2a", "finger2c", 1)):
        first, strap = x[outer] + sign * diffusion, x[inner] + sign * diffusion
        box(net, first, n_high)
        cell.contact(net, strap, n_high, metal=False)
        box(net, strap, p_low)
        hline(net, first, strap, n_high)
        vline(net, strap, n_high - half - cap, p_low)
        via = (math.ceil if sign > 0 else math.floor)(strap / track - sign * 1e-6) * track
        hline(net, via + sign * via_long, strap, t1)
        cell.pin(net, via, t1)

    # G1_N and G2_N: buffer drains strapped, then along t2 to a bar over the three finger gates
    for net, buffer, inner, outer, sign in (("G1_N", "buffer1", "finger1c", "replica1", 1),
                                            ("G2_N", "buffer2", "finger2c", "replica2", -1)):
        drain = x[buffer] + sign * diffusion
        cell.contact(net, drain, n_low, metal=False)
        box(net, drain, p_low)
        vline(net, drain, n_low - half - cap, p_low)
        gate = x[inner] + sign * lean
        poly(x[outer] - sign * replica / 2, gate + sign * pad / 2, t2)
        box(net, gate, t2, caps="y")
        hline(net, gate, drain, t2)

    # F1 and F2: the filter NMOS drain runs along n_high to the buffer gate's stub, and the
    # filter PMOS drain comes down a Metal2 strip beside the stub
    for net, buffer, filt, sign in (("F1", "buffer1", "filter1", 1), ("F2", "buffer2", "filter2", -1)):
        stub_x = x[filt] - sign * stub
        poly(x[buffer], stub_x + sign * pad / 2, t1)
        box(net, stub_x, t1)
        nmos_drain = x[filt] + sign * diffusion
        box(net, nmos_drain, n_low, caps="y")
        vline(net, nmos_drain, n_low, n_high + wire)
        hline(net, nmos_drain, stub_x, n_high)
        strip = x[buffer] + sign * (diffusion + wire + r["M1.b"] + via_long)
        cell.metal1(net, strip - via_long, n_high - wire, strip + via_long, t1 + wire)
        pmos_drain = x[filt] - sign * diffusion
        box(net, pmos_drain, p_high)
        landing(net, strip, x[buffer], p_high)
        cell.jumper(net, strip, t1 + wire - via_pad, p_high)

    # filter sources: each filter PMOS has its source on a diffusion of its own, wired to its stack
    for net, filt, stack, sign in (("F1_SOURCE", "filter1", "lock1_outer", 1),
                                   ("F2_SOURCE", "filter2", "lock2_outer", -1)):
        source, stack_end = x[filt] + sign * diffusion, x[stack] - sign * diffusion
        box(net, stack_end, p_high)
        box(net, source, p_high)
        hline(net, source, stack_end, p_high)

    # latch nodes, O2 along t3 and O1 along t1; each NAND's two drains meet on a Metal2 strip
    o2_drain, o1_drain = x["latch_o1"] + diffusion, x["latch_o2"] - diffusion
    for net, drain in (("O2", o2_drain), ("O1", o1_drain)):
        cell.contact(net, drain, n_high, metal=False)
        cell.contact(net, drain, p_low, metal=False)
        cell.jumper(net, drain, n_high, p_low)
    landing("O2", o2_drain - via_long, o2_drain, n_high)
    landing("O1", o1_drain - via_long, cell.width, p_low)
    vline("O2", o2_drain, t3 - wire, p_low)
    vline("O1", o1_drain, n_high, t1 + wire)

    # The stacks' sources come down on the router's Metal2 tracks beside them, which
    # leaves the tracks over the request pads free for the router's vias.
    stack_o2 = mid("lock1_inner", "request2")
    strip_o2 = math.floor(x["lock1_inner"] / track + 1e-6) * track
    box("O2", stack_o2, p_high)
    hline("O2", stack_o2, strip_o2, p_high)
    cell.jumper("O2", strip_o2, t3 - wire + via_pad, p_high)
    stack_o1 = mid("lock2_inner", "request1")
    strip_o1 = math.ceil(stack_o1 / track - 1e-6) * track
    box("O1", stack_o1, p_high)
    landing("O1", stack_o1 - via_long, strip_o1, p_high)
    hline("O1", stack_o1, strip_o1, p_high)
    cell.jumper("O1", strip_o1, t1 + wire - via_pad, p_high)

    # gates of the latch and the filters; the filter pads lean away from the buffer stubs
    poly(x["latch_o1"] - pad / 2, x["latch_o1"] + pad / 2, t1)
    box("O1", x["latch_o1"], t1)
    o1_filter = x["filter1"] + lean
    poly(o1_filter - pad / 2, o1_filter + pad / 2, t1)
    box("O1", o1_filter, t1)
    hline("O1", o1_filter, strip_o1, t1)
    poly(x["latch_o2"] - pad / 2, x["latch_o2"] + pad / 2, t3)
    box("O2", x["latch_o2"], t3)
    o2_filter = x["filter2"] - lean
    poly(o2_filter - pad / 2, o2_filter + pad / 2, t3)
    box("O2", o2_filter, t3)
    hline("O2", strip_o2, o2_filter, t3)

    # Hold timers. The p_mid lane must pass over the whole timer from the second inverter's
    # drain, so the timer node and the first inverter's output each join their NMOS and
    # PMOS drains on a Metal2 strip instead of a Metal1 strap across the lane.
    holds = {}
    for number, sign in ((1, 1), (2, -1)):
        timer, hold_n, hold = f"TIMER{number}", f"HOLD{number}_N", f"HOLD{number}"
        capacitor_x, first, second = x[f"capacitor{number}"], x[f"restore{number}a"], x[f"restore{number}b"]

        # timer node: replica drain up to t3, out along t3 to the capacitor and the first inverter
        drain = x[f"pull{number}"] - sign * diffusion
        box(timer, drain, n_low, caps="y")
        vline(timer, drain, n_low, t3)
        box(timer, drain, p_high)
        cell.jumper(timer, drain, t3, p_high)
        raised(timer, drain, p_high)
        box(timer, capacitor_x, t3)
        gate = first + sign * lean
        poly(gate - pad / 2, gate + pad / 2, t3)
        box(timer, gate, t3, caps="y")
        hline(timer, gate, drain, t3)

        # first inverter's output: drains joined on Metal2, and a pad on t1 that a poly bar
        # carries under the hold strap to the second inverter's gate
        drain = first - sign * diffusion
        box(hold_n, drain, n_low, caps="y")
        vline(hold_n, drain, n_low, t1)
        box(hold_n, drain, p_high)
        cell.jumper(hold_n, drain, t1, p_high)
        raised(hold_n, drain, p_high)
        room = (second + sign * (diffusion + wire + r["M1.b"] + half),
                first - sign * (gate_half + r["Gat.b"] + pad / 2))
        if sign * (room[1] - room[0]) < -1e-9:
            raise LayoutError(f"ub_mutex2_1: no room for {hold_n}'s pad between the inverters")
        pad_x = round(sum(room) / 2 / r["grid"]) * r["grid"]
        poly(second - sign * gate_half, pad_x + sign * pad / 2, t1)
        box(hold_n, pad_x, t1, caps="y")
        hline(hold_n, pad_x, drain, t1)

        # hold node: the second inverter's drains, then the p_mid lane
        drain = second + sign * diffusion
        box(hold, drain, n_low)
        box(hold, drain, p_high)
        vline(hold, drain, n_low, p_high)
        holds[hold] = drain

    # HOLD1 along p_mid to a bar over its stack's gates
    poly(x["lock2_inner"] - gate_half, x["lock2_outer"] + gate_half, p_mid)
    g1_gate = mid("lock2_inner", "lock2_outer")
    box("HOLD1", g1_gate, p_mid)
    hline("HOLD1", holds["HOLD1"], g1_gate, p_mid)

    # HOLD2 along p_mid, down between F2's gate pad and the G2_N strap, then along t2
    poly(x["lock1_outer"] - gate_half, x["lock1_inner"] + gate_half, t2)
    g2_gate = mid("lock1_outer", "lock1_inner")
    box("HOLD2", g2_gate, t2)
    west = o2_filter + half + cap + r["M1.b"] + wire
    east = x["buffer2"] - diffusion - half - cap - r["M1.b"] - wire
    if east < west - 1e-9:
        raise LayoutError("ub_mutex2_1: no room for HOLD2 to turn down beside F2's gate")
    g2_turn = round((west + east) / 2 / r["grid"]) * r["grid"]
    hline("HOLD2", holds["HOLD2"], g2_turn, p_mid)
    vline("HOLD2", g2_turn, t2 - wire, p_mid + wire)
    hline("HOLD2", g2_gate, g2_turn, t2)

    # Requests on pads under their 0.5 um PMOS, between t3 and p_mid, clear of the wide
    # cross-coupled PMOS beside them; each wire holds a router's via on its nearest track.
    clear = gate_half + r["Act.c"] + max(r["Gat.d"] + pad / 2, r["Cnt.e"] + half)
    for net, name, latch, sign in (("R2", "request2", "latch_o1", 1), ("R1", "request1", "latch_o2", -1)):
        gate = x[name] if sign * (x[latch] - sign * clear - x[name]) >= 0 else x[latch] - sign * clear
        poly(gate - pad / 2, gate + pad / 2, p_low)
        box(net, gate, p_low)
        via = round(x[name] / track) * track
        hline(net, min(gate, via) - via_long, max(gate, via) + via_long, p_low)
        cell.pin(net, via, p_low)
    return cell


def gate_columns(r, width, capacitor, replica):
    """Centre of each gate column, in um, for the hold capacitors' and replicas' gate lengths.

    The filter sits wide of the buffer, so that a stub of the buffer's gate can pass under
    the buffer's output strap to a pad that the filter's drain reaches. The hold pull-up's
    drain sits straight above the replica's. The hold timer moves the rest of the cell
    inwards by whole routing tracks, because the Metal2 strips and pins of the core sit on
    tracks and must keep their places against its gates.
    """
    contact = r["Cnt.a"]
    gate_half = r["Gat.a"] / 2
    pad = contact + 2 * r["Cnt.d"]
    contacted = r["Gat.a"] + 2 * r["Cnt.f"] + contact
    plain = r["Gat.a"] + r["Gat.b"]
    end = r["Cnt.c"] + contact + r["Cnt.f"] + gate_half
    diffusion = gate_half + r["Cnt.f"] + contact / 2
    breaking = 2 * end + r["Act.b"]
    stub = gate_half + r["Gat.b"] + pad / 2
    stub_gap = max(breaking, diffusion + r["M1.a"] / 2 + r["M1.b"] + contact / 2 + r["M1.c1"] + stub)
    side = max(r["Act.b"] / 2, r["pSD.c"] - r["psd_overhang"])
    reach = r["Cnt.c"] + contact + r["Cnt.f"]
    track = r["site_width"]
    x = {"restore1b": side + end}
    x["restore1a"] = x["restore1b"] + breaking
    x["capacitor1"] = x["restore1a"] + gate_half + 2 * r["Cnt.f"] + contact + capacitor / 2
    x["replica1"] = x["capacitor1"] + capacitor / 2 + 2 * r["Cnt.f"] + contact + replica / 2
    x["pull1"] = x["replica1"] + replica / 2 + r["Cnt.f"] + contact / 2 + diffusion
    if x["pull1"] - gate_half - reach < x["capacitor1"] + capacitor / 2 + reach + r["Act.b"] - 1e-9:
        raise LayoutError("ub_mutex2_1: the hold pull-up's drain comes too close to its capacitor")
    core = side + end
    least = x["replica1"] + replica / 2 + reach + r["Act.b"] + end
    x["finger1a"] = core + math.ceil((least - core) / track - 1e-9) * track
    pitches = [contacted, contacted, contacted, stub_gap, breaking, plain, contacted, contacted]
    core_columns = LEFT[LEFT.index("finger1a"):]
    for previous, name, pitch in zip(core_columns, core_columns[1:], pitches):
        x[name] = x[previous] + pitch
    for left, right in zip(LEFT, RIGHT):
        x[right] = width - x[left]
    if x["latch_o2"] - x["latch_o1"] < breaking - 1e-9:
        raise LayoutError(f"ub_mutex2_1: {round(width / r['site_width'])} sites leave no room "
                          "between the latch halves")
    return x
