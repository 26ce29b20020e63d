"""Close the Alaquad loop from the behavioural model to transistors, one block at a time (tt).

    python3 model/swap.py [--stages model,+cp,+pfd,+div,all] [--t-stop S] [--t-stop-all S]

Five closed loops, each built as a plain ngspice deck in build/swap/STAGE/ and run there, one
ngspice at a time. Each starts as the model does: VCTRL 50 mV above its locked value and the
reference 2 ns after the divided clock at the PFD.

    model  the behavioural loop as it is (model/pll_model.sp): XSPICE PFD and divider, the pump
           as its fitted currents, the ideal R + C1 // C2 filter, the Verilog-A oscillator
    +cp    the pump is spice/cp.spice with spice/bias.spice, the filter spice/lpf.spice (kit R
           and MIM); the XSPICE PFD drives UP/UPB/DN/DNB through dac_bridges (50 ps edges)
    +pfd   the PFD is spice/pfd.spice, REF from spice/refbuf.spice (source through 50 ohm, 100 ps
           edges, 100 fF of pad), FB from the XSPICE divider through a dac_bridge
    +div   the divider is spice/div.spice (N = 15 = 01111), clocked by the oscillator's CLK
           through 100 ohm (the S2 tap buffer's output stage) and 4 fF of wire
    all    the whole transistor loop: spice/alaquad_pll.spice with the loop bench's sources
           (benches/loop.py), EN rising 6 ns before the chosen feedback edge

The device models come from $SIGNOFF_HEADER, the corner's model header that signoff writes
into each run folder (e.g. build/signoff/alaquad.sim.loop/spec/loop/tt/header.spice); the
script stops when it is not set. For model .. +div the oscillator is model/vco.va with the
ring's measured band-3 curve at tt (loop bench, whole top): 720.8, 779.3, 839.0 MHz at 0.45,
0.85, 1.25 V; those three figures are tt constants, so the closure path is a tt tool. The
reference buffer's delay (source mid-swing at REF_IN to REF mid-swing at the PFD) is measured
by a short run of refbuf loaded by the PFD, as benches/loop.py measures it on the whole top,
and places the reference for +pfd, +div and all. Where the divided clock's phase is not known
in advance (+div, all), a short run with the pump idle (EN low) finds a feedback edge first,
and the reference is placed 2 ns after it. The transistor decks add `.option rshunt=1e12`:
without it the whole top's operating point does not converge.

Prints for each stage, as `name = number`: locked (1/0), phase_err_ps and phase_pp_ps over the
last 20 reference cycles at the PFD, vctrl_final_v (mean over them), lock_us, init_phase_err_ps,
steps and wall_s (the closed-loop run alone). Exit status 0 when every stage run locked, 2 when
one did not, 1 when a run failed.
"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import numpy as np  # noqa: E402
from alaquad.pumptable import pump_bits, read_pump_table  # noqa: E402
from alaquad.tapbuf_start import start_ic  # noqa: E402

import alaquad  # noqa: E402
import loop_gain  # noqa: E402
import run_model  # noqa: E402

BUILD = ROOT / "build" / "swap"
SPICE = ROOT / "spice"
HEADER = os.environ.get("SIGNOFF_HEADER")   # the corner's model header; main() requires it
STAGES = ["model", "+cp", "+pfd", "+div", "all"]
VDD = 1.8
BAND = 3
# ring, band 3, tt (loop bench, whole top): f at vlo, mid, vhi = 0.45, 0.85, 1.25 V
RING_BAND3 = (720.8e6, 779.3e6, 839.0e6)
T_STOP = 1.4e-6          # stages model .. +div
T_STOP_ALL = 1.0e-6      # the whole transistor loop: about 1 s of wall time a ns
TMAX = 25e-12            # at most 25 ps a step where transistors switch
T_PUMP_EDGE = 50e-12     # dac_bridge edges into the pump and the PFD
T_REF_EDGE = 100e-12     # reference source edges (through 50 ohm)
EN_LEAD = 6e-9           # EN rises this long before the chosen feedback edge (as benches/loop.py)
PROBE = {"+div": (40e-9, 15e-9), "all": (60e-9, 30e-9)}   # pre-run length, earliest FB edge used
NGSPICE_TIMEOUT = 3600
# rshunt: 1 Tohm from every node to ground. The TSPC flops of the PFD and the divider leave
# nodes floating at DC; without it the whole top's operating point fails gmin and source
# stepping and falls into a transient op that does not end. 1.8 pA a node, negligible.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""
STAGE_DIRS = {"model": "model", "+cp": "cp", "+pfd": "pfd", "+div": "div", "all": "all"}


class SwapError(RuntimeError):
    """A stage could not be built, run or measured."""


def params(t_stop):
    """The plan's parameters with the ring's measured band-3 curve in place of the plan's."""
    p = loop_gain.load_params()
    p["f_band"][BAND] = list(RING_BAND3)
    p["band"] = BAND
    p["t_stop"] = t_stop
    loop_gain.check_params(p)
    return p


