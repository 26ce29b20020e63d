"""The duty bench's figures and settling rule on synthetic waveforms, and its decks' text."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

import sys
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from alaquad.tapbuf_load import load_replica  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


duty = load("duty")
quad = load("quad")

T = duty.T_RING
PS = 1e-12
VDD = 1.8


def clock(t, rise, d, edge=15 * PS):
    """A rail-to-rail clock rising at rise + kT with duty d (fraction), linear edges of `edge`."""
    ph = np.mod(t - rise + T / 4, T) - T / 4          # both edges whole within [-T/4, 3T/4)
    up = np.clip(ph / edge + 0.5, 0, 1)
    down = np.clip((ph - d * T) / edge + 0.5, 0, 1)
    return VDD * (up - down)


def waves(duties, es, drift=None, cycles=40, points=200):
    """Eight outputs as the bench saves them: each buffer's OUTP rising at its place, OUTN
    T/2 + e later; drift {output: duty change over the run (fraction)} ramps a duty."""
    t = np.arange(cycles * points) * T / points
    d = {"time": t}
    places = {"I": 0.0, "Q": 0.25, "S2": 0.125, "S4": 0.375}
    for name, (p, n) in duty.PAIRS.items():
        r = places[name] * T + 3 * PS
        for node, rise, key in ((p, r, name), (n, r + T / 2 + es.get(name, 0.0), name + "B")):
            dd = duties.get(key, 0.5) + (drift or {}).get(key, 0.0) * t / t[-1]
            d[f"v({node})"] = clock(t, rise, dd)
    return d


def test_figures_known_answer():
    # Catches: the pair term from one output, e's sign, the min and max over the wrong phases.
    # S2's and S4's buffers are load replicas in the bench (alaquad/tapbuf_load.py): not read.
    assert set(duty.PAIRS) == {"I", "Q"}
    du = {"I": 0.5, "IB": 0.5, "Q": 0.5, "QB": 0.505}
    es = {"I": 0.4 * PS, "Q": -0.9 * PS}
    d = waves(du, es)
    t = d["time"]
    whole, drift = duty.judged(t, d, VDD / 2, t[-1])
    assert whole["pair_duty_pct"] == pytest.approx(0.25, abs=2e-3)
    assert whole["rise_skew_ps"] == pytest.approx(1.3, abs=0.02)
    assert whole["min_pct"] == pytest.approx(50.0, abs=2e-3)
    assert whole["max_pct"] == pytest.approx(50.5, abs=2e-3)
    assert whole["e"]["I"] == pytest.approx(0.4 * PS, abs=0.02 * PS)
    assert whole["e"]["Q"] == pytest.approx(-0.9 * PS, abs=0.02 * PS)
    # Q: QB at 50.5 % with e = -0.9 ps: OUTN falls 0.005 T - 0.9 ps off OUTP's rise, the worse pair
    assert whole["skew_ps"] == pytest.approx(0.005 * T / PS - 0.9, abs=0.05)
    assert not duty.unsettled(drift)


def test_figures_in_the_other_order():
    # The same terms with the pairs' roles exchanged give the same magnitudes.
    du = {"I": 0.5, "IB": 0.505, "Q": 0.5, "QB": 0.5}
    es = {"I": -0.9 * PS, "Q": 0.4 * PS}
    d = waves(du, es)
    whole, _ = duty.judged(d["time"], d, VDD / 2, d["time"][-1])
    assert whole["pair_duty_pct"] == pytest.approx(0.25, abs=2e-3)
    assert whole["rise_skew_ps"] == pytest.approx(1.3, abs=0.02)
    assert whole["min_pct"] == pytest.approx(50.0, abs=2e-3) and whole["max_pct"] == pytest.approx(50.5, abs=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_drifting_duty_is_unsettled_in_either_direction(sign):
    # Catches: a drift taken without its magnitude, or from one output only (QB drifts here).
    d = waves({}, {}, drift={"QB": sign * 0.004})
    t = d["time"]
    whole, drift = duty.judged(t, d, VDD / 2, t[-1])
    late = duty.unsettled(drift)
    assert any(k.startswith("pair_duty_pct") for k in late)
    assert drift["pair_duty_pct"] * 1 == pytest.approx(drift["pair_duty_pct"])
    still = waves({}, {}, drift={"QB": sign * 0.0001})
    assert not duty.unsettled(duty.judged(still["time"], still, VDD / 2, still["time"][-1])[1])


def test_a_drifting_e_is_unsettled():
    d = waves({}, {})
    t = d["time"]
    n = duty.PAIRS["Q"][1]
    d[f"v({n})"] = clock(t, 0.25 * T + 3 * PS + T / 2 + 3 * PS * t / t[-1], 0.5)
    late = duty.unsettled(duty.judged(t, d, VDD / 2, t[-1])[1])
    assert any(k.startswith("rise_skew_ps") for k in late)


def test_a_short_or_broken_window_fails():
    # A run cut short of the judged window, or an output stuck, must fail, not read.
    d = waves({}, {}, cycles=18)
    with pytest.raises(duty.WaveformError):
        duty.judged(d["time"], d, VDD / 2, d["time"][-1])
    d = waves({}, {})
    d["v(qn)"] = np.zeros_like(d["time"])
    with pytest.raises(duty.WaveformError):
        duty.judged(d["time"], d, VDD / 2, d["time"][-1])


def test_phase_cpu_reads_each_phase():
    log = "x\nphase start\nTransient analysis time = 10.5\nfoo\nphase search\nTransient analysis time = 30\n"
    assert duty.phase_cpu(log) == {"start": 10.5, "search": 19.5}


def balanced(control: str):
    """while/if blocks of an ngspice .control text each closed by `end`."""
    depth = 0
    for line in control.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] in ("while", "if"):
            depth += 1
        elif w[0] == "end":
            depth -= 1
            assert depth >= 0, line
    return depth == 0


def deck_text(path):
    return Path(path).read_text()


def test_duty_deck_renders(tmp_path):
    clocks = [n for pn in duty.PAIRS.values() for n in pn]
    control = duty.control_start("ss", 1.71, clocks, 77.9, 400e-9, 0.8)
    assert balanced(control)
    text = duty.RUN_DECK.format(header="h", netlist="n", band=3, vctrl=0.8, ic=duty.buffer_ic("ss", 1.71),
                                replica=load_replica((ROOT / "spice" / "tapbuf.spice").read_text()),
                                save=" ".join(f"v({c})" for c in clocks), start=control, numerics=duty.NUMERICS,
                                **duty.bits(3))
    assert not re.search(r"\{(?!vdd\})", text.replace("{vdd/2}", "")), "an unfilled placeholder"
    assert text.count("meas tran h_rb") == len(clocks) + 1
    assert text.count("targ v(in) val=0.85500 rise=12 td=$&h_ra") == 1   # e of I over 12 cycles
    # the ring latched at its own levels at ss, the buffers' input nodes with it; S2 and S4 replicas
    assert ".ic v(s1p)=0.9700 v(s1n)=0.1410" in text
    assert "v(xti.an)=" in text and "v(xt2.ap)=" in text and "v(xt2.vc)" not in text
    assert text.count("tapbuf_load\n") >= 2 and ".subckt tapbuf_load " in text


def test_quad_deck_renders():
    clocks = [n for pn in duty.PAIRS.values() for n in pn]
    after = "\n".join(duty.control_windows(1.8, clocks, duty.E_PAIRS, None, "3e-7 + tnow", "after"))
    start = duty.control_start("tt", 1.8, clocks, 55.6, 1e-6, 0.586)
    text = quad.DECK.format(header="h", netlist="n", band=2, vctrl=0.586, ic="", save="v(ip)", start=start,
                            replica="", budget=35000,
                            half="0.9", vdd="1.8", nmax="0 5 4 3 2 3 4 3", nmin=2, m0="0.008", kres="1.6", margin="5e-10", tref="2e-08",
                            tedge="1e-10", tread="2e-09", back="1.76e-08", after=after, nread=4, numerics=duty.NUMERICS,
                            **duty.bits(2))
    control = text[text.index(".control"):text.index(".endc")]
    assert balanced(control)
    assert "alter @vqclk[pwl]" in control and "meas tran h_a1 avg v(vx)" in control
    # no search on an unsettled start, and a stop past the step budget
    assert 'echo "search_skipped = 1"' in control and "if h_nb > 35000" in control
