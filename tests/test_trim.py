# =============================================================================
# test_trim.py : trim procedure, report and points files
# =============================================================================

import pathlib
import re
import subprocess
import tomllib

import numpy as np
import pytest

from vasel import trim
from vasel.measure import MeasurementError
from vasel.spice import SimulationError


def test_nominal_gains_keep_nominal_code():
    assert trim.choose_code(80.0, 16.0) == 8


def test_low_gain_raises_code():
    # 1% low in both ranges needs five steps of 0.2%.
    assert trim.choose_code(79.2, 15.84) == 13


def test_high_gain_lowers_code():
    assert trim.choose_code(80.64, 16.128) == 4


@pytest.mark.parametrize("gains", [(80.0 * 0.996, 16.0 * 1.0), (80.0 * 1.0, 16.0 * 0.996)])
def test_code_balances_the_worse_range_in_both_orders(gains):
    # One range 0.4% low, the other exact: the best code splits the difference.
    code = trim.choose_code(*gains)
    worse = max(abs(trim.predicted_error(gains[0], 80, code)), abs(trim.predicted_error(gains[1], 16, code)))
    assert code in (9, 10)
    assert worse == pytest.approx(0.002, abs=2e-4)


def test_span_errors_known_answer():
    inputs = trim.span_inputs(24.3e-3)
    offset = 0.01
    outputs = [offset + 80 * 1.004 * value for value in inputs]
    errors = trim.span_errors(inputs, outputs, 80)
    assert errors == pytest.approx([0.4] * 2, abs=1e-9)


def test_span_errors_sign_and_compression():
    inputs = trim.span_inputs(60e-3)
    outputs = [16 * value * (1 - 0.01 * (value > 0)) for value in inputs]
    errors = trim.span_errors(inputs, outputs, 16)
    assert errors == pytest.approx([0, -1], abs=1e-9)


def test_span_needs_one_zero_point():
    with pytest.raises(MeasurementError):
        trim.span_errors([1e-3, 2e-3], [0.08, 0.16], 80)
    with pytest.raises(MeasurementError):
        trim.span_errors([0.0, 1e-3], [0.0], 80)


def test_header_moved_to_trim_conditions():
    header = "* ss\n.param MC_MM_SWITCH=1\n.option seed=3\n.temp -20\n.param vdd=3.0\n"
    moved = trim.at_conditions(header, 27.0, 3.3)
    assert ".temp 27\n" in moved and ".param vdd=3.3\n" in moved and ".option seed=3" in moved


def test_header_without_temperature_fails():
    with pytest.raises(SimulationError):
        trim.at_conditions("* tt\n.param vdd=3.3\n", 27.0, 3.3)


def test_deck_holds_each_point():
    deck, ends = trim.points_deck("* header", "cells.spice", "/root", 80, 11, [0.0, 1e-3])
    assert ends == pytest.approx([trim.FIRST_POINT + trim.SETTLE[80], trim.FIRST_POINT + 2 * trim.SETTLE[80]])
    assert "VT3 T3_S 0 {vdd}" in deck and "VT2 T2_S 0 0" in deck and "VT0 T0_S 0 {vdd}" in deck


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main([]) == 1
    assert "environment" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Report of one sample
# -----------------------------------------------------------------------------

def outputs_of(ratio, offset=0.0):
    """Outputs at -FS and +FS of both ranges for a gain `ratio` times ideal."""
    return {gain: [offset + gain * ratio * value for value in (-full_scale, full_scale)]
            for gain, full_scale in trim.RANGES.items()}


def test_two_point_gain_leaves_offset_out():
    assert trim.two_point_gain(0.01 - 80 * 1.01 * 24.3e-3, 0.01 + 80 * 1.01 * 24.3e-3, 24.3e-3) == pytest.approx(80.8)
    assert trim.two_point_gain(1.944, -1.944, 24.3e-3) == pytest.approx(-80.0)


def test_two_point_gain_refuses_nan():
    with pytest.raises(MeasurementError, match="no gain"):
        trim.two_point_gain(float("nan"), 1.944, 24.3e-3)


def test_point_errors_known_answer():
    inputs = [-24.3e-3, 24.3e-3]
    assert trim.point_errors(inputs, [80 * 1.004 * x for x in inputs], 80) == pytest.approx([0.4, 0.4])


