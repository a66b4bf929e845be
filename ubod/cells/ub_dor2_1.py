"""ub_dor2_1: placement and routing of the precharged OR2, 22 sites.

The mirror path sits on the left, and one NMOS diffusion runs from the keeper through
the OR pair, the buffer and the clear pull-down to Z, with MZBN at the right edge. Above
them sit M1 and the N_DYN keeper, the clear stack over the OR pair and MEN, M7 with the
Z keeper over the clear pull-down, and MZBP at the right edge.
N_DYN runs along the PMOS row's lower lane and Z along its middle one. N_FOOT and Z_B
cross the cell on Metal2, N_FOOT low over the NMOS row and Z_B under the VDD rail.
"""
from ..layout import Drawing, LayoutError

SITES = 22

# NMOS diffusions left to right, each with the net at its left end
NMOS_RUNS = [
    (["M2B", "M2A", "M5", "M4"], "N_MIRROR"),
    (["MKN", "MB", "MA", "M6", "MEN", "MCZA", "MCDA", "MCDB", "MCZB"], "N_DYN"),
    (["MZBN"], "VSS"),
]

# PMOS diffusions left to right, each with the net at its left end
PMOS_RUNS = [
    (["M1", "MKP"], "VDD"),
    (["MCB", "MCA", "MCE"], "Z_B"),
    (["M7", "MKZ"], "VDD"),
    (["MZBP"], "VDD"),
]

# The NMOS whose gate column each PMOS shares
COLUMNS = {"MKP": "MKN", "MCB": "MB", "MCA": "MA", "MCE": "MEN", "M7": "MCDB", "MKZ": "MCZB",
           "MZBP": "MZBN"}

# Diffusions that carry a contact at n_high, so both devices beside them need the row's width
FULL_WIDTH = [("MB", "MA"), ("MCZA", "MCDA"), ("MCDB", "MCZB"), ("M2B", "M2A")]


def side(r):
    """Least room between a row's Activ and the cell's side."""
    return max(r["Act.b"] / 2, r["pSD.c"] - r["psd_overhang"])


def gate_columns(r, schematic, width):
    """Centre of each gate column and diffusion contact column, in um, from the left side.

    The break between the mirror path and the keeper leaves room for M1's gate pad beside
    N_FOOT's riser, and M6 sits wide of MEN so that their gate pads clear each other.
    """
    contact = r["Cnt.a"]
    gate = r["Gat.a"]
    pad = contact + 2 * r["Cnt.d"]
    end = r["Cnt.c"] + contact / 2
    step = gate / 2 + r["Cnt.f"] + contact / 2
    keeper = schematic.device("MKN").length
    output_keeper = schematic.device("MZBN").length

    x = {"mirror_end": side(r) + end}
    order = [("M2B", step), ("dyn_mirror", step), ("M2A", step), ("mirror", step), ("M5", step),
             ("ground", step), ("M4", step), ("foot_left", step)]
    # M1's pad must keep M1.b from N_FOOT's riser, and a wide Activ break from the keeper
    m1_clear = max(contact / 2 + r["M1.b"] + contact / 2 + r["M1.c1"] + step,
                   end + r["Act.b"] + end)
    order += [("dyn_keeper", m1_clear), ("MKN", contact / 2 + r["Cnt.f"] + keeper / 2)]
    # MB stands clear of MKN by a contact, and MCB above it by a break from MKP's supply
    keeper_p = schematic.device("MKP").length
    clear_stack = keeper_p - keeper + end + r["Act.b"] + end + step
    order += [("foot_keeper", keeper / 2 + r["Cnt.f"] + contact / 2), ("MB", max(step, clear_stack)),
              ("dyn_pair", step), ("MA", step), ("foot", step), ("M6", step)]
    lean = pad / 2 - gate / 2
    order += [("MEN", max(gate + r["Gat.b"], lean + pad / 2 + r["Gat.b"] + gate / 2)),
              ("output", step), ("MCZA", step), ("clear_a", step), ("MCDA", step),
              ("ground_clear", step), ("MCDB", step), ("clear_b", step), ("MCZB", step),
              ("output_far", step)]
    previous = "mirror_end"
    for name, pitch in order:
        x[name] = x[previous] + pitch
        previous = name
    x["ground_keeper"] = x["output_far"] + end + r["Act.b"] + end
    x["MZBN"] = x["ground_keeper"] + contact / 2 + r["Cnt.f"] + output_keeper / 2
    x["z_b_edge"] = x["MZBN"] + output_keeper / 2 + r["Cnt.f"] + contact / 2
    if x["z_b_edge"] + end + side(r) > width + 1e-9:
        raise LayoutError(f"ub_dor2_1: {round(width / r['site_width'])} sites leave no room for MZBN")

    # PMOS columns: the keepers share a side with their NMOS, M1 is contacted to MKP
    output_keeper_p = schematic.device("MZBP").length
    x["MKP"] = x["MKN"] - keeper / 2 + keeper_p / 2
    x["dyn_p"] = x["MKP"] - keeper_p / 2 - r["Cnt.f"] - contact / 2
    x["M1"] = x["dyn_p"] - step
    x["supply_m1"] = x["M1"] - step
    x["supply_keeper"] = x["MKP"] + keeper_p / 2 + r["Cnt.f"] + contact / 2
    x["MZBP"] = x["MZBN"] + output_keeper / 2 - output_keeper_p / 2
    x["supply_zbp"] = x["MZBP"] - output_keeper_p / 2 - r["Cnt.f"] - contact / 2
    for name, partner in COLUMNS.items():
        x.setdefault(name, x[partner])
    x["z_b"] = x["MCB"] - step
    x["supply_stack"] = x["MCE"] + step
    x["supply_m7"] = x["M7"] - step
    x["output_p"] = x["M7"] + step
    x["supply_kz"] = x["MKZ"] + step
    if x["z_b"] - end - r["Act.b"] < x["supply_keeper"] + end - 1e-9:
        raise LayoutError("ub_dor2_1: the clear stack's Activ comes within Act.b of the keeper's")
    return x


