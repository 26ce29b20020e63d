#!/usr/bin/env python3
"""noise: random-jitter estimate of the Alaquad loop at one corner (specification, section 9, row jitter).

This is an ESTIMATE from simulated sensitivities and device noise, not random jitter from a
noisy transient: ngspice has no periodic noise analysis and its devices are silent in
transient. Each source is found where it enters, put through its transfer function, and the
output phase noise is integrated from 10 kHz to 25 MHz.

Run by the sign-off tool from the project root, once per corner, with SIGNOFF_HEADER (the
corner's models), SIGNOFF_NETLIST (the listed cells), SIGNOFF_DIR (this run's folder) and
SIGNOFF_VDD. Every figure comes from this run's own simulations of the schematic:

1. find, curve (transients): bias, vref, vreg, v2i, csa_ring (the last two on the regulator's
   VREG, as in the top; on VDD for a top without vreg) and four tap buffers loaded as in the
   loop (150 fF on I and Q, the divider's estimated load on S2 and S4), VCTRL held. Each band
   at VCTRL 0.3 and 1.3 V; the band whose range covers 750 MHz nearest its middle; then that
   band at five levels, and VCTRL for 750 MHz interpolated.
2. kicks (transient): the same circuit at that VCTRL, 200 steps a cycle. K charge kicks of q
   (triangular current pulses, a bench probe) into node S1P, one every M + 1/K cycles, so their
   phases spread over the cycle. Each kick's phase step, from the rising zero crossings of
   S3P - S3N in a window before and a window after it (fitted with a period of their own, so a
   slow drift of the frequency does not enter), gives the impulse sensitivity h(x) = dphi/dq
   (rad/C) of the node at the kick's phase x (x = 0 at the rising zero crossing of S1P - S1N).
   After the kicks, two steps, each against the mean of the baselines either side: a DC
   current into S1P (h_dc = dw/dI, a check of the kicks' mean) and +20 mV on VCTRL (Kvco).
   The means of VP, VPB and VREG over one free cycle.
2b. held (transient): the ring and its tap buffers with VP, VPB and VREG held at those means
   by bench sources, each stepped once with the other two held: K_VP = df/dVP, K_VPB =
   df/dVPB, K_VREG = df/dVREG (the ring's supply at fixed gate voltages).
3. ring (.noise, J bias points): the ring alone with its eight outputs held at their voltages
   at x_j = 2 pi j / J of the cycle, VP, VPB and VREG held at their means; the short-circuit noise
   current into S1P from each device, split by ngspice into flicker (1/f generators) and white
   (the rest); a device whose noise also reaches S2P is shared by all stages (a bias inside the
   ring) and adds coherently over the eight nodes.
4. v2i (.noise): bias, vref, vreg, v2i with the ring as load (outputs held at their cycle
   means), VCTRL held; output K_VP v(VP) + K_VPB v(VPB) + K_VREG v(VREG): the frequency noise
   (Hz/rtHz). Bias devices and the V-to-I's NB filter resistor are the bias path (design review
   D6); VBG's noise (vref, 1.96 times on VREG) is vref's share, the regulator's own (OTA, divider,
   pass device) vreg's. The same output's gain from VCTRL (.ac, 1 kHz) is Kvco again from the
   three gains: it must agree with the VCTRL step within a factor 1.5.
5. filter (.noise and .ac): lpf, the pump idle and the v2i input on VCTRL, tied by a noiseless
   1 Gohm: the open-loop VCTRL noise, and the filter impedance Z(f) for the loop gain.
6. pump (.op, .noise): bias and pump with VCTRL held: Icp up and down, then both on: the noise
   current into VCTRL. In lock both sources reach VCTRL only for the PFD's reset pulse t_on.
7. pfd (transient): REF and FB with coincident edges (100 ps, 50 ohm), the pump as load: t_on.
8. edges (transient): the ring at that VCTRL with its four tap buffers, the divider (N = 15) on
   the S2 buffer, the reference buffer fed at 50 MHz (100 ps edges through 50 ohm) and the PFD
   with the pump as its load; internal nodes of these cells brought out by copies of the cells
   with them as ports (exposed.spice). Each edge path (EDGE_PATHS: reference buffer, PFD on
   either input, divider, the S2 buffer as the divider's clock, the I buffer) is walked back
   from its last output edge: each stage's crossing, slew and swing, and the voltages of the
   path's nets at that instant.
9. edgenoise (.noise, small decks of the cells each path needs): a switching stage's node and
   its path's other nets held at those voltages; the short-circuit noise current into the node
   (white at 100 MHz, flicker by frequency) and its admittance |Y| (C from |Y| at 0.2 and
   2 GHz). Its noise current, integrated on C over its edge, moves its crossing
   (alaquad.edgenoise: sigma_t^2 = S_i,w swing / (4 C^2 slew^3) white, S_i,fl swing^2 /
   (4 C^2 slew^4) flicker). A tap buffer's two differential stages are linear: only the ring
   nodes and the duty correctors' outputs held, the noise voltage S_v at the second stage's
   output BN (both stages' noise in it) moves its crossing by S_v / slew^2, sampled once an
   edge (aliases folded, the sweep to 30 GHz).

Equations (one-sided spectra; f offset frequency, w = 2 pi f, f0 = 750 MHz):
    ring, white     S_phi,vco(f) = Nn <h^2 S_w> / w^2
    ring, flicker   S_phi,vco(f) = Nn sum_dev <h sqrt(S_fl,dev(f))>^2 / w^2   (<> over the cycle)
    ring, shared    S_phi,vco(f) = Nn^2 sum_dev <h sqrt(S_dev(f))>^2 / w^2    (a bias inside the ring)
    VP, VPB, VREG   S_phi,vco(f) = S_fn(f) / f^2                     (S_fn in Hz^2/Hz)
    VCTRL noise     S_phi,vco(f) = Kvco^2 S_v(f) / f^2
    VCO-internal    S_phi,out = S_phi,vco |1 / (1 + G)|^2
    pump current    S_phi,out = (d S_i,w + d^2 S_i,fl) (2 pi N / Icp)^2 |G / (1 + G)|^2, d = t_on / T_ref
    edge, at PFD    S_phi,out = (2 pi f0)^2 S_t(f) |G / (1 + G)|^2   (S_t in s^2/Hz: 1:1 in time in band)
    edge, output    S_phi,out = (2 pi f0)^2 S_t(f)                  (the I tap buffer)
    S_t(f) of a path: the sum over its stages; white edge noise, independent from edge to edge,
    sampled once an edge at f_e (50 MHz at the PFD, 750 MHz at the output): 2 sigma_t^2 / f_e
    G(f) = Icp Kvco Z(f) / (N j w)                                   (Kvco in Hz/V)
    jitter_ps = sqrt(integral of S_phi,out from 10 kHz to 25 MHz) / (2 pi f0)
Nn = 8: the ring's eight nodes are alike, one stage (45 deg) apart, their own devices independent.
Left out, and printed as such: the reference's own noise (outside the IP), and the noise of the
tap buffers' duty correctors (their OTAs and reference divider; their outputs VC, VCC and
mirror nodes OX, QX are held in the edges' .noise). The Q buffer is the I buffer's copy; its
jitter is not added to I's.

Prints `name = number` lines, among them jitter_ps and each source's share (ring_ps, pump_ps,
rfilter_ps, v2i_ps, bias_ps, vref_ps when vref is a cell, vreg_ps when the top has vreg,
refbuf_ps, pfd_ps, div_ps, divclk_ps, tapbuf_ps), each edge path's white rms per edge
(edge_PATH_fs), a comment line for each stage (slew, swing, C, noise, sigma), the held gains
(k_vp_mhzv, k_vpb_mhzv, k_vreg_mhzv) and Kvco from them (kvco_gains_mhzv), the runs' steps and
wall time, and writes phase_noise.csv (offset frequency, L(f) per source and total, dBc/Hz) for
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
sys.path.insert(0, str(ROOT / "benches"))
from duty import LOOP_START  # noqa: E402  (the tap buffers' settled duty-loop state a corner)

from alaquad import WaveformError, crossings, read_wrdata  # noqa: E402
from alaquad.edgenoise import capacitance, fold, linear_node_jitter, switching_jitter, walk_back  # noqa: E402
from alaquad.pumptable import pump_bits, read_pump_table  # noqa: E402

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
T_HELD = 24e-9                   # the held run's start (VP, VPB, supply held: no bias loop to settle)
DV_VP = 5e-3                     # held steps: VP, VPB and the ring's supply (VREG)
DV_VPB = 5e-3
DV_SUP = 10e-3
DV_CTRL = 0.02                   # VCTRL step for Kvco
STEPS_PER_CYCLE = 200
J_BIAS = 32                      # bias points of the cycle for the ring's .noise
GRID = 400                       # offset frequencies of the result
F_NOISE = "dec 10 1k 3g"         # .noise sweeps
F_EDGE_NOISE = "dec 10 1k 30g"   # the edges' .noise: beyond a linear node's bandwidth (folded)
T_EDGE = 20e-9                   # edges run: its measured stretch starts here (ring settled)
T_EDGE_STOP = 44e-9              # and ends here: a REF edge and one FB edge (20 ns apart) in it
REF_DELAY = 12e-9                # REF's rising edges at 12 and 32 ns
EDGE_STEPS_PER_CYCLE = 200       # its step bound a VCO cycle (100 moved the divider's edge figure by 9 %)
F_WHITE = 100e6                  # the white part of a stage's noise current read here
F_C1, F_C2 = 200e6, 2e9          # a node's C from |Y| at these two frequencies

# Cells copied with internal nodes brought out as ports (names as in their spice/ files), so
# that the edges run can record them and the edges' .noise can hold them.
EXPOSE = {"refbuf": ["n1"],
          "pfd": ["x_u", "y_u", "q_u", "t_u", "x_d", "y_d", "q_d", "t_d", "rst"],
          "div": ["ckb", "cki", "fbz", "d"],
          "tapbuf": ["AP", "AN", "BP", "BN", "CP", "DN", "VC", "OX", "VCC", "QX"]}


def tapbuf_chain(pfx, out):
    """The tap buffer's path to a rising OUTP: INN -> stage A (AP rises) -> stage B (BN falls),
    two linear differential stages, measured together at BN (linear: its noise voltage with the
    ring nodes held, all of A's and B's noise in it); then three inverters BN -> CP -> DN -> OUTP."""
    return [(f"{pfx}_bn", "fall", "linear"), (f"{pfx}_cp", "rise", "switch"), (f"{pfx}_dn", "fall", "switch"),
            (out, "rise", "switch")]


def tapbuf_sides(pfx, inp, inn):
    """The nets held beside a tap buffer's path: the ring nodes at its inputs, and the outputs and
    mirror nodes of its two duty correctors (their noise is left out)."""
    return [inp, inn] + [f"{pfx}_{n}" for n in ("vc", "ox", "vcc", "qx")]


# The edge-setting stages, path by path, in the order they are walked back from their last
# output edge of the run: (stages from input to output, nets held beside them at each stage's
# instant, the path whose first stage's crossing bounds this one's output edge, edges a second,
# True when the path's jitter is referred to the PFD input).
EDGE_PATHS = {
    "pfd_up": ([("pf_y_u", "fall", "switch"), ("pf_t_u", "fall", "switch"), ("up", "rise", "switch")],
               ["ref", "pf_x_u", "pf_q_u", "pf_rst"], None, F_REF, True),
    "refbuf": ([("rb_n1", "fall", "switch"), ("ref", "rise", "switch")], ["ref_in"], "pfd_up", F_REF, True),
    "pfd_dn": ([("pf_y_d", "fall", "switch"), ("pf_t_d", "fall", "switch"), ("dn", "rise", "switch")],
               ["fb", "pf_x_d", "pf_q_d", "pf_rst"], None, F_REF, True),
    "div": ([("dv_ckb", "fall", "switch"), ("dv_cki", "rise", "switch"), ("dv_fbz", "fall", "switch"),
             ("fb", "rise", "switch")], ["ck", "dv_d", "ref"], "pfd_dn", F_REF, True),
    "divclk": (tapbuf_chain("t2", "ck"), tapbuf_sides("t2", "s2p", "s2n"), "div", F_REF, True),
    "tapbuf": (tapbuf_chain("t1", "ip"), tapbuf_sides("t1", "s1p", "s1n"), None, F_OUT, False),
}
# the edges' .noise decks: the cells each needs, and its paths
EDGE_DECKS = {"refpfd": (("ref", "pfd"), ("pfd_up", "refbuf", "pfd_dn")),
              "div": (("div", "pfd"), ("div",)),
              "tb2": (("tb2", "divload"), ("divclk",)),
              "tb1": (("tb1",), ("tapbuf",))}
# each path's share is printed under this name (the two PFD inputs together)
EDGE_SOURCE = {"pfd_up": "pfd", "pfd_dn": "pfd", "refbuf": "refbuf", "div": "div", "divclk": "divclk",
               "tapbuf": "tapbuf"}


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


def exposed_subckt(netlist_text, cell, nodes, new_name):
    """The text of subcircuit cell, renamed new_name, with its internal nodes `nodes` added as
    ports (so a bench can record and hold them). Fails on a missing cell or node."""
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not m:
        raise NoiseError(f"cell {cell} is not in the netlist")
    head, body = m.group(0).split("\n", 1)[0], m.group(1)
    toks = head.split()
    ports = [t for t in toks[2:] if "=" not in t]
    params = [t for t in toks[2:] if "=" in t]
    used = set()
    for ln in body.splitlines():
        ln = ln.split("$")[0]
        if ln.strip() and not ln.lstrip().startswith(("*", ".")):
            used.update(t.lower() for t in ln.split()[1:])
    for n in nodes:
        if n.lower() not in used:
            raise NoiseError(f"cell {cell} has no node {n} (the edge paths name its internal nodes)")
        if n.lower() in (p.lower() for p in ports):
            raise NoiseError(f"node {n} is already a port of {cell}")
    return "\n".join([f".subckt {new_name} " + " ".join(ports + list(nodes) + params), body.rstrip("\n"),
                      f".ends {new_name}", ""])


# Cells of the top that this bench models (the rest of the top is listed as left aside); a cell
# of the top in neither set is a block this bench does not know, and the estimate would be of
# another circuit than the product's: the bench fails.
TOP_MODELLED = {"bias", "vref", "vreg", "v2i", "csa_ring", "tapbuf", "cp", "lpf", "pfd", "refbuf", "div"}
TOP_ASIDE = {"vwin", "qdet", "qcmp", "div_inv_s", "div_inv_l"}   # window flags, quadrature detector
#                                             and comparator, the divider's replica loads: no noise path


def top_cells(text):
    """The cells instantiated in a subcircuit text (the top): the last token of each instance line
    that is not a parameter, continuations joined and $ comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    cells = set()
    for ln in text.splitlines():
        ln = ln.split("$")[0].strip()
        if ln[:1].lower() == "x":
            toks = [t for t in ln.split() if "=" not in t]
            if len(toks) >= 2:
                cells.add(toks[-1].lower())
    return cells


