# =============================================================================
# post.py : figures of the amplifier benches from their runs
# =============================================================================

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

from vasel import measure
from vasel.measure import MeasurementError

FCH = 40e3
PERIOD = 1 / FCH
CHOPPER = "v(xh.xdut.xcore.p1)"
CASCODES = ("margin_np", "margin_nn", "margin_pp", "margin_pn")

# Slips are counted once AVDD, the bias and the divider have come up, because
# the divider has no reset and its first periods after power-up are not yet
# in step with anything.
CHOPPER_START = 100e-6
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def deck_params(path):
    """Plain numeric .param values of a deck; expressions are left out."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing deck {path}")
    params = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[6:]):
            try:
                params[name.lower()] = spice_number(value)
            except MeasurementError:
                continue
    return params


def need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasurementError(f"deck lacks .param {', '.join(missing)}")
    return [params[name] for name in names]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def differential(data, plus="v(outp)", minus="v(outn)"):
    for name in ("time", plus, minus):
        if name not in data:
            raise MeasurementError(f"waveform lacks {name}")
    return data["time"], data[plus] - data[minus]


def count_slips(data):
    if CHOPPER not in data:
        raise MeasurementError(f"waveform lacks the chopper phase {CHOPPER}")
    phase = data[CHOPPER]
    return measure.chopper_slips(data["time"], phase, PERIOD, 0.5 * float(phase.max()),
                                 start=CHOPPER_START)


def check_phase(data):
    """Print how many chopper periods the divider slipped; the bench's own rows hold it at zero."""
    slips = count_slips(data)
    print(f"chopper_slips = {slips}")
    return slips


def emit(name, value, digits=6):
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is not finite")
    print(f"{name} = {value:.{digits}g}")


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

# The ripple that the range hold leaves is read over two periods from 0.2 ms
# after the change, once the output step has settled and before the shortest
# hold ends.
HOLD_WINDOW = 0.2e-3


def func(folder):
    """Settled full-scale error in both ranges, and the ripple after the range change."""
    params = deck_params(folder / "run.sp")
    fs80, fs16, window = need(params, "fs80", "fs16", "t_window")
    points = [("pos80", 80, fs80), ("neg80", 80, -fs80), ("pos16", 16, fs16), ("neg16", 16, -fs16)]
    data = measure.read_vectors(folder / "func.txt")
    check_phase(data)
    t, v = differential(data)

    errors = []
    for name, gain, input_voltage in points:
        (end,) = need(params, f"t_{name}")
        settled = measure.period_mean(t, v, PERIOD, end - window, end)
        expected = gain * input_voltage
        error = abs(settled - expected) / abs(expected) * 100
        print(f"point {name}: {settled:.6f} V against {expected:.6f} V, {error:.3f} %")
        errors.append(error)
    emit("fs_error_pct", measure.worst(errors, "max"))

    margins = []
    for name, _, _ in points:
        (end,) = need(params, f"t_{name}")
        for device in CASCODES:
            if device not in data:
                raise MeasurementError(f"func.txt has no column {device}")
            margins.append(measure.period_mean(t, data[device], PERIOD, end - window, end))
    emit("fold_cas_margin_v", measure.worst(margins, "min"))

    (change,) = need(params, "t_range")
    held, _ = measure.tone(t, v, FCH, change + HOLD_WINDOW, change + HOLD_WINDOW + 2 * PERIOD)
    emit("ripple_in_hold_uv", held * 1e6)
    start = change + 0.5e-3
    amplitude, _ = measure.tone(t, v, FCH, start, start + 4 * PERIOD)
    emit("ripple_after_range_uv", amplitude * 1e6)


def ripple(folder):
    """Input-referred offset with the RRL on, and the ripple reduction, worse of the two ranges."""
    params = deck_params(folder / "run.sp")
    (window,) = need(params, "t_window")
    data = measure.read_vectors(folder / "ripple.txt")
    check_phase(data)
    t, v = differential(data)

    offsets, reductions = [], []
    for gain in (80, 16):
        off_end, on_end = need(params, f"t_off{gain}", f"t_on{gain}")
        ripple_off, _ = measure.tone(t, v, FCH, off_end - window, off_end)
        ripple_on, _ = measure.tone(t, v, FCH, on_end - window, on_end)
        offset = measure.period_mean(t, v, PERIOD, on_end - window, on_end) / gain
        steps = rrl_on_edge_steps(data, t, v, on_end - window, on_end)
        emit(f"ripple_off{gain}_uv", ripple_off * 1e6)
        emit(f"ripple_on{gain}_uv", ripple_on * 1e6)
        emit(f"offset{gain}_uv", offset * 1e6)
        emit(f"edge_step{gain}_uv", max(abs(step) for step in steps) * 1e6)
        offsets.append(abs(offset) * 1e6)
        reductions.append(measure.reduction_db(ripple_off, ripple_on))
    emit("offset_uv", measure.worst(offsets, "max"))
    emit("reduction_db", measure.worst(reductions, "min"))


