import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from table_edits import shifted_table
from ubod import layout, netlist, rules
from ubod.cells import ub_ac2p_1, ub_c2_1, ub_dc2_1, ub_dor2_1, ub_mutex2_1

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



@pytest.fixture(scope="module")
def mutex():
    return netlist.read(ROOT / "cells/ub_mutex2_1/ub_mutex2_1.cdl", "ub_mutex2_1")


def test_ub_mutex2_1_frame(mutex):
    drawing = ub_mutex2_1.build(mutex)
    boundary = region(drawing, "prBoundary").bbox()
    assert (boundary.width(), boundary.height()) == (21600, 3780)
    gates = region(drawing, "GatPoly") & region(drawing, "Activ")
    assert gates.count() == 46
    stack = next(run for run in ub_mutex2_1.PMOS_RUNS if run[1] == "F1_SOURCE")
    assert drawing.chain(*stack) == ["F1_SOURCE", "LOCK1", "O2", "VDD", "O2"]
    timer = next(run for run in ub_mutex2_1.NMOS_RUNS if run[1] == "HOLD1_N")
    assert drawing.chain(*timer) == ["HOLD1_N", "VSS", "VSS", "TIMER1"]


def test_ub_mutex2_1_timer_drains_line_up(mutex):
    # The timer node's Metal2 strip runs straight up from the replica's drain to the pull-up's.
    drawing = ub_mutex2_1.build(mutex)
    table = drawing.rules
    x = ub_mutex2_1.gate_columns(table, drawing.width, 1.4, 0.5)
    replica_drain = x["replica1"] + 0.25 + table["Cnt.f"] + table["Cnt.a"] / 2
    pull_drain = x["pull1"] - table["Gat.a"] / 2 - table["Cnt.f"] - table["Cnt.a"] / 2
    assert replica_drain == pytest.approx(pull_drain)
    assert x["finger1a"] - x["capacitor1"] == pytest.approx(x["capacitor2"] - x["finger2a"])


def test_ub_mutex2_1_core_keeps_its_tracks(mutex):
    # The timer moves the core by whole tracks, so a longer capacitor moves it one more track.
    table = rules.load()
    width = 47 * table["site_width"]
    near = ub_mutex2_1.gate_columns(table, width, 1.4, 0.5)
    far = ub_mutex2_1.gate_columns(table, width, 1.6, 0.5)
    assert (far["finger1a"] - near["finger1a"]) / table["site_width"] == pytest.approx(1)


def test_ub_mutex2_1_pull_up_too_close_to_its_capacitor_fails(tmp_path):
    # With a replica as short as Gat.a the pull-up's drain lies just Act.b from the capacitor's.
    ub_mutex2_1.gate_columns(rules.load(), 45 * 0.48, 1.4, 0.13)
    with pytest.raises(layout.LayoutError, match="too close to its capacitor"):
        ub_mutex2_1.gate_columns(rules.load(shifted_table(tmp_path, "Act.b", 0.005)), 45 * 0.48, 1.4, 0.13)


def test_ub_mutex2_1_filter_sources_on_diffusions_of_their_own(mutex):
    # The planted faults cut these wires or move them to VDD, so no Activ may join them instead.
    drawing = ub_mutex2_1.build(mutex)
    x = ub_mutex2_1.gate_columns(drawing.rules, drawing.width, 1.4, 0.5)
    top = db.Region(db.Box(0, 3000, 18720, 3300)) & region(drawing, "Activ").merged()
    for filt, stack in (("filter1", "lock1_outer"), ("filter2", "lock2_outer")):
        gap = int((x[filt] + x[stack]) / 2 * 1000)
        assert top.interacting(db.Region(db.Box(gap - 5, 3000, gap + 5, 3300))).is_empty()


def test_ub_mutex2_1_column_of_two_gates_fails(mutex):
    with pytest.raises(layout.LayoutError, match="share a column"):
        ub_mutex2_1.build(altered(mutex, ["MP9"], gate="O2"))


def test_ub_mutex2_1_too_few_sites_fails(mutex, monkeypatch):
    monkeypatch.setattr(ub_mutex2_1, "SITES", 44)
    with pytest.raises(layout.LayoutError, match="no room between the latch halves"):
        ub_mutex2_1.build(mutex)


