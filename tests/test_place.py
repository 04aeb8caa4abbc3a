from pathlib import Path

import pytest

from fithel import schematic, template
from fithel.place import PlaceError, place

ROOT = Path(__file__).resolve().parents[1]


def cell(name):
    return schematic.read_cdl(ROOT / "cells" / name / f"{name}.cdl")


def test_inverter_fits_three_sites():
    loaded = template.load()
    name, ports, devices = cell("INVX1")
    placement = place(name, devices, ports, loaded)
    assert placement.sites == 3
    assert placement.status == "OPTIMAL"
    assert loaded.grid_gate == 120
    assert placement.gates
    assert all(x % loaded.grid_gate == 0 for x in placement.gates)


def test_threshold_gate_fits_six_sites():
    name, ports, devices = cell("TH22X1")
    placement = place(name, devices, ports, template.load())
    assert placement.sites == 6
    assert placement.status == "OPTIMAL"


def test_limit_too_small_to_prove():
    name, ports, devices = cell("TH22X1")
    with pytest.raises(PlaceError, match="not OPTIMAL"):
        place(name, devices, ports, template.load(), limit=1e-9)


def test_same_inputs_same_placement():
    loaded = template.load()
    name, ports, devices = cell("TH22X1")
    assert place(name, devices, ports, loaded) == place(name, devices, ports, loaded)
