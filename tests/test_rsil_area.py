# ==============================================================================
# test_rsil_area.py : rsil squares and area
# ==============================================================================

import pytest

from layout import rsil_area


def test_straight_resistor_squares_and_ohms():
    # 10 um by 0.5 um, no bends: 10 / 0.51 squares, 7 ohm each, two heads of 9 ohm
    squares, ohms, area = rsil_area.resistor(0.5e-6, 10e-6, 0)
    assert squares == pytest.approx(10 / 0.51, rel=1e-6)
    assert ohms == pytest.approx(7 * 10 / 0.51 + 18, rel=1e-6)
    assert area == pytest.approx((0.5 + 0.36) * (10 + 1.72 + 0.36), rel=1e-6)


def test_bends_add_pieces_and_width():
    one = rsil_area.resistor(0.5e-6, 10e-6, 0)
    three = rsil_area.resistor(0.5e-6, 10e-6, 2)
    # three pieces, so a little over three times the squares and the width
    assert 3 * one[0] < three[0] < 3.2 * one[0]
    assert three[2] > 2.5 * one[2]


def test_cells_are_kept_apart():
    text = """
.subckt a p n
xr1 p n n rsil w=0.5u l=10u b=0 ; load
.ends a
.subckt b p n
xr2 p n n rsil w=1u l=5u
.ends b
"""
    rows = rsil_area.cell_resistors(text)
    assert [(row[0], row[1]) for row in rows] == [("a", "xr1"), ("b", "xr2")]
    assert rows[1][2] == pytest.approx(5 / 1.01, rel=1e-6)


def test_missing_length_fails():
    with pytest.raises(rsil_area.RsilError):
        rsil_area.cell_resistors(".subckt a p n\nxr1 p n n rsil w=0.5u\n.ends a\n")


def test_garbled_width_fails():
    with pytest.raises(rsil_area.RsilError):
        rsil_area.cell_resistors(".subckt a p n\nxr1 p n n rsil w=half l=2u\n.ends a\n")


def test_narrower_than_the_kit_fails():
    with pytest.raises(rsil_area.RsilError):
        rsil_area.resistor(0.3e-6, 10e-6, 0)


def test_no_netlist_fails():
    with pytest.raises(rsil_area.RsilError):
        rsil_area.main([])