# The ramps beside a chopper edge are fitted from 0.5 us away from it, past
# the dead time, the CH2 overlap and the blanking window.
EDGE_GUARD = 0.5e-6


def rrl_on_edge_steps(data, t, v, start, stop):
    """Output steps at the P1 rising and falling edges, from the output folded over the window."""
    phase = data[CHOPPER]
    origin = measure.crossing(t, phase, 0.5 * float(phase.max()), rising=True, after=start - PERIOD)
    folded_phase, folded = measure.fold(t, v, PERIOD, start, stop, origin)
    return measure.edge_steps(folded_phase, folded, PERIOD, EDGE_GUARD)


def loop_gain(folder, name, rhp_poles=0):
    """Phase margin of a loop gain written as frequency, real and imaginary part."""
    data = measure.read_vectors(folder / f"{name}.txt")
    for key in ("frequency", "tr", "ti"):
        if key not in data:
            raise MeasurementError(f"{name}.txt lacks {key}")
    margin, crossover = measure.phase_margin(data["frequency"], data["tr"] + 1j * data["ti"], rhp_poles)
    emit("pm_deg", margin)
    emit("crossover_khz", crossover / 1e3)
    emit("dc_gain_db", 20 * math.log10(abs(data["tr"][0] + 1j * data["ti"][0])))


def rrl_loop(folder):
    """RRL loop gain at three injected tones in each range, phase margin at the interpolated crossover."""
    params = deck_params(folder / "run.sp")
    f_low, f_high, f_top, amplitude, window = need(params, "f_low", "f_high", "f_top", "i_tone", "t_window")
    data = measure.read_vectors(folder / "rrl_loop.txt")
    if "time" not in data or "i_gm4" not in data:
        raise MeasurementError("rrl_loop.txt lacks time or i_gm4")
    check_phase(data)

    frequencies = (f_low, f_high, f_top)
    margins = []
    for gain in (80, 16):
        (end,) = need(params, f"t_end{gain}")
        loop = []
        for frequency in frequencies:
            returned, phase = measure.tone(data["time"], data["i_gm4"], frequency, end - window, end)
            returned_phasor = returned * np.exp(1j * phase)
            injected = amplitude * np.exp(-1j * np.pi / 2)
            loop.append(-returned_phasor / (injected + returned_phasor))
        margin, crossover = bracketed_margin(frequencies, loop)
        emit(f"pm{gain}_deg", margin)
        emit(f"crossover{gain}_khz", crossover / 1e3)
        margins.append(margin)
    emit("pm_deg", measure.worst(margins, "min"))


def bracketed_margin(frequencies, loop):
    """Phase margin from the two neighbouring tones whose loop gains straddle unity."""
    for index in range(len(frequencies) - 1):
        if abs(loop[index]) > 1 > abs(loop[index + 1]):
            pair = slice(index, index + 2)
            return two_point_margin(frequencies[pair], loop[pair])
    gains = ", ".join(f"{abs(value):.3g} at {frequency:g} Hz" for frequency, value in zip(frequencies, loop))
    raise MeasurementError(f"loop gains {gains} do not bracket the crossover")


def two_point_margin(frequencies, loop):
    """Crossover and phase margin interpolated in log frequency between two loop-gain points."""
    (f1, f2), (t1, t2) = frequencies, loop
    m1, m2 = abs(t1), abs(t2)
    if not (m1 > 1 > m2):
        raise MeasurementError(f"loop gain {m1:.3g} at {f1:g} Hz and {m2:.3g} at {f2:g} Hz "
                               "do not bracket the crossover")
    p1 = math.degrees(np.angle(t1))
    p2 = p1 + ((math.degrees(np.angle(t2)) - p1 + 180) % 360 - 180)
    share = math.log10(m1) / (math.log10(m1) - math.log10(m2))
    crossover = 10 ** (math.log10(f1) + share * math.log10(f2 / f1))
    return 180 + p1 + share * (p2 - p1), crossover


