# =============================================================================
# plot.py : datasheet plots from bench runs
# =============================================================================

import argparse
import pathlib
import sys

from vasel import measure
from vasel.measure import MeasurementError
from vasel.post import deck_params, need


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
    figure.suptitle(f"{title}\n{run}" if run else title, fontsize=9)
    figure.tight_layout()
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"plot written to {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from bench runs")
    parser.add_argument("kind", choices=["func"])
    parser.add_argument("folder")
    parser.add_argument("target")
    parser.add_argument("--run", default="", help="the run that made the waveform, for the title")
    arguments = parser.parse_args(argv)
    try:
        func_plot(arguments.folder, arguments.target, arguments.run)
    except MeasurementError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
