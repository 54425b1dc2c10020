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
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "func":
            func_plot(arguments.folder, arguments.target, arguments.run)
        else:
            fold_plot(arguments.runs, arguments.target, arguments.run, arguments.gain)
    except MeasurementError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
