"""Row-cell drawing on the kit's layers with klayout.db, from the rule table."""
from dataclasses import dataclass

import klayout.db as db

from . import rules as rule_table

DBU = 0.001


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Rows:
    """Heights of the two device rows, their contact rows and the three tracks between them, in um."""

    n_bottom: float
    n_top: float
    n_low: float
    n_high: float
    tracks: tuple  # lower, middle, upper
    p_bottom: float
    p_top: float
    p_low: float
    p_high: float

    @property
    def p_mid(self):
        return (self.p_low + self.p_high) / 2


class Drawing:
    """One row cell: frame, devices, contacts and Metal1, with each Metal1 shape on a net."""

    def __init__(self, name, sites, schematic, rules=None):
        self.rules = rules or rule_table.load()
        self.name = name
        self.schematic = schematic
        self.width = sites * self.rules["site_width"]
        self.height = self.rules["row_height"]
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.metal = {}
        self.pin_points = {}

    def units(self, value):
        grid = self.rules["grid"]
        steps = value / grid
        if abs(steps - round(steps)) > 1e-6:
            raise LayoutError(f"{self.name}: {value:.6f} um is off the {grid} um grid")
        return int(round(value / DBU))

    def shape_layer(self, name):
        return self.layout.layer(*self.rules.layer(name))

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{self.name}: empty {layer} box {x1} {y1} {x2} {y2}")
        self.top.shapes(self.shape_layer(layer)).insert(
            db.Box(self.units(x1), self.units(y1), self.units(x2), self.units(y2)))

    def metal1(self, net, x1, y1, x2, y2):
        self.box("Metal1", x1, y1, x2, y2)
        self.metal.setdefault(net, db.Region()).insert(
            db.Box(self.units(x1), self.units(y1), self.units(x2), self.units(y2)))

    # frame

    def frame(self):
        """Boundary, rails, well and substrate taps, NWell and pSD as the kit draws them."""
        r = self.rules
        width, height = self.width, self.height
        half_rail = r["rail_width"] / 2
        self.box("prBoundary", 0, 0, width, height)

        for net, y in (("VSS", r["rail_center"]), ("VDD", height - r["rail_center"])):
            self.metal1(net, 0, y - half_rail, width, y + half_rail)
            self.box("Activ", 0, y - r["tap_half"], width, y + r["tap_half"])
            self.pin_points[net] = (width / 2, y)

        size = r["Cnt.a"]
        x = r["tap_contact_x"]
        while x + size <= width - r["tap_contact_x"] + 1e-9:
            self.box("Cont", x, r["tap_contact_y"], x + size, r["tap_contact_y"] + size)
            self.box("Cont", x, r["tap_contact_top_y"], x + size, r["tap_contact_top_y"] + size)
            x += r["tap_contact_pitch"]

        self.box("pSD", -r["psd_overhang"], -r["psd_tap_half"],
                 width + r["psd_overhang"], r["psd_tap_half"])
        self.box("pSD", -r["psd_overhang"], r["psd_bottom"], width + r["psd_overhang"], r["psd_top"])
        self.box("NWell", -r["nwell_overhang"], r["nwell_bottom"],
                 width + r["nwell_overhang"], r["nwell_top"])

    # devices

    def chain(self, names, start):
        """Nets of the diffusions beside and between a row of devices, left to right.

        START is the leftmost diffusion's net. Each device must reach from its left
        diffusion to its right one in the schematic, so the layout cannot join
        diffusions that the schematic keeps apart.
        """
        nets = [start]
        for name in names:
            device = self.schematic.device(name)
            if nets[-1] not in device.diffusions():
                raise LayoutError(f"{self.name}: {name} does not touch diffusion {nets[-1]}")
            rest = device.diffusions() - {nets[-1]}
            nets.append(rest.pop() if rest else nets[-1])
        return nets

    def row(self, names, gates, bottom=None, top=None):
        """Activ of one row; each device's stripe is as tall as its width in the schematic.

        NMOS rows hang from BOTTOM, PMOS rows from TOP. GATES are the gate centres.
        """
        r = self.rules
        edge = r["Cnt.c"] + r["Cnt.a"] + r["Cnt.f"] + r["Gat.a"] / 2
        for index, name in enumerate(names):
            device = self.schematic.device(name)
            left = gates[index] - edge if index == 0 else (gates[index - 1] + gates[index]) / 2
            right = gates[index] + edge if index == len(names) - 1 else (gates[index] + gates[index + 1]) / 2
            if abs(device.length - r["Gat.a"]) > 1e-9:
                raise LayoutError(f"{self.name}: {name} has l={device.length}, only {r['Gat.a']} is drawn")
            if bottom is not None:
                self.box("Activ", left, bottom, right, bottom + device.width)
            else:
                self.box("Activ", left, top - device.width, right, top)

    def columns(self, nmos, pmos):
        """Each NMOS shares its gate column with the PMOS below it in the list, so both need one gate net."""
        for n_name, p_name in zip(nmos, pmos):
            if self.schematic.device(n_name).gate != self.schematic.device(p_name).gate:
                raise LayoutError(f"{self.name}: {n_name} and {p_name} share a column but not a gate")

    def rows(self, width_n, width_p):
        """NMOS row on the pSD edge, three Metal1 tracks, PMOS row under the pSD's top, bottom up."""
        r = self.rules
        contact = r["Cnt.a"]
        half = contact / 2
        pitch = contact + r["M1.b"]
        n_bottom = r["psd_tap_half"] + r["pSD.j"]
        n_top = n_bottom + width_n
        lower = n_top + r["Cnt.e"] + half
        tracks = (lower, lower + pitch, lower + 2 * pitch)
        p_bottom = tracks[-1] + half + r["Cnt.e"]
        p_top = p_bottom + width_p
        found = Rows(n_bottom, n_top, n_bottom + r["Cnt.c"] + half, n_top - r["Cnt.c"] - half, tracks,
                     p_bottom, p_top, p_bottom + r["Cnt.c"] + half, p_top - r["Cnt.c"] - half)
        if p_top > r["psd_top"] - r["pSD.i"] + 1e-9:
            raise LayoutError(f"{self.name}: PMOS row reaches past the pSD enclosure of its gates")
        if found.n_high - found.n_low < pitch - 1e-9:
            raise LayoutError(f"{self.name}: NMOS row too narrow for a row wire to pass a contact")
        return found

    def diffusion_columns(self, gates):
        """Contact columns at both ends of the row and midway between gates."""
        r = self.rules
        outer = r["Gat.a"] / 2 + r["Cnt.f"] + r["Cnt.a"] / 2
        middle = [(left + right) / 2 for left, right in zip(gates, gates[1:])]
        return [gates[0] - outer, *middle, gates[-1] + outer]

    def gate(self, x, y1, y2):
        half = self.rules["Gat.a"] / 2
        self.box("GatPoly", x - half, y1, x + half, y2)

    def contact(self, net, x, y, metal=True):
        """A diffusion or poly contact centred on (x, y); Metal1 is left to the caller when metal is False."""
        half = self.rules["Cnt.a"] / 2
        self.box("Cont", x - half, y - half, x + half, y + half)
        if metal:
            cap = self.rules["M1.c1"]
            self.metal1(net, x - half - cap, y - half, x + half + cap, y + half)

    def rail_strap(self, net, x, y, rail_y):
        """A diffusion contact at (x, y) strapped in Metal1 to the rail at rail_y."""
        half, cap = self.rules["Cnt.a"] / 2, self.rules["M1.c1"]
        self.contact(net, x, y, metal=False)
        low, high = sorted((rail_y, y + (half if rail_y < y else -half)))
        self.metal1(net, x - half - cap, low, x + half + cap, high)

    def poly_contact(self, net, y, pad_left):
        """Contact on a GatPoly pad whose left edge is pad_left; the pad is Cnt.d around the contact."""
        r = self.rules
        side = r["Cnt.a"] + 2 * r["Cnt.d"]
        self.box("GatPoly", pad_left, y - side / 2, pad_left + side, y + side / 2)
        self.contact(net, pad_left + side / 2, y)
        return pad_left + side / 2

    # pins

    def pin(self, net, x, y):
        """Label point of a port; the label goes on the net's Metal1 that holds it."""
        grid = self.rules["grid"]
        self.pin_points[net] = (round(x / grid) * grid, round(y / grid) * grid)

    def finish(self):
        """Merge Metal1 per net, copy port nets onto the pin purpose, and label them."""
        merged = {net: region.merged() for net, region in self.metal.items()}
        nets = sorted(merged)
        for index, net in enumerate(nets):
            for other in nets[index + 1:]:
                if not merged[net].interacting(merged[other]).is_empty():
                    raise LayoutError(f"{self.name}: Metal1 of {net} touches {other}")
        pin_layer = self.shape_layer("Metal1_pin")
        text_layer = self.shape_layer("Metal1_text")
        for net in self.schematic.ports:
            if net not in self.metal:
                raise LayoutError(f"{self.name}: port {net} has no Metal1")
            if net not in self.pin_points:
                raise LayoutError(f"{self.name}: port {net} has no label point")
            x, y = self.pin_points[net]
            point = db.Point(self.units(x), self.units(y))
            if not any(polygon.inside(point) for polygon in self.metal[net].merged().each()):
                raise LayoutError(f"{self.name}: label of {net} is off its Metal1")
            self.top.shapes(pin_layer).insert(self.metal[net].merged())
            self.top.shapes(text_layer).insert(db.Text(net, db.Trans(point)))

    def write(self, path):
        self.finish()
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
