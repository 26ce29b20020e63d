#!/usr/bin/env python3
"""noise: random-jitter estimate of the Alaquad loop at one corner (specification, section 9, row jitter).

This is an ESTIMATE from simulated sensitivities and device noise, not random jitter from a
noisy transient: ngspice has no periodic noise analysis and its devices are silent in
transient. Each source is found where it enters, put through its transfer function, and the
output phase noise is integrated from 10 kHz to 25 MHz.

Run by the sign-off tool from the project root, once per corner, with SIGNOFF_HEADER (the
corner's models), SIGNOFF_NETLIST (the listed cells), SIGNOFF_DIR (this run's folder) and
SIGNOFF_VDD. Every figure comes from this run's own simulations of the schematic:

1. find, curve (transients): bias, vref, v2i, csa_ring and four tap buffers loaded as in the
   loop (150 fF on I and Q, the divider's estimated load on S2 and S4), VCTRL held. Each band
   at VCTRL 0.3 and 1.3 V; the band whose range covers 750 MHz nearest its middle; then that
   band at five levels, and VCTRL for 750 MHz interpolated.
2. kicks (transient): the same circuit at that VCTRL, 200 steps a cycle. K charge kicks of q
   (triangular current pulses, a bench probe) into node S1P, one every M + 1/K cycles, so their
   phases spread over the cycle. Each kick's phase step, from the rising zero crossings of
   S3P - S3N in a window before and a window after it (fitted with a period of their own, so a
   slow drift of the frequency does not enter), gives the impulse sensitivity h(x) = dphi/dq
   (rad/C) of the node at the kick's phase x (x = 0 at the rising zero crossing of S1P - S1N).
   After the kicks, four steps, each against the mean of the baselines either side: a DC
   current into S1P (h_dc = dw/dI, a check of the kicks' mean), a current into VP and one into
   VPB (K_VP = df/dVP, K_VPB = df/dVPB) and +20 mV on VCTRL (Kvco).
3. ring (.noise, J bias points): the ring alone with its eight outputs held at their voltages
   at x_j = 2 pi j / J of the cycle, VP and VPB held at their means; the short-circuit noise
   current into S1P from each device, split by ngspice into flicker (1/f generators) and white
   (the rest); a device whose noise also reaches S2P is shared by all stages (a bias inside the
   ring) and adds coherently over the eight nodes.
4. v2i (.noise): bias, v2i (and vref) with the ring's gates as load (outputs held at their
   cycle means), VCTRL held; output K_VP v(VP) + K_VPB v(VPB): the frequency noise (Hz/rtHz).
   Bias devices and the V-to-I's NB filter resistor are the bias path (design review D6).
5. filter (.noise and .ac): lpf, the pump idle and the v2i input on VCTRL, tied by a noiseless
   1 Gohm: the open-loop VCTRL noise, and the filter impedance Z(f) for the loop gain.
6. pump (.op, .noise): bias and pump with VCTRL held: Icp up and down, then both on: the noise
   current into VCTRL. In lock both sources reach VCTRL only for the PFD's reset pulse t_on.
7. pfd (transient): REF and FB with coincident edges (100 ps, 50 ohm), the pump as load: t_on.

Equations (one-sided spectra; f offset frequency, w = 2 pi f, f0 = 750 MHz):
    ring, white     S_phi,vco(f) = Nn <h^2 S_w> / w^2
    ring, flicker   S_phi,vco(f) = Nn sum_dev <h sqrt(S_fl,dev(f))>^2 / w^2   (<> over the cycle)
    ring, shared    S_phi,vco(f) = Nn^2 sum_dev <h sqrt(S_dev(f))>^2 / w^2    (a bias inside the ring)
    VP, VPB path    S_phi,vco(f) = S_fn(f) / f^2                     (S_fn in Hz^2/Hz)
    VCTRL noise     S_phi,vco(f) = Kvco^2 S_v(f) / f^2
    VCO-internal    S_phi,out = S_phi,vco |1 / (1 + G)|^2
    pump current    S_phi,out = (d S_i,w + d^2 S_i,fl) (2 pi N / Icp)^2 |G / (1 + G)|^2, d = t_on / T_ref
    G(f) = Icp Kvco Z(f) / (N j w)                                   (Kvco in Hz/V)
    jitter_ps = sqrt(integral of S_phi,out from 10 kHz to 25 MHz) / (2 pi f0)
Nn = 8: the ring's eight nodes are alike, one stage (45 deg) apart, their own devices independent.
Left out, and printed as such: the reference's own noise (outside the IP), the divider, PFD and
reference-buffer jitter, the tap buffers' own noise on the output edges, and the ring noise
that the tap buffers' AC-coupled inputs add (their bias resistors' noise is filtered at ~60 MHz).

Prints `name = number` lines, among them jitter_ps and each source's share (ring_ps, pump_ps,
rfilter_ps, v2i_ps, bias_ps, vref_ps when vref is a cell), the runs' steps and wall time, and
writes phase_noise.csv (offset frequency, L(f) per source and total, dBc/Hz) for
docs/plots/plot_noise.py. Exits non-zero when a simulation fails or a figure cannot be measured.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alaquad import WaveformError, crossings, read_wrdata  # noqa: E402
from alaquad.pumptable import pump_bits, read_pump_table  # noqa: E402
from alaquad.tapbuf_start import start_ic  # noqa: E402

F_REF = 50e6
N_DIV = 15
F_OUT = F_REF * N_DIV            # 750 MHz
F_LO, F_HI = 10e3, 25e6          # integration band (specification, section 9)
LEVELS = [0.30, 0.55, 0.80, 1.05, 1.30]   # inside the pump's window (about 0.2..1.6 V at tt)
T_START = 24e-9                 # the ring's start before the first level is measured
HOLD = 16e-9                     # each band / level of the find and curve runs (7 ns to settle)
FIT = 9e-9                       # frequency over the last 9 ns of each (3 periods at 330 MHz)
N_NODES = 8
K_KICKS = 32                     # kicks in the one transient (20..50)
M_CYCLES = 5                     # whole cycles between kicks (plus 1/K)
SKIP = 2.0                       # cycles after a kick before its edges are used
Q_KICK = 2e-15                   # charge of a kick, C
W_KICK = 30e-12                  # its base width (triangle)
T_SETTLE = 40e-9                 # start of the ring before the free stretch
T_FREE = 12e-9                   # free-running stretch: period and bias points
SEG = 16e-9                      # each step segment; measured over its last MEAS
MEAS = 10e-9
I_STEP = 5e-6                    # DC current into S1P (h_dc check)
I_VP = 5e-6                      # into VP
I_VPB = 0.5e-6                   # into VPB
DV_CTRL = 0.02                   # VCTRL step for Kvco
STEPS_PER_CYCLE = 200
J_BIAS = 32                      # bias points of the cycle for the ring's .noise
GRID = 400                       # offset frequencies of the result
F_NOISE = "dec 10 1k 3g"         # .noise sweeps


class NoiseError(RuntimeError):
    """A simulation or a measurement of the noise bench that cannot give a trustworthy figure."""


# ----------------------------------------------------------------------------- the equations

def ring_phase_noise(f, h, s_white, s_flicker, n_nodes=N_NODES):
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) of a ring from one node's ISF.

    f: offset frequencies (Hz), shape (F,). h: ISF dphi/dq (rad/C) at J uniformly spaced phases
    of the cycle, shape (J,). s_white: the node's white noise current (A^2/Hz) at those phases,
    shape (J,). s_flicker: flicker noise current at those phases and offsets, shape (J, F) for
    one source or (D, J, F) for D independent devices. White noise near every harmonic folds
    down with <h^2>; each device's flicker only through the mean of h times its own modulation
    over the cycle (Hajimiri's Gamma_dc of the effective ISF), the devices adding in power.
    Returns (white, flicker), each shape (F,).
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=float)
    s_white = np.asarray(s_white, dtype=float)
    s_flicker = np.asarray(s_flicker, dtype=float)
    if s_flicker.ndim == 2:
        s_flicker = s_flicker[None]
    if (h.ndim != 1 or s_white.shape != h.shape or s_flicker.ndim != 3 or s_flicker.shape[1] != h.size
            or s_flicker.shape[2] not in (1, f.size)):
        raise NoiseError("ring_phase_noise: h, s_white and s_flicker do not have matching shapes")
    if (s_white < 0).any() or (s_flicker < 0).any() or (f <= 0).any():
        raise NoiseError("ring_phase_noise: negative noise or offset frequency")
    w2 = (2 * np.pi * f) ** 2
    white = n_nodes * np.mean(h ** 2 * s_white) / w2
    eff = np.mean(h[None, :, None] * np.sqrt(s_flicker), axis=1)      # (D, F)
    flicker = n_nodes * np.sum(eff ** 2, axis=0) / w2
    return white, flicker


def shared_phase_noise(f, h, s_shared, n_nodes=N_NODES):
    """Phase noise (rad^2/Hz) of sources shared by every stage (a bias inside the ring).

    s_shared: each shared device's noise current into one node (A^2/Hz) at J phases and the
    offsets f, shape (S, J, F). The same slow current enters all n_nodes nodes at once, so the
    nodes add in amplitude: S_phi = n_nodes^2 sum_dev <h sqrt(S_dev(f))>^2 / w^2 (the harmonics
    other than multiples of n_nodes cancel between the symmetric nodes and are left out).
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=float)
    s_shared = np.asarray(s_shared, dtype=float)
    if s_shared.size == 0:
        return np.zeros(f.size)
    if s_shared.ndim != 3 or s_shared.shape[1] != h.size or s_shared.shape[2] not in (1, f.size):
        raise NoiseError("shared_phase_noise: h and s_shared do not have matching shapes")
    if (s_shared < 0).any():
        raise NoiseError("shared_phase_noise: negative noise")
    eff = np.mean(h[None, :, None] * np.sqrt(s_shared), axis=1)
    return n_nodes ** 2 * np.sum(eff ** 2, axis=0) / (2 * np.pi * f) ** 2