def check_top(text):
    """Fails when the top instantiates a cell that this bench neither models nor sets aside."""
    unknown = sorted(top_cells(text) - TOP_MODELLED - TOP_ASIDE)
    if unknown:
        raise NoiseError("the top instantiates " + ", ".join(unknown) + ", which this noise bench does not "
                         "model (its circuits would not be the product's)")


class Bench:
    """Deck writing and running for one corner."""

    def __init__(self):
        self.header = str(Path(env("SIGNOFF_HEADER")).resolve())
        self.netlist = str(Path(env("SIGNOFF_NETLIST")).resolve())
        self.dir = Path(env("SIGNOFF_DIR")).resolve()
        self.vdd = float(env("SIGNOFF_VDD"))
        self.dir.mkdir(parents=True, exist_ok=True)
        self.ports = subckt_ports(Path(self.netlist).read_text())
        for cell in ("bias", "v2i", "csa_ring", "tapbuf", "cp", "lpf", "pfd", "refbuf", "div"):
            if cell not in self.ports:
                raise NoiseError(f"cell {cell} is not in {self.netlist}")
        top = (ROOT / "spice" / "alaquad_pll.spice").read_text()
        check_top(top)
        self.has_vref = "vref" in self.ports
        # the ring and the V-to-I run on the regulator's VREG when the top has one, else on VDD
        self.has_vreg = "vreg" in top_cells(top)
        if self.has_vreg and "vreg" not in self.ports:
            raise NoiseError("the top instantiates vreg but vreg is not a cell of this bench")
        if self.has_vreg and not self.has_vref:
            raise NoiseError("vreg regulates from VBG but vref is not a cell of this bench")
        self.sup = "vreg" if self.has_vreg else "vdd"
        # the ring's start (.ic of S1P): below VREG, as the tune bench's latched start (1.5 V)
        self.v_start = min(self.vdd, 1.5) if self.has_vreg else self.vdd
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
        if self.has_vreg:
            lines += [self.inst("xvreg", "vreg", {"PD": "pd", "VBG": "vbg", "NB": "nb", "VREG": "vreg",
                                                  "VDD": "vdd", "VSS": 0}),
                      "cwvreg vreg 0 10f $ est. wire load (top: VREG across the macro)"]
        lines.append(self.inst("xv2i", "v2i", {"VCTRL": "vctrl", "SETTLE": "settle", "PD": "pd", "VBG": "vbg",
                                               "VP": "vp", "VPB": "vpb", "NB": "nb", "PB": "pb",
                                               "VDD": self.sup, "VSS": 0}))
        lines += ["cwnb nb 0 10f $ est. wire load (top: bias nets across the macro)",
                  "cwpb pb 0 10f $ est. wire load",
                  "cwvp vp 0 10f $ est. wire load", "cwvpb vpb 0 10f $ est. wire load"]
        if band is not None:
            lines += [f"vbd{i} bd{i} 0 {v if (band >> i) & 1 else 0}" for i in range(3)]
        return lines

    def ring(self, held=None):
        """csa_ring; held = {node: volts} holds its outputs by DC sources (for .noise)."""
        nets = {"VP": "vp", "VPB": "vpb", "BAND0": "bd0", "BAND1": "bd1", "BAND2": "bd2",
                "VDD": self.sup, "VSS": 0}
        for s in ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n"):
            nets[s.upper()] = s
        lines = [self.inst("xr", "csa_ring", nets)]
        lines += [f"cw{s} {s} 0 3f $ est. wire load (top: ring output to its tap buffer)"
                  for s in ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")]
        return lines

    def buffers(self):
        """Four tap buffers at mid trim (10000), loaded as in the loop."""
        v = self.vdd
        lines = [f"vt1 t1 0 {v}", "vt0 t0 0 0"]
        for name, (ip, inn, op, on) in {"xti": ("s1p", "s1n", "ip", "in"), "xtq": ("s3p", "s3n", "qp", "qn"),
                                        "xt2": ("s2p", "s2n", "ck", "ckb"), "xt4": ("s4p", "s4n", "ck4", "ck4b")}.items():
            nets = {"INP": ip, "INN": inn, "OUTP": op, "OUTN": on, "TRIM0": "t0", "TRIM1": "t0", "TRIM2": "t0",
                    "TRIM3": "t0", "TRIM4": "t1", "HALF": "t0", "PD": "pd", "VDD": "vdd", "VSS": 0}
            lines.append(self.inst(name, "tapbuf", nets))
        lines += ["cli ip 0 150f $ spine", "clib in 0 150f $ spine", "clq qp 0 150f $ spine",
                  "clqb qn 0 150f $ spine",
                  "cck ck 0 10f $ divider input and wire (est., as the top's replica loads)",
                  "cckb ckb 0 10f $ replica of the divider load", "cck4 ck4 0 10f $ replica",
                  "cck4b ck4b 0 10f $ replica"]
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

    def expose(self):
        """exposed.spice: the cells of EXPOSE with their internal nodes as ports (cell_x)."""
        text = Path(self.netlist).read_text()
        parts = ["* noise bench: cells with internal nodes brought out as ports (copies, same devices)"]
        for cell, nodes in EXPOSE.items():
            parts.append(exposed_subckt(text, cell, nodes, f"{cell}_x"))
            self.ports[f"{cell}_x"] = self.ports[cell] + [n.upper() for n in nodes]
        path = self.dir / "exposed.spice"
        path.write_text("\n".join(parts))
        return path

    def write(self, name, body, control, options="method=trap", includes=()):
        text = "\n".join([f"* noise bench: {name}", f".include {self.header}", f".include {self.netlist}",
                          *[f".include {p}" for p in includes], f".option {options}", *body, ".control", "set wr_singlescale", "set wr_vecnames",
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
                            r"could not find|unknown subckt|^error|fatal|doAnalyses:", ln, re.I)]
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
                                                           f".ic v(s1p)={b.v_start} v(s1n)=0"]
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
                                                     f".ic v(s1p)={b.v_start} v(s1n)=0"]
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
    seg = [ts + i * SEG for i in range(6)]           # base, DC step, base, VCTRL step, base, end
    ipk = 2 * Q_KICK / W_KICK
    pk = ["0 0"]
    for tk in kicks:
        pk += [f"{tk - W_KICK / 2:.6e} 0", f"{tk:.6e} {ipk:.6e}", f"{tk + W_KICK / 2:.6e} 0"]

    def step(t_on, t_off, amp):
        e = 100e-12
        return [f"{t_on:.6e} 0", f"{t_on + e:.6e} {amp:.6e}", f"{t_off:.6e} {amp:.6e}", f"{t_off + e:.6e} 0"]

    pk += step(seg[1], seg[2], I_STEP)
    pct = [f"0 {vctrl:.5f}", f"{seg[3]:.6e} {vctrl:.5f}", f"{seg[3] + 100e-12:.6e} {vctrl + DV_CTRL:.5f}",
           f"{seg[4]:.6e} {vctrl + DV_CTRL:.5f}", f"{seg[4] + 100e-12:.6e} {vctrl:.5f}"]
    t_stop = seg[5]
    body = b.core(band) + b.ring() + b.buffers() + [
        f"vct vctrl 0 pwl({' '.join(pct)})",
        "* bench probe (not in the IP): the kicks and a DC step into S1P",
        f"ik 0 s1p pwl({' '.join(pk)})",
        f".ic v(s1p)={b.v_start} v(s1n)=0"]
    tmax = t_per / STEPS_PER_CYCLE
    nodes = " ".join(f"v({s})" for s in ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n", "vp", "vpb",
                                         b.sup))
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
    means["sup"] = mean_in(t, w[f"v({b.sup})"], ref[0], ref[0] + period)   # the ring's supply

    # the steps, each against the mean of the baselines either side
    f_seg = [freq_in(t, d1, seg[i + 1] - MEAS, seg[i + 1]) for i in range(5)]
    hdc_step = step_gains(f_seg, {"dc": (1, I_STEP / (2 * np.pi))})["dc"]
    kvco = step_gains(f_seg, {"vctrl": (3, DV_CTRL)})["vctrl"]
    if not kvco > 0:
        raise NoiseError(f"Kvco {kvco / 1e6:.1f} MHz/V is not positive")
    return dict(x=x, h=h, period=period, points=points, means=means, hdc_step=hdc_step, kvco=kvco,
                f_free=1 / period, f_base=f_seg[0])


