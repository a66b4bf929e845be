"""The domino bench's OR2 variants: ports, devices and the sizes they share with ub_dor2_1."""
from pathlib import Path

import pytest

from ubod import netlist
from ubod.benches import domino

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/domino_variants"
SCHEMATIC = ROOT / "cells/ub_dor2_1/ub_dor2_1.cdl"

# drain, gate, source of each device
FOOTLESS = {"M1": ("N_DYN", "EN", "VDD"), "MA": ("N_DYN", "A", "N_EVAL"), "MB": ("N_DYN", "B", "N_EVAL"),
            "M7": ("Z", "N_DYN", "VDD"), "M6": ("Z", "N_DYN", "VSS")}
KEEPER = {"MKP": ("N_DYN", "Z", "VDD")}
FOOTED = {"M4": ("N_FOOT", "EN", "VSS")}
EXPECTED = {
    "dom_footless_bare": FOOTLESS,
    "dom_footless_keeper": FOOTLESS | KEEPER,
    "dom_footed_keeper": FOOTLESS | KEEPER | FOOTED,
}
# the sense source under the evaluation network
SENSES = {"dom_footless_bare": ("N_EVAL", "VSS"), "dom_footless_keeper": ("N_EVAL", "VSS"),
          "dom_footed_keeper": ("N_EVAL", "N_FOOT")}


@pytest.fixture(scope="module")
def reference():
    return netlist.read(SCHEMATIC, "ub_dor2_1")


def test_every_variant_is_listed():
    assert set(domino.VARIANTS) == set(EXPECTED)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_variant_reads(name, reference):
    cell, senses = domino.read(name)
    assert cell.name == name
    assert cell.ports == ("A", "B", "EN", "Z", "VDD", "VSS")
    assert len(cell.devices) == len(EXPECTED[name])
    wiring = {device.name: (device.drain, device.gate, device.source) for device in cell.devices.values()}
    assert wiring == EXPECTED[name]
    assert senses == {"VEVAL": SENSES[name]}
    assert domino.mismatches(cell, reference) == []


def test_size_change_in_the_cell_shows(reference):
    cell, _ = domino.read("dom_footless_bare", (CASES / "wide_inverter.sp").read_text())
    found = domino.mismatches(cell, reference)
    assert len(found) == 1 and "M7: width 1.2" in found[0]


def test_device_the_cell_lacks_shows(reference):
    cell, _ = domino.read("dom_footless_bare")
    bare = netlist.Subcircuit(reference.name, reference.ports, reference.directions,
                              {name: device for name, device in reference.devices.items() if name != "M6"})
    assert domino.mismatches(cell, bare) == ["dom_footless_bare M6: ub_dor2_1 has no M6"]


@pytest.mark.parametrize("case", ["no_width.sp", "short_line.sp", "swapped_ports.sp", "live_sense.sp", "no_ends.sp"])
def test_garbled_variant_fails(case):
    with pytest.raises(netlist.NetlistError):
        domino.read("dom_footless_bare", (CASES / case).read_text())


def test_unknown_variant_fails():
    with pytest.raises(netlist.NetlistError):
        domino.read("dom_footed_bare")