def open_loop_gain(f, icp, kvco, z, n=N_DIV):
    """G(f) = Icp Kvco Z(f) / (N j 2 pi f): Icp in A, Kvco in Hz/V, Z the filter impedance (ohm)."""
    f = np.asarray(f, dtype=float)
    return icp * kvco * np.asarray(z) / (n * 1j * 2 * np.pi * f)


def ugb_and_margin(f, g):
    """Unity-gain frequency (Hz) and phase margin (deg) from G sampled on a rising grid f."""
    mag = np.abs(g)
    above = np.nonzero(mag >= 1)[0]
    if above.size == 0 or above[-1] == len(f) - 1 or mag[0] < 1:
        raise NoiseError("the loop gain does not cross unity inside the grid")
    i = above[-1]
    lf = np.interp(0.0, [np.log(mag[i + 1]), np.log(mag[i])], [np.log(f[i + 1]), np.log(f[i])])
    fu = float(np.exp(lf))
    ph = np.interp(lf, np.log(f), np.unwrap(np.angle(g)))
    return fu, float(180 + np.degrees(ph))


def integrate(f, s):
    """Integral of a spectrum over f (trapezoids on the grid given)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.size < 2 or not (np.diff(f) > 0).all() or not np.isfinite(s).all() or (s < 0).any():
        raise NoiseError("integrate: a rising grid and a finite, non-negative spectrum are needed")
    return float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))


def jitter_s(f, s_phi, f0=F_OUT, band=(F_LO, F_HI)):
    """RMS jitter (s) of a clock at f0 from its one-sided phase noise S_phi(f) over the band."""
    f = np.asarray(f, dtype=float)
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("the spectrum does not cover the integration band")
    m = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    return math.sqrt(integrate(f[m], np.asarray(s_phi)[m])) / (2 * np.pi * f0)


def loglog_interp(f_new, f, s):
    """A positive spectrum interpolated in log-log (zeros kept as a tiny floor)."""
    s = np.maximum(np.asarray(s, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(s)))


# ----------------------------------------------------------------------------- the ISF

def phase_step(edges, before, after, period):
    """Phase step between two windows of edges: a least-squares fit t_e = n_e T + theta_w, with T
    common to the two windows alone (so a slow drift of the frequency elsewhere does not enter).
    Returns (theta_after - theta_before, T). A window with no edge fails."""
    edges = np.asarray(edges, dtype=float)
    rows, rhs = [], []
    t_ref = None
    for w, (a, b) in enumerate((before, after)):
        e = edges[(edges >= a) & (edges <= b)]
        if e.size == 0:
            raise NoiseError(f"no edge between {a * 1e9:.3f} and {b * 1e9:.3f} ns")
        if t_ref is None:
            t_ref = e[0]
        for t in e:
            rows.append([round((t - t_ref) / period), 1.0 - w, float(w)])
            rhs.append(t - t_ref)
    if len(rows) < 3:
        raise NoiseError("too few edges around a kick")
    sol, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    return float(sol[2] - sol[1]), float(sol[0])


def isf_from_kicks(edges, ref_edges, kick_times, q, t_free, skip=SKIP):
    """ISF samples (x_k, h_k) from kicks of charge q at kick_times.

    edges: rising edges of a node far from the kicked one (its phase after each kick);
    ref_edges: rising zero crossings of the kicked stage (x = 0); t_free: (start, stop) of the
    free stretch before the first kick. Each kick's phase step comes from the edges in the
    window before it and the window after it (skip cycles after the kick, to let its amplitude
    disturbance pass), h_k = dphi_k / q with dphi = -2 pi dt / T (an earlier edge is a phase
    advance). Returns (x, h, T), T the free-running period.
    """
    edges = np.asarray(edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    free = edges[(edges >= t_free[0]) & (edges <= t_free[1])]
    if free.size < 4:
        raise NoiseError(f"only {free.size} edges in the free-running stretch")
    n = np.arange(free.size)
    period = float(np.polyfit(n, free, 1)[0])
    windows = [(t_free[0], t_free[1])]
    bounds = list(kick_times) + [kick_times[-1] + (kick_times[-1] - kick_times[-2])]
    for k in range(len(kick_times)):
        windows.append((bounds[k] + skip * period, bounds[k + 1] - 0.25 * period))
    dphi, x = [], []
    for k, tk in enumerate(kick_times):
        before = windows[k] if k else (max(t_free[0], tk - 3.5 * period), tk - 0.25 * period)
        dt, t_loc = phase_step(edges, before, windows[k + 1], period)
        dphi.append(-2 * np.pi * dt / t_loc)
        prev = ref_edges[ref_edges < tk - 0.02 * period]
        if prev.size == 0:
            raise NoiseError(f"no reference edge before the kick at {tk * 1e9:.3f} ns")
        x.append(2 * np.pi * (((tk - prev[-1]) / period) % 1.0))
    return np.array(x), np.array(dphi) / q, period


def periodic_resample(x, y, n):
    """Samples (x in radians, any order) resampled at 2 pi j / n, periodic linear interpolation."""
    grid = 2 * np.pi * np.arange(n) / n
    o = np.argsort(x)
    return np.interp(grid, np.asarray(x)[o], np.asarray(y)[o], period=2 * np.pi)


# ----------------------------------------------------------------------------- ngspice files

def read_raw(path):
    """An ngspice ASCII rawfile (`set filetype=ascii`, `write`): (names, values, is_complex).

    values has one row per point and one column per variable (complex when the plot is).
    Fails on a missing file, a garbled header, a short or non-numeric value block.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such file (did the analysis run and reach write?)") from None
    except (UnicodeDecodeError, OSError) as exc:
        raise NoiseError(f"{path}: cannot be read ({exc})") from None
    head, sep, body = text.partition("\nValues:\n")
    if not sep:
        raise NoiseError(f"{path}: no Values section")
    fields = {}
    lines = head.splitlines()
    for ln in lines:
        key, colon, val = ln.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = val.strip()
    try:
        nvar = int(fields["No. Variables"])
        npts = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: header lacks the variable or point count") from None
    is_complex = "complex" in fields.get("Flags", "")
    try:
        start = lines.index("Variables:") + 1
    except ValueError:
        raise NoiseError(f"{path}: no Variables section") from None
    names = []
    for ln in lines[start:start + nvar]:
        parts = ln.split()
        if len(parts) < 2 or parts[0] != str(len(names)):
            raise NoiseError(f"{path}: garbled variable line {ln!r}")
        names.append(parts[1])
    if len(names) != nvar or npts < 1:
        raise NoiseError(f"{path}: {len(names)} variables listed, {nvar} declared, {npts} points")
    tokens = body.split()
    if len(tokens) != npts * (nvar + 1):
        raise NoiseError(f"{path}: {len(tokens)} values, expected {npts * (nvar + 1)} (truncated?)")
    vals = np.zeros((npts, nvar), dtype=complex if is_complex else float)
    try:
        for p in range(npts):
            block = tokens[p * (nvar + 1):(p + 1) * (nvar + 1)]
            if block[0] != str(p):
                raise NoiseError(f"{path}: point {p} is numbered {block[0]!r}")
            if is_complex:
                vals[p] = [complex(*map(float, t.split(","))) for t in block[1:]]
            else:
                vals[p] = [float(t) for t in block[1:]]
    except (ValueError, TypeError) as exc:
        raise NoiseError(f"{path}: a value is not a number ({exc})") from None
    return names, vals, is_complex


