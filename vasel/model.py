# =============================================================================
# model.py : runs of the real-number SystemVerilog model
# =============================================================================

import argparse
import math
import pathlib
import resource
import shutil
import subprocess
import sys

import numpy as np

from vasel.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

# The same names, in the same order, as NAMES in model/params.sv
PARAMS = (
    "gm1", "gm2", "vos1", "vos2", "c3_1", "c3_2", "ios", "q_rise", "q_fall",
    "cm", "fp2", "vout_hi", "vout_lo", "vocm", "beta80", "beta16", "trim_lsb",
    "vos_fb", "cs", "cint", "gm3", "r3", "rsum", "ie", "gm4", "e_cb1",
    "t_watchdog", "t_hold",
)

# Parameters that a run may leave unmeasured, written as "unused"; the model
# stops as soon as its plan needs one of them (MAY_BE_UNUSED in params.sv)
MAY_BE_UNUSED = ("c3_1", "beta16", "trim_lsb", "t_watchdog", "t_hold")

INPUTS = ("vin", "range", "trim", "rrl_en", "clk")
COLUMNS = ("time", "vout", "voutp", "voutn", "p", "vint", "hold", "rrl_on")
TESTBENCH = "tb_run"
TIMEOUT = 1800


# -----------------------------------------------------------------------------
# Input files
# -----------------------------------------------------------------------------

def _number(value, name="value"):
    try:
        return repr(float(value))
    except (TypeError, ValueError) as error:
        raise SimulationError(f"{name} is {value!r}, not a number") from error


def write_params(values, path, comment=None):
    """One "name value" line per entry, in the order of PARAMS and then the rest."""
    path = pathlib.Path(path)
    names = [name for name in PARAMS if name in values]
    names += [name for name in values if name not in PARAMS]
    lines = [f"# {comment}"] if comment else []
    for name in names:
        if values[name] is None:
            if name not in MAY_BE_UNUSED:
                raise SimulationError(f"{name} must be given a value")
            lines.append(f"{name:<12} unused")
        else:
            lines.append(f"{name:<12} {_number(values[name], name)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_plan(events, end, path):
    """Events as (time_s, name, value), written in the order given, then the end line."""
    path = pathlib.Path(path)
    lines = []
    for time_s, name, value in events:
        if name == "vin":
            text = _number(value)
        else:
            if float(value) != int(value):
                raise SimulationError(f"{name} takes whole numbers, not {value!r}")
            text = str(int(value))
        lines.append(f"{_number(time_s)} {name} {text}")
    lines.append(f"end {_number(end)}")
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Compile and run
# -----------------------------------------------------------------------------

def sources():
    """The package first, then every block, then the run testbench."""
    package = MODEL / "params.sv"
    blocks = sorted(path for path in MODEL.glob("*.sv")
                    if path != package and not path.name.startswith("tb_"))
    return [package, *blocks, MODEL / f"{TESTBENCH}.sv"]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not installed or not on PATH")
    return path


def _failure(output):
    """The $fatal or error lines of a run, for the exception text."""
    lines = [line.strip() for line in output.splitlines()
             if line.lstrip().startswith(("FATAL", "ERROR", "VVP ERROR")) or ": error:" in line]
    return "; ".join(lines) if lines else output.strip()[-2000:]


def compile_model(folder):
    """Compile the run testbench into the folder, again only when a source is newer."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TESTBENCH}.vvp"
    files = sources()
    for path in files:
        if not path.is_file():
            raise SimulationError(f"model source missing: {path}")
    if image.is_file() and image.stat().st_mtime >= max(path.stat().st_mtime for path in files):
        return image
    command = [_tool("iverilog"), "-g2012", "-s", TESTBENCH, "-o", str(image), *map(str, files)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        image.unlink(missing_ok=True)
        raise SimulationError(f"iverilog failed: {_failure(result.stdout + result.stderr)}")
    return image


def simulate(params_path, plan_path, folder, record=1e-7):
    """Run the model on two existing files; the record file and the CPU time in seconds."""
    folder = pathlib.Path(folder).resolve()
    image = compile_model(folder)
    out = folder / "record.txt"
    out.unlink(missing_ok=True)
    command = [_tool("vvp"), "-n", str(image),
               f"+params={pathlib.Path(params_path).resolve()}",
               f"+plan={pathlib.Path(plan_path).resolve()}",
               f"+out={out.resolve()}", f"+record={_number(record)}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"the model run took more than {TIMEOUT} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)

    # vvp can end with status 0 after an error message, so the log is read too.
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise SimulationError(f"model run failed: {_failure(output)}")
    return out, cpu


def read_record(path, end):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"the model wrote no record {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise SimulationError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    if len(lines) < 3:
        raise SimulationError(f"{path} holds fewer than two rows")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: a row is not a list of numbers") from error
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise SimulationError(f"{path}: a row does not hold {len(COLUMNS)} fields")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: time does not increase")
    if data[-1, 0] < end * (1 - 1e-9):
        raise SimulationError(f"{path} ends at {data[-1, 0]:g} s, before the end at {end:g} s")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def run(params, events, end, folder, record=1e-7):
    """Run the model and return its record as arrays keyed by COLUMNS.

    params is a dict of values or the path of an existing parameter file."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(params, dict):
        params_path = write_params(params, folder / "model.params")
    else:
        params_path = pathlib.Path(params)
    plan_path = write_plan(events, end, folder / "model.plan")
    out, _ = simulate(params_path, plan_path, folder, record)
    return read_record(out, end)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def plan_end(path):
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2 and fields[0] == "end":
            return float(fields[1])
    raise SimulationError(f"{path} has no end line")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the real-number model on a parameter file and a plan")
    parser.add_argument("params", help="parameter file, lines 'name value'")
    parser.add_argument("plan", help="stimulus plan, lines 'time_s name value' and 'end time_s'")
    parser.add_argument("folder", help="work folder, which keeps the compiled model")
    parser.add_argument("--record", type=float, default=1e-7, help="record step in seconds")
    arguments = parser.parse_args(argv)
    try:
        out, cpu = simulate(arguments.params, arguments.plan, arguments.folder, arguments.record)
        data = read_record(out, plan_end(arguments.plan))
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"record {out} ({data['time'].size} rows), vvp CPU time {cpu:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
