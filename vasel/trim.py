# =============================================================================
# trim.py : gain trim at 27 C and 3.3 V, span check at a corner
# =============================================================================

import argparse
import os
import pathlib
import re
import sys

from vasel import measure
from vasel.post import CHOPPER, count_slips
from vasel.measure import MeasurementError
from vasel.spice import SimulationError, run_ngspice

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


def measure_points(header, netlist, root, gain, code, inputs, work):
    deck, ends = points_deck(header, netlist, root, gain, code, inputs)
    run_ngspice(deck, work, timeout=1800)
    data = measure.read_vectors(work / "points.txt")
    if "v(outp)" not in data or "v(outn)" not in data:
        raise MeasurementError(f"{work / 'points.txt'} lacks the outputs")
    t, v = data["time"], data["v(outp)"] - data["v(outn)"]
    return count_slips(data), [measure.period_mean(t, v, PERIOD, end - WINDOW, end) for end in ends]


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim at 27 C and 3.3 V, then the span at the corner")
    parser.parse_args(argv)
    try:
        try:
            header_path = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        except KeyError as error:
            raise SimulationError(f"signoff environment incomplete ({error})") from error
        if not header_path.is_file() or not netlist.is_file():
            raise SimulationError("the signoff header or netlist is missing")
        root = pathlib.Path.cwd().resolve()
        header = header_path.read_text()

        # Trim at 27 C and 3.3 V, same process and sample. The runs go one after
        # another, because signoff already gives every core a bench run.
        trim_header = at_conditions(header, TRIM_TEMP, TRIM_VDD)
        total_slips = 0
        gains = {}
        for gain, full_scale in RANGES.items():
            slips, (low, high) = measure_points(trim_header, netlist, root, gain, NOMINAL_CODE,
                                                [-full_scale, full_scale], work / f"trim{gain}")
            total_slips += slips
            gains[gain] = (high - low) / (2 * full_scale)
            print(f"gain {gain} at code {NOMINAL_CODE}, 27 C, 3.3 V: {gains[gain]:.5f}")
        code = choose_code(gains[80], gains[16])
        print(f"trim code {code}")

        # Full span at the corner with the code held
        for gain, full_scale in RANGES.items():
            inputs = span_inputs(full_scale)
            slips, outputs = measure_points(header, netlist, root, gain, code, inputs, work / f"span{gain}")
            total_slips += slips
            errors = span_errors(inputs, outputs, gain)
            for value, error in zip([x for x in inputs if x], errors):
                print(f"range {gain}, input {value * 1e3:+.2f} mV: {error:+.4f} %")
            print(f"gain_err_g{gain}_pct = {measure.worst([abs(e) for e in errors], 'max'):.4f}")
        print(f"trim_code = {code}")
        print(f"chopper_slips = {total_slips}")
    except (SimulationError, MeasurementError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
