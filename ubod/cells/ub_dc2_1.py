"""ub_dc2_1: placement and routing of the domino C-element, 12 sites.

One NMOS diffusion runs from the keeper on the left through the mirror path and the set
stack to M4's and M6's fingers on the right, with N_FOOT on three of its contact columns.
Above it the precharge pair sits over the set stack and M7 over M6's outer finger. N_DYN
leaves the NMOS row at the keeper's end and runs back along the PMOS row, so the tracks
between the rows are left to N_FOOT, A and B, and Z runs along the PMOS row to the keeper.
"""
from ..layout import Drawing, LayoutError

SITES = 12

# One diffusion, gates left to right
NMOS = ["MKN", "M5", "M2", "MA", "MB", "M4A", "M4B", "M6A", "M6B"]
NMOS_START = "N_DYN"

# PMOS diffusions, each with the net at its left end
PMOS_RUNS = [(["MKP"], "N_DYN"), (["M1A", "M1B"], "VDD"), (["M7"], "Z")]

# The NMOS whose gate column each PMOS shares
COLUMNS = {"MKP": "MKN", "M1A": "MA", "M1B": "MB", "M7": "M6B"}


def side(r):
    """Least room between a row's Activ and the cell's side."""
    return max(r["Act.b"] / 2, r["pSD.c"] - r["psd_overhang"])


def gate_columns(r, width):
    """Centre of each NMOS gate but the keeper's, in um, placed from the right side.

    M5 and M2 differ in width, so their plain pitch grows until M2's stripe reaches Act.c
    past its gate and the step still keeps Gat.d from M5's.
    """
    contact = r["Cnt.a"]
    gate = r["Gat.a"]
    contacted = gate + 2 * r["Cnt.f"] + contact
    plain = gate + r["Gat.b"]
    stepped = max(plain, gate + r["Act.c"] + r["Gat.d"])
    pitches = {"M6A": contacted, "M4B": contacted, "M4A": contacted, "MB": contacted,
               "MA": plain, "M2": contacted, "M5": stepped}
    x = {"M6B": width - side(r) - (r["Cnt.c"] + contact + r["Cnt.f"] + gate / 2)}
    previous = "M6B"
    for name, pitch in pitches.items():
        x[name] = x[previous] - pitch
        previous = name
    return x