def cells(*names):
    return "\n".join(f".include {SPICE / (n + '.spice')}" for n in names)


# ----------------------------------------------------------------------------- deck pieces

def vco_lines(v, clk_node):
    """The Verilog-A oscillator at band 3 with the ring's curve; CLK on clk_node."""
    f = " ".join(f"flo{k}={v[f'flo{k}']:.6g} fmid{k}={v[f'fmid{k}']:.6g} fhi{k}={v[f'fhi{k}']:.6g}"
                 for k in range(8))
    return f"""* oscillator: model/vco.va, band bits as DC levels, VCTRL a high-impedance input
vb0 b0 0 {v['bandv0']}
vb1 b1 0 {v['bandv1']}
vb2 b2 0 {v['bandv2']}
nvco vctrl b0 b1 b2 vco_i vco_q {clk_node} 0 vco_fit
.model vco_fit vco vdd={VDD} vlo={v['vlo']} vhi={v['vhi']} phi0={v['phi0']} nstep={v['nstep']}
+ {f}
.model adc_th adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1e-12 fall_delay=1e-12)
"""


def xspice_div_lines(v):
    """The model's divider: FB rises on every N-th rising CLK edge (see model/pll_model.sp)."""
    return f"""* divider by N (XSPICE, as the model)
ackd [ck] [ckd] adc_th
adiv ckd fb div_n
.model div_n d_fdiv(div_factor={v['ndiv']} high_cycles={v['hcycles']} i_count={v['icount']}
+ rise_delay={v['t_div']} fall_delay={v['t_div']} freq_in_load=0)
"""


def xspice_ref_pfd_lines(v):
    """The model's ideal reference and XSPICE PFD, with analog copies of REF and FB."""
    return f"""* reference: ideal clock, 1 ps edges, first edge at t_ref0
vref refa 0 pulse(0 {VDD} {v['t_ref0']:.12g} 1p 1p {0.5 / v['fref'] - 1e-12:.12g} {1 / v['fref']:.12g})
aref [refa] [ref] adc_th
* PFD (XSPICE, as the model): two D flip-flops with D = 1, reset by AND(UP, DN) after t_reset
aone one one_m
.model one_m d_pullup(load=0)
aup one ref nul rst up upb dff_pfd
adn one fb nul rst dn dnb dff_pfd
.model dff_pfd d_dff(clk_delay={v['t_clk_q']} set_delay=1e-12 reset_delay=5e-11 ic=0
+ rise_delay=1e-12 fall_delay=1e-12 data_load=0 clk_load=0 set_load=0 reset_load=0)
arst [up dn] rst and_rst
.model and_rst d_and(rise_delay={v['t_reset']} fall_delay=1e-12 input_load=0)
* analog copies of REF and FB at the PFD, for the edge measurement
amon [ref fb] [refm fbm] dac_mon
.model dac_mon dac_bridge(out_low=0 out_high={VDD} out_undef=0 input_load=0 t_rise=1e-11 t_fall=1e-11)
rmon1 refm 0 1meg
rmon2 fbm 0 1meg
"""


def pump_filter_lines(up, upb, dn, dnb):
    """The transistor pump, bias and filter, with the top level's wire loads on their nets."""
    return f"""* transistor pump with its bias, and the kit R / MIM loop filter (preset off)
vpd pd 0 0
vpre preset 0 0
xbias pd nb pb vdd 0 bias
xcp {up} {upb} {dn} {dnb} vctrl nb pb vdd vdd 0 vdd 0 cp
xlpf vctrl preset pd vdd 0 lpf
* wire loads as the top level (spice/alaquad_pll.spice)
cw_nb nb 0 10f
cw_pb pb 0 10f
cw_vctrl vctrl 0 5f
cw_up {up} 0 2f
cw_upb {upb} 0 2f
cw_dn {dn} 0 2f
cw_dnb {dnb} 0 2f
"""


