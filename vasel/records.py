# =============================================================================
# records.py : bridge sweeps and output spectra on the model
# =============================================================================

import argparse
import concurrent.futures
import math
import pathlib
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

from vasel import measure, model, params, trim
from vasel.measure import MeasurementError
from vasel.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[1]
RANGES = trim.RANGES
NOMINAL_CODE = trim.NOMINAL_CODE
CODES = tuple(trim.CODES)
TEMPERATURE = trim.TRIM_TEMP
VDD = trim.TRIM_VDD
FCH = 40e3
PERIOD = 1 / FCH
LINES = (40e3, 80e3, 120e3)

# Bridge sweeps
# Nine points from -FS to +FS in rising order, so that every step after the
# first is an eighth of the span. The hold at gain 80 is about fifteen
# main-loop time constants of 45 us. At gain 16 the RRL sets the hold, not
# the 9 us main loop: each output step charges Cint through Cs, and the
# chopped Gm4 current that this leaves moves the period mean until the RRL
# has settled again. The first point also covers the power-up.
FRACTIONS = tuple(np.linspace(-1.0, 1.0, 9))
T_CLOCK = 2e-6
FIRST_HOLD = 300e-6
HOLD = {80: 700e-6, 16: 500e-6}
WINDOW = 2 * PERIOD
SETTLED = 1e-5
BRIDGE_RECORD = 100e-9

# Output spectra, range 80 at code 8 and zero input
SPECTRUM_GAIN = 80
SPECTRUM_SETTLE = 1e-3
SPECTRUM_LENGTH = 5e-3
SPECTRUM_RECORD = 20e-9
SPECTRUM_DRIFT = 0.05
SPECTRUM_DRIFT_FLOOR = 0.1e-6
PLOT_LOW = 1e3
PLOT_HIGH = 2e6
PLOT_FLOOR = 1e-10

# The specification's limits, gain error after trim and ripple reduction
GAIN_ERROR_LIMIT = 0.5
REDUCTION_LIMIT = 30.0


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def _points(inputs, outputs):
    """Inputs and outputs as arrays sorted by input, refused unless they make a sweep."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise MeasurementError("inputs and outputs must be vectors of equal length")
    if inputs.size < 3:
        raise MeasurementError(f"a sweep needs three points or more, not {inputs.size}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("a sweep point is not finite")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("two sweep points share one input")
    return inputs, outputs


def end_point_gain(inputs, outputs):
    """Gain of the straight line through the outputs at the lowest and highest input."""
    inputs, outputs = _points(inputs, outputs)
    return float((outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0]))


def gain_error(inputs, outputs, ideal):
    """End-point gain over the ideal gain, less one, in percent."""
    if not ideal > 0:
        raise MeasurementError(f"ideal gain must be positive, not {ideal!r}")
    return (end_point_gain(inputs, outputs) / ideal - 1) * 100


def linearity_error(inputs, outputs, full_scale_output):
    """Largest deviation from the end-point line, in percent of full-scale output."""
    if not full_scale_output > 0:
        raise MeasurementError(f"full-scale output must be positive, not {full_scale_output!r}")
    inputs, outputs = _points(inputs, outputs)
    line = outputs[0] + (inputs - inputs[0]) * (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    return float(np.max(np.abs(outputs - line)) / full_scale_output * 100)


def settled_points(t, v, ends, window=WINDOW, tolerance=None):
    """Mean output over the whole periods of the window before each end.

    The window before that must agree within `tolerance` (volts), or the point
    had not settled at the end of its hold.
    """
    values = []
    for end in ends:
        late = measure.period_mean(t, v, PERIOD, end - window, end)
        if tolerance is not None:
            early = measure.period_mean(t, v, PERIOD, end - 2 * window, end - window)
            if abs(late - early) > tolerance:
                raise MeasurementError(f"the output still moved by {(late - early) * 1e6:.2f} uV over "
                                       f"{window * 1e6:.0f} us before {end * 1e3:.4f} ms")
        values.append(late)
    return values


def hann_spectrum(t, v, start, stop):
    """One-sided amplitude spectrum (V peak) of the uniform samples in [start, stop), Hann window."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value must be vectors of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the record holds a value that is not finite")
    if not stop > start:
        raise MeasurementError(f"spectrum window {start:g} to {stop:g} s is empty")
    step = (stop - start) * 1e-9
    inside = (t >= start - step) & (t < stop - step)
    if np.count_nonzero(inside) < 16:
        raise MeasurementError(f"spectrum window {start:g} to {stop:g} s holds too few samples")
    times, values = t[inside], v[inside]
    spacing = np.diff(times)
    dt = float(np.mean(spacing))
    if np.any(np.abs(spacing - dt) > 1e-3 * dt):
        raise MeasurementError("the samples of the spectrum window are not evenly spaced")
    if times[0] > start + 1e-3 * dt or abs(times[-1] + dt - stop) > 1e-3 * dt:
        raise MeasurementError(f"the samples do not cover the spectrum window {start:g} to {stop:g} s")

    # The periodic Hann window, whose coherent gain is exactly one half
    count = values.size
    weights = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft((values - values.mean()) * weights)
    frequency = np.arange(spectrum.size) / (count * dt)
    return frequency, 2 * np.abs(spectrum) / weights.sum()


