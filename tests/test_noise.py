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
