"""Noise estimate (model/noise.py): the ISF-to-phase-noise formula, the loop's transfer, the
integration to jitter, the kick analysis, and the reading of ngspice's noise output.

Known answers are tight enough that a factor of 2 (one- against two-sided spectra, <h^2>
against h_max^2) or a swapped sign fails.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import noise  # noqa: E402
from noise import NoiseError  # noqa: E402

CASES = ROOT / "tests" / "cases"
J = 64
X = 2 * np.pi * np.arange(J) / J


# --------------------------------------------------------------------- ISF to phase noise

def test_white_noise_constant_isf():
    f = np.array([1e4, 1e6])
    w, fl = noise.ring_phase_noise(f, np.full(J, 2e13), np.full(J, 1e-22), np.zeros((J, 1)), n_nodes=8)
    assert w == pytest.approx(8 * 4e26 * 1e-22 / (2 * np.pi * f) ** 2, rel=1e-12)
    assert np.all(fl == 0)


def test_white_noise_uses_the_mean_square_of_the_isf():
    """h = h0 cos x: <h^2> = h0^2 / 2, half of what h_max^2 would give."""
    f = np.array([1e6])
    w, _ = noise.ring_phase_noise(f, 3e13 * np.cos(X), np.full(J, 2e-22), np.zeros((J, 1)), n_nodes=1)
    assert w[0] == pytest.approx(0.5 * 9e26 * 2e-22 / (2 * np.pi * 1e6) ** 2, rel=1e-9)


def test_flicker_goes_through_the_isf_mean_only():
    f = np.array([1e5, 1e6])
    s_fl = np.outer(np.ones(J), 1e-16 / f)                 # 1/f current noise, the same all cycle
    _, fl0 = noise.ring_phase_noise(f, 3e13 * np.cos(X), np.zeros(J), s_fl, n_nodes=8)
    assert np.all(fl0 < 1e-12 * 8 * 9e26 * 1e-21 / (2 * np.pi * 1e5) ** 2)
    _, fl1 = noise.ring_phase_noise(f, 1e13 + 3e13 * np.cos(X), np.zeros(J), s_fl, n_nodes=8)
    assert fl1 == pytest.approx(8 * 1e26 * (1e-16 / f) / (2 * np.pi * f) ** 2, rel=1e-9)


def test_flicker_modulated_over_the_cycle():
    """Noise on only while h > 0 (alpha = 1 there): <h alpha> = h0 / pi for h = h0 cos x."""
    f = np.array([1e6])
    on = (np.cos(X) > 0).astype(float)
    h = 3e13 * np.cos(X)
    _, fl = noise.ring_phase_noise(f, h, np.zeros(J), (on * 4e-22)[:, None], n_nodes=1)
    expect = np.mean(h * on) ** 2 * 4e-22 / (2 * np.pi * 1e6) ** 2
    assert fl[0] == pytest.approx(expect, rel=1e-9)
    assert fl[0] == pytest.approx((3e13 / np.pi) ** 2 * 4e-22 / (2 * np.pi * 1e6) ** 2, rel=0.01)


def test_formula_against_a_time_domain_random_walk():
    """White current noise (one-sided S) through h(w0 t): var(phi) grows as S <h^2> t / 2, which is
    what the one-sided S_phi = S <h^2> / w^2 of the formula says. Fixed seed."""
    rng = np.random.default_rng(7)
    s, dt, n, runs = 1e-22, 1e-12, 1000, 4000
    t = dt * np.arange(n)
    h = 2e13 * (0.3 + np.cos(2 * np.pi * 1e9 * t))
    i = rng.normal(0.0, math.sqrt(s / (2 * dt)), size=(runs, n))
    phi = (i * h).sum(axis=1) * dt
    diffusion = phi.var() / (n * dt)                       # var = D t
    w, _ = noise.ring_phase_noise(np.array([1.0]), h, np.full(n, s), np.zeros((n, 1)), n_nodes=1)
    s_phi_one_sided = w[0] * (2 * np.pi) ** 2              # times w^2 at f = 1 Hz
    assert diffusion == pytest.approx(s_phi_one_sided / 2, rel=0.06)


def test_mismatched_shapes_fail():
    with pytest.raises(NoiseError):
        noise.ring_phase_noise(np.array([1e6]), np.ones(J), np.ones(J - 1), np.zeros((J, 1)))
    with pytest.raises(NoiseError):
        noise.ring_phase_noise(np.array([1e6]), np.ones(J), -np.ones(J), np.zeros((J, 1)))


# --------------------------------------------------------------------- loop and integration

def test_loop_gain_integrator_and_zero():
    icp, kvco, n, c, r = 50e-6, 150e6, 15, 13.3e-12, 25e3
    wu = math.sqrt(icp * kvco / (n * c))                   # |G| = 1 for Z = 1/(jwC)
    f = np.logspace(4, 8, 4001)
    fu, pm = noise.ugb_and_margin(f, noise.open_loop_gain(f, icp, kvco, 1 / (1j * 2 * np.pi * f * c), n))
    assert fu == pytest.approx(wu / (2 * np.pi), rel=1e-3)
    assert pm == pytest.approx(0.0, abs=0.1)
    z = r + 1 / (1j * 2 * np.pi * f * c)                   # a zero: margin atan(wu R C) at the new wu
    fu, pm = noise.ugb_and_margin(f, noise.open_loop_gain(f, icp, kvco, z, n))
    a = (icp * kvco / (n * c)) ** 2
    wu2 = math.sqrt((a * (r * c) ** 2 + math.sqrt((a * (r * c) ** 2) ** 2 + 4 * a)) / 2)
    assert fu == pytest.approx(wu2 / (2 * np.pi), rel=1e-3)
    assert pm == pytest.approx(math.degrees(math.atan(wu2 * r * c)), abs=0.1)


def test_jitter_of_a_one_over_f_squared_spectrum():
    f = np.logspace(np.log10(noise.F_LO), np.log10(noise.F_HI), 4000)
    a = 1e-2                                               # S_phi = a / f^2, rad^2/Hz
    expect = math.sqrt(a * (1 / noise.F_LO - 1 / noise.F_HI)) / (2 * np.pi * 750e6)
    assert noise.jitter_s(f, a / f ** 2) == pytest.approx(expect, rel=1e-4)


def test_jitter_of_a_flat_spectrum_and_the_band_edges():
    f = np.logspace(3, 9, 3001)
    s = np.full(f.size, 1e-14)
    expect = math.sqrt(1e-14 * (25e6 - 10e3)) / (2 * np.pi * 750e6)
    assert noise.jitter_s(f, s) == pytest.approx(expect, rel=1e-3)
    with pytest.raises(NoiseError):
        noise.jitter_s(np.logspace(5, 9, 100), np.full(100, 1e-14))      # starts above 10 kHz
    with pytest.raises(NoiseError):
        noise.integrate(f, np.where(f > 1e6, np.nan, 1.0))


# --------------------------------------------------------------------- the kicks

def synthetic_kicks(h_of_x, q=2e-15, period=1.3e-9, k=24, m=5):
    """Edges of a ring whose phase steps by h(x) q at each kick (x from the kicked stage's edge)."""
    t_free = (40e-9, 52e-9)
    kicks = 52e-9 + (np.arange(k) + 0.5) * (m + 1 / k) * period
    ref0, far0 = 40.1e-9, 40.5e-9                          # kicked stage and far stage, free edges
    n = np.arange(400)
    steps = []

    def edges(t0):
        e = t0 + n * period
        for tk, dphi, _ in steps:
            e = np.where(e > tk, e - dphi / (2 * np.pi) * period, e)
        return e

    for tk in kicks:                                       # in order: each kick sees the edges so far
        ref_now = edges(ref0)
        prev = ref_now[ref_now < tk][-1]
        x = 2 * np.pi * ((tk - prev) / period % 1.0)
        steps.append((tk, h_of_x(x) * q, x))
    return edges(far0), edges(ref0), kicks, q, t_free, np.array([s[2] for s in steps])


def test_isf_from_kicks_recovers_h_and_its_sign():
    def h_true(x):
        return 1e13 * (0.4 + np.cos(x - 0.7))
    far, ref, kicks, q, t_free, x_true = synthetic_kicks(h_true)
    x, h, period = noise.isf_from_kicks(far, ref, kicks, q, t_free)
    assert period == pytest.approx(1.3e-9, rel=1e-9)
    assert x == pytest.approx(x_true, abs=1e-3)
    assert h == pytest.approx(h_true(x), rel=1e-3, abs=1e9)
    assert np.mean(h) > 0                                  # a sign error would make the mean negative


def test_isf_from_kicks_without_a_free_stretch_fails():
    far, ref, kicks, q, _, _ = synthetic_kicks(lambda x: 1e13 * np.cos(x))
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(far, ref, kicks, q, (0.0, 5e-9))


def test_periodic_resample_wraps():
    x = np.array([0.1, 3.0, 6.0])
    y = np.array([1.0, 2.0, 3.0])
    g = noise.periodic_resample(x, y, 4)
    # at 0: between 6.0 (3.0) and 0.1 + 2 pi (1.0)
    assert g[0] == pytest.approx(3.0 + (1.0 - 3.0) * (2 * np.pi - 6.0) / (0.1 + 2 * np.pi - 6.0))


# --------------------------------------------------------------------- ngspice output

def test_read_raw_and_groups():
    names, vals, cplx = noise.read_raw(CASES / "noise_raw_good.txt")
    assert not cplx and names[0] == "frequency" and vals.shape == (2, 5)
    g = noise.noise_by_group(names, vals, lambda p: p.split(".")[0])
    white, flick = g["xa"]
    assert white == pytest.approx([9e-12, 9e-12])
    assert flick == pytest.approx([16e-12, 0.0])


@pytest.mark.parametrize("case", ["noise_raw_truncated.txt", "noise_raw_text_in_number.txt", "no_such_file.txt"])
def test_read_raw_garbled_fails(case):
    with pytest.raises(NoiseError):
        noise.read_raw(CASES / case)


def test_generators_that_do_not_add_up_fail():
    names, vals, _ = noise.read_raw(CASES / "noise_raw_good.txt")
    vals = vals.copy()
    vals[0, 4] = 1e-5                                      # onoise_spectrum twice the generators
    with pytest.raises(NoiseError):
        noise.noise_by_group(names, vals, lambda p: "all")


def test_subckt_ports_and_missing_connection():
    ports = noise.subckt_ports(".subckt v2i VCTRL SETTLE\n+ VP VPB VDD VSS r=1\n.ends\n")
    assert ports == {"v2i": ["VCTRL", "SETTLE", "VP", "VPB", "VDD", "VSS"]}


def test_device_of_drops_the_generator_only():
    assert noise.device_of("xr.xh1p.xmx.msky130_fd_pr__nfet_01v8.1overf") == "xr.xh1p.xmx.msky130_fd_pr__nfet_01v8"
    assert noise.device_of("xr.xh1p.xmx.msky130_fd_pr__nfet_01v8.id") == "xr.xh1p.xmx.msky130_fd_pr__nfet_01v8"
    assert noise.device_of("xv2i.xrnb.rbody_thermal") == "xv2i.xrnb.rbody"
    assert noise.device_of("xv2i.xrnb.rbody") == "xv2i.xrnb.rbody"


def test_flicker_of_independent_devices_adds_in_power():
    """Two devices, each on for half the cycle where h = +h0 and -h0 resp.: lumped as one node
    noise they would cancel; as independent devices they add."""
    f = np.array([1e6])
    h = np.where(np.cos(X) > 0, 1e13, -1e13)
    a = (np.cos(X) > 0).astype(float) * 1e-21
    s = np.stack([a, 1e-21 - a])[:, :, None]
    _, fl = noise.ring_phase_noise(f, h, np.zeros(J), s, n_nodes=1)
    each = (0.5 * 1e13 * math.sqrt(1e-21)) ** 2 / (2 * np.pi * 1e6) ** 2
    assert fl[0] == pytest.approx(2 * each, rel=1e-9)


def test_shared_sources_add_in_amplitude_over_the_nodes():
    """A bias shared by all eight stages: 64 times one node's power, not 8 times."""
    f = np.array([1e6])
    s = np.full((1, J, 1), 1e-21)
    sh = noise.shared_phase_noise(f, np.full(J, 2e12), s)
    assert sh[0] == pytest.approx(64 * 4e24 * 1e-21 / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    assert noise.shared_phase_noise(f, np.ones(J), np.zeros((0, J, 1)))[0] == 0


# --------------------------------------------------------------------- edge jitter

KT = 1.380649e-23 * 300.0


def test_held_variance_limits():
    s, c = 1e-23, 5e-15
    assert noise.held_variance(s, 0.0, c, 40e-12) == pytest.approx(s * 40e-12 / (2 * c * c), rel=1e-12)
    assert noise.held_variance(s, 1e-12, c, 40e-12) == pytest.approx(s * 40e-12 / (2 * c * c), rel=1e-6)
    g = 1e-4                                                # a resistor: s = 4 kT g, long after: kT/C
    assert noise.held_variance(4 * KT * g, g, c, 1e-6) == pytest.approx(KT / c, rel=1e-9)
    with pytest.raises(NoiseError):
        noise.held_variance(s, 1e-4, 0.0, 1e-9)


def test_held_variance_against_a_time_domain_rc():
    """White current (one-sided S) into C against G, from no voltage: the variance after dt. Fixed
    seed; a one- against two-sided slip would be off by 2."""
    rng = np.random.default_rng(3)
    s, g, c, dt, n, runs = 1e-23, 2e-5, 5e-15, 0.5e-12, 400, 20000
    v = np.zeros(runs)
    for _ in range(n):
        i = rng.normal(0.0, math.sqrt(s / (2 * dt)), size=runs)
        v += (i - g * v) * dt / c
    assert v.var() == pytest.approx(noise.held_variance(s, g, c, n * dt), rel=0.05)


def edge(**kw):
    e = dict(node="n", edge="rise", t=1e-9, slew=20e9, tau=40e-12, hold=1e-9, swing=1.8)
    e.update(kw)
    return e


def test_edge_jitter_of_a_node_driven_hard_at_its_rail():
    """A rail held by 1 mS: it starts each edge with its kT/C-like rest only; the edge integrates
    the crossing's white current over tau (no conductance there)."""
    c, s_x, tau, slew = 5e-15, 2e-23, 40e-12, 20e9
    rail = dict(s_w=4 * KT * 1e-3, s_fl=0.0, g=1e-3, c=c)
    cross = dict(s_w=s_x, s_fl=0.0, g=0.0, c=c)
    f = np.array([1e4, 1e6])
    sigma, s_t = noise.edge_jitter(edge(tau=tau, slew=slew), [rail], cross, f, 750e6, 1.8)
    expect = math.sqrt(KT / c + s_x * tau / (2 * c * c)) / slew
    assert sigma == pytest.approx(expect, rel=1e-6)
    assert s_t == pytest.approx(2 * expect ** 2 / 750e6, rel=1e-6)


def test_edge_jitter_of_an_ac_coupled_node_is_its_kt_over_c():
    """A node that no device drives (a resistor biases it): the same noise at both instants gives
    its stationary kT/C, whatever the hold and the edge's length."""
    c, g, slew = 25e-15, 1e-5, 1.8e9
    p = dict(s_w=4 * KT * g, s_fl=0.0, g=g, c=c)
    for hold, tau in ((0.5e-9, 0.2e-9), (3e-9, 50e-12)):
        sigma, _ = noise.edge_jitter(edge(hold=hold, tau=tau, slew=slew, swing=0.6), [p, p, p], p, np.array([1e6]),
                                     750e6, 1.8)
        assert sigma == pytest.approx(math.sqrt(KT / c) / slew, rel=1e-9)
    # the same node swinging rail to rail is reset there: it gathers its noise over the hold and
    # the edge only, less than its stationary value
    sigma, _ = noise.edge_jitter(edge(hold=0.5e-9, tau=0.2e-9, slew=slew), [p, p], p, np.array([1e6]), 750e6, 1.8)
    assert sigma == pytest.approx(math.sqrt(noise.held_variance(4 * KT * g, g, c, 0.7e-9)) / slew, rel=1e-9)


def test_edge_jitter_of_a_floating_node_gathers_over_its_hold():
    """A dynamic node left floating at its rail for 9 ns, then pulled through by a stack."""
    c, slew = 5e-15, 25e9
    rail = dict(s_w=1e-30, s_fl=0.0, g=0.0, c=c)
    cross = dict(s_w=4e-24, s_fl=0.0, g=2e-5, c=c)
    e = edge(hold=9e-9, tau=40e-12, slew=slew)
    sigma, _ = noise.edge_jitter(e, [rail, rail], cross, np.array([1e6]), 50e6, 1.8)
    a = 2e-5 * 40e-12 / c
    var = 1e-30 * 9e-9 / (2 * c * c) * math.exp(-2 * a) + noise.held_variance(4e-24, 2e-5, c, 40e-12)
    assert sigma == pytest.approx(math.sqrt(var) / slew, rel=1e-9)


def test_edge_jitter_takes_the_hold_in_order():
    """Driven at the rail, then left floating: the rail's kT/C stays and the floating part adds;
    in the other order the drive wipes the floating part out."""
    c, slew = 5e-15, 25e9
    driven = dict(s_w=4 * KT * 1e-3, s_fl=0.0, g=1e-3, c=c)
    floating = dict(s_w=1e-28, s_fl=0.0, g=0.0, c=c)
    cross = dict(s_w=0.0, s_fl=0.0, g=0.0, c=c)
    e = edge(hold=2e-9, tau=40e-12, slew=slew)
    s1, _ = noise.edge_jitter(e, [driven, floating], cross, np.array([1e6]), 50e6, 1.8)
    assert s1 == pytest.approx(math.sqrt(KT / c + 1e-28 * 1e-9 / (2 * c * c)) / slew, rel=1e-6)
    s2, _ = noise.edge_jitter(e, [floating, driven], cross, np.array([1e6]), 50e6, 1.8)
    assert s2 == pytest.approx(math.sqrt(KT / c) / slew, rel=1e-6)


def test_edge_jitter_flicker_through_the_node():
    f = np.array([1e4, 1e5, 1e6])
    s_fl = 1e-15 / f
    c, tau, slew = 5e-15, 40e-12, 20e9
    hard = dict(s_w=0.0, s_fl=0.0, g=1e-2, c=c)
    _, s_t = noise.edge_jitter(edge(tau=tau, slew=slew), [hard], dict(s_w=0.0, s_fl=s_fl, g=0.0, c=c), f, 750e6, 1.8)
    assert s_t == pytest.approx(s_fl * (tau / (c * slew)) ** 2, rel=1e-6)   # i tau / C over the slew
    g = 1e-5                                                # AC-coupled: a steady i moves it by i / g
    p = dict(s_w=0.0, s_fl=s_fl, g=g, c=25e-15)
    _, s_t = noise.edge_jitter(edge(tau=tau, slew=slew, swing=0.6), [p], p, f, 750e6, 1.8)
    assert s_t == pytest.approx(s_fl * (1 / (g * slew)) ** 2, rel=1e-6)


def test_edge_jitter_bad_inputs_fail():
    p = dict(s_w=1e-24, s_fl=0.0, g=0.0, c=5e-15)
    with pytest.raises(NoiseError):                         # neither driven nor loaded
        noise.edge_jitter(edge(swing=0.5), [p], p, np.array([1e6]), 750e6, 1.8)
    q = dict(s_w=1e-24, s_fl=0.0, g=1e-4, c=5e-15)
    with pytest.raises(NoiseError):                         # no hold point
        noise.edge_jitter(edge(), [], q, np.array([1e6]), 750e6, 1.8)
    with pytest.raises(NoiseError):                         # offsets past half the edge rate
        noise.edge_jitter(edge(), [q], q, np.array([1e6, 30e6]), 50e6, 1.8)
    with pytest.raises(NoiseError):
        noise.edge_jitter(edge(slew=-1e9), [q], q, np.array([1e6]), 750e6, 1.8)


def test_white_edges_integrate_to_their_variance():
    """2 sigma^2 / f_e over 0..f_e/2 is sigma^2: an ideal tracking loop at the PFD passes all of a
    white 50 MHz edge noise to the output up to 25 MHz, and the output's jitter is sigma."""
    sigma = 1e-12
    f = np.logspace(np.log10(noise.F_LO), np.log10(noise.F_HI), 2000)
    s_t = np.full(f.size, 2 * sigma ** 2 / 50e6)
    s_phi = noise.edge_phase_noise(s_t, g=np.full(f.size, 1e9 + 0j))
    assert noise.jitter_s(f, s_phi) == pytest.approx(sigma * math.sqrt(1 - noise.F_LO / noise.F_HI), rel=1e-3)
    # on the output, white at 750 MHz: only 25 of its 375 MHz are in the band
    s_out = noise.edge_phase_noise(np.full(f.size, 2 * sigma ** 2 / 750e6))
    assert noise.jitter_s(f, s_out) == pytest.approx(sigma * math.sqrt((25e6 - 1e4) / 375e6), rel=1e-3)
    # a loop that tracks nothing passes nothing
    assert noise.jitter_s(f, noise.edge_phase_noise(s_t, g=np.full(f.size, 1e-9 + 0j))) < 1e-6 * sigma


def test_node_admittance_recovers_g_and_c():
    f = np.logspace(3, 10, 36)
    g, c = 22e-6, 7e-15
    y = np.abs(g + 1j * 2 * np.pi * f * c)
    g2, c2 = noise.node_admittance(f, y)
    assert g2 == pytest.approx(g, rel=1e-3) and c2 == pytest.approx(c, rel=1e-3)
    g3, c3 = noise.node_admittance(f, np.abs(5e-3 + 1j * 2 * np.pi * f * c))   # G far above wC
    assert c3 == pytest.approx(c, rel=0.05)
    with pytest.raises(NoiseError):
        noise.node_admittance(f, np.full(f.size, 1e-4))                  # a conductance alone
    with pytest.raises(NoiseError):
        noise.node_admittance(f, y * (1 + 0.5 * (f > 1e9)))              # not a G and a C


def test_white_and_flicker_split():
    f = np.logspace(3, 10, 36)
    s = 5e-24 + 1e-15 / f
    w, fl = noise.white_and_flicker(f, s)
    assert w == pytest.approx(5e-24, rel=1e-3)
    assert fl == pytest.approx(1e-15 / f, rel=1e-2, abs=1e-26)
    rising = 1e-31 * (1 + (f / 1e8) ** 2)                              # through a capacitance
    w2, _ = noise.white_and_flicker(f, rising)
    assert w2 == pytest.approx(1e-31 * (1 + (1e5 / 1e8) ** 2), rel=0.01)   # the plateau
    with pytest.raises(NoiseError):
        noise.white_and_flicker(f, -s)


def test_switch_weights_follow_the_slews_in_both_orders():
    assert noise.switch_weights(10e9, 30e9) == pytest.approx((0.25, 0.75))
    assert noise.switch_weights(30e9, 10e9) == pytest.approx((0.75, 0.25))
    with pytest.raises(NoiseError):
        noise.switch_weights(0.0, 1e9)


def test_path_spectrum_weights_in_power():
    f = np.array([1.0, 2.0])
    assert noise.path_spectrum([(0.5, np.array([4.0, 4.0])), (1.0, np.array([1.0, 2.0]))], f) \
        == pytest.approx([2.0, 3.0])


# a two-chain buffer: INN -> a -> OUTP, INP -> b -> OUTN, each inverter's n side a stack; a bias
# divider; a nested inverter cell
NETLIST = """* test cells
.subckt inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn Y A s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ into a stack node
xn2 s VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inv
.subckt buf INP INN OUTP OUTN VDD VSS
xc INN a sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xr vb a VSS sky130_fd_pr__res_high_po w=0.35 l=100
xia a OUTP VDD VSS inv
xib b OUTN VDD VSS inv
cwb INP b 1f
xr1 VDD vb VSS sky130_fd_pr__res_high_po w=1
+ l=50
xmc VSS vb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5
.ends buf
"""


def test_flatten_and_hold_a_cell():
    sub = noise.parse_subckts(NETLIST)
    assert sorted(sub) == ["buf", "inv"] and sub["buf"]["ports"] == ["inp", "inn", "outp", "outn", "vdd", "vss"]
    nodes = noise.cell_nodes(sub, "buf", ["s1p", "s1n", "ip", "in", "vdd", 0], "xti")
    assert nodes["xti.a"] and nodes["xti.b"] and nodes["xti.vb"]            # gates
    assert nodes["xti.xia.s"] is False                                        # a stack node
    held = noise.held_set(nodes, {"vdd": 1.8})
    assert "xti.xia.s" not in held and "vdd" not in held and "0" not in held
    assert {"xti.a", "xti.b", "ip", "in", "s1p", "s1n", "xti.vb"} <= set(held)
    devs = noise.flatten_cell(sub, "buf", ["s1p", "s1n", "ip", "in", "vdd", 0], "xti")
    cone = noise.fan_in(devs, "ip", {"vdd", "0", "s1p", "s1n"})
    assert {"xti.a", "xti.vb", "s1n", "xti.xia.s"} <= cone
    assert "xti.b" not in cone and "in" not in cone and "s1p" not in cone     # the other chain


def test_flatten_refuses_sources_and_unclosed_cells():
    with pytest.raises(NoiseError):
        noise.cell_nodes(noise.parse_subckts(".subckt c A B\nv1 A B 1\n.ends\n"), "c", ["a", "b"], "x")
    with pytest.raises(NoiseError):
        noise.parse_subckts(".subckt c A B\nr1 A B 1k\n")
    with pytest.raises(NoiseError):
        noise.cell_nodes(noise.parse_subckts(NETLIST), "buf", ["a", "b"], "x")   # wrong port count


def ramp_wave(t, t_mid, slew, lo=0.0, hi=1.8, edge="rise"):
    """A node switching at t_mid with a constant slew, flat outside."""
    half = (hi - lo) / 2 / slew
    x = np.clip((t - (t_mid - half)) / (2 * half), 0, 1)
    return lo + (hi - lo) * (x if edge == "rise" else 1 - x)


def test_walk_back_and_edge_shape():
    t = np.linspace(0, 4e-9, 40001)
    waves = {"a": ramp_wave(t, 1.0e-9, 20e9, edge="fall"), "b": ramp_wave(t, 1.05e-9, 30e9),
             "c": ramp_wave(t, 1.12e-9, 10e9, edge="fall")}
    ch = noise.walk_back(t, waves, [("a", "fall"), ("b", "rise"), ("c", "fall")], 3e-9, (t[0], t[-1]))
    assert [e["node"] for e in ch] == ["a", "b", "c"]
    assert [e["t"] for e in ch] == pytest.approx([1.0e-9, 1.05e-9, 1.12e-9], abs=1e-13)
    assert [e["slew"] for e in ch] == pytest.approx([20e9, 30e9, 10e9], rel=1e-3)
    # the start: where the ramp begins, half the swing over the slew before the crossing
    assert ch[2]["tau"] == pytest.approx(0.5 * 1.8 / 10e9, rel=0.01)
    assert ch[2]["hold"] == pytest.approx(ch[2]["t_r"] - ch[2]["t_p"]) and ch[2]["t_p"] == t[0]
    assert ch[0]["t_p"] == t[0]                                      # no earlier edge the other way
    # a droop and a glitch before an edge are no part of it
    d = ramp_wave(t, 2.0e-9, 20e9, edge="fall") - 0.05 * np.clip((t - 1.2e-9) / 0.7e-9, 0, 1) \
        + 0.06 * np.exp(-((t - 1.3e-9) / 20e-12) ** 2)
    e = noise.walk_back(t, {"d": d}, [("d", "fall")], 3e-9, (t[0], t[-1]))[0]
    assert e["tau"] == pytest.approx((1.75 - e["level"]) / 20e9, rel=0.02)     # from the drooped level
    with pytest.raises(NoiseError):                                  # b does not fall
        noise.walk_back(t, waves, [("b", "fall"), ("c", "fall")], 3e-9, (t[0], t[-1]))
    with pytest.raises(NoiseError):
        noise.walk_back(t, waves, [("z", "fall")], 3e-9, (t[0], t[-1]))


def test_auto_chain_takes_the_nodes_that_switch_before_the_output():
    t = np.linspace(0, 4e-9, 40001)
    waves = {"in1": ramp_wave(t, 1.0e-9, 5e9, lo=0.5, hi=1.1), "mid": ramp_wave(t, 1.1e-9, 20e9, edge="fall"),
             "out": ramp_wave(t, 1.2e-9, 20e9),
             "late": ramp_wave(t, 1.3e-9, 20e9),                     # after the output edge
             "avg": 0.9 + 0.03 * np.sin(2 * np.pi * 750e6 * t)}      # ripple only
    ch = noise.auto_chain(t, waves, ["in1", "mid", "out", "late", "avg"], 1.0e-9, 1.2e-9 + 1e-13,
                          (t[0], t[-1]), 0.45, 0.2e-9)
    assert [e["node"] for e in ch] == ["in1", "mid", "out"]
    assert [e["edge"] for e in ch] == ["rise", "fall", "rise"]
    with pytest.raises(NoiseError):
        noise.auto_chain(t, waves, ["late"], 1.0e-9, 1.2e-9, (t[0], t[-1]), 0.45, 0.1e-9)


def _held_reader(tmp_path, held):
    h = noise.Held.__new__(noise.Held)

    class B:
        dir = tmp_path
    h.b, h.held = B(), held
    return h


def test_held_read_merges_the_chunks_and_fails_on_a_mismatch(tmp_path):
    (tmp_path / "e_0.txt").write_text("time v(a) v(xti.b)\n0 0 1\n1e-9 1 0\n")
    (tmp_path / "e_1.txt").write_text("time v(c)\n0 0.5\n1e-9 0.7\n")
    h = _held_reader(tmp_path, ["a", "xti.b", "c"])
    t, w = h.read(["e_0.txt", "e_1.txt"], 1e-9)
    assert t == pytest.approx([0, 1e-9]) and w["xti.b"] == pytest.approx([1, 0]) and w["c"][1] == 0.7
    (tmp_path / "e_2.txt").write_text("time v(c)\n0 0.5\n2e-9 0.7\n")
    with pytest.raises(NoiseError):                                      # other time points
        h.read(["e_0.txt", "e_2.txt"], 1e-9)
    with pytest.raises(NoiseError):                                      # a held node not recorded
        _held_reader(tmp_path, ["a", "d"]).read(["e_0.txt"], 1e-9)
    with pytest.raises(noise.WaveformError):                             # cut short
        h.read(["e_0.txt", "e_1.txt"], 2e-9)