def line_amplitudes(frequency, amplitude, lines=LINES):
    """Amplitude of each line, which must fall on a bin of the spectrum."""
    frequency, amplitude = np.asarray(frequency, dtype=float), np.asarray(amplitude, dtype=float)
    if frequency.size < 3 or frequency.shape != amplitude.shape:
        raise MeasurementError("the spectrum is empty or its vectors differ in length")
    resolution = frequency[1] - frequency[0]
    values = {}
    for line in lines:
        position = line / resolution
        index = int(round(position))
        if abs(position - index) > 1e-6 or not 0 < index < frequency.size - 1:
            raise MeasurementError(f"{line / 1e3:g} kHz is not on a bin of a spectrum "
                                   f"with {resolution:g} Hz bins up to {frequency[-1]:g} Hz")
        values[line] = float(amplitude[index])
    return values


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def check_record(record, rrl_on, start, stop):
    """Refuse a record whose chopper or RRL state is not the run's own in a read window."""
    t = record["time"]
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"the record holds no rows from {start:g} to {stop:g} s")
    phase = record["p"][inside]
    if not np.all(np.abs(np.abs(phase) - 1) < 1e-9):
        raise MeasurementError(f"the chopper phase is not +1 or -1 from {start:g} to {stop:g} s")
    edges = np.count_nonzero(np.diff(phase) != 0)
    expected = (stop - start) / (PERIOD / 2)
    if abs(edges - expected) > 1.5:
        raise MeasurementError(f"{edges} chopper edges from {start:g} to {stop:g} s, "
                               f"expected {expected:.0f}")
    if np.any(record["rrl_on"][inside] != (1 if rrl_on else 0)):
        raise MeasurementError(f"the RRL is not {'on' if rrl_on else 'off'} from {start:g} to {stop:g} s")
    if np.any(record["hold"][inside] != 0):
        raise MeasurementError(f"the range hold is asserted between {start:g} and {stop:g} s")


def bridge_inputs(gain):
    return [fraction * RANGES[gain] for fraction in FRACTIONS]


def bridge_plan(gain, code):
    """Events, the end of each point and the end time of one sweep, RRL enabled from power-up."""
    inputs = bridge_inputs(gain)
    events = [(0.0, "vin", inputs[0]), (0.0, "range", int(gain == 16)), (0.0, "trim", code),
              (0.0, "rrl_en", 1), (T_CLOCK, "clk", 1)]
    ends = []
    step_time = T_CLOCK + FIRST_HOLD
    for index, value in enumerate(inputs):
        if index:
            events.append((step_time, "vin", value))
        step_time += HOLD[gain]
        ends.append(step_time)
    return events, ends, ends[-1]


def bridge_sweep(parameter_file, gain, code, folder):
    """Settled outputs of one sweep at one range and code."""
    events, ends, end = bridge_plan(gain, code)
    record = model.run(parameter_file, events, end, folder, record=BRIDGE_RECORD)
    check_record(record, True, ends[0] - 2 * WINDOW, end)
    tolerance = SETTLED * gain * RANGES[gain]
    return settled_points(record["time"], record["vout"], ends, tolerance=tolerance)