def step_gains(f_seg, steps):
    """Gains of held steps: f_seg are the frequencies of alternating segments (baseline, step,
    baseline, ...); steps maps a name to (index of its step segment, size of the step). Each step
    is taken against the mean of the baselines either side (a linear drift cancels). Returns
    {name: df / step}. Fails on an index with no baseline after it or a zero step."""
    out = {}
    for name, (i, size) in steps.items():
        if i < 1 or i + 1 >= len(f_seg) or i % 2 != 1:
            raise NoiseError(f"step {name}: segment {i} has no baseline on both sides")
        if size == 0:
            raise NoiseError(f"step {name}: zero step")
        out[name] = (f_seg[i] - 0.5 * (f_seg[i - 1] + f_seg[i + 1])) / size
    return out


def check_kvco_gains(kvco_gains, kvco_step):
    """Kvco from the held gains (Hz/V) against Kvco from the VCTRL step: within a factor 1.5 (a
    wrong sign or a factor 2 in a gain fails). Returns kvco_gains."""
    if not (kvco_step > 0 and 2 / 3 < kvco_gains / kvco_step < 3 / 2):
        raise NoiseError(f"Kvco from the held gains, {kvco_gains / 1e6:.1f} MHz/V, against {kvco_step / 1e6:.1f} "
                         "MHz/V from the VCTRL step: the gains of VP, VPB or VREG are wrong")
    return kvco_gains


