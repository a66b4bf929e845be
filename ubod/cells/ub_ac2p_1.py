"""ub_ac2p_1: placement and routing of the asymmetric C-element Z = A (P + Z), 6 sites."""
from ..layout import Drawing, LayoutError

SITES = 6

# One diffusion, gates left to right; NMOS and PMOS share each gate column.
NMOS = ["MN3", "MN2", "MN1", "MN4"]
PMOS = ["MP3", "MP2", "MP1", "MP4"]
NMOS_START = "N1"
PMOS_START = "VDD"


def build(schematic, rules=None):
    cell = Drawing("ub_ac2p_1", SITES, schematic, rules)
    r = cell.rules
    cell.frame()

    n_nets = cell.chain(NMOS, NMOS_START)
    p_nets = cell.chain(PMOS, PMOS_START)
    cell.columns(NMOS, PMOS)
    for names in (NMOS, PMOS):
        if len({schematic.device(name).width for name in names}) > 1:
            raise LayoutError(f"ub_ac2p_1: {', '.join(names)} differ in width, the row is drawn with one")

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
    track_a, track_z, track_p = rows.tracks

    # gate columns; the inverter gate sits wide of the A gate to leave room for the Z_N strip
    contacted = r["Gat.a"] + 2 * r["Cnt.f"] + contact
    strip_contact = gate_half + r["Gat.b"] + pad / 2
    output_contact = strip_contact + half + cap + r["M1.b"] + half
    strip_gap = output_contact - half - r["Cnt.f"] - gate_half
    pitches = [contacted, contacted, max(contacted, strip_gap)]
    end = r["Cnt.c"] + contact + r["Cnt.f"] + gate_half

    # The Activ ends as near the right side as the pSD's overhang and a neighbour's Activ
    # allow, and the spare room goes left, where A and P are clear of the Z feedback.
    grid = r["grid"]
    side = max(r["Act.b"] / 2, r["pSD.c"] - r["psd_overhang"])
    first = cell.width - side - end - sum(pitches)
    gates = [int(first / grid + 1e-6) * grid]
    for pitch in pitches:
        gates.append(gates[-1] + pitch)

    cell.row(NMOS, gates, bottom=n_bottom)
    cell.row(PMOS, gates, top=p_top)
    for x in gates:
        cell.gate(x, n_bottom - r["Gat.c"], p_top + r["Gat.c"])

    d0, d1, d2, d3, d4 = cell.diffusion_columns(gates)

    # supply straps
    cell.rail_strap(n_nets[3], d3, n_low, 0)
    for x in (d0, d3):
        cell.rail_strap(p_nets[0], x, p_high, cell.height)

    # N1 along the NMOS row, under the Z_N wire
    cell.contact(n_nets[0], d0, n_low)
    cell.contact(n_nets[0], d2, n_low)
    cell.metal1(n_nets[0], d0 - half - cap, n_low - half, d2 + half + cap, n_low + half)

    # inputs on poly pads; Z and P lean right, A leans left, away from the Z_N strip
    z_gate = cell.poly_contact("Z", track_z, gates[0] - gate_half)
    p_gate = cell.poly_contact("P", track_p, gates[1] - gate_half)
    a_gate = cell.poly_contact("A", track_a, gates[2] - pad + gate_half)

    # Z_N reaches the inverter gate through a poly strip, N side at track A, P side at track P
    strip_left = gates[2] + gate_half + r["Gat.b"]
    cell.box("GatPoly", strip_left, track_a - pad / 2, gates[3] + gate_half, track_p + pad / 2)
    zn_x = cell.poly_contact("Z_N", track_a, strip_left)
    cell.poly_contact("Z_N", track_p, strip_left)
    cell.contact("Z_N", d1, n_high)
    cell.contact("Z_N", d2, p_low)
    cell.metal1("Z_N", d1 - half - cap, n_high - half, zn_x + half, n_high + half)
    cell.metal1("Z_N", zn_x - half, n_high - half, zn_x + half, track_a + half)
    cell.metal1("Z_N", d2 - half - cap, p_low - half, zn_x + half, p_low + half)
    cell.metal1("Z_N", zn_x - half, track_p - half, zn_x + half, p_low + half)

    # output strap, fed back to the Z gate along track Z
    for y in (n_low, n_high, p_low, p_mid, p_high):
        cell.contact("Z", d4, y, metal=False)
    cell.metal1("Z", d4 - half, n_low - half - cap, d4 + half, p_high + half + cap)
    z_left = z_gate - half - cap
    cell.metal1("Z", z_left, track_z - half, d4 + half, track_z + half)

    # A and P run left to half a Metal1 space from the side; left of the Z wire's end
    # they have room above and below for a router's Via1 pad.
    wire_left = r["M1.b"] / 2
    landing = z_left - r["M1.b"] - wire_left
    if landing < r["V1.a"] + 2 * r["V1.c1"] - 1e-9:
        raise LayoutError(f"ub_ac2p_1: {landing:.3f} um of A and P clear of Z is too short for a Via1 pad")
    cell.metal1("A", wire_left, track_a - half, a_gate + half + cap, track_a + half)
    cell.metal1("P", wire_left, track_p - half, p_gate + half + cap, track_p + half)

    cell.pin("A", wire_left + landing / 2, track_a)
    cell.pin("P", wire_left + landing / 2, track_p)
    cell.pin("Z", d4, track_z)
    return cell
