# =============================================================================
# noise.py : .noise estimate with held switches corrected
# =============================================================================
# The kit's nfet_g5v0d10v5 gives a fully-on device at VDS = 0 a negative channel
# noise term, so .noise reads low or nan through a held switch. Each such channel
# term is replaced by the thermal noise of its on-resistance, 4kT/Ron as a current
# across the channel, carried to the output by the transimpedance at its nodes.

import math
import re

from vasel.spice import SimulationError, run_ngspice

BOLTZMANN = 1.380649e-23
NFET = "sky130_fd_pr__nfet_g5v0d10v5"

# Held-on switch: strong gate drive and deep triode, where the channel's thermal
# noise is 4kT times its conductance
SWITCH_OVERDRIVE = 0.8
SWITCH_TRIODE = 0.05

MOS_LINE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+\.m" + NFET + r")\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.I)
VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


# -----------------------------------------------------------------------------
# Log parsing
# -----------------------------------------------------------------------------

def nfets_from_listing(log):
    """Flattened nfet_g5v0d10v5 devices and their drain, gate, source and bulk nodes."""
    devices = {}
    for line in log.splitlines():
        match = MOS_LINE.match(line)
        if match:
            name = match.group(1).lower()
            devices[name] = tuple(node.lower() for node in match.group(2, 3, 4, 5))
    if not devices:
        raise SimulationError("the expanded listing names no nfet_g5v0d10v5 device")
    return devices


def values_from_log(log, prefix):
    """'name = value' lines whose name starts with prefix; nan stays nan."""
    values = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if not match or not match.group(1).lower().startswith(prefix):
            continue
        text = match.group(2).lower().lstrip("+")
        try:
            values[match.group(1).lower()] = float("nan") if "nan" in text else float(text)
        except ValueError as error:
            raise SimulationError(f"unreadable value in line '{line.strip()}'") from error
    return values


# -----------------------------------------------------------------------------
# Correction
# -----------------------------------------------------------------------------

def noise_terms(noise):
    """Split the onoise vectors into leaf terms (V/rtHz) keyed by name.

    A device total is dropped where its components are reported too, so each
    generator is counted once.
    """
    names = [name for name in noise if name.startswith("onoise") and name != "onoise_spectrum"]
    leaves = {}
    for name in names:
        has_parts = any(other != name and (other.startswith(name + ".") or other.startswith(name + "_"))
                        for other in names)
        if not has_parts:
            leaves[name] = noise[name]
    return leaves


def held_switches(operating_points, threshold_margin=SWITCH_OVERDRIVE, triode=SWITCH_TRIODE):
    """Devices whose operating point is a closed switch."""
    held = []
    for device, point in operating_points.items():
        overdrive = point["vgs"] - point["vth"]
        if overdrive > threshold_margin and abs(point["vds"]) < triode * overdrive and point["gds"] > 0:
            held.append(device)
    return sorted(held)


def corrected_input_noise(noise, switches, temperature_c):
    """Raw and corrected input-referred noise (V/rtHz) and the leaf terms, output-referred.

    `switches` maps each held switch to (gds, |Z|), Z the transimpedance in V/A from a
    current across its channel to the output.
    """
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in noise or not math.isfinite(noise[key]) or noise[key] <= 0:
            raise SimulationError(f"noise result lacks a usable {key}")
    gain = noise["onoise_spectrum"] / noise["inoise_spectrum"]
    kt4 = 4 * BOLTZMANN * (temperature_c + 273.15)

    terms = noise_terms(noise)
    corrected = {}
    for name, value in terms.items():
        device = None
        for switch in switches:
            if name == f"onoise.{switch}.id":
                device = switch
        if device is not None:
            gds, transimpedance = switches[device]
            corrected[name] = math.sqrt(kt4 * gds) * transimpedance
        elif math.isfinite(value):
            corrected[name] = value
        else:
            raise SimulationError(f"noise term {name} is not finite and is no held switch's channel")

    unmatched = [switch for switch in switches if f"onoise.{switch}.id" not in terms]
    if unmatched:
        raise SimulationError(f"no channel noise term found for {', '.join(unmatched)}")

    output = math.sqrt(sum(value ** 2 for value in corrected.values()))
    return noise["inoise_spectrum"], output / gain, {name: value / gain for name, value in corrected.items()}


def device_totals(terms):
    """Input- or output-referred terms summed per device, largest first."""
    totals = {}
    for name, value in terms.items():
        device = name
        if name.startswith("onoise.m."):
            device = name.rsplit(".", 1)[0]
        elif name.endswith(("_thermal", "_1overf")):
            device = name.rsplit("_", 1)[0]
        totals[device] = totals.get(device, 0.0) + value ** 2
    return sorted(((math.sqrt(power), device) for device, power in totals.items()), reverse=True)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

