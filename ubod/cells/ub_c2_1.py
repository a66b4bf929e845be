"""ub_c2_1: placement and routing of the two-input C-element, 8 sites."""
from ..layout import Drawing

SITES = 8

# One diffusion, gates left to right; NMOS and PMOS share each gate column.
NMOS = ["MN4", "MN3", "MN5", "MN2", "MN1", "MN6"]
PMOS = ["MP4", "MP3", "MP5", "MP2", "MP1", "MP6"]
NMOS_START = "N2"
PMOS_START = "P2"


def build(schematic, rules=None):
    cell = Drawing("ub_c2_1", SITES, schematic, rules)
    r = cell.rules
    cell.frame()

    n_nets = cell.chain(NMOS, NMOS_START)
    p_nets = cell.chain(PMOS, PMOS_START)
    cell.columns(NMOS, PMOS)

    contact = r["Cnt.a"]
    half = contact / 2
    cap = r["M1.c1"]
    pad = contact + 2 * r["Cnt.d"]
    gate_half = r["Gat.a"] / 2
    width_n = schematic.device(NMOS[0]).width
    width_p = schematic.device(PMOS[0]).width

    rows = cell.rows(width_n, width_p)
    n_bottom, n_low, n_high = rows.n_bottom, rows.n_low, rows.n_high
    p_top, p_low, p_high, p_mid = rows.p_top, rows.p_low, rows.p_high, rows.p_mid
    track_a, track_z, track_b = rows.tracks

    # gate columns; the inverter gate sits wide of MN1 to leave room for the Z_N strip
    contacted = r["Gat.a"] + 2 * r["Cnt.f"] + contact
    plain = r["Gat.a"] + r["Gat.b"]
    strip_contact = pad - gate_half + r["Gat.b"] + pad / 2
    output_contact = strip_contact + half + cap + r["M1.b"] + half
    strip_gap = output_contact - half - r["Cnt.f"] - gate_half
    pitches = [contacted, contacted, contacted, plain, strip_gap]
    end = r["Cnt.c"] + contact + r["Cnt.f"] + gate_half
    span = 2 * end + sum(pitches)
    left = round((cell.width - span) / 2 / r["grid"]) * r["grid"]
    gates = [left + end]
    for pitch in pitches:
        gates.append(gates[-1] + pitch)

    cell.row(NMOS, gates, bottom=n_bottom)
    cell.row(PMOS, gates, top=p_top)
    for x in gates:
        cell.gate(x, n_bottom - r["Gat.c"], p_top + r["Gat.c"])

    d0, d1, d2, d3, _, d5, d6 = cell.diffusion_columns(gates)

    # supply straps
    for x in (d1, d5):
        cell.rail_strap(n_nets[1], x, n_low, 0)
        cell.rail_strap(p_nets[1], x, p_high, cell.height)

    # N2 and P2 along the rows, under and over the gate pads
    for net, y in ((n_nets[0], n_high), (p_nets[0], p_low)):
        cell.contact(net, d0, y)
        cell.contact(net, d2, y)
        cell.metal1(net, d0 - half - cap, y - half, d2 + half + cap, y + half)

    # inputs on poly pads; pads beside an uncontacted neighbour lean away from it
    a_left = cell.poly_contact("A", track_a, gates[1] - pad + gate_half)
    a_right = cell.poly_contact("A", track_a, gates[4] - gate_half)
    cell.metal1("A", a_left - half - cap, track_a - half, a_right + half + cap, track_a + half)
    b_left = cell.poly_contact("B", track_b, gates[0] - pad / 2)
    b_right = cell.poly_contact("B", track_b, gates[3] - pad + gate_half)
    cell.metal1("B", b_left - half - cap, track_b - half, b_right + half + cap, track_b + half)

    # Z_N reaches the inverter gate through a poly strip, N side at track A, P side at track B
    strip_left = gates[4] - gate_half + pad + r["Gat.b"]
    cell.box("GatPoly", strip_left, track_a - pad / 2, gates[5] + gate_half, track_b + pad / 2)
    zn_x = cell.poly_contact("Z_N", track_a, strip_left)
    cell.poly_contact("Z_N", track_b, strip_left)
    cell.contact("Z_N", d3, n_high)
    cell.contact("Z_N", d3, p_low)
    cell.metal1("Z_N", d3 - half - cap, n_high - half, zn_x + half, n_high + half)
    cell.metal1("Z_N", zn_x - half, n_high - half, zn_x + half, track_a + half)
    cell.metal1("Z_N", d3 - half - cap, p_low - half, zn_x + half, p_low + half)
    cell.metal1("Z_N", zn_x - half, track_b - half, zn_x + half, p_low + half)

    # output strap, fed back to the Z gate along track Z
    for y in (n_low, n_high, p_low, p_mid, p_high):
        cell.contact("Z", d6, y, metal=False)
    cell.metal1("Z", d6 - half, n_low - half - cap, d6 + half, p_high + half + cap)
    z_gate = cell.poly_contact("Z", track_z, gates[2] - pad + gate_half)
    cell.metal1("Z", z_gate - half - cap, track_z - half, d6 + half, track_z + half)

    cell.pin("A", (a_left + a_right) / 2, track_a)
    cell.pin("B", (b_left + b_right) / 2, track_b)
    cell.pin("Z", d6, track_z)
    return cell