def held_run(b, band, kick):
    """df/dVP, df/dVPB and df/dVREG (the ring's supply), each with the other two held: the ring
    and its four tap buffers with VP, VPB and the ring's supply held at their means by bench
    sources, stepped one at a time (baseline, VP, baseline, VPB, baseline, supply, baseline)."""
    v = b.vdd
    t_per = 1 / F_OUT
    means = kick["means"]
    seg = [T_HELD + i * SEG for i in range(8)]
    held = {"vp": (means["vp"], DV_VP, 1), "vpb": (means["vpb"], DV_VPB, 3)}
    if b.has_vreg:                   # on VDD the ring's supply is the bench's, noiseless
        held["sup"] = (means["sup"], DV_SUP, 5)
    body = [f"vdd vdd 0 {v}", "vpd pd 0 0"] + [f"vbd{i} bd{i} 0 {v if (band >> i) & 1 else 0}" for i in range(3)]
    body += b.ring() + b.buffers()
    body.append("* bench holds (not in the IP): VP, VPB and the ring's supply, each stepped once")
    for name, (v0, dv, i) in held.items():
        net = b.sup if name == "sup" else name
        pw = [f"0 {v0:.6f}", f"{seg[i]:.6e} {v0:.6f}", f"{seg[i] + 100e-12:.6e} {v0 + dv:.6f}",
              f"{seg[i + 1]:.6e} {v0 + dv:.6f}", f"{seg[i + 1] + 100e-12:.6e} {v0:.6f}"]
        body.append(f"vh{name} {net} 0 pwl({' '.join(pw)})")
    body.append(f".ic v(s1p)={b.v_start} v(s1n)=0")
    t_stop = seg[7]
    path = b.write("held", body, f"tran 1p {t_stop:.6e} 0 {t_per / STEPS_PER_CYCLE:.4e}\n{echo_steps()}\n"
                                 "wrdata held.txt v(s1p) v(s1n)", options="method=trap klu")
    b.run(path)
    w = read_wrdata(b.dir / "held.txt", expect_stop=t_stop)
    t, d1 = w["time"], w["v(s1p)"] - w["v(s1n)"]
    f_seg = [freq_in(t, d1, seg[i + 1] - MEAS, seg[i + 1]) for i in range(7)]
    return step_gains(f_seg, {k: (i, dv) for k, (_, dv, i) in held.items()})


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
    if b.has_vreg:
        body.append(f"vsuph vreg 0 {means['sup']:.6f} $ the ring's supply VREG held at its mean")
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
    if path.startswith("xvreg."):
        return "vreg"
    if path.startswith("xv2i.xrnb"):
        return "bias"               # the bias path's own filter resistor (D6)
    if path.startswith("xv2i."):
        return "v2i"
    return "other"


