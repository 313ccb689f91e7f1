# ============================================================================
#  test_deck.py  decks assembled by command benches
# ============================================================================

import pytest

from lomvco_meas import MeasurementError
from lomvco_meas.deck import inline, nqs_card, rename_instances, subckt_block, subckt_names

NETLIST = """.subckt lomvco_fine p n vtune vss
XMP vss gp vss vss sg13_lv_nmos w=210u l=0.3u ng=105 m=1
XRP vtune gp vss rppd w=0.5u l=4u m=1 b=0
.ends
.subckt lomvco_pair p n vss
XM1A p n vss vss sg13_lv_nmos w=70u l=0.13u ng=35 m=1
.ends
"""

LIBRARY = """.model first_card psp103va type = +1
+ level = 103.6 tr = 27.0
+ toxo = 2.2e-09
.model second_card psp103va type = -1
+ level = 103.6
"""


# ----------------------------------------------------------------------------
#  Inlined decks
# ----------------------------------------------------------------------------

def test_inline_expands_and_drops_cells(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "levels.spice").write_text(
        ".subckt lomvco_pair p n vss\nxa p n vss other\n.ends\n.subckt top a b\nxb a b lomvco_pair\n.ends\n")
    (tmp_path / "deck.sp").write_text("title line\n.include lib/levels.spice\nxdut 1 2 top\n.end\n")

    text = inline("deck.sp", tmp_path, subckt_names(NETLIST))

    assert text.splitlines()[0] == "title line"
    assert "xa p n vss other" not in text
    assert ".subckt top a b" in text and "xdut 1 2 top" in text


def test_inline_missing_file_or_unclosed_subckt_fails(tmp_path):
    with pytest.raises(MeasurementError):
        inline("absent.sp", tmp_path, set())
    (tmp_path / "open.sp").write_text("title\n.subckt lomvco_pair p n vss\nxa p n vss other\n")
    with pytest.raises(MeasurementError):
        inline("open.sp", tmp_path, {"lomvco_pair"})


# ----------------------------------------------------------------------------
#  Instances moved to another model
# ----------------------------------------------------------------------------

def test_rename_touches_one_subckt_only():
    text = rename_instances(NETLIST, "lomvco_fine", "sg13_lv_nmos", "sg13_lv_nmos_nqs")

    assert "XMP vss gp vss vss sg13_lv_nmos_nqs w=210u" in text
    assert "XM1A p n vss vss sg13_lv_nmos w=70u" in text
    assert "rppd" in text


def test_rename_missing_subckt_or_model_fails():
    with pytest.raises(MeasurementError):
        rename_instances(NETLIST, "lomvco_buf", "sg13_lv_nmos", "x")
    with pytest.raises(MeasurementError):
        rename_instances(NETLIST, "lomvco_fine", "sg13_lv_pmos", "x")


def test_subckt_block_bounds():
    block = subckt_block(NETLIST, "lomvco_pair")

    assert block[0].startswith(".subckt lomvco_pair") and block[-1] == ".ends"
    assert len(block) == 3
    with pytest.raises(MeasurementError):
        subckt_block(NETLIST, "lomvco_core")


# ----------------------------------------------------------------------------
#  NQS model card
# ----------------------------------------------------------------------------

def test_nqs_card_moves_one_card():
    text = nqs_card(LIBRARY, "first_card", "pspnqs103va").splitlines()

    assert text[0] == ".model first_card pspnqs103va type = +1"
    assert text[3] == "+ swnqs = 5.0"
    assert text[4] == ".model second_card psp103va type = -1"


def test_nqs_card_missing_or_switched_fails():
    with pytest.raises(MeasurementError):
        nqs_card(LIBRARY, "third_card", "pspnqs103va")
    with pytest.raises(MeasurementError):
        nqs_card(LIBRARY + "+ swnqs = 1\n", "second_card", "pspnqs103va")
