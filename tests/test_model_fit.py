"""The fitted model (model/alaquad_model.py, model/lock_model.py): fit and loop-gain arithmetic on
known answers, and missing or garbled measurements that must fail. No simulation is run."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import alaquad_model as am  # noqa: E402
import loop_gain  # noqa: E402
import lock_model  # noqa: E402


# ------------------------------------------------------------------ filter

def filter_z(f, r, c1, c2):
    return 1 / am.lpf_admittance(2 * np.pi * np.asarray(f), r, c1, c2)


@pytest.mark.parametrize("r", [25e3, 22.0])
def test_filter_fit_recovers_r_c1_c2(r):
    # the design values, and the resistor with w and l exchanged (design review D8)
    f = np.geomspace(1e4, 1e10, 121)
    got = am.fit_lpf(f, filter_z(f, r, 12.5e-12, 0.8e-12))
    assert got["r"] == pytest.approx(r, rel=1e-3)
    assert got["c1"] == pytest.approx(12.5e-12, rel=1e-3)
    assert got["c2"] == pytest.approx(0.8e-12, rel=1e-3)


def test_filter_fit_tells_c1_from_c2():
    # C1 and C2 swapped in value must come out swapped, not as the design
    f = np.geomspace(1e4, 1e10, 121)
    got = am.fit_lpf(f, filter_z(f, 25e3, 0.8e-12, 12.5e-12))
    assert got["c1"] == pytest.approx(0.8e-12, rel=1e-2)
    assert got["c2"] == pytest.approx(12.5e-12, rel=1e-2)


def test_filter_fit_refuses_garbled_or_non_capacitive_data():
    f = np.geomspace(1e4, 1e10, 121)
    z = filter_z(f, 25e3, 12.5e-12, 0.8e-12)
    bad = z.copy()
    bad[40] = np.nan
    with pytest.raises(am.ModelError):
        am.fit_lpf(f, bad)
    with pytest.raises(am.ModelError):
        am.fit_lpf(f, -z)                   # an inductive "filter"
    with pytest.raises(am.ModelError):
        am.fit_lpf(f[:5], z[:5])
    noisy = z * (1 + 0.2 * np.sin(np.arange(f.size)))
    with pytest.raises(am.ModelError, match="misses"):
        am.fit_lpf(f, noisy)


# -------------------------------------------------------------------- pump

def pump_curve(v, knee, zero, upper):
    x = (zero - v) / (zero - knee) if upper else (v - zero) / (knee - zero)
    return 50e-6 * np.clip(x, 0, 1)


def test_pump_corners_from_known_edges():
    v = np.arange(0.05, 1.751, 0.02)
    iu = pump_curve(v, 1.45, 1.70, True)
    idn = pump_curve(v, 0.30, 0.08, False)
    got = am.pump_corners(v, iu, idn)
    assert got["cp_up_knee"] == pytest.approx(1.45, abs=0.005)
    assert got["cp_up_zero"] == pytest.approx(1.70, abs=0.005)
    assert got["cp_dn_knee"] == pytest.approx(0.30, abs=0.005)
    assert got["cp_dn_zero"] == pytest.approx(0.08, abs=0.005)


def test_pump_window_and_dead_pump():
    v = np.arange(0.05, 1.751, 0.02)
    iu = pump_curve(v, 1.45, 1.70, True)
    idn = pump_curve(v, 0.30, 0.08, False)
    res = am.fit_pump(v, [iu], [idn], 1.8)
    lo, hi = res["window"][0]
    # UP within 10 % down to 90 % of its value: knee + 0.1 * (zero - knee) = 1.475 V
    assert hi == pytest.approx(1.47, abs=0.021)
    assert lo == pytest.approx(0.278, abs=0.021)
    assert res["up0"][0] == pytest.approx(50e-6)
    with pytest.raises(am.ModelError, match="off"):
        am.fit_pump(v, [iu * 0], [idn], 1.8)


# -------------------------------------------------------------------- band

@pytest.mark.parametrize("f_mid, want", [
    # 750 MHz between bands 2 (705) and 3 (782): 45 below, 32 above -> band 3
    ([520, 616, 705, 782, 860, 925, 989, 1047], 3),
    # between 2 (740) and 3 (770): 10 below, 20 above -> band 2
    ([520, 616, 740, 770, 860, 925, 989, 1047], 2),
    # every band above the target: band 0; every band below: band 7
    ([760, 800, 840, 880, 920, 960, 1000, 1040], 0),
    ([400, 450, 500, 550, 600, 650, 700, 740], 7),
])
def test_band_the_search_keeps(f_mid, want):
    assert am.band_choice([f * 1e6 for f in f_mid]) == want


@pytest.mark.parametrize("f_mid, want", [
    ([520, 616, 705, 782, 860, 925, 989, 1047], 3),
    ([520, 616, 740, 770, 860, 925, 989, 1047], 2),
    ([760, 800, 840, 880, 920, 960, 1000, 1040], 0),
    ([400, 450, 500, 550, 600, 650, 700, 740], 7),
    # 750 MHz between bands 0 and 1, nearer 0 (the search then counts band 0 as its fourth)
    ([730, 800, 840, 880, 920, 960, 1000, 1040], 0),
    # between bands 0 and 1, nearer 1
    ([690, 760, 840, 880, 920, 960, 1000, 1040], 1),
    # between 6 and 7, nearer 7; between 4 and 5, nearer 4
    ([400, 450, 500, 550, 600, 650, 700, 760], 7),
    ([400, 450, 500, 550, 745, 800, 900, 1000], 4),
])
def test_successive_search_keeps_the_band_of_band_choice_from_four_bands_at_most(f_mid, want):
    asked = []

    def f_at(k):
        asked.append(k)
        return f_mid[k] * 1e6

    assert am.sar_band(f_at) == want == am.band_choice([f * 1e6 for f in f_mid])
    assert len(set(asked)) <= 4


def test_kicked_levels_place_each_window_at_the_end_of_its_level():
    pwl, win, t_stop = am.kicked_levels([0.6, 0.5, 0.7], t_first=40e-9, t_settle=10e-9)
    assert win[0] == pytest.approx((40e-9 - am.T_MEAS, 40e-9))
    step = am.T_MOVE + 10e-9 + am.T_MEAS
    assert win[2][1] == pytest.approx(40e-9 + 2 * step) == pytest.approx(t_stop)
    # the PWL holds each level over its window
    pts = [tuple(float(x.rstrip("n")) for x in pair) for pair in zip(pwl.split()[0::2], pwl.split()[1::2])]
    for (a, b), v in zip(win, (0.6, 0.5, 0.7)):
        held = [lv for tt, lv in pts if a * 1e9 - 1e-6 <= tt <= b * 1e9 + 1e-6]
        assert held and all(lv == pytest.approx(v) for lv in held)


# --------------------------------------------------------------- loop gain

def plan_with(**kw):
    p = loop_gain.load_params()
    p.update(kw)
    return p


def test_ugb_pm_at_the_design_point():
    # Icp 50 uA, Kvco 156.25 MHz/V, R 25k, C1 12.5p, C2 0.8p, N 15: 1.96 MHz, 62.4 deg (hand value
    # in tests/test_model.py); doubling Icp must raise ugb by about 2x at this margin
    p = plan_with()
    u1, m1 = loop_gain.ugb_pm_at(p, 50e-6, 156.25e6)
    u2, _ = loop_gain.ugb_pm_at(p, 100e-6, 156.25e6)
    assert u1 == pytest.approx(1.960e6, rel=0.01)
    assert m1 == pytest.approx(62.37, abs=0.3)
    assert 1.8 < u2 / u1 < 2.1


def test_choose_table_follows_kvco():
    # two corners, equal but for Kvco: a band with twice the Kvco gets a lower code
    codes_icp = [35e-6 + 5e-6 * c for c in range(8)]
    base = dict(plan_with(), icp_up_codes=codes_icp, icp_dn_codes=codes_icp)
    fits = [dict(base, kvco_mid=[k * 1e6 for k in (250, 230, 210, 190, 170, 150, 130, 110)]),
            dict(base, kvco_mid=[k * 1e6 for k in (260, 240, 220, 200, 180, 160, 140, 120)])]
    codes, notes = am.choose_table(fits)
    assert codes == sorted(codes)                # falling Kvco: rising code
    assert codes[0] < codes[-1]
    for n in notes:
        assert am.UGB_LO <= n["ugb_min"] and n["ugb_max"] <= am.UGB_HI
        assert n["pm_min"] >= am.PM_MIN


# ---------------------------------------------------------------- netlist

def test_subckt_ports_and_instances():
    net = ".subckt cp UP UPB DN DNB VCTRL NB PB\n+ ICP0 ICP1 ICP2 VDD VSS\n.ends\n.subckt lpf VCTRL PRESET VDD VSS rl=75.9\n"
    cells = am.subckt_ports(net)
    assert cells["cp"][-5:] == ["ICP0", "ICP1", "ICP2", "VDD", "VSS"]
    assert cells["lpf"] == ["VCTRL", "PRESET", "VDD", "VSS"]
    line = am.instance("x1", "lpf", cells, {"VCTRL": "vc"})
    assert line == "x1 vc preset vdd 0 lpf"
    with pytest.raises(am.ModelError, match="no port"):
        am.instance("x1", "lpf", cells, {"PD": "pd"})
    with pytest.raises(am.ModelError, match="not in"):
        am.instance("x1", "nokit_cell", cells)


# ------------------------------------------------------------- step errors

def edges_wave(t, edges, width=5e-9):
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + width)] = 1.8
    return v


def test_step_errors_sign_and_count():
    # reference 2 ns after the divided clock at edge 0, then 1 ns, then 0: REF - FB = +2, +1, 0 ns
    t = np.arange(0, 80e-9, 1e-11)
    fb = np.array([10e-9, 30e-9, 50e-9])
    ref = fb + np.array([2e-9, 1e-9, 0.0])
    err = am.step_errors(t, edges_wave(t, ref), edges_wave(t, fb), 1.8, 50e6, 3)
    assert err == pytest.approx([2e-9, 1e-9, 0.0], abs=2e-11)
    with pytest.raises(am.ModelError, match="asked"):
        am.step_errors(t, edges_wave(t, ref), edges_wave(t, fb), 1.8, 50e6, 4)
    with pytest.raises(am.ModelError):
        am.step_errors(t, edges_wave(t, ref), np.zeros_like(t), 1.8, 50e6, 3)


# --------------------------------------------------------------- start-up

def test_settle_time_of_a_rising_frequency():
    # f = 750 MHz * (1 - exp(-t/100 ns)) after 10 ns: within 1 % from 460 ns (+ one 10 ns window)
    t = np.arange(0, 1.5e-6, 2e-11)
    tau, t0 = 100e-9, 10e-9
    f = 750e6 * np.clip(1 - np.exp(-(t - t0) / tau), 0, None)
    phase = 2 * np.pi * np.cumsum(f) * 2e-11
    got = am.settle_time(t, np.sin(phase), t0, 1.5e-6)
    assert got == pytest.approx(tau * math.log(100), abs=25e-9)
    with pytest.raises(am.ModelError):
        am.settle_time(t, np.zeros_like(t), t0, 1.5e-6)


# --------------------------------------------------------------- lock time

def lock_wave(t_lock_phase, t_locked, n_bits=15, q=16, i=17, half=1, qcal_fail=0):
    """The lock run's waves; the trim's end codes Q, I and QHALF (default: k = -1 with HALF, the
    model part's -0.5 units against its -0.4) and qcal_fail, held over the run."""
    t = np.arange(0, lock_model.T_RST + lock_model.T_RUN + 1e-9, 2e-10)
    ref_e = np.arange(lock_model.T_REF0, t[-1], 20e-9)
    err = np.where(ref_e < t_lock_phase, 1e-9, 0.0)     # on the 0.2 ns grid
    w = {"time": t, "v(refm)": edges_wave(t, ref_e), "v(fbm)": edges_wave(t, ref_e + err),
         "v(a_locked)": (t >= t_locked).astype(float), "v(icode)": np.full_like(t, 3.0),
         "v(a_band_fail)": np.zeros_like(t), "v(a_qcal_fail)": np.full_like(t, float(qcal_fail)),
         "v(a_qhalf)": np.full_like(t, float(half))}
    for b in range(5):
        w[f"v(a_n{b})"] = np.full_like(t, float((n_bits >> b) & 1))
        w[f"v(a_q{b})"] = np.full_like(t, float((q >> b) & 1))
        w[f"v(a_it{b})"] = np.full_like(t, float((i >> b) & 1))
    for b in range(3):
        w[f"v(a_b{b})"] = np.full_like(t, float((3 >> b) & 1))
    return w


def test_lock_time_is_the_later_of_phase_and_locked():
    p = {"vdd": 1.8, "fref": 50e6, "n": 15}
    # phase settles at 15 us, locked rises at 20 us: 20 us after reset; and in the other order
    a = lock_model.measure(lock_wave(15e-6, 20e-6), p)
    b = lock_model.measure(lock_wave(20e-6, 15e-6), p)
    assert a["lock_us"] == pytest.approx(20 - lock_model.T_RST * 1e6, abs=0.03)
    assert b["lock_us"] == pytest.approx(20 - lock_model.T_RST * 1e6, abs=0.03)
    assert a["band"] == 3 and a["icp_code"] == 3
    assert a["trim_k"] == -1                            # Q 16 - I 17


def test_lock_run_judges_the_trims_end():
    p = {"vdd": 1.8, "fref": 50e6, "n": 15}
    # k = +3 (Q 18, I 15), 3.4 units off the part's -0.4; k = -1 without HALF, 0.6 units off; and
    # Q and I swapped (k = +1 with HALF, +1.5), a sign error
    for kw in ({"q": 18, "i": 15, "half": 0}, {"q": 16, "i": 17, "half": 0}, {"q": 17, "i": 16, "half": 1}):
        with pytest.raises(lock_model.ModelError, match="trim ended"):
            lock_model.measure(lock_wave(15e-6, 20e-6, **kw), p)
    with pytest.raises(lock_model.ModelError, match="qcal_fail"):
        lock_model.measure(lock_wave(15e-6, 20e-6, qcal_fail=1), p)
    # locked too late for the trim to have ended: its codes are not judged
    late = lock_model.T_RST + lock_model.T_RUN - 1e-6
    res = lock_model.measure(lock_wave(15e-6, late, q=18, i=15, half=0), p)
    assert res["trim_k"] == 3


def test_lock_time_when_not_locked_or_wrong_n():
    # not locked (locked stays 0, or the phase error is still large at the end): a result whose
    # lock_us is the run's length, a lower bound over the row's 30 us; a wrong N is a bench error
    p = {"vdd": 1.8, "fref": 50e6, "n": 15}
    for wave in (lock_wave(5e-6, 1.0), lock_wave(1.0, 5e-6)):
        res = lock_model.measure(wave, p)
        assert res["locked"] is False
        assert res["lock_us"] == pytest.approx(lock_model.T_RUN * 1e6) and res["lock_us"] > 30
    with pytest.raises(lock_model.ModelError, match="N = 12"):
        lock_model.measure(lock_wave(5e-6, 6e-6, n_bits=12), p)


def test_fit_corner_without_the_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(am.ModelError, match="SIGNOFF_HEADER"):
        am.fit_corner(tmp_path)


# ------------------------------------------------- phase step (runs ngspice)

def plan_fit():
    p = loop_gain.load_params()
    icp = [35e-6 + 5e-6 * c for c in range(8)]
    p.update(icp_up_codes=icp, icp_dn_codes=icp, pump_table=[3] * 8)
    return p


@pytest.mark.parametrize("step", [2e-9, -2e-9])
def test_phase_step_response_starts_at_the_step_and_settles(tmp_path, step):
    # the plan's loop in band 3 (50 uA at code 3), VCTRL at its locked value: edge 0 shows the step
    # itself with the sign REF - FB, and the loop pulls it within 100 ps in 40 reference cycles
    p = plan_fit()
    v_lock = loop_gain.lock_vctrl(p, 3)
    err = am.phase_step_response(p, 3, v_lock, step, 40, tmp_path / "run")
    assert err.size == 40
    assert err[0] == pytest.approx(step, abs=30e-12)
    assert abs(err[-1]) < 100e-12
    assert np.all(np.abs(err[-5:]) < np.abs(err[0]) / 10)


# ------------------------------------------------------------------ timing

def pulse_wave(t, rises, width, vdd=1.8, tr=20e-12):
    """A 0..vdd wave with a pulse of `width` at each rise time (linear edges of tr)."""
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / tr + 0.5, 0, 1) - np.clip((t - r - width) / tr + 0.5, 0, 1)
    return vdd * v


