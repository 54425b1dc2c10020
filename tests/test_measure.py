# =============================================================================
# test_measure.py : known-answer tests of the waveform measurements
# =============================================================================

import math

import numpy as np
import pytest

from vasel import measure
from vasel.measure import MeasurementError

FCH = 40e3
PERIOD = 1 / FCH


def chopped(offset, ripple, cycles=20, points=400, jitter=True):
    """A DC level with a triangular 40 kHz ripple on an uneven time grid."""
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    if jitter:
        t[1:-1] += np.random.default_rng(7).uniform(-0.3, 0.3, t.size - 2) * PERIOD / points
    phase = (t / PERIOD) % 1.0
    triangle = np.where(phase < 0.5, 4 * phase - 1, 3 - 4 * phase)
    return t, offset + ripple * triangle


# -----------------------------------------------------------------------------
# Period mean
# -----------------------------------------------------------------------------

def test_period_mean_removes_ripple():
    t, v = chopped(1.234e-3, 50e-3)
    assert measure.period_mean(t, v, PERIOD, 2 * PERIOD, 19 * PERIOD) == pytest.approx(1.234e-3, abs=1e-7)


def test_period_mean_sign_and_scale():
    t, v = chopped(-0.5, 0.01)
    assert measure.period_mean(t, v, PERIOD, 0, 20 * PERIOD) == pytest.approx(-0.5, rel=1e-6)
    t, v = chopped(1.0, 0.01)
    assert measure.period_mean(t, 2 * v, PERIOD, 0, 20 * PERIOD) == pytest.approx(2.0, rel=1e-6)


def test_period_mean_uses_whole_periods_only():
    t = np.linspace(0, 10 * PERIOD, 10001)
    v = np.sin(2 * np.pi * FCH * t)
    # A window of 3.5 periods is cut to 3 whole periods, over which a sine averages to zero.
    assert measure.period_mean(t, v, PERIOD, 1.0 * PERIOD, 4.5 * PERIOD) == pytest.approx(0, abs=1e-6)


