from pathlib import Path

import pytest

from ubod import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "netlist"


def test_reads_ub_c2_1():
    cell = netlist.read(ROOT / "cells/ub_c2_1/ub_c2_1.cdl", "ub_c2_1")
    assert cell.ports == ("A", "B", "Z", "VDD", "VSS")
    assert cell.directions["Z"] == "O"
    assert len(cell.devices) == 12
    assert cell.device("MN6").width == 0.64
    assert cell.device("MP6").width == 1.06
    assert cell.device("MP5").gate == "Z"


def test_nanometre_sizes():
    assert netlist.microns("740.00n") == 0.74
    assert netlist.microns("1.12u") == 1.12


@pytest.mark.parametrize("case", ["garbled.cdl", "no_width.cdl", "no_ends.cdl", "missing.cdl"])
def test_bad_schematic_fails(case):
    with pytest.raises(netlist.NetlistError):
        netlist.read(CASES / case)


def test_unknown_device_fails():
    cell = netlist.read(ROOT / "cells/ub_c2_1/ub_c2_1.cdl")
    with pytest.raises(netlist.NetlistError):
        cell.device("MN99")