def test_row_step_in_width_lies_past_the_wide_drain(mutex):
    # MN11 (0.64 um) meets MN9 (0.30 um): the wide stripe must reach Act.c past its gate.
    table = rules.load()
    drawing = layout.Drawing("step", 6, mutex)
    drawing.row(["MN11", "MN9"], [1.0, 1.51], bottom=0.48)
    wide = region(drawing, "Activ") & db.Region(db.Box(0, 800, 3000, 1100))
    reach = table["Gat.a"] / 2 + table["Act.c"]
    assert wide.bbox().right == round((1.0 + reach) * 1000)


def test_row_step_too_close_to_the_narrow_gate_fails(mutex):
    # The step must keep Gat.d from the narrow gate: 0.43 um apart is the least.
    layout.Drawing("step", 6, mutex).row(["MN11", "MN9"], [1.0, 1.43], bottom=0.48)
    with pytest.raises(layout.LayoutError, match="too close for their step"):
        layout.Drawing("step", 6, mutex).row(["MN11", "MN9"], [1.0, 1.425], bottom=0.48)
    with pytest.raises(layout.LayoutError, match="too close for their step"):
        layout.Drawing("step", 6, mutex).row(["MN9", "MN11"], [1.0, 1.425], bottom=0.48)


def test_touching_metal2_fails(schematic, tmp_path):
    drawing = layout.Drawing("short", 4, schematic)
    drawing.frame()
    drawing.metal2_box("A", 0.5, 1.0, 0.7, 2.0)
    drawing.metal2_box("B", 0.7, 1.0, 0.9, 2.0)
    with pytest.raises(layout.LayoutError, match="Metal2 of A touches B"):
        drawing.write(tmp_path / "short.gds")


@pytest.fixture(scope="module")
def domino():
    return netlist.read(ROOT / "cells/ub_dc2_1/ub_dc2_1.cdl", "ub_dc2_1")


def test_ub_dc2_1_frame(domino):
    drawing = ub_dc2_1.build(domino)
    boundary = region(drawing, "prBoundary").bbox()
    assert (boundary.width(), boundary.height()) == (5760, 3780)
    channels = region(drawing, "GatPoly") & region(drawing, "Activ")
    assert channels.count() == 13
    assert drawing.chain(ub_dc2_1.NMOS, "N_DYN") == [
        "N_DYN", "VSS", "N_MIRROR", "N_DYN", "N_SET", "N_FOOT", "VSS", "N_FOOT", "Z", "N_FOOT"]


def test_ub_dc2_1_keeper_at_the_left_end(domino):
    # dc2_keeper_deleted takes out MKN and MKP with the code that draws them, so they
    # hold the leftmost columns and nothing else sits on them.
    drawing = ub_dc2_1.build(domino)
    channels = region(drawing, "GatPoly") & region(drawing, "Activ")
    boxes = sorted((channel.bbox().left, channel.bbox().bottom, channel.bbox()) for channel in channels.each())
    keeper_n, keeper_p = boxes[0][2], boxes[1][2]
    assert (keeper_n.width(), keeper_n.height()) == (1000, 300)
    assert (keeper_p.width(), keeper_p.height()) == (500, 300)
    assert boxes[2][0] > keeper_n.right


def test_ub_dc2_1_longer_keeper_fails(domino, tmp_path):
    # 12 sites leave 0.06 um to spare beside the keeper, so MKN may grow to 1.06 um
    ub_dc2_1.build(altered(domino, ["MKN"], length=1.06)).write(tmp_path / "long.gds")
    with pytest.raises(layout.LayoutError, match="no room for the keeper"):
        ub_dc2_1.build(altered(domino, ["MKN"], length=1.065))


def test_ub_dc2_1_via_room_on_a(domino):
    # A's Via1 pad keeps exactly M1.b from N_DYN's riser; 5 nm further left is too close
    drawing = ub_dc2_1.build(domino)
    x, y = drawing.pin_points["A"]
    drawing.via_room("A", x, y)
    with pytest.raises(layout.LayoutError, match="within M1.b"):
        drawing.via_room("A", x - 0.005, y)
    with pytest.raises(layout.LayoutError, match="no Metal1 of B"):
        drawing.via_room("B", x, y)


