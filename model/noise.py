#!/usr/bin/env python3
"""noise: random-jitter estimate of the Alaquad loop at one corner (specification, section 9, row jitter).

This is an ESTIMATE from simulated sensitivities and device noise, not random jitter from a
noisy transient: ngspice has no periodic noise analysis and its devices are silent in
transient. Each source is found where it enters, put through its transfer function, and the
output phase noise is integrated from 10 kHz to 25 MHz.

Run by the sign-off tool from the project root, once per corner, with SIGNOFF_HEADER (the
corner's models), SIGNOFF_NETLIST (the listed cells), SIGNOFF_DIR (this run's folder) and
SIGNOFF_VDD. Every figure comes from this run's own simulations of the schematic:

1. find, curve (transients): bias, vref, v2i, csa_ring and four tap buffers (tapbuf on S1 and S3,
   tapbuf_tap on S2 and S4, as in the top) loaded as in the loop (150 fF on I and Q, the
   divider's estimated load on S2 and S4), VCTRL held. Each band at VCTRL 0.3 and 1.3 V; the
   band whose range covers 750 MHz nearest its middle; then that band at five levels, and VCTRL
   for 750 MHz interpolated.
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
7. pfd (transient): REF_IN through 50 ohm (100 ps edges) into the reference buffer, FB_IN alike
   into a copy of it (a bench driver, so that FB reaches the PFD with REF, as in lock), the PFD
   with the pump as its load: t_on, and the waveforms of every held node of the reference
   buffer, PFD and pump (below) around the last reference edge.
8. edges (transient): the circuit of 1 at that VCTRL, with the divider (N = 15) on the S2
   buffer's CK and a PFD (held in reset) as FB's load, 200 steps a cycle, kept from 36 ns: the
   I buffer's rising OUTP, the divider's last FB edge and the S2 buffer's CK edge that clocks it.
9. pfdnoise, edgenoise (.noise at held points): the edges' blocks with every held node (each
   node that drives a gate, and each port net; stack nodes stay free, so a stack's devices all
   add to the node they drive) fixed at its value at an instant of the transient. For each edge
   node, at four instants of its hold before the edge (from its last edge the other way to
   this one's start) and at its crossing, .noise gives its short-circuit noise current
   (white W and 1/f part, from S = W + K/f fitted up to 10 GHz) and, from the gain to that
   output, its admittance G + j w C. The nodes of each edge: the reference buffer's two stages
   to REF's rising edge; the PFD's paths to the pump's switches on REF's and FB's rising edges
   and on the reset's falling edges (each side's own part: the reset's common part moves UP and
   DN alike and its charge cancels; the two complementary switch gates weighted by their slews,
   as the switch changes over where their difference crosses zero); the divider's clock buffer,
   retiming flop and FB driver from CK; and the S2 and I tap buffers' nodes found from the
   netlist: those in the output's fan-in (through channels and passives to gates, not through
   the inputs) that swing over a quarter of VDD and cross their middle between the input's
   crossing and the output edge. No tap-buffer node is named, so another buffer drops in; a
   node that switches there but does not set the edge (a cross-coupled other chain) is counted
   too, which overstates.

Equations (one-sided spectra; f offset frequency, w = 2 pi f, f0 = 750 MHz):
    ring, white     S_phi,vco(f) = Nn <h^2 S_w> / w^2
    ring, flicker   S_phi,vco(f) = Nn sum_dev <h sqrt(S_fl,dev(f))>^2 / w^2   (<> over the cycle)
    ring, shared    S_phi,vco(f) = Nn^2 sum_dev <h sqrt(S_dev(f))>^2 / w^2    (a bias inside the ring)
    VP, VPB path    S_phi,vco(f) = S_fn(f) / f^2                     (S_fn in Hz^2/Hz)
    VCTRL noise     S_phi,vco(f) = Kvco^2 S_v(f) / f^2
    VCO-internal    S_phi,out = S_phi,vco |1 / (1 + G)|^2
    pump current    S_phi,out = (d S_i,w + d^2 S_i,fl) (2 pi N / Icp)^2 |G / (1 + G)|^2, d = t_on / T_ref
    edge node       over each part k of its hold and then over the edge (tau, from the edge's
                    start to its crossing), with that instant's W, G, C:
                    var <- var e^(-2 G dt / C) + W / (4 G C) (1 - e^(-2 G dt / C))
                    from 0 after its last edge when it swings to the rails (driven there);
                    periodic, var / (1 - e^(-2 sum G dt / C)), when it does not (an AC-coupled
                    input: its stationary kT/C); sigma_t = sqrt(var) / slew (edge_jitter)
    edge path       S_t(f) = sum_nodes w^2 (2 sigma_t^2 / f_e + S_fl,x(f) (m / slew)^2), white
                    from edge to edge and sampled once an edge (f_e = 50 MHz at the PFD, 750 MHz
                    on the output), m the volts a steady ampere leaves at the crossing
    edge, at PFD    S_phi,out = (2 pi f0)^2 S_t |G / (1 + G)|^2   (refbuf, pfd, div, divclk)
    edge, output    S_phi,out = (2 pi f0)^2 S_t                   (tapbuf: the I buffer, after the loop)
    G(f) = Icp Kvco Z(f) / (N j w)                                   (Kvco in Hz/V)
    jitter_ps = sqrt(integral of S_phi,out from 10 kHz to 25 MHz) / (2 pi f0)
Nn = 8: the ring's eight nodes are alike, one stage (45 deg) apart, their own devices independent.
Left out, and printed as such: the reference's own noise (outside the IP), the tap buffers'
correctors' own noise (slow: it steers the chains within the correctors' bandwidth; their nodes
are held in the edges' .noise), and supply and substrate noise. The Q buffer is the I buffer's
copy; its jitter is not added to I's.

Prints `name = number` lines, among them jitter_ps and each source's share (ring_ps, pump_ps,
rfilter_ps, v2i_ps, bias_ps, vref_ps when vref is a cell, refbuf_ps, pfd_ps, div_ps, divclk_ps,
tapbuf_ps, and edges_ps for the last five together), each edge path's white rms per edge
(edge_PATH_fs) and its white phase-noise level (PATH_floor_dbc_hz, in band where the loop
tracks), a comment line for each edge node, the runs' steps and wall time, and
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
# The edges' jitter (reference buffer, PFD, divider, tap buffers)
F_EDGE_NOISE = "dec 5 1k 10g"    # the held nodes' .noise sweeps (the white level and |Y| up to GHz)
F_WHITE = (1e8, 1e10)            # a held node's white noise: W + K / f fitted here
F_Y = (2e8, 1e10)                # a held node's G and C: |Y| fitted here
EDGE_START = 0.05                # an edge starts where its node moves at 5 % of its crossing's slew
EDGE_TOL = 20e-12                # a stage may cross its middle this much after its input does
HOLD_POINTS = 4                  # instants that stand for an edge node's hold before the edge
RAIL_SWING = 0.8                 # a node that swings this share of VDD is driven to its rails
SWING_MIN = 0.25                 # a tap-buffer node takes part in its output edge when it swings this
#                                  share of VDD or more (the averaging and corrector nodes do not)
GUARD = 0.15                     # ... and crosses its middle after the input's crossing less this
#                                  share of a period (an AC-coupled input crosses with the ring's node)
T_EDGES = 36e-9                  # edges run: the ring, its buffers and the divider settle until here
T_EDGES_STOP = 66e-9             # and it is kept until here: one FB period and more
EDGE_STEPS_PER_CYCLE = 200       # its step bound a VCO cycle, as the kicks run
N_BITS = (1, 1, 1, 1, 0)         # N0..N4 for N = 15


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


# ----------------------------------------------------------------------------- edge jitter

def parse_subckts(text):
    """{name: {"ports": [...], "lines": [[tokens], ...]}} of every .subckt of a netlist, lower case,
    continuation lines joined and comments (* lines, $ tails) dropped. Fails on an unclosed or
    nested definition."""
    text = re.sub(r"\n\+", " ", text)
    out, cur = {}, None
    for raw in text.splitlines():
        ln = raw.split("$")[0].strip().lower()
        if not ln or ln.startswith("*"):
            continue
        tok = ln.split()
        if tok[0] == ".subckt":
            if cur is not None or len(tok) < 2:
                raise NoiseError(f"a .subckt line inside {cur['name'] if cur else '?'} or without a name")
            cur = {"name": tok[1], "ports": [t for t in tok[2:] if "=" not in t], "lines": []}
        elif tok[0] == ".ends":
            if cur is None:
                raise NoiseError(".ends without .subckt")
            out[cur.pop("name")] = cur
            cur = None
        elif cur is not None:
            cur["lines"].append(tok)
    if cur is not None:
        raise NoiseError(f".subckt {cur['name']} has no .ends")
    return out


def flatten_cell(subckts, cell, nets, prefix):
    """The devices of an instance of `cell`, flattened: [{"pins", "gate", "channel"}], nodes named
    as ngspice names them: a port as the net it is connected to (nets, in port order), an internal
    node as PREFIX.NODE (PREFIX.SUB.NODE inside a nested cell of the netlist). Kit devices (models
    not defined in the netlist) are leaves: a *fet* has pins d g s b, its gate g and its channel
    d, s; other kit devices and resistors, capacitors and diodes join their first two pins. Any
    other element (a source, a controlled source, a behavioural or digital element) fails: the
    bench can only hold a transistor circuit."""
    sub = subckts.get(cell)
    if sub is None:
        raise NoiseError(f"cell {cell} is not in the netlist")
    if len(nets) != len(sub["ports"]):
        raise NoiseError(f"{cell}: {len(nets)} nets for {len(sub['ports'])} ports")
    pmap = dict(zip(sub["ports"], [str(n).lower() for n in nets]))

    def name(n):
        if n in pmap:
            return pmap[n]
        return "0" if n in ("0", "gnd") else f"{prefix}.{n}"

    out = []
    for tok in sub["lines"]:
        kind = tok[0][0]
        if kind == ".":
            raise NoiseError(f"{cell}: a {tok[0]} line inside the cell (not handled here)")
        if kind == "x":
            args = [t for t in tok[1:] if "=" not in t]
            if len(args) < 3:
                raise NoiseError(f"{cell}: instance {tok[0]} has fewer than two pins")
            model, pins = args[-1], [name(p) for p in args[:-1]]
            if model in subckts:
                out += flatten_cell(subckts, model, pins, f"{prefix}.{tok[0]}")
                continue
            if "fet" in model:
                if len(pins) != 4:
                    raise NoiseError(f"{cell}: transistor {tok[0]} has {len(pins)} pins, not 4")
                out.append({"pins": pins, "gate": pins[1], "channel": [pins[0], pins[2]]})
            else:
                out.append({"pins": pins, "gate": None, "channel": pins[:2]})
        elif kind == "m":
            pins = [name(p) for p in tok[1:5]]
            out.append({"pins": pins, "gate": pins[1], "channel": [pins[0], pins[2]]})
        elif kind in "rcld":
            pins = [name(p) for p in tok[1:3]]
            out.append({"pins": pins, "gate": None, "channel": pins})
        else:
            raise NoiseError(f"{cell}: element {tok[0]} is not a transistor, resistor, capacitor or diode")
    return out


def cell_nodes(subckts, cell, nets, prefix):
    """{node: True when it drives a transistor's gate} of an instance (see flatten_cell)."""
    out = {}
    for d in flatten_cell(subckts, cell, nets, prefix):
        for n in d["pins"]:
            out[n] = out.get(n, False) or n == d["gate"]
    return out


def fan_in(devices, out, stop):
    """The nodes that can move node `out`: from it, through every device whose channel (or
    passive pin) touches a node already found, to that device's gate and its other channel pin;
    nodes in `stop` (supplies, static controls, the block's inputs) are found but not gone
    through. A chain that does not lead to `out` (a buffer's other output) stays out."""
    found, todo = {out}, [out]
    while todo:
        n = todo.pop()
        if n in stop:
            continue
        for d in devices:
            if n in d["channel"]:
                for m in d["channel"] + ([d["gate"]] if d["gate"] else []):
                    if m not in found:
                        found.add(m)
                        todo.append(m)
    return found


def held_set(nodes, static):
    """The nodes a held deck fixes: those that drive a gate, and every port net, less ground and
    the nets that static sources drive. Nodes that only join channels (inside a stack) stay free:
    the stack's devices then all add to the noise current of the node they drive."""
    return sorted(n for n, g in nodes.items() if (g or "." not in n) and n != "0" and n not in static)


def node_level(t, v, t0, t1):
    """(level, swing) of a node over [t0, t1]: the middle of its range, and the range."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 3:
        raise NoiseError(f"no samples between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    lo, hi = float(v[m].min()), float(v[m].max())
    return 0.5 * (lo + hi), hi - lo


def edge_shape(t, v, t_x, level, swing, edge, slew_band=0.1, start=EDGE_START):
    """Slew at the crossing t_x (a line through the samples within slew_band of the swing around
    the level, the crossing's two neighbours at least), the edge's start t_r (the last sample
    before t_x where the node moves its way at under `start` of that slew: a droop, a glitch
    or a slow tail before it is no part of the edge) and the previous crossing the other way
    t_p (the start of the hold before the edge; the record's start when there is none)."""
    i = int(np.searchsorted(t, t_x))
    if not 0 < i < t.size:
        raise NoiseError(f"crossing at {t_x * 1e9:.4f} ns outside the record")
    lo, hi = i - 1, i
    while lo > 0 and abs(v[lo - 1] - level) <= slew_band * swing:
        lo -= 1
    while hi + 1 < t.size and abs(v[hi + 1] - level) <= slew_band * swing:
        hi += 1
    tt, vv = t[lo:hi + 1], v[lo:hi + 1]
    slope = np.polyfit(tt - t_x, vv, 1)[0] if tt.size >= 3 else (vv[-1] - vv[0]) / (tt[-1] - tt[0])
    if (slope > 0) != (edge == "rise") or slope == 0:
        raise NoiseError(f"the {edge} at {t_x * 1e9:.4f} ns has a slope of the other sign")
    other = crossings(t, v, level, edge="fall" if edge == "rise" else "rise")
    other = other[other < t_x]
    t_p = float(other[-1]) if other.size else float(t[0])
    k = np.nonzero((t >= t_p) & (t < t_x))[0]
    if k.size < 2:
        raise NoiseError(f"too few samples before the {edge} at {t_x * 1e9:.4f} ns")
    d = np.diff(v[k[0]:k[-1] + 2]) / np.diff(t[k[0]:k[-1] + 2]) * np.sign(slope)   # the edge's way
    slow = np.nonzero(d < start * abs(slope))[0]
    t_r = float(t[k[0] + slow[-1] + 1]) if slow.size else t_p
    return float(abs(slope)), min(t_r, t_x - 1e-15), t_p


def measure_edge(t, waves, node, edge, t_x, window):
    """One node's edge: level and swing over window (t0, t1), slew, start and hold."""
    level, swing = node_level(t, waves[node], *window)
    slew, t_r, t_p = edge_shape(t, waves[node], t_x, level, swing, edge)
    return dict(node=node, edge=edge, t=t_x, level=level, swing=swing, slew=slew, t_r=t_r, t_p=t_p,
                tau=t_x - t_r, hold=t_r - t_p)


def walk_back(t, waves, chain, t_end, window, tol=EDGE_TOL):
    """A chain of stages [(node, edge), ...], input first: the output's last edge of its direction
    before t_end, then each earlier node's last edge of its direction before the crossing of the
    node after it (tol later at most: a skewed stage may cross its middle a little after its
    input). window (t0, t1): where each node's level and swing are taken. Returns the edges in
    chain order."""
    if not chain:
        raise NoiseError("walk_back: empty chain")
    out, t_next = [], t_end
    for node, edge in reversed(chain):
        if node not in waves:
            raise NoiseError(f"no waveform for node {node}")
        level, swing = node_level(t, waves[node], *window)
        if swing < 0.1:
            raise NoiseError(f"node {node} swings {swing * 1e3:.0f} mV only: not an edge")
        x = crossings(t, waves[node], level, edge=edge, hysteresis=0.2 * swing)
        x = x[x < t_next + (tol if out else 0.0)]
        if x.size == 0:
            raise NoiseError(f"no {edge} of {node} before {t_next * 1e9:.4f} ns")
        out.append(measure_edge(t, waves, node, edge, float(x[-1]), window))
        t_next = out[-1]["t"]
    return out[::-1]


def auto_chain(t, waves, candidates, t_in, t_out, window, swing_min, guard):
    """The edges of a block whose nodes are not named: every candidate node that swings at least
    swing_min over window and crosses its middle (either way) between t_in - guard and t_out, its
    last such crossing. Counting a node that switches there but does not lead to the output edge
    overstates the jitter; a node left out understates it (the report lists the nodes)."""
    out = []
    for node in candidates:
        if node not in waves:
            raise NoiseError(f"no waveform for node {node}")
        level, swing = node_level(t, waves[node], *window)
        if swing < swing_min:
            continue
        best = None
        for edge in ("rise", "fall"):
            x = crossings(t, waves[node], level, edge=edge, hysteresis=0.2 * swing)
            x = x[(x >= t_in - guard) & (x <= t_out + 1e-15)]
            if x.size and (best is None or x[-1] > best[0]):
                best = (float(x[-1]), edge)
        if best is not None:
            out.append(measure_edge(t, waves, node, best[1], best[0], window))
    if not out:
        raise NoiseError("no node of the block switches before its output edge")
    return sorted(out, key=lambda e: e["t"])


def held_variance(s, g, c, dt):
    """Variance (V^2) of a node's voltage after a white noise current s (A^2/Hz, one-sided) has
    acted for dt on its capacitance c against its conductance g, from no noise:
    s / (4 g c) (1 - exp(-2 g dt / c)). While g dt / c is small, the current integrated on C,
    s dt / (2 c^2); after many time constants, the stationary s / (4 g c) (kT/C for a resistor)."""
    if not (c > 0 and g >= 0 and s >= 0 and dt >= 0):
        raise NoiseError("held_variance: a capacitance that is not positive, or a negative value")
    x = 2 * g * dt / c
    span = dt if x < 1e-9 else -math.expm1(-x) * c / (2 * g)
    return s * span / (2 * c * c)


def _relax(g, c, dt):
    """(exp(-g dt / c), (1 - exp(-g dt / c)) / g): a node's decay over dt, and the voltage that a
    steady current of 1 A leaves on it (dt / c while g dt / c is small)."""
    y = g * dt / c
    k = 1.0 if y < 1e-9 else -math.expm1(-y) / y
    return math.exp(-y), dt * k / c


def edge_jitter(edge, holds, cross, f, f_edge, vdd):
    """Edge-time noise of one node from its noise and admittance held at instants of its cycle.

    holds: dicts (s_w: white noise current, A^2/Hz; g, c: the node's conductance and capacitance)
    at the middles of equal parts of the hold before the edge (from t_p, its last edge the other
    way, to t_r, this edge's start); cross: the same and s_fl, the 1/f part at f, at its crossing
    t_x, which stand for the edge (tau = t_x - t_r). Over each part the node relaxes (exp(-g dt/c))
    and gathers held_variance(s_w, g, c, dt). A node that swings to the rails (RAIL_SWING of vdd)
    is driven there and starts its hold afresh at t_p. A node that stays between them (an
    AC-coupled input on its resistor) is never reset: its variance is periodic, the fixed point
    var / (1 - exp(-2 sum g dt / c)) over the hold and the edge, which is its stationary
    s / (4 g c) when its noise and conductance do not change. The crossing moves by the voltage
    over the slew: white from edge to edge, sampled once an edge, S_t = 2 sigma^2 / f_edge
    one-sided up to f_edge / 2. A slow (1/f) current i at the crossing moves the node by i m, m
    the volts that a steady ampere leaves over the same parts. Returns (sigma in s, S_t(f) in
    s^2/Hz)."""
    f = np.asarray(f, dtype=float)
    if not (edge["slew"] > 0 and edge["tau"] > 0 and edge["hold"] >= 0 and f_edge > 0 and vdd > 0 and holds):
        raise NoiseError(f"edge of {edge['node']}: slew, duration, hold or supply not positive, or no hold point")
    if f.max() > f_edge / 2 * (1 + 1e-9):
        raise NoiseError("edge_jitter: offsets above half the edge rate")
    segs = [(h, edge["hold"] / len(holds)) for h in holds] + [(cross, edge["tau"])]
    var, m, keep = 0.0, 0.0, 1.0
    for p, dt in segs:
        if not (p["c"] > 0 and p["g"] >= 0 and p["s_w"] >= 0):
            raise NoiseError(f"edge of {edge['node']}: a capacitance that is not positive, or a negative value")
        e, v = _relax(p["g"], p["c"], dt)
        var = var * e * e + held_variance(p["s_w"], p["g"], p["c"], dt)
        m = m * e + v
        keep *= e
    if edge["swing"] < RAIL_SWING * vdd:
        if 1 - keep * keep < 1e-6:
            raise NoiseError(f"node {edge['node']} is neither driven nor loaded: its noise has no bound")
        var /= 1 - keep * keep
        m /= 1 - keep
    sigma = math.sqrt(var) / edge["slew"]
    s_fl = np.broadcast_to(np.asarray(cross["s_fl"], dtype=float), f.shape)
    if (s_fl < 0).any():
        raise NoiseError("edge_jitter: negative flicker noise")
    return sigma, 2 * sigma ** 2 / f_edge + s_fl * (m / edge["slew"]) ** 2


def node_admittance(f, y_abs, band=F_Y):
    """(G, C) of a held node from |Y(f)| = |G + j 2 pi f C|, a least-squares line of |Y|^2 against
    (2 pi f)^2 over band. Fails when |Y| does not rise as a capacitance's would."""
    f = np.asarray(f, dtype=float)
    y_abs = np.asarray(y_abs, dtype=float)
    m = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9)) & np.isfinite(y_abs)
    if m.sum() < 2:
        raise NoiseError("node_admittance: fewer than two frequencies in the band")
    w2 = (2 * np.pi * f[m]) ** 2
    y2 = y_abs[m] ** 2
    a = np.column_stack([np.ones(m.sum()), w2 / w2.max()]) / y2[:, None]    # scaled, relative errors
    (g2, c2), *_ = np.linalg.lstsq(a, np.ones(m.sum()), rcond=None)
    if not c2 > 1e-4 * y2.max():                 # (w C)^2 at the band's top: 1 % of |Y| there at least
        raise NoiseError("node_admittance: |Y| does not rise with frequency (not a capacitive node)")
    c2 /= w2.max()
    fit = np.sqrt(np.maximum(g2 + c2 * w2, 0))
    if np.max(np.abs(fit / y_abs[m] - 1)) > 0.2:
        raise NoiseError("node_admittance: |Y| is not that of a G and a C (fit off by over 20 %)")
    return math.sqrt(max(g2, 0.0)), math.sqrt(c2)


def white_and_flicker(f, s, band=F_WHITE):
    """A noise spectrum split into its white level and its 1/f part: S = W + K / f fitted over band
    (relative errors; short devices' 1/f reaches hundreds of MHz, so the band reaches GHz). The
    1/f part is what stays of S over W at every frequency (zero where under it)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if not np.isfinite(s).all() or (s <= 0).any():
        raise NoiseError("white_and_flicker: a spectrum that is not finite and positive")
    m = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if m.sum() < 3:
        raise NoiseError("white_and_flicker: fewer than three frequencies in the band")
    a = np.column_stack([np.ones(m.sum()), band[0] / f[m]]) / s[m][:, None]
    (w, k), *_ = np.linalg.lstsq(a, np.ones(m.sum()), rcond=None)
    fit = max(w, 0.0) + max(k, 0.0) * band[0] / f[m]
    if not w > 0 or np.max(np.abs(fit / s[m] - 1)) > 0.25:
        # not white plus 1/f: a node that no device drives, whose little noise rises with
        # frequency above a plateau (a neighbour's noise through a capacitance, which leaves no
        # charge on the node): the plateau, the least from 100 kHz up, as its white level
        w = float(s[f >= 1e5].min())
    return float(w), np.maximum(s - w, 0.0)


def switch_weights(slew_a, slew_b):
    """A differential switch driven by two complementary edges changes over when their difference
    crosses zero: t = (s_a t_a + s_b t_b) / (s_a + s_b). The weight of each edge's time."""
    if not (slew_a > 0 and slew_b > 0):
        raise NoiseError("switch_weights: slews must be positive")
    return slew_a / (slew_a + slew_b), slew_b / (slew_a + slew_b)


def edge_phase_noise(s_t, g=None, f0=F_OUT):
    """Output phase noise (rad^2/Hz) of an edge-time noise S_t (s^2/Hz): at the PFD's input
    (g, the open-loop gain G(f), given) a time error is one of the output where the loop tracks,
    (2 pi f0)^2 S_t |G / (1 + G)|^2; on the output itself (g None), (2 pi f0)^2 S_t."""
    s_t = np.asarray(s_t, dtype=float)
    h = 1.0 if g is None else np.abs(np.asarray(g) / (1 + np.asarray(g))) ** 2
    return (2 * np.pi * f0) ** 2 * s_t * h


def path_spectrum(items, f):
    """Edge-time spectrum of a path: items [(weight, S_t(f))], the nodes independent:
    sum of weight^2 S_t."""
    return sum(w * w * np.asarray(s, dtype=float) for w, s in items) + np.zeros(np.asarray(f).size)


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
        for cell in ("bias", "v2i", "csa_ring", "tapbuf", "cp", "lpf", "pfd", "refbuf", "div"):
            if cell not in self.ports:
                raise NoiseError(f"cell {cell} is not in {self.netlist} (the noise bench's cell list must hold it)")
        self.subckts = parse_subckts(Path(self.netlist).read_text())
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
    # from that (alaquad/tapbuf_start.py). S2's and S4's are tapbuf_tap, as in the top (the chains
    # alone, no sensor or corrector): only their chains' nodes are set.
    RING_START = {"xti": True, "xtq": True, "xt2": False, "xt4": False}
    TAP_ONLY = ("xt2", "xt4")
    CELL = {"xti": "tapbuf", "xtq": "tapbuf", "xt2": "tapbuf_tap", "xt4": "tapbuf_tap"}

    # the four tap buffers: (INP, INN, OUTP, OUTN) nets
    BUFFERS = {"xti": ("s1p", "s1n", "ip", "in"), "xtq": ("s3p", "s3n", "qp", "qn"),
               "xt2": ("s2p", "s2n", "ck", "ckb"), "xt4": ("s4p", "s4n", "ck4", "ck4b")}
    BUFFER_LOADS = {"ip": "cli ip 0 150f $ spine", "in": "clib in 0 150f $ spine", "qp": "clq qp 0 150f $ spine",
                    "qn": "clqb qn 0 150f $ spine",
                    "ck": "cck ck 0 10f $ divider input and wire (est., as the top's replica loads)",
                    "ckb": "cckb ckb 0 10f $ replica of the divider load", "ck4": "cck4 ck4 0 10f $ replica",
                    "ck4b": "cck4b ck4b 0 10f $ replica"}

    def buffer_nets(self, name):
        """The port nets of tap buffer `name` (mid trim 10000, power-down and SETTLE low)."""
        ip, inn, op, on = self.BUFFERS[name]
        return {"INP": ip, "INN": inn, "OUTP": op, "OUTN": on, "TRIM0": "t0", "TRIM1": "t0", "TRIM2": "t0",
                "TRIM3": "t0", "TRIM4": "t1", "HALF": "t0", "PD": "pd", "SETTLE": "settle", "VDD": "vdd",
                "VSS": 0}

    def buffers(self, divider=False):
        """Four tap buffers at mid trim (10000), loaded as in the loop, started from RING_START.
        divider: the deck holds the divider itself on CK, so CK carries only its wire (4 fF, as the
        top's cw_ck) instead of the estimate of the divider's input."""
        v = self.vdd
        lines = [f"vt1 t1 0 {v}", "vt0 t0 0 0"]
        for name in self.BUFFERS:
            lines.append(self.inst(name, self.CELL[name], self.buffer_nets(name)))
        loads = dict(self.BUFFER_LOADS)
        if divider:
            loads["ck"] = "cck ck 0 4f $ wire to the divider (the divider is in the deck)"
        lines += list(loads.values())
        lines.append(start_ic(self.RING_START, os.environ.get("SIGNOFF_CORNER", "tt"), v,
                              taps=self.TAP_ONLY))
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
        m = re.findall(r"^Transient timepoints = (\d+)", text, re.M) or m    # rusage: every step, stored or not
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


# The PFD's edge paths (node names of spice/pfd.spice, instance xpfd; the reference buffer xrb).
# Each edge that steers the pump: its trigger, and the two branches that drive the pump's
# complementary switch gates (input first). The reset's common part (RST0, RD, RST) moves UP's
# and DN's falling edges alike, so its charge cancels; only each side's own part is counted.
PFD_EDGES = {
    "up_rise": (("ref", "rise"),
                [[("xpfd.y_u", "fall"), ("xpfd.t_u", "fall"), ("up", "rise")],
                 [("xpfd.y_u", "fall"), ("xpfd.q_u", "rise"), ("upb", "fall")]]),
    "up_fall": (("xpfd.rst", "rise"),
                [[("xpfd.x_u", "fall"), ("xpfd.y_u", "rise"), ("xpfd.t_u", "rise"), ("up", "fall")],
                 [("xpfd.x_u", "fall"), ("xpfd.y_u", "rise"), ("xpfd.q_u", "fall"), ("upb", "rise")]]),
    "dn_rise": (("fb", "rise"),
                [[("xpfd.y_d", "fall"), ("xpfd.t_d", "fall"), ("dn", "rise")],
                 [("xpfd.y_d", "fall"), ("xpfd.q_d", "rise"), ("dnb", "fall")]]),
    "dn_fall": (("xpfd.rst", "rise"),
                [[("xpfd.x_d", "fall"), ("xpfd.y_d", "rise"), ("xpfd.t_d", "rise"), ("dn", "fall")],
                 [("xpfd.x_d", "fall"), ("xpfd.y_d", "rise"), ("xpfd.q_d", "fall"), ("dnb", "rise")]]),
}
REFBUF_PATH = [("xrb.n1", "fall"), ("ref", "rise")]
# The divider's FB edge: the S2 buffer's CK, the clock buffer, the retiming flop's output and the
# FB driver (node names of spice/div.spice, instance xdiv).
DIV_PATH = [("ck", "rise"), ("xdiv.ckb", "fall"), ("xdiv.cki", "rise"), ("xdiv.fbz", "fall"), ("fb", "rise")]


class Held:
    """The held decks of one transient: its blocks with every held node (held_set) fixed by a
    source at its value at an instant of the transient. For each probed node and instant, .noise
    gives the node's short-circuit noise current (the output, the current in its source) and,
    from the gain to that output from its source, its admittance |Y|."""

    def __init__(self, b, blocks, static, loads):
        self.b, self.blocks, self.static, self.loads = b, blocks, static, loads
        nodes = {}
        for inst, cell, nets in blocks:
            pins = [nets[p.upper()] for p in b.ports[cell]]
            for n, g in cell_nodes(b.subckts, cell, pins, inst).items():
                nodes[n] = nodes.get(n, False) or g
        self.held = held_set(nodes, static)
        self.index = {n: i for i, n in enumerate(self.held)}

    def saves(self, name):
        """wrdata lines for the transient: every held node, forty vectors a file."""
        files, lines = [], []
        for k in range(0, len(self.held), 40):
            files.append(f"{name}_{k // 40}.txt")
            lines.append(f"wrdata {files[-1]} " + " ".join(f"v({n})" for n in self.held[k:k + 40]))
        return files, lines

    def read(self, files, t_stop):
        """The transient's waveforms {node: v} and its time, from the files of saves()."""
        t, waves = None, {}
        for fn in files:
            w = read_wrdata(self.b.dir / fn, expect_stop=t_stop)
            if t is None:
                t = w["time"]
            elif w["time"].shape != t.shape or not np.allclose(w["time"], t, rtol=0, atol=1e-18):
                raise NoiseError(f"{fn}: its time points differ from {files[0]}'s")
            waves.update({k[2:-1]: val for k, val in w.items() if k.startswith("v(")})
        missing = [n for n in self.held if n not in waves]
        if missing:
            raise NoiseError(f"held nodes not recorded: {', '.join(missing[:5])}")
        return t, waves

    def noise(self, name, probes, t, waves, f):
        """probes: [(node, instant)]. Returns, for each, dict(s_w, s_fl (on f), g, c)."""
        b = self.b
        for n, _ in probes:
            if n not in self.index:
                raise NoiseError(f"probed node {n} is not held")
        body = [f"vst_{k} {k} 0 {v:.6g}" for k, v in self.static.items() if k != "0"]
        body += [b.inst(inst, cell, nets) for inst, cell, nets in self.blocks] + list(self.loads)
        at = {}
        for n, tx in probes:
            at.setdefault(tx, {m: float(np.interp(tx, t, waves[m])) for m in self.held})
        first = at[probes[0][1]]
        body.append("* every held node at its value at an instant of the transient (noiseless probes)")
        for n, i in self.index.items():
            body += [f"vh{i} hn{i} 0 dc {first[n]:.6f} ac 0", f"vs{i} hn{i} {n} 0"]
        for i in sorted({self.index[n] for n, _ in probes}):
            body.append(f"hs{i} sn{i} 0 vs{i} 1e6")
        ctl, cur = [], None
        for j, (n, tx) in enumerate(probes):
            if tx != cur:
                ctl += [f"alter vh{i} dc = {at[tx][m]:.6f}" for m, i in self.index.items()]
                cur = tx
            i = self.index[n]
            ctl += [f"alter @vh{i}[acmag] = 1", f"noise v(sn{i}) vh{i} {F_EDGE_NOISE}", "setplot noise1",
                    f"write {name}_{j}.raw onoise_spectrum inoise_spectrum", "destroy all",
                    f"alter @vh{i}[acmag] = 0"]
        b.run(b.write(name, body, "\n".join(ctl)))
        out = []
        for j in range(len(probes)):
            nm, vals, _ = read_raw(b.dir / f"{name}_{j}.raw")
            fr = vals[:, nm.index("frequency")].real
            on = np.abs(vals[:, nm.index("onoise_spectrum")])
            inn = np.abs(vals[:, nm.index("inoise_spectrum")])
            if (on <= 0).any() or (inn <= 0).any():
                raise NoiseError(f"{name}_{j}.raw: a node with no noise or no gain ({probes[j][0]})")
            s_i = (on / 1e6) ** 2                                    # 1 V per uA
            s_w, s_fl = white_and_flicker(fr, s_i)
            g, c = node_admittance(fr, on / inn / 1e6)
            out.append(dict(s_w=s_w, s_fl=loglog_interp(f, fr, s_fl), g=g, c=c))
        return out


def hold_points(e, n=HOLD_POINTS):
    """The instants that stand for an edge's hold: the middles of n equal parts of [t_p, t_r]."""
    return [e["t_p"] + (k + 0.5) / n * (e["t_r"] - e["t_p"]) for k in range(n)]


def edge_noise(held, name, t, waves, groups, f):
    """Jitter of edges: groups {source: (f_edge, [(weight, edge), ...])}. Each edge's node is held
    at HOLD_POINTS instants of its hold and at its crossing (one .noise deck for all). Returns
    {source: (sigma_white, S_t)} and the lines that report each node."""
    probes, seen = [], {}
    for _, items in groups.values():
        for _, e in items:
            for tx in hold_points(e) + [e["t"]]:
                if (e["node"], tx) not in seen:
                    seen[(e["node"], tx)] = len(probes)
                    probes.append((e["node"], tx))
    res = held.noise(name, probes, t, waves, f)
    out, notes = {}, []
    for src, (f_edge, items) in groups.items():
        var, parts = 0.0, []
        for w, e in items:
            holds = [res[seen[(e["node"], th)]] for th in hold_points(e)]
            cross = res[seen[(e["node"], e["t"])]]
            sigma, s_t = edge_jitter(e, holds, cross, f, f_edge, held.b.vdd)
            var += (w * sigma) ** 2
            parts.append((w, s_t))
            notes.append(f"# edge {src} {e['node']} {e['edge']}: weight {w:.2f}, slew {e['slew'] * 1e-9:.2f} V/ns, "
                         f"swing {e['swing']:.2f} V, start {e['tau'] * 1e12:.1f} ps before, "
                         f"held {e['hold'] * 1e9:.2f} ns, C {cross['c'] * 1e15:.2f} fF, G {cross['g'] * 1e6:.1f} uS, "
                         f"white {cross['s_w']:.3g} A2/Hz, sigma {sigma * 1e15:.1f} fs")
        out[src] = (math.sqrt(var), path_spectrum(parts, f))
    return out, notes


def branch_edges(t, waves, trigger, branches, window):
    """One PFD edge: each branch walked back from its output's first edge after the trigger's last
    (or first after t_after) edge; the weight of each node the sum of its branches' switch weights."""
    walks = []
    for br in branches:
        node, edge = br[-1]
        lv, sw = node_level(t, waves[node], *window)
        x = crossings(t, waves[node], lv, edge=edge, hysteresis=0.2 * sw)
        x = x[x > trigger]
        if x.size == 0:
            raise NoiseError(f"no {edge} of {node} after {trigger * 1e9:.3f} ns")
        walks.append(walk_back(t, waves, br, float(x[0]) + 1e-15, window))
    w = switch_weights(walks[0][-1]["slew"], walks[1][-1]["slew"])
    items = {}
    for wk, walk in zip(w, walks):
        for e in walk:
            key = e["node"]
            if key in items:
                if abs(items[key][1]["t"] - e["t"]) > 1e-12:
                    raise NoiseError(f"the branches find different edges of {key}")
                items[key] = (items[key][0] + wk, items[key][1])
            else:
                items[key] = (wk, e)
    return list(items.values())


def trigger_edge(t, waves, node, edge, window, after=None):
    """The last edge of node (or the first after `after`) inside window."""
    lv, sw = node_level(t, waves[node], *window)
    x = crossings(t, waves[node], lv, edge=edge, hysteresis=0.2 * sw)
    x = x[(x >= window[0]) & (x <= window[1])]
    if after is not None:
        x = x[x > after]
        if x.size == 0:
            raise NoiseError(f"no {edge} of {node} after {after * 1e9:.3f} ns")
        return float(x[0])
    if x.size == 0:
        raise NoiseError(f"no {edge} of {node} in the window")
    return float(x[-1])


def pfd_run(b, band, vctrl, f):
    """The PFD with the pump as its load, REF through the reference buffer and FB through a copy of
    it (a bench driver, so that the two edges reach the PFD together, as in lock). Returns the
    UP and DN pulse width t_on at coincident edges, and the reference buffer's and PFD's edge
    jitter."""
    v = b.vdd
    icp = pump_bits(b.table[band])
    tr = 1 / F_REF
    static = {"vdd": v, "en": v, "vctrl": vctrl, **{f"icp{i}": v if icp[i] else 0 for i in range(3)}}
    pfd_nets = {"EN": "en", "REF": "ref", "FB": "fb", "UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb",
                "VDD": "vdd", "VSS": 0}
    cp_nets = {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "VCTRL": "vctrl", "NB": "nb", "PB": "pb",
               "ICP0": "icp0", "ICP1": "icp1", "ICP2": "icp2", "VDD": "vdd", "VSS": 0}
    blocks = [("xrb", "refbuf", {"REF_IN": "ref_in", "REF": "ref", "VDD": "vdd", "VSS": 0}),
              ("xpfd", "pfd", pfd_nets), ("xcp", "cp", cp_nets)]
    loads = ["cref ref 0 2f $ est. wire load (top: cw_ref)", "cfb fb 0 2f $ est. wire load (top: cw_fb)",
             "cup up 0 2f $ est. wire load (top)", "cupb upb 0 2f $ est. wire load",
             "cdn dn 0 2f $ est. wire load", "cdnb dnb 0 2f $ est. wire load"]
    held = Held(b, blocks, static, loads)
    body = b.core(band) + [f"vhold vctrl 0 {vctrl:.5f}"]
    body += [f"vicp{i} icp{i} 0 {v if icp[i] else 0}" for i in range(3)]
    body += [b.inst(inst, cell, nets) for inst, cell, nets in blocks] + loads
    body += [b.inst("xfbd", "refbuf", {"REF_IN": "fb_in", "REF": "fb", "VDD": "vdd", "VSS": 0})
             + " $ bench driver of FB: the reference buffer's copy, so FB reaches the PFD with REF",
             f"ven en 0 pwl(0 0 2n 0 2.1n {v})",
             "* REF_IN and FB_IN: coincident 100 ps edges through 50 ohm (the reference's source impedance)",
             f"vrs rs 0 pulse(0 {v} 5n 100p 100p {tr / 2 - 100e-12:.4g} {tr:.4g})",
             f"vfs fs 0 pulse(0 {v} 5n 100p 100p {tr / 2 - 100e-12:.4g} {tr:.4g})",
             "rrs rs ref_in 50", "rfs fs fb_in 50"]
    t_keep = 5e-9 + 1.75 * tr           # the last two reference edges (45 and 65 ns) are kept
    t_stop = 5e-9 + 4 * tr
    files, saves = held.saves("pfd")
    b.run(b.write("pfd", body, f"tran 1p {t_stop:.4g} {t_keep:.4g} 5p\nrusage tranpoints\n" + "\n".join(saves)))
    t, waves = held.read(files, t_stop)
    widths = []
    for sig in ("up", "dn"):
        r = crossings(t, waves[sig], v / 2, edge="rise")
        fa = crossings(t, waves[sig], v / 2, edge="fall")
        for a in r:
            nxt = fa[fa > a]
            if nxt.size == 0:
                raise NoiseError(f"{sig} pulse at {a * 1e9:.2f} ns does not end")
            widths.append(nxt[0] - a)
    if len(widths) < 4:
        raise NoiseError(f"only {len(widths)} PFD pulses at coincident edges")
    # the edges around the last reference edge
    window = (t[0], t[-1])
    t_ref = trigger_edge(t, waves, "ref", "rise", window)
    groups = {"refbuf": (F_REF, [(1.0, e) for e in walk_back(t, waves, REFBUF_PATH, t_ref + 1e-15, window)])}
    items = []
    t_fb = trigger_edge(t, waves, "fb", "rise", window)
    for key, ((tnode, tedge), branches) in PFD_EDGES.items():
        t0 = {"ref": t_ref, "fb": t_fb}.get(tnode)
        if t0 is None:
            t0 = trigger_edge(t, waves, tnode, tedge, window, after=min(t_ref, t_fb))
        items += branch_edges(t, waves, t0, branches, window)
    groups["pfd"] = (F_REF, items)
    res, notes = edge_noise(held, "pfdnoise", t, waves, groups, f)
    return float(np.mean(widths)), res, notes


def edges_run(b, band, vctrl, f):
    """The ring at VCTRL for 750 MHz with its four tap buffers, the divider (N = 15) on the S2
    buffer's CK and a PFD (held in reset) as FB's load. The I buffer's rising OUTP, the S2
    buffer's CK edge that clocks FB up, and the divider's path to FB: their edge jitter."""
    v = b.vdd
    t_per = 1 / F_OUT
    static = {"vdd": v, "pd": 0, "settle": 0, "t0": 0, "t1": v, "enl": 0, "refl": 0,
              **{f"n{i}": v if bit else 0 for i, bit in enumerate(N_BITS)}}
    div_nets = {"CK": "ck", "PD": "pd", "FB": "fb", "VDD": "vdd", "VSS": 0, **{f"N{i}": f"n{i}" for i in range(5)}}
    pfdl_nets = {"EN": "enl", "REF": "refl", "FB": "fb", "UP": "upl", "UPB": "upbl", "DN": "dnl", "DNB": "dnbl",
                 "VDD": "vdd", "VSS": 0}
    blocks = [("xti", b.CELL["xti"], b.buffer_nets("xti")), ("xt2", b.CELL["xt2"], b.buffer_nets("xt2")),
              ("xdiv", "div", div_nets), ("xpfdl", "pfd", pfdl_nets)]
    loads = [b.BUFFER_LOADS["ip"], b.BUFFER_LOADS["in"],
             "cck ck 0 4f $ wire to the divider (the divider is in the deck)",
             b.BUFFER_LOADS["ckb"], "cfb fb 0 2f $ est. wire load (top: cw_fb)"]
    held = Held(b, blocks, static, loads)
    body = b.core(band) + b.ring() + b.buffers(divider=True)
    body += [f"vct vctrl 0 {vctrl:.5f}", f"vst_enl enl 0 0", f"vst_refl refl 0 0",
             *[f"vst_n{i} n{i} 0 {v if bit else 0}" for i, bit in enumerate(N_BITS)],
             b.inst("xdiv", "div", div_nets),
             b.inst("xpfdl", "pfd", pfdl_nets) + " $ FB's load: the PFD's FB input (held in reset here)",
             "cfb fb 0 2f $ est. wire load (top: cw_fb)", f".ic v(s1p)={v} v(s1n)=0",
             "* the divider's clock at the rail that S2's start gives it (CK low): the divider has no",
             "* operating point with its clock near mid-rail, where an AC-coupled buffer rests at DC",
             f".ic v(ck)=0 v(ckb)={v}"]
    files, saves = held.saves("edges")
    tmax = t_per / EDGE_STEPS_PER_CYCLE
    # rshunt: gmin stepping finds the whole circuit's operating point (as the loop bench's top)
    b.run(b.write("edges", body, f"tran 1p {T_EDGES_STOP:.6e} {T_EDGES:.6e} {tmax:.4e}\nrusage tranpoints\n"
                  + "\n".join(saves), options="method=trap klu rshunt=1e10"))
    t, waves = held.read(files, T_EDGES_STOP)
    window = (t[0], t[-1])
    # the divider's last FB edge (its ratio is the divider bench's; here FB must toggle), the I
    # buffer's period
    lv, sw = node_level(t, waves["fb"], *window)
    fb = crossings(t, waves["fb"], lv, edge="rise", hysteresis=0.2 * sw)
    fb_fall = crossings(t, waves["fb"], lv, edge="fall", hysteresis=0.2 * sw)
    lv, sw = node_level(t, waves["ip"], *window)
    ip = crossings(t, waves["ip"], lv, edge="rise", hysteresis=0.2 * sw)
    if fb.size < 1 or fb_fall.size < 1 or sw < 0.5 * v or ip.size < 4:
        raise NoiseError(f"{fb.size} FB rising and {fb_fall.size} falling edges, {ip.size} I rising edges "
                         "in the edges run")
    period = float(np.polyfit(np.arange(ip.size), ip, 1)[0])
    if abs(period * F_OUT - 1) > 0.01:
        raise NoiseError(f"the ring runs at {1e-6 / period:.1f} MHz in the edges run, not 750")
    chain = walk_back(t, waves, DIV_PATH, float(fb[-1]) + 1e-15, window)
    groups = {"div": (F_REF, [(1.0, e) for e in chain[1:]])}
    t_ck = chain[0]["t"]

    def buffer_edges(inst, inp, inn, out, t_out):
        win = (max(t[0], t_out - 2 * period), min(t[-1], t_out + period))
        d = waves[inp] - waves[inn]
        x = np.concatenate([crossings(t, d, 0.0, edge="rise"), crossings(t, d, 0.0, edge="fall")])
        x = x[x < t_out]
        if x.size == 0 or t_out - x.max() > 0.5 * period:
            raise NoiseError(f"{inst}: no input crossing within half a period before its output edge")
        cell = b.CELL[inst]
        pins = [b.buffer_nets(inst)[p.upper()] for p in b.ports[cell]]
        cone = fan_in(flatten_cell(b.subckts, cell, pins, inst), out, set(static) | {"0", inp, inn})
        cand = [n for n in held.held if n in cone and n not in (inp, inn)]
        return auto_chain(t, waves, cand, float(x.max()), t_out, win, SWING_MIN * v, GUARD * period)

    groups["divclk"] = (F_REF, [(1.0, e) for e in buffer_edges("xt2", "s2p", "s2n", "ck", t_ck)])
    t_i = float(ip[ip <= t[-1] - period][-1])
    groups["tapbuf"] = (F_OUT, [(1.0, e) for e in buffer_edges("xti", "s1p", "s1n", "ip", t_i)])
    res, notes = edge_noise(held, "edgenoise", t, waves, groups, f)
    return res, notes, period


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
    f = offsets()
    t_on, edges, notes = pfd_run(b, band, vctrl, f)
    edges_out, notes_out, _ = edges_run(b, band, vctrl, f)
    report(b, band, vctrl, f_mid, kick, ring, v2i, filt, pump, t_on, {**edges, **edges_out}, notes + notes_out)
    print(f"bench_wall_s = {time.time() - t_start:.0f}")
    return 0


def offsets():
    """The offset frequencies of the result: the integration band, log-spaced."""
    return np.logspace(np.log10(F_LO), np.log10(F_HI), GRID)


def report(b, band, vctrl, f_mid, kick, ring, v2i, filt, pump, t_on, edges, notes):
    """Each source through its transfer function, integrated; prints the figures, writes the curve."""
    f_r, white_r, flick_r, shared_r = ring
    f_v, g_v = v2i
    f_f, g_f, f_z, z = filt
    icp_up, icp_dn, f_p, s_pump_w, s_pump_fl = pump
    # the loop
    icp = 0.5 * (icp_up + icp_dn)
    kvco = kick["kvco"]
    f = offsets()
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
    # the edges: the reference buffer, the PFD, the divider and the S2 buffer as its clock move the
    # edges at the PFD's inputs, and a time error there is one of the output in band (through
    # |G / (1 + G)|^2); the I buffer's own edge is on the output itself, after the loop
    w0 = 2 * np.pi * F_OUT
    for src, (_, s_t) in edges.items():
        out[src] = edge_phase_noise(s_t, None if src == "tapbuf" else g)

    total = sum(out.values())
    jit = {k: jitter_s(f, s) for k, s in {**out, **ring_parts}.items()}
    jit["edges"] = jitter_s(f, sum(out[k] for k in edges))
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
    for src, (sigma, _) in edges.items():
        f_e = F_OUT if src == "tapbuf" else F_REF
        print(f"edge_{src}_fs = {sigma * 1e15:.4g}")
        print(f"{src}_floor_dbc_hz = {10 * np.log10(0.5 * w0 ** 2 * 2 * sigma ** 2 / f_e):.4g}")
    for ln in notes:
        print(ln)
    print("# left out: the reference's own noise (outside the IP), the tap buffers' correctors' own")
    print("# noise (slow: it steers the chains within the correctors' bandwidth; their nodes are held")
    print("# in the edges' .noise), and supply and substrate noise")
    for name in ("find", "curve", "kicks", "pfd", "edges"):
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
