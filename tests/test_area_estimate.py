import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("area_estimate", ROOT / "doc" / "area_estimate.py")
area_estimate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area_estimate)


def read(*names):
    return area_estimate.read_cells((CASES / name).read_text() for name in names)


def test_hand_worked_area():
    cells = read("area_small.spice")

    assert area_estimate.device_area(cells, "area_leaf") == pytest.approx((5.0, 0.0))
    assert area_estimate.device_area(cells, "area_top") == pytest.approx((10.0, 50.0))


def test_blocks_drawn_and_estimated():
    cells = read("area_small.spice")

    rows = area_estimate.blocks(cells, "area_top", {}, 20.0)
    assert [row[3] for row in rows] == pytest.approx([100.0, 100.0])

    rows = area_estimate.blocks(cells, "area_top", {"area_leaf": 70.0}, 20.0)
    assert [(row[3], row[4]) for row in rows] == [(70.0, "drawn"), (70.0, "drawn")]


def test_missing_length_fails():
    with pytest.raises(ValueError, match="xp has no W or no L"):
        read("area_missing_length.spice")


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="not a device or instance"):
        read("area_garbled.spice")


def test_unknown_subcircuit_fails():
    cells = read("area_small.spice")
    del cells["area_leaf"]

    with pytest.raises(ValueError, match="no subcircuit area_leaf"):
        area_estimate.device_area(cells, "area_top")


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        area_estimate.main([CASES / "area_absent.spice"])