def test_point_errors_carry_the_offset_with_its_sign():
    # 1.944 mV at the output is 0.1% of gain-80 full scale.
    inputs = [-24.3e-3, 24.3e-3]
    assert trim.point_errors(inputs, [80 * x + 1.944e-3 for x in inputs], 80) == pytest.approx([-0.1, 0.1])
    assert trim.point_errors(inputs, [80 * x - 1.944e-3 for x in inputs], 80) == pytest.approx([0.1, -0.1])


def test_point_errors_at_another_code():
    # 1% low, five steps up: 0.99 * 1.01 - 1 = -0.01%.
    inputs = [-60e-3, 60e-3]
    errors = trim.point_errors(inputs, [16 * 0.99 * x for x in inputs], 16, code=13)
    assert errors == pytest.approx([-0.01, -0.01])


@pytest.mark.parametrize("inputs, outputs", [
    ([-24.3e-3, 24.3e-3], [-1.944]),
    ([0.0, 24.3e-3], [0.0, 1.944]),
    ([-24.3e-3, 24.3e-3], [-1.944, float("nan")]),
])
def test_point_errors_refuse_bad_points(inputs, outputs):
    with pytest.raises(MeasurementError):
        trim.point_errors(inputs, outputs, 80)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3), ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_worse_keeps_sign_in_both_orders(values, expected):
    assert trim.worse(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_worse_refuses_bad_values(values):
    with pytest.raises(MeasurementError):
        trim.worse(values)


def test_gains_one_percent_low_choose_code_13():
    code, ranges = trim.trim_ranges(outputs_of(0.99))
    assert code == 13
    for gain in trim.RANGES:
        assert ranges[gain]["gain"] == pytest.approx(gain * 0.99)
        assert ranges[gain]["nominal"] == pytest.approx([-1.0, -1.0])
        assert ranges[gain]["trimmed"] == pytest.approx([-0.01, -0.01])
        assert ranges[gain]["span"] == pytest.approx(-0.01)


@pytest.mark.parametrize("errors, span", [((-0.1, 0.3), 0.3), ((0.3, -0.1), 0.3), ((-0.3, 0.1), -0.3), ((0.1, -0.3), -0.3)])
def test_span_is_the_worse_point_in_both_orders(errors, span):
    # Range 80 is 0.1% off on average and range 16 exact, so the code stays 8.
    outputs = outputs_of(1.0)
    outputs[80] = [80 * value * (1 + error / 100) for value, error in zip((-24.3e-3, 24.3e-3), errors)]
    code, ranges = trim.trim_ranges(outputs)
    assert code == 8
    assert ranges[80]["trimmed"] == pytest.approx(list(errors))
    assert ranges[80]["span"] == pytest.approx(span)


def test_trim_ranges_refuse_missing_range():
    outputs = outputs_of(1.0)
    del outputs[16]
    with pytest.raises(MeasurementError, match="ranges"):
        trim.trim_ranges(outputs)


@pytest.mark.parametrize("ratios, worst", [((0.996, 1.0), 80), ((1.0, 0.996), 16)])
def test_report_names_the_worse_range_in_both_orders(ratios, worst):
    outputs = {gain: [gain * ratio * value for value in (-full_scale, full_scale)]
               for (gain, full_scale), ratio in zip(trim.RANGES.items(), ratios)}
    code, ranges = trim.trim_ranges(outputs)
    text = trim.format_report(code, ranges, "title")
    assert f"trim code = {code}" in text
    # Code 9 leaves -0.2008% in the range that was low and +0.2% in the other.
    assert code == 9
    assert f"(range {worst})" in text
    other = 16 if worst == 80 else 80
    assert ranges[worst]["span"] == pytest.approx(-0.2008)
    assert ranges[other]["span"] == pytest.approx(0.2)


# -----------------------------------------------------------------------------
# Points files
# -----------------------------------------------------------------------------

PERIOD = trim.PERIOD
CHOPPER = trim.CHOPPER


def write_points(path, ends, levels, replace=None, columns=None, slip_at=None):
    """A run with the differential output at each level until its end, and P1 clean or slipping once."""
    t = np.arange(0, ends[-1] + 1e-7, 0.5e-6)
    v = np.select([t <= end for end in ends], levels, levels[-1])
    shifted = t + (PERIOD / 2) * (t > slip_at) if slip_at is not None else t
    phase = 3.3 * ((((shifted - 2.1e-6) / PERIOD) % 1.0) < 0.5) * (t > 2.1e-6)
    data = np.column_stack([t, 1.65 + v / 2, 1.65 - v / 2, phase])
    names = columns or ["time", "v(outp)", "v(outn)", CHOPPER]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    if replace is not None:
        lines[replace[0]] = replace[1]
    path.write_text("\n".join(lines) + "\n")


def test_read_points_known_answer(tmp_path):
    _, ends = trim.points_deck("*", "cells.spice", "/root", 80, 8, [-24.3e-3, 24.3e-3])
    write_points(tmp_path / "points.txt", ends, [-1.9, 1.95])
    slips, outputs = trim.read_points(tmp_path / "points.txt", ends)
    assert slips == 0
    assert outputs == pytest.approx([-1.9, 1.95], abs=1e-9)


@pytest.mark.parametrize("line, reason", [
    ((5, "0.1 0.2 garbled 0.4"), "not a number"),
    ((5, "0.1 0.2 0.3"), "fields"),
    ((5, "1e-6 nan 1.6 0"), "not finite"),
])
def test_read_points_refuses_garbled_file(tmp_path, line, reason):
    _, ends = trim.points_deck("*", "cells.spice", "/root", 16, 8, [-60e-3, 60e-3])
    write_points(tmp_path / "points.txt", ends, [-0.96, 0.96], replace=line)
    with pytest.raises(MeasurementError, match=reason):
        trim.read_points(tmp_path / "points.txt", ends)


def test_read_points_refuses_missing_file_and_outputs(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        trim.read_points(tmp_path / "points.txt", [1e-3])
    write_points(tmp_path / "points.txt", [1e-3], [1.0], columns=["time", "v(a)", "v(b)", CHOPPER])
    with pytest.raises(MeasurementError, match="lacks the outputs"):
        trim.read_points(tmp_path / "points.txt", [1e-3])


# -----------------------------------------------------------------------------
# Header, configuration and the whole procedure
# -----------------------------------------------------------------------------

HEADER = """* tt sample 7
.param MC_MM_SWITCH={switch}
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.option seed={seed} 
.temp 27
.param vdd=3.3
"""


def test_header_point_of_nominal_and_mismatch_samples():
    assert trim.header_point(HEADER.format(switch=0, seed=1)) == ("tt", 0)
    assert trim.header_point(HEADER.format(switch=1, seed=7)) == ("tt", 7)
    assert trim.header_point(HEADER.format(switch=1, seed=1).replace("tt.spice", "ss.spice")) == ("ss", 1)


@pytest.mark.parametrize("header", [
    HEADER.format(switch=1, seed=7).replace(".param MC_MM_SWITCH=1\n", ""),
    HEADER.format(switch=1, seed=7) + ".option seed=8\n",
    HEADER.format(switch=1, seed=7).replace("corners/tt.spice", "corners.spice"),
    HEADER.format(switch="x", seed=7),
])
def test_header_point_refuses_unclear_header(header):
    with pytest.raises(SimulationError, match="header"):
        trim.header_point(header)


def test_setup_config_has_the_trim_cells(tmp_path):
    trim.setup_config(tmp_path / "setup.toml")
    config = tomllib.loads((tmp_path / "setup.toml").read_text())
    cells = [bench for bench in tomllib.loads(trim.CONFIG.read_text())["bench"] if bench["name"] == "trim"][0]["cell"]
    assert config["include"] == "signoff/vasel.toml"
    assert config["bench"] == [{"name": trim.SETUP_BENCH, "command": "python3 -m vasel.trim header", "cell": cells}]


def test_netlist_kind_finds_the_gm12_schematic():
    schematic = (trim.ROOT / "cells" / "gm12.spice").read_text()
    assert trim.netlist_kind("* The cells of bench trim\n" + schematic) == "schematic"
    assert trim.netlist_kind("* The cells of bench trim\n.subckt gm12 AVSS\n.ends\n") == "schematic with gm12 extracted"


def fake_signoff(samples, commands=None):
    """A signoff sim that writes one run folder for each (folder, switch, seed)."""
    def run(command, **_):
        if commands is not None:
            commands.append(command)
        runs = pathlib.Path(command[command.index("--out") + 1]) / "spec" / trim.SETUP_BENCH
        for folder, switch, seed in samples:
            (runs / folder).mkdir(parents=True)
            (runs / folder / "header.spice").write_text(HEADER.format(switch=switch, seed=seed))
            (runs / folder / "cells.spice").write_text("* cells\n")
        return subprocess.CompletedProcess(command, 0, "", "")
    return run


def fake_ngspice(ratio, slip_at=None):
    """Writes the points that an amplifier of `ratio` times the ideal gain gives at the deck's code."""
    def run(deck, work, timeout):
        gain, code = map(int, re.match(r"\* trim points at gain (\d+), code (\d+)", deck).groups())
        pwl = [float(word) for word in re.search(r"(?m)^VD +VD 0 PWL\((.*)\)$", deck)[1].split()]
        times, values = pwl[0::2], pwl[1::2]
        ends = times[1::2]
        actual = gain * ratio * (1 + (code - 8) * trim.TRIM_LSB)
        work.mkdir(parents=True, exist_ok=True)
        write_points(work / "points.txt", ends, [actual * value for value in values[1::2]], slip_at=slip_at)
        return ""
    return run


def test_sample_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.subprocess, "run", fake_signoff([("tt_sample_1", 1, 1), ("tt_sample_2", 1, 2)]))
    monkeypatch.setattr(trim, "run_ngspice", fake_ngspice(0.99))
    text = trim.trim_sample(2, tmp_path)
    assert "tt sample 2" in text and "gm12 extracted" in text and "trim code = 13" in text
    assert text.count("-1.0000 %") == 4 and text.count("-0.0100 %") == 7
    assert (tmp_path / "report.txt").read_text() == text + "\n"


def test_sample_with_a_slipped_chopper_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.subprocess, "run", fake_signoff([("tt", 0, 1)]))
    monkeypatch.setattr(trim, "run_ngspice", fake_ngspice(1.0, slip_at=300e-6))
    with pytest.raises(MeasurementError, match=r"slipped \d+ chopper periods in the range 80 run"):
        trim.trim_sample(0, tmp_path)
    assert not (tmp_path / "report.txt").exists()