def timing_wave(d_buf=90e-12, d_pfd=120e-12, pulse=200e-12, d_div=180e-12):
    t = np.arange(0, 55e-9, 1e-12)
    refs = [5e-9, 25e-9, 45e-9]
    ck = [1e-9 + k / 750e6 for k in range(41)]
    fb2 = [ck[15] + d_div, ck[30] + d_div]
    return {"time": t, "v(sra)": pulse_wave(t, refs, 10e-9),
            "v(ref1)": pulse_wave(t, [r + d_buf for r in refs], 10e-9),
            "v(fb1)": pulse_wave(t, [r + d_buf for r in refs], 10e-9),
            "v(up1)": pulse_wave(t, [r + d_buf + d_pfd for r in refs], pulse),
            "v(dn1)": pulse_wave(t, [r + d_buf + d_pfd for r in refs], pulse),
            "v(ck)": pulse_wave(t, ck, 0.5 / 750e6), "v(fb2)": pulse_wave(t, fb2, 5e-9)}


def test_timing_figures_from_known_delays():
    got = am.timing_figures(timing_wave(), 1.8)
    assert got["t_refbuf"] == pytest.approx(90e-12, abs=1e-12)
    assert got["t_clk_q"] == pytest.approx(120e-12, abs=1e-12)
    assert got["t_reset"] == pytest.approx(200e-12, abs=1e-12)
    assert got["t_div"] == pytest.approx(180e-12, abs=1e-12)
    # twice the buffer's delay is read as twice, not confused with the PFD's
    assert am.timing_figures(timing_wave(d_buf=180e-12), 1.8)["t_refbuf"] == pytest.approx(180e-12, abs=1e-12)


def test_timing_figures_without_the_buffer_input_fail():
    w = timing_wave()
    w["v(sra)"] = np.zeros_like(w["time"])
    with pytest.raises(am.ModelError, match="reference buffer input"):
        am.timing_figures(w, 1.8)


# ------------------------------------------------------------- step bound

@pytest.mark.parametrize("corner, want", [("tt", 16e-12), ("ss", 16e-12), ("ff", 14e-12),
                                          ("ff_hot", 14e-12), ("ss_cold", 16e-12)])
def test_step_bound_follows_the_process(corner, want):
    assert am.step_bound(corner) == want


@pytest.mark.parametrize("corner", ["", "nokit", "fs"])
def test_step_bound_of_another_process_fails(corner):
    with pytest.raises(am.ModelError, match="no step bound"):
        am.step_bound(corner)
