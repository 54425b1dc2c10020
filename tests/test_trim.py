# =============================================================================
# test_trim.py : trim code choice and span errors
# =============================================================================

import pytest

from vasel import trim
from vasel.measure import MeasurementError
from vasel.spice import SimulationError


def test_nominal_gains_keep_nominal_code():
    assert trim.choose_code(80.0, 16.0) == 8


def test_low_gain_raises_code():
    # 1% low in both ranges needs five steps of 0.2%.
    assert trim.choose_code(79.2, 15.84) == 13


def test_high_gain_lowers_code():
    assert trim.choose_code(80.64, 16.128) == 4


@pytest.mark.parametrize("gains", [(80.0 * 0.996, 16.0 * 1.0), (80.0 * 1.0, 16.0 * 0.996)])
def test_code_balances_the_worse_range_in_both_orders(gains):
    # One range 0.4% low, the other exact: the best code splits the difference.
    code = trim.choose_code(*gains)
    worse = max(abs(trim.predicted_error(gains[0], 80, code)), abs(trim.predicted_error(gains[1], 16, code)))
    assert code in (9, 10)
    assert worse == pytest.approx(0.002, abs=2e-4)


def test_span_errors_known_answer():
    inputs = trim.span_inputs(24.3e-3)
    offset = 0.01
    outputs = [offset + 80 * 1.004 * value for value in inputs]
    errors = trim.span_errors(inputs, outputs, 80)
    assert errors == pytest.approx([0.4] * 2, abs=1e-9)


def test_span_errors_sign_and_compression():
    inputs = trim.span_inputs(60e-3)
    outputs = [16 * value * (1 - 0.01 * (value > 0)) for value in inputs]
    errors = trim.span_errors(inputs, outputs, 16)
    assert errors == pytest.approx([0, -1], abs=1e-9)


def test_span_needs_one_zero_point():
    with pytest.raises(MeasurementError):
        trim.span_errors([1e-3, 2e-3], [0.08, 0.16], 80)
    with pytest.raises(MeasurementError):
        trim.span_errors([0.0, 1e-3], [0.0], 80)


def test_header_moved_to_trim_conditions():
    header = "* ss\n.param MC_MM_SWITCH=1\n.option seed=3\n.temp -20\n.param vdd=3.0\n"
    moved = trim.at_conditions(header, 27.0, 3.3)
    assert ".temp 27\n" in moved and ".param vdd=3.3\n" in moved and ".option seed=3" in moved


def test_header_without_temperature_fails():
    with pytest.raises(SimulationError):
        trim.at_conditions("* tt\n.param vdd=3.3\n", 27.0, 3.3)


def test_deck_holds_each_point():
    deck, ends = trim.points_deck("* header", "cells.spice", "/root", 80, 11, [0.0, 1e-3])
    assert ends == pytest.approx([trim.FIRST_POINT + trim.SETTLE[80], trim.FIRST_POINT + 2 * trim.SETTLE[80]])
    assert "VT3 T3_S 0 {vdd}" in deck and "VT2 T2_S 0 0" in deck and "VT0 T0_S 0 {vdd}" in deck


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main([]) == 1
    assert "environment" in capsys.readouterr().err
