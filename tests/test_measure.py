"""The section-9 figures on synthetic edges and waveforms with a known answer.

Each test says which error it catches: a factor of 2, a swapped edge or a swapped sign.
"""

import numpy as np
import pytest

from alaquad import (WaveformError, band_overlap_pct, crossings, duty_cycle, frequency, pair_skew_deg,
                     peak_to_peak, periods, phase_error, power, quadrature_error, time_average,
                     worst_abs)

F = 750e6
T = 1 / F
TREF = 20e-9
CYCLES = 24


def clock(delay=0.0, cycles=CYCLES, period=T):
    """Rising edges of an ideal clock: delay + k T."""
    return delay + period * np.arange(cycles + 1)


def phases(i=0.0, q=0.0, ib=0.0, qb=0.0, cycles=CYCLES):
    """Rising edges of I, Q, IB, QB at 0, 90, 180, 270 degrees, each shifted by its own fraction of T."""
    return (clock(i * T, cycles), clock((0.25 + q) * T, cycles),
            clock((0.5 + ib) * T, cycles), clock((0.75 + qb) * T, cycles))


# ---------------------------------------------------------------- frequency

def test_frequency_of_a_known_waveform():
    # Catches: a factor of 2 (both edges counted, or half the cycles), and an off-by-one in cycles.
    t = np.linspace(0, 40 * T, 40 * 50 + 1)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * F * t + 0.4)
    assert frequency(crossings(t, v, 0.9)) == pytest.approx(F, rel=1e-6)
    assert frequency(clock(1e-9, 7)) == pytest.approx(F, rel=1e-12)
    np.testing.assert_allclose(periods(clock(0, 5)), T, rtol=1e-12)


def test_frequency_needs_whole_cycles():
    # Catches: a figure printed from one edge (a dead oscillator read as some frequency).
    with pytest.raises(WaveformError, match="at least 3"):
        frequency(clock(0, 1))
    with pytest.raises(WaveformError, match="at least 21"):
        frequency(clock(0, 19), min_cycles=20)
    with pytest.raises(WaveformError, match="not strictly increasing"):
        frequency(clock(0, 5)[::-1])


# ---------------------------------------------------------------- phase error

def test_phase_error_lag_is_positive_and_lead_negative():
    # Catches: the sign of the phase error swapped (feedback lagging must read positive).
    ref = clock(0, 30, TREF)
    assert np.allclose(phase_error(ref, ref + 100e-12, TREF), 100e-12)
    assert np.allclose(phase_error(ref, ref - 100e-12, TREF), -100e-12)


def test_phase_error_pairs_the_nearest_edge_within_half_a_period():
    # Catches: pairing with the next feedback edge (an error of a whole period) and counting a
    # feedback edge more than half a period away.
    ref = clock(0, 10, TREF)
    fb = ref + np.array([30, -80, 50, 0, 0, 0, 0, 0, 0, 0, 0]) * 1e-12
    err = phase_error(ref, fb, TREF)
    assert err.size == 11
    assert err[:3] == pytest.approx([30e-12, -80e-12, 50e-12])
    far = phase_error(ref[:3], ref[:3] + np.array([0.1, 0.6, -0.3]) * TREF, TREF)
    assert far == pytest.approx([0.1 * TREF, -0.3 * TREF])   # the 0.6 one pairs with nothing
    with pytest.raises(WaveformError, match="no reference edge"):
        phase_error(ref[:1], ref[:1] + 0.6 * TREF, TREF)


def test_worst_abs_in_both_orders():
    # Catches: the worst taken as the first, the last, the largest signed or the abs without sign.
    assert worst_abs([30e-12, -80e-12, 50e-12]) == pytest.approx(-80e-12)
    assert worst_abs([-30e-12, 80e-12, -50e-12]) == pytest.approx(80e-12)
    assert worst_abs([1.0, 2.0, -3.0]) == -3.0
    assert worst_abs([-3.0, 2.0, 1.0]) == -3.0
    assert worst_abs([3.0, -2.0, -1.0]) == 3.0


def test_peak_to_peak():
    # Catches: max - |min| or max alone (a lead and a lag must add).
    assert peak_to_peak([30e-12, -80e-12, 50e-12]) == pytest.approx(130e-12)
    assert peak_to_peak([-50e-12, 80e-12, -30e-12]) == pytest.approx(130e-12)
    with pytest.raises(WaveformError, match="no values"):
        peak_to_peak([])


# ---------------------------------------------------------------- duty

