# =============================================================================
# test_noise.py : held-switch noise correction against known answers
# =============================================================================

import math

import pytest

from vasel import noise
from vasel.spice import SimulationError, kit_header

KT4 = 4 * noise.BOLTZMANN * 300.15

SWITCH = "m.xs.xm1.msky130_fd_pr__nfet_g5v0d10v5"


# -----------------------------------------------------------------------------
# Arithmetic
# -----------------------------------------------------------------------------

def test_channel_term_replaced_by_on_resistance():
    # Unity gain, one resistor of 10 kohm and a 200 ohm switch whose channel term reads nan.
    resistor = math.sqrt(KT4 * 10e3)
    values = {
        "onoise_spectrum": resistor * 0.9, "inoise_spectrum": resistor * 0.9,
        "onoise_r1": resistor, "onoise_r1_thermal": resistor, "onoise_r1_1overf": 0.0,
        f"onoise.{SWITCH}": float("nan"), f"onoise.{SWITCH}.id": float("nan"),
        f"onoise.{SWITCH}.1overf": 0.0,
    }
    raw, corrected, terms = noise.corrected_input_noise(values, {SWITCH: (1 / 200.0, 200.0)}, 27.0)
    assert raw == pytest.approx(resistor * 0.9)
    assert corrected == pytest.approx(math.sqrt(KT4 * 10.2e3), rel=1e-6)
    assert terms[f"onoise.{SWITCH}.id"] == pytest.approx(math.sqrt(KT4 * 200.0), rel=1e-6)


def test_gain_divides_output_noise():
    values = {"onoise_spectrum": 80e-9, "inoise_spectrum": 1e-9, "onoise_r1": 80e-9}
    _, corrected, _ = noise.corrected_input_noise(values, {}, 27.0)
    assert corrected == pytest.approx(1e-9)


def test_nan_outside_a_switch_fails():
    values = {"onoise_spectrum": 1e-9, "inoise_spectrum": 1e-9, "onoise_r1": float("nan")}
    with pytest.raises(SimulationError):
        noise.corrected_input_noise(values, {}, 27.0)


def test_missing_spectrum_fails():
    with pytest.raises(SimulationError):
        noise.corrected_input_noise({"onoise_r1": 1e-9}, {}, 27.0)


def test_switch_without_channel_term_fails():
    values = {"onoise_spectrum": 1e-9, "inoise_spectrum": 1e-9, "onoise_r1": 1e-9}
    with pytest.raises(SimulationError):
        noise.corrected_input_noise(values, {SWITCH: (1e-3, 1.0)}, 27.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_held_switch_selection(order):
    points = [
        ("m.on", {"vgs": 2.7, "vth": 0.8, "vds": 1e-4, "gds": 5e-3}),
        ("m.saturated", {"vgs": 1.2, "vth": 0.8, "vds": 0.9, "gds": 1e-7}),
    ]
    chosen = noise.held_switches(dict(points[index] for index in order))
    assert chosen == ["m.on"]


def test_conducting_switch_in_deep_triode_is_held():
    points = {
        "m.carrying": {"vgs": 2.76, "vth": 0.96, "vds": 5.5e-3, "gds": 8e-4},
        "m.cascode": {"vgs": 2.0, "vth": 0.9, "vds": 0.3, "gds": 2e-6},
    }
    assert noise.held_switches(points) == ["m.carrying"]


def test_listing_parse_and_garbled_value():
    listing = (f"  2359 : {SWITCH} a g out 0 xs.xm1:nhv_model l= 5e-01 w= 1e+01\n"
               "  5296 : r1 in a 10k\n")
    assert noise.nfets_from_listing(listing) == {SWITCH: ("a", "g", "out", "0")}
    with pytest.raises(SimulationError):
        noise.nfets_from_listing("  5296 : r1 in a 10k\n")
    with pytest.raises(SimulationError):
        noise.values_from_log("onoise_r1 = 1.0e-9x\n", "onoise")


# -----------------------------------------------------------------------------
# Resistor in series with one held switch (ngspice and the kit)
# -----------------------------------------------------------------------------

CIRCUIT = f"""
.subckt sw a b g
xm1 a g b 0 {noise.NFET} w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
vin in bias dc 0 ac 1
vbias bias 0 0.6
r1 in a 1k
xs a out g sw
vg g 0 3.3
rload out bias 10k
"""


def test_series_resistor_and_switch(tmp_path):
    result = noise.analyse(CIRCUIT, kit_header("tt", 27.0), "v(out)", "vin", 20e3, 27.0, tmp_path)
    assert list(result["switches"]) == [SWITCH]
    gds, transimpedance = result["switches"][SWITCH]

    # A current across the channel mostly circulates through the switch, so the
    # injection gives the whole on-resistance, channel and the model's own rd and rs.
    ron = transimpedance * 11e3 / (10e3 - transimpedance)
    assert 1 / gds < ron < 1.2 / gds

    # The source and the load see one series chain, so the output noise is the
    # thermal noise of their parallel resistance, referred back through the divider.
    series = 1e3 + ron
    parallel = series * 10e3 / (series + 10e3)
    gain = 10e3 / (series + 10e3)
    expected = math.sqrt(KT4 * parallel) / gain
    assert result["corrected"] == pytest.approx(expected, rel=0.01)

    # The kit's channel term makes the uncorrected figure read low.
    assert result["raw"] < 0.97 * expected
