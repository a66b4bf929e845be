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
        self.metal2 = {}
        self.pin_points = {}
        self.channels = []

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

    def via1(self, net, x, y, along="x"):
        """Via1 centred on (x, y), its Metal1 pad long ALONG x or y, and a Metal2 landing."""
        r = self.rules
        half = r["V1.a"] / 2
        side, end = half + r["V1.c"], half + r["V1.c1"]
        wide, high = (end, side) if along == "x" else (side, end)
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.metal1(net, x - wide, y - high, x + wide, y + high)
        landing = max(r["Mn.a"] / 2, half + r["Mn.c"])
        self.metal2_box(net, x - landing, y - landing, x + landing, y + landing)

    def metal2_box(self, net, x1, y1, x2, y2):
        self.box("Metal2", x1, y1, x2, y2)
        self.metal2.setdefault(net, db.Region()).insert(
            db.Box(self.units(x1), self.units(y1), self.units(x2), self.units(y2)))

    def jumper(self, net, x, y1, y2, along=("x", "x")):
        """A Metal2 strip up the column x between Via1 at y1 and y2, for a net that Metal1 cannot carry."""
        r = self.rules
        low, high = sorted((y1, y2))
        width = max(r["Mn.a"], r["V1.a"] + 2 * r["Mn.c"])
        reach = r["V1.a"] / 2 + r["Mn.c1"]
        self.via1(net, x, y1, along[0])
        self.via1(net, x, y2, along[1])
        self.metal2_box(net, x - width / 2, low - reach, x + width / 2, high + reach)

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

    def row(self, names, gates, bottom=None, top=None, lengths=None):
        """Activ of one row; each device's stripe is as tall as its width in the schematic.

        NMOS rows hang from BOTTOM, PMOS rows from TOP. GATES are the gate centres and
        LENGTHS the drawn gate lengths, Gat.a unless given; each must be its device's l.
        Between stripes of one width the step lies midway between the gates' edges;
        otherwise the wider stripe reaches Act.c past its gate, as the whole of its drain
        or source must.
        """
        r = self.rules
        lengths = list(lengths) if lengths is not None else [r["Gat.a"]] * len(names)
        contact = r["Cnt.c"] + r["Cnt.a"] + r["Cnt.f"]
        widths = [self.schematic.device(name).width for name in names]

        def step(index):
            left_edge = gates[index] + lengths[index] / 2
            right_edge = gates[index + 1] - lengths[index + 1] / 2
            middle = (left_edge + right_edge) / 2
            if abs(widths[index] - widths[index + 1]) < 1e-9:
                return middle
            if widths[index] > widths[index + 1]:
                found = max(middle, left_edge + r["Act.c"])
                narrow = right_edge - found
            else:
                found = min(middle, right_edge - r["Act.c"])
                narrow = found - left_edge
            if narrow < r["Gat.d"] - 1e-9:
                raise LayoutError(f"{self.name}: {names[index]} and {names[index + 1]} are too close "
                                  "for their step in width")
            return found

        for index, name in enumerate(names):
            device = self.schematic.device(name)
            length = lengths[index]
            if abs(device.length - length) > 1e-9:
                raise LayoutError(f"{self.name}: {name} has l={device.length}, only {length} is drawn")
            if length < r["Gat.a"] - 1e-9:
                raise LayoutError(f"{self.name}: {name} is drawn {length} um long, under Gat.a")
            left = gates[index] - length / 2 - contact if index == 0 else step(index - 1)
            right = gates[index] + length / 2 + contact if index == len(names) - 1 else step(index)
            if bottom is not None:
                low, high = bottom, bottom + device.width
            else:
                low, high = top - device.width, top
            self.box("Activ", left, low, right, high)
            self.channels.append((name, gates[index], length, left, low, right, high))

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

    def diffusion_columns(self, gates, lengths=None):
        """Contact columns at both ends of the row and midway between the gates' edges."""
        r = self.rules
        lengths = list(lengths) if lengths is not None else [r["Gat.a"]] * len(gates)
        outer = r["Cnt.f"] + r["Cnt.a"] / 2
        middle = [(left + left_length / 2 + right - right_length / 2) / 2
                  for left, right, left_length, right_length
                  in zip(gates, gates[1:], lengths, lengths[1:])]
        return [gates[0] - lengths[0] / 2 - outer, *middle, gates[-1] + lengths[-1] / 2 + outer]

    def contacted_pitch(self, left=None, right=None):
        """Least distance between the centres of two gates with a diffusion contact between them."""
        r = self.rules
        left = r["Gat.a"] if left is None else left
        right = r["Gat.a"] if right is None else right
        return left / 2 + 2 * r["Cnt.f"] + r["Cnt.a"] + right / 2

    def gate(self, x, y1, y2, length=None):
        half = (self.rules["Gat.a"] if length is None else length) / 2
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

    def via_room(self, net, x, y):
        """Raise unless a router's Via1 pad, long along x, fits on NET's Metal1 at (x, y).

        The pad is Via1 with its Metal1 enclosure and endcaps, and it must keep M1.b from
        every other net's Metal1 as drawn so far.
        """
        r = self.rules
        wide, high = r["V1.a"] / 2 + r["V1.c1"], r["V1.a"] / 2 + r["V1.c"]
        pad = db.Region(db.Box(self.units(x - wide), self.units(y - high),
                               self.units(x + wide), self.units(y + high)))
        point = db.Point(self.units(x), self.units(y))
        if not any(polygon.inside(point) for polygon in self.metal.get(net, db.Region()).merged().each()):
            raise LayoutError(f"{self.name}: no Metal1 of {net} under its Via1 pad at {x}, {y}")
        others = db.Region()
        for other, region in self.metal.items():
            if other != net:
                others += region
        space = self.units(r["M1.b"])
        if not pad.interacting(others).is_empty() or not pad.separation_check(others, space).is_empty():
            raise LayoutError(f"{self.name}: a Via1 pad on {net} at {x}, {y} comes within M1.b "
                              "of another net")

    def check_channels(self):
        """Raise unless the GatPoly across each device's Activ is one stripe as long as its l."""
        poly = db.Region(self.top.begin_shapes_rec(self.shape_layer("GatPoly"))).merged()
        for name, x, length, left, low, right, high in self.channels:
            stripe = db.Box(self.units(left), self.units(low), self.units(right), self.units(high))
            found = [polygon.bbox() for polygon in (poly & db.Region(stripe)).each()]
            drawn = db.Box(self.units(x - length / 2), stripe.bottom, self.units(x + length / 2), stripe.top)
            if found != [drawn]:
                raise LayoutError(f"{self.name}: the gate of {name} is not one GatPoly stripe "
                                  f"{length} um long across its Activ")

    def finish(self):
        """Check that no two nets touch and every gate is as drawn, copy port nets onto the
        Metal1 pin purpose, and label them."""
        for layer, shapes in (("Metal1", self.metal), ("Metal2", self.metal2)):
            merged = {net: region.merged() for net, region in shapes.items()}
            nets = sorted(merged)
            for index, net in enumerate(nets):
                for other in nets[index + 1:]:
                    if not merged[net].interacting(merged[other]).is_empty():
                        raise LayoutError(f"{self.name}: {layer} of {net} touches {other}")
        self.check_channels()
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