def v2i_noise(b, band, vctrl, kick, gains):
    """Frequency noise (Hz^2/Hz) from the V-to-I, bias, vref and the regulator, by group: the
    output K_VP v(VP) + K_VPB v(VPB) + K_VREG v(VREG), each gain with the other two held."""
    means = kick["means"]
    names = ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")
    body = b.core(band) + b.ring() + [f"vct vctrl 0 dc {vctrl:.5f} ac 1"]
    body += [f"vh{s} {s} 0 {means[s]:.6f}" for s in names]
    body += ["* frequency noise as a voltage, 1 V per Hz (noiseless probes)",
             f"efa fa 0 vp 0 {gains['vp']:.6e}", f"efb fb fa vpb 0 {gains['vpb']:.6e}",
             f"efn fn fb {b.sup} 0 {gains.get('sup', 0.0):.6e}"]
    # the same output's small-signal gain from VCTRL at 1 kHz: Kvco from the held gains, a check
    # of them (and of their signs) against the kicks run's VCTRL step
    ctl = "\n".join([f"noise v(fn) vct {F_NOISE} 1", "setplot noise1", "write v2i.raw", "destroy all",
                     "ac dec 1 1k 1k", "let kg = vm(fn)", "echo \"kvco_gains = $&kg\""])
    text = b.run(b.write("v2i", body, ctl))
    kg = re.findall(r"^kvco_gains = (\S+)", text, re.M)
    if not kg:
        raise NoiseError("the v2i run printed no Kvco from the held gains")
    kvco_gains = check_kvco_gains(float(kg[-1]), kick["kvco"])
    nm, vals, _ = read_raw(b.dir / "v2i.raw")
    return vals[:, nm.index("frequency")].real, noise_by_group(nm, vals, group_v2i), kvco_gains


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