def test_sample_never_reads_earlier_points(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.subprocess, "run", fake_signoff([("tt", 0, 1)]))
    monkeypatch.setattr(trim, "run_ngspice", lambda deck, work, timeout: work.mkdir(parents=True))
    (tmp_path / "report.txt").write_text("trim code = 8\n")
    for gain in trim.RANGES:
        (tmp_path / f"trim{gain}").mkdir()
        write_points(tmp_path / f"trim{gain}" / "points.txt", [1e-3], [1.0])
    with pytest.raises(MeasurementError, match="missing simulation output"):
        trim.trim_sample(0, tmp_path)
    assert not (tmp_path / "report.txt").exists()


@pytest.mark.parametrize("sample, count", [(0, 0), (1, 2), (7, 7)])
def test_sample_asks_signoff_for_enough_samples(tmp_path, monkeypatch, sample, count):
    commands = []
    folders = [("tt", 0, 1)] if sample == 0 else [(f"tt_sample_{k}", 1, k) for k in range(1, count + 1)]
    monkeypatch.setattr(trim.subprocess, "run", fake_signoff(folders, commands))
    folder = "tt" if sample == 0 else f"tt_sample_{sample}"
    assert trim.signoff_run(sample, tmp_path, 2) == tmp_path / "signoff" / "spec" / trim.SETUP_BENCH / folder
    assert commands[0][commands[0].index("--samples") + 1] == str(count)
    assert commands[0][commands[0].index("--corner") + 1] == "tt"


def test_sample_needs_its_own_header(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.subprocess, "run", fake_signoff([("tt_sample_1", 1, 1), ("tt_sample_2", 1, 1)]))
    with pytest.raises(SimulationError, match="2 tt headers of sample 1"):
        trim.trim_sample(1, tmp_path)


def test_sample_fails_with_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim.subprocess, "run", lambda command, **_: subprocess.CompletedProcess(command, 2, "", "ERROR"))
    assert trim.main(["sample", "3", "--out", str(tmp_path)]) == 1
    assert "signoff sim failed (exit 2)" in capsys.readouterr().err


@pytest.mark.parametrize("sample", [-1, 11])
def test_sample_out_of_the_run_fails(tmp_path, sample, capsys):
    assert trim.main(["sample", str(sample), "--out", str(tmp_path)]) == 1
    assert "mismatch samples" in capsys.readouterr().err


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text(HEADER.format(switch=0, seed=1))
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "run_ngspice", fake_ngspice(0.99))
    assert trim.main([]) == 0
    out = capsys.readouterr().out
    assert "trim_code = 13" in out and "chopper_slips = 0" in out
    assert "gain_err_g80_pct = 0.0100" in out and "gain_err_g16_pct = 0.0100" in out
