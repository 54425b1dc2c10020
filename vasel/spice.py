# =============================================================================
# spice.py : ngspice runs, kit header and data files
# =============================================================================

import os
import pathlib
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    pass


KIT_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_{res}.spice",
    "continuous/parameters_cap_{cap}.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_{rescorner}__cap_{capcorner}.spice",
    "rescap/res_{rescorner}__cap_{capcorner}__lin.spice",
)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    combined = pathlib.Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SimulationError(f"no kit models at {combined}")
    return combined


def kit_header(process="tt", temp=27.0, res="nom", cap="nom", mismatch=False, seed=1):
    """Model section of a deck, in the form that signoff writes."""
    if process not in PROCESSES:
        raise SimulationError(f"unknown process corner '{process}'")
    corner_names = {"nom": "typical", "high": "high", "low": "low"}
    if res not in corner_names or cap not in corner_names:
        raise SimulationError(f"unknown resistor or capacitor corner '{res}', '{cap}'")
    root = kit_root()
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for pattern in KIT_FILES:
        name = pattern.format(process=process, res=res, cap=cap,
                              rescorner=corner_names[res], capcorner=corner_names[cap])
        path = root / name
        if not path.is_file():
            raise SimulationError(f"kit file missing: {path}")
        lines.append(f".include {path}")
    lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, timeout=600):
    """Run one deck in its folder and return the log; any ngspice error raises."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / "run.sp"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran over {timeout} s in {folder}") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = result.returncode != 0 or any(
        line.lstrip().lower().startswith(("error", "fatal")) for line in log.splitlines())
    if failed:
        raise SimulationError(f"ngspice failed in {folder} (exit {result.returncode}), see run.log")
    return log


def read_wrdata(path, columns):
    """Read a wrdata file of `columns` vectors against one scale, as an (n, columns + 1) array."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulation output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: not a number row") from error
        if len(values) != 2 * columns:
            raise SimulationError(f"{path}:{number}: {len(values)} fields, expected {2 * columns}")
        rows.append([values[0]] + values[1::2])
    if not rows:
        raise SimulationError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return data


def read_figures(text):
    """Figures printed as 'name = number' lines."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if not name or " " in name:
            continue
        try:
            figures[name] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return figures


def signoff_files():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as error:
        raise SimulationError(f"signoff environment incomplete ({error})") from error
    if not header.is_file() or not netlist.is_file():
        raise SimulationError("the signoff header or netlist is missing")
    return header, netlist, work
