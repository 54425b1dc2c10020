# =============================================================================
# test_records.py : bridge sweep and spectrum measurements of the records
# =============================================================================

import numpy as np
import pytest

from vasel import records
from vasel.measure import MeasurementError
from vasel.spice import SimulationError

FS80 = 24.3e-3
FS16 = 60e-3


def sweep(gain, full_scale, shape):
    inputs = [fraction * full_scale for fraction in records.FRACTIONS]
    return inputs, [shape(value) for value in inputs]


# -----------------------------------------------------------------------------
# Gain error
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("factor, expected", [(1.004, 0.4), (0.993, -0.7)])
def test_gain_error_known_answer(factor, expected):
    inputs, outputs = sweep(80, FS80, lambda x: 0.012 + 80 * factor * x)
    assert records.gain_error(inputs, outputs, 80) == pytest.approx(expected, abs=1e-9)


def test_gain_error_takes_the_end_points_only():
    # A bow in the middle leaves the end-point gain alone.
    inputs, outputs = sweep(16, FS16, lambda x: 16 * x + 0.05 * (1 - (x / FS16) ** 2))
    assert records.end_point_gain(inputs, outputs) == pytest.approx(16.0, rel=1e-12)
    assert records.gain_error(inputs, outputs, 16) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_in_either_order_of_points():
    inputs, outputs = sweep(80, FS80, lambda x: 80 * 1.002 * x)
    assert records.gain_error(inputs[::-1], outputs[::-1], 80) == pytest.approx(0.2, abs=1e-9)


def test_gain_error_needs_a_positive_ideal():
    inputs, outputs = sweep(80, FS80, lambda x: 80 * x)
    with pytest.raises(MeasurementError, match="ideal gain"):
        records.gain_error(inputs, outputs, 0)


# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

def test_linearity_of_a_bow():
    # 16 (x + k x^2) leaves the end-point line by -16 k FS^2 at zero input,
    # which is k FS of the full-scale output 16 FS, here 0.06 %.
    k = 0.01
    inputs, outputs = sweep(16, FS16, lambda x: 16 * (x + k * x * x))
    assert records.linearity_error(inputs, outputs, 16 * FS16) == pytest.approx(k * FS16 * 100, rel=1e-9)


def test_linearity_of_a_cubic():
    # On the nine points the cubic c x^3 is furthest from the line at
    # x = FS/2, by 0.375 c FS^3.
    c = -5.0
    inputs, outputs = sweep(80, FS80, lambda x: 80 * (x + c * x ** 3))
    expected = 0.375 * abs(c) * FS80 ** 2 * 100
    assert records.linearity_error(inputs, outputs, 80 * FS80) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("bumps, expected", [((3e-3, -5e-3), 5e-3), ((5e-3, -3e-3), 5e-3),
                                              ((-3e-3, 5e-3), 5e-3), ((-5e-3, 3e-3), 5e-3)])
def test_linearity_takes_the_largest_deviation_in_either_order(bumps, expected):
    inputs, outputs = sweep(80, FS80, lambda x: 80 * x + 0.3)
    outputs[2] += bumps[0]
    outputs[6] += bumps[1]
    assert records.linearity_error(inputs, outputs, 80 * FS80) == pytest.approx(expected / (80 * FS80) * 100)


def test_a_straight_sweep_has_no_linearity_error():
    inputs, outputs = sweep(16, FS16, lambda x: -0.02 + 15.9 * x)
    assert records.linearity_error(inputs, outputs, 16 * FS16) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("inputs, outputs, reason", [
    ([0.0, 1e-3], [0.0, 0.08], "three points"),
    ([0.0, 1e-3, 2e-3], [0.0, 0.08], "equal length"),
    ([0.0, 1e-3, 1e-3], [0.0, 0.08, 0.08], "share one input"),
    ([0.0, 1e-3, 2e-3], [0.0, float("nan"), 0.16], "not finite"),
])
def test_garbled_sweeps_fail(inputs, outputs, reason):
    with pytest.raises(MeasurementError, match=reason):
        records.linearity_error(inputs, outputs, 1.0)
    with pytest.raises(MeasurementError, match=reason):
        records.gain_error(inputs, outputs, 80)