PROBE_OHMS = 1e9


def analyse(circuit, header, output, source, frequency, temperature_c, work):
    """Operating point and noise decks on one bench circuit.

    `circuit` is the bench's element lines, `output` the ngspice output expression
    (e.g. 'v(outp,outn)'), `source` the input source of the .noise analysis. A
    1 Gohm probe resistor across each held switch makes a known noise current at
    exactly its channel's nodes, so the one adjoint solve of .noise also gives
    each switch's transimpedance to the output.
    """
    header = header.strip()
    prints = []
    listing = run_ngspice(f"* listing\n{header}\n{circuit}\n.control\nlisting expand\nop\n.endc\n.end\n",
                          work / "listing")
    devices = nfets_from_listing(listing)
    for device in devices:
        for quantity in ("vgs", "vds", "vth", "gds"):
            prints.append(f"print @{device}[{quantity}]")
    log = run_ngspice("\n".join(["* operating point", header, circuit, ".control", "op", *prints,
                                  ".endc", ".end", ""]), work / "operating")

    operating = {}
    raw = values_from_log(log, "@m.")
    for device in devices:
        point = {}
        for quantity in ("vgs", "vds", "vth", "gds"):
            key = f"@{device}[{quantity}]"
            if key not in raw or not math.isfinite(raw[key]):
                raise SimulationError(f"operating point lacks {key}")
            point[quantity] = raw[key]
        operating[device] = point
    switches = held_switches(operating)

    probes = []
    for index, device in enumerate(switches):
        drain, _, source_node, _ = devices[device]
        probes.append(f"rprobe{index} {drain} {source_node} {PROBE_OHMS:g}")
    log = run_ngspice("\n".join([
        "* noise", header, circuit, *probes, ".control",
        f"noise {output} {source} lin 1 {frequency} {frequency} 1",
        "print all", ".endc", ".end", ""]), work / "noise")
    noise = values_from_log(log, "onoise")
    noise.update(values_from_log(log, "inoise"))

    probe_current = math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / PROBE_OHMS)
    transimpedance = {}
    for index, device in enumerate(switches):
        key = f"onoise_rprobe{index}_thermal"
        if key not in noise or not math.isfinite(noise[key]):
            raise SimulationError(f"no probe noise across {device}")
        transimpedance[device] = (operating[device]["gds"], noise[key] / probe_current)
    for name in [name for name in noise if name.startswith("onoise_rprobe")]:
        del noise[name]

    raw_in, corrected_in, terms = corrected_input_noise(noise, transimpedance, temperature_c)
    return {"raw": raw_in, "corrected": corrected_in, "terms": terms, "switches": transimpedance,
            "operating": operating}


# -----------------------------------------------------------------------------
# Command bench
# -----------------------------------------------------------------------------

def main(argv=None):
    import argparse
    import os
    import pathlib
    import sys

    parser = argparse.ArgumentParser(description=".noise estimate of a bench with held switches corrected")
    parser.add_argument("circuit", help="bench circuit lines (no models, no control section)")
    parser.add_argument("--output", default="v(outp,outn)")
    parser.add_argument("--source", default="vin")
    parser.add_argument("--frequency", type=float, default=20e3)
    parser.add_argument("--top", type=int, default=8, help="contributors to list")
    arguments = parser.parse_args(argv)

    try:
        try:
            header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
            temperature = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"signoff environment incomplete ({error})") from error
        circuit_path = pathlib.Path(arguments.circuit)
        if not circuit_path.is_file():
            raise SimulationError(f"missing bench circuit {circuit_path}")
        root = pathlib.Path.cwd().resolve()
        circuit = circuit_path.read_text().replace("$ROOT", str(root))
        result = analyse(circuit, f".include {header}\n.include {netlist}", arguments.output,
                         arguments.source, arguments.frequency, temperature, work)
    except SimulationError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"held switches corrected: {len(result['switches'])}")
    for device, (gds, transimpedance) in sorted(result["switches"].items()):
        print(f"  {device}  Ron {1 / gds:8.1f} ohm  |Z| {transimpedance:10.4g} V/A")
    print(f"largest input-referred contributors at {arguments.frequency / 1e3:g} kHz (nV/rtHz):")
    for value, device in device_totals(result["terms"])[:arguments.top]:
        print(f"  {value * 1e9:8.3f}  {device}")
    print(f"vn_20k_raw_nv = {result['raw'] * 1e9:.4f}")
    print(f"vn_20k_nv = {result['corrected'] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
