# =============================================================================
# params.py : model parameters from block runs at one corner
# =============================================================================

import math
import pathlib
import re

import numpy as np

from vasel import measure
from vasel.measure import MeasurementError
from vasel.spice import SimulationError, run_ngspice

RANGES = {80: 24.3e-3, 16: 60e-3}
FCH = 40e3
PERIOD = 1 / FCH
CHOPPER = "v(p1)"

# Four single chopper edges with CLK otherwise held, each after a settled
# state: two with no current in place of Gm4, two with a trial current near
# the nulls of most samples (-65 to -181 nA). Step and slope are not quite
# linear over a large distance to the null, so a trial more than 30% away
# from the null that it gives is run again at that null. A null within 30 nA
# of zero lies next to the run without current, so it needs no second run. The operating point
# with CLK held can fall back on gmin stepping, which leaves the divider in
# either state and the output away from its settled value, so every edge
# waits about six main-loop time constants at ss_cold.
EDGES = (400e-6, 800e-6, 1200e-6, 1600e-6)
TRIAL_ON = 810e-6
TRIAL_CURRENT = -100e-9
TRIAL_DISTANCE = 0.3
NULL_FLOOR = 30e-9
OVER_START = 1600e-6
OVER_RANGE = 3 * RANGES[80]
OVER_HOLD = 150e-6
HELD_END = OVER_START + 2 * OVER_HOLD
SETTLE_WINDOW = 10e-6
SETTLED = 1e-2
SETTLED_FLOOR = 100e-6

# Line fits beside each edge, clear of the dead time and the CH2 overlap
EDGE_BEFORE = (-3e-6, -0.3e-6)
EDGE_AFTER = (0.6e-6, 3.6e-6)



# -----------------------------------------------------------------------------
# Held-clock runs: two single chopper edges
# -----------------------------------------------------------------------------

# The amplifier is placed block by block in the order of its top cell, which
# gives every device the mismatch draw that it has in the benches, and opens
# the fold nodes to a differential current that stands in for Gm4.
AMPLIFIER = """\
XGM12  0 INP INN FBP FBN FA FB P1 P1B P2 P2B GM_S1 GM_S2 gm12
XGM12T AVDD 0 IN_GM GM_S1 GM_S2 gm12_tail
XFCSUM AVDD 0 FA FB Q1 Q1B Q2 Q2B IP_FCS IN_FCS CMC CSP CSN GPP GNP GPN GNN
+ CPP CPN fcsum
XRRL   AVDD 0 OUTP OUTN FA FB P1 P1B P2 P2B EN ENB IP_RRL IN_RRL HOLD HOLDB rrl
XBIAS  AVDD 0 IN_GM IP_FCS IN_FCS IP_OUT IN_OUT IP_RRL IN_RRL bias
XCLK   AVDD 0 CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0 RRL_EN P1 P1B P2 P2B Q1 Q1B
+ Q2 Q2B SEL80 SEL16 T0 T0B T1 T1B T2 T2B T3 T3B EN ENB HOLD HOLDB clkgen
XOUTAB AVDD 0 OUTP OUTN GPP GNP GPN GNN CSP CSN CMC IP_OUT IN_OUT CPP CPN outab
XFBNET OUTP OUTN FBP FBN SEL80 SEL16 T0 T0B T1 T1B T2 T2B T3 T3B 0 fbnet
XBRIDGE INP INN VD bridge
XPCLK   CLK_S   CLK    pin_driver
XPRANGE RANGE_S RANGE  pin_driver
XPRRL   RRL_S   RRL_EN pin_driver
XPT3    T3_S    TRIM3  pin_driver
XPT2    T2_S    TRIM2  pin_driver
XPT1    T1_S    TRIM1  pin_driver
XPT0    T0_S    TRIM0  pin_driver
CLOADP  OUTP 0 20p
CLOADN  OUTN 0 20p
"""

HELD_STATE = """\
.nodeset v(xclk.slave)={vdd}  v(xclk.slaveb)=0  v(xclk.slaver)={vdd}  v(xclk.slavec)=0
.nodeset v(xclk.master)=0     v(xclk.masterb)={vdd} v(xclk.masterr)=0  v(xclk.masterc)={vdd}
.nodeset v(xclk.chop)={vdd}   v(xclk.chopb)=0
"""


