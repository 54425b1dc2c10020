# =============================================================================
# test_params.py : model parameters from block runs, and the model bench
# =============================================================================

import math

import numpy as np
import pytest

from vasel import model_bench, params
from vasel.measure import MeasurementError


# -----------------------------------------------------------------------------
# Edge steps
# -----------------------------------------------------------------------------

def edge_wave(step, slope_after, edge=10e-6):
    t = np.arange(0, 20e-6, 20e-9)
    v = np.where(t < edge, 0.01, 0.01 + step + slope_after * (t - edge))
    return t, v


@pytest.mark.parametrize("step", [50e-6, -80e-6])
def test_edge_fit_reads_step_and_slope(step):
    t, v = edge_wave(step, -2000.0)
    measured, slope = params.edge_fit(t, v, 10e-6)
    assert measured == pytest.approx(step, abs=1e-9)
    assert slope == pytest.approx(-2000.0, rel=1e-6)


def test_edge_fit_needs_points():
    t = np.array([0.0, 5e-6, 20e-6])
    with pytest.raises(MeasurementError, match="too few time points"):
        params.edge_fit(t, np.zeros(3), 10e-6)


def pair(step_fall, slope_fall, step_rise, slope_rise):
    return {"step_fall": step_fall, "slope_fall": slope_fall, "step_rise": step_rise, "slope_rise": slope_rise}


def test_nulled_steps_interpolate_to_zero_slope():
    # Step and slope both linear in the current: slope = 3000 + 4e10 I and
    # step = 20 uV + 500 I, so the null is -75 nA and the step there 19.9625 uV.
    current = -100e-9
    plain = pair(20e-6, 3000.0, -30e-6, -3000.0)
    trial = pair(20e-6 + 500 * current, 3000.0 + 4e10 * current,
                 -30e-6 - 500 * current, -3000.0 - 4e10 * current)
    steps = params.nulled_steps(plain, trial, current)
    assert steps["null_fall"] == pytest.approx(-75e-9)
    assert steps["null_rise"] == pytest.approx(-75e-9)
    assert steps["fall"] == pytest.approx(20e-6 - 500 * 75e-9)
    assert steps["rise"] == pytest.approx(-30e-6 + 500 * 75e-9)


def test_nulled_steps_refuse_an_unmoved_slope():
    plain = pair(1e-6, 100.0, 1e-6, -100.0)
    with pytest.raises(MeasurementError, match="did not move the slope"):
        params.nulled_steps(plain, dict(plain), -100e-9)


def test_settled_value_refuses_a_moving_output():
    t = np.arange(0, 500e-6, 100e-9)
    v = 0.05 * (1 - np.exp(-t / 100e-6))
    with pytest.raises(MeasurementError, match="still moves"):
        params.settled_value(t, v, 400e-6)
    assert params.settled_value(t, np.full_like(t, 0.05), 400e-6) == pytest.approx(0.05)


# -----------------------------------------------------------------------------
# Netlist and log reading
# -----------------------------------------------------------------------------

NETLIST = """\
.subckt outab A B
XCMP1 A B sky130_fd_pr__cap_mim_m3_1 w=176.6
+ l=176.6
XCMP2 A B sky130_fd_pr__cap_mim_m3_2 w=136.8 l=136.8
.ends
.subckt rrl A B
XCSP A B sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
.ends
"""


def test_netlist_instances_read_continued_lines():
    found = params.netlist_instances(NETLIST, "outab", ("XCMP1", "XCMP2"))
    assert found["XCMP1"] == ("sky130_fd_pr__cap_mim_m3_1", "w=176.6 l=176.6")
    assert found["XCMP2"][0] == "sky130_fd_pr__cap_mim_m3_2"


def test_netlist_instances_missing_capacitor_fails():
    with pytest.raises(MeasurementError, match="lacks XCIP"):
        params.netlist_instances(NETLIST, "rrl", ("XCSP", "XCIP"))


def test_capacitor_figures_known_and_garbled():
    log = "capacitor cm 1.0e-10\ncapacitor cs 8e-12\ncapacitor cint 4e-11\n"
    assert params.capacitor_figures(log)["cs"] == pytest.approx(8e-12)
    with pytest.raises(MeasurementError, match="not numeric"):
        params.capacitor_figures(log.replace("8e-12", "8e-1x"))
    with pytest.raises(MeasurementError, match="cint missing"):
        params.capacitor_figures("capacitor cm 1e-10\ncapacitor cs 8e-12\n")
    with pytest.raises(MeasurementError, match="reads"):
        params.capacitor_figures(log.replace("1.0e-10", "0"))


def test_printed_values_need_every_name():
    log = "short_isum = 1.5e-08\n held_i4 = -2e-8 \n"
    values = params.printed_values(log, ["short_isum", "held_i4"])
    assert values == {"short_isum": 1.5e-8, "held_i4": -2e-8}
    with pytest.raises(MeasurementError, match="missing from the log: held_ictl"):
        params.printed_values(log, ["short_isum", "held_ictl"])
    with pytest.raises(MeasurementError, match="not finite"):
        params.printed_values("short_isum = nan\n", ["short_isum"])