@pytest.mark.parametrize("duty", [47.0, 53.0])
def test_known_duty(duty):
    # Catches: rise and fall exchanged (47 would read 53), and a factor of 2 (high over two cycles).
    rise = clock(0.3e-9)
    fall = rise + duty / 100 * T
    assert duty_cycle(rise, fall) == pytest.approx(duty, abs=1e-9)
    # Falls before the first rise and after the last one are not part of a whole cycle.
    assert duty_cycle(rise, np.concatenate([[0.0], fall])) == pytest.approx(duty, abs=1e-9)


def test_duty_with_edges_exchanged_reads_the_complement():
    # Catches: the high time measured from the fall (a swapped edge).
    rise = clock(0.3e-9)
    fall = rise + 0.47 * T
    assert duty_cycle(rise, fall) == pytest.approx(47.0)
    assert duty_cycle(fall, rise + T) == pytest.approx(53.0)


def test_duty_averages_over_all_cycles():
    # Catches: a figure from the first or last cycle alone.
    rise = clock(0.3e-9)
    high = np.where(np.arange(CYCLES + 1) % 2, 0.46, 0.50) * T
    assert duty_cycle(rise, rise + high) == pytest.approx(48.0, abs=1e-9)


def test_duty_rejects_edges_out_of_order_and_too_few_cycles():
    # Catches: a glitch or a missing edge silently averaged in.
    rise = clock(0.3e-9)
    fall = rise + 0.5 * T
    with pytest.raises(WaveformError, match="holds 0 falling edges"):
        duty_cycle(rise, np.delete(fall, 5))
    with pytest.raises(WaveformError, match="holds 2 falling edges"):
        duty_cycle(rise, np.sort(np.append(fall, rise[5] + 0.1 * T)))
    with pytest.raises(WaveformError, match="at least 21"):
        duty_cycle(rise[:20], fall[:20])                   # 19 cycles, section 9 asks for 20
    assert duty_cycle(rise[:4], fall[:4], min_cycles=3) == pytest.approx(50.0)


# ---------------------------------------------------------------- quadrature

def test_quadrature_exact():
    # Catches: a spacing held against anything but 90 degrees.
    q = quadrature_error(*phases())
    for key in ("i_q_deg", "q_ib_deg", "ib_qb_deg", "qb_i_deg", "worst_deg"):
        assert q[key] == pytest.approx(0.0, abs=1e-9)
    assert q["cycles"] == CYCLES and q["period"] == pytest.approx(T)


def test_quadrature_q_late_by_one_percent():
    # Catches: the sign of the deviation (Q late lengthens I->Q), and a factor of 2 (1 % = 3.6 deg).
    q = quadrature_error(*phases(q=0.01))
    assert q["i_q_deg"] == pytest.approx(3.6, abs=1e-9)
    assert q["q_ib_deg"] == pytest.approx(-3.6, abs=1e-9)
    assert q["ib_qb_deg"] == pytest.approx(0.0, abs=1e-9)
    assert q["qb_i_deg"] == pytest.approx(0.0, abs=1e-9)
    assert q["worst_deg"] == pytest.approx(3.6, abs=1e-9)


def test_quadrature_i_late_by_one_percent():
    # Catches: the same skew in the other order read with the same sign (I late shortens I->Q).
    q = quadrature_error(*phases(i=0.01))
    assert q["i_q_deg"] == pytest.approx(-3.6, abs=1e-9)
    assert q["q_ib_deg"] == pytest.approx(0.0, abs=1e-9)
    assert q["ib_qb_deg"] == pytest.approx(0.0, abs=1e-9)
    assert q["qb_i_deg"] == pytest.approx(3.6, abs=1e-9)
    assert q["worst_deg"] == pytest.approx(3.6, abs=1e-9)


def test_quadrature_worst_in_both_orders():
    # Catches: the worst taken from a fixed spacing (the first or the last), or without its magnitude.
    a = quadrature_error(*phases(q=0.01, ib=0.03))    # deviations +3.6, +7.2, -10.8, 0
    assert [a["i_q_deg"], a["q_ib_deg"], a["ib_qb_deg"], a["qb_i_deg"]] == pytest.approx([3.6, 7.2, -10.8, 0])
    assert a["worst_deg"] == pytest.approx(10.8) and a["worst_signed_deg"] == pytest.approx(-10.8)
    b = quadrature_error(*phases(q=0.03, ib=0.01))    # deviations +10.8, -7.2, -3.6, 0
    assert [b["i_q_deg"], b["q_ib_deg"], b["ib_qb_deg"], b["qb_i_deg"]] == pytest.approx([10.8, -7.2, -3.6, 0])
    assert b["worst_deg"] == pytest.approx(10.8) and b["worst_signed_deg"] == pytest.approx(10.8)


