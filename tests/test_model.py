# =============================================================================
# test_model.py : known answers and failures of the real-number model
# =============================================================================

import math
import pathlib
import re

import pytest

from vasel import measure, model
from vasel.spice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"
TYPICAL = CASES / "model_typical.params"
FCH = 40e3
PERIOD = 1 / FCH
FS80 = 24.3e-3


def typical():
    values = {}
    for line in TYPICAL.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """One work folder for the module, so that the model is compiled once."""
    return tmp_path_factory.mktemp("model")


def start(vin=0.0):
    return [(0.0, "vin", vin), (0.0, "range", 0), (0.0, "trim", 8), (0.0, "rrl_en", 0),
            (1e-6, "clk", 1)]


# -----------------------------------------------------------------------------
# Parameter names
# -----------------------------------------------------------------------------

def test_names_match_the_reader():
    text = (model.MODEL / "params.sv").read_text()
    block = re.search(r"string NAMES \[COUNT\] = '\{(.*?)\};", text, re.S).group(1)
    assert tuple(re.findall(r'"(\w+)"', block)) == model.PARAMS
    assert int(re.search(r"localparam int\s+COUNT = (\d+);", text).group(1)) == len(model.PARAMS)


def test_typical_file_holds_every_name():
    assert sorted(typical()) == sorted(model.PARAMS)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_closed_loop_gain_80(folder):
    values = typical()
    events = start(FS80) + [(0.4e-3, "vin", -FS80)]
    record = model.run(values, events, 0.8e-3, folder, record=2e-7)
    t, v = record["time"], record["vout"]
    high = measure.period_mean(t, v, PERIOD, 0.3e-3, 0.4e-3)
    low = measure.period_mean(t, v, PERIOD, 0.7e-3, 0.8e-3)
    expected = values["gm1"] / (values["gm2"] * values["beta80"])
    assert expected == pytest.approx(80.0)
    assert (high - low) / (2 * FS80) == pytest.approx(expected, rel=0.005)


@pytest.fixture(scope="module")
def ripple(folder):
    """40 kHz output line at zero input, RRL off and then on."""
    events = start() + [(0.35e-3, "rrl_en", 1)]
    record = model.run(TYPICAL, events, 0.85e-3, folder, record=1e-7)
    t, v = record["time"], record["vout"]
    off, _ = measure.tone(t, v, FCH, 0.25e-3, 0.35e-3)
    on, _ = measure.tone(t, v, FCH, 0.75e-3, 0.85e-3)
    return record, off, on


def test_rrl_off_ripple_matches_hand_value(ripple):
    _, off, _ = ripple
    values = typical()
    load = abs(complex(values["gm2"] * values["beta80"], 2 * math.pi * FCH * values["cm"]))
    hand = 4 / math.pi * values["vos1"] * values["gm1"] / load
    assert off == pytest.approx(hand, rel=0.10)


def test_rrl_lowers_ripple(ripple):
    record, off, on = ripple
    assert measure.reduction_db(off, on) >= 30.0
    assert record["rrl_on"][-1] == 1
    assert record["vint"][-1] > 0


def test_record_columns_and_end(ripple):
    record, _, _ = ripple
    assert tuple(record) == model.COLUMNS
    assert record["time"][0] == 0.0
    assert record["time"][-1] == pytest.approx(0.85e-3)
    assert set(record["p"][record["time"] > 2e-6]) == {-1.0, 1.0}


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

SHORT = 2e-6


def test_missing_parameter_fails(folder):
    values = typical()
    del values["gm4"]
    with pytest.raises(SimulationError, match="parameter gm4 is missing"):
        model.run(values, start(), SHORT, folder)


def test_unknown_parameter_fails(folder):
    values = typical()
    values["gm5"] = 1e-6
    with pytest.raises(SimulationError, match="unknown parameter gm5"):
        model.run(values, start(), SHORT, folder)


def test_nan_parameter_fails(folder):
    values = typical()
    values["ie"] = float("nan")
    with pytest.raises(SimulationError, match="value of ie is not a finite number"):
        model.run(values, start(), SHORT, folder)


def test_garbled_line_fails(folder, tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text(TYPICAL.read_text().replace("cm           100e-12", "cm = 100e-12"))
    with pytest.raises(SimulationError, match="expected a name and a value"):
        model.run(path, start(), SHORT, folder)


def test_missing_plan_fails(folder, tmp_path):
    with pytest.raises(SimulationError, match="cannot open the plan"):
        model.simulate(TYPICAL, tmp_path / "none.plan", folder)


def test_events_out_of_order_fail(folder):
    events = start() + [(1e-6, "trim", 9), (0.5e-6, "trim", 7)]
    with pytest.raises(SimulationError, match="comes after one at"):
        model.run(TYPICAL, events, SHORT, folder)


def test_unknown_input_fails(folder):
    with pytest.raises(SimulationError, match="unknown input clock"):
        model.run(TYPICAL, start() + [(1e-6, "clock", 1)], SHORT, folder)


def test_fractional_code_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="whole numbers"):
        model.write_plan([(0.0, "trim", 8.5)], SHORT, tmp_path / "plan")


def test_parameter_that_is_not_a_number_is_refused(tmp_path):
    values = typical()
    values["t_hold"] = "soon"
    with pytest.raises(SimulationError, match="t_hold is 'soon', not a number"):
        model.write_params(values, tmp_path / "params")


# -----------------------------------------------------------------------------
# Unused parameters
# -----------------------------------------------------------------------------

def test_unused_parameter_runs_while_not_needed(tmp_path):
    values = typical()
    values["beta16"] = None
    values["t_hold"] = None
    record = model.run(values, start(), 0.1e-3, tmp_path, record=1e-6)
    assert record["time"][-1] >= 0.1e-3 * (1 - 1e-9)


def test_unused_parameter_stops_a_plan_that_needs_it(tmp_path):
    values = typical()
    values["beta16"] = None
    with pytest.raises(SimulationError, match="beta16 unused"):
        model.run(values, start() + [(50e-6, "range", 1)], 0.1e-3, tmp_path, record=1e-6)


def test_a_needed_parameter_cannot_be_unused(tmp_path):
    values = typical()
    values["gm1"] = None
    with pytest.raises(SimulationError, match="gm1"):
        model.write_params(values, tmp_path / "model.params")
