# =============================================================================
# gmid.py : gm/ID tables of the g5v0d10v5 devices
# =============================================================================

import argparse
import csv
import pathlib
import sys

import numpy as np

from vasel.spice import SimulationError, kit_header, read_wrdata, run_ngspice

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH = 10.0
QUANTITIES = ("id", "gm", "gds", "cgg", "vth", "vdsat")
COLUMNS = ("device", "l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_mhz", "vth", "vdsat")


# -----------------------------------------------------------------------------
# Sweep deck
# -----------------------------------------------------------------------------

def sweep_deck(device, header, vds=1.0, supply=3.3):
    model = DEVICES[device]
    lines = [f"* gm/ID sweep of {model}", header]

    # The PMOS is swept as |VGS| from a source at the supply, body at its source.
    if device == "nfet":
        lines += ["vg g 0 0", f"vd d 0 {vds}"]
        for index, length in enumerate(LENGTHS):
            lines.append(f"xm{index} d g 0 0 {model} w={WIDTH} l={length} "
                         f"ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}")
    else:
        lines += [f"vs s 0 {supply}", "vg s g 0", f"vd s d {vds}"]
        for index, length in enumerate(LENGTHS):
            lines.append(f"xm{index} d g s s {model} w={WIDTH} l={length} "
                         f"ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}")

    saves = []
    for index in range(len(LENGTHS)):
        for quantity in QUANTITIES:
            saves.append(f"@m.xm{index}.m{model}[{quantity}]")
    lines += [
        ".control",
        "save " + " ".join(saves),
        "dc vg 0.2 2.6 0.01",
    ]
    for index in range(len(LENGTHS)):
        vectors = " ".join(f"@m.xm{index}.m{model}[{quantity}]" for quantity in QUANTITIES)
        lines.append(f"wrdata l{index}.txt {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def build(process, temp, folder):
    folder = pathlib.Path(folder)
    rows = []
    for device in DEVICES:
        work = folder / f"{device}_{process}_{temp:g}"
        run_ngspice(sweep_deck(device, kit_header(process, temp)), work)
        for index, length in enumerate(LENGTHS):
            data = read_wrdata(work / f"l{index}.txt", len(QUANTITIES))
            vgs, current, gm, gds, cgg, vth, vdsat = data.T
            current, gm, gds, cgg = (np.abs(v) for v in (current, gm, gds, cgg))
            keep = current > 1e-12
            for values in zip(vgs[keep], current[keep] / WIDTH, gm[keep] / current[keep],
                              gm[keep] / np.maximum(gds[keep], 1e-15),
                              gm[keep] / (2 * np.pi * np.maximum(cgg[keep], 1e-18)) / 1e6,
                              np.abs(vth[keep]), np.abs(vdsat[keep])):
                rows.append((device, length) + tuple(values))
    if not rows:
        raise SimulationError("the sweeps gave no rows")
    return rows


def write_table(rows, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[0], f"{row[1]:g}"] + [f"{value:.6g}" for value in row[2:]])


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"no gm/ID table at {path}; run 'make gmid'")
    table = {}
    with path.open() as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != COLUMNS:
            raise SimulationError(f"{path} is not a gm/ID table")
        for number, row in enumerate(reader, 2):
            try:
                key = (row[0], float(row[1]))
                values = [float(value) for value in row[2:]]
            except (ValueError, IndexError) as error:
                raise SimulationError(f"{path}:{number}: unreadable row") from error
            if len(values) != len(COLUMNS) - 2:
                raise SimulationError(f"{path}:{number}: unreadable row")
            table.setdefault(key, []).append(values)
    return {key: np.array(values) for key, values in table.items()}


# -----------------------------------------------------------------------------
# Look-up
# -----------------------------------------------------------------------------

def lookup(table, device, length, gm_id):
    """Operating point of a device at a gm/ID, on the strong-inversion side of the peak."""
    key = (device, float(length))
    if key not in table:
        raise SimulationError(f"no sweep for {device} at L = {length} um")
    vgs, id_per_um, ratio, gain, ft, vth, vdsat = table[key].T
    peak = int(np.argmax(ratio))
    if not ratio[-1] <= gm_id <= ratio[peak]:
        raise SimulationError(f"gm/ID {gm_id} is outside {ratio[-1]:.1f} to {ratio[peak]:.1f} "
                              f"for {device} at L = {length} um")
    order = np.argsort(ratio[peak:])
    pick = lambda column: float(np.interp(gm_id, ratio[peak:][order], column[peak:][order]))
    return {"vgs": pick(vgs), "id_per_um": pick(id_per_um), "gm_gds": pick(gain),
            "ft_mhz": pick(ft), "vth": pick(vth), "vdsat": pick(vdsat)}


def summary(table, ratios=(6, 8, 10, 12, 14, 16, 18)):
    lines = [f"{'device':6} {'L um':>5} {'gm/ID':>6} {'uA/um':>8} {'gm/gds':>7} {'fT MHz':>8} {'VGS':>6}"]
    for (device, length) in sorted(table):
        for ratio in ratios:
            try:
                point = lookup(table, device, length, ratio)
            except SimulationError:
                continue
            lines.append(f"{device:6} {length:5g} {ratio:6g} {point['id_per_um'] * 1e6:8.4f} "
                         f"{point['gm_gds']:7.0f} {point['ft_mhz']:8.1f} {point['vgs']:6.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the g5v0d10v5 devices")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build")
    make.add_argument("--process", default="tt")
    make.add_argument("--temp", type=float, default=27.0)
    make.add_argument("--out", default="build/gmid")
    show = commands.add_parser("lookup")
    show.add_argument("table")
    show.add_argument("device", choices=sorted(DEVICES))
    show.add_argument("length", type=float)
    show.add_argument("gm_id", type=float)
    text = commands.add_parser("summary")
    text.add_argument("table")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "build":
            out = pathlib.Path(arguments.out)
            rows = build(arguments.process, arguments.temp, out / "runs")
            name = out / f"{arguments.process}_{arguments.temp:g}.csv"
            write_table(rows, name)
            print(summary(read_table(name)))
            print(f"gm/ID table written to {name}")
        elif arguments.command == "lookup":
            point = lookup(read_table(arguments.table), arguments.device, arguments.length, arguments.gm_id)
            for name, value in point.items():
                print(f"{name} = {value:.6g}")
        else:
            print(summary(read_table(arguments.table)))
    except SimulationError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
