import pytest

from bhiko.devices import nmos
from bhiko.devices.measure import MeasureError, compare, extract

CELL = "nmos_w3_l0p13_f3_d1"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    gds, _ = nmos(3, 0.13, fingers=3, dummies=1).write(folder, folder)
    return gds


def test_extraction_reads_the_shapes(drawn):
    [device] = extract(drawn, CELL)
    assert (device.kind, device.w, device.l, device.fingers) == ("nmos", 3000, 130, 3)
    assert (device.gate, device.bulk) == ("G", "B")


def test_right_netlist_agrees(drawn, cases):
    assert compare(drawn, cases / "netlist_right.spice", CELL) == []


@pytest.mark.parametrize("case, found", [
    ("width_off", "w drawn 3000, listed 2995"),
    ("length_off", "l drawn 130, listed 135"),
    ("fingers_off", "fingers drawn 3, listed 2"),
    ("gate_drain_swapped", "drawn but not in the netlist"),
    ("bulk_wrong", "bulk drawn on B, listed on S"),
    ("wrong_kind", "in the netlist but not drawn"),
])
def test_wrong_netlist_is_reported(drawn, cases, case, found):
    problems = compare(drawn, cases / f"netlist_{case}.spice", CELL)
    assert any(found in problem for problem in problems), problems


@pytest.mark.parametrize("case, message", [
    ("with_m", "m= is not used"),
    ("no_ng", "ng= is missing"),
    ("garbled", "cannot read"),
    ("bad_length", "is not a length"),
    ("unknown_model", "unknown model"),
    ("other_cell", "no subcircuit"),
])
def test_unreadable_netlist_fails(drawn, cases, case, message):
    with pytest.raises(MeasureError, match=message):
        compare(drawn, cases / f"netlist_{case}.spice", CELL)


def test_missing_files_fail(drawn, cases, tmp_path):
    with pytest.raises(MeasureError, match="no layout"):
        compare(tmp_path / "absent.gds", cases / "netlist_right.spice", CELL)
    with pytest.raises(MeasureError, match="no netlist"):
        compare(drawn, tmp_path / "absent.spice", CELL)


def test_garbled_layouts_fail(drawn, cases, tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        extract(cases / "not_a_layout.gds.txt", CELL)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(drawn.read_bytes()[:400])
    with pytest.raises(MeasureError, match="cannot read"):
        extract(cut, CELL)


def test_wrong_cell_name_fails(drawn):
    with pytest.raises(MeasureError, match="no cell"):
        extract(drawn, "nokit_cell")
