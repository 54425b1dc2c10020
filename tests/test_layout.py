# =============================================================================
# test_layout.py : placement and ports of the drawn gm12
# =============================================================================

import importlib.util
import pathlib
import re

import pytest

gdstk = pytest.importorskip("gdstk", reason="make gds installs gdstk into the venv")

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("gm12_layout", ROOT / "layout" / "gm12.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)


@pytest.fixture(scope="module")
def cell():
    return layout.build()[1]


def gate_centres(unit):
    pitch, fingers = layout.PAIR_PITCH, layout.FINGERS
    return [gate * pitch for gate in range(layout.ROW_GATES) if layout.UNITS[gate // fingers] == unit]


def test_row_is_common_centroid_with_dummies_at_ends():
    a, b = gate_centres("A"), gate_centres("B")
    assert len(a) == len(b) == 16
    assert sum(a) / len(a) == pytest.approx(sum(b) / len(b))
    assert layout.UNITS[0] == layout.UNITS[-1] == "D"
    assert "D" not in layout.UNITS[1:-1]


def test_drains_alternate_with_sources():
    nets = [layout.strip_net(index) for index in range(layout.ROW_GATES + 1)]
    assert nets[::2] == ["S"] * (layout.ROW_GATES // 2 + 1)
    assert nets.count("DA") == nets.count("DB") == 8
    assert set(nets[1:4] + nets[-4:]) == {"S"}


def test_every_port_is_labelled_on_metal(cell):
    text = (ROOT / "cells" / "gm12.spice").read_text()
    ports = re.search(r"(?m)^\.subckt gm12 (.*)$", text)[1].split()
    metals = {layout.LABELS["met1"][0], layout.LABELS["met2"][0]}
    labelled = {label.text for label in cell.labels if label.layer in metals}
    assert set(ports) <= labelled


def test_halves_are_mirror_images_outside_the_channel(cell):
    # The drain buses between the rows differ on purpose, so that FA and FB
    # each own one bus beside a source bus.
    def shapes(sign):
        found = set()
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            low, high = sorted((sign * y0, sign * y1))
            if low >= layout.S_Y / 1000 - 0.5:
                found.add((polygon.layer, polygon.datatype, round(x0, 3), round(x1, 3), round(low, 3), round(high, 3)))
        return found

    upper = shapes(1)
    assert len(upper) > 1000
    assert upper == shapes(-1)


def test_fold_buses_alternate_between_halves():
    upper, lower = layout.DRAINS["upper"], layout.DRAINS["lower"]
    assert upper["DA"] == lower["DB"] and upper["DB"] == lower["DA"]
    assert max(upper.values()) < layout.S_Y