# -----------------------------------------------------------------------------
# Settled points
# -----------------------------------------------------------------------------

def chopped(levels, hold=150e-6, step=100e-9, amplitude=50e-6):
    """A triangle ripple at 40 kHz on each level in turn, the old level still at each end."""
    t = np.arange(0, hold * len(levels) + step / 2, step)
    index = np.clip(np.ceil(t / hold - 1e-6).astype(int) - 1, 0, len(levels) - 1)
    level = np.array(levels)[index]
    triangle = amplitude * (4 * np.abs((t * records.FCH) % 1 - 0.5) - 1)
    return t, level + triangle


def test_settled_points_read_the_level_under_the_ripple():
    t, v = chopped([-0.5, 0.25, 1.0])
    values = records.settled_points(t, v, [150e-6, 300e-6, 450e-6], tolerance=1e-6)
    assert values == pytest.approx([-0.5, 0.25, 1.0], abs=1e-9)


def test_an_unsettled_point_fails():
    t = np.arange(0, 200e-6, 100e-9)
    v = 1.0 - np.exp(-t / 40e-6)
    with pytest.raises(MeasurementError, match="still moved"):
        records.settled_points(t, v, [150e-6], tolerance=1e-6)


# -----------------------------------------------------------------------------
# Spectrum lines
# -----------------------------------------------------------------------------

def tones(step=20e-9, length=0.5e-3, offset=0.3):
    t = np.arange(0, length + step / 2, step)
    v = (offset + 3e-3 * np.cos(2 * np.pi * 40e3 * t + 0.4) + 0.5e-3 * np.sin(2 * np.pi * 80e3 * t)
         - 1.25e-3 * np.cos(2 * np.pi * 120e3 * t))
    return t, v


def test_line_amplitudes_known_answer():
    t, v = tones()
    frequency, amplitude = records.hann_spectrum(t, v, 0.0, 0.5e-3)
    lines = records.line_amplitudes(frequency, amplitude)
    assert lines[40e3] == pytest.approx(3e-3, rel=1e-9)
    assert lines[80e3] == pytest.approx(0.5e-3, rel=1e-9)
    assert lines[120e3] == pytest.approx(1.25e-3, rel=1e-9)


def test_spectrum_ignores_the_offset_and_reads_a_later_window():
    t, v = tones(length=1e-3, offset=-1.9)
    frequency, amplitude = records.hann_spectrum(t, v, 0.25e-3, 0.75e-3)
    assert frequency[1] == pytest.approx(2e3)
    assert amplitude[0] < 1e-12
    assert records.line_amplitudes(frequency, amplitude)[40e3] == pytest.approx(3e-3, rel=1e-9)


def test_a_line_off_the_bins_fails():
    t, v = tones(length=0.51e-3)
    frequency, amplitude = records.hann_spectrum(t, v, 0.0, 0.51e-3)
    with pytest.raises(MeasurementError, match="not on a bin"):
        records.line_amplitudes(frequency, amplitude)


def test_uneven_samples_fail():
    t, v = tones()
    t = t.copy()
    t[100:] += 5e-9
    with pytest.raises(MeasurementError, match="evenly spaced"):
        records.hann_spectrum(t, v, 0.0, 0.4e-3)


def test_a_short_record_fails():
    t, v = tones(length=0.3e-3)
    with pytest.raises(MeasurementError, match="do not cover"):
        records.hann_spectrum(t, v, 0.0, 0.5e-3)


def test_a_spectrum_with_a_bad_value_fails():
    t, v = tones()
    v[10] = np.inf
    with pytest.raises(MeasurementError, match="not finite"):
        records.hann_spectrum(t, v, 0.0, 0.5e-3)


# -----------------------------------------------------------------------------
# Records and plans
# -----------------------------------------------------------------------------