def test_period_mean_refuses_short_or_outside_window():
    t, v = chopped(0, 1)
    with pytest.raises(MeasurementError):
        measure.period_mean(t, v, PERIOD, 0, 0.5 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.period_mean(t, v, PERIOD, 15 * PERIOD, 25 * PERIOD)


def test_garbled_waveform_fails():
    t, v = chopped(0, 1)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        measure.period_mean(t, bad, PERIOD, 0, 10 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.period_mean(t[::-1], v, PERIOD, 0, 10 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.period_mean(t[:10], v, PERIOD, 0, 10 * PERIOD)


# -----------------------------------------------------------------------------
# Tone at 40 kHz
# -----------------------------------------------------------------------------

def test_tone_of_triangle_ripple():
    # The fundamental of a triangle of peak A is 8 A / pi^2.
    t, v = chopped(1.65, 1e-3)
    amplitude, _ = measure.tone(t, v, FCH, 2 * PERIOD, 20 * PERIOD)
    assert amplitude == pytest.approx(8e-3 / math.pi ** 2, rel=1e-3)


def test_tone_resolves_20_microvolts_on_a_large_level():
    t = np.linspace(0, 30 * PERIOD, 30 * 500 + 1)
    v = 1.65 + 20e-6 * np.sin(2 * np.pi * FCH * t) + 0.2 * np.sin(2 * np.pi * 3 * FCH * t)
    amplitude, _ = measure.tone(t, np.round(v, 10), FCH, 5 * PERIOD, 30 * PERIOD)
    assert amplitude == pytest.approx(20e-6, rel=1e-3)


def test_tone_phase_tells_sign():
    t = np.linspace(0, 10 * PERIOD, 5001)
    plus, phase_plus = measure.tone(t, np.cos(2 * np.pi * FCH * t), FCH, 0, 10 * PERIOD)
    minus, phase_minus = measure.tone(t, -np.cos(2 * np.pi * FCH * t), FCH, 0, 10 * PERIOD)
    assert plus == pytest.approx(1, rel=1e-4) and minus == pytest.approx(1, rel=1e-4)
    assert abs(phase_plus) < 0.01
    assert abs(abs(phase_minus) - math.pi) < 0.01


# -----------------------------------------------------------------------------
# Settling and crossings
# -----------------------------------------------------------------------------

def edge_sawtooth(t, step, slope, origin=0.0):
    """A step of +step at each chopper edge of one sign and -step at the other, on a triangle."""
    phase = ((t - origin) / PERIOD) % 1.0
    square = np.where(phase < 0.5, step / 2, -step / 2)
    triangle = slope * PERIOD * np.where(phase < 0.5, phase - 0.25, 0.75 - phase)
    return 1.65 + square + triangle


@pytest.mark.parametrize("step", [1e-3, -1e-3, 8e-6])
def test_edge_steps_of_a_sawtooth(step):
    t = np.linspace(0, 20 * PERIOD, 200001)
    v = edge_sawtooth(t, step, 40.0, origin=3e-6)
    phase, folded = measure.fold(t, v, PERIOD, 5 * PERIOD, 20 * PERIOD, origin=3e-6)
    rising, falling = measure.edge_steps(phase, folded, PERIOD, guard=0.5e-6)
    assert rising == pytest.approx(step, rel=0.02, abs=2e-8)
    assert falling == pytest.approx(-step, rel=0.02, abs=2e-8)
    assert abs(folded.mean()) < 1e-9


def test_fold_origin_decides_which_edge_is_first():
    t = np.linspace(0, 12 * PERIOD, 120001)
    v = edge_sawtooth(t, 1e-3, 0.0)
    phase, folded = measure.fold(t, v, PERIOD, 0, 12 * PERIOD, origin=PERIOD / 2)
    rising, falling = measure.edge_steps(phase, folded, PERIOD, guard=0.5e-6)
    assert rising == pytest.approx(-1e-3, rel=0.02)
    assert falling == pytest.approx(1e-3, rel=0.02)


def test_fold_refuses_a_window_without_a_period():
    t = np.linspace(0, 2 * PERIOD, 2001)
    with pytest.raises(MeasurementError):
        measure.fold(t, np.zeros_like(t), PERIOD, 0.2 * PERIOD, 1.1 * PERIOD, origin=0.0)
    with pytest.raises(MeasurementError):
        measure.fold(t, np.zeros_like(t), PERIOD, 0, 3 * PERIOD, origin=0.0)


def test_edge_steps_refuse_a_guard_with_no_ramp():
    phase = np.arange(100) * PERIOD / 100
    with pytest.raises(MeasurementError):
        measure.edge_steps(phase, np.zeros(100), PERIOD, guard=PERIOD / 4)


def test_settle_time_of_exponential():
    t = np.linspace(0, 100e-6, 20001)
    v = 1 - np.exp(-t / 10e-6)
    # Within 5% of the final value after 3 time constants.
    assert measure.settle_time(t, v, 1.0, 0.05, 0) == pytest.approx(10e-6 * math.log(20), rel=1e-3)


def test_settle_time_refuses_unsettled_wave():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, t * 1e5, 0.5, 0.01, 0)


def test_crossing_direction():
    t = np.linspace(0, 1, 1001)
    v = np.sin(2 * np.pi * t)
    assert measure.crossing(t, v, 0.5, rising=True) == pytest.approx(1 / 12, abs=1e-4)
    assert measure.crossing(t, v, 0.5, rising=False) == pytest.approx(5 / 12, abs=1e-4)


def clock(slip_at=None, periods=40):
    t = np.linspace(0, periods * PERIOD, periods * 200 + 1)
    phase = ((t / PERIOD) % 1.0) < 0.5
    if slip_at is not None:
        # One half period lost, as a divider that toggles on a wrong edge
        late = t > slip_at * PERIOD
        phase[late] = (((t[late] + PERIOD / 2) / PERIOD) % 1.0) < 0.5
    return t, 3.3 * phase


def test_regular_chopper_has_no_slip():
    t, phase = clock()
    assert measure.chopper_slips(t, phase, PERIOD, 1.65, start=PERIOD / 4) == 0


def test_slipped_chopper_is_counted():
    t, phase = clock(slip_at=20.2)
    assert measure.chopper_slips(t, phase, PERIOD, 1.65, start=PERIOD / 4) == 1


def test_chopper_at_wrong_rate_counts_every_period():
    t, phase = clock()
    assert measure.chopper_slips(t, phase, PERIOD / 2, 1.65) >= 39


def test_stopped_chopper_counts_every_period():
    t, _ = clock()
    assert measure.chopper_slips(t, np.zeros_like(t), PERIOD, 1.65) == 39


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

def two_pole(gain, pole1, pole2, sign=1.0):
    frequency = np.logspace(0, 8, 801)
    s = 2j * np.pi * frequency
    return frequency, sign * gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_of_two_pole_loop():
    frequency, loop = two_pole(1e4, 10.0, 1e5)
    # Crossover where |T| = 1, found analytically.
    omega1, omega2 = 2 * np.pi * 10.0, 2 * np.pi * 1e5
    x = np.roots([1 / (omega1 * omega2) ** 2, 1 / omega1 ** 2 + 1 / omega2 ** 2, 1 - 1e8])
    omega = math.sqrt(max(x.real))
    expected = 180 - math.degrees(math.atan(omega / omega1) + math.atan(omega / omega2))
    margin, crossover = measure.phase_margin(frequency, loop)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(omega / (2 * np.pi), rel=0.01)


def test_phase_margin_refuses_positive_feedback():
    frequency, loop = two_pole(1e4, 10.0, 1e5, sign=-1.0)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, loop)


def rhp_loop(gain=1e4, rhp=1.0, pole=1e5, sign=-1.0):
    frequency = np.logspace(-1, 8, 901)
    s = 2j * np.pi * frequency
    return frequency, sign * gain / (1 - s / (2 * np.pi * rhp)) / (1 + s / (2 * np.pi * pole))


def test_phase_margin_with_one_rhp_pole():
    # T = -K / (1 - s/p) / (1 + s/p2) crosses over near K p, 10 kHz here.
    frequency, loop = rhp_loop()
    margin, crossover = measure.phase_margin(frequency, loop, rhp_poles=1)
    omega = 2 * np.pi * crossover
    expected = 180 + math.degrees(np.angle(loop[np.argmin(abs(frequency - crossover))]))
    assert crossover == pytest.approx(1e4, rel=0.02)
    assert margin == pytest.approx(90 - math.degrees(math.atan(omega / (2 * np.pi * 1e5))), abs=0.5)
    assert margin == pytest.approx(expected, abs=1.0)


def test_phase_margin_refuses_rhp_claim_for_plain_positive_feedback():
    # Positive feedback through left-half-plane poles starts at -180 degrees too, but
    # its phase falls with frequency, so it is refused.
    frequency, loop = two_pole(1e4, 10.0, 1e5, sign=-1.0)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, loop, rhp_poles=1)