def idle(folder):
    params = deck_params(folder / "run.sp")
    end, window = need(params, "t_end", "t_window")
    data = measure.read_vectors(folder / "idle.txt")
    if "i(vdd)" not in data:
        raise MeasurementError("idle.txt lacks i(vdd)")
    check_phase(data)
    emit("idd_ua", -measure.period_mean(data["time"], data["i(vdd)"], PERIOD, end - window, end) * 1e6)


def clockstop(folder):
    """Output excursion, watchdog delay and the RRL's restart across a stopped CLK."""
    params = deck_params(folder / "run.sp")
    stop, restart, end = need(params, "t_stop", "t_restart", "t_end")
    data = measure.read_vectors(folder / "clockstop.txt")
    for name in ("v(xh.xdut.xcore.en)", "control"):
        if name not in data:
            raise MeasurementError(f"clockstop.txt lacks {name}")
    running = data["time"] < stop
    emit("chopper_slips", count_slips({name: values[running] for name, values in data.items()}), digits=3)
    t, v = differential(data)

    stopped = (t >= stop) & (t <= end)
    emit("outmax_v", float(np.max(np.abs(v[stopped]))))
    enable = data["v(xh.xdut.xcore.en)"]
    level = 0.5 * float(enable.max())
    emit("watchdog_us", (measure.crossing(t, enable, level, rising=False, after=stop) - stop) * 1e6)
    emit("enable_back_us", (measure.crossing(t, enable, level, rising=True, after=restart) - restart) * 1e6)
    before = (t >= restart - 10e-6) & (t <= restart)
    if np.count_nonzero(before) < 2:
        raise MeasurementError("too few points before the restart")
    emit("restart_mv", float(np.max(np.abs(data["control"][before]))) * 1e3)


# Start-up tolerances: the bias current to 5% of its own final value, which
# the specification's row names, and each common mode to 20 mV of its own.
STARTUP_SIGNALS = (("ibias", "start", None), ("outcm", "outcm", 20e-3), ("gm3out", "gm3out", 20e-3),
                   ("gm3in", "gm3in", 20e-3))
STARTUP_FINAL = 2 * PERIOD


def startup(folder):
    """Time from AVDD at its final value until the bias current and every common mode have settled."""
    params = deck_params(folder / "run.sp")
    times = {figure: [] for _, figure, _ in STARTUP_SIGNALS}
    for ramp in ("fast", "slow"):
        (ramp_end,) = need(params, f"t_ramp_{ramp}")
        data = measure.read_vectors(folder / f"startup_{ramp}.txt")
        for name, figure, tolerance in STARTUP_SIGNALS:
            if "time" not in data or name not in data:
                raise MeasurementError(f"startup_{ramp}.txt lacks time or {name}")
            t = data["time"]
            wave = np.abs(data[name]) if name == "ibias" else data[name]
            if t[-1] - STARTUP_FINAL <= ramp_end:
                raise MeasurementError(f"the {ramp} run ends before its final value can be read")
            final = measure.period_mean(t, wave, PERIOD, t[-1] - STARTUP_FINAL, t[-1])
            if name == "ibias":
                if final <= 0:
                    raise MeasurementError(f"bias current is zero at the end of the {ramp} ramp")
                tolerance = 0.05 * final
            settled = measure.settle_time(t, wave, final, tolerance, ramp_end)
            emit(f"{figure}_{ramp}_us", (settled - ramp_end) * 1e6)
            times[figure].append((settled - ramp_end) * 1e6)
    for _, figure, _ in STARTUP_SIGNALS:
        emit(f"{figure}_us", measure.worst(times[figure], "max"))


BENCHES = {
    "func": func, "ripple": ripple, "idle": idle, "startup": startup, "rrl_loop": rrl_loop,
    "clockstop": clockstop,
    "loop": lambda folder: loop_gain(folder, "loop"),
    # With CMC held, the output common mode can drift away slowly through the Gm2
    # taps, which gives the common-mode loop gain one open-loop pole in the right
    # half plane at some corners and none at others.
    "cmfb": lambda folder: loop_gain(folder, "cmfb", rhp_poles=None),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of an amplifier bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        folder = pathlib.Path(arguments.folder) if arguments.folder else run_folder()
        BENCHES[arguments.bench](folder)
    except MeasurementError as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
