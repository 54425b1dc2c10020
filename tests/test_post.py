# =============================================================================
# test_post.py : bench figures from synthetic run folders
# =============================================================================

import math

import numpy as np
import pytest

from vasel import post
from vasel.measure import MeasurementError

PERIOD = post.PERIOD


def chopper(t, slip_at=None):
    """A clean P1 phase, or one that loses half a period at slip_at."""
    shifted = t + (PERIOD / 2) * (t > slip_at) if slip_at is not None else t
    return 3.3 * ((((shifted - 2e-6) / PERIOD) % 1.0) < 0.5) * (t > 2e-6)


def write_vectors(path, columns, phase=True, slip_at=None):
    if phase:
        columns = dict(columns)
        columns[post.CHOPPER] = chopper(columns["time"], slip_at)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_deck(folder, params):
    lines = ["* synthetic deck"] + [f".param {name}={value}" for name, value in params.items()]
    (folder / "run.sp").write_text("\n".join(lines) + "\n.end\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def steps(t, levels):
    """Piecewise-constant differential output: (end time, level) pairs."""
    v = np.zeros_like(t)
    start = 0.0
    for end, level in levels:
        v[(t >= start) & (t < end)] = level
        start = end
    v[t >= start] = levels[-1][1]
    return v


# -----------------------------------------------------------------------------
# Deck parameters
# -----------------------------------------------------------------------------

def test_spice_numbers():
    assert post.spice_number("24.3m") == pytest.approx(0.0243)
    assert post.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert post.spice_number("2u") == pytest.approx(2e-6)
    assert post.spice_number("-3e-3") == pytest.approx(-3e-3)
    with pytest.raises(MeasurementError):
        post.spice_number("abc")


def test_deck_params_skip_expressions(tmp_path):
    (tmp_path / "run.sp").write_text("* t\n.param a=1m b={a*2} c = 5k\n.PARAM d=2\n")
    assert post.deck_params(tmp_path / "run.sp") == {"a": 1e-3, "c": 5e3, "d": 2.0}
    with pytest.raises(MeasurementError):
        post.need({"a": 1}, "a", "b")


# -----------------------------------------------------------------------------
# func
# -----------------------------------------------------------------------------

FUNC_PARAMS = {"fs80": "24.3m", "fs16": "60m", "t_window": "50u", "t_pos80": "0.4m",
               "t_neg80": "0.8m", "t_range": "0.8m", "t_pos16": "1.6m", "t_neg16": "2m"}


def func_folder(tmp_path, gain80=80.0, gain16=16.0, ripple=0.0, dips=()):
    t = np.linspace(0, 2e-3, 40001)
    levels = [(0.4e-3, gain80 * 0.0243), (0.8e-3, -gain80 * 0.0243), (1.2e-3, -gain16 * 0.0243),
              (1.6e-3, gain16 * 0.06), (2.1e-3, -gain16 * 0.06)]
    v = steps(t, levels) + ripple * np.cos(2 * np.pi * post.FCH * t)
    vectors = {"time": t, "v(outp)": 1.65 + v / 2, "v(outn)": 1.65 - v / 2}
    for device in post.CASCODES:
        vectors[device] = np.full(t.size, 0.3)
    for device, end, margin in dips:
        vectors[device][(t > end - 60e-6) & (t <= end)] = margin
    write_vectors(tmp_path / "func.txt", vectors)
    write_deck(tmp_path, FUNC_PARAMS)
    return tmp_path


def test_func_exact_gain(tmp_path, capsys):
    post.func(func_folder(tmp_path, ripple=1e-3))
    found = figures(capsys)
    assert found["fs_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert found["ripple_after_range_uv"] == pytest.approx(1000.0, rel=1e-3)


@pytest.mark.parametrize("held, after", [(300e-6, 5e-6), (5e-6, 300e-6)])
def test_func_ripple_in_and_after_the_hold(tmp_path, capsys, held, after):
    func_folder(tmp_path)
    data = post.measure.read_vectors(tmp_path / "func.txt")
    t = data["time"]
    amplitude = np.where((t >= 0.8e-3) & (t < 1.2e-3), held, after)
    ripple = amplitude * np.sin(2 * np.pi * post.FCH * t)
    data["v(outp)"] = data["v(outp)"] + ripple / 2
    data["v(outn)"] = data["v(outn)"] - ripple / 2
    del data[post.CHOPPER]
    write_vectors(tmp_path / "func.txt", data)
    post.func(tmp_path)
    found = figures(capsys)
    assert found["ripple_in_hold_uv"] == pytest.approx(held * 1e6, rel=1e-3)
    assert found["ripple_after_range_uv"] == pytest.approx(after * 1e6, rel=1e-3)


@pytest.mark.parametrize("gains, expected", [((81.0, 16.0), 1.25), ((80.0, 15.6), 2.5)])
def test_func_reports_the_worse_range(tmp_path, capsys, gains, expected):
    post.func(func_folder(tmp_path, *gains))
    assert figures(capsys)["fs_error_pct"] == pytest.approx(expected, rel=1e-3)


def test_func_cascode_margin(tmp_path, capsys):
    post.func(func_folder(tmp_path))
    assert figures(capsys)["fold_cas_margin_v"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("dips, expected", [
    ((("margin_nn", 0.8e-3, 0.05), ("margin_pp", 2e-3, 0.12)), 0.05),
    ((("margin_nn", 0.8e-3, 0.12), ("margin_pp", 2e-3, -0.05)), -0.05)])
def test_func_cascode_margin_takes_the_smallest(tmp_path, capsys, dips, expected):
    post.func(func_folder(tmp_path, dips=dips))
    assert figures(capsys)["fold_cas_margin_v"] == pytest.approx(expected, rel=1e-6)


def test_func_refuses_a_run_without_cascode_margins(tmp_path):
    func_folder(tmp_path)
    data = post.measure.read_vectors(tmp_path / "func.txt")
    del data["margin_pn"]
    write_vectors(tmp_path / "func.txt", data)
    with pytest.raises(MeasurementError):
        post.func(tmp_path)


def test_func_counts_a_slipped_chopper(tmp_path, capsys):
    func_folder(tmp_path)
    data = post.measure.read_vectors(tmp_path / "func.txt")
    del data[post.CHOPPER]
    write_vectors(tmp_path / "func.txt", data, slip_at=1.1e-3)
    post.func(tmp_path)
    found = figures(capsys)
    assert found["chopper_slips"] >= 1
    assert found["fs_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_func_clean_chopper_has_no_slip(tmp_path, capsys):
    post.func(func_folder(tmp_path))
    assert figures(capsys)["chopper_slips"] == 0


def test_func_refuses_a_run_without_chopper_phase(tmp_path):
    func_folder(tmp_path)
    data = post.measure.read_vectors(tmp_path / "func.txt")
    write_vectors(tmp_path / "func.txt", {"time": data["time"], "v(outp)": data["v(outp)"],
                                          "v(outn)": data["v(outn)"]}, phase=False)
    with pytest.raises(MeasurementError, match="chopper phase"):
        post.func(tmp_path)


def test_func_missing_waveform(tmp_path):
    write_deck(tmp_path, FUNC_PARAMS)
    with pytest.raises(MeasurementError):
        post.func(tmp_path)


def test_func_missing_param(tmp_path):
    func_folder(tmp_path)
    write_deck(tmp_path, {name: value for name, value in FUNC_PARAMS.items() if name != "t_neg16"})
    with pytest.raises(MeasurementError):
        post.func(tmp_path)


# -----------------------------------------------------------------------------
# ripple
# -----------------------------------------------------------------------------

RIPPLE_PARAMS = {"t_window": "100u", "t_off80": "0.4m", "t_on80": "1m", "t_off16": "1.4m", "t_on16": "2m"}


def ripple_folder(tmp_path, amplitudes, offset_uv=30.0):
    t = np.linspace(0, 2e-3, 80001)
    ends = [0.4e-3, 1e-3, 1.4e-3, 2.0001e-3]
    gains = [80, 80, 16, 16]
    v = np.zeros_like(t)
    start = 0.0
    for end, amplitude, gain in zip(ends, amplitudes, gains):
        part = (t >= start) & (t < end)
        v[part] = gain * offset_uv * 1e-6 + amplitude * np.sin(2 * np.pi * post.FCH * t[part])
        start = end
    write_vectors(tmp_path / "ripple.txt", {"time": t, "v(outp)": 1.65 + v / 2, "v(outn)": 1.65 - v / 2})
    write_deck(tmp_path, RIPPLE_PARAMS)
    return tmp_path


@pytest.mark.parametrize("amplitudes, expected", [
    ((10e-3, 20e-6, 10e-3, 100e-6), 40.0),
    ((10e-3, 100e-6, 10e-3, 20e-6), 40.0),
])
def test_ripple_reduction_worse_range_in_both_orders(tmp_path, capsys, amplitudes, expected):
    post.ripple(ripple_folder(tmp_path, amplitudes))
    found = figures(capsys)
    assert found["reduction_db"] == pytest.approx(expected, abs=0.05)
    assert found["offset_uv"] == pytest.approx(30.0, rel=1e-3)


def test_ripple_resolves_20_microvolts(tmp_path, capsys):
    post.ripple(ripple_folder(tmp_path, (2e-3, 20e-6, 2e-3, 20e-6)))
    found = figures(capsys)
    assert found["ripple_on80_uv"] == pytest.approx(20.0, rel=2e-3)
    assert found["reduction_db"] == pytest.approx(40.0, abs=0.05)


def test_ripple_offset_sign_is_magnitude(tmp_path, capsys):
    post.ripple(ripple_folder(tmp_path, (1e-3, 1e-5, 1e-3, 1e-5), offset_uv=-12.0))
    found = figures(capsys)
    assert found["offset80_uv"] == pytest.approx(-12.0, rel=1e-3)
    assert found["offset_uv"] == pytest.approx(12.0, rel=1e-3)


@pytest.mark.parametrize("step", [50e-6, -50e-6])
def test_ripple_edge_step_at_the_chopper_edges(tmp_path, capsys, step):
    ripple_folder(tmp_path, (1e-3, 1e-5, 1e-3, 1e-5))
    t = np.linspace(0, 2e-3, 80001)
    phase = (((t - 2e-6) / PERIOD) % 1.0) < 0.5
    v = 30e-6 * np.where(t < 1.4e-3, 80, 16) + np.where(phase, step / 2, -step / 2)
    write_vectors(tmp_path / "ripple.txt", {"time": t, "v(outp)": 1.65 + v / 2, "v(outn)": 1.65 - v / 2})
    post.ripple(tmp_path)
    found = figures(capsys)
    assert found["edge_step80_uv"] == pytest.approx(abs(step) * 1e6, rel=0.02)
    assert found["edge_step16_uv"] == pytest.approx(abs(step) * 1e6, rel=0.02)


def test_ripple_garbled_file(tmp_path):
    ripple_folder(tmp_path, (1e-3, 1e-5, 1e-3, 1e-5))
    text = (tmp_path / "ripple.txt").read_text().splitlines()
    text[100] = text[100][:20]
    (tmp_path / "ripple.txt").write_text("\n".join(text))
    with pytest.raises(MeasurementError):
        post.ripple(tmp_path)


# -----------------------------------------------------------------------------
# Loop gains
# -----------------------------------------------------------------------------

def test_loop_gain_file(tmp_path, capsys):
    frequency = np.logspace(0, 8, 401)
    s = 2j * np.pi * frequency
    loop = 1e5 / (1 + s / (2 * np.pi * 10)) / (1 + s / (2 * np.pi * 1e7))
    write_vectors(tmp_path / "loop.txt", {"frequency": frequency, "tr": loop.real, "ti": loop.imag}, phase=False)
    post.loop_gain(tmp_path, "loop")
    found = figures(capsys)
    # Crossover near 1 MHz, with the second pole at ten times that.
    assert found["crossover_khz"] == pytest.approx(995, rel=0.02)
    assert found["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(0.0995)), abs=0.3)
    assert found["dc_gain_db"] == pytest.approx(100 - 10 * math.log10(1.01), abs=0.001)


def test_two_point_margin_of_integrator():
    # An integrator with an extra pole: T = wu / s / (1 + s / wp)
    def loop(f, fu=2e3, fp=20e3):
        s = 2j * np.pi * f
        return (2 * np.pi * fu) / s / (1 + s / (2 * np.pi * fp))
    margin, crossover = post.two_point_margin((1e3, 4e3), (loop(1e3), loop(4e3)))
    assert crossover == pytest.approx(1.99e3, rel=0.1)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.1)), abs=3)


def rrl_folder(tmp_path, crossovers):
    # Returned current of a loop T = wu / s (1 + s / wp) for each range's window.
    amplitude, tones = 20e-9, (1.25e3, 3.75e3, 7.5e3)
    t = np.linspace(0, 2.6e-3, 52001)
    returned = np.zeros_like(t)
    windows = [(0.45e-3, 1.25e-3), (1.8e-3, 2.6001e-3)]
    for (start, end), crossover in zip(windows, crossovers):
        part = (t >= start) & (t < end)
        for frequency in tones:
            s = 2j * np.pi * frequency
            loop = 2 * np.pi * crossover / s / (1 + s / (2 * np.pi * 40e3))
            phasor = -loop / (1 + loop) * amplitude * np.exp(-0.5j * np.pi)
            returned[part] += abs(phasor) * np.cos(2 * np.pi * frequency * t[part] + np.angle(phasor))
    write_vectors(tmp_path / "rrl_loop.txt", {"time": t, "i_gm4": returned})
    write_deck(tmp_path, {"i_tone": "20n", "f_low": "1.25k", "f_high": "3.75k", "f_top": "7.5k", "t_window": "0.8m",
                          "t_end80": "1.25m", "t_end16": "2.6m"})
    return tmp_path


@pytest.mark.parametrize("crossovers", [(2.0e3, 3.0e3), (3.0e3, 2.0e3)])
def test_rrl_loop_worse_range_in_both_orders(tmp_path, capsys, crossovers):
    post.rrl_loop(rrl_folder(tmp_path, crossovers))
    found = figures(capsys)
    # The extra pole at 40 kHz takes atan(fc / 40 kHz) from 90 degrees.
    assert found["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(3.0 / 40)), abs=2.0)
    assert min(found["crossover80_khz"], found["crossover16_khz"]) == pytest.approx(2.0, rel=0.1)


@pytest.mark.parametrize("crossovers", [(2.0e3, 5.0e3), (5.0e3, 2.0e3)])
def test_rrl_loop_crossover_above_the_middle_tone(tmp_path, capsys, crossovers):
    post.rrl_loop(rrl_folder(tmp_path, crossovers))
    found = figures(capsys)
    assert max(found["crossover80_khz"], found["crossover16_khz"]) == pytest.approx(5.0, rel=0.1)
    assert found["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(5.0 / 40)), abs=2.0)


def test_rrl_loop_crossover_beyond_the_tones_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.rrl_loop(rrl_folder(tmp_path, (12.0e3, 2.0e3)))


def test_rrl_loop_sign_error_is_not_a_margin(tmp_path, capsys):
    folder = rrl_folder(tmp_path, (2.0e3, 2.0e3))
    data = post.measure.read_vectors(folder / "rrl_loop.txt")
    write_vectors(folder / "rrl_loop.txt", {"time": data["time"], "i_gm4": -data["i_gm4"]})
    with pytest.raises(MeasurementError):
        post.rrl_loop(folder)


def test_two_point_margin_needs_bracket():
    with pytest.raises(MeasurementError):
        post.two_point_margin((1e3, 4e3), (0.5 + 0j, 0.2 + 0j))


# -----------------------------------------------------------------------------
# idle and startup
# -----------------------------------------------------------------------------

def test_idle_current(tmp_path, capsys):
    t = np.linspace(0, 200e-6, 20001)
    current = -(185e-6 + 40e-6 * np.sign(np.sin(2 * np.pi * post.FCH * t)))
    write_vectors(tmp_path / "idle.txt", {"time": t, "i(vdd)": current})
    write_deck(tmp_path, {"t_end": "200u", "t_window": "100u"})
    post.idle(tmp_path)
    assert figures(capsys)["idd_ua"] == pytest.approx(185.0, rel=2e-3)


def startup_columns(t, ramp_end, tau_bias, tau_cm):
    """Bias current and common modes that settle exponentially after the ramp."""
    rise = lambda tau: np.where(t < ramp_end, 0.0, 1 - np.exp(-(t - ramp_end) / tau))
    return {"time": t, "ibias": 2e-6 * rise(tau_bias), "outcm": 1.65 * rise(tau_cm),
            "gm3out": 1.08 * rise(tau_cm / 2), "gm3in": 1.5 * rise(tau_cm / 4)}


@pytest.mark.parametrize("taus, expected", [((2e-6, 8e-6), 8e-6), ((8e-6, 2e-6), 8e-6)])
def test_startup_worse_ramp(tmp_path, capsys, taus, expected):
    params = {}
    for ramp, tau in zip(("fast", "slow"), taus):
        t = np.linspace(0, 200e-6, 20001)
        write_vectors(tmp_path / f"startup_{ramp}.txt", startup_columns(t, 10e-6, tau, 5e-6))
        params[f"t_ramp_{ramp}"] = "10u"
    write_deck(tmp_path, params)
    post.startup(tmp_path)
    assert figures(capsys)["start_us"] == pytest.approx(expected * math.log(20) * 1e6, rel=0.01)


@pytest.mark.parametrize("taus, expected", [((3e-6, 12e-6), 12e-6), ((12e-6, 3e-6), 12e-6)])
def test_startup_common_mode_worse_ramp(tmp_path, capsys, taus, expected):
    params = {}
    for ramp, tau in zip(("fast", "slow"), taus):
        t = np.linspace(0, 200e-6, 20001)
        write_vectors(tmp_path / f"startup_{ramp}.txt", startup_columns(t, 10e-6, 1e-6, tau))
        params[f"t_ramp_{ramp}"] = "10u"
    write_deck(tmp_path, params)
    post.startup(tmp_path)
    found = figures(capsys)
    assert found["outcm_us"] == pytest.approx(expected * math.log(1.65 / 20e-3) * 1e6, rel=0.01)
    assert found["gm3out_us"] == pytest.approx(expected / 2 * math.log(1.08 / 20e-3) * 1e6, rel=0.01)
    assert found["gm3in_us"] == pytest.approx(expected / 4 * math.log(1.5 / 20e-3) * 1e6, rel=0.01)


def test_startup_dead_bias_fails(tmp_path):
    t = np.linspace(0, 100e-6, 1001)
    for ramp in ("fast", "slow"):
        columns = startup_columns(t, 1e-6, 1e-6, 1e-6)
        columns["ibias"] = np.zeros_like(t)
        write_vectors(tmp_path / f"startup_{ramp}.txt", columns)
    write_deck(tmp_path, {"t_ramp_fast": "1u", "t_ramp_slow": "1u"})
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)


def test_startup_missing_common_mode_fails(tmp_path):
    t = np.linspace(0, 100e-6, 1001)
    for ramp in ("fast", "slow"):
        columns = startup_columns(t, 1e-6, 1e-6, 1e-6)
        del columns["gm3in"]
        write_vectors(tmp_path / f"startup_{ramp}.txt", columns)
    write_deck(tmp_path, {"t_ramp_fast": "1u", "t_ramp_slow": "1u"})
    with pytest.raises(MeasurementError, match="gm3in"):
        post.startup(tmp_path)


def test_main_reports_failure(tmp_path, capsys):
    assert post.main(["idle", "--folder", str(tmp_path)]) == 1
    assert "missing deck" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# clockstop
# -----------------------------------------------------------------------------

CLOCKSTOP_PARAMS = {"t_stop": "0.4m", "t_restart": "1.4m", "t_end": "1.6m"}


def clockstop_folder(tmp_path, trip=50e-6, back=30e-6, excursion=0.2, residue=0.0):
    t = np.linspace(0, 1.6e-3, 64001)
    stop, restart = 0.4e-3, 1.4e-3
    enable = 3.3 * ((t < stop + trip) | (t > restart + back))
    control = np.where(t < stop + trip, 20e-3, residue)
    v = np.where((t > stop) & (t < restart), excursion * np.sin(np.pi * (t - stop) / 1e-3), 0.0)
    columns = {"time": t, "v(outp)": 1.65 + v / 2, "v(outn)": 1.65 - v / 2,
               "v(xh.xdut.xcore.en)": enable, "control": control}
    write_vectors(tmp_path / "clockstop.txt", columns)
    write_deck(tmp_path, CLOCKSTOP_PARAMS)
    return tmp_path


def test_clockstop_figures(tmp_path, capsys):
    post.clockstop(clockstop_folder(tmp_path))
    found = figures(capsys)
    assert found["outmax_v"] == pytest.approx(0.2, rel=1e-3)
    assert found["watchdog_us"] == pytest.approx(50.0, abs=0.1)
    assert found["enable_back_us"] == pytest.approx(30.0, abs=0.1)
    assert found["restart_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["chopper_slips"] == 0


def test_clockstop_negative_excursion_is_a_magnitude(tmp_path, capsys):
    post.clockstop(clockstop_folder(tmp_path, excursion=-0.7, residue=-3e-3))
    found = figures(capsys)
    assert found["outmax_v"] == pytest.approx(0.7, rel=1e-3)
    assert found["restart_mv"] == pytest.approx(3.0, rel=1e-3)


def test_clockstop_watchdog_that_never_trips_fails(tmp_path):
    clockstop_folder(tmp_path, trip=2e-3)
    with pytest.raises(MeasurementError):
        post.clockstop(tmp_path)


def test_clockstop_missing_enable_fails(tmp_path):
    clockstop_folder(tmp_path)
    lines = (tmp_path / "clockstop.txt").read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(xh.xdut.xcore.en)"]
    rows = [" ".join(line.split()[index] for index in keep) for line in lines]
    (tmp_path / "clockstop.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError, match="lacks"):
        post.clockstop(tmp_path)