def ref_source_lines(t_mid, d_refbuf):
    """The reference as the loop bench makes it: 100 ps edges through 50 ohm into 100 fF of pad,
    timed so that REF at the PFD (after spice/refbuf.spice, delay d_refbuf) crosses vdd/2 at
    t_mid."""
    t_src = t_mid - d_refbuf - T_REF_EDGE / 2
    return (f"vref refsrc 0 pulse(0 {VDD} {t_src:.12g} {T_REF_EDGE:g} {T_REF_EDGE:g} "
            f"{10e-9 - T_REF_EDGE:.12g} 20n)\n"
            "rref refsrc refin 50\ncpad refin 0 100f\n")


def en_line(t_en):
    return f"ven en 0 pwl(0 0 {t_en:.12g} 0 {t_en + 100e-12:.12g} {VDD})\n"


def deck_text(title, include, body, ics, t_stop, tmax, waves, osdi=True):
    control = ["pre_osdi vco.osdi"] if osdi else []
    control += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                f"tran 10p {t_stop:.12g} 0 {tmax:.12g}",
                "let steps = length(time)", 'echo "steps = $&steps"',
                f"wrdata {waves}"]
    return "\n".join([f"Alaquad swap: {title}", f".include {HEADER or '$SIGNOFF_HEADER'}", include,
                      ".option method=trap klu rshunt=1e12", f"vdd vdd 0 {VDD}", body,
                      f".ic {ics}" if ics else "", ".control", *control, ".endc", ".end", ""])


# ----------------------------------------------------------------------------- stages

def stage_cp(v, t_stop):
    """XSPICE reference, PFD and divider; transistor pump and filter."""
    body = (vco_lines(v, "ck") + xspice_div_lines(v) + xspice_ref_pfd_lines(v)
            + f"""* UP/UPB/DN/DNB from the XSPICE flip-flops: dac_bridges with {T_PUMP_EDGE * 1e12:.0f} ps edges
apump [up upb dn dnb] [upa upba dna dnba] dac_pump
.model dac_pump dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} input_load=0
+ t_rise={T_PUMP_EDGE:g} t_fall={T_PUMP_EDGE:g})
""" + pump_filter_lines("upa", "upba", "dna", "dnba"))
    ics = f"v(vctrl)={v['v_init']:.6f} v(xlpf.nc1)={v['v_init']:.6f}"
    return deck_text("+cp", cells("bias", "cp", "lpf"), body, ics, t_stop, TMAX,
                     "swap.txt v(refm) v(fbm) v(vctrl) v(upa) v(upba) v(dna) v(dnba)")


def stage_pfd(v, t_stop, d_refbuf=0.0):
    """Transistor refbuf, PFD, pump and filter; XSPICE divider through a dac_bridge."""
    t_fb = v["t_ref0"] - 2e-9 + T_PUMP_EDGE / 2   # the model's first FB edge, mid-swing at the PFD
    t_ref = t_fb + 2e-9
    body = (vco_lines(v, "ck") + xspice_div_lines(v)
            + f"""* FB from the XSPICE divider into the transistor PFD: a dac_bridge with {T_PUMP_EDGE * 1e12:.0f} ps edges
afb [fb] [fbm] dac_fb
.model dac_fb dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} input_load=0
+ t_rise={T_PUMP_EDGE:g} t_fall={T_PUMP_EDGE:g})
* reference through the transistor buffer; EN rises before the first feedback edge
""" + ref_source_lines(t_ref, d_refbuf) + en_line(0.5e-9) + """xrefbuf refin refm vdd 0 refbuf
xpfd en refm fbm up upb dn dnb vdd 0 pfd
cw_ref refm 0 2f
cw_fb fbm 0 2f
""" + pump_filter_lines("up", "upb", "dn", "dnb"))
    ics = f"v(vctrl)={v['v_init']:.6f} v(xlpf.nc1)={v['v_init']:.6f}"
    return deck_text("+pfd", cells("bias", "cp", "lpf", "refbuf", "pfd"), body, ics, t_stop, TMAX,
                     "swap.txt v(refm) v(fbm) v(vctrl) v(up) v(upb) v(dn) v(dnb)")


