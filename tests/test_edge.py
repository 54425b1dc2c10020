# =============================================================================
# test_edge.py : known-answer tests of the edge-charge measurement
# =============================================================================

import numpy as np
import pytest

from vasel import edge
from vasel.measure import MeasurementError

PERIOD = 25e-6
FIRST = 5e-6
STOP = 105e-6


def miller_current(t, charges, square=200e-9, drift=1e-3):
    """Chopped square current with a slow drift, and a 20 ns pulse of the given charge at
    each CHOP edge, taken in turn from `charges` (rising edge first)."""
    phase = ((t - FIRST) / PERIOD) % 1.0
    current = np.where(phase < 0.5, square, -square) + drift * (t - FIRST)
    current[t < FIRST] = -square
    width = 20e-9
    for index, start in enumerate(np.arange(FIRST, STOP, PERIOD / 2)):
        pulse = (t >= start) & (t < start + width)
        current[pulse] += charges[index % 2] / width
    return current


def time_grid():
    coarse = np.linspace(0, STOP, 21001)
    edges = np.arange(FIRST, STOP, PERIOD / 2)
    fine = np.concatenate([np.linspace(edge_time, edge_time + 40e-9, 81) for edge_time in edges]
                          + [edges - 1e-12, edges + 20e-9 - 1e-12])
    return np.unique(np.concatenate((coarse, fine)))


def write_run(folder, name, charges, steps=(0.0, 0.0), columns=None, nmos_share=0.625):
    t = time_grid()
    current = miller_current(t, charges)
    phase = ((t - FIRST) / PERIOD) % 1.0
    output = 1e-3 * (1 - 4 * np.abs(phase - 0.5))
    for index, start in enumerate(np.arange(FIRST, STOP, PERIOD / 2)):
        output[t >= start] += steps[index % 2]
    plus, minus = current / 2, -current / 2
    vectors = {"time": t,
               "i(vmp)": nmos_share * plus, "i(vmn)": nmos_share * minus,
               "i(vpp)": (1 - nmos_share) * plus, "i(vpn)": (1 - nmos_share) * minus,
               "v(outp)": output / 2, "v(outn)": -output / 2}
    names = columns or list(vectors)
    rows = np.column_stack([vectors[column] for column in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / f"edge_{name}.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text("* synthetic\n.param period=25u half=12.5u first_edge=5u\n.end\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


# -----------------------------------------------------------------------------
# One edge
# -----------------------------------------------------------------------------

def test_charge_of_a_pulse_beside_a_chopped_current():
    t = time_grid()
    current = miller_current(t, (5e-15, -12e-15))
    rising, falling = edge.last_edges(t[-1], FIRST, PERIOD)
    assert edge.edge_charge(t, current, rising) == pytest.approx(5e-15, rel=0.02)
    assert edge.edge_charge(t, current, falling) == pytest.approx(-12e-15, rel=0.02)


def test_square_current_alone_gives_no_charge():
    t = time_grid()
    current = miller_current(t, (0.0, 0.0))
    rising, _ = edge.last_edges(t[-1], FIRST, PERIOD)
    assert abs(edge.edge_charge(t, current, rising)) < 0.05e-15


def test_step_of_a_ramp():
    t = np.linspace(0, 20e-6, 4001)
    v = 2e3 * t + 1e-4 * (t >= 10e-6)
    assert edge.edge_step(t, v, 10e-6) == pytest.approx(1e-4, rel=1e-3)
    assert edge.edge_step(t, -v, 10e-6) == pytest.approx(-1e-4, rel=1e-3)


def test_last_edges():
    rising, falling = edge.last_edges(105e-6, FIRST, PERIOD)
    assert rising == pytest.approx(80e-6)
    assert falling == pytest.approx(92.5e-6)


def test_too_short_a_run_fails():
    with pytest.raises(MeasurementError):
        edge.last_edges(20e-6, FIRST, PERIOD)
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        edge.edge_charge(t, np.zeros_like(t), 8e-6)


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("charges", [(5e-15, -12e-15), (-12e-15, 5e-15)])
def test_worst_edge_in_both_orders(tmp_path, capsys, charges):
    write_run(tmp_path, "edge", charges, steps=(30e-6, -8e-6))
    edge.bench(tmp_path, probes=("edge",))
    found = figures(capsys)
    assert found["edge_fc"] == pytest.approx(12.0, rel=0.02)
    assert found["edge_rise_fc"] == pytest.approx(charges[0] * 1e15, rel=0.02)
    assert found["edge_step_uv"] == pytest.approx(30.0, rel=0.02)
    assert found["edge_step_fall_uv"] == pytest.approx(-8.0, rel=0.05)


@pytest.mark.parametrize("charges, steps, smaller", [
    ((5e-15, -12e-15), (30e-6, -8e-6), "edge_remainder_rise_uv"),
    ((-12e-15, 5e-15), (-8e-6, 30e-6), "edge_remainder_fall_uv"),
])
def test_remainder_of_the_step_in_both_orders(tmp_path, capsys, charges, steps, smaller):
    write_run(tmp_path, "edge", charges, steps=steps)
    edge.bench(tmp_path, probes=("edge",))
    found = figures(capsys)
    # 30 uV + 5 fC / 100 pF and -8 uV - 12 fC / 100 pF
    assert found["edge_remainder_uv"] == pytest.approx(128.0, rel=0.03)
    assert found[smaller] == pytest.approx(80.0, rel=0.03)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "edge", (1e-15, 1e-15))
    with pytest.raises(MeasurementError):
        edge.bench(tmp_path, probes=("edge", "no_overlap"))
    assert edge.main(["--folder", str(tmp_path), "--probes", "no_overlap"]) == 1


@pytest.mark.parametrize("nmos_share", [1.0, 0.7, 0.3, 0.0])
def test_charge_sums_both_halves(tmp_path, capsys, nmos_share):
    write_run(tmp_path, "edge", (5e-15, -12e-15), nmos_share=nmos_share)
    edge.bench(tmp_path, probes=("edge",))
    found = figures(capsys)
    assert found["edge_rise_fc"] == pytest.approx(5.0, rel=0.02)
    assert found["edge_fall_fc"] == pytest.approx(-12.0, rel=0.02)


@pytest.mark.parametrize("missing", ["i(vmn)", "i(vpp)"])
def test_missing_vector_fails(tmp_path, missing):
    columns = ["time", "i(vmp)", "i(vmn)", "i(vpp)", "i(vpn)", "v(outp)", "v(outn)"]
    columns.remove(missing)
    write_run(tmp_path, "edge", (1e-15, 1e-15), columns=columns)
    with pytest.raises(MeasurementError):
        edge.bench(tmp_path, probes=("edge",))


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path, "edge", (1e-15, 1e-15))
    path = tmp_path / "edge_edge.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        edge.bench(tmp_path, probes=("edge",))