_NOISE_NAME = re.compile(r"^onoise[._]([a-z]+)\.(.+)$")
_GENERATOR = re.compile(r"^(.*?)(?:\.(?:1overf|id|ig[sdb]?|rb(?:db|pb|pd|ps|sb)|rd|rs|rg|shot)|_(?:1overf|thermal))$")


def device_of(path):
    """The device of a noise generator's path (its generator suffix dropped)."""
    m = _GENERATOR.match(path)
    return m.group(1) if m else path


def noise_by_group(names, vals, group_of):
    """Per-generator output noise of an ngspice .noise (`noise ... 1`) summed by group.

    Returns {group: (white, flicker)} in output units squared per Hz (arrays over frequency),
    flicker being the 1/f generators. group_of(path) maps a device path (e.g. "xv2i.xrnb.rbody")
    to a group name. Checks that the generators add up to onoise_spectrum within 1 %.
    """
    idx = {n: i for i, n in enumerate(names)}
    if "onoise_spectrum" not in idx:
        raise NoiseError("the noise plot has no onoise_spectrum")
    gens = [n for n in names if _NOISE_NAME.match(n)]
    nameset = set(gens)
    parents = set()
    for n in gens:
        for p in (n.rsplit(".", 1)[0], n.rsplit("_", 1)[0]):
            if p != n and p in nameset:
                parents.add(p)
    leaves = [n for n in gens if n not in parents]
    if not leaves:
        raise NoiseError("the noise plot has no per-device generators (noise ... with 1 point a summary)")
    out = {}
    total = np.zeros(vals.shape[0])
    for n in leaves:
        m = _NOISE_NAME.match(n)
        s = np.abs(vals[:, idx[n]]) ** 2
        total += s
        g = group_of(m.group(2))
        w, fl = out.get(g, (np.zeros_like(s), np.zeros_like(s)))
        if n.endswith("1overf"):
            fl = fl + s
        else:
            w = w + s
        out[g] = (w, fl)
    ref = np.abs(vals[:, idx["onoise_spectrum"]]) ** 2
    if not np.allclose(total, ref, rtol=0.01, atol=1e-40 + 1e-6 * ref.max()):
        raise NoiseError("the noise generators do not add up to onoise_spectrum")
    return out


# ----------------------------------------------------------------------------- decks

def env(name):
    v = os.environ.get(name)
    if not v:
        raise NoiseError(f"environment variable {name} is not set")
    return v


def subckt_ports(netlist_text):
    """{cell: [ports]} from the .subckt lines of a netlist (continuations joined, params dropped)."""
    text = re.sub(r"\n\+", " ", netlist_text)
    ports = {}
    for ln in text.splitlines():
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            ports[tok[1].lower()] = [t for t in tok[2:] if "=" not in t]
    return ports