def build(schematic, rules=None):
    cell = Drawing("ub_dor2_1", SITES, schematic, rules)
    r = cell.rules
    cell.frame()

    contact = r["Cnt.a"]
    half = contact / 2
    cap = r["M1.c1"]
    pad = contact + 2 * r["Cnt.d"]
    gate_half = r["Gat.a"] / 2
    lean = pad / 2 - gate_half
    wire = r["M1.a"] / 2

    x = gate_columns(r, schematic, cell.width)
    length = {name: schematic.device(name).length for name in schematic.devices}

    for left, right in FULL_WIDTH:
        widths = {schematic.device(left).width, schematic.device(right).width}
        if len(widths) != 1:
            raise LayoutError(f"ub_dor2_1: {left} and {right} differ in width")
    width_n = max(device.width for device in schematic.devices.values() if device.model.endswith("nmos"))
    width_p = max(device.width for device in schematic.devices.values() if device.model.endswith("pmos"))
    if schematic.device("MB").width != width_n or schematic.device("MCZA").width != width_n:
        raise LayoutError("ub_dor2_1: N_DYN and N_CLEAR need the NMOS row's full width")
    rows = cell.rows(width_n, width_p)
    n_bottom, n_low, n_high = rows.n_bottom, rows.n_low, rows.n_high
    p_top, p_low, p_mid, p_high = rows.p_top, rows.p_low, rows.p_mid, rows.p_high
    t1, t2, t3 = rows.tracks
    if p_top - schematic.device("MKZ").width < p_low + half + r["Cnt.e"] - 1e-9:
        raise LayoutError("ub_dor2_1: MKZ is too wide for Z_B's gate contact under it")

    # devices
    for runs, edge in ((NMOS_RUNS, {"bottom": n_bottom}), (PMOS_RUNS, {"top": p_top})):
        for names, start in runs:
            cell.chain(names, start)
            cell.row(names, [x[name] for name in names], lengths=[length[name] for name in names], **edge)
    cell.columns(list(COLUMNS.values()), list(COLUMNS))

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

    def poly_pad(cx, cy):
        cell.box("GatPoly", cx - pad / 2, cy - pad / 2, cx + pad / 2, cy + pad / 2)

    def gate_pad(net, cx, cy, caps="x"):
        poly_pad(cx, cy)
        box(net, cx, cy, caps)

    # Gate poly. Full columns are shared with a PMOS; the rest end at their pad or bar.
    bottom, top = n_bottom - r["Gat.c"], p_top + r["Gat.c"]
    for name in ("MB", "MA", "MEN", "MCDB", "MCZB"):
        cell.gate(x[name], bottom, top)
    for name in ("M2B", "M2A"):
        cell.gate(x[name], bottom, t1 + pad / 2)
    for name in ("M5", "M4"):
        cell.gate(x[name], bottom, t2 + pad / 2)
    cell.gate(x["M6"], bottom, t3 + pad / 2)
    cell.gate(x["MCZA"], bottom, t2 + pad / 2)
    cell.gate(x["MCDA"], bottom, t3 + pad / 2)
    cell.gate(x["M1"], t1 - pad / 2, top)
    for n_name, p_name in (("MKN", "MKP"), ("MZBN", "MZBP")):
        cell.gate(x[n_name], bottom, n_bottom + schematic.device(n_name).width + r["Gat.c"], length[n_name])
        cell.gate(x[p_name], bottom, top, length[p_name])

    # supply straps
    for column in ("ground", "ground_clear", "ground_keeper"):
        cell.rail_strap("VSS", x[column], n_low, 0)
    for column in ("supply_m1", "supply_keeper", "supply_stack", "supply_m7", "supply_kz", "supply_zbp"):
        cell.rail_strap("VDD", x[column], p_high, cell.height)

    # N_MIRROR under N_DYN's contact between the mirror fingers
    for column in ("mirror_end", "mirror"):
        box("N_MIRROR", x[column], n_low)
    hline("N_MIRROR", x["mirror_end"], x["mirror"], n_low)

    # N_FOOT: the mirror gates on a bar along t1, M4's drain, and the keeper's and the
    # OR pair's sources along n_low, joined by a Metal2 strip low over the NMOS row
    cell.box("GatPoly", x["M2B"] - gate_half, t1 - pad / 2, x["M2A"] + lean + pad / 2, t1 + pad / 2)
    mirror_gate = x["M2A"] + lean
    box("N_FOOT", mirror_gate, t1, caps="y")
    box("N_FOOT", x["foot_left"], n_low)
    vline("N_FOOT", x["foot_left"], n_low, t1)
    hline("N_FOOT", mirror_gate, x["foot_left"], t1)
    for column in ("foot_keeper", "foot"):
        box("N_FOOT", x[column], n_low)
    hline("N_FOOT", x["foot_keeper"], x["foot"], n_low)
    strip = r["Mn.a"] / 2
    reach = r["V1.a"] / 2 + r["Mn.c1"]
    # The strip runs below n_low so that it keeps Mn.b from N_DYN's jumper over MKN.
    foot_via = n_high - reach - r["Mn.b"] - strip
    for column in ("foot_left", "foot"):
        cell.via1("N_FOOT", x[column], foot_via)
    cell.metal2_box("N_FOOT", x["foot_left"] - reach, foot_via - strip, x["foot"] + reach, foot_via + strip)

    # EN: M5 and M4 on a bar along t2, M1 down to t1, then t1 to MEN and the clear stack
    cell.box("GatPoly", x["M5"] - gate_half, t2 - pad / 2, x["M4"] + gate_half, t2 + pad / 2)
    box("EN", x["ground"], t2)
    gate_pad("EN", x["M1"], t1)
    vline("EN", x["M1"], t1, t2)
    hline("EN", x["ground"], x["M1"], t2)
    enable_gate = x["MEN"] - lean
    gate_pad("EN", enable_gate, t1, caps="y")
    hline("EN", x["M1"], enable_gate, t1)

    # N_DYN: the mirror drain and the precharge drain rise to p_low, the keeper's and the
    # OR pair's drains meet on n_high and jump to p_low over the keeper's gate
    box("N_DYN", x["dyn_mirror"], n_high)
    vline("N_DYN", x["dyn_mirror"], n_high, p_low)
    box("N_DYN", x["dyn_p"], p_high)
    vline("N_DYN", x["dyn_p"], p_low, p_high)
    box("N_DYN", x["dyn_keeper"], n_low, caps="y")
    vline("N_DYN", x["dyn_keeper"], n_low, n_high)
    box("N_DYN", x["dyn_pair"], n_high)
    hline("N_DYN", x["dyn_keeper"], x["dyn_pair"], n_high)
    cell.jumper("N_DYN", x["MKN"], n_high, p_low)
    buffer_gate = x["M6"] + lean
    gate_pad("N_DYN", buffer_gate, t3, caps="y")
    vline("N_DYN", buffer_gate, t3, p_low)
    cell.box("GatPoly", x["MCDA"] - gate_half, t3 - pad / 2, x["MCDB"] + gate_half, t3 + pad / 2)
    box("N_DYN", x["ground_clear"], t3)
    vline("N_DYN", x["ground_clear"], t3, p_low)
    hline("N_DYN", x["dyn_mirror"], x["ground_clear"], p_low)

    # inputs on t3: B's wire runs left over the keeper, A's sits between B and M6's pad
    b_gate = x["MB"] - lean
    gate_pad("B", b_gate, t3)
    b_end = x["MKN"]
    hline("B", b_end, b_gate, t3)
    gate_pad("A", x["MA"], t3)
    a_left = b_gate + half + cap + r["M1.b"] + wire
    a_right = buffer_gate - half - r["M1.b"] - wire
    hline("A", a_left, a_right, t3)

    # N_CLEAR over the clear pull-down's ground strap
    for column in ("clear_a", "clear_b"):
        box("N_CLEAR", x[column], n_high)
    hline("N_CLEAR", x["clear_a"], x["clear_b"], n_high)

    # Z: both NMOS drains along t1, up past N_DYN's lane beyond the far one, then along p_mid
    # from MKP's gate to MZBP's, taking M7's drain on the way
    box("Z", x["output"], n_low)
    vline("Z", x["output"], n_low, t1)
    box("Z", x["output_far"], n_low)
    vline("Z", x["output_far"], n_low, t1)
    z_riser = (x["output_far"] + x["ground_keeper"]) / 2
    vline("Z", z_riser, t1, p_mid)
    hline("Z", x["output"], z_riser, t1)
    box("Z", x["output_p"], p_high)
    vline("Z", x["output_p"], p_mid, p_high)
    box("Z", x["MKP"], p_mid)
    box("Z", x["MZBP"], p_mid)
    hline("Z", x["MKP"], x["MZBP"], p_mid)

    # Z_B: the clear gates along t2, MKZ's gate pad on p_low, the stack's drain, MZBN and
    # MZBP on a riser at the right edge, joined by a Metal2 strip under the VDD rail
    gate_pad("Z_B", x["MCZA"], t2)
    gate_pad("Z_B", x["MCZB"], t2)
    hline("Z_B", x["MCZA"], x["MCZB"], t2)
    # MKZ's pad keeps Gat.d from M7's drain, which reaches Act.c past M7's gate
    keeper_gate = max(x["MCZB"] - lean, x["M7"] + gate_half + r["Act.c"] + r["Gat.d"] + pad / 2)
    gate_pad("Z_B", keeper_gate, p_low)
    drop = keeper_gate - r["V1.a"] / 2 - r["V1.c"] - wire
    hline("Z_B", drop - r["M1.a"], keeper_gate, p_low)
    box("Z_B", x["z_b"], p_high)
    hline("Z_B", x["z_b"], x["MCB"] + gate_half, p_high)
    box("Z_B", x["z_b_edge"], n_low, caps="y")
    box("Z_B", x["z_b_edge"], p_high, caps="y")
    vline("Z_B", x["z_b_edge"], n_low, p_high)
    for column, y in ((x["z_b"], p_high), (drop, p_low), (x["z_b_edge"], p_high)):
        cell.via1("Z_B", column, y)
    cell.metal2_box("Z_B", drop - strip, p_low - reach, drop + strip, p_high)
    cell.metal2_box("Z_B", x["z_b"] - reach, p_high - strip, x["z_b_edge"] + reach, p_high + strip)

    # pins, each with room for a router's Via1 pad
    for net, px, py in (("A", x["MA"], t3), ("B", (b_end + b_gate) / 2, t3), ("EN", x["MA"], t1),
                        ("Z", x["MA"], p_mid)):
        px = round(px / r["grid"]) * r["grid"]
        cell.via_room(net, px, py)
        cell.pin(net, px, py)
    return cell
