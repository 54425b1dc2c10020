# =============================================================================
# plot.py : datasheet plots from bench runs
# =============================================================================

import argparse
import pathlib
import sys

from vasel import measure
from vasel.measure import MeasurementError
from vasel.post import CHOPPER, PERIOD, deck_params, differential, need


def save(figure, target, title, run):
    figure.suptitle(f"{title}\n{run}" if run else title, fontsize=9)
    figure.tight_layout()
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"plot written to {target}")


def func_plot(folder, target, run=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = pathlib.Path(folder)
    data = measure.read_vectors(folder / "func.txt")
    params = deck_params(folder / "run.sp")
    (change,) = need(params, "t_range")
    t = data["time"] * 1e3
    differential = data["v(outp)"] - data["v(outn)"]

    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(t, data["v(outp)"], linewidth=0.6, label="OUTP")
    axes[0].plot(t, data["v(outn)"], linewidth=0.6, label="OUTN")
    axes[0].set_ylabel("Output (V)")
    axes[0].legend(loc="lower left", fontsize=8)
    axes[1].plot(t, differential, linewidth=0.6, color="black")
    axes[1].axvline(change * 1e3, color="grey", linestyle=":", linewidth=0.8)
    axes[1].set_ylabel("OUTP - OUTN (V)")
    axes[1].set_xlabel("Time (ms)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    title = "func bench, schematic, tt 3.3 V 27 C: range 80 then range 16"
    save(figure, target, title, run)


def fold_plot(runs, target, run="", gain=80):
    """The RRL-on output of each run folder, folded over the chopper period."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4))
    for label, folder in runs:
        folder = pathlib.Path(folder)
        params = deck_params(folder / "run.sp")
        window, end = need(params, "t_window", f"t_on{gain}")
        data = measure.read_vectors(folder / "ripple.txt")
        t, v = differential(data)
        if CHOPPER not in data:
            raise MeasurementError(f"{folder} lacks the chopper phase {CHOPPER}")
        level = 0.5 * float(data[CHOPPER].max())
        origin = measure.crossing(t, data[CHOPPER], level, rising=True, after=end - window - PERIOD)
        phase, folded = measure.fold(t, v, PERIOD, end - window, end, origin)
        axis.plot(phase * 1e6, folded * 1e6, linewidth=0.9, label=label)
    axis.set_xlabel("Time after the P1 rising edge (us)")
    axis.set_ylabel("OUTP - OUTN, mean removed (uV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    title = f"ripple bench, RRL on, range {gain}, folded over one chopper period"
    save(figure, target, title, run)


def loop_plot(folder, target, run=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    data = measure.read_vectors(pathlib.Path(folder) / "loop.txt")
    for name in ("frequency", "tr", "ti"):
        if name not in data:
            raise MeasurementError(f"loop.txt lacks {name}")
    loop = data["tr"] + 1j * data["ti"]
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].semilogx(data["frequency"], 20 * np.log10(np.abs(loop)), color="black", linewidth=0.8)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("Loop gain (dB)")
    axes[1].semilogx(data["frequency"], np.degrees(np.unwrap(np.angle(loop))), color="black", linewidth=0.8)
    axes[1].set_ylabel("Phase (deg)")
    axes[1].set_xlabel("Frequency (Hz)")
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, target, "Main loop gain at gain 16, 20 pF per output, CLK held, RRL off (schematic with gm12 extracted, tt)", run)


def startup_plot(folder, target, run=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = pathlib.Path(folder)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5))
    for axis, name, label in ((axes[0], "startup_fast.txt", "AVDD ramp of 1 us"),
                              (axes[1], "startup_slow.txt", "AVDD ramp of 1 ms")):
        data = measure.read_vectors(folder / name)
        for column in ("ibias", "outcm", "gm3out", "gm3in"):
            if column not in data:
                raise MeasurementError(f"{name} lacks {column}")
        t = data["time"] * 1e6
        final = data["ibias"][-1]
        if final == 0:
            raise MeasurementError(f"{name} ends with no bias current")
        axis.plot(t, data["ibias"] / final, linewidth=0.8, label="bias current over its final value")
        axis.plot(t, data["outcm"], linewidth=0.8, label="output CM (V)")
        axis.plot(t, data["gm3out"], linewidth=0.8, label="Gm3 output CM (V)")
        axis.plot(t, data["gm3in"], linewidth=0.8, label="Gm3 input CM (V)")
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("Time (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, loc="lower right")
    save(figure, target, "Start-up with CLK running and the RRL enabled (schematic with gm12 extracted, tt)", run)


NOISE_FREQUENCIES = (1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3)


def noise_plot(folder, target, run=""):
    """Corrected input-referred density at several frequencies, from the noise bench's own files."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from vasel import noise
    from vasel.spice import SimulationError

    folder = pathlib.Path(folder).resolve()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    circuit_path = pathlib.Path("benches/noise.cir").resolve()
    for path in (header, netlist, circuit_path):
        if not path.is_file():
            raise MeasurementError(f"missing {path}")
    circuit = circuit_path.read_text().replace("$ROOT", str(pathlib.Path.cwd().resolve()))
    temperature = None
    for line in header.read_text().splitlines():
        if line.lower().startswith(".temp"):
            temperature = float(line.split()[1])
    if temperature is None:
        raise MeasurementError(f"{header} sets no temperature")
    raw, corrected = [], []
    for frequency in NOISE_FREQUENCIES:
        try:
            result = noise.analyse(circuit, f".include {header}\n.include {netlist}", "v(outp,outn)", "vin",
                                   frequency, temperature, folder / "curve" / f"f{frequency:g}")
        except SimulationError as error:
            raise MeasurementError(str(error)) from error
        raw.append(result["raw"] * 1e9)
        corrected.append(result["corrected"] * 1e9)
        print(f"{frequency:8g} Hz  raw {raw[-1]:7.2f}  corrected {corrected[-1]:7.2f} nV/rtHz")

    figure, axis = plt.subplots(figsize=(7, 4))
    axis.loglog(NOISE_FREQUENCIES, corrected, "o-", color="black", linewidth=0.8, label="switch channels as 4kT/Ron")
    axis.loglog(NOISE_FREQUENCIES, raw, "x:", color="grey", linewidth=0.8, label="raw .noise")
    axis.axhline(30, color="red", linewidth=0.5, linestyle="--", label="30 nV/rtHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, target, "Input-referred noise at gain 80, .noise estimate with the choppers held (schematic with gm12 extracted, tt)", run)


def labelled(text):
    label, separator, folder = text.partition("=")
    if not separator or not label or not folder:
        raise argparse.ArgumentTypeError(f"'{text}' is not LABEL=FOLDER")
    return label, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from bench runs")
    kinds = parser.add_subparsers(dest="kind", required=True)
    func = kinds.add_parser("func", help="the func bench output")
    func.add_argument("folder")
    func.add_argument("target")
    func.add_argument("--run", default="", help="the run that made the waveform, for the title")
    folded = kinds.add_parser("fold", help="RRL-on output of ripple runs folded over the chopper period")
    folded.add_argument("target")
    folded.add_argument("runs", nargs="+", type=labelled, help="LABEL=FOLDER of a ripple run")
    folded.add_argument("--gain", type=int, choices=[80, 16], default=80)
    folded.add_argument("--run", default="", help="the runs that made the waveforms, for the title")
    for kind, text in (("loop", "the loop bench's loop gain"), ("startup", "the startup bench's waveforms"),
                       ("noise", "the noise estimate at several frequencies")):
        one = kinds.add_parser(kind, help=text)
        one.add_argument("folder")
        one.add_argument("target")
        one.add_argument("--run", default="", help="the run behind the plot, for the title")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "func":
            func_plot(arguments.folder, arguments.target, arguments.run)
        elif arguments.kind in ("loop", "startup", "noise"):
            {"loop": loop_plot, "startup": startup_plot, "noise": noise_plot}[arguments.kind](
                arguments.folder, arguments.target, arguments.run)
        else:
            fold_plot(arguments.runs, arguments.target, arguments.run, arguments.gain)
    except MeasurementError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
