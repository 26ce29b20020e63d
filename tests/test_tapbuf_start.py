"""The tap buffers' bench start (alaquad/tapbuf_start.py)."""
import re

import pytest

from alaquad.tapbuf_start import CORRECTOR_START, SENSE_CM, start_ic


def ic_values(text):
    """{node: value} from the one .ic line."""
    lines = [l for l in text.splitlines() if l.startswith(".ic ")]
    assert len(lines) == 1
    return {m[0]: float(m[1]) for m in re.findall(r"v\(([\w.]+)\)=([-0-9.e]+)", lines[0])}


def test_outputs_start_latched_as_the_ring_starts_them():
    # INP above INN: OUTP high (five inversions from INN); below or free: OUTP low.
    v = ic_values(start_ic({"xpll.xtbi": True, "xpll.xtb2": False, "xt4": None}, "tt", 1.8))
    assert (v["xpll.xtbi.outp"], v["xpll.xtbi.outn"]) == (1.8, 0.0)
    assert (v["xpll.xtb2.outp"], v["xpll.xtb2.outn"]) == (0.0, 1.8)
    assert (v["xt4.outp"], v["xt4.outn"]) == (0.0, 1.8)
    # the trim node follows its output, D the other way
    assert (v["xpll.xtbi.cp"], v["xpll.xtbi.dp"]) == (1.8, 0.0)
    assert (v["xpll.xtb2.cn"], v["xpll.xtb2.dn"]) == (1.8, 0.0)


def test_every_listed_instance_gets_its_corrector_at_the_corners_values():
    for corner, vdd in (("ss", 1.71), ("ff", 1.89)):
        v = ic_values(start_ic({"xti": None, "xtq": True}, corner, vdd))
        for b in ("xti", "xtq"):
            assert v[f"{b}.vc"] == pytest.approx(CORRECTOR_START[corner], abs=1e-4)
            for n in ("mq", "mqb", "mq1", "mqb1"):
                assert v[f"{b}.{n}"] == pytest.approx(SENSE_CM[corner] * vdd, abs=1e-4)
    assert CORRECTOR_START["ss"] != CORRECTOR_START["ff"]


def test_an_unknown_corner_takes_typicals_values():
    v = ic_values(start_ic({"xt2": False}, "nokit_corner", 1.8))
    assert v["xt2.vc"] == pytest.approx(CORRECTOR_START["tt"], abs=1e-4)


def test_no_instance_or_a_wrong_supply_is_refused():
    with pytest.raises(ValueError):
        start_ic({}, "tt", 1.8)
    with pytest.raises(ValueError):
        start_ic({"xti": True}, "tt", 18.0)       # mV taken for V
