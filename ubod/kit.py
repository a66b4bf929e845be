"""Remeasures the [kit] figures of the rule table on the kit's own cells."""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ubod import rules as rule_table
from ubod.rules import kit_file

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

LAYER_SPEC = re.compile(r"^(\w+) (\d+)/(\d+)$")


class KitError(Exception):
    pass


class Unmeasurable(Exception):
    pass


@dataclass(frozen=True)
class Site:
    width: float
    height: float


@dataclass(frozen=True)
class Figure:
    name: str
    cell: str
    layer: str
    table: float
    measured: float | None
    problem: str | None


def read_gds(path=None):
    path = Path(path) if path is not None else kit_file(KIT_GDS)
    if not path.is_file():
        raise KitError(f"kit GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"cannot read kit GDS {path}: {error}") from None
    if layout.cells() == 0:
        raise KitError(f"kit GDS {path} holds no cells")
    return layout


def read_site(path=None):
    """Size of the CoreSite in the kit's cell LEF, in um."""
    path = Path(path) if path is not None else kit_file(KIT_LEF)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read kit LEF {path}: {error}") from None
    match = re.search(r"^\s*SITE\s+CoreSite\b(.*?)^\s*END\s+CoreSite", text, re.M | re.S)
    size = match and re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1))
    if not size:
        raise KitError(f"kit LEF {path} has no SIZE for SITE CoreSite")
    try:
        return Site(float(size.group(1)), float(size.group(2)))
    except ValueError:
        raise KitError(f"kit LEF {path} gives CoreSite SIZE {size.group(0)!r}") from None


def full_width_bands(region, left, right):
    """Y intervals over which the region covers the whole span from left to right."""
    if region.is_empty():
        return []
    extent = region.bbox()
    window = db.Region(db.Box(left, extent.bottom, right, extent.top))

    # Each connected gap projects onto one y interval, so the bands are what
    # those intervals leave of the window.
    gaps = sorted((p.bbox().bottom, p.bbox().top) for p in (window - region).merged().each())
    bands = []
    bottom = extent.bottom
    for gap_bottom, gap_top in gaps:
        if gap_bottom > bottom:
            bands.append((bottom, gap_bottom))
        bottom = max(bottom, gap_top)
    if extent.top > bottom:
        bands.append((bottom, extent.top))
    return bands


def _steps(positions):
    return sorted({b - a for a, b in zip(positions, positions[1:])})