def test_phase_margin_refuses_rhp_loop_read_as_plain():
    frequency, loop = rhp_loop()
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, loop)


def test_phase_margin_decides_the_pole_count_from_the_start():
    frequency, loop = rhp_loop()
    assert measure.phase_margin(frequency, loop, rhp_poles=None) == \
        pytest.approx(measure.phase_margin(frequency, loop, rhp_poles=1))
    frequency, loop = two_pole(1e4, 10.0, 1e5)
    assert measure.phase_margin(frequency, loop, rhp_poles=None) == \
        pytest.approx(measure.phase_margin(frequency, loop))
    frequency, loop = two_pole(1e4, 10.0, 1e5, sign=-1.0)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, loop, rhp_poles=None)


def test_phase_margin_refuses_loop_without_crossover():
    frequency, loop = two_pole(1e4, 10.0, 1e5)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency[:300], loop[:300])


# -----------------------------------------------------------------------------
# Worst and ratio
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(31.0, 44.0), (44.0, 31.0)])
def test_worst_of_min_bound_in_both_orders(values):
    assert measure.worst(values, "min") == 31.0


@pytest.mark.parametrize("values", [(0.21, 0.47), (0.47, 0.21)])
def test_worst_of_max_bound_in_both_orders(values):
    assert measure.worst(values, "max") == 0.47


def test_worst_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.worst([], "max")
    with pytest.raises(MeasurementError):
        measure.worst([1.0, float("nan")], "max")


def test_reduction_db():
    assert measure.reduction_db(1e-3, 1e-5) == pytest.approx(40.0)
    assert measure.reduction_db(1e-5, 1e-3) == pytest.approx(-40.0)
    with pytest.raises(MeasurementError):
        measure.reduction_db(0.0, 1e-5)


# -----------------------------------------------------------------------------
# Vector files
# -----------------------------------------------------------------------------

def test_read_vectors(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(outp) \n 0.0 1.0\n 1e-6 1.5\n")
    data = measure.read_vectors(path)
    assert list(data) == ["time", "v(outp)"]
    assert data["v(outp)"][1] == 1.5


def test_read_vectors_keeps_the_later_of_a_repeated_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v\n0 1\n1e-6 2\n1e-6 3\n2e-6 4\n")
    data = measure.read_vectors(path)
    assert list(data["time"]) == [0, 1e-6, 2e-6]
    assert list(data["v"]) == [1, 3, 4]


def test_read_vectors_refuses_time_running_backwards(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v\n0 1\n2e-6 2\n1e-6 3\n")
    with pytest.raises(MeasurementError):
        measure.read_vectors(path)


@pytest.mark.parametrize("text", ["", "time v\n0 1\n1 x\n", "time v\n0 1 2\n", "time v\n0 nan\n1 1\n"])
def test_read_vectors_refuses_garbled_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_vectors(path)


def test_read_vectors_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_vectors(tmp_path / "absent.txt")