def build(schematic, rules=None):
    cell = Drawing("ub_dc2_1", SITES, schematic, rules)
    r = cell.rules
    cell.frame()

    contact = r["Cnt.a"]
    half = contact / 2
    cap = r["M1.c1"]
    pad = contact + 2 * r["Cnt.d"]
    gate_half = r["Gat.a"] / 2
    wire = r["M1.a"] / 2

    x = gate_columns(r, cell.width)
    riser = side(r) + r["Cnt.c"] + half

    # keeper columns, their N_DYN contacts on the riser at the left end
    keeper_n = schematic.device("MKN").length
    keeper_p = schematic.device("MKP").length
    x["MKN"] = riser + half + r["Cnt.f"] + keeper_n / 2
    x["MKP"] = riser + half + r["Cnt.f"] + keeper_p / 2
    if x["M5"] - x["MKN"] < cell.contacted_pitch(keeper_n) - 1e-9:
        raise LayoutError(f"ub_dc2_1: {SITES} sites leave no room for the keeper")

    for name, partner in COLUMNS.items():
        x.setdefault(name, x[partner])
    length = {name: schematic.device(name).length for name in x}

    rows = cell.rows(schematic.device("MA").width, schematic.device("M1A").width)
    n_bottom, n_low, n_high = rows.n_bottom, rows.n_low, rows.n_high
    p_top, p_low, p_mid, p_high = rows.p_top, rows.p_low, rows.p_mid, rows.p_high
    t1, t2, t3 = rows.tracks

    # devices
    cell.chain(NMOS, NMOS_START)
    cell.row(NMOS, [x[name] for name in NMOS], bottom=n_bottom, lengths=[length[name] for name in NMOS])
    for names, start in PMOS_RUNS:
        cell.chain(names, start)
        cell.row(names, [x[name] for name in names], top=p_top, lengths=[length[name] for name in names])
    cell.columns(list(COLUMNS.values()), list(COLUMNS))

    diffusion = gate_half + r["Cnt.f"] + half
    mirror_ground = x["M5"] - diffusion
    dynamic = x["MA"] - diffusion
    foot_inner = x["MB"] + diffusion
    ground = x["M4A"] + diffusion
    foot_middle = x["M4B"] + diffusion
    output = x["M6A"] + diffusion
    foot_outer = x["M6B"] + diffusion
    supply = x["M1A"] - diffusion
    precharge_drain = x["M1B"] + diffusion
    output_supply = x["M7"] + diffusion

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

    # Gate poly. Columns with no PMOS stop at their pad or bar between the rows.
    bottom, top = n_bottom - r["Gat.c"], p_top + r["Gat.c"]
    for name in ("MA", "MB", "M6B"):
        cell.gate(x[name], bottom, top)
    cell.gate(x["M2"], bottom, t1 + pad / 2)
    cell.gate(x["M5"], bottom, t2 + pad / 2)
    cell.gate(x["M4A"], bottom, t1 + gate_half)
    cell.gate(x["M4B"], bottom, p_high + pad / 2)
    cell.gate(x["M6A"], bottom, t3 + pad / 2)

    # supply straps
    for column in (mirror_ground, ground):
        cell.rail_strap("VSS", column, n_low, 0)
    cell.rail_strap("VDD", supply, p_high, cell.height)
    for y in (p_low, p_mid):
        cell.contact("VDD", output_supply, y, metal=False)
    cell.rail_strap("VDD", output_supply, p_high, cell.height)
    vline("VDD", output_supply, p_low - half - cap, p_high)

    # M4's gates on a bar over the tracks, tied to VDD on a pad over the empty PMOS row
    cell.box("GatPoly", x["M4A"] - gate_half, t1 - gate_half, x["M4B"] + gate_half, t1 + gate_half)
    tie = cell.poly_contact("VDD", p_high, x["M4B"] - pad / 2)
    cell.metal1("VDD", tie - half - cap, p_high - half, tie + half + cap, cell.height)

    # N_FOOT: three diffusions, n_high past the VSS strap and n_low under Z, then t1 to M2's gate
    for column in (foot_inner, foot_middle, foot_outer):
        box("N_FOOT", column, n_low)
        box("N_FOOT", column, n_high)
        vline("N_FOOT", column, n_low, n_high)
    hline("N_FOOT", foot_inner, foot_middle, n_high)
    hline("N_FOOT", foot_middle, foot_outer, n_low)
    mirror_gate = cell.poly_contact("N_FOOT", t1, x["M2"] - pad / 2)
    vline("N_FOOT", foot_inner, n_high, t1)
    hline("N_FOOT", mirror_gate, foot_inner, t1)

    # N_DYN: n_high from the set stack to the keeper's end, up, then along p_low over the
    # precharge pair's drain to a pad on the bar that joins M6's gates and carries M7's
    box("N_DYN", dynamic, n_low)
    box("N_DYN", dynamic, n_high)
    vline("N_DYN", dynamic, n_low, n_high)
    hline("N_DYN", riser, dynamic, n_high)
    vline("N_DYN", riser, n_high - wire, p_low + wire)
    box("N_DYN", precharge_drain, p_low)
    bar_left = x["M6A"] + gate_half - pad
    cell.box("GatPoly", bar_left, t3 - pad / 2, x["M6B"] + gate_half, t3 + pad / 2)
    dynamic_gate = bar_left + pad / 2
    cell.contact("N_DYN", dynamic_gate, t3, metal=False)
    vline("N_DYN", dynamic_gate, t3 - half - cap, p_low + wire)
    hline("N_DYN", riser, dynamic_gate, p_low)

    # output strap from M6's shared drain up through M7's, then along p_mid to the pin
    box("Z", output, n_high)
    for y in (p_low, p_mid, p_high):
        cell.contact("Z", output, y, metal=False)
    cell.metal1("Z", output - half, n_high - half, output + half, p_high + half + cap)
    z_left = x["MA"]
    hline("Z", z_left, output, p_mid)

    # inputs: A on t3 to the left, B on t2 from M5's gate past MB's to the right
    a_gate = cell.poly_contact("A", t3, x["MA"] + gate_half - pad)
    b_left = cell.poly_contact("B", t2, x["M5"] + gate_half - pad)
    cell.poly_contact("B", t2, x["MB"] - gate_half)
    a_left = riser + wire + r["M1.b"] + wire
    hline("A", a_left, a_gate, t3)
    b_end = x["M4B"]
    hline("B", b_left, b_end, t2)

    # Keeper, a weak inverter from Z onto N_DYN. Its poly, contacts and Z wire are drawn
    # here alone so that the keeper can be deleted as a block, and N_DYN's riser stays.
    cell.gate(x["MKN"], bottom, n_bottom + schematic.device("MKN").width + r["Gat.c"], keeper_n)
    cell.gate(x["MKP"], bottom, top, keeper_p)
    box("N_DYN", riser, n_low, caps="y")
    box("N_DYN", riser, p_high, caps="y")
    vline("N_DYN", riser, n_low, p_high)
    keeper_supply = x["MKP"] + keeper_p / 2 + r["Cnt.f"] + half
    cell.rail_strap("VDD", keeper_supply, p_high, cell.height)
    keeper_gate = x["MKP"]
    box("Z", keeper_gate, p_mid)
    hline("Z", keeper_gate, z_left, p_mid)

    # pins, each with room for a router's Via1 pad
    landing = r["V1.a"] / 2 + r["V1.c1"]
    a_pin = a_left - wire + landing
    b_pin = b_end + wire - landing
    z_pin = round((z_left + output) / 2 / r["grid"]) * r["grid"]
    for net, px, py in (("A", a_pin, t3), ("B", b_pin, t2), ("Z", z_pin, p_mid)):
        cell.via_room(net, px, py)
        cell.pin(net, px, py)
    return cell
