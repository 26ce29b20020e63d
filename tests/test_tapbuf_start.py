"""The tap buffers' bench start (alaquad/tapbuf_start.py)."""
import pytest

from alaquad.tapbuf_start import FIRST_CUT_START, start_ic


def test_each_listed_instance_gets_its_nodes_at_the_corners_values():
    text = start_ic({"xpll.xtbi": True, "xt2": None}, "ss", 1.71)
    assert text.count(".ic ") == 1
    vbp = FIRST_CUT_START["ss"][0]
    assert f"v(xpll.xtbi.vbp)={vbp}" in text and f"v(xt2.vbn)={FIRST_CUT_START['ss'][1]}" in text
    assert "v(xt2.mp)=0.8507" in text            # VREF = 100/201 of 1.71 V
    assert f"v(xt2.vbp)={FIRST_CUT_START['ff'][0]}" in start_ic({"xt2": False}, "ff", 1.89)


def test_no_instance_is_refused():
    with pytest.raises(ValueError):
        start_ic({}, "tt", 1.8)