class Bench:
    """Deck writing and running for one corner."""

    def __init__(self):
        self.header = str(Path(env("SIGNOFF_HEADER")).resolve())
        self.netlist = str(Path(env("SIGNOFF_NETLIST")).resolve())
        self.dir = Path(env("SIGNOFF_DIR")).resolve()
        self.vdd = float(env("SIGNOFF_VDD"))
        self.dir.mkdir(parents=True, exist_ok=True)
        self.ports = subckt_ports(Path(self.netlist).read_text())
        for cell in ("bias", "v2i", "csa_ring", "tapbuf", "cp", "lpf", "pfd"):
            if cell not in self.ports:
                raise NoiseError(f"cell {cell} is not in {self.netlist}")
        self.has_vref = "vref" in self.ports
        if "VBG" in [p.upper() for p in self.ports["v2i"]] and not self.has_vref:
            raise NoiseError("v2i has a VBG input but vref is not a cell of this bench")
        self.table = read_pump_table(ROOT / "rtl" / "pump_table.svh")
        self.steps = {}
        self.walls = {}

    def inst(self, name, cell, nets):
        """An instance line, its ports connected by name (nets keys upper case)."""
        ports = self.ports[cell]
        missing = [p for p in ports if p.upper() not in nets]
        if missing:
            raise NoiseError(f"{cell}: the bench has no connection for port(s) {', '.join(missing)}")
        return f"{name} " + " ".join(str(nets[p.upper()]) for p in ports) + f" {cell}"

    def core(self, band, icp_band=None):
        """bias, vref, v2i; supplies and the static controls (power-down off, SETTLE off)."""
        v = self.vdd
        lines = [f"vdd vdd 0 {v}", "vpd pd 0 0", "vset settle 0 0",
                 self.inst("xb", "bias", {"PD": "pd", "NB": "nb", "PB": "pb", "VDD": "vdd", "VSS": 0})]
        if self.has_vref:
            lines.append(self.inst("xvref", "vref", {"PD": "pd", "VBG": "vbg", "VDD": "vdd", "VSS": 0}))
        lines.append(self.inst("xv2i", "v2i", {"VCTRL": "vctrl", "SETTLE": "settle", "PD": "pd", "VBG": "vbg",
                                               "VP": "vp", "VPB": "vpb", "NB": "nb", "PB": "pb",
                                               "VDD": "vdd", "VSS": 0}))
        lines += ["cwnb nb 0 10f $ est. wire load (top: bias nets across the macro)",
                  "cwpb pb 0 10f $ est. wire load",
                  "cwvp vp 0 10f $ est. wire load", "cwvpb vpb 0 10f $ est. wire load"]
        if band is not None:
            lines += [f"vbd{i} bd{i} 0 {v if (band >> i) & 1 else 0}" for i in range(3)]
        return lines

    def ring(self, held=None):
        """csa_ring; held = {node: volts} holds its outputs by DC sources (for .noise)."""
        nets = {"VP": "vp", "VPB": "vpb", "BAND0": "bd0", "BAND1": "bd1", "BAND2": "bd2",
                "VDD": "vdd", "VSS": 0}
        for s in ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n"):
            nets[s.upper()] = s
        lines = [self.inst("xr", "csa_ring", nets)]
        lines += [f"cw{s} {s} 0 3f $ est. wire load (top: ring output to its tap buffer)"
                  for s in ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")]
        return lines

    # The ring's start in every transient here: S1P at VDD and S1N at 0 for the operating point,
    # where each CSA half inverts, so that S2 sits low, S3 high and S4 low; the tap buffers start
    # from that (alaquad/tapbuf_start.py).
    RING_START = {"xti": True, "xtq": True, "xt2": False, "xt4": False}

    def buffers(self):
        """Four tap buffers at mid trim (10000), loaded as in the loop, started from RING_START."""
        v = self.vdd
        lines = [f"vt1 t1 0 {v}", "vt0 t0 0 0"]
        for name, (ip, inn, op, on) in {"xti": ("s1p", "s1n", "ip", "in"), "xtq": ("s3p", "s3n", "qp", "qn"),
                                        "xt2": ("s2p", "s2n", "ck", "ckb"), "xt4": ("s4p", "s4n", "ck4", "ck4b")}.items():
            nets = {"INP": ip, "INN": inn, "OUTP": op, "OUTN": on, "TRIM0": "t0", "TRIM1": "t0", "TRIM2": "t0",
                    "TRIM3": "t0", "TRIM4": "t1", "HALF": "t0", "PD": "pd", "SETTLE": "settle", "VDD": "vdd",
                    "VSS": 0}
            lines.append(self.inst(name, "tapbuf", nets))
        lines += ["cli ip 0 150f $ spine", "clib in 0 150f $ spine", "clq qp 0 150f $ spine",
                  "clqb qn 0 150f $ spine",
                  "cck ck 0 10f $ divider input and wire (est., as the top's replica loads)",
                  "cckb ckb 0 10f $ replica of the divider load", "cck4 ck4 0 10f $ replica",
                  "cck4b ck4b 0 10f $ replica"]
        lines.append(start_ic(self.RING_START, os.environ.get("SIGNOFF_CORNER", "tt"), v))
        return lines

    def pump(self, up, dn, band):
        v = self.vdd
        icp = pump_bits(self.table[band])
        lines = [f"vup up 0 {v if up else 0}", f"vupb upb 0 {0 if up else v}",
                 f"vdn dn 0 {v if dn else 0}", f"vdnb dnb 0 {0 if dn else v}"]
        lines += [f"vicp{i} icp{i} 0 {v if icp[i] else 0}" for i in range(3)]
        nets = {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "VCTRL": "vctrl", "NB": "nb", "PB": "pb",
                "ICP0": "icp0", "ICP1": "icp1", "ICP2": "icp2", "VDD": "vdd", "VSS": 0}
        lines.append(self.inst("xcp", "cp", nets))
        return lines

    def write(self, name, body, control, options="method=trap"):
        text = "\n".join([f"* noise bench: {name}", f".include {self.header}", f".include {self.netlist}",
                          f".option {options}", *body, ".control", "set wr_singlescale", "set wr_vecnames",
                          "set filetype=ascii", "option numdgt=12", control, ".endc", ".end", ""])
        path = self.dir / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, path):
        log = path.with_suffix(".log")
        t0 = time.time()
        with open(log, "w") as fh:
            rc = subprocess.run(["ngspice", "-b", path.name], cwd=self.dir, stdout=fh,
                                stderr=subprocess.STDOUT).returncode
        self.walls[path.stem] = time.time() - t0
        text = log.read_text(errors="replace")
        bad = [ln for ln in text.splitlines()
               if re.search(r"timestep too small|simulation\(s\) aborted|singular matrix|no such vector|"
                            r"could not find|unknown subckt|^error|fatal|doAnalyses:|"
                            r"ic on non-existent node", ln, re.I)]
        if rc != 0 or bad:
            raise NoiseError(f"ngspice failed on {path.name} (exit {rc}: {bad[0].strip() if bad else '-'}); see {log}")
        m = re.findall(r"^steps = (\d+)", text, re.M)
        if m:
            self.steps[path.stem] = int(m[-1])
        return text


def echo_steps():
    return "let steps = length(time)\necho \"steps = $&steps\""