def spectrum_run(parameter_file, rrl_on, folder):
    """Spectrum of the output at zero input, range 80, code 8, after the settling time."""
    start = T_CLOCK + SPECTRUM_SETTLE
    stop = start + SPECTRUM_LENGTH
    events = [(0.0, "vin", 0.0), (0.0, "range", int(SPECTRUM_GAIN == 16)), (0.0, "trim", NOMINAL_CODE),
              (0.0, "rrl_en", int(rrl_on)), (T_CLOCK, "clk", 1)]
    record = model.run(parameter_file, events, stop, folder, record=SPECTRUM_RECORD)
    check_record(record, rrl_on, start, stop)
    t, v = record["time"], record["vout"]

    # The 40 kHz line must not still be decaying in the window
    first, _ = measure.tone(t, v, FCH, start, start + 20 * PERIOD)
    last, _ = measure.tone(t, v, FCH, stop - 20 * PERIOD, stop)
    if abs(first - last) > max(SPECTRUM_DRIFT * last, SPECTRUM_DRIFT_FLOOR):
        raise MeasurementError(f"the 40 kHz line moves from {first * 1e6:.3f} to {last * 1e6:.3f} uV "
                               f"across the spectrum window, RRL {'on' if rrl_on else 'off'}")
    frequency, amplitude = hann_spectrum(t, v, start, stop)
    return frequency, amplitude, line_amplitudes(frequency, amplitude)


# -----------------------------------------------------------------------------
# Block parameters on transistors
# -----------------------------------------------------------------------------

def sample_files(sample, out, cores):
    """The tt header at 27 C and 3.3 V and the netlist of one sample, as signoff writes them."""
    if not 0 <= sample <= trim.SAMPLES:
        raise SimulationError(f"sample {sample} is not 0 (nominal) or one of the {trim.SAMPLES} mismatch samples")
    run = trim.signoff_run(sample, out, cores)
    header = trim.at_conditions((run / "header.spice").read_text(), TEMPERATURE, VDD)
    netlist = run / "cells.spice"
    if not netlist.is_file():
        raise SimulationError(f"signoff wrote no netlist in {run}")
    return header, netlist