def stage_div(v, t_stop, t_fb=None, d_refbuf=0.0):
    """Transistor refbuf, PFD, divider, pump and filter; the Verilog-A oscillator's CLK drives the
    divider through 100 ohm and 4 fF. t_fb None: the pre-run (EN low, no reference)."""
    n = [(15 >> i) & 1 for i in range(5)]
    srcs = "\n".join(f"vn{i} n{i} 0 {VDD if n[i] else 0}" for i in range(5))
    if t_fb is None:
        drive = "vref refsrc 0 0\nrref refsrc refin 50\ncpad refin 0 100f\nven en 0 0\n"
    else:
        drive = ref_source_lines(t_fb + 2e-9, d_refbuf) + en_line(t_fb - EN_LEAD)
    body = (vco_lines(v, "ckv") + f"""* divider: spice/div.spice, N = 15 = 01111, clocked from the oscillator's ideal CLK through
* 100 ohm (stand-in for the S2 tap buffer's output stage) and its wire load
{srcs}
rck ckv ck 100
cw_ck ck 0 4f
xdiv ck 0 n0 n1 n2 n3 n4 fbm vdd 0 div
""" + drive + """xrefbuf refin refm vdd 0 refbuf
xpfd en refm fbm up upb dn dnb vdd 0 pfd
cw_ref refm 0 2f
cw_fb fbm 0 2f
""" + pump_filter_lines("up", "upb", "dn", "dnb"))
    ics = f"v(vctrl)={v['v_init']:.6f} v(xlpf.nc1)={v['v_init']:.6f}"
    return deck_text("+div", cells("bias", "cp", "lpf", "refbuf", "pfd", "div"), body, ics,
                     t_stop, TMAX, "swap.txt v(refm) v(fbm) v(vctrl) v(up) v(upb) v(dn) v(dnb) v(ck)")


def stage_all(v_init, t_stop, t_fb=None, d_refbuf=0.0):
    """The whole transistor loop (spice/alaquad_pll.spice) with benches/loop.py's sources."""
    n = [(15 >> i) & 1 for i in range(5)]
    q = [(16 >> i) & 1 for i in range(5)]      # both trim banks at mid code 10000 (k = 0)
    band = [(BAND >> i) & 1 for i in range(3)]
    srcs = "\n".join([f"vn{i} n{i} 0 {VDD if n[i] else 0}" for i in range(5)]
                     + [f"vq{i} q{i} 0 {VDD if q[i] else 0}" for i in range(5)]
                     + [f"vi{i} i{i} 0 {VDD if q[i] else 0}" for i in range(5)]
                     + [f"vb{i} b{i} 0 {VDD if band[i] else 0}" for i in range(3)]
                     + ["vqh qh 0 0"]
                     + [f"vicp{i} icp{i} 0 {VDD if b else 0}"
                        for i, b in enumerate(pump_bits(read_pump_table(ROOT / "rtl" / "pump_table.svh")[BAND]))])
    if t_fb is None:
        drive = "vref refsrc 0 0\nven en 0 0\n"
    else:
        drive = ref_source_lines(t_fb + 2e-9, d_refbuf) + en_line(t_fb - EN_LEAD)
        drive = drive.replace("rref refsrc refin 50\ncpad refin 0 100f\n", "")
    # the tap buffers start from the ring's start (alaquad/tapbuf_start.py): S1 held high for the
    # operating point, where each CSA half inverts, so S2 sits low, S3 high and S4 low; S2's and
    # S4's buffers are tapbuf_tap (chains alone), so only their chains' nodes are set
    buffers = start_ic({"xpll.xtbi": True, "xpll.xtbq": True, "xpll.xtb2": False, "xpll.xtb4": False},
                       "tt", VDD, taps=("xpll.xtb2", "xpll.xtb4"))
    body = f""".include {ROOT / 'benches' / 'loop_fixture.spice'}
* the fixture names the PFD's inputs ref and fb; these 0 V monitors give them the other stages'
* names, refm and fbm, for the measurement
vmref ref refm 0
vmfb fb fbm 0
{srcs}
{drive}
{buffers}"""
    include = cells("bias", "refbuf", "pfd", "cp", "lpf", "vwin", "v2i", "csa_ring", "tapbuf",
                    "div", "qdet", "qcmp") + f"\n.include {SPICE / 'alaquad_pll.spice'}"
    # the divider's clock at the rail that S2's start gives it (benches/loop.py, CLOCK_START)
    ics = (f"v(vctrl)={v_init:.6f} v(xpll.xlpf.nc1)={v_init:.6f} "
           f"v(xpll.s1p)={VDD} v(xpll.s1n)=0 v(xpll.ck)=0 v(xpll.ckb)={VDD}")
    return deck_text("all", include, body, ics, t_stop, TMAX, "swap.txt v(refm) v(fbm) v(vctrl)",
                     osdi=False)


