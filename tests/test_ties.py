# ============================================================================
#  test_ties.py  substrate tie reach over N+ Activ
# ============================================================================

import klayout.db as db
import pytest

from lomvco_meas import MeasurementError
from lomvco_meas.ties import Ties, main

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write(path, shapes, name="cell"):
    """shapes: (layer, x0, y0, x1, y1) in um, in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x0, y0):
    return [(ACTIV, x0, y0, x0 + 1, y0 + 1), (PSD, x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1)]


def test_reach_of_one_device_beside_a_tie(tmp_path):
    gds = write(tmp_path / "one.gds", tie(0, 0) + [(ACTIV, 10, 0, 11, 1)])

    assert Ties(gds).reach() == pytest.approx(10.0, abs=0.05)
    assert Ties(gds).far_parts(20.0) == []


def test_only_the_part_of_a_long_device_beyond_the_rule_is_far(tmp_path):
    gds = write(tmp_path / "long.gds", tie(0, 0) + [(ACTIV, 2, 0, 32, 1)])

    [(x0, y0, x1, y1)] = Ties(gds).far_parts(20.0)
    assert x0 == pytest.approx(21.0, abs=0.05)
    assert (y0, x1, y1) == pytest.approx((0.0, 32.0, 1.0))
    assert Ties(gds).reach() == pytest.approx(31.0, abs=0.05)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_the_far_device_is_found_in_either_order(tmp_path, order):
    near, far = (ACTIV, 6, 0, 7, 1), (ACTIV, 0, 24, 1, 25)
    devices = [near, far] if order == "near first" else [far, near]
    gds = write(tmp_path / "two.gds", tie(0, 0) + devices)

    assert Ties(gds).far_parts(20.0) == [pytest.approx((0.0, 24.0, 1.0, 25.0))]
    assert Ties(gds).reach() == pytest.approx(24.0, abs=0.05)


def test_a_tie_inside_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + [(NWELL, -1, -1, 2, 2), tie(30, 0)[0], tie(30, 0)[1], (ACTIV, 5, 0, 6, 1)]
    gds = write(tmp_path / "well.gds", shapes)

    assert Ties(gds).reach() == pytest.approx(25.0, abs=0.05)


def test_devices_inside_nwell_are_left_out(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 3, 0, 4, 1), (ACTIV, 60, 0, 61, 1), (NWELL, 59, -1, 62, 2)]

    assert Ties(write(tmp_path / "pmos.gds", shapes)).reach() == pytest.approx(3.0, abs=0.05)


def test_no_tie_leaves_every_device_far(tmp_path):
    gds = write(tmp_path / "bare.gds", [(ACTIV, 0, 0, 1, 1)])

    assert Ties(gds).far_parts(20.0) == [pytest.approx((0.0, 0.0, 1.0, 1.0))]
    assert Ties(gds).reach() == float("inf")


def test_command_line_fails_on_a_far_part(tmp_path, capsys):
    near = write(tmp_path / "near.gds", tie(0, 0) + [(ACTIV, 10, 0, 11, 1)])
    far = write(tmp_path / "far.gds", tie(0, 0) + [(ACTIV, 30, 0, 31, 1)])

    assert main([str(near)]) == 0
    assert main([str(far)]) == 1
    assert "tie_reach_um = 30.0" in capsys.readouterr().out


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no layout"):
        Ties(tmp_path / "none.gds")
    assert main([str(tmp_path / "none.gds")]) == 2


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")

    with pytest.raises(MeasurementError):
        Ties(path)


def test_a_layout_without_n_activ_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no N\\+ Activ"):
        Ties(write(tmp_path / "ties.gds", tie(0, 0)))


def test_a_named_cell_that_is_absent_fails(tmp_path):
    gds = write(tmp_path / "one.gds", tie(0, 0) + [(ACTIV, 10, 0, 11, 1)])

    with pytest.raises(MeasurementError, match="no cell"):
        Ties(gds, "lomvco_core")
