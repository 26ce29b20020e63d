"""The tap buffer's load replica (alaquad/tapbuf_load.py) and the start of replicas and input nodes
(alaquad/tapbuf_start.py)."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from alaquad.tapbuf_load import DROPPED, load_replica  # noqa: E402
from alaquad.tapbuf_start import A_RUN, A_SHARE, start_ic  # noqa: E402

TAPBUF = (ROOT / "spice" / "tapbuf.spice").read_text()


def body(text, name):
    m = re.search(rf"^\.subckt {name} ([^\n]*)\n(.*?)^\.ends {name}", text, re.M | re.S)
    assert m, name
    return m.group(1).split(), [l for l in m.group(2).splitlines() if l.strip() and not l.startswith("*")]


def test_replica_keeps_the_chains_and_ports():
    # Catches: a replica that loses a chain, a cross inverter or the ports, or keeps the sensor.
    rep = load_replica(TAPBUF)
    ports, lines = body(rep, "tapbuf_load")
    full_ports, full = body(TAPBUF, "tapbuf")
    assert ports == full_ports
    names = {l.split()[0].lower() for l in lines}
    assert {"xhp", "xhn", "xbias", "xkh", "xkcnp", "xkdnp", "xkonp"} <= names
    assert not names & set(DROPPED)
    # every kept line is the buffer's own line, unchanged
    assert set(lines) <= set(full)
    assert len(lines) == len(full) - len(DROPPED)


def test_replica_fails_when_the_buffer_changes():
    # Catches: a replica built silently from a buffer whose sensor was renamed or removed.
    with pytest.raises(ValueError):
        load_replica(TAPBUF.replace("\nxse ", "\nxsense "))
    with pytest.raises(ValueError):
        load_replica("* no buffer here\n")


def test_start_of_replicas_and_input_nodes():
    # Catches: corrector nodes set in a replica (ngspice: IC on non-existent node), the input
    # nodes' shift on the wrong chain or with the wrong sign.
    hi, lo, mean = 0.88, 0.106, 0.57
    text = start_ic({"xti": True, "xt2": False, "xtn": None}, "tt", 1.8, ring=(hi, lo, mean), loads=("xt2",))
    v = dict(re.findall(r"v\(([^)]+)\)=(\S+)", text))
    assert "xt2.vc" not in v and "xt2.mq" not in v and "xti.vc" in v
    a = A_RUN["tt"]
    # xti: INP starts high, so AN (fed by INP) starts above its running level, AP below
    assert float(v["xti.an"]) == pytest.approx(a + A_SHARE * (hi - mean), abs=1e-4)
    assert float(v["xti.ap"]) == pytest.approx(a + A_SHARE * (lo - mean), abs=1e-4)
    assert float(v["xt2.an"]) == pytest.approx(a + A_SHARE * (lo - mean), abs=1e-4)
    # inputs left free: no shift
    assert "xtn.an" not in v and "xtn.ap" not in v
    with pytest.raises(ValueError):
        start_ic({"xti": True}, "tt", 1.8, loads=("xt2",))
    with pytest.raises(ValueError):
        start_ic({"xti": True}, "tt", 1.8, ring=(0.1, 0.88, 0.57))