# ----------------------------------------------------------------------------- running

def ngspice(run_dir, name, text):
    """Write and run one deck in run_dir; returns (log text, wall time in s, step count)."""
    (run_dir / name).write_text(text)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    log = run_dir / (Path(name).stem + ".log")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir))
    t0 = time.time()
    with open(log, "w") as fh:
        try:
            rc = subprocess.run(["ngspice", "-b", name], cwd=run_dir, env=env, stdout=fh,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT).returncode
        except subprocess.TimeoutExpired:
            raise SwapError(f"ngspice ran past {NGSPICE_TIMEOUT} s; see {log}") from None
    wall = time.time() - t0
    out = log.read_text(errors="replace")
    bad = [m for m in ("Timestep too small", "aborted", "Error on line", "could not find",
                       "unknown subckt", "Fatal error", "singular matrix", "IC on non-existent node") if m in out]
    if rc != 0 or bad:
        raise SwapError(f"ngspice failed on {name} (exit {rc}, {', '.join(bad) or 'no message'}); see {log}")
    steps = [ln.split("=")[1].strip() for ln in out.splitlines() if ln.startswith("steps =")]
    return out, wall, int(float(steps[-1])) if steps else -1


def refbuf_delay(run_dir):
    """The reference buffer's delay at the corner: REF_IN mid-swing to REF mid-swing.

    spice/refbuf.spice driven as the loop bench drives it (100 ps edges through 50 ohm into
    100 fF of pad) and loaded as in the top (the PFD, EN low, and 2 fF of wire); one rising
    edge at 1 ns, 4 ns of run.
    """
    body = f"""vref refsrc 0 pulse(0 {VDD} 1n {T_REF_EDGE:g} {T_REF_EDGE:g} 2n 10n)
rref refsrc refin 50
cpad refin 0 100f
ven en 0 0
vfb fbm 0 0
xrefbuf refin refm vdd 0 refbuf
xpfd en refm fbm up upb dn dnb vdd 0 pfd
cw_ref refm 0 2f
"""
    text = deck_text("refbuf delay", cells("refbuf", "pfd"), body, "", 4e-9, 5e-12,
                     "swap.txt v(refin) v(refm)", osdi=False)
    ngspice(run_dir, "refbuf.sp", text)
    w = alaquad.read_wrdata(run_dir / "swap.txt", expect_stop=4e-9)
    src = alaquad.crossings(w["time"], w["v(refin)"], VDD / 2, edge="rise")
    ref = alaquad.crossings(w["time"], w["v(refm)"], VDD / 2, edge="rise")
    if src.size != 1 or ref.size != 1 or not 0 < ref[0] - src[0] < 1e-9:
        raise SwapError(f"refbuf delay run: {src.size} REF_IN and {ref.size} REF rising edges, "
                        "not one each within 1 ns")
    (run_dir / "swap.txt").unlink()
    return float(ref[0] - src[0])


def first_fb_edge(run_dir, t_after):
    """The first divided-clock rising edge at the PFD after t_after in the pre-run's waves."""
    w = alaquad.read_wrdata(run_dir / "swap.txt")
    fb = alaquad.crossings(w["time"], w["v(fbm)"], VDD / 2, edge="rise")
    fb = fb[fb > t_after]
    if fb.size < 1:
        raise SwapError(f"the pre-run gave no feedback edge after {t_after * 1e9:.0f} ns")
    return float(fb[0])