def header_vdd(header):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header)
    if len(found) != 1:
        raise SimulationError("the header does not set vdd exactly once")
    return float(found[0])


def held_deck(header, netlist, root, trial_current=None):
    """Single chopper edges with CLK otherwise held, at zero input in range 80, then over-range."""
    clock = []
    for edge in EDGES:
        clock += [f"{edge:.9g} 0", f"{edge + 20e-9:.9g} {{vdd}}",
                  f"{edge + 6.25e-6:.9g} {{vdd}}", f"{edge + 6.27e-6:.9g} 0"]
    over = OVER_START + OVER_HOLD
    trial_current = TRIAL_CURRENT if trial_current is None else trial_current
    lines = [
        "* model parameters: single chopper edges, CLK otherwise held",
        header,
        f".include {netlist}",
        f".include {root}/benches/fixture.spice",
        AMPLIFIER,
        f"INULL  FA FB PWL(0 0 {TRIAL_ON:.9g} 0 {TRIAL_ON + 1e-6:.9g} {trial_current:.6g})",
        "VDD    AVDD 0 {vdd}",
        "VCLK   CLK_S 0 PWL(0 0 " + " ".join(clock) + ")",
        f"VD     VD 0 PWL(0 0 {OVER_START + 10e-6:.9g} 0 {OVER_START + 11e-6:.9g} {OVER_RANGE:.9g} "
        f"{over:.9g} {OVER_RANGE:.9g} {over + 1e-6:.9g} {-OVER_RANGE:.9g})",
        "VRANGE RANGE_S 0 0",
        "VRRL   RRL_S 0 0",
        "VT3    T3_S 0 {vdd}",
        "VT2    T2_S 0 0",
        "VT1    T1_S 0 0",
        "VT0    T0_S 0 0",
        HELD_STATE,
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save v(outp) v(outn) {CHOPPER}",
        f"tran 20n {HELD_END:.9g} 0 200n",
        f"wrdata held.txt v(outp) v(outn) {CHOPPER}",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def edge_fit(t, v, edge):
    """Output step at one chopper edge and the slope just after it, from cubic fits on both sides."""
    sides = []
    for start, stop in (EDGE_BEFORE, EDGE_AFTER):
        inside = (t >= edge + start) & (t <= edge + stop)
        if inside.sum() < 8:
            raise MeasurementError(f"too few time points beside the edge at {edge * 1e6:.3f} us")
        sides.append(np.polyfit(t[inside] - edge, v[inside], 3))
    step = np.polyval(sides[1], 0.0) - np.polyval(sides[0], 0.0)
    slope = np.polyval(np.polyder(sides[1]), EDGE_AFTER[0])
    return float(step), float(slope)


def settled_value(t, v, edge):
    """Mean output just before an edge, which must have stopped moving."""
    late = (t > edge - SETTLE_WINDOW - 1e-6) & (t < edge - 1e-6)
    early = (t > edge - 6 * SETTLE_WINDOW) & (t < edge - 5 * SETTLE_WINDOW)
    if late.sum() < 3 or early.sum() < 3:
        raise MeasurementError(f"too few time points before {edge * 1e6:.1f} us")
    value, before = float(np.mean(v[late])), float(np.mean(v[early]))
    if abs(value - before) > max(SETTLED * abs(value), SETTLED_FLOOR):
        raise MeasurementError(f"the output still moves before {edge * 1e6:.1f} us "
                               f"({(value - before) * 1e6:.1f} uV over {4 * SETTLE_WINDOW * 1e6:.0f} us)")
    return value


def edge_pair(t, v, phase, level, starts_in_p1, first_edge, second_edge):
    """Settled output in each state and the step and slope at each P1 edge of one pair."""
    first = measure.crossing(t, phase, level, rising=not starts_in_p1, after=first_edge - 1e-6)
    second = measure.crossing(t, phase, level, rising=starts_in_p1, after=second_edge - 1e-6)
    if not (first_edge < first < first_edge + 1e-6 and second_edge < second < second_edge + 1e-6):
        raise MeasurementError("the chopper phase did not follow the CLK edges of the held-clock run")
    before_first = settled_value(t, v, first_edge)
    before_second = settled_value(t, v, second_edge)
    fall, rise = (first, second) if starts_in_p1 else (second, first)
    figures = {
        "out_p1": before_first if starts_in_p1 else before_second,
        "out_p2": before_second if starts_in_p1 else before_first,
    }
    figures["step_fall"], figures["slope_fall"] = edge_fit(t, v, fall)
    figures["step_rise"], figures["slope_rise"] = edge_fit(t, v, rise)
    return figures


def held_figures(folder):
    """Both edge pairs, the output common mode and the output limits of the held-clock run."""
    data = measure.read_vectors(folder / "held.txt")
    for name in ("time", "v(outp)", "v(outn)", CHOPPER):
        if name not in data:
            raise MeasurementError(f"held.txt lacks {name}")
    t, v, phase = data["time"], data["v(outp)"] - data["v(outn)"], data[CHOPPER]
    if t[-1] < HELD_END - 1e-6:
        raise MeasurementError(f"the held-clock run stopped at {t[-1] * 1e6:.1f} us")
    level = 0.5 * float(phase.max())

    # The divider may come up in either state, so the first edge of each pair
    # is a P1 fall or a P1 rise.
    starts_in_p1 = phase[0] > level
    plain = edge_pair(t, v, phase, level, starts_in_p1, EDGES[0], EDGES[1])
    trial = edge_pair(t, v, phase, level, starts_in_p1, EDGES[2], EDGES[3])

    common = (data["v(outp)"] + data["v(outn)"]) / 2
    window = (t > EDGES[0] - SETTLE_WINDOW - 1e-6) & (t < EDGES[0] - 1e-6)
    figures = {"vocm": float(np.mean(common[window]))}
    sides = np.concatenate((data["v(outp)"], data["v(outn)"]))
    times = np.concatenate((t, t))
    for name, end in (("high", OVER_START + OVER_HOLD), ("low", HELD_END)):
        inside = (times > end - 20e-6) & (times < end - 1e-6)
        if inside.sum() < 4:
            raise MeasurementError("the over-range windows hold too few time points")
        figures[f"vout_max_{name}"] = float(sides[inside].max())
        figures[f"vout_min_{name}"] = float(sides[inside].min())
    return plain, trial, figures


def nulled_steps(plain, trial, current):
    """Edge steps at the null current, where the slope after each edge vanishes.

    Step and slope are both linear in the current that stands in for Gm4, so the
    run without it and one trial current give the null and the step there.
    """
    steps = {}
    for edge in ("fall", "rise"):
        s0, s1 = plain[f"slope_{edge}"], trial[f"slope_{edge}"]
        if abs(s1 - s0) < 1e-3 * max(abs(s0), abs(s1)):
            raise MeasurementError(f"the trial current did not move the slope after the P1 {edge}")
        fraction = s0 / (s0 - s1)
        steps[edge] = plain[f"step_{edge}"] + fraction * (trial[f"step_{edge}"] - plain[f"step_{edge}"])
        steps[f"null_{edge}"] = fraction * current
    return steps


# -----------------------------------------------------------------------------
# Loop gains at the chopper frequency
# -----------------------------------------------------------------------------
# The main loop is opened at the Gm2 inputs as in the loop bench, CLK held.
# One sweep injects at the taps (loop gain), the other drives the bridge
# (forward gain of Gm1 into the Miller integrator).

def ac_deck(header, netlist, root):
    vdd = header_vdd(header)
    held = (root / "benches/held_clock.spice").read_text()
    lines = [
        "* model parameters: main loop gain and forward gain, CLK held",
        header,
        f".include {netlist}",
        f".include {root}/cells/vasel.spice",
        f".include {root}/benches/fixture.spice",
        "XCORE  AVDD 0 INP INN FBIP FBIN OUTP OUTN CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0",
        "+ RRL_EN GPP GNP GPN GNN CSP CSN CMC IP_OUT IN_OUT SEL80 SEL16 T0 T0B T1 T1B",
        "+ T2 T2B T3 T3B CPP CPN vasel_core",
        "XOUTAB AVDD 0 OUTP OUTN GPP GNP GPN GNN CSP CSN CMC IP_OUT IN_OUT CPP CPN outab",
        "XFBNET OUTP OUTN FBOP FBON SEL80 SEL16 T0 T0B T1 T1B T2 T2B T3 T3B 0 fbnet",
        "LBREAKP FBOP FBIP 1e6",
        "LBREAKN FBON FBIN 1e6",
        "CINJP   FBIP INJP 1",
        "CINJN   FBIN INJN 1",
        "VINJP   INJP 0 dc 0 ac 0.5",
        "VINJN   INJN 0 dc 0 ac 0.5 180",
        "VDD     AVDD 0 {vdd}",
        "XBRIDGE INP INN VD bridge",
        "VD      VD 0 dc 0 ac 0",
        "XCLK    CLK_S CLK pin_driver",
        "VCLK    CLK_S 0 0",
        "XRANGE  RANGE_S RANGE pin_driver",
        "VRANGE  RANGE_S 0 0",
        "XRRL    RRL_S RRL_EN pin_driver",
        "VRRL    RRL_S 0 0",
        "XT3     AVDD TRIM3 pin_driver",
        "XT2     0 TRIM2 pin_driver",
        "XT1     0 TRIM1 pin_driver",
        "XT0     0 TRIM0 pin_driver",
        "CLOADP  OUTP 0 20p",
        "CLOADN  OUTN 0 20p",
        held,
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "ac dec 20 4k 4meg",
        "let loop = -(v(fbop) - v(fbon)) / (v(fbip) - v(fbin))",
        "let lr = real(loop)",
        "let li = imag(loop)",
        "let tap = real((v(fbop) - v(fbon)) / (v(outp) - v(outn)))",
        "wrdata loop.txt lr li tap",
        "alter @vinjp[acmag] = 0",
        "alter @vinjn[acmag] = 0",
        "alter @vd[acmag] = 1",
        "ac dec 20 4k 4meg",
        "let forward = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        "let fr = real(forward)",
        "let fi = imag(forward)",
        "wrdata forward.txt fr fi",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def complex_at(data, real, imag, frequency):
    f = data["frequency"]
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{frequency:g} Hz lies outside the sweep")
    value = data[real] + 1j * data[imag]
    magnitude = np.exp(np.interp(np.log(frequency), np.log(f), np.log(np.abs(value))))
    phase = np.interp(np.log(frequency), np.log(f), np.unwrap(np.angle(value)))
    return magnitude * np.exp(1j * phase)


def ac_figures(folder):
    loop = measure.read_vectors(folder / "loop.txt")
    forward = measure.read_vectors(folder / "forward.txt")
    for data, names in ((loop, ("frequency", "lr", "li", "tap")), (forward, ("frequency", "fr", "fi"))):
        for name in names:
            if name not in data:
                raise MeasurementError(f"ac output lacks {name}")
    loop_fch = complex_at(loop, "lr", "li", FCH)
    forward_fch = complex_at(forward, "fr", "fi", FCH)
    # The lag beyond the integrator's -90 degrees at ten times fch gives the
    # output pole.
    high = complex_at(loop, "lr", "li", 10 * FCH)
    lag = -np.angle(high) - math.pi / 2
    if not 0 < lag < math.pi / 2:
        raise MeasurementError(f"loop phase at {10 * FCH:g} Hz gives no output pole ({math.degrees(lag):.2f} deg)")
    return {
        "loop_fch": float(abs(loop_fch)),
        "forward_fch": float(abs(forward_fch)),
        "fp2": float(10 * FCH / math.tan(lag)),
        "tap_ratio": float(np.interp(FCH, loop["frequency"], loop["tap"])),
    }


# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
# The Miller, sense and integrator capacitors are read from the netlist and
# simulated alone at the corner, since the kit's MIM value moves with it.

CAPACITORS = {
    "cm": ("outab", ("XCMP1", "XCMP2")),
    "cs": ("rrl", ("XCSP",)),
    "cint": ("rrl", ("XCIP",)),
}


def netlist_instances(text, cell, names):
    """The model and parameters of named capacitor instances of one subcircuit."""
    inside, found = False, {}
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0] in names:
            model = next((field for field in fields[3:] if "=" not in field), None)
            settings = " ".join(field for field in fields[3:] if "=" in field)
            if model is None or not settings:
                raise MeasurementError(f"cannot read capacitor {fields[0]} of {cell}")
            found[fields[0]] = (model, settings)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{cell} in the netlist lacks {', '.join(missing)}")
    return found


def capacitor_deck(header, netlist, root):
    text = pathlib.Path(netlist).read_text()
    lines = ["* model parameters: capacitors alone at the corner", header]
    for name, (cell, instances) in CAPACITORS.items():
        for instance, (model, settings) in netlist_instances(text, cell, instances).items():
            node = f"{name}_{instance}".lower()
            lines += [f"X{node} {node} 0 {model} {settings}", f"V{node} {node} 0 dc 0 ac 1"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FCH:g} {FCH:g}"]
    for name, (cell, instances) in CAPACITORS.items():
        terms = " + ".join(f"imag(-i(v{name}_{instance.lower()}))" for instance in instances)
        lines.append(f"let {name} = ({terms}) / (2 * pi * {FCH:g})")
        lines.append(f"echo capacitor {name} $&{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitor_figures(log):
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "capacitor":
            try:
                values[fields[1]] = float(fields[2])
            except ValueError as error:
                raise MeasurementError(f"capacitor line not numeric: {line}") from error
    for name in CAPACITORS:
        if name not in values:
            raise MeasurementError(f"capacitor {name} missing from the log")
        if not 1e-13 < values[name] < 1e-9:
            raise MeasurementError(f"capacitor {name} reads {values[name]:g} F")
    return values


# -----------------------------------------------------------------------------
# Ripple reduction loop at DC
# -----------------------------------------------------------------------------
# The blocks ahead of the rrl in the top cell are placed with every pin tied
# to ground, only so that the rrl and the bias draw the mismatch of the same
# sample as in the amplifier. CH3 is held in P1 with the loop enabled. Two
# differential sources, each behind a resistor that is either 1 ohm or open,
# hold the summing and the control nodes (the plates of Cint).

RRL_BLOCKS = """\
XGM12  0 0 0 0 0 0 0 0 0 0 0 0 0 gm12
XGM12T 0 0 0 0 0 gm12_tail
XFCSUM 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fcsum
XRRL   AVDD 0 OUTP OUTN FA FB P1 P1B P2 P2B EN ENB IP_RRL IN_RRL HOLD HOLDB rrl
XBIAS  AVDD 0 IN_GM IP_FCS IN_FCS IP_OUT IN_OUT IP_RRL IN_RRL bias
"""

RRL_DECK = RRL_BLOCKS + """\
VDD  AVDD 0 {vdd}
VOP  OUTP 0 {vdd/2}
VON  OUTN 0 {vdd/2}
VFA  FA 0 0.55
VFB  FB 0 0.55
VP1  P1 0 {vdd}
VP1B P1B 0 0
VP2  P2 0 0
VP2B P2B 0 {vdd}
VEN  EN 0 {vdd}
VENB ENB 0 0
VHD  HOLD 0 0
VHDB HOLDB 0 {vdd}
VSUM xrrl.summing_p sum_mid 0
RSUM sum_mid xrrl.summing_n 1
VCTL xrrl.control_p ctl_mid 0
RCTL ctl_mid xrrl.control_n 1e12
"""

RRL_STEP_SUM = 10e-6
RRL_STEP_CONTROL = 1e-3
RRL_POINTS = ("short", "sum_step", "held", "control_step", "held_sum_step")


def rrl_deck(header, netlist):
    def record(label):
        return [
            "op",
            f"let {label}_isum = i(vsum)",
            f"let {label}_ictl = i(vctl)",
            f"let {label}_i4 = i(vfa) - i(vfb)",
            f"print {label}_isum {label}_ictl {label}_i4",
            "destroy all",
        ]
    lines = ["* model parameters: ripple reduction loop at DC, CH3 held in P1", header,
             f".include {netlist}", RRL_DECK, ".control", "set num_threads=1", "set numdgt=12"]
    lines += record("short")
    lines.append(f"alter vsum dc = {RRL_STEP_CONTROL:g}")
    lines += record("sum_step")
    lines += ["alter rctl = 1", "alter vsum dc = 0"]
    lines += record("held")
    lines.append(f"alter vctl dc = {RRL_STEP_CONTROL:g}")
    lines += record("control_step")
    lines += ["alter vctl dc = 0", f"alter vsum dc = {RRL_STEP_SUM:g}"]
    lines += record("held_sum_step")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def printed_values(log, names):
    """Values printed by ngspice as 'name = number' lines; every name must be there."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"not a number: {line.strip()}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"missing from the log: {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return values


def rrl_figures(log):
    names = [f"{point}_{kind}" for point in RRL_POINTS for kind in ("isum", "ictl", "i4")]
    value = printed_values(log, names)
    gm3 = abs(value["held_sum_step_ictl"] - value["held_ictl"]) / RRL_STEP_SUM
    r3 = RRL_STEP_CONTROL / abs(value["control_step_ictl"] - value["held_ictl"])
    figures = {
        "e_cb1": 2 * value["short_isum"],
        "rsum": RRL_STEP_CONTROL / abs(value["sum_step_isum"] - value["short_isum"]),
        "gm4": abs(value["control_step_i4"] - value["held_i4"]) / RRL_STEP_CONTROL,
        "gm3": gm3,
        "r3": r3,
    }
    for name, figure in figures.items():
        if not math.isfinite(figure) or (name != "e_cb1" and figure <= 0):
            raise MeasurementError(f"rrl figure {name} reads {figure:g}")
    return figures


# -----------------------------------------------------------------------------
# Parameter set
# -----------------------------------------------------------------------------
# The held-clock runs see the sum of every chopped offset and every
# nonlinearity, so the model carries them on Gm1 and leaves Gm2's and the
# summing stage's own terms at zero. Parameters that these runs do not
# measure are written as unused, and the model refuses to run a plan that
# needs them.

UNUSED = None


def measure_loop_parameters(header, netlist, root, work):
    """Parameters of the main loop and the RRL from the capacitor, ac and rrl runs."""
    work = pathlib.Path(work)
    capacitors = capacitor_figures(run_ngspice(capacitor_deck(header, netlist, root), work / "capacitors"))
    cm = capacitors["cm"]
    run_ngspice(ac_deck(header, netlist, root), work / "loop")
    loop = ac_figures(work / "loop")
    rrl = rrl_figures(run_ngspice(rrl_deck(header, netlist), work / "rrl"))

    omega = 2 * math.pi * FCH
    beta80 = loop["tap_ratio"]
    parameters = {
        "gm1": loop["forward_fch"] * omega * cm,
        "gm2": loop["loop_fch"] * omega * cm / beta80,
        "vos2": 0.0,
        "c3_1": UNUSED,
        "c3_2": 0.0,
        "ios": 0.0,
        "cm": cm,
        "fp2": loop["fp2"],
        "beta80": beta80,
        "beta16": UNUSED,
        "trim_lsb": UNUSED,
        "cs": capacitors["cs"],
        "cint": capacitors["cint"],
        "gm3": rrl["gm3"],
        "r3": rrl["r3"],
        "rsum": rrl["rsum"],
        "gm4": rrl["gm4"],
        "e_cb1": rrl["e_cb1"],
        "t_watchdog": UNUSED,
        "t_hold": UNUSED,
    }
    figures = {
        "gain80_fch": loop["forward_fch"] / loop["loop_fch"],
        "loop80_fch": loop["loop_fch"],
        "tap80": beta80,
        "cm_pf": cm * 1e12,
        "cs_pf": capacitors["cs"] * 1e12,
        "cint_pf": capacitors["cint"] * 1e12,
        "gm4_us": rrl["gm4"] * 1e6,
        "e_cb1_na": rrl["e_cb1"] * 1e9,
    }
    return parameters, figures


def measure_parameters(header, netlist, root, work, error_current=False):
    """Model parameters at the header's corner and sample, and the block figures behind them.

    The integrator's error current needs a run at reltol 1e-6 of about five
    CPU-minutes, so it is measured only when asked for and is zero otherwise.
    """
    work = pathlib.Path(work)
    parameters, figures = measure_loop_parameters(header, netlist, root, work)
    cm = parameters["cm"]

    run_ngspice(held_deck(header, netlist, root), work / "edges", timeout=1800)
    plain, trial, held = held_figures(work / "edges")
    steps = nulled_steps(plain, trial, TRIAL_CURRENT)
    null = (steps["null_fall"] + steps["null_rise"]) / 2
    if abs(null) > NULL_FLOOR and abs(null - TRIAL_CURRENT) > TRIAL_DISTANCE * abs(null):
        run_ngspice(held_deck(header, netlist, root, null), work / "edges_again", timeout=1800)
        plain, trial, held = held_figures(work / "edges_again")
        steps = nulled_steps(plain, trial, null)

    gain80 = figures["gain80_fch"]
    parameters.update({
        "vos1": (plain["out_p1"] - plain["out_p2"]) / (2 * gain80),
        "vos_fb": -parameters["beta80"] * (plain["out_p1"] + plain["out_p2"]) / 2,
        "q_rise": cm * steps["rise"],
        "q_fall": cm * steps["fall"],
        "vout_hi": held["vout_max_high"],
        "vout_lo": held["vout_min_low"],
        "vocm": held["vocm"],
        "ie": 0.0,
    })
    if error_current:
        drift = ie_figures(run_ngspice(ie_deck(header, netlist, root), work / "error_current", timeout=3600),
                           parameters["cint"])
        parameters["ie"] = drift["ie"]
        figures["ie_pa"] = drift["ie"] * 1e12
    figures.update({
        "out_p1_mv": plain["out_p1"] * 1e3,
        "out_p2_mv": plain["out_p2"] * 1e3,
        "step_fall_uv": steps["fall"] * 1e6,
        "step_rise_uv": steps["rise"] * 1e6,
        "null_fall_na": steps["null_fall"] * 1e9,
        "null_rise_na": steps["null_rise"] * 1e9,
    })
    return parameters, figures


# -----------------------------------------------------------------------------
# Integrator input error current
# -----------------------------------------------------------------------------
# The rrl runs as in the amplifier, CH3 clocked by clkgen, with its sense
# inputs held at the output common mode, so Cint drifts with the DC error
# current alone. The blocks ahead of it are tied off for the mismatch draws.
# The drift is a few microvolts, which needs the tight tolerances.

IE_ENABLE = 50e-6
IE_EARLY = 118.77e-6
IE_LATE = 318.77e-6
IE_END = 350e-6

IE_DECK = RRL_BLOCKS + """\
XCLK   AVDD 0 CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0 RRL_EN P1 P1B P2 P2B Q1 Q1B
+ Q2 Q2B SEL80 SEL16 T0 T0B T1 T1B T2 T2B T3 T3B EN ENB HOLD HOLDB clkgen
XPCLK   CLK_S   CLK    pin_driver
XPRANGE 0       RANGE  pin_driver
XPRRL   RRL_S   RRL_EN pin_driver
XPT3    AVDD    TRIM3  pin_driver
XPT2    0       TRIM2  pin_driver
XPT1    0       TRIM1  pin_driver
XPT0    0       TRIM0  pin_driver
* Gate loads of CH1, CH1F and CH2 on the phases
CP1  P1  0 0.25p
CP2  P2  0 0.25p
CP1B P1B 0 0.1p
CP2B P2B 0 0.1p
CQ1  Q1  0 0.3p
CQ2  Q2  0 0.3p
CQ1B Q1B 0 0.1p
CQ2B Q2B 0 0.1p
VDD  AVDD 0 {vdd}
VCLK CLK_S 0 PULSE(0 {vdd} 2u 20n 20n 6.23u 12.5u)
VRRL RRL_S 0 PWL(0 0 %(enable)g 0 %(enable_end)g {vdd})
VOP  outp_s 0 {vdd/2}
VON  outn_s 0 {vdd/2}
ROP  outp_s OUTP 1k
RON  outn_s OUTN 1k
CLP  OUTP 0 20p
CLN  OUTN 0 20p
VFA  FA 0 0.55
VFB  FB 0 0.55
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
"""


def ie_deck(header, netlist, root):
    lines = ["* model parameters: integrator drift with the sense inputs held", header,
             f".include {netlist}", f".include {root}/benches/fixture.spice",
             IE_DECK % {"enable": IE_ENABLE, "enable_end": IE_ENABLE + 20e-9},
             ".control", "set num_threads=1", "set numdgt=12",
             "save v(xrrl.control_p) v(xrrl.control_n)",
             f"tran 20n {IE_END:g} 0 50n",
             "let vdiff = v(xrrl.control_p) - v(xrrl.control_n)",
             f"meas tran ie_early avg vdiff from={IE_EARLY:g} to={IE_EARLY + 25e-6:g}",
             f"meas tran ie_late avg vdiff from={IE_LATE:g} to={IE_LATE + 25e-6:g}",
             f"meas tran ie_swing pp vdiff from={IE_LATE:g} to={IE_LATE + 25e-6:g}",
             "print ie_early ie_late ie_swing",
             ".endc", ".end", ""]
    return "\n".join(lines)


def ie_figures(log, cint):
    value = printed_values(log, ["ie_early", "ie_late", "ie_swing"])
    drift = (value["ie_late"] - value["ie_early"]) / (IE_LATE - IE_EARLY)
    return {"ie": cint * drift, "triangle_pp": value["ie_swing"]}


# -----------------------------------------------------------------------------
# Settled gains, outside CI
# -----------------------------------------------------------------------------
# The bridge sweeps of the model need the gains of both ranges, their third
# order term and the trim step. These come from chopped runs with the trim
# bench's points deck, the RRL off, at the header's corner and sample.

GAIN_POINTS = (-1.0, -0.5, 0.0, 0.5, 1.0)
STEP_CODES = (0, 15)


def gain_runs():
    """(label, range gain, code, inputs) of each chopped run."""
    runs = [(f"range{gain}", gain, 8, [fraction * full_scale for fraction in GAIN_POINTS])
            for gain, full_scale in RANGES.items()]
    runs += [(f"code{code}", 80, code, [0.0, RANGES[80] / 2]) for code in STEP_CODES]
    return runs


def cubic_fit(inputs, outputs):
    """Gain and third-order coefficient of output = offset + gain (input + c3 input^3)."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.size < 4 or inputs.size != outputs.size:
        raise MeasurementError("a cubic fit needs four points or more, as many outputs as inputs")
    matrix = np.column_stack((np.ones_like(inputs), inputs, inputs ** 3))
    (offset, gain, cubic), *_ = np.linalg.lstsq(matrix, outputs, rcond=None)
    if gain == 0:
        raise MeasurementError("the fitted gain is zero")
    return float(gain), float(cubic / gain)


def gain_parameters(measured, gm1, gm2):
    """beta80, beta16, c3_1 and trim_lsb from the settled points of each run."""
    gains, cubics = {}, {}
    for gain, full_scale in RANGES.items():
        inputs = [fraction * full_scale for fraction in GAIN_POINTS]
        gains[gain], cubics[gain] = cubic_fit(inputs, measured[f"range{gain}"])
    step = {}
    for code in STEP_CODES:
        zero, half = measured[f"code{code}"]
        step[code] = (half - zero) / (RANGES[80] / 2)
    ratio = step[STEP_CODES[1]] / step[STEP_CODES[0]]
    if ratio <= 0:
        raise MeasurementError("the trim codes give gains of opposite sign")

    # The model's gain is linear in the code, (1 + (code - 8) lsb), so the
    # ratio of the two codes' gains gives lsb directly.
    low, high = STEP_CODES[0] - 8, STEP_CODES[1] - 8
    lsb = (ratio - 1) / (high - ratio * low)
    return {
        "beta80": gm1 / (gm2 * gains[80]),
        "beta16": gm1 / (gm2 * gains[16]),
        "c3_1": cubics[16],
        "trim_lsb": lsb,
    }, {"gain80": gains[80], "gain16": gains[16], "c3_80": cubics[80], "c3_16": cubics[16], "trim_lsb": lsb}


def measure_gains(header, netlist, root, work, jobs=4):
    """Settled points of every gain run, several runs side by side."""
    import concurrent.futures
    from vasel import trim

    work = pathlib.Path(work)
    measured = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {label: pool.submit(trim.measure_points, header, netlist, root, gain, code, inputs, work / label)
                   for label, gain, code, inputs in gain_runs()}
        for label, future in futures.items():
            slips, outputs = future.result()
            if slips:
                raise MeasurementError(f"the divider slipped {slips} chopper periods in the {label} run")
            measured[label] = outputs
    return measured
