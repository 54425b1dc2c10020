# =============================================================================
# trim.py : gain trim at 27 C and 3.3 V, span check at a corner
# =============================================================================

import argparse
import concurrent.futures
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

from vasel import measure
from vasel.post import CHOPPER, count_slips
from vasel.measure import MeasurementError
from vasel.spice import SimulationError, run_ngspice, signoff_files

RANGES = {80: 24.3e-3, 16: 60e-3}
NOMINAL_CODE = 8
CODES = range(16)
TRIM_LSB = 0.002
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
PERIOD = 25e-6

# Settling per point: about ten main-loop time constants at each gain, whose
# crossover is near 3.5 kHz at gain 80 and 18 kHz at gain 16
SETTLE = {80: 450e-6, 16: 150e-6}
FIRST_POINT = 200e-6
WINDOW = 50e-6

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "vasel.toml"
SAMPLES = 10
SETUP_BENCH = "trim_setup"


# -----------------------------------------------------------------------------
# Procedure
# -----------------------------------------------------------------------------

def predicted_error(gain, ideal, code):
    """Gain error of a code, from the gain measured at the nominal code and the designed step."""
    return gain * (1 + (code - NOMINAL_CODE) * TRIM_LSB) / ideal - 1


def choose_code(gain80, gain16):
    """The code whose worse range error is smallest; ties go to the code nearer nominal."""
    def cost(code):
        worse = max(abs(predicted_error(gain80, 80, code)), abs(predicted_error(gain16, 16, code)))
        return (round(worse, 12), abs(code - NOMINAL_CODE))
    return min(CODES, key=cost)


def two_point_gain(low, high, full_scale):
    """Gain from the outputs at -FS and +FS, which leaves the output offset out."""
    if not all(map(math.isfinite, (low, high, full_scale))) or full_scale <= 0:
        raise MeasurementError(f"outputs {low}, {high} at full scale {full_scale} give no gain")
    return (high - low) / (2 * full_scale)


def point_errors(inputs, outputs, ideal, code=NOMINAL_CODE):
    """Error at each point in percent, output over ideal gain times input, moved to a code."""
    if len(inputs) != len(outputs) or not inputs:
        raise MeasurementError("inputs and outputs differ in length")
    if not all(map(math.isfinite, [*inputs, *outputs])) or 0 in inputs:
        raise MeasurementError("a point error needs finite outputs at nonzero inputs")
    return [predicted_error(output / value, ideal, code) * 100 for value, output in zip(inputs, outputs)]


def worse(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise MeasurementError("no finite values to choose the worse from")
    return max(values, key=abs)


def trim_ranges(outputs):
    """Code chosen from the -FS and +FS outputs of each range, and each range's errors."""
    if set(outputs) != set(RANGES):
        raise MeasurementError(f"the trim needs outputs in ranges {sorted(RANGES)}")
    for gain, pair in outputs.items():
        if len(pair) != 2:
            raise MeasurementError(f"range {gain} needs outputs at -FS and +FS")
    gains = {gain: two_point_gain(*outputs[gain], full_scale) for gain, full_scale in RANGES.items()}
    code = choose_code(gains[80], gains[16])

    ranges = {}
    for gain, full_scale in RANGES.items():
        inputs = [-full_scale, full_scale]
        trimmed = point_errors(inputs, outputs[gain], gain, code)
        ranges[gain] = {
            "gain": gains[gain],
            "nominal": point_errors(inputs, outputs[gain], gain),
            "trimmed": trimmed,
            "span": worse(trimmed),
        }
    return code, ranges


def span_errors(inputs, outputs, gain):
    """Gain error at each nonzero input, against the output at zero input, in percent."""
    if len(inputs) != len(outputs):
        raise MeasurementError("inputs and outputs differ in length")
    zero = [output for value, output in zip(inputs, outputs) if value == 0]
    if len(zero) != 1:
        raise MeasurementError("the span needs exactly one zero-input point")
    return [((output - zero[0]) / (gain * value) - 1) * 100
            for value, output in zip(inputs, outputs) if value != 0]


def span_inputs(full_scale):
    """Both ends of the span and its middle, in an order with no full-swing step."""
    return [-full_scale, 0.0, full_scale]


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def at_conditions(header, temperature, vdd):
    """The corner header moved to another temperature and supply, process and sample kept."""
    header, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temperature:g}", header)
    header, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", header)
    if temps != 1 or supplies != 1:
        raise SimulationError("the header does not set .temp and vdd exactly once")
    return header


