"""Noise bench: the regulator's parts (top parsing, held-step gains, the Kvco check, grouping)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise  # noqa: E402
from noise import NoiseError  # noqa: E402


def test_a_top_with_a_block_the_bench_does_not_model_fails():
    top = ("* top\n.subckt alaquad_pll A B VDD VSS\nxbias PD NB PB VDD VSS bias\n"
           "xring VP VPB B0 B1 B2 S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS csa_ring\n"
           "xdl CKB D1 VDD VSS div_inv_s   $ dummy of div's xck1 load\n+ \n.ends alaquad_pll\n")
    assert noise.top_cells(top) == {"bias", "csa_ring", "div_inv_s"}
    noise.check_top(top)
    with pytest.raises(NoiseError, match="nocell"):
        noise.check_top(top.replace("xbias", "xnew PD VBG NB VREG VDD VSS nocell\nxbias"))


def test_a_top_with_the_regulator_is_modelled():
    top = ("* top\n.subckt alaquad_pll A B VDD VSS\nxvreg PD SETTLE VBG NB VREG VDD VSS vreg\n"
           "xring VP VPB B0 B1 B2 S1P S1N S2P S2N S3P S3N S4P S4N VREG VSS csa_ring\n.ends alaquad_pll\n")
    assert "vreg" in noise.top_cells(top)
    noise.check_top(top)
    # a parameter after the cell name is not the cell
    assert noise.top_cells("xa A B vreg w=1\n") == {"vreg"}


def test_step_gains_against_drifting_baselines():
    # baselines drift 2 Hz a segment; +10 Hz over 5 mV at segment 1, -6 Hz over 2 mV at 3
    f = [100.0, 112.0, 104.0, 100.0, 108.0]
    g = noise.step_gains(f, {"a": (1, 5e-3), "b": (3, 2e-3)})
    assert g["a"] == pytest.approx(2000.0, rel=1e-12)
    assert g["b"] == pytest.approx(-3000.0, rel=1e-12)
    # the same steps in the other order give the same gains to each name
    g2 = noise.step_gains([100.0, 96.0, 104.0, 116.0, 108.0], {"b": (1, 2e-3), "a": (3, 5e-3)})
    assert g2["a"] == pytest.approx(2000.0, rel=1e-12) and g2["b"] == pytest.approx(-3000.0, rel=1e-12)


@pytest.mark.parametrize("idx", [0, 2, 4])
def test_step_gains_without_baselines_either_side_fails(idx):
    with pytest.raises(NoiseError):
        noise.step_gains([1.0, 2.0, 3.0, 4.0, 5.0], {"x": (idx, 1e-3)})


def test_kvco_from_the_gains_must_agree_with_the_step():
    assert noise.check_kvco_gains(148e6, 142e6) == 148e6
    for kg, ks in ((300e6, 142e6), (142e6, 300e6), (-148e6, 142e6), (148e6, -142e6)):
        with pytest.raises(NoiseError):
            noise.check_kvco_gains(kg, ks)


def test_v2i_deck_groups_the_regulator_apart_from_vbg():
    assert noise.group_v2i("xvreg.xm1.msky130_fd_pr__nfet_01v8_lvt") == "vreg"
    assert noise.group_v2i("xvreg.xrf") == "vreg"
    assert noise.group_v2i("xvref.xq1") == "vref"
    assert noise.group_v2i("xv2i.xrnb") == "bias"
    assert noise.group_v2i("xv2i.xm0p") == "v2i"
    assert noise.group_v2i("xr.xh1p.xmp") == "other"
