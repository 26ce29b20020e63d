"""The tap buffers' bench start (alaquad/tapbuf_start.py)."""
import re

import pytest

from alaquad.tapbuf_start import CORRECTOR_START, SENSE_CM, start_ic


def ic_values(text):
    """{node: value} from the one .ic line."""
    lines = [l for l in text.splitlines() if l.startswith(".ic ")]
    assert len(lines) == 1
    return {m[0]: float(m[1]) for m in re.findall(r"v\(([\w.]+)\)=([-0-9.e]+)", lines[0])}


def test_chains_start_latched_as_the_ring_starts_them():
    # INP above INN: OUTP high (five inversions from INN), so C high and D low on the P side;
    # below or free: OUTP low. The outputs themselves are ports and get no .ic.
    v = ic_values(start_ic({"xpll.xtbi": True, "xpll.xtb2": False, "xt4": None}, "tt", 1.8))
    assert (v["xpll.xtbi.cp"], v["xpll.xtbi.dp"], v["xpll.xtbi.cn"], v["xpll.xtbi.dn"]) == (1.8, 0.0, 0.0, 1.8)
    assert (v["xpll.xtb2.cp"], v["xpll.xtb2.dp"], v["xpll.xtb2.cn"], v["xpll.xtb2.dn"]) == (0.0, 1.8, 1.8, 0.0)
    assert (v["xt4.cp"], v["xt4.dp"]) == (0.0, 1.8)
    assert not any(k.endswith((".outp", ".outn")) for k in v)


def test_every_named_node_is_an_inner_node_of_the_buffer():
    # ngspice warns and ignores an .ic on a node that is not there: each name must be a node of
    # the subcircuit's body, not one of its ports.
    import pathlib
    import re as _re
    text = (pathlib.Path(__file__).resolve().parents[1] / "spice" / "tapbuf.spice").read_text()
    body = _re.search(r"^\.subckt tapbuf (.*?)$(.*?)^\.ends tapbuf", text, _re.M | _re.S)
    ports = set(body.group(1).lower().split())
    words = set(body.group(2).lower().split())
    for k in ic_values(start_ic({"xt": True}, "tt", 1.8)):
        node = k.split(".", 1)[1]
        assert node in words and node not in ports, node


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


def test_start_of_taps_and_input_nodes():
    # Catches: sensor or corrector nodes set in a tapbuf_tap (ngspice: IC on non-existent node),
    # the input nodes' shift on the wrong chain or with the wrong sign.
    from alaquad.tapbuf_start import A_RUN, A_SHARE
    hi, lo, mean = 0.88, 0.106, 0.57
    v = ic_values(start_ic({"xti": True, "xt2": False, "xtn": None}, "tt", 1.8, ring=(hi, lo, mean),
                           taps=("xt2",)))
    assert "xt2.vc" not in v and "xt2.mq" not in v and "xti.vc" in v
    a = A_RUN["tt"]
    # xti: INP starts high, so AN (fed by INP) starts above its running level, AP below
    assert v["xti.an"] == pytest.approx(a + A_SHARE * (hi - mean), abs=1e-4)
    assert v["xti.ap"] == pytest.approx(a + A_SHARE * (lo - mean), abs=1e-4)
    assert v["xt2.an"] == pytest.approx(a + A_SHARE * (lo - mean), abs=1e-4)
    assert "xtn.an" not in v and "xtn.ap" not in v          # inputs left free: no shift
    with pytest.raises(ValueError):
        start_ic({"xti": True}, "tt", 1.8, taps=("xt2",))
    with pytest.raises(ValueError):
        start_ic({"xti": True}, "tt", 1.8, ring=(0.1, 0.88, 0.57))


def test_every_node_named_in_a_tap_is_a_node_of_tapbuf_tap():
    import pathlib
    text = (pathlib.Path(__file__).resolve().parents[1] / "spice" / "tapbuf.spice").read_text()
    body = re.search(r"^\.subckt tapbuf_tap (.*?)$(.*?)^\.ends tapbuf_tap", text, re.M | re.S)
    ports = set(body.group(1).lower().split())
    words = set(body.group(2).lower().split())
    v = ic_values(start_ic({"xt": False}, "tt", 1.8, ring=(0.88, 0.106, 0.57), taps=("xt",)))
    for k in v:
        node = k.split(".", 1)[1]
        assert node in words and node not in ports, node
