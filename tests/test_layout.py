import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from table_edits import shifted_table
from ubod import layout, netlist, rules
from ubod.cells import ub_ac2p_1, ub_c2_1

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def schematic():
    return netlist.read(ROOT / "cells/ub_c2_1/ub_c2_1.cdl", "ub_c2_1")


@pytest.fixture(scope="module")
def asymmetric():
    return netlist.read(ROOT / "cells/ub_ac2p_1/ub_ac2p_1.cdl", "ub_ac2p_1")


def altered(schematic, names, **fields):
    devices = {name: dataclasses.replace(schematic.device(name), **fields) for name in names}
    return dataclasses.replace(schematic, devices={**schematic.devices, **devices})


def region(drawing, name):
    return db.Region(drawing.top.begin_shapes_rec(drawing.shape_layer(name)))


def test_ub_c2_1_frame(schematic):
    drawing = ub_c2_1.build(schematic)
    table = rules.load()
    assert drawing.width == pytest.approx(8 * table["site_width"])
    boundary = region(drawing, "prBoundary").bbox()
    assert (boundary.width(), boundary.height()) == (3840, 3780)
    gates = region(drawing, "GatPoly") & region(drawing, "Activ")
    assert gates.count() == 12


def test_chain_follows_schematic(schematic):
    drawing = ub_c2_1.build(schematic)
    assert drawing.chain(ub_c2_1.NMOS, "N2") == ["N2", "VSS", "N2", "Z_N", "N1", "VSS", "Z"]
    with pytest.raises(layout.LayoutError):
        drawing.chain(["MN4", "MN5"], "N2")


def test_off_grid_fails(schematic):
    drawing = layout.Drawing("grid", 2, schematic)
    with pytest.raises(layout.LayoutError):
        drawing.box("Metal1", 0, 0, 0.1625, 0.2)
    drawing.box("Metal1", 0, 0, 0.165, 0.2)


def test_touching_nets_fail(schematic, tmp_path):
    drawing = layout.Drawing("short", 4, schematic)
    drawing.frame()
    drawing.metal1("A", 0.5, 1.0, 1.0, 1.16)
    drawing.metal1("B", 1.0, 1.0, 1.5, 1.16)
    with pytest.raises(layout.LayoutError):
        drawing.write(tmp_path / "short.gds")


def test_gate_length_other_than_drawn_fails(schematic):
    device = dataclasses.replace(schematic.device("MN1"), length=0.2)
    changed = dataclasses.replace(schematic, devices={**schematic.devices, "MN1": device})
    with pytest.raises(layout.LayoutError):
        ub_c2_1.build(changed)


def test_ub_ac2p_1_frame(asymmetric):
    drawing = ub_ac2p_1.build(asymmetric)
    boundary = region(drawing, "prBoundary").bbox()
    assert (boundary.width(), boundary.height()) == (2880, 3780)
    gates = region(drawing, "GatPoly") & region(drawing, "Activ")
    assert gates.count() == 8
    assert drawing.chain(ub_ac2p_1.NMOS, "N1") == ["N1", "Z_N", "N1", "VSS", "Z"]
    assert drawing.chain(ub_ac2p_1.PMOS, "VDD") == ["VDD", "P1", "Z_N", "VDD", "Z"]


def test_ub_ac2p_1_column_of_two_gates_fails(asymmetric):
    with pytest.raises(layout.LayoutError, match="share a column"):
        ub_ac2p_1.build(altered(asymmetric, ["MP2"], gate="A"))


def test_ub_ac2p_1_row_of_two_widths_fails(asymmetric):
    with pytest.raises(layout.LayoutError, match="differ in width"):
        ub_ac2p_1.build(altered(asymmetric, ["MN2"], width=0.7))


def test_ub_ac2p_1_pmos_past_psd_fails(asymmetric):
    with pytest.raises(layout.LayoutError, match="pSD"):
        ub_ac2p_1.build(altered(asymmetric, ub_ac2p_1.PMOS, width=1.07))


def test_ub_ac2p_1_narrow_nmos_fails(asymmetric):
    with pytest.raises(layout.LayoutError, match="too narrow"):
        ub_ac2p_1.build(altered(asymmetric, ub_ac2p_1.NMOS, width=0.63))


def test_ub_ac2p_1_short_via_landing_fails(asymmetric, tmp_path):
    # A and P run clear of Z for 0.50 um, the Via1 pad that V1.c1 + 0.105 asks for
    ub_ac2p_1.build(asymmetric, rules.load(shifted_table(tmp_path, "V1.c1", 0.105)))
    with pytest.raises(layout.LayoutError, match="Via1"):
        ub_ac2p_1.build(asymmetric, rules.load(shifted_table(tmp_path, "V1.c1", 0.11)))
