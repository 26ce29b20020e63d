"""The top (spice/alaquad_pll.spice) and the decks that instantiate it, read without a simulation.

The top splits the quadrature trim over the I and Q buffers' banks (design review B3: QTRIM and
QHALF on Q, ITRIM on I with its HALF tied off) and puts tapbuf_tap on S2 and S4 (B2). Every
instance in the top and every deck's instance of the top must give each subcircuit exactly its
ports; the logic's d_cosim vector (rtl/alaquad_ctrl_cosim.sv) and the model's list of its bits
(model/lock_model.py) must agree bit for bit.
"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))


def joined(text):
    return re.sub(r"\n\+", " ", text)


def subckt_ports(text):
    return {m.group(1).lower(): [t for t in m.group(2).split() if "=" not in t]
            for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", joined(text), re.M | re.I)}


def cell_ports():
    ports = {}
    for path in (ROOT / "spice").glob("*.spice"):
        ports.update(subckt_ports(path.read_text()))
    return ports


def top_body():
    text = joined((ROOT / "spice" / "alaquad_pll.spice").read_text())
    m = re.search(r"^\.subckt alaquad_pll (.*?)$(.*?)^\.ends alaquad_pll", text, re.M | re.S)
    assert m, "no .subckt alaquad_pll ... .ends in spice/alaquad_pll.spice"
    return m.group(1).split(), m.group(2)


def instances(text):
    """{name: (cell, [nodes])} of the x lines of a deck or body."""
    out = {}
    for line in joined(text).splitlines():
        tok = line.split("$")[0].split()
        if tok and tok[0].lower().startswith("x"):
            nodes = [t for t in tok[1:] if "=" not in t]
            out[tok[0].lower()] = (nodes[-1].lower(), nodes[:-1])
    return out


def pins(cell_ports_list, nodes):
    return dict(zip((p.upper() for p in cell_ports_list), (n.upper() for n in nodes)))


def test_top_ports_carry_both_banks():
    ports, _ = top_body()
    i = ports.index("QHALF")
    assert ports[i - 5:i] == [f"QTRIM{b}" for b in range(5)]
    assert ports[i + 1:i + 6] == [f"ITRIM{b}" for b in range(5)]
    assert ports[i + 6:i + 9] == ["ICP0", "ICP1", "ICP2"]


def test_top_buffers_and_their_trims():
    cells = cell_ports()
    _, body = top_body()
    inst = instances(body)
    assert inst["xtbi"][0] == "tapbuf" and inst["xtbq"][0] == "tapbuf"
    assert inst["xtb2"][0] == "tapbuf_tap" and inst["xtb4"][0] == "tapbuf_tap"
    i = pins(cells["tapbuf"], inst["xtbi"][1])
    q = pins(cells["tapbuf"], inst["xtbq"][1])
    assert [i[f"TRIM{b}"] for b in range(5)] == [f"ITRIM{b}" for b in range(5)]
    assert i["HALF"] == "VSS"                       # I's half unit is tied off
    assert [q[f"TRIM{b}"] for b in range(5)] == [f"QTRIM{b}" for b in range(5)]
    assert q["HALF"] == "QHALF"
    for name in ("xtb2", "xtb4"):                   # mid code 10000, HALF off
        t = pins(cells["tapbuf_tap"], inst[name][1])
        assert [t[f"TRIM{b}"] for b in range(5)] == ["VSS"] * 4 + ["VDD"]
        assert t["HALF"] == "VSS" and t["PD"] == "PD"
    assert pins(cells["tapbuf_tap"], inst["xtb2"][1])["OUTP"] == "CK"   # the divider's clock


def test_top_instances_give_every_port():
    cells = cell_ports()
    _, body = top_body()
    for name, (cell, nodes) in instances(body).items():
        assert cell in cells, f"{name}: no subcircuit {cell} in spice/"
        assert len(nodes) == len(cells[cell]), f"{name} gives {len(nodes)} nodes to {cell} ({len(cells[cell])} ports)"


@pytest.mark.parametrize("deck", ["benches/loop_fixture.spice", "benches/startup.sp", "benches/pd.sp"])
def test_decks_instantiate_the_top_with_its_ports(deck):
    cells = cell_ports()
    text = (ROOT / deck).read_text()
    inst = instances(text)
    tops = [n for n, (c, _) in inst.items() if c == "alaquad_pll"]
    assert tops == ["xpll"]
    top = pins(cells["alaquad_pll"], inst["xpll"][1])
    assert [top[f"ITRIM{b}"] for b in range(5)] == [f"I{b}" for b in range(5)]
    for name, (cell, nodes) in inst.items():
        if cell in cells:
            assert len(nodes) == len(cells[cell]), f"{deck}: {name} gives {len(nodes)} nodes to {cell}"


@pytest.mark.parametrize("deck", ["benches/startup.sp", "benches/pd.sp"])
def test_decks_hold_the_i_bank_at_mid_code(deck):
    text = (ROOT / deck).read_text()
    src = dict(re.findall(r"^vi([0-4])\s+i\1\s+0\s+(\S+)", text, re.M))
    assert src == {"0": "0", "1": "0", "2": "0", "3": "0", "4": "{vdd}"}


def test_pd_deck_block_copies_follow_the_top():
    text = (ROOT / "benches" / "pd.sp").read_text()
    inst = instances(text)
    assert inst["xctb2"][0] == "tapbuf_tap" and inst["xctb4"][0] == "tapbuf_tap"
    assert inst["xctbi"][0] == "tapbuf" and inst["xctbq"][0] == "tapbuf"


def cosim_layout():
    """{port: (msb, lsb)} of the wrapper's dout connections."""
    text = (ROOT / "rtl" / "alaquad_ctrl_cosim.sv").read_text()
    out = {}
    for name, hi, lo in re.findall(r"\.(\w+)\s*\(dout\[(\d+)(?::(\d+))?\]\)", text):
        out[name] = (int(hi), int(lo or hi))
    return out


def test_model_reads_the_cosim_vector_bit_for_bit():
    import lock_model
    layout = cosim_layout()
    width = max(hi for hi, _ in layout.values()) + 1
    assert width == len(lock_model.DOUT) == 32
    names = {"en": "en", "pd": "pd", "preset": "preset", "settle": "settle", "band": "b", "n": "n",
             "qtrim": "q", "qhalf": "qhalf", "icp": "i", "qclk": "qclk", "locked": "locked",
             "loss_of_lock": "loss_of_lock", "band_fail": "band_fail", "qcal_fail": "qcal_fail",
             "ref_lost": "ref_lost", "itrim": "it"}
    assert set(layout) == set(names)
    for port, (hi, lo) in layout.items():
        for b in range(lo, hi + 1):
            want = names[port] if hi == lo else f"{names[port]}{b - lo}"
            assert lock_model.DOUT[b] == want, f"dout[{b}] is {port}[{b - lo}], the model reads {lock_model.DOUT[b]}"
    assert lock_model.DOUT.index("it0") == 27 and lock_model.DOUT.index("qhalf") == 17