class Probe:
    """Shapes of one kit cell, in database units."""

    def __init__(self, rules, layout, cell, layer, site):
        self.rules = rules
        self.layout = layout
        self.cell = cell
        self.layer = layer
        self.site = site
        self.dbu = layout.dbu

    def region(self, layer=None):
        layer, datatype = self.layer if layer is None else self.rules.layer(layer)
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            raise Unmeasurable(f"the kit GDS has no layer {layer}/{datatype}")
        region = db.Region(self.cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            raise Unmeasurable(f"{self.cell.name} has no shapes on {layer}/{datatype}")
        return region

    def boundary(self, region=None):
        region = self.region("prBoundary") if region is None else region
        if region.count() != 1 or not region.is_box():
            raise Unmeasurable(f"the boundary of {self.cell.name} is not one rectangle")
        return region.bbox()

    def um(self, value):
        return round(value * self.dbu, 6)

    def rails(self, layer=None):
        """Lowest and highest full-width bands of a layer, as (bottom, top) pairs."""
        box = self.boundary()
        bands = full_width_bands(self.region(layer), box.left, box.right)
        if len(bands) < 2:
            raise Unmeasurable(f"{self.cell.name} has no full-width strips at both edges")
        return bands[0], bands[-1]

    def tap_rows(self):
        """Left and bottom edges of the contacts on the Activ tap strips, VSS then VDD."""
        rows = []
        for bottom, top in self.rails("Activ"):
            row = sorted((p.bbox().left, p.bbox().bottom) for p in self.region().each()
                         if bottom < p.bbox().center().y < top)
            if len(row) < 2:
                raise Unmeasurable(f"{self.cell.name} has fewer than two contacts on a tap strip")
            rows.append(row)
        return rows


def row_height(probe):
    box = probe.boundary(probe.region())
    notes = []
    if not math.isclose(probe.um(box.height()), probe.site.height, abs_tol=probe.dbu / 2):
        notes.append(f"the LEF CoreSite height is {probe.site.height}")
    return probe.um(box.height()), notes


def site_width(probe):
    index = probe.layout.find_layer(*probe.layer)
    widths = []
    for cell in probe.layout.each_cell():
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            widths.append(region.bbox().width())
    if not widths:
        raise Unmeasurable("no kit cell has a boundary")
    width = probe.um(math.gcd(*widths))
    notes = []
    if not math.isclose(width, probe.site.width, abs_tol=probe.dbu / 2):
        notes.append(f"the LEF CoreSite width is {probe.site.width}")
    return width, notes


def rail_width(probe):
    (vss_bottom, vss_top), (vdd_bottom, vdd_top) = probe.rails()
    notes = []
    if vdd_top - vdd_bottom != vss_top - vss_bottom:
        notes.append(f"the VDD rail is {probe.um(vdd_top - vdd_bottom)} wide")
    return probe.um(vss_top - vss_bottom), notes


def rail_center(probe):
    box = probe.boundary()
    (vss_bottom, vss_top), (vdd_bottom, vdd_top) = probe.rails()
    offset = (vss_bottom + vss_top) / 2 - box.bottom
    notes = []
    if box.top - (vdd_bottom + vdd_top) / 2 != offset:
        notes.append(f"the VDD rail centre is {probe.um((vdd_bottom + vdd_top) / 2 - box.bottom)}")
    return probe.um(offset), notes


def _nwell(probe):
    wells = list(probe.region().each())
    if len(wells) != 1:
        raise Unmeasurable(f"{probe.cell.name} has {len(wells)} NWell shapes, not one")
    return wells[0].bbox()


def nwell_bottom(probe):
    return probe.um(_nwell(probe).bottom - probe.boundary().bottom), []


def nwell_top(probe):
    return probe.um(_nwell(probe).top - probe.boundary().bottom), []


def _overhang(probe, boxes):
    box = probe.boundary()
    sides = [(part.left, box.left - part.left) for part in boxes]
    sides += [(part.right, part.right - box.right) for part in boxes]
    least = min(overhang for _, overhang in sides)
    notes = [f"the edge at x = {probe.um(x - box.left)} overhangs by {probe.um(overhang)}"
             for x, overhang in sides if overhang != least]
    return probe.um(least), notes


def nwell_overhang(probe):
    return _overhang(probe, [_nwell(probe)])


def _psd_parts(probe):
    bottom = probe.boundary().bottom
    parts = [p.bbox() for p in probe.region().each()]
    taps = [part for part in parts if part.bottom < bottom < part.top]
    others = [part for part in parts if not part.bottom < bottom < part.top]
    if len(taps) != 1 or len(others) != 1:
        raise Unmeasurable(f"{probe.cell.name} does not have one pSD tap and one pSD region")
    return taps[0], others[0]


def psd_bottom(probe):
    return probe.um(_psd_parts(probe)[1].bottom - probe.boundary().bottom), []


def psd_top(probe):
    return probe.um(_psd_parts(probe)[1].top - probe.boundary().bottom), []


def psd_tap_half(probe):
    tap, _ = _psd_parts(probe)
    notes = []
    if tap.top + tap.bottom != 2 * probe.boundary().bottom:
        notes.append("the pSD tap is not centred on the bottom edge")
    return probe.um(tap.height() / 2), notes


def psd_overhang(probe):
    return _overhang(probe, _psd_parts(probe))


def tap_half(probe):
    box = probe.boundary()
    (vss_bottom, vss_top), (vdd_bottom, vdd_top) = probe.rails()
    notes = []
    if vss_bottom + vss_top != 2 * box.bottom:
        notes.append("the VSS tap strip is not centred on the bottom edge")
    if vdd_bottom + vdd_top != 2 * box.top:
        notes.append("the VDD tap strip is not centred on the top edge")
    if vdd_top - vdd_bottom != vss_top - vss_bottom:
        notes.append(f"the VDD tap strip is {probe.um(vdd_top - vdd_bottom)} high")
    return probe.um((vss_top - vss_bottom) / 2), notes


def tap_contact_x(probe):
    left = probe.boundary().left
    vss, vdd = probe.tap_rows()
    notes = []
    if vdd[0][0] != vss[0][0]:
        notes.append(f"the first VDD tap contact is at {probe.um(vdd[0][0] - left)}")
    return probe.um(vss[0][0] - left), notes


def tap_contact_pitch(probe):
    notes = []
    pitches = []
    for rail, row in zip(("VSS", "VDD"), probe.tap_rows()):
        steps = _steps([x for x, _ in row])
        if len(steps) > 1:
            notes.append(f"the {rail} tap contacts are spaced {[probe.um(s) for s in steps]}")
        pitches.append(steps[0])
    if pitches[0] != pitches[1]:
        notes.append(f"the VDD tap contact pitch is {probe.um(pitches[1])}")
    return probe.um(pitches[0]), notes


def _contact_bottom(probe, row, rail):
    bottoms = sorted({y for _, y in row})
    notes = []
    if len(bottoms) > 1:
        notes.append(f"the {rail} tap contacts sit at {[probe.um(y) for y in bottoms]}")
    return probe.um(bottoms[0] - probe.boundary().bottom), notes


def tap_contact_y(probe):
    return _contact_bottom(probe, probe.tap_rows()[0], "VSS")


def tap_contact_top_y(probe):
    return _contact_bottom(probe, probe.tap_rows()[1], "VDD")


FIGURES = {
    "row_height": row_height,
    "site_width": site_width,
    "rail_width": rail_width,
    "rail_center": rail_center,
    "nwell_bottom": nwell_bottom,
    "nwell_top": nwell_top,
    "nwell_overhang": nwell_overhang,
    "psd_bottom": psd_bottom,
    "psd_top": psd_top,
    "psd_tap_half": psd_tap_half,
    "psd_overhang": psd_overhang,
    "tap_half": tap_half,
    "tap_contact_x": tap_contact_x,
    "tap_contact_pitch": tap_contact_pitch,
    "tap_contact_y": tap_contact_y,
    "tap_contact_top_y": tap_contact_top_y,
}


def _layer(rules, spec):
    match = LAYER_SPEC.match(spec) if isinstance(spec, str) else None
    if match is None:
        raise Unmeasurable(f"layer {spec!r} is not written as NAME LAYER/DATATYPE")
    name, layer = match.group(1), (int(match.group(2)), int(match.group(3)))
    if name not in rules.layers or tuple(rules.layers[name]) != layer:
        raise Unmeasurable(f"layer {spec!r} disagrees with the [layers] table")
    return layer


def _measure_one(rules, layout, site, name, entry):
    if name not in FIGURES:
        raise Unmeasurable("no measurement is defined for this figure")
    layer = _layer(rules, entry.get("layer"))
    cell = layout.cell(entry["cell"]) if isinstance(entry.get("cell"), str) else None
    if cell is None:
        raise Unmeasurable(f"the kit GDS has no cell {entry.get('cell')!r}")

    probe = Probe(rules, layout, cell, layer, site)
    probe.region()
    return FIGURES[name](probe)


def measure(rules, layout, site):
    """Each [kit] figure measured on its cell and layer, with any problem found."""
    if not rules.kit:
        raise KitError("rule table has no [kit] entries to measure")
    # Half a database unit, so a figure one nm off the table is reported.
    tolerance = layout.dbu / 2

    figures = []
    for name, entry in rules.kit.items():
        table = entry["value"]
        try:
            measured, notes = _measure_one(rules, layout, site, name, entry)
        except Unmeasurable as error:
            figures.append(Figure(name, entry.get("cell"), entry.get("layer"), table, None,
                                  f"{name}: {error}"))
            continue
        if not math.isclose(measured, table, rel_tol=0, abs_tol=tolerance):
            notes = [f"measured {measured}, table {table}"] + notes
        problem = f"{name}: " + "; ".join(notes) if notes else None
        figures.append(Figure(name, entry["cell"], entry["layer"], table, measured, problem))
    return figures


def compare(rules, layout=None, site=None):
    """Disagreements between the [kit] table and the kit's cells, one line each."""
    if not isinstance(layout, db.Layout):
        layout = read_gds(layout)
    if not isinstance(site, Site):
        site = read_site(site)
    return [figure.problem for figure in measure(rules, layout, site) if figure.problem]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ubod.kit", description=__doc__)
    parser.add_argument("--table", default=rule_table.TABLE, help="rule table (ubod/rules.toml)")
    parser.add_argument("--gds", help="kit cell GDS (default under $PDK_ROOT)")
    parser.add_argument("--lef", help="kit cell LEF with the CoreSite (default under $PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        rules = rule_table.load(args.table)
        figures = measure(rules, read_gds(args.gds), read_site(args.lef))
    except (rule_table.RuleError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{'figure':<18} {'cell':<14} {'layer':<17} {'measured':>9} {'table':>9}  result")
    for figure in figures:
        measured = "-" if figure.measured is None else f"{figure.measured:g}"
        result = figure.problem or "ok"
        print(f"{figure.name:<18} {str(figure.cell):<14} {str(figure.layer):<17} "
              f"{measured:>9} {figure.table:>9g}  {result}")
    problems = sum(figure.problem is not None for figure in figures)
    print(f"{len(figures) - problems} figures agree, {problems} disagree")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
