# ============================================================================
#  test_netlist.py  tail selection from an expanded listing
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from lomvco_meas import MeasurementError
from lomvco_meas.netlist import load_listing, merge_fingers, rename_nets, tail_devices
from lomvco_meas.rawfile import named_noise

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def devices():
    return load_listing(CASES / "listing_small.txt")


# ----------------------------------------------------------------------------
#  Listing written by ngspice
# ----------------------------------------------------------------------------

def test_listing_keeps_mos_only(devices):
    assert len(devices) == 12
    first = devices[0]
    assert first.name == "n.xa.xmref.nsg13_lv_pmos"
    assert (first.drain, first.gate, first.source, first.bulk) == ("xa.gate", "xa.gate", "vdd", "vdd")
    assert first.pmos
    assert not devices[2].pmos


def test_tail_is_mirror_and_its_gate_switch(devices):
    chosen = tail_devices(devices, "vdd", "tapa", "n.xa.")

    assert chosen == ["n.xa.xmen.nsg13_lv_nmos", "n.xa.xmout.nsg13_lv_pmos", "n.xa.xmref.nsg13_lv_pmos"]


def test_scope_keeps_the_copies_apart(devices):
    chosen = tail_devices(devices, "vdd", "tapb", "n.xb.")

    assert all(name.startswith("n.xb.") for name in chosen)
    assert len(chosen) == 3


def test_wrong_tap_or_scope_fails(devices):
    with pytest.raises(MeasurementError):
        tail_devices(devices, "vdd", "tapb", "n.xa.")
    with pytest.raises(MeasurementError):
        tail_devices(devices, "vdd", "tapa", "n.xc.")


def test_drain_and_source_not_swapped(devices):
    # a PMOS with drain on the supply and source on the tap is no output unit
    with pytest.raises(MeasurementError):
        tail_devices(devices, "tapa", "vdd", "n.xa.")


def test_missing_or_empty_listing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        load_listing(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("   12 : rta tapa 0 1k\nnot a listing\n")
    with pytest.raises(MeasurementError):
        load_listing(garbled)


# ----------------------------------------------------------------------------
#  Noise sums over named devices
# ----------------------------------------------------------------------------

def test_named_noise_sums_power():
    vectors = {"onoise_a": np.array([3.0, 6.0]), "onoise_b": np.array([4.0, 8.0]),
               "onoise_c": np.array([100.0, 100.0])}

    assert named_noise(vectors, ["a", "b"]) == pytest.approx([5.0, 10.0])


def test_named_noise_missing_device_fails():
    vectors = {"onoise_a": np.array([1.0])}
    with pytest.raises(MeasurementError):
        named_noise(vectors, ["a", "b"])
    with pytest.raises(MeasurementError):
        named_noise(vectors, [])


# ----------------------------------------------------------------------------
#  Fingers of an extracted netlist
# ----------------------------------------------------------------------------

EXTRACTED = """* core, extracted
.subckt core p n vss
X0 vss n p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 p n vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 n p vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 p n vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X4 p vss cap_cmim l=9.7u w=9.7u
Cw0 p n 3.5e-15
.ends
"""


def test_fingers_merge_either_way_round():
    merged = merge_fingers(EXTRACTED).splitlines()
    first = next(line for line in merged if line.startswith("X0 "))

    # X0 is drawn source-first: its as belongs to the drain side once turned round
    assert first.split()[:6] == ["X0", "p", "n", "vss", "vss", "sg13_lv_nmos"]
    assert "w=4e-06" in first and "ng=2" in first
    assert "ad=1.06e-12" in first and "as=7.6e-13" in first
    assert "pd=7.06e-06" in first and "ps=4.76e-06" in first
    assert not any(line.startswith("X1 ") for line in merged)


def test_other_gate_length_and_elements_kept():
    merged = merge_fingers(EXTRACTED)

    assert "X2 n p vss vss sg13_lv_nmos w=2e-06 l=0.13u ng=1" in merged
    assert "X3 p n vss vss sg13_lv_nmos w=2e-06 l=0.3u ng=1" in merged
    assert "X4 p vss cap_cmim l=9.7u w=9.7u" in merged
    assert "Cw0 p n 3.5e-15" in merged
    assert merged.count("sg13_lv_nmos") == 3


def test_garbled_extraction_fails():
    with pytest.raises(MeasurementError):
        merge_fingers(EXTRACTED.replace(" as=0.38p", "", 1))
    with pytest.raises(MeasurementError):
        merge_fingers(EXTRACTED.replace("w=2u l=0.13u pre_layout=0\nX1", "w=2u\n+ l=0.13u\nX1", 1))
    with pytest.raises(MeasurementError):
        merge_fingers("* nothing\n.subckt core p n\nCw0 p n 1f\n.ends\n")
    with pytest.raises(MeasurementError):
        merge_fingers(EXTRACTED.replace("ad=0.38p", "ad=0.38q", 1))


def test_rename_touches_nodes_only():
    text = ".subckt core p n vss\nX1 plate_p2 on1 plate_n2 vss sg13_lv_nmos w=2u l=0.13u\n" \
           "Cw0 plate_p2 vss 1e-15\nX2 plate_p2 ct vss rppd l=4u w=0.5u\n.ends\n"

    renamed, count = rename_nets(text, r"plate_([pn]\d)", r"xbank_plate_\1")

    assert "X1 xbank_plate_p2 on1 xbank_plate_n2 vss sg13_lv_nmos" in renamed
    assert "Cw0 xbank_plate_p2 vss 1e-15" in renamed
    assert "X2 xbank_plate_p2 ct vss rppd" in renamed
    assert ".subckt core p n vss" in renamed
    assert count == 4


def test_rename_without_match_keeps_text():
    text = "X1 xbank_plate_p1 b c d sg13_lv_nmos w=1u\n"
    assert rename_nets(text, r"plate_([pn]\d)", r"xbank_plate_\1") == (text, 0)