def block_parameters(header, netlist, work, jobs):
    """Model parameters of the sample, the held-clock and ac runs beside the gain runs."""
    for folder in ("blocks", "gains"):
        shutil.rmtree(work / folder, ignore_errors=True)
    if jobs < 2:
        parameters, figures = params.measure_parameters(header, netlist, ROOT, work / "blocks", error_current=True)
        measured = params.measure_gains(header, netlist, ROOT, work / "gains", jobs=1)
    else:
        # The held-clock and ac runs go one after another, so they take one
        # core and the gain runs the others.
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            blocks = pool.submit(params.measure_parameters, header, netlist, ROOT, work / "blocks", True)
            gains = pool.submit(params.measure_gains, header, netlist, ROOT, work / "gains", jobs=jobs - 1)
            parameters, figures = blocks.result()
            measured = gains.result()
    settled, gain_figures = params.gain_parameters(measured, parameters["gm1"], parameters["gm2"])
    parameters.update(settled)
    figures.update(gain_figures)
    return parameters, figures


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def model_runs(parameter_file, folder, jobs):
    """Every bridge sweep and both spectra, several model runs side by side."""
    shutil.rmtree(folder, ignore_errors=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        sweeps = {(gain, code): pool.submit(bridge_sweep, parameter_file, gain, code,
                                            folder / f"bridge{gain}_code{code:02d}")
                  for gain in RANGES for code in CODES}
        spectra = {rrl_on: pool.submit(spectrum_run, parameter_file, rrl_on,
                                       folder / f"spectrum_rrl_{'on' if rrl_on else 'off'}")
                   for rrl_on in (True, False)}
        outputs = {key: future.result() for key, future in sweeps.items()}
        spectra = {key: future.result() for key, future in spectra.items()}
    return outputs, spectra


def bridge_figures(outputs):
    """Gain, gain error, linearity and span error of every sweep, and the code the trim chooses."""
    figures = {}
    for (gain, code), values in outputs.items():
        inputs = bridge_inputs(gain)
        figures[gain, code] = {
            "gain": end_point_gain(inputs, values),
            "gain_error": gain_error(inputs, values, gain),
            "linearity": linearity_error(inputs, values, gain * RANGES[gain]),
            "span": trim.worse(trim.span_errors(inputs, values, gain)),
        }
    missing = [f"range {gain} code {NOMINAL_CODE}" for gain in RANGES if (gain, NOMINAL_CODE) not in outputs]
    if missing:
        raise MeasurementError(f"the trim needs the sweep of {', '.join(missing)}")
    gains = {gain: trim.two_point_gain(outputs[gain, NOMINAL_CODE][0], outputs[gain, NOMINAL_CODE][-1],
                                       RANGES[gain]) for gain in RANGES}
    return figures, trim.choose_code(gains[80], gains[16])


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def run_label(command, sample, kind):
    """The run that made a figure, for plot titles and the report."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SimulationError("git cannot name the commit of this run") from error
    if changed:
        commit += " with uncommitted changes"
    return f"{command}, commit {commit}, tt, sample {sample},\nmodel with parameters from the {kind}"


def block_table(figures):
    return "\n".join(f"block {name:<14} {value: .6g}" for name, value in figures.items())


def bridge_table(figures, code):
    heads = ("range", "code", "gain (V/V)", "gain error (%)", "linearity (% FS)", "span error (%)")
    lines = ["  ".join(heads)]
    for (gain, trim_code), row in sorted(figures.items(), key=lambda item: (-item[0][0], item[0][1])):
        cells = (f"{gain}", f"{trim_code}{'*' if trim_code == code else ''}", f"{row['gain']:.5f}",
                 f"{row['gain_error']:+.4f}", f"{row['linearity']:.5f}", f"{row['span']:+.4f}")
        lines.append("  ".join(cell.rjust(len(head)) for cell, head in zip(cells, heads)))
    return "\n".join(lines)


def trimmed_error(figures, code):
    """Range and value of the larger gain error at the chosen code, end-point or span."""
    candidates = [(gain, value) for gain in RANGES
                  for value in (figures[gain, code]["gain_error"], figures[gain, code]["span"])]
    return max(candidates, key=lambda item: abs(item[1]))


def spectrum_table(spectra):
    heads = ("RRL", *(f"{line / 1e3:g} kHz (uV)" for line in LINES))
    lines = ["  ".join(heads)]
    for rrl_on in (True, False):
        amplitudes = spectra[rrl_on][2]
        cells = ("on" if rrl_on else "off", *(f"{amplitudes[line] * 1e6:.4f}" for line in LINES))
        lines.append("  ".join(cell.rjust(len(head)) for cell, head in zip(cells, heads)))
    return "\n".join(lines)


def format_report(label, sample, figures, code, spectra):
    gain, error = trimmed_error(figures, code)
    reduction = measure.reduction_db(spectra[False][2][FCH], spectra[True][2][FCH])
    name = "nominal sample" if sample == 0 else f"sample {sample}"
    return "\n".join([
        f"Bridge sweeps on the model, tt {name} at {TEMPERATURE:g} C and {VDD:g} V, RRL on, "
        f"{len(FRACTIONS)} points from -FS to +FS",
        "",
        bridge_table(figures, code),
        "",
        f"trim code from the points at -FS and +FS at code {NOMINAL_CODE} = {code} (marked *)",
        f"gain error after trim, worse of end-point and span, worse range = {error:+.4f} % (range {gain}), "
        f"specification {GAIN_ERROR_LIMIT:g} % max: {'met' if abs(error) <= GAIN_ERROR_LIMIT else 'missed'}",
        "",
        f"Output spectra on the model at zero input, range {SPECTRUM_GAIN}, code {NOMINAL_CODE}, "
        f"{SPECTRUM_LENGTH * 1e3:g} ms Hann window after {SPECTRUM_SETTLE * 1e3:g} ms",
        "",
        spectrum_table(spectra),
        "",
        f"40 kHz line, RRL off over RRL on = {reduction:.2f} dB (the specification's {REDUCTION_LIMIT:g} dB min "
        "holds on transistors for the worst-offset sample, so it is not judged here)",
        "",
        "run: " + label.replace("\n", " "),
    ])


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def bridge_plot(outputs, code, target, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from vasel.plot import save

    codes = [NOMINAL_CODE] if code == NOMINAL_CODE else [NOMINAL_CODE, code]
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.6), sharex="col")
    for column, gain in enumerate(RANGES):
        inputs = np.array(bridge_inputs(gain))
        for trim_code, marker in zip(codes, ("o", "s")):
            values = np.array(outputs[gain, trim_code])
            name = f"code {trim_code}" + (" (trim)" if trim_code == code else "")
            axes[0, column].plot(inputs * 1e3, values, marker=marker, markersize=3, linewidth=0.8, label=name)
            errors = trim.span_errors(list(inputs), list(values), gain)
            nonzero = inputs[inputs != 0]
            axes[1, column].plot(nonzero * 1e3, errors, marker=marker, markersize=3, linewidth=0.8, label=name)
        axes[0, column].set_title(f"range {gain}", fontsize=9)
        axes[0, column].set_ylabel("OUTP - OUTN (V)")
        axes[1, column].set_ylabel("gain error (%)")
        axes[1, column].set_xlabel("bridge input (mV)")
        axes[1, column].axhline(0, color="grey", linewidth=0.5)
        for axis in axes[:, column]:
            axis.grid(True, linewidth=0.3)
            axis.legend(fontsize=7)
    title = "Model bridge sweeps, RRL on: output, and gain error against the output at zero input"
    save(figure, target, title, label)
    plt.close(figure)


def spectrum_plot(spectra, target, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from vasel.plot import save

    figure, axis = plt.subplots(figsize=(7.5, 4.4))
    for rrl_on, color, width in ((False, "tab:red", 1.6), (True, "tab:blue", 0.6)):
        frequency, amplitude, _ = spectra[rrl_on]
        shown = (frequency >= PLOT_LOW) & (frequency <= PLOT_HIGH)
        decibels = 20 * np.log10(np.maximum(amplitude[shown], PLOT_FLOOR))
        axis.semilogx(frequency[shown], decibels, linewidth=width, color=color,
                      label=f"RRL {'on' if rrl_on else 'off'}")
    axis.set_xlim(PLOT_LOW, PLOT_HIGH)
    axis.set_ylim(20 * math.log10(PLOT_FLOOR), None)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("OUTP - OUTN (dBV peak)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    title = (f"Model output spectra at zero input, range {SPECTRUM_GAIN}, code {NOMINAL_CODE}, "
             f"{SPECTRUM_LENGTH * 1e3:g} ms Hann window")
    save(figure, target, title, label)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------

def records(sample, out, jobs, command, plots):
    started = time.monotonic()
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for name in ("report.txt", "model.params"):
        (out / name).unlink(missing_ok=True)

    header, netlist = sample_files(sample, out, jobs)
    label = run_label(command, sample, trim.netlist_kind(netlist.read_text()))
    parameters, figures = block_parameters(header, netlist, out, jobs)
    print(block_table(figures), flush=True)
    parameter_file = model.write_params(parameters, out / "model.params")
    print(f"parameters written to {parameter_file}", flush=True)

    outputs, spectra = model_runs(parameter_file, out / "model", jobs)
    bridge, code = bridge_figures(outputs)
    text = format_report(label, sample, bridge, code, spectra)
    (out / "report.txt").write_text(block_table(figures) + "\n\n" + text + "\n")
    print(text, flush=True)

    plots = pathlib.Path(plots)
    bridge_plot(outputs, code, plots / "model_bridge.png", label)
    spectrum_plot(spectra, plots / "model_spectrum.png", label)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall time {(time.monotonic() - started) / 60:.1f} min, CPU time of signoff, ngspice and "
          f"the model {(usage.ru_utime + usage.ru_stime) / 60:.1f} min")


def main(argv=None):
    parser = argparse.ArgumentParser(description="bridge sweeps and output spectra on the model of one tt sample")
    parser.add_argument("sample", type=int, help="0 for the nominal sample, 1 to 10 for the mismatch samples")
    parser.add_argument("--out", type=pathlib.Path, help="work folder (default build/records/sample_N)")
    parser.add_argument("-j", dest="jobs", type=int, default=3, help="simulations side by side")
    parser.add_argument("--command", help="the command that made the run, for the plot titles")
    parser.add_argument("--plots", type=pathlib.Path, default=ROOT / "doc", help="folder of the PNG files")
    arguments = parser.parse_args(argv)
    command = arguments.command or "python3 -m vasel.records " + " ".join(sys.argv[1:] if argv is None else argv)
    out = arguments.out or ROOT / "build" / "records" / f"sample_{arguments.sample}"
    try:
        records(arguments.sample, out, arguments.jobs, command, arguments.plots)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