# ----------------------------------------------------------------------------- edge-setting stages

def edge_cells(b, parts=("tb1", "tb2", "div", "ref", "pfd")):
    """The reference buffer (ref), PFD (pfd), divider (div) and the I and S2 tap buffers (tb1,
    tb2) as in the top (divload: the divider's clock input alone, as the top's replica of it), as copies with their internal nodes on nets (EXPOSE), with their loads;
    the ring outputs, VCTRL, NB, PB, PD and REF_IN come from the deck, the pump from edge_pump."""
    v = b.vdd
    lines = [f"vt1 t1 0 {v}", "vt0 t0 0 0", f"ven en 0 {v}"]
    for part, name, ip, inn, op, on, pfx in (("tb1", "xti", "s1p", "s1n", "ip", "in", "t1"),
                                             ("tb2", "xt2", "s2p", "s2n", "ck", "ckb", "t2")):
        if part not in parts:
            continue
        nets = {"INP": ip, "INN": inn, "OUTP": op, "OUTN": on, "TRIM0": "t0", "TRIM1": "t0", "TRIM2": "t0",
                "TRIM3": "t0", "TRIM4": "t1", "HALF": "t0", "PD": "pd", "VDD": "vdd", "VSS": 0}
        nets.update({n.upper(): f"{pfx}_{n.lower()}" for n in EXPOSE["tapbuf"]})
        lines.append(b.inst(name, "tapbuf_x", nets))
    if "tb1" in parts:
        lines += ["cli ip 0 150f $ spine", "clib in 0 150f $ spine"]
    if "tb2" in parts:
        lines += ["cckb ckb 0 10f $ replica of the divider load (as the top's dummy gates and wire)"]
    if "divload" in parts:
        lines += ["* the divider's clock input as the top's replica: its two input inverters, 4 fF",
                  "xdl1 ck dck1 vdd 0 div_inv_s", "xdl2 dck1 dck2 vdd 0 div_inv_l", "cwdck2 dck2 0 4f $ est. wire load",
                  "cwck ck 0 4f $ est. wire load (top: the divider clock)"]
    if "div" in parts:
        lines.append("cwck ck 0 4f $ est. wire load (top: the divider clock)")
        nets = {"CK": "ck", "N0": "t1", "N1": "t1", "N2": "t1", "N3": "t1", "N4": "t0", "FB": "fb",
                "VDD": "vdd", "VSS": 0}
        nets.update({n.upper(): f"dv_{n.lower()}" for n in EXPOSE["div"]})
        lines.append(b.inst("xdiv", "div_x", nets))
    if "ref" in parts:
        nets = {"REF_IN": "ref_in", "REF": "ref", "VDD": "vdd", "VSS": 0}
        nets.update({n.upper(): f"rb_{n.lower()}" for n in EXPOSE["refbuf"]})
        lines.append(b.inst("xrefbuf", "refbuf_x", nets))
    if "pfd" in parts:
        nets = {"EN": "en", "REF": "ref", "FB": "fb", "UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb",
                "VDD": "vdd", "VSS": 0}
        nets.update({n.upper(): f"pf_{n.lower()}" for n in EXPOSE["pfd"]})
        lines.append(b.inst("xpfd", "pfd_x", nets))
        lines += [f"cw{n} {n} 0 2f $ est. wire load (top: short net between blocks)"
                  for n in ("ref", "fb", "up", "upb", "dn", "dnb")]
    return lines


def edge_pump(b, band):
    """The pump as the PFD's load, its output on VCTRL (held by the deck)."""
    v = b.vdd
    icp = pump_bits(b.table[band])
    lines = [f"vicp{i} icp{i} 0 {v if icp[i] else 0}" for i in range(3)]
    lines.append(b.inst("xcp", "cp", {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "VCTRL": "vctrl",
                                      "NB": "nb", "PB": "pb", "ICP0": "icp0", "ICP1": "icp1", "ICP2": "icp2",
                                      "VDD": "vdd", "VSS": 0}))
    return lines


def held_nets(paths=None):
    nets = []
    for name, (stages, sides, *_) in EDGE_PATHS.items():
        if paths is not None and name not in paths:
            continue
        for n in [s[0] for s in stages] + sides:
            if n not in nets:
                nets.append(n)
    return nets


def tap_loops_ic(v) -> str:
    """The four tap buffers' duty loops near their settled state (integrators VC, VCC, averages
    MP, MN; the duty bench's LOOP_START): from the operating point, where the ring is still, they
    start at a rail, and in the 44 ns edges run the I buffer's loop stayed railed and the PFD saw
    no UP edge in the window (2026-12-21). xti and xt2 are the exposed copies (VC, VCC as ports)."""
    vc, vcc = LOOP_START.get(os.environ.get("SIGNOFF_CORNER", ""), LOOP_START["tt"])
    nodes = []
    for pfx, inst in (("t1_", "xti"), ("t2_", "xt2")):
        nodes += [f"v({pfx}vc)={vc}", f"v({pfx}vcc)={vcc}", f"v({inst}.mp)={v / 2:.4f}", f"v({inst}.mn)={v / 2:.4f}"]
    for inst in ("xtq", "xt4"):
        nodes += [f"v({inst}.vc)={vc}", f"v({inst}.vcc)={vcc}", f"v({inst}.mp)={v / 2:.4f}", f"v({inst}.mn)={v / 2:.4f}"]
    return ".ic " + " ".join(nodes)


