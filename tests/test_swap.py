"""model/swap.py: the decks of the closure path, checked without running a simulation (< 1 s).

Every stage's deck must include the cells it swaps in, instantiate each of them with exactly the
ports its .subckt line declares, start VCTRL and the filter's C1 node at the same voltage, and
carry no behavioural element where the stage claims transistors.
"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402
import swap  # noqa: E402


def subckt_ports():
    ports = {}
    for path in (ROOT / "spice").glob("*.spice"):
        text = re.sub(r"\n\+", " ", path.read_text())
        for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE):
            ports[m.group(1).lower()] = [t for t in m.group(2).split() if "=" not in t]
    return ports


def expand(deck):
    """The deck with the project's bench fixtures (benches/*.spice) it includes put in place."""
    def sub(m):
        path = Path(m.group(1))
        return path.read_text() if path.parent == ROOT / "benches" else m.group(0)
    return re.sub(r"^\.include\s+(\S+)\s*$", sub, deck, flags=re.MULTILINE)


def instances(deck):
    """(name, subckt, node count) of every x line of the deck and its bench fixtures."""
    text = re.sub(r"\n\+", " ", expand(deck))
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower().startswith("x"):
            nodes = [t for t in tok[1:] if "=" not in t]
            out.append((tok[0], nodes[-1].lower(), len(nodes) - 1))
    return out


def decks():
    p = swap.params(1.4e-6)
    v, _ = run_model.deck_params(p)
    return {
        "+cp": swap.stage_cp(v, p["t_stop"]),
        "+pfd": swap.stage_pfd(v, p["t_stop"]),
        "+div": swap.stage_div(v, p["t_stop"], 30e-9),
        "+div probe": swap.stage_div(v, 40e-9),
        "all": swap.stage_all(v["v_init"], 1.0e-6, 40e-9),
    }


EXPECT = {
    "+cp": {"bias", "cp", "lpf"},
    "+pfd": {"bias", "cp", "lpf", "refbuf", "pfd"},
    "+div": {"bias", "cp", "lpf", "refbuf", "pfd", "div"},
    "+div probe": {"bias", "cp", "lpf", "refbuf", "pfd", "div"},
    "all": {"alaquad_pll"},
}


@pytest.mark.parametrize("stage", list(EXPECT))
def test_stage_instantiates_its_cells_with_their_ports(stage):
    ports = subckt_ports()
    deck = decks()[stage]
    insts = instances(deck)
    assert {s for _, s, _ in insts} == EXPECT[stage]
    for name, sub, n in insts:
        assert n == len(ports[sub]), f"{stage}: {name} gives {n} nodes to {sub} ({len(ports[sub])} ports)"
        assert f"/spice/{sub}.spice" in deck, f"{stage}: {sub}.spice is not included"


@pytest.mark.parametrize("stage", list(EXPECT))
def test_stage_starts_vctrl_and_c1_together(stage):
    ic = " ".join(re.findall(r"^\.ic (.*)$", decks()[stage], re.MULTILINE))
    vals = dict(re.findall(r"v\(([^)]+)\)=(\S+)", ic))
    c1 = [k for k in vals if k.endswith("xlpf.nc1")]
    assert c1 and float(vals[c1[0]]) == pytest.approx(float(vals["vctrl"]))
    v_init = run_model.deck_params(swap.params(1e-6))[0]["v_init"]     # locked value + 50 mV
    assert float(vals["vctrl"]) == pytest.approx(v_init, abs=1e-5)


def test_behavioural_parts_leave_as_blocks_come_in():
    d = decks()
    assert re.search(r"^bcp ", d["+cp"], re.MULTILINE) is None          # pump currents gone
    assert re.search(r"^rlpf ", d["+cp"], re.MULTILINE) is None         # ideal filter gone
    assert re.search(r"^aup ", d["+pfd"], re.MULTILINE) is None         # XSPICE PFD gone
    assert re.search(r"^adiv ", d["+div"], re.MULTILINE) is None        # XSPICE divider gone
    assert re.search(r"^nvco ", d["all"], re.MULTILINE) is None         # Verilog-A oscillator gone
    assert "pre_osdi" not in d["all"]


def test_whole_top_deck_starts_the_four_buffers_from_the_rings_start():
    ic = " ".join(re.findall(r"^\.ic (.*)$", decks()["all"], re.MULTILINE))
    for inst in ("xpll.xtbi", "xpll.xtbq", "xpll.xtb2", "xpll.xtb4"):
        assert f"v({inst}." in ic
