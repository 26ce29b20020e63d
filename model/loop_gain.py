"""Open-loop gain of the Alaquad charge-pump PLL: unity-gain frequency and phase margin.

The loop, continuous-time (the reference is 25 times the crossover):

    G(s) = sign * Icp * Kvco * Z(s) / (N * s) * exp(-s * t_pfd)

    Z(s) = (1 + s*R*C1) / (s*(C1 + C2) * (1 + s*R*C1*C2/(C1 + C2)))

Icp is the mean of the pump's up and down currents at the locked control
voltage, Kvco (Hz/V) the slope there of the selected band's tuning curve, and
t_pfd the PFD's delay from an input edge to the pump. The tuning curve is the
one that model/vco.va evaluates: per band a quadratic through f at vlo, at the
middle of the window and at vhi, continued outside the window as a straight line.

Run as a script it prints ugb_mhz and pm_deg (and the point it used) for the
parameters of a JSON file (default model/plan.json), with --set KEY=VALUE
overrides.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

PLAN = Path(__file__).resolve().parent / "plan.json"


def load_params(path=PLAN, overrides=None):
    """The model's parameters from a JSON file, with KEY=VALUE overrides (values as JSON)."""
    with open(path) as fh:
        p = json.load(fh)
    for item in overrides or []:
        key, sep, text = item.partition("=")
        if not sep or not key:
            raise ValueError(f"override {item!r} is not KEY=VALUE")
        if key not in p:
            raise KeyError(f"unknown parameter {key!r}")
        p[key] = json.loads(text)
    check_params(p)
    return p


def check_params(p):
    bands = p["f_band"]
    if len(bands) != 8 or any(len(b) != 3 for b in bands):
        raise ValueError("f_band needs 8 bands of [f_lo, f_mid, f_hi]")
    if not 0 <= int(p["band"]) <= 7:
        raise ValueError("band must be 0..7")
    if not p["vhi"] > p["vlo"] > 0:
        raise ValueError("need 0 < vlo < vhi")
    for key in ("fref", "n", "icp_up", "icp_dn", "r", "c1", "c2", "t_stop", "nstep"):
        if not p[key] > 0:
            raise ValueError(f"{key} must be positive")
    if not 0 < p["cp_dn_zero"] < p["cp_dn_knee"] < p["cp_up_knee"] < p["cp_up_zero"]:
        raise ValueError("pump window corners must rise: dn_zero < dn_knee < up_knee < up_zero")


def band_freq(p, band, v):
    """f (Hz) of a band at control voltage v: the curve of model/vco.va."""
    f_lo, f_mid, f_hi = p["f_band"][band]
    h = (p["vhi"] - p["vlo"]) / 2
    u = (np.asarray(v, dtype=float) - (p["vlo"] + p["vhi"]) / 2) / h
    d1 = (f_hi - f_lo) / 2
    d2 = (f_hi + f_lo - 2 * f_mid) / 2
    f = np.where(u > 1, f_hi + (u - 1) * (d1 + 2 * d2),
                 np.where(u < -1, f_lo + (u + 1) * (d1 - 2 * d2), f_mid + d1 * u + d2 * u * u))
    return np.maximum(f, 50e6)


def band_kvco(p, band, v):
    """Slope df/dv (Hz/V) of a band's curve at v."""
    f_lo, f_mid, f_hi = p["f_band"][band]
    h = (p["vhi"] - p["vlo"]) / 2
    u = (v - (p["vlo"] + p["vhi"]) / 2) / h
    u = min(max(u, -1.0), 1.0)
    d1 = (f_hi - f_lo) / 2
    d2 = (f_hi + f_lo - 2 * f_mid) / 2
    return (d1 + 2 * d2 * u) / h


def lock_vctrl(p, band=None):
    """Control voltage at which the band runs at N * fref; ValueError if the band can't reach it
    inside the tuning window: the pump's measured window where p has one (pump_window), else
    vlo..vhi, the window over which the curve was measured."""
    band = int(p["band"]) if band is None else band
    target = p["n"] * p["fref"]
    g = lambda v: float(band_freq(p, band, v)) - target
    lo, hi = p.get("pump_window", (p["vlo"], p["vhi"]))
    if g(lo) * g(hi) > 0:
        raise ValueError(f"band {band} does not reach {target / 1e6:.1f} MHz inside "
                         f"{lo:.2f}..{hi:.2f} V")
    return brentq(g, lo, hi, xtol=1e-9)


def pump_current(p, v):
    """Up and down currents (A) at v: flat inside the window, falling linearly to 0 outside."""
    up = p["icp_up"] * float(np.clip((p["cp_up_zero"] - v) / (p["cp_up_zero"] - p["cp_up_knee"]), 0, 1))
    dn = p["icp_dn"] * float(np.clip((v - p["cp_dn_zero"]) / (p["cp_dn_knee"] - p["cp_dn_zero"]), 0, 1))
    return up, dn


def open_loop(p, w, icp, kvco):
    """G(jw) without its sign: pump, filter impedance, VCO integrator, divider, PFD delay."""
    s = 1j * np.asarray(w, dtype=float)
    r, c1, c2 = p["r"], p["c1"], p["c2"]
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    t_pfd = p["t_clk_q"]
    return icp * kvco * z / (p["n"] * s) * np.exp(-s * t_pfd)


def ugb_pm_at(p, icp, kvco):
    """Unity-gain frequency (Hz) and phase margin (deg) of the loop with pump current icp (A) and
    oscillator gain kvco (Hz/V), and p's filter, N, PFD delay and sign."""
    mag = lambda w: abs(open_loop(p, w, icp, kvco)) - 1
    w_lo, w_hi = 2 * math.pi * 1e3, 2 * math.pi * 1e10
    if mag(w_lo) * mag(w_hi) > 0:
        raise ValueError("no unity-gain crossing between 1 kHz and 10 GHz")
    wu = brentq(lambda w: math.log(abs(open_loop(p, w, icp, kvco))), w_lo, w_hi, xtol=1e-3)
    # phase unwrapped from far below the zero, where the double integrator gives -180 deg
    w_grid = np.geomspace(w_lo, wu, 2000)
    phase = np.unwrap(np.angle(open_loop(p, w_grid, icp, kvco)))
    phase = phase - 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    pm = 180 + math.degrees(phase[-1])
    if p["cp_sign"] < 0:
        pm -= 180  # the pump's sign reversed: positive feedback
    return wu / (2 * math.pi), pm


def ugb_pm(p):
    """Unity-gain frequency (Hz), phase margin (deg), and the Icp, Kvco and VCTRL used."""
    v = lock_vctrl(p)
    up, dn = pump_current(p, v)
    icp = (up + dn) / 2
    kvco = band_kvco(p, int(p["band"]), v)
    ugb, pm = ugb_pm_at(p, icp, kvco)
    return ugb, pm, icp, kvco, v


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", default=str(PLAN), help="JSON file of parameters (default: plan.json)")
    ap.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                    help="override one parameter; the value is JSON (e.g. icp_up=40e-6)")
    args = ap.parse_args(argv)
    try:
        p = load_params(args.params, args.set)
        ugb, pm, icp, kvco, v = ugb_pm(p)
    except (ValueError, KeyError, OSError) as err:
        print(f"loop_gain: {err}", file=sys.stderr)
        return 1
    print(f"vlock_v = {v:.4f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"ugb_mhz = {ugb / 1e6:.3f}")
    print(f"pm_deg = {pm:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