def record(start=0.0, stop=1e-3, step=100e-9, rrl_on=1):
    t = np.arange(start, stop + step / 2, step)
    return {"time": t, "vout": np.zeros_like(t), "p": np.where((t // 12.5e-6) % 2 == 0, 1.0, -1.0),
            "hold": np.zeros_like(t), "rrl_on": np.full_like(t, rrl_on)}


def test_a_good_record_passes():
    records.check_record(record(), True, 0.1e-3, 0.9e-3)


def test_a_stopped_chopper_fails():
    data = record()
    data["p"][data["time"] > 0.5e-3] = 1.0
    with pytest.raises(MeasurementError, match="chopper edges"):
        records.check_record(data, True, 0.1e-3, 0.9e-3)


def test_a_record_in_the_wrong_rrl_state_fails():
    with pytest.raises(MeasurementError, match="RRL is not off"):
        records.check_record(record(rrl_on=1), False, 0.1e-3, 0.9e-3)
    with pytest.raises(MeasurementError, match="RRL is not on"):
        records.check_record(record(rrl_on=0), True, 0.1e-3, 0.9e-3)


def test_a_garbled_phase_fails():
    data = record()
    data["p"][100] = 0.3
    with pytest.raises(MeasurementError, match="not \\+1 or -1"):
        records.check_record(data, True, 0.0, 0.9e-3)


def test_a_record_that_ends_early_fails():
    with pytest.raises(MeasurementError, match="no rows"):
        records.check_record(record(stop=0.5e-3), True, 0.6e-3, 0.9e-3)


@pytest.mark.parametrize("gain", [80, 16])
def test_bridge_plan_steps_up_through_the_range(gain):
    events, ends, end = records.bridge_plan(gain, 11)
    steps = [(time, value) for time, name, value in events if name == "vin"]
    assert [value for _, value in steps] == pytest.approx(records.bridge_inputs(gain))
    assert steps[0][1] == pytest.approx(-records.RANGES[gain])
    assert steps[-1][1] == pytest.approx(records.RANGES[gain])
    assert [time for time, _ in steps[1:]] == pytest.approx(ends[:-1])
    assert np.diff(ends) == pytest.approx(records.HOLD[gain])
    assert end == ends[-1]
    assert (0.0, "range", int(gain == 16)) in events and (0.0, "trim", 11) in events
    assert (0.0, "rrl_en", 1) in events


def test_trim_code_comes_from_the_code_8_end_points():
    # Both ranges 0.6 % low at code 8 need three steps of 0.2 %.
    outputs = {}
    for gain, full_scale in records.RANGES.items():
        for code in records.CODES:
            scale = gain * 0.994 * (1 + (code - 8) * 0.002)
            outputs[gain, code] = [scale * value for value in records.bridge_inputs(gain)]
    figures, code = records.bridge_figures(outputs)
    assert code == 11
    assert figures[80, 8]["gain_error"] == pytest.approx(-0.6, abs=1e-9)
    assert figures[16, 11]["gain_error"] == pytest.approx(100 * (0.994 * 1.006 - 1), abs=1e-9)


@pytest.mark.parametrize("errors, expected", [((0.1, -0.3), (16, -0.3)), ((-0.3, 0.1), (80, -0.3))])
def test_trimmed_error_takes_the_worse_range_in_either_order(errors, expected):
    figures = {(80, 9): {"gain_error": errors[0], "span": errors[0] / 2},
               (16, 9): {"gain_error": errors[1], "span": errors[1] / 2}}
    assert records.trimmed_error(figures, 9) == expected


def test_a_missing_nominal_sweep_fails():
    outputs = {(80, 8): [80 * value for value in records.bridge_inputs(80)]}
    with pytest.raises(MeasurementError, match="range 16 code 8"):
        records.bridge_figures(outputs)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_a_sample_outside_the_run_fails(tmp_path, capsys):
    assert records.main(["11", "--out", str(tmp_path), "--plots", str(tmp_path)]) == 1
    assert "sample 11 is not 0" in capsys.readouterr().err


def test_a_failed_simulation_ends_the_command(monkeypatch, tmp_path, capsys):
    def failing(sample, out, cores):
        raise SimulationError("signoff sim failed (exit 2)")
    monkeypatch.setattr(records, "sample_files", failing)
    assert records.main(["0", "--out", str(tmp_path), "--plots", str(tmp_path)]) == 1
    assert "records: signoff sim failed" in capsys.readouterr().err
    assert not (tmp_path / "model_bridge.png").exists()