def measure(run_dir, p):
    """The model's figures (model/run_model.py) on the stage's waves, plus the starting error."""
    (run_dir / run_model.WAVES).unlink(missing_ok=True)
    (run_dir / "swap.txt").rename(run_dir / run_model.WAVES)
    figures, locked = run_model.measure(run_dir, p)
    err = np.loadtxt(run_dir / "phase_error.txt")
    figures["init_phase_err_ps"] = float(err[0, 1]) * 1e12
    return figures, locked


def run_stage(stage, p_main, p_all):
    run_dir = BUILD / STAGE_DIRS[stage]
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    p = p_all if stage == "all" else p_main
    v, _ = run_model.deck_params(p)
    if stage != "all":
        shutil.copy(run_model.compile_vco(), run_dir / "vco.osdi")
    d_refbuf = None
    if stage in ("+pfd", "+div", "all"):
        d_refbuf = refbuf_delay(run_dir)
        print(f"[{stage}] reference buffer delay {d_refbuf * 1e12:.1f} ps", file=sys.stderr)

    if stage == "model":
        t0 = time.time()
        run_model.write_deck(v, run_dir / "pll_model.sp")
        run_model.run_ngspice(run_dir)
        wall = time.time() - t0
        figures, locked = run_model.measure(run_dir, p)
        err = np.loadtxt(run_dir / "phase_error.txt")
        figures["init_phase_err_ps"] = float(err[0, 1]) * 1e12
        figures["steps"] = -1
    else:
        if stage == "+cp":
            text = stage_cp(v, p["t_stop"])
        elif stage == "+pfd":
            text = stage_pfd(v, p["t_stop"], d_refbuf)
        else:
            t_probe, t_after = PROBE[stage]
            pre = stage_div(v, t_probe) if stage == "+div" else stage_all(v["v_init"], t_probe)
            _, wall_pre, _ = ngspice(run_dir, "probe.sp", pre)
            t_fb = first_fb_edge(run_dir, t_after)
            print(f"[{stage}] pre-run {wall_pre:.0f} s: feedback edge at {t_fb * 1e9:.3f} ns",
                  file=sys.stderr)
            text = (stage_div(v, p["t_stop"], t_fb, d_refbuf) if stage == "+div"
                    else stage_all(v["v_init"], p["t_stop"], t_fb, d_refbuf))
        _, wall, steps = ngspice(run_dir, "swap.sp", text)
        figures, locked = measure(run_dir, p)
        figures["steps"] = steps
    figures["wall_s"] = wall
    figures["t_stop_us"] = p["t_stop"] * 1e6
    figures["vctrl_start_v"] = v["v_init"]
    figures["refbuf_delay_ps"] = -1 if d_refbuf is None else d_refbuf * 1e12
    return figures, locked


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--stages", default=",".join(STAGES[:4]),
                    help="comma-separated, of " + ", ".join(STAGES) + " (default: all but 'all')")
    ap.add_argument("--t-stop", type=float, default=T_STOP, help="run length, model .. +div (s)")
    ap.add_argument("--t-stop-all", type=float, default=T_STOP_ALL, help="run length, all (s)")
    args = ap.parse_args(argv)
    if not HEADER or not Path(HEADER).is_file():
        ap.error("set SIGNOFF_HEADER to the corner's model header (signoff writes header.spice "
                 "into each run folder of a bench)")
    stages = [s.strip() for s in args.stages.split(",") if s.strip()]
    for s in stages:
        if s not in STAGES:
            ap.error(f"unknown stage {s!r}")
    p_main, p_all = params(args.t_stop), params(args.t_stop_all)
    status = 0
    for stage in stages:
        print(f"stage = {stage}")
        try:
            figures, locked = run_stage(stage, p_main, p_all)
        except (SwapError, run_model.ModelError, alaquad.WaveformError, OSError, ValueError) as err:
            print(f"swap: stage {stage}: {err}", file=sys.stderr)
            print("failed = 1")
            status = 1
            continue
        print(f"locked = {int(locked)}")
        for name in ("phase_err_ps", "phase_pp_ps", "vctrl_final_v", "lock_us", "init_phase_err_ps",
                     "vctrl_start_v", "refbuf_delay_ps", "t_stop_us", "steps", "wall_s"):
            print(f"{name} = {figures[name]:.6g}")
        sys.stdout.flush()
        if not locked and status == 0:
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