def test_contacted_pitch_grows_with_gate_length(domino):
    drawing = layout.Drawing("pitch", 6, domino)
    assert drawing.contacted_pitch() == pytest.approx(0.51)
    assert drawing.contacted_pitch(1.0) == pytest.approx(0.945)
    assert drawing.diffusion_columns([1.0, 1.945], [1.0, 0.13]) == pytest.approx([0.31, 1.69, 2.2])


def test_long_gate_drawn_short_fails(domino):
    # MKN is 1 um long: a row drawn at Gat.a, or a Gat.a poly across its stripe, is refused
    with pytest.raises(layout.LayoutError, match="only 0.13 is drawn"):
        layout.Drawing("keeper", 6, domino).row(["MKN"], [1.5], bottom=0.48)
    drawing = layout.Drawing("keeper", 6, domino)
    drawing.row(["MKN"], [1.5], bottom=0.48, lengths=[1.0])
    drawing.gate(1.5, 0.3, 0.96)
    with pytest.raises(layout.LayoutError, match="gate of MKN"):
        drawing.check_channels()
    drawing.gate(1.5, 0.3, 0.96, length=1.0)
    drawing.check_channels()


@pytest.fixture(scope="module")
def domino_or():
    return netlist.read(ROOT / "cells/ub_dor2_1/ub_dor2_1.cdl", "ub_dor2_1")


def test_ub_dor2_1_frame(domino_or):
    drawing = ub_dor2_1.build(domino_or)
    boundary = region(drawing, "prBoundary").bbox()
    assert (boundary.width(), boundary.height()) == (10560, 3780)
    channels = region(drawing, "GatPoly") & region(drawing, "Activ")
    assert channels.count() == 22
    # MEN stays between M6's drain and Z, so a fault that deletes it touches one diffusion
    assert drawing.chain(*ub_dor2_1.NMOS_RUNS[1]) == [
        "N_DYN", "N_FOOT", "N_DYN", "N_FOOT", "N_BUF", "Z", "N_CLEAR", "VSS", "N_CLEAR", "Z"]


def test_ub_dor2_1_too_few_sites_fails(domino_or, monkeypatch):
    monkeypatch.setattr(ub_dor2_1, "SITES", 21)
    with pytest.raises(layout.LayoutError, match="no room for MZBN"):
        ub_dor2_1.build(domino_or)


def test_ub_dor2_1_narrow_or_pair_fails(domino_or):
    # N_DYN's contact between MB and MA sits on n_high, so both need the row's width
    with pytest.raises(layout.LayoutError, match="differ in width"):
        ub_dor2_1.build(altered(domino_or, ["MA"], width=0.5))
    with pytest.raises(layout.LayoutError, match="full width"):
        ub_dor2_1.build(altered(domino_or, ["MA", "MB"], width=0.5))


def test_ub_dor2_1_via_room_on_a(domino_or):
    # A's Via1 pad may slide 0.14 um toward B's pad and no further
    drawing = ub_dor2_1.build(domino_or)
    x, y = drawing.pin_points["A"]
    drawing.via_room("A", round(x - 0.14, 3), y)
    with pytest.raises(layout.LayoutError, match="within M1.b"):
        drawing.via_room("A", round(x - 0.145, 3), y)
    with pytest.raises(layout.LayoutError, match="no Metal1 of EN"):
        drawing.via_room("EN", x, y)


def test_ub_mutex2_1_hold_pad_without_room_fails(mutex, monkeypatch):
    # The pad that feeds the second inverter has 0.03 um to spare between the hold strap and
    # the first inverter's gate, so the second inverter may move 0.03 um closer and no more.
    columns = ub_mutex2_1.gate_columns

    def closer(step):
        def moved(*args):
            x = columns(*args)
            x["restore1b"] += step
            x["restore2b"] -= step
            return x
        return moved

    monkeypatch.setattr(ub_mutex2_1, "gate_columns", closer(0.03))
    ub_mutex2_1.build(mutex)
    monkeypatch.setattr(ub_mutex2_1, "gate_columns", closer(0.035))
    with pytest.raises(layout.LayoutError, match="pad between the inverters"):
        ub_mutex2_1.build(mutex)
