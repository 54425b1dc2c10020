# =============================================================================
# test_tolerance.py : reltol comparison of ripple runs
# =============================================================================

import pytest

from vasel import tolerance
from vasel.measure import MeasurementError
from vasel.spice import SimulationError

DECK = """* ripple
.option seed=7
.options reltol=1e-4
.control
tran 20n 1m
.endc
.end
"""


def test_reltol_replaces_the_deck_setting():
    deck = tolerance.with_reltol(DECK, 1e-5)
    assert ".options reltol=1e-05" in deck
    assert ".options reltol=1e-4" not in deck
    assert deck.index(".options reltol=1e-05") < deck.index(".control")


def test_step_replaces_the_largest_step_only():
    deck = tolerance.with_step(DECK.replace("tran 20n 1m", "tran 20n 1m 0 200n"), "50n")
    assert "tran 20n 1m 0 50n" in deck
    assert "200n" not in deck


def test_step_needs_one_tran_line_with_a_step():
    with pytest.raises(SimulationError):
        tolerance.with_step(DECK, "50n")
    twice = DECK.replace("tran 20n 1m", "tran 20n 1m 0 200n\ntran 20n 2m 0 200n")
    with pytest.raises(SimulationError):
        tolerance.with_step(twice, "50n")


def test_reltol_needs_a_control_section():
    with pytest.raises(SimulationError):
        tolerance.with_reltol("* no control\n.end\n", 1e-5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_compare_takes_the_largest_difference_in_both_orders(order):
    names = tolerance.COMPARED
    reference = {name: 10.0 for name in names}
    runs = [dict(reference, ripple_on80_uv=12.5), dict(reference, ripple_on80_uv=9.0)]
    runs = [runs[index] for index in order]
    differences = tolerance.compare(runs + [reference], reference)
    assert differences["ripple_on80_uv"] == pytest.approx(2.5)
    assert differences["offset16_uv"] == 0


def test_compare_refuses_a_missing_figure():
    reference = {name: 1.0 for name in tolerance.COMPARED}
    broken = dict(reference)
    del broken["edge_step16_uv"]
    with pytest.raises(MeasurementError):
        tolerance.compare([broken, reference], reference)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert tolerance.main([str(tmp_path / "none"), str(tmp_path / "out"), "--reltol", "1e-5"]) == 1
    assert "tolerance:" in capsys.readouterr().err


def test_start_up_file_is_found_beside_the_run(tmp_path):
    run = tmp_path / "vasel" / "spec" / "ripple" / "tt_sample_1"
    run.mkdir(parents=True)
    (tmp_path / "vasel" / "spice").mkdir()
    (tmp_path / "vasel" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert tolerance.start_up_file(run) == (tmp_path / "vasel" / "spice" / ".spiceinit").resolve()


def test_missing_start_up_file_fails(tmp_path):
    run = tmp_path / "vasel" / "spec" / "ripple" / "tt_sample_1"
    run.mkdir(parents=True)
    with pytest.raises(SimulationError):
        tolerance.start_up_file(run)
