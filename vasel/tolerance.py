# =============================================================================
# tolerance.py : ripple figures of one run at tighter tolerances
# =============================================================================
# A finished ripple run folder holds the whole deck of its sample (kit header,
# seed and cells). Its copies are run again with .options reltol set, and the
# ripple figures of every run are compared with those of the tightest.

import argparse
import concurrent.futures
import contextlib
import io
import pathlib
import re
import shutil
import subprocess
import sys

from vasel import post
from vasel.measure import MeasurementError
from vasel.spice import SimulationError, read_figures

COMPARED = ("ripple_off80_uv", "ripple_on80_uv", "ripple_off16_uv", "ripple_on16_uv",
            "offset80_uv", "offset16_uv", "edge_step80_uv", "edge_step16_uv")


def with_reltol(deck, reltol):
    """The deck with its .options reltol replaced or added ahead of its control section."""
    lines = [line for line in deck.splitlines() if not line.lower().startswith(".options reltol")]
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[:index] + [f".options reltol={reltol:g}"] + lines[index:]) + "\n"
    raise SimulationError("the deck has no .control section")


TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+)\s+\S+(.*)$", re.I)


def with_step(deck, step):
    """The deck with the largest step of its one tran line replaced."""
    lines = deck.splitlines()
    matches = [index for index, line in enumerate(lines) if TRAN.match(line)]
    if len(matches) != 1:
        raise SimulationError("the deck needs exactly one tran line with a largest step")
    index = matches[0]
    lines[index] = TRAN.sub(lambda match: f"{match.group(1)} {step}{match.group(2)}", lines[index])
    return "\n".join(lines) + "\n"


def ripple_figures(folder):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        post.ripple(pathlib.Path(folder))
    return read_figures(output.getvalue())


def start_up_file(run_folder):
    """The .spiceinit that signoff wrote for the configuration of a run folder."""
    run_folder = pathlib.Path(run_folder).resolve()
    if len(run_folder.parents) < 3:
        raise SimulationError(f"{run_folder} is not a signoff run folder")
    path = run_folder.parents[2] / "spice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return path


def rerun(source, target, reltol, step=None):
    """Copy a run folder and run its deck again at another reltol, and another largest step if given."""
    source, target = pathlib.Path(source), pathlib.Path(target)
    spiceinit = start_up_file(source)
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    # ngspice reads the start-up file from its working folder. Without it the
    # parameter mode differs (ngbehavior=hsa) and the seed draws another sample.
    shutil.copy(spiceinit, target / ".spiceinit")
    (target / "ripple.txt").unlink()
    deck = target / "run.sp"
    text = with_reltol(deck.read_text(), reltol)
    deck.write_text(with_step(text, step) if step else text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    log = result.stdout + result.stderr
    (target / "run.log").write_text(log)
    if result.returncode != 0 or any(line.lstrip().lower().startswith(("error", "fatal"))
                                     for line in log.splitlines()):
        raise SimulationError(f"ngspice failed in {target}, see run.log")
    return target


def compare(figures, reference):
    """Largest difference of each compared figure from the reference run's."""
    differences = {}
    for name in COMPARED:
        values = [run[name] for run in figures if name in run]
        if name not in reference or len(values) != len(figures):
            raise MeasurementError(f"figure {name} is missing from a run")
        differences[name] = max(abs(value - reference[name]) for value in values)
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description="ripple figures of one run at tighter tolerances")
    parser.add_argument("folder", help="a finished ripple run folder")
    parser.add_argument("out", help="folder for the runs at each reltol")
    parser.add_argument("--reltol", type=float, action="append", required=True,
                        help="a reltol to run at; the smallest is the reference")
    parser.add_argument("--step", help="largest time step of the runs again (default: the deck's)")
    arguments = parser.parse_args(argv)
    try:
        folder = pathlib.Path(arguments.folder)
        runs = {"as run": folder}
        reltols = sorted(arguments.reltol, reverse=True)
        # The runs are independent, one ngspice thread each
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(reltols)) as pool:
            jobs = {reltol: pool.submit(rerun, folder, pathlib.Path(arguments.out) / f"reltol_{reltol:g}",
                                        reltol, arguments.step) for reltol in reltols}
            for reltol in reltols:
                runs[f"reltol {reltol:g}"] = jobs[reltol].result()
        figures = {label: ripple_figures(run) for label, run in runs.items()}
        reference = figures[f"reltol {min(arguments.reltol):g}"]
        for label, values in figures.items():
            print(label + ": " + ", ".join(f"{name} {values[name]:.3f}" for name in COMPARED))
        differences = compare(list(figures.values()), reference)
        for name, difference in differences.items():
            print(f"{name}_spread_uv = {difference:.3f}")
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"tolerance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