def test_quadrature_averages_over_the_cycles():
    # Catches: the figure from one cycle instead of the mean (skews of 0.5 % and 1.5 % average to 1 %).
    i, q, ib, qb = phases()
    q = q + np.where(np.arange(q.size) % 2, 0.015, 0.005) * T
    assert quadrature_error(i, q, ib, qb)["i_q_deg"] == pytest.approx(3.6, abs=1e-9)


def test_quadrature_uses_a_given_period():
    # Catches: a given period ignored (the spacing must be scaled by it).
    i, q, ib, qb = phases(q=0.01)
    assert quadrature_error(i, q, ib, qb, period=T)["i_q_deg"] == pytest.approx(3.6, abs=1e-9)
    assert quadrature_error(i, q, ib, qb, period=2 * T)["i_q_deg"] == pytest.approx(0.26 * 180 - 90, abs=1e-9)


@pytest.mark.parametrize("swap", ["q_qb", "i_ib", "q_leads_i"])
def test_quadrature_rejects_swapped_phases(swap):
    # Catches: swapped phases (Q and QB exchanged, or Q ahead of I by more than a quarter period)
    # read as a small error of the wrong sign.
    i, q, ib, qb = phases()
    if swap == "q_qb":
        q, qb = qb, q
    elif swap == "i_ib":
        i, ib = ib, i
    else:
        q = q - 0.26 * T
    with pytest.raises(WaveformError, match="not in the order I, Q, IB, QB|holds 0|holds 2"):
        quadrature_error(i, q, ib, qb)


def test_quadrature_rejects_missing_edges_and_too_few_cycles():
    # Catches: a missing Q edge spanning two cycles read as a 450 degree spacing.
    i, q, ib, qb = phases()
    with pytest.raises(WaveformError, match="holds 0 rising edges of Q"):
        quadrature_error(i, np.delete(q, 7), ib, qb)
    with pytest.raises(WaveformError, match="at least 21"):
        quadrature_error(*phases(cycles=19))
    assert quadrature_error(*phases(q=0.01, cycles=3), min_cycles=3)["worst_deg"] == pytest.approx(3.6)


def test_pair_skew_sign():
    # Catches: the sign of the pair skew (IB late must read positive) and a factor of 2.
    i, _, ib, _ = phases(ib=0.01)
    assert pair_skew_deg(i, ib) == pytest.approx(3.6, abs=1e-9)
    i, _, ib, _ = phases(i=0.01)
    assert pair_skew_deg(i, ib) == pytest.approx(-3.6, abs=1e-9)


# ---------------------------------------------------------------- bands

def test_band_overlap_least_in_both_orders():
    # Catches: the overlap normalised by the wrong band, the first pair taken for the least, and a
    # gap read as positive.
    lo = [600.0, 640.0, 680.0]
    hi = [650.0, 690.0, 730.0]                          # overlaps 20 %, 20 %
    assert band_overlap_pct(lo, hi) == pytest.approx(20.0)
    assert band_overlap_pct([600.0, 645.0, 680.0], hi) == pytest.approx(10.0)   # least first
    assert band_overlap_pct([600.0, 640.0, 685.0], hi) == pytest.approx(10.0)   # least last
    assert band_overlap_pct([600.0, 655.0], [650.0, 700.0]) == pytest.approx(-10.0)  # a gap
    with pytest.raises(WaveformError, match="two or more bands"):
        band_overlap_pct([600.0], [650.0])


# ---------------------------------------------------------------- power

def test_power_of_known_waveforms():
    # Catches: v i / 2 lost or doubled for in-phase sines, a window ignored, a sign flipped.
    t = np.linspace(0, 10 * TREF, 20001)
    i = 5e-3 + 2e-3 * np.sin(2 * np.pi * 50e6 * t)
    assert power(t, i, 1.8) == pytest.approx(1.8 * 5e-3, rel=1e-9)
    v = 1.8 + 0.1 * np.sin(2 * np.pi * 50e6 * t)
    assert power(t, i, v) == pytest.approx(1.8 * 5e-3 + 0.1 * 2e-3 / 2, rel=1e-6)
    assert power(t, -i, v) == pytest.approx(-(1.8 * 5e-3 + 0.1 * 2e-3 / 2), rel=1e-6)
    step = np.where(t < 5 * TREF, 1e-3, 3e-3)
    assert power(t, step, 1.8, t_start=6 * TREF, t_stop=9 * TREF) == pytest.approx(1.8 * 3e-3)
    assert time_average(t, step, t_start=4.5 * TREF, t_stop=5.5 * TREF) == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(WaveformError, match="outside the run"):
        power(t, i, 1.8, t_start=5 * TREF, t_stop=11 * TREF)