def edges_run(b, band, vctrl, exposed):
    """One transient of the ring at VCTRL held, the four tap buffers, the divider (N = 15), the
    reference buffer fed at 50 MHz (100 ps edges through 50 ohm) and the PFD with the pump as its
    load: each path's last output edge, walked back stage by stage (crossing, slew, swing), and
    every held net's voltage at each stage's crossing."""
    v = b.vdd
    t_per = 1 / F_OUT
    nets = held_nets()
    body = b.core(band) + b.ring() + edge_cells(b) + edge_pump(b, band)
    for name, (ip, inn, op, on) in {"xtq": ("s3p", "s3n", "qp", "qn"), "xt4": ("s4p", "s4n", "ck4", "ck4b")}.items():
        tn = {"INP": ip, "INN": inn, "OUTP": op, "OUTN": on, "TRIM0": "t0", "TRIM1": "t0", "TRIM2": "t0",
              "TRIM3": "t0", "TRIM4": "t1", "HALF": "t0", "PD": "pd", "VDD": "vdd", "VSS": 0}
        body.append(b.inst(name, "tapbuf", tn))
    body += ["clq qp 0 150f $ spine", "clqb qn 0 150f $ spine", "cck4 ck4 0 10f $ replica of the divider load",
             "cck4b ck4b 0 10f $ replica", f"vct vctrl 0 dc {vctrl:.5f}",
             "* the reference: 100 ps edges through 50 ohm",
             f"vrs rs 0 pulse(0 {v} {REF_DELAY:.4g} 100p 100p {0.5 / F_REF - 100e-12:.4g} {1 / F_REF:.4g})",
             "rrs rs ref_in 50", f".ic v(s1p)={b.v_start} v(s1n)=0", tap_loops_ic(v)]
    tmax = t_per / EDGE_STEPS_PER_CYCLE
    path = b.write("edges", body, f"tran 1p {T_EDGE_STOP:.6e} 0 {tmax:.4e}\n{echo_steps()}\n"
                                  "wrdata edges.txt " + " ".join(f"v({n})" for n in nets),
                   options="method=trap klu", includes=(exposed,))
    b.run(path)
    w = read_wrdata(b.dir / "edges.txt", expect_stop=T_EDGE_STOP)
    m = w["time"] >= T_EDGE
    t = w["time"][m]
    waves = {n: w[f"v({n})"][m] for n in nets}
    res = {}
    for pname, (stages, sides, bound, f_edge, to_input) in EDGE_PATHS.items():
        t_end = T_EDGE_STOP - 0.3e-9 if bound is None else res[bound]["stages"][0]["t"]
        recs = walk_back(t, waves, [(n, e) for n, e, _ in stages], t_end)
        for r, (_, _, kind) in zip(recs, stages):
            r["kind"] = kind
            r["held"] = {n: float(np.interp(r["t"], t, waves[n])) for n in [s[0] for s in stages] + sides}
        res[pname] = dict(stages=recs, f_edge=f_edge, to_input=to_input)
    return res


def edges_noise(b, band, vctrl, edges, exposed):
    """The noise of each stage at its crossing (.noise, no KLU), one pair of decks for each of
    EDGE_DECKS with only the cells it needs. A switching stage: its node and the path's other
    nets held at their voltages at that crossing; the short-circuit noise current into the node
    and the node's |Y| (the gain from its holding source to the probe). A linear node: only the
    path's side nets held (the ring nodes, the duty correctors' outputs), the node's noise
    voltage. Adds to each stage's record f and, for a switching stage, s_white (A^2/Hz at
    F_WHITE), s_fl (A^2/Hz on f), y_abs (S on f), c and g; for a linear one s_v (V^2/Hz on f)."""
    v = b.vdd
    for deck, (parts, paths) in EDGE_DECKS.items():
        recs = [(pname, k, r) for pname in paths for k, r in enumerate(edges[pname]["stages"])]
        for sub, kinds in (("held", ("switch",)), ("free", ("linear",))):
            todo = [(p, k, r) for p, k, r in recs if r["kind"] in kinds]
            if not todo:
                continue
            sides = [n for p in paths for n in EDGE_PATHS[p][1]]
            nets = held_nets(paths) if sub == "held" else list(dict.fromkeys(sides))
            first = {}
            for _, _, r in todo:
                for n, x in r["held"].items():
                    first.setdefault(n, x)
            body = [f"vdd vdd 0 {v}", "vpd pd 0 0"]
            if "pfd" in parts:
                body += [b.inst("xb", "bias", {"PD": "pd", "NB": "nb", "PB": "pb", "VDD": "vdd", "VSS": 0}),
                         "cwnb nb 0 10f $ est. wire load", "cwpb pb 0 10f $ est. wire load",
                         f"vct vctrl 0 dc {vctrl:.5f}"] + edge_pump(b, band)
            body += edge_cells(b, parts)
            body += ["* nets held (noiseless sources); the noise current into a held net as a voltage,",
                     "* 1 V per uA (noiseless probes)"]
            for n in nets:
                body += [f"vh_{n} {n} 0 dc {first[n]:.6f} ac 0", f"hs_{n} s_{n} 0 vh_{n} 1e6"]
            ctl = []
            for pname, k, r in todo:
                ctl += [f"alter vh_{n} dc = {x:.6f}" for n, x in r["held"].items() if n in nets]
                n = r["node"]
                src, out = (n, f"s_{n}") if sub == "held" else (nets[0], n)
                ctl += [f"alter @vh_{src}[acmag] = 1", f"noise v({out}) vh_{src} {F_EDGE_NOISE} 1",
                        "setplot noise1", f"write e_{pname}_{k}.raw", "destroy all", f"alter @vh_{src}[acmag] = 0"]
            b.run(b.write(f"edgenoise_{deck}_{sub}", body, "\n".join(ctl), includes=(exposed,)))
    for pname, pe in edges.items():
        for k, r in enumerate(pe["stages"]):
            nm, vals, _ = read_raw(b.dir / f"e_{pname}_{k}.raw")
            f = vals[:, nm.index("frequency")].real
            w, fl = noise_by_group(nm, vals, lambda p: "all")["all"]
            r["f"] = f
            if r["kind"] == "linear":
                r["s_v"] = w + fl
                continue
            onoise = np.abs(vals[:, nm.index("onoise_spectrum")])
            inoise = np.abs(vals[:, nm.index("inoise_spectrum")])
            if not (inoise > 0).all():
                raise NoiseError(f"e_{pname}_{k}.raw: no gain from the holding source of {r['node']}")
            r["s_fl"] = fl / 1e12
            r["s_white"] = float(loglog_interp(np.array([F_WHITE]), f, w / 1e12)[0])
            r["y_abs"] = onoise / inoise / 1e6
            r["c"], r["g"] = capacitance(f, r["y_abs"], F_C1, F_C2)
    return edges