def freq_in(t, v, t0, t1):
    """1 / mean period of rising crossings of v at 0 in [t0, t1] (two periods or more)."""
    m = (t >= t0 - 1e-9) & (t <= t1)
    e = crossings(t[m], v[m], 0.0, edge="rise")
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 3:
        raise NoiseError(f"fewer than two periods between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    return float((e.size - 1) / (e[-1] - e[0]))


def mean_in(t, x, t0, t1):
    m = (t >= t0) & (t <= t1)
    if m.sum() < 3:
        raise NoiseError(f"no samples between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    return float(np.trapezoid(x[m], t[m]) / (t[m][-1] - t[m][0]))


# ----------------------------------------------------------------------------- the runs

def find_vctrl(b):
    """The band whose range over LEVELS covers 750 MHz nearest its middle, and VCTRL for 750 MHz
    on it (transients, VCTRL held)."""
    v = b.vdd
    tmax = 1 / (50 * 1.2e9)
    src = []
    lo, hi = LEVELS[0], LEVELS[-1]
    t_s = T_START                            # band 0 at LEVELS[0] while the ring starts
    for i in range(3):
        pts = []
        for k in range(8):
            lv = v if (k >> i) & 1 else 0
            pts += [f"{t_s + 2 * k * HOLD + (0.1e-9 if k else 0):.4g} {lv}", f"{t_s + 2 * (k + 1) * HOLD:.4g} {lv}"]
        src.append(f"vbd{i} bd{i} 0 pwl(0 0 {' '.join(pts)})")
    pct = [f"0 {lo}"]
    for k in range(8):                       # each band: LEVELS[0] for HOLD, then LEVELS[-1]
        t0 = t_s + 2 * k * HOLD
        pct += [f"{t0 + (0.1e-9 if k else 0):.4g} {lo}", f"{t0 + HOLD:.4g} {lo}",
                f"{t0 + HOLD + 0.1e-9:.4g} {hi}", f"{t0 + 2 * HOLD:.4g} {hi}"]
    body = b.core(None) + b.ring() + b.buffers() + src + [f"vct vctrl 0 pwl({' '.join(pct)})",
                                                           f".ic v(s1p)={v} v(s1n)=0"]
    t_stop = t_s + 16 * HOLD
    path = b.write("find", body, f"tran 10p {t_stop:.4g} 0 {tmax:.4g}\n{echo_steps()}\n"
                                 "wrdata find.txt v(s1p) v(s1n)")
    b.run(path)
    w = read_wrdata(b.dir / "find.txt", expect_stop=t_stop)
    t, d = w["time"], w["v(s1p)"] - w["v(s1n)"]
    f_lo = [freq_in(t, d, t_s + (2 * k + 1) * HOLD - FIT, t_s + (2 * k + 1) * HOLD) for k in range(8)]
    f_hi = [freq_in(t, d, t_s + (2 * k + 2) * HOLD - FIT, t_s + (2 * k + 2) * HOLD) for k in range(8)]
    cover = [k for k in range(8) if f_lo[k] <= F_OUT <= f_hi[k]]
    if not cover:
        raise NoiseError(f"no band covers 750 MHz between VCTRL {lo} and {hi} V: "
                         + ", ".join(f"{a / 1e6:.0f}..{c / 1e6:.0f}" for a, c in zip(f_lo, f_hi)) + " MHz")
    band = min(cover, key=lambda k: abs(F_OUT - 0.5 * (f_lo[k] + f_hi[k])))
    f_mid = [0.5 * (a + c) for a, c in zip(f_lo, f_hi)]

    pwl, t0 = [f"0 {LEVELS[0]}"], T_START
    for lv in LEVELS:
        pwl += [f"{t0:.4g} {lv}", f"{t0 + HOLD - 0.2e-9:.4g} {lv}"]
        t0 += HOLD
    body = b.core(band) + b.ring() + b.buffers() + [f"vct vctrl 0 pwl({' '.join(pwl)})",
                                                     f".ic v(s1p)={v} v(s1n)=0"]
    path = b.write("curve", body, f"tran 10p {t0:.4g} 0 {tmax:.4g}\n{echo_steps()}\n"
                                  "wrdata curve.txt v(s1p) v(s1n)")
    b.run(path)
    w = read_wrdata(b.dir / "curve.txt", expect_stop=t0)
    t, d = w["time"], w["v(s1p)"] - w["v(s1n)"]
    f = np.array([freq_in(t, d, T_START + (k + 1) * HOLD - 0.2e-9 - FIT, T_START + (k + 1) * HOLD - 0.2e-9)
                  for k in range(len(LEVELS))])
    if not ((np.diff(f) > 0).all() and f[0] <= F_OUT <= f[-1]):
        raise NoiseError(f"band {band} does not cover 750 MHz monotonically: "
                         + ", ".join(f"{x / 1e6:.0f}" for x in f) + " MHz")
    return band, float(np.interp(F_OUT, f, LEVELS)), f_mid


def kick_schedule(t_period):
    t0 = T_SETTLE + T_FREE
    step = (M_CYCLES + 1.0 / K_KICKS) * t_period
    kicks = t0 + (np.arange(K_KICKS) + 0.5) * step
    t_steps = t0 + K_KICKS * step + 2 * t_period
    return kicks, t_steps


def kicks_run(b, band, vctrl):
    """The kicks and the four steps in one transient."""
    v = b.vdd
    t_per = 1 / F_OUT
    kicks, ts = kick_schedule(t_per)
    seg = [ts + i * SEG for i in range(10)]          # base, A, base, B, base, C, base, D, base, end
    ipk = 2 * Q_KICK / W_KICK
    pk = ["0 0"]
    for tk in kicks:
        pk += [f"{tk - W_KICK / 2:.6e} 0", f"{tk:.6e} {ipk:.6e}", f"{tk + W_KICK / 2:.6e} 0"]

    def step(t_on, t_off, amp):
        e = 100e-12
        return [f"{t_on:.6e} 0", f"{t_on + e:.6e} {amp:.6e}", f"{t_off:.6e} {amp:.6e}", f"{t_off + e:.6e} 0"]

    pk += step(seg[1], seg[2], I_STEP)
    pvp = ["0 0"] + step(seg[3], seg[4], I_VP)
    pvpb = ["0 0"] + step(seg[5], seg[6], I_VPB)
    pct = [f"0 {vctrl:.5f}", f"{seg[7]:.6e} {vctrl:.5f}", f"{seg[7] + 100e-12:.6e} {vctrl + DV_CTRL:.5f}",
           f"{seg[8]:.6e} {vctrl + DV_CTRL:.5f}", f"{seg[8] + 100e-12:.6e} {vctrl:.5f}"]
    t_stop = seg[9]
    body = b.core(band) + b.ring() + b.buffers() + [
        f"vct vctrl 0 pwl({' '.join(pct)})",
        "* bench probes (not in the IP): the kicks and a DC step into S1P, steps into VP and VPB",
        f"ik 0 s1p pwl({' '.join(pk)})",
        f"ivp 0 vp pwl({' '.join(pvp)})",
        f"ivpb 0 vpb pwl({' '.join(pvpb)})",
        f".ic v(s1p)={v} v(s1n)=0"]
    tmax = t_per / STEPS_PER_CYCLE
    nodes = " ".join(f"v({s})" for s in ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n", "vp", "vpb"))
    path = b.write("kicks", body, f"tran 1p {t_stop:.6e} 0 {tmax:.4e}\n{echo_steps()}\n"
                                  f"wrdata kicks.txt {nodes} v(vctrl)", options="method=trap klu")
    b.run(path)
    w = read_wrdata(b.dir / "kicks.txt", expect_stop=t_stop)
    t = w["time"]
    d1 = w["v(s1p)"] - w["v(s1n)"]
    d3 = w["v(s3p)"] - w["v(s3n)"]
    e3 = crossings(t, d3, 0.0, edge="rise")
    e1 = crossings(t, d1, 0.0, edge="rise")
    t_free = (T_SETTLE, T_SETTLE + T_FREE)
    x, h, period = isf_from_kicks(e3, e1, kicks, Q_KICK, t_free)

    # bias points: the eight outputs at x_j of one free cycle; VP, VPB and the outputs' means
    ref = e1[(e1 >= t_free[0]) & (e1 <= t_free[1] - period)]
    if ref.size == 0:
        raise NoiseError("no whole free cycle for the bias points")
    tj = ref[0] + period * np.arange(J_BIAS) / J_BIAS
    names = ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")
    points = {s: np.interp(tj, t, w[f"v({s})"]) for s in names}
    means = {s: mean_in(t, w[f"v({s})"], ref[0], ref[0] + period) for s in names + ("vp", "vpb")}

    # the steps, each against the mean of the baselines either side
    f_seg, vp_seg, vpb_seg = [], [], []
    for i in range(9):
        a, c = seg[i + 1] - MEAS, seg[i + 1]
        f_seg.append(freq_in(t, d1, a, c))
        vp_seg.append(mean_in(t, w["v(vp)"], a, c))
        vpb_seg.append(mean_in(t, w["v(vpb)"], a, c))

    def delta(arr, i):
        return arr[i] - 0.5 * (arr[i - 1] + arr[i + 1])

    hdc_step = 2 * np.pi * delta(f_seg, 1) / I_STEP
    dvp, dvpb = delta(vp_seg, 3), delta(vpb_seg, 5)
    if abs(dvp) < 1e-4 or abs(dvpb) < 1e-4:
        raise NoiseError(f"the VP / VPB probes moved them by {dvp * 1e3:.3f} / {dvpb * 1e3:.3f} mV only")
    k_vp = delta(f_seg, 3) / dvp
    k_vpb = delta(f_seg, 5) / dvpb
    kvco = delta(f_seg, 7) / DV_CTRL
    if not kvco > 0:
        raise NoiseError(f"Kvco {kvco / 1e6:.1f} MHz/V is not positive")
    return dict(x=x, h=h, period=period, points=points, means=means, hdc_step=hdc_step, k_vp=k_vp,
                k_vpb=k_vpb, kvco=kvco, f_free=1 / period, f_base=f_seg[0])


def ring_noise(b, band, kick):
    """Short-circuit noise current into S1P at J bias points, by device.

    A device whose noise also reaches S2P (another stage; every output is held) is shared by
    the stages (a bias inside the ring): its noise enters all eight nodes together. Returns
    (f, white (J, F) of the stage's own devices, flicker (D, J, F) of each own device,
    total (S, J, F) of each shared device), in A^2/Hz.
    """
    pts, means = kick["points"], kick["means"]
    names = ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")
    body = ["vdd vdd 0 {}".format(b.vdd), f"vph vp 0 {means['vp']:.6f}", f"vpbh vpb 0 {means['vpb']:.6f}"]
    body += [f"vbd{i} bd{i} 0 {b.vdd if (band >> i) & 1 else 0}" for i in range(3)]
    body += b.ring()
    body += [f"vh{s} {s}h 0 dc {pts[s][0]:.6f}" + (" ac 1" if s == "s1p" else "") for s in names]
    body += [f"vs{s} {s}h {s} 0" for s in names]
    body += ["* the noise currents into S1P and S2P as voltages, 1 V per uA (noiseless probes)",
             "hsense sense 0 vss1p 1e6", "hsense2 sense2 0 vss2p 1e6"]
    ctl = [f"noise v(sense2) vhs1p {F_NOISE} 1", "setplot noise1", "write ring_s2p.raw", "destroy all"]
    for j in range(J_BIAS):
        ctl += [f"alter vh{s} dc = {pts[s][j]:.6f}" for s in names]
        ctl += [f"noise v(sense) vhs1p {F_NOISE} 1", "setplot noise1", f"write ring_{j}.raw", "destroy all"]
    b.run(b.write("ring", body, "\n".join(ctl)))

    def by_device(path):
        nm, vals, _ = read_raw(path)
        g = noise_by_group(nm, vals, lambda p: device_of(p) if p.startswith("xr.") else "other")
        g.pop("other", None)
        return vals[:, nm.index("frequency")].real, g

    _, at_s2 = by_device(b.dir / "ring_s2p.raw")
    white, flick, shared, f, devices = [], [], [], None, None
    for j in range(J_BIAS):
        f, g = by_device(b.dir / f"ring_{j}.raw")
        if devices is None:
            devices = sorted(g)
            if not devices:
                raise NoiseError("the ring's .noise shows no ring device")
            tot1 = {d: (g[d][0] + g[d][1]).max() for d in devices}
            common = [d for d in devices if tot1[d] > 0 and d in at_s2
                      and (at_s2[d][0] + at_s2[d][1]).max() > 1e-2 * tot1[d]]
            own = [d for d in devices if d not in common]
        elif sorted(g) != devices:
            raise NoiseError(f"ring_{j}.raw lists other devices than ring_0.raw")
        white.append(sum(g[d][0] for d in own) / 1e12)           # (V / 1e6)^2 -> A^2/Hz
        flick.append([g[d][1] / 1e12 for d in own])
        shared.append([(g[d][0] + g[d][1]) / 1e12 for d in common])
    flick = np.transpose(np.array(flick), (1, 0, 2))              # (D, J, F)
    keep = flick.max(axis=(1, 2)) > 0                             # devices off S1P show no noise
    shared = np.transpose(np.array(shared).reshape(J_BIAS, len(common), -1), (1, 0, 2))
    return f, np.array(white), flick[keep], shared


def group_v2i(path):
    if path.startswith("xb."):
        return "bias"
    if path.startswith("xvref."):
        return "vref"
    if path.startswith("xv2i.xrnb"):
        return "bias"               # the bias path's own filter resistor (D6)
    if path.startswith("xv2i."):
        return "v2i"
    return "other"


def v2i_noise(b, band, vctrl, kick):
    """Frequency noise (Hz^2/Hz) from the V-to-I, bias and vref, by group."""
    means = kick["means"]
    names = ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")
    body = b.core(band) + b.ring() + [f"vct vctrl 0 dc {vctrl:.5f} ac 1"]
    body += [f"vh{s} {s} 0 {means[s]:.6f}" for s in names]
    body += ["* frequency noise as a voltage, 1 V per Hz (noiseless probes)",
             f"efa fa 0 vp 0 {kick['k_vp']:.6e}", f"efn fn fa vpb 0 {kick['k_vpb']:.6e}"]
    b.run(b.write("v2i", body, f"noise v(fn) vct {F_NOISE} 1\nsetplot noise1\nwrite v2i.raw"))
    nm, vals, _ = read_raw(b.dir / "v2i.raw")
    return vals[:, nm.index("frequency")].real, noise_by_group(nm, vals, group_v2i)


def group_filter(path):
    if path.startswith("xlpf.xr.") or path.startswith("xlpf.xr "):
        return "rfilter"
    if path.startswith("xlpf."):
        return "lpf_other"
    if path.startswith("xcp.") or path.startswith("xb."):
        return "pump"
    return "v2i"


def filter_noise(b, band, vctrl):
    """Open-loop VCTRL noise (V^2/Hz) by group, and the filter impedance Z(f) at VCTRL."""
    body = b.core(band) + b.pump(False, False, band)
    body.append(b.inst("xlpf", "lpf", {"VCTRL": "vctrl", "PRESET": "vpre", "PD": "pd", "VDD": "vdd", "VSS": 0}))
    body += ["vpre vpre 0 0", f"vtie vt 0 {vctrl:.5f}",
             "* a noiseless 1 Gohm sets the DC level of VCTRL (the loop's job); 1 A AC in for Z",
             "rtie vt vctrl 1g noisy=0", "iac 0 vctrl dc 0 ac 1"]
    ctl = f"noise v(vctrl) iac {F_NOISE} 1\nsetplot noise1\nwrite filter.raw\nac dec 20 1k 1g\nwrite z.raw"
    b.run(b.write("filter", body, ctl))
    nm, vals, _ = read_raw(b.dir / "filter.raw")
    f = vals[:, nm.index("frequency")].real
    groups = noise_by_group(nm, vals, group_filter)
    nz, vz, cplx = read_raw(b.dir / "z.raw")
    if not cplx:
        raise NoiseError("z.raw is not complex")
    return f, groups, vz[:, nz.index("frequency")].real, vz[:, nz.index("v(vctrl)")]


def pump_noise(b, band, vctrl):
    """Icp up and down, and the noise current into VCTRL with both sources on (A^2/Hz), by group."""
    body = b.core(band) + b.pump(True, True, band)
    body += [f"vhold vh 0 dc {vctrl:.5f} ac 1", "vsense vh vctrl 0",
             "* the noise current into VCTRL as a voltage, 1 V per uA (a noiseless probe)",
             "hsense sense 0 vsense 1e6"]
    v = b.vdd
    ctl = "\n".join([f"noise v(sense) vhold {F_NOISE} 1", "setplot noise1", "write pump.raw",
                     "alter vdn dc = 0", f"alter vdnb dc = {v}", "op", "let icpu = -i(vsense)",
                     "echo \"icp_up_a = $&icpu\"",
                     "alter vup dc = 0", f"alter vupb dc = {v}", f"alter vdn dc = {v}", "alter vdnb dc = 0",
                     "op", "let icpd = i(vsense)", "echo \"icp_dn_a = $&icpd\""])
    text = b.run(b.write("pump", body, ctl))
    iu = re.findall(r"^icp_up_a = (\S+)", text, re.M)
    idn = re.findall(r"^icp_dn_a = (\S+)", text, re.M)
    if not iu or not idn:
        raise NoiseError("the pump run printed no Icp")
    iu, idn = float(iu[-1]), float(idn[-1])
    if not (iu > 1e-6 and idn > 1e-6):
        raise NoiseError(f"pump currents {iu:.3g} A up, {idn:.3g} A down: wrong sign or off")
    nm, vals, _ = read_raw(b.dir / "pump.raw")
    f = vals[:, nm.index("frequency")].real
    groups = noise_by_group(nm, vals, lambda p: "pump")
    w, fl = groups["pump"]
    return iu, idn, f, w / 1e12, fl / 1e12


def pfd_pulse(b, band, vctrl):
    """The PFD's UP and DN pulse widths at coincident REF and FB edges (s)."""
    v = b.vdd
    body = b.core(band) + ["vhold vctrl 0 {:.5f}".format(vctrl)]
    # the pump as the PFD's load, its output held
    icp = pump_bits(b.table[band])
    body += [f"vicp{i} icp{i} 0 {v if icp[i] else 0}" for i in range(3)]
    body.append(b.inst("xcp", "cp", {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "VCTRL": "vctrl",
                                     "NB": "nb", "PB": "pb", "ICP0": "icp0", "ICP1": "icp1", "ICP2": "icp2",
                                     "VDD": "vdd", "VSS": 0}))
    body.append(b.inst("xpfd", "pfd", {"EN": "en", "REF": "ref", "FB": "fb", "UP": "up", "UPB": "upb",
                                       "DN": "dn", "DNB": "dnb", "VDD": "vdd", "VSS": 0}))
    tr = 1 / F_REF
    body += [f"ven en 0 pwl(0 0 2n 0 2.1n {v})",
             "* REF and FB: coincident 100 ps edges through 50 ohm (the reference's source impedance)",
             f"vrs rs 0 pulse(0 {v} 5n 100p 100p {tr / 2 - 100e-12:.4g} {tr:.4g})",
             f"vfs fs 0 pulse(0 {v} 5n 100p 100p {tr / 2 - 100e-12:.4g} {tr:.4g})",
             "rrs rs ref 50", "rfs fs fb 50", "cref ref 0 5f $ est. wire load", "cfb fb 0 5f $ est. wire load"]
    t_stop = 5e-9 + 4 * tr
    b.run(b.write("pfd", body, f"tran 1p {t_stop:.4g} 0 5p\nwrdata pfd.txt v(up) v(dn)"))
    w = read_wrdata(b.dir / "pfd.txt", expect_stop=t_stop)
    t = w["time"]
    widths = []
    for sig in ("v(up)", "v(dn)"):
        r = crossings(t, w[sig], v / 2, edge="rise")
        fa = crossings(t, w[sig], v / 2, edge="fall")
        r = r[r > 5e-9 + tr]             # from the second reference edge on
        for a in r:
            nxt = fa[fa > a]
            if nxt.size == 0:
                raise NoiseError(f"{sig} pulse at {a * 1e9:.2f} ns does not end")
            widths.append(nxt[0] - a)
    if len(widths) < 4:
        raise NoiseError(f"only {len(widths)} PFD pulses at coincident edges")
    return float(np.mean(widths))


# ----------------------------------------------------------------------------- main

def main():
    t_start = time.time()
    b = Bench()
    print("# noise: an ESTIMATE of random jitter from simulated sensitivities (ISF from charge kicks)")
    print("# and device noise (.noise at the cycle's bias points), not a noisy transient: ngspice's")
    print("# devices are silent in transient. Schematic, this corner.")

    band, vctrl, f_mid = find_vctrl(b)
    kick = kicks_run(b, band, vctrl)
    ring = ring_noise(b, band, kick)
    v2i = v2i_noise(b, band, vctrl, kick)
    filt = filter_noise(b, band, vctrl)
    pump = pump_noise(b, band, vctrl)
    t_on = pfd_pulse(b, band, vctrl)
    report(b, band, vctrl, f_mid, kick, ring, v2i, filt, pump, t_on)
    print(f"bench_wall_s = {time.time() - t_start:.0f}")
    return 0


def report(b, band, vctrl, f_mid, kick, ring, v2i, filt, pump, t_on):
    """Each source through its transfer function, integrated; prints the figures, writes the curve."""
    f_r, white_r, flick_r, shared_r = ring
    f_v, g_v = v2i
    f_f, g_f, f_z, z = filt
    icp_up, icp_dn, f_p, s_pump_w, s_pump_fl = pump
    # the loop
    icp = 0.5 * (icp_up + icp_dn)
    kvco = kick["kvco"]
    f = np.logspace(np.log10(F_LO), np.log10(F_HI), GRID)
    z_f = np.interp(np.log(f), np.log(f_z), z.real) + 1j * np.interp(np.log(f), np.log(f_z), z.imag)
    g = open_loop_gain(f, icp, kvco, z_f)
    hp = np.abs(1 / (1 + g)) ** 2              # VCO-internal noise to the output
    lp = np.abs(g / (1 + g)) ** 2              # input-referred noise to the output (times N^2 below)
    g_wide = open_loop_gain(f_z, icp, kvco, z)
    ugb, pm = ugb_and_margin(f_z, g_wide)

    # the ring: ISF on the bias-point grid
    h = periodic_resample(kick["x"], kick["h"], J_BIAS)
    i0 = int(np.argmin(np.abs(np.log(f_r / F_OUT))))
    s_w = white_r[:, i0]                        # white current noise at f0 (folds down from n f0)
    s_fl = np.array([[loglog_interp(f, f_r, flick_r[d, j]) for j in range(J_BIAS)] for d in range(flick_r.shape[0])])
    ring_w, ring_fl = ring_phase_noise(f, h, s_w, s_fl)
    s_sh = np.array([[loglog_interp(f, f_r, shared_r[d, j]) for j in range(J_BIAS)]
                     for d in range(shared_r.shape[0])]).reshape(shared_r.shape[0], J_BIAS, f.size)
    ring_sh = shared_phase_noise(f, h, s_sh)
    out = {"ring": (ring_w + ring_fl + ring_sh) * hp}
    ring_parts = {"ring_white": ring_w * hp, "ring_flicker": ring_fl * hp, "ring_shared": ring_sh * hp}

    # the V-to-I, bias and vref: frequency noise
    for grp in ("v2i", "bias", "vref", "other"):
        if grp in g_v:
            s = loglog_interp(f, f_v, g_v[grp][0] + g_v[grp][1])
            out[grp if grp != "other" else "ring_via_vp"] = s / f ** 2 * hp
    # VCTRL noise: filter resistor and the rest of the filter, the idle pump
    for grp, key in (("rfilter", "rfilter"), ("lpf_other", "rfilter"), ("pump", "pump_idle"), ("v2i", "v2i_in")):
        if grp in g_f:
            s = loglog_interp(f, f_f, g_f[grp][0] + g_f[grp][1])
            out[key] = out.get(key, 0) + kvco ** 2 * s / f ** 2 * hp
    # the pump's current while both sources are on
    duty = t_on * F_REF
    # gated by the PFD's pulse: white noise keeps d of its power, flicker (slow) d^2
    s_i = duty * loglog_interp(f, f_p, s_pump_w) + duty ** 2 * loglog_interp(f, f_p, s_pump_fl)
    out["pump"] = s_i * (2 * np.pi * N_DIV / icp) ** 2 * lp
    out["pump"] = out["pump"] + out.pop("pump_idle", 0)
    out["v2i"] = out.get("v2i", 0) + out.pop("v2i_in", 0)

    total = sum(out.values())
    jit = {k: jitter_s(f, s) for k, s in {**out, **ring_parts}.items()}
    j_total = jitter_s(f, total)

    # the curve for the plot
    cols = ["total"] + list(out)
    data = np.column_stack([f] + [10 * np.log10(np.maximum(0.5 * (total if c == "total" else out[c]), 1e-30))
                                  for c in cols])
    np.savetxt(b.dir / "phase_noise.csv", data, delimiter=",", header="f_hz," + ",".join(f"{c}_dbc_hz" for c in cols),
               comments="")

    def at(freq, s):
        return 10 * np.log10(0.5 * float(np.interp(np.log(freq), np.log(f), s)))

    for k, fm in enumerate(f_mid):
        print(f"ring_band{k}_mean_mhz = {fm / 1e6:.1f}")
    pr = [("band", band), ("vctrl_v", vctrl), ("f_ring_mhz", kick["f_free"] / 1e6),
          ("kvco_mhzv", kvco / 1e6), ("k_vp_mhzv", kick["k_vp"] / 1e6), ("k_vpb_mhzv", kick["k_vpb"] / 1e6),
          ("icp_up_ua", icp_up * 1e6), ("icp_dn_ua", icp_dn * 1e6), ("t_on_ps", t_on * 1e12),
          ("ugb_mhz", ugb / 1e6), ("pm_deg", pm),
          ("isf_rms_rad_per_fc", float(np.sqrt(np.mean(h ** 2))) * 1e-15),
          ("isf_dc_rad_per_fc", float(np.mean(h)) * 1e-15),
          ("hdc_step_rad_per_fc", kick["hdc_step"] * 1e-15),
          ("pn_100khz_dbc_hz", at(1e5, total)), ("pn_1mhz_dbc_hz", at(1e6, total)),
          ("pn_10mhz_dbc_hz", at(1e7, total))]
    for name, val in pr:
        print(f"{name} = {val:.6g}")
    for k in sorted(jit):
        if k != "ring_via_vp":
            print(f"{k}_ps = {jit[k] * 1e12:.4g}")
    if "ring_via_vp" in jit:
        print(f"other_ps = {jit['ring_via_vp'] * 1e12:.4g}")
    print("# left out: the reference's own noise (outside the IP), divider, PFD and reference-buffer")
    print("# jitter, and the tap buffers' own noise on the output edges (not simulated here)")
    for name in ("find", "curve", "kicks"):
        if name in b.steps:
            print(f"steps_{name} = {b.steps[name]}")
    for name, wall in b.walls.items():
        print(f"wall_{name}_s = {wall:.1f}")
    print(f"jitter_ps = {j_total * 1e12:.4g}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, WaveformError, OSError, ValueError, KeyError) as exc:
        print(f"noise: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
