# =============================================================================
# model_bench.py : model against transistors on the 40 kHz ripple
# =============================================================================

import argparse
import math
import pathlib
import sys

import numpy as np

from vasel import measure, model, params
from vasel.measure import MeasurementError
from vasel.spice import SimulationError, run_ngspice, signoff_files

FCH = 40e3
PERIOD = 1 / FCH

# Timeline of both runs, range 80 at zero input and code 8. The RRL is
# enabled once the divider runs and its window opens six RRL time constants
# later at the slowest corner. Disabling it clears Cint, and the RRL-off
# window follows once the main loop has settled.
T_CLOCK = 2e-6
T_ENABLE = 50e-6
T_ON_END = 0.675e-3
T_OFF_END = 0.775e-3
WINDOW = 25e-6

# The RRL-on line is a few microvolts, and the period means of the transistor
# output wander by a few microvolts from one period to the next, which a
# single-period window reads as 40 kHz. Both runs are therefore read over the
# last four periods of the RRL-on window.
ON_WINDOW = 4 * PERIOD
RECORD = 20e-9


# -----------------------------------------------------------------------------
# Transistor run
# -----------------------------------------------------------------------------

def transistor_deck(header, netlist, root):
    return "\n".join([
        "* model bench: transistor ripple at gain 80, RRL on then off",
        header,
        f".include {netlist}",
        f".include {root}/cells/vasel.spice",
        f".include {root}/benches/fixture.spice",
        "XH AVDD VD CLK_S RANGE_S RRL_S T3_S T2_S T1_S T0_S OUTP OUTN harness",
        "VDD    AVDD 0 PWL(0 0 10u {vdd})",
        f"VCLK   CLK_S 0 PULSE(0 {{vdd}} {T_CLOCK:g} 20n 20n 6.23u 12.5u)",
        "VD     VD 0 0",
        "VRANGE RANGE_S 0 0",
        f"VRRL   RRL_S 0 PWL(0 0 {T_ENABLE:g} 0 {T_ENABLE + 20e-9:.9g} {{vdd}} "
        f"{T_ON_END:g} {{vdd}} {T_ON_END + 20e-9:.9g} 0)",
        "VT3    T3_S 0 {vdd}",
        "VT2    T2_S 0 0",
        "VT1    T1_S 0 0",
        "VT0    T0_S 0 0",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "save v(outp) v(outn) v(xh.xdut.xcore.p1)",
        f"tran 20n {T_OFF_END:g} 0 200n",
        "rusage totcputime",
        "wrdata ripple.txt v(outp) v(outn) v(xh.xdut.xcore.p1)",
        ".endc", ".end", "",
    ])


def transistor_ripple(folder):
    data = measure.read_vectors(folder / "ripple.txt")
    phase_name = "v(xh.xdut.xcore.p1)"
    for name in ("time", "v(outp)", "v(outn)", phase_name):
        if name not in data:
            raise MeasurementError(f"ripple.txt lacks {name}")
    slips = measure.chopper_slips(data["time"], data[phase_name], PERIOD,
                                  0.5 * float(data[phase_name].max()), start=100e-6)
    if slips:
        raise MeasurementError(f"the divider slipped {slips} chopper periods in the transistor run")
    return ripple_lines(data["time"], data["v(outp)"] - data["v(outn)"])


def ripple_lines(t, v):
    """40 kHz output ripple in the RRL-on and the RRL-off window."""
    on, _ = measure.tone(t, v, FCH, T_ON_END - ON_WINDOW, T_ON_END)
    off, _ = measure.tone(t, v, FCH, T_OFF_END - WINDOW, T_OFF_END)
    return {"on": on, "off": off}


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

def model_events():
    return [
        (0.0, "vin", 0.0), (0.0, "range", 0), (0.0, "trim", 8), (0.0, "rrl_en", 0),
        (T_CLOCK, "clk", 1), (T_ENABLE, "rrl_en", 1), (T_ON_END, "rrl_en", 0),
    ]


def model_ripple(parameters, folder):
    record = model.run(parameters, model_events(), T_OFF_END, folder, record=RECORD)
    return ripple_lines(record["time"], record["vout"])