def points_deck(header, netlist, root, gain, code, inputs):
    """A transient that holds each input in turn; returns the deck and each window's end."""
    settle = SETTLE[gain]
    ends, pwl = [], []
    time = 0.0
    for index, value in enumerate(inputs):
        start = time
        time = start + settle + (FIRST_POINT if index == 0 else 0.0)
        pwl += [f"{start + (1e-6 if index else 0.0):.9g} {value:.9g}", f"{time:.9g} {value:.9g}"]
        ends.append(time)
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [
        f"* trim points at gain {gain}, code {code}",
        header,
        f".include {netlist}",
        f".include {root}/cells/vasel.spice",
        f".include {root}/benches/fixture.spice",
        "XH AVDD VD CLK_S RANGE_S RRL_S T3_S T2_S T1_S T0_S OUTP OUTN harness",
        "VDD   AVDD 0 PWL(0 0 10u {vdd})",
        "VCLK  CLK_S 0 PULSE(0 {vdd} 2u 20n 20n 6.23u 12.5u)",
        "VD    VD 0 PWL(" + " ".join(pwl) + ")",
        f"VRANGE RANGE_S 0 {'{vdd}' if gain == 16 else 0}",
        "VRRL  RRL_S 0 0",
    ]
    for name, bit in zip(("T3", "T2", "T1", "T0"), bits):
        lines.append(f"V{name} {name}_S 0 {'{vdd}' if bit else 0}")
    lines += [
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        f"save v(outp) v(outn) {CHOPPER}", f"tran 20n {ends[-1]:.9g} 0 200n",
        f"wrdata points.txt v(outp) v(outn) {CHOPPER}", ".endc", ".end", ""]
    return "\n".join(lines), ends


def read_points(path, ends):
    """Slipped chopper periods, and the output over the last window before each end."""
    data = measure.read_vectors(path)
    if "v(outp)" not in data or "v(outn)" not in data:
        raise MeasurementError(f"{path} lacks the outputs")
    t, v = data["time"], data["v(outp)"] - data["v(outn)"]
    return count_slips(data), [measure.period_mean(t, v, PERIOD, end - WINDOW, end) for end in ends]


def measure_points(header, netlist, root, gain, code, inputs, work):
    deck, ends = points_deck(header, netlist, root, gain, code, inputs)
    run_ngspice(deck, work, timeout=1800)
    return read_points(work / "points.txt", ends)


# -----------------------------------------------------------------------------
# One sample outside signoff
# -----------------------------------------------------------------------------

def format_report(code, ranges, title):
    """The trim of one sample as a short table."""
    nominal, chosen = f"code {NOMINAL_CODE}", f"code {code}"
    heads = ["range", f"gain, {nominal}", f"-FS, {nominal}", f"+FS, {nominal}",
             f"-FS, {chosen}", f"+FS, {chosen}", f"span, {chosen}"]
    widths = [max(len(head), 9) for head in heads]
    lines = [title, "", "  ".join(head.rjust(width) for head, width in zip(heads, widths))]
    for gain, row in ranges.items():
        cells = [str(gain), f"{row['gain']:.5f}", *(f"{error:+.4f} %" for error in
                 [*row["nominal"], *row["trimmed"], row["span"]])]
        lines.append("  ".join(cell.rjust(width) for cell, width in zip(cells, widths)))
    worst = max(ranges, key=lambda gain: abs(ranges[gain]["span"]))
    lines += ["", f"trim code = {code}",
              f"predicted span error, worse range = {ranges[worst]['span']:+.4f} % (range {worst})"]
    return "\n".join(lines)


