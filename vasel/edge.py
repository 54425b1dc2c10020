# =============================================================================
# edge.py : chopper edge charge into the Miller nodes
# =============================================================================

import argparse
import pathlib
import sys

import numpy as np

from vasel import measure, post
from vasel.measure import MeasurementError

# The current beside an edge is fitted from GUARD to REACH away from it, past
# the CH2 overlap, the gate recharge and the inner Miller loop's settling.
GUARD = 2e-6
REACH = 6e-6
POINTS_PER_US = 100

# Each Miller capacitor is split between the NMOS and the PMOS cascode source
PLUS = ("i(vmp)", "i(vpp)")
MINUS = ("i(vmn)", "i(vpn)")
PROBES = ("edge", "no_overlap", "ideal_clock", "load_held", "input_held")

# Whole Miller capacitor per side, both shares. A charge q into the P side
# moves the differential output by -q/MILLER, and the remainder of a step is
# what the cascode sources move it by with no charge.
MILLER = 100e-12


# -----------------------------------------------------------------------------
# Charge and step at one edge
# -----------------------------------------------------------------------------

def _line(t, v, start, stop):
    count = max(8, int(round((stop - start) * 1e6 * POINTS_PER_US)))
    grid = np.linspace(start, stop, count + 1)
    return np.polyfit(grid, np.interp(grid, t, v), 1)


def _check_edge(t, edge, guard, reach):
    if not 0 < guard < reach:
        raise MeasurementError("the fit must start past the guard and end past it")
    if edge - reach < t[0] or edge + reach > t[-1]:
        raise MeasurementError(f"edge at {edge:g} s lies too near the end of the run")


def edge_charge(t, current, edge, guard=GUARD, reach=REACH):
    """Charge of `current` within `guard` of `edge`, less the straight lines fitted to it
    from `guard` to `reach` on either side, each extended to the edge."""
    t, current = measure._check_wave(t, current)
    _check_edge(t, edge, guard, reach)
    before = _line(t, current, edge - reach, edge - guard)
    after = _line(t, current, edge + guard, edge + reach)

    inside = (t > edge - guard) & (t < edge + guard)
    times = np.concatenate(([edge - guard], t[inside], [edge + guard]))
    values = np.concatenate(([np.interp(edge - guard, t, current)], current[inside],
                             [np.interp(edge + guard, t, current)]))
    total = np.trapezoid(values, times)

    def area(line, start, stop):
        primitive = np.polyint(line)
        return np.polyval(primitive, stop) - np.polyval(primitive, start)

    return float(total - area(before, edge - guard, edge) - area(after, edge, edge + guard))


def edge_step(t, v, edge, guard=GUARD, reach=REACH):
    """Jump at `edge` between straight lines fitted to v beside it."""
    t, v = measure._check_wave(t, v)
    _check_edge(t, edge, guard, reach)
    before = _line(t, v, edge - reach, edge - guard)
    after = _line(t, v, edge + guard, edge + reach)
    return float(np.polyval(after, edge) - np.polyval(before, edge))


def last_edges(stop, first, period, reach=REACH):
    """Times of the last rising and the last falling CHOP edge with `reach` to spare."""
    if period <= 0:
        raise MeasurementError("period must be positive")
    latest = stop - reach
    rising = first + np.floor((latest - first) / period) * period
    falling = first + period / 2 + np.floor((latest - first - period / 2) / period) * period
    if min(rising, falling) - reach < first + period / 2:
        raise MeasurementError("the run holds too few chopper periods")
    return float(rising), float(falling)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def probe(folder, name, first, period):
    data = measure.read_vectors(folder / f"edge_{name}.txt")
    for vector in ("time", *PLUS, *MINUS, "v(outp)", "v(outn)"):
        if vector not in data:
            raise MeasurementError(f"edge_{name}.txt lacks {vector}")
    t = data["time"]
    current = sum(data[vector] for vector in PLUS) - sum(data[vector] for vector in MINUS)
    output = data["v(outp)"] - data["v(outn)"]
    rising, falling = last_edges(t[-1], first, period)

    charges, steps, remainders = [], [], []
    for label, edge in (("rise", rising), ("fall", falling)):
        charge = edge_charge(t, current, edge)
        step = edge_step(t, output, edge)
        charges.append(charge * 1e15)
        steps.append(step * 1e6)
        remainders.append((step + charge / MILLER) * 1e6)
        post.emit(f"{name}_{label}_fc", charges[-1])
        post.emit(f"{name}_step_{label}_uv", steps[-1])
        post.emit(f"{name}_remainder_{label}_uv", remainders[-1])
    post.emit(f"{name}_fc", measure.worst([abs(value) for value in charges], "max"))
    post.emit(f"{name}_step_uv", measure.worst([abs(value) for value in steps], "max"))
    post.emit(f"{name}_remainder_uv", measure.worst([abs(value) for value in remainders], "max"))


def bench(folder, probes=PROBES):
    first, period = post.need(post.deck_params(folder / "run.sp"), "first_edge", "period")
    for name in probes:
        probe(folder, name, first, period)


def main(argv=None):
    parser = argparse.ArgumentParser(description="chopper edge charge of the core_edge bench")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--probes", nargs="+", default=list(PROBES))
    arguments = parser.parse_args(argv)
    try:
        folder = pathlib.Path(arguments.folder) if arguments.folder else post.run_folder()
        bench(folder, arguments.probes)
    except MeasurementError as error:
        print(f"edge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