def difference_db(model_value, transistor_value):
    if model_value <= 0 or transistor_value <= 0:
        raise MeasurementError("a ripple amplitude is zero, so no ratio can be taken")
    return 20 * math.log10(model_value / transistor_value)


# -----------------------------------------------------------------------------
# RRL settling on the model
# -----------------------------------------------------------------------------
# The ripple windows of the benches open 0.6 ms after enable, six RRL time
# constants at the slowest corner. The model takes the block parameters that
# set the RRL's speed and a 1 mV chopped offset as its stimulus, and the decay
# of its 40 kHz line after enable gives the time constant.

SETTLING_OFFSET = 1e-3
SETTLING_START = 100e-6
SETTLING_STOP = 300e-6
SETTLING_END = 0.35e-3


def settling_parameters(parameters, vdd):
    """The loop parameters with the settling stimulus; the outputs never near the rails."""
    test = dict(parameters)
    test.update({"vos1": SETTLING_OFFSET, "vos_fb": 0.0, "q_rise": 0.0, "q_fall": 0.0, "ie": 0.0,
                 "e_cb1": 0.0, "vocm": vdd / 2, "vout_hi": vdd, "vout_lo": 0.0})
    return test


def rrl_time_constant(t, v):
    """Time constant of the 40 kHz line's decay, from a log-linear fit over whole periods."""
    starts = [SETTLING_START + k * PERIOD for k in range(int(round((SETTLING_STOP - SETTLING_START) / PERIOD)))]
    amplitudes = [measure.tone(t, v, FCH, start, start + PERIOD)[0] for start in starts]
    if min(amplitudes) <= 0:
        raise MeasurementError("the 40 kHz line vanished inside the settling fit")
    slope = np.polyfit(np.array(starts), np.log(amplitudes), 1)[0]
    if slope >= 0:
        raise MeasurementError("the 40 kHz line does not decay after the RRL is enabled")
    return -1 / slope


def rrl_settling(parameters, vdd, folder):
    events = [(0.0, "vin", 0.0), (0.0, "range", 0), (0.0, "trim", 8), (0.0, "rrl_en", 0),
              (T_CLOCK, "clk", 1), (T_ENABLE, "rrl_en", 1)]
    record = model.run(settling_parameters(parameters, vdd), events, SETTLING_END, folder, record=RECORD * 5)
    return rrl_time_constant(record["time"], record["vout"])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def print_blocks(figures):
    for name, value in figures.items():
        print(f"block {name:<14} {value: .6g}")


def ripple_bench(header, netlist, root, work):
    parameters, figures = params.measure_parameters(header, netlist, root, work / "blocks")
    print_blocks(figures)
    model.write_params(parameters, work / "model.params")

    run_ngspice(transistor_deck(header, netlist, root), work / "transistor", timeout=1800)
    transistor = transistor_ripple(work / "transistor")
    modelled = model_ripple(parameters, work / "model")

    errors = []
    for window in ("off", "on"):
        error = difference_db(modelled[window], transistor[window])
        errors.append(abs(error))
        print(f"ripple_{window}_transistor_uv = {transistor[window] * 1e6:.4f}")
        print(f"ripple_{window}_model_uv = {modelled[window] * 1e6:.4f}")
        print(f"ripple_{window}_err_db = {abs(error):.3f}")
    print(f"ripple_err_db = {max(errors):.3f}")


def settling_bench(header, netlist, root, work):
    parameters, figures = params.measure_loop_parameters(header, netlist, root, work / "blocks")
    print_blocks(figures)
    vdd = params.header_vdd(header)
    tau = rrl_settling(parameters, vdd, work / "model")
    print(f"rrl_tau_us = {tau * 1e6:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against transistors, from block runs at one corner")
    parser.add_argument("check", choices=("ripple", "settling"))
    arguments = parser.parse_args(argv)
    try:
        header_path, netlist, work = signoff_files()
        header = header_path.read_text()
        root = pathlib.Path.cwd().resolve()
        if arguments.check == "ripple":
            ripple_bench(header, netlist, root, work)
        else:
            settling_bench(header, netlist, root, work)
    except (SimulationError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