def header_point(header):
    """Process corner and sample of a signoff header; sample 0 has mismatch off."""
    processes = set(re.findall(r"(?m)^\.include\s+\S*/corners/(\w+)\.spice\s*$", header))
    switches = re.findall(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", header)
    seeds = re.findall(r"(?im)^\.option\s+seed\s*=\s*(\d+)\b", header)
    if len(processes) != 1 or len(switches) != 1 or len(seeds) != 1 or switches[0] not in ("0", "1"):
        raise SimulationError("the header does not name one process corner, MC_MM_SWITCH and seed")
    return processes.pop(), int(seeds[0]) if switches[0] == "1" else 0


def netlist_kind(netlist):
    """Whether signoff put gm12 into the netlist from its schematic or its extraction."""
    schematic = (ROOT / "cells" / "gm12.spice").read_text()
    return "schematic" if schematic in netlist else "schematic with gm12 extracted"


def setup_config(path):
    """A configuration that adds to vasel.toml a bench that only reads the header and netlist."""
    benches = {bench["name"]: bench for bench in tomllib.loads(CONFIG.read_text()).get("bench", [])}
    if "trim" not in benches or not benches["trim"].get("cell"):
        raise SimulationError(f"{CONFIG} has no trim bench with its cells")
    cells = ", ".join(f'"{cell}"' for cell in benches["trim"]["cell"])
    path.write_text(
        f"# {path.name} : the trim bench's header and netlist, written by vasel.trim\n\n"
        f'include = "{CONFIG.relative_to(ROOT)}"\n\n'
        f'[[bench]]\nname    = "{SETUP_BENCH}"\ncommand = "python3 -m vasel.trim header"\ncell    = [{cells}]\n')


def signoff_run(sample, out, cores):
    """The run folder in which signoff wrote the tt header and netlist of one sample."""
    config, log, runs = out / f"{SETUP_BENCH}.toml", out / "signoff.log", out / "signoff"
    setup_config(config)

    # signoff takes 0, or 2 or more samples, and numbers them from 1
    count = 0 if sample == 0 else max(sample, 2)
    command = ["signoff", "sim", str(config), SETUP_BENCH, "--corner", "tt", "--samples", str(count),
               "-j", str(cores), "--out", str(runs)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError as error:
        raise SimulationError("signoff is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"signoff sim ran over 30 minutes, see {log}") from error
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"signoff sim failed (exit {done.returncode}), see {log}")

    found = []
    for header in sorted((runs / "spec" / SETUP_BENCH).glob("*/header.spice")):
        if header_point(header.read_text()) == ("tt", sample):
            found.append(header.parent)
    if len(found) != 1:
        raise SimulationError(f"signoff wrote {len(found)} tt headers of sample {sample} in {runs}")
    return found[0]


def trim_sample(sample, out, cores=2):
    """Trim one sample of the tt mismatch run from its two bridge points in each range."""
    if not 0 <= sample <= SAMPLES:
        raise SimulationError(f"sample {sample} is not 0 (nominal) or one of the {SAMPLES} mismatch samples")
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").unlink(missing_ok=True)
    run = signoff_run(sample, out, cores)
    header = at_conditions((run / "header.spice").read_text(), TRIM_TEMP, TRIM_VDD)
    netlist = run / "cells.spice"

    # Earlier points files are removed first, so that a run that writes none fails
    works = {gain: out / f"trim{gain}" for gain in RANGES}
    for work in works.values():
        shutil.rmtree(work, ignore_errors=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(cores, len(RANGES)))) as pool:
        jobs = {gain: pool.submit(measure_points, header, netlist, ROOT, gain, NOMINAL_CODE,
                                  span_inputs(full_scale), works[gain])
                for gain, full_scale in RANGES.items()}
        measured = {gain: job.result() for gain, job in jobs.items()}

    for gain, (slips, _) in measured.items():
        if slips:
            raise MeasurementError(f"the divider slipped {slips} chopper periods in the range {gain} run")
    code, ranges = trim_ranges({gain: [outputs[0], outputs[-1]] for gain, (_, outputs) in measured.items()})
    name = "nominal sample" if sample == 0 else f"sample {sample}"
    title = (f"Trim of the tt {name} at {TRIM_TEMP:g} C and {TRIM_VDD:g} V "
             f"({netlist_kind(netlist.read_text())}), bridge points at -FS and +FS")
    text = format_report(code, ranges, title)
    (out / "report.txt").write_text(text + "\n")
    return text


# -----------------------------------------------------------------------------
# Entry points
# -----------------------------------------------------------------------------

def bench():
    header_path, netlist, work = signoff_files()
    root = pathlib.Path.cwd().resolve()
    header = header_path.read_text()

    # Trim at 27 C and 3.3 V, same process and sample. The runs go one after
    # another, because signoff already gives every core a bench run. The trim
    # runs take the span's three points, so that where the corner is the trim
    # condition itself a nominal code needs no second pair of runs.
    trim_header = at_conditions(header, TRIM_TEMP, TRIM_VDD)
    at_trim = trim_header == header
    total_slips = 0
    gains, trim_outputs = {}, {}
    for gain, full_scale in RANGES.items():
        inputs = span_inputs(full_scale)
        slips, outputs = measure_points(trim_header, netlist, root, gain, NOMINAL_CODE,
                                        inputs, work / f"trim{gain}")
        total_slips += slips
        trim_outputs[gain] = outputs
        gains[gain] = two_point_gain(outputs[0], outputs[-1], full_scale)
        print(f"gain {gain} at code {NOMINAL_CODE}, 27 C, 3.3 V: {gains[gain]:.5f}")
    code = choose_code(gains[80], gains[16])
    print(f"trim code {code}")

    # Full span at the corner with the code held
    for gain, full_scale in RANGES.items():
        inputs = span_inputs(full_scale)
        if at_trim and code == NOMINAL_CODE:
            outputs = trim_outputs[gain]
            print(f"range {gain}: the trim runs at code {code} are the span runs")
        else:
            slips, outputs = measure_points(header, netlist, root, gain, code, inputs, work / f"span{gain}")
            total_slips += slips
        errors = span_errors(inputs, outputs, gain)
        for value, error in zip([x for x in inputs if x], errors):
            print(f"range {gain}, input {value * 1e3:+.2f} mV: {error:+.4f} %")
        print(f"gain_err_g{gain}_pct = {measure.worst([abs(e) for e in errors], 'max'):.4f}")
    print(f"trim_code = {code}")
    print(f"chopper_slips = {total_slips}")


def setup_bench():
    header, netlist, _ = signoff_files()
    if ".subckt" not in netlist.read_text().lower():
        raise SimulationError(f"{netlist} holds no subcircuit")
    print(f"sample = {header_point(header.read_text())[1]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim at 27 C and 3.3 V, then the span at the corner")
    actions = parser.add_subparsers(dest="action")
    actions.add_parser("header", help="the trim_setup bench: read the header and netlist that signoff wrote")
    one = actions.add_parser("sample", help="trim one sample of the tt mismatch run, outside signoff")
    one.add_argument("sample", type=int, help="0 for the nominal sample, 1 to 10 for the mismatch samples")
    one.add_argument("--out", type=pathlib.Path, help="work folder (default build/trim/sample_N)")
    one.add_argument("-j", dest="cores", type=int, default=2, help="cores to use")
    args = parser.parse_args(argv)
    try:
        if args.action == "header":
            setup_bench()
        elif args.action == "sample":
            print(trim_sample(args.sample, args.out or ROOT / "build" / "trim" / f"sample_{args.sample}", args.cores))
        else:
            bench()
    except (SimulationError, MeasurementError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