def rrl_log(isum=12e-9, gm4=15.5e-6, gm3=7e-6, r3=44e6, rsum=6.7e9):
    rows = {
        "short": (isum, 0.0, 0.0),
        "sum_step": (isum + params.RRL_STEP_CONTROL / rsum, 0.0, 0.0),
        "held": (isum, -8e-9, -20e-9),
        "control_step": (isum, -8e-9 - params.RRL_STEP_CONTROL / r3, -20e-9 + gm4 * params.RRL_STEP_CONTROL),
        "held_sum_step": (isum, -8e-9 + gm3 * params.RRL_STEP_SUM, -20e-9),
    }
    lines = []
    for point, (isum_value, ictl, i4) in rows.items():
        lines += [f"{point}_isum = {isum_value:.12e}", f"{point}_ictl = {ictl:.12e}", f"{point}_i4 = {i4:.12e}"]
    return "\n".join(lines)


def test_rrl_figures_known_answer():
    figures = params.rrl_figures(rrl_log())
    assert figures["e_cb1"] == pytest.approx(24e-9)
    assert figures["gm4"] == pytest.approx(15.5e-6, rel=1e-6)
    assert figures["gm3"] == pytest.approx(7e-6, rel=1e-6)
    assert figures["r3"] == pytest.approx(44e6, rel=1e-6)
    assert figures["rsum"] == pytest.approx(6.7e9, rel=1e-6)


def test_rrl_figures_missing_point_fails():
    log = "\n".join(line for line in rrl_log().splitlines() if not line.startswith("control_step"))
    with pytest.raises(MeasurementError, match="control_step"):
        params.rrl_figures(log)


# -----------------------------------------------------------------------------
# Gains
# -----------------------------------------------------------------------------

def test_cubic_fit_known_answer():
    inputs = [-0.06, -0.03, 0.0, 0.03, 0.06]
    outputs = [0.002 + 16 * (x - 3.0 * x ** 3) for x in inputs]
    gain, cubic = params.cubic_fit(inputs, outputs)
    assert gain == pytest.approx(16.0, rel=1e-9)
    assert cubic == pytest.approx(-3.0, rel=1e-6)


def test_gain_parameters_known_answer():
    gm1, gm2 = 2e-4, 2.5e-4
    measured = {}
    for gain, full_scale in params.RANGES.items():
        measured[f"range{gain}"] = [gain * 0.99 * fraction * full_scale for fraction in params.GAIN_POINTS]
    half = params.RANGES[80] / 2
    measured["code0"] = [0.0, 80 * half * (1 - 8 * 0.002)]
    measured["code15"] = [0.0, 80 * half * (1 + 7 * 0.002)]
    values, _ = params.gain_parameters(measured, gm1, gm2)
    assert values["beta80"] == pytest.approx(gm1 / (gm2 * 79.2))
    assert values["beta16"] == pytest.approx(gm1 / (gm2 * 15.84))
    assert values["trim_lsb"] == pytest.approx(0.002, rel=1e-9)
    assert values["c3_1"] == pytest.approx(0.0, abs=1e-9)


# -----------------------------------------------------------------------------
# Model bench
# -----------------------------------------------------------------------------

def test_ripple_lines_known_answer():
    t = np.arange(0, model_bench.T_OFF_END + 20e-9, 10e-9)
    on = 5e-6 * np.sin(2 * math.pi * 40e3 * t)
    off = 3e-3 * np.sin(2 * math.pi * 40e3 * t)
    v = np.where(t < model_bench.T_ON_END, on, off)
    lines = model_bench.ripple_lines(t, v)
    assert lines["on"] == pytest.approx(5e-6, rel=1e-3)
    assert lines["off"] == pytest.approx(3e-3, rel=1e-3)


@pytest.mark.parametrize("values, expected", [((2.0, 1.0), 6.0206), ((1.0, 2.0), -6.0206)])
def test_difference_db_both_orders(values, expected):
    assert model_bench.difference_db(*values) == pytest.approx(expected, abs=1e-4)


def test_difference_db_refuses_zero():
    with pytest.raises(MeasurementError, match="zero"):
        model_bench.difference_db(0.0, 1e-6)


def test_rrl_time_constant_known_answer():
    t = np.arange(0, model_bench.SETTLING_END, 10e-9)
    v = 1e-3 * np.exp(-t / 40e-6) * np.sin(2 * math.pi * 40e3 * t)
    assert model_bench.rrl_time_constant(t, v) == pytest.approx(40e-6, rel=0.03)


def test_rrl_time_constant_refuses_growth():
    t = np.arange(0, model_bench.SETTLING_END, 10e-9)
    v = 1e-6 * np.exp(t / 100e-6) * np.sin(2 * math.pi * 40e3 * t)
    with pytest.raises(MeasurementError, match="does not decay"):
        model_bench.rrl_time_constant(t, v)