def edge_phase_noise(f, edges, lp):
    """Output phase noise (rad^2/Hz on f) of each source of edge jitter, and the lines to print.
    A path referred to the PFD input reaches the output through the loop's low-pass (1:1 in time
    in band, N times the reference's phase); the I tap buffer's adds at the output directly."""
    out, lines = {}, []
    w0 = 2 * np.pi * F_OUT
    for pname, pe in edges.items():
        var_white = 0.0
        for r in pe["stages"]:
            if r["kind"] == "switch":
                sig, s_t = switching_jitter(f, r["s_white"], loglog_interp(f, r["f"], r["s_fl"]), r["c"],
                                            r["slew"], r["swing"], pe["f_edge"])
                var_white += sig ** 2
                what = f"C {r['c'] * 1e15:.2f} fF, white {r['s_white']:.3g} A2/Hz, sigma {sig * 1e15:.2f} fs"
            else:
                s_grid = linear_node_jitter(r["s_v"], r["slew"])
                s_t = fold(f, r["f"], s_grid, pe["f_edge"])
                sig = math.sqrt(integrate(r["f"], s_grid))
                var_white += sig ** 2
                what = (f"noise {math.sqrt(np.interp(1e6, r['f'], r['s_v'])) * 1e9:.3g} nV/rtHz at 1 MHz, "
                        f"{math.sqrt(integrate(r['f'], r['s_v'])) * 1e3:.3g} mV rms, sigma {sig * 1e15:.2f} fs")
            lines.append(f"# edge {pname} {r['node']} ({r['edge']}, {r['kind']}): slew "
                         f"{r['slew'] * 1e-9:.3g} V/ns, swing {r['swing']:.3f} V, {what}")
            src = EDGE_SOURCE[pname]
            out[src] = out.get(src, 0) + w0 ** 2 * s_t * (lp if pe["to_input"] else 1)
        lines.append(f"edge_{pname}_fs = {math.sqrt(var_white) * 1e15:.4g}")
    return out, lines


# ----------------------------------------------------------------------------- main

def main():
    t_start = time.time()
    b = Bench()
    print("# noise: an ESTIMATE of random jitter from simulated sensitivities (ISF from charge kicks)")
    print("# and device noise (.noise at the cycle's bias points), not a noisy transient: ngspice's")
    print("# devices are silent in transient. Schematic, this corner. The reference buffer, PFD,")
    print("# divider and tap buffers: each stage's noise current at its switching instant (.noise),")
    print("# integrated on its node over its edge, over its slew (edge jitter), an estimate too.")

    band, vctrl, f_mid = find_vctrl(b)
    kick = kicks_run(b, band, vctrl)
    ring = ring_noise(b, band, kick)
    gains = held_run(b, band, kick)
    v2i = v2i_noise(b, band, vctrl, kick, gains)
    filt = filter_noise(b, band, vctrl)
    pump = pump_noise(b, band, vctrl)
    t_on = pfd_pulse(b, band, vctrl)
    exposed = b.expose()
    edges = edges_noise(b, band, vctrl, edges_run(b, band, vctrl, exposed), exposed)
    report(b, band, vctrl, f_mid, kick, gains, ring, v2i, filt, pump, t_on, edges)
    print(f"bench_wall_s = {time.time() - t_start:.0f}")
    return 0


def report(b, band, vctrl, f_mid, kick, gains, ring, v2i, filt, pump, t_on, edges):
    """Each source through its transfer function, integrated; prints the figures, writes the curve."""
    f_r, white_r, flick_r, shared_r = ring
    f_v, g_v, kvco_gains = v2i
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
    for grp in ("v2i", "bias", "vref", "vreg", "other"):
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
    # the edge-setting stages: reference buffer, PFD, divider and its clock buffer, I tap buffer
    edge_out, edge_lines = edge_phase_noise(f, edges, lp)
    out.update(edge_out)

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
          ("kvco_mhzv", kvco / 1e6), ("kvco_gains_mhzv", kvco_gains / 1e6),
          ("k_vp_mhzv", gains["vp"] / 1e6), ("k_vpb_mhzv", gains["vpb"] / 1e6),
          *([("k_vreg_mhzv", gains["sup"] / 1e6), ("vreg_v", kick["means"]["sup"])] if b.has_vreg else []),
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
    for ln in edge_lines:
        print(ln)
    print("# left out: the reference's own noise (outside the IP), and the noise of the tap buffers'")
    print("# duty correctors (their OTAs and reference divider; their outputs VC, VCC and mirror")
    print("# nodes OX, QX are held in the edges' .noise)")
    for name in ("find", "curve", "kicks", "held", "edges"):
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
