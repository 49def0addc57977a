import importlib.util

import klayout.db as db
import pytest

from bhiko.checks import guard
from bhiko.devices.base import RequestError
from bhiko.tech import LAYERS

from conftest import ROOT

LAYOUT = ROOT / "blocks" / "rld_integrator" / "layout.py"


def load():
    spec = importlib.util.spec_from_file_location("rld_integrator_layout", LAYOUT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


block_layout = load()


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    built = block_layout.layout()
    gds = tmp_path_factory.mktemp("block") / "rld_integrator.gds"
    built.layout.write(str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    return built, layout, layout.cell("rld_integrator")


def labels(layout, cell):
    found = {}
    for name, spec in LAYERS.items():
        if not name.endswith(".text"):
            continue
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((name[:-len(".text")], shape.text_pos))
    return found


def on_metal(layout, cell, metal, point):
    region = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[metal])))
    return not (region & db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()


def test_every_pin_of_the_datasheet_is_labelled_on_metal_in_the_top_cell(block):
    built, layout, cell = block
    found = labels(layout, cell)
    assert sorted(built.ports) == sorted(["VCM", "VREF", "IBIAS", "RLD", "VDD", "VSS"])
    for port in built.ports:
        assert len(found.get(port, [])) == 1, port
        metal, point = found[port][0]
        assert metal == built.terminals[port][0]
        assert on_metal(layout, cell, metal, point), port


def test_pins_lie_on_the_block_edge(block):
    built, _, cell = block
    box = cell.bbox()
    for port in built.ports:
        rect = built.terminals[port][1]
        assert rect[1] <= box.bottom + 200 or rect[3] >= box.top - 200, port


def test_summing_node_and_output_labels_lie_on_their_metal(block):
    _, layout, cell = block
    found = labels(layout, cell)
    for net, metal in (("SUM", "TopMetal1"), ("out", "Metal4")):
        assert [where[0] for where in found[net]] == [metal]
        assert on_metal(layout, cell, metal, found[net][0][1])


def test_guard_check_passes_with_vref_driving_the_summing_node(block):
    _, layout, cell = block
    result = guard.check(layout, cell, "SUM", "VREF")
    assert result.passed, result.faults
    assert any(line.startswith("rppd: 1 heads of SUM") for line in result.lines)
    # Cint's bottom plates within the MIM's enclosure, then the array's own bottom-plate straps under its
    # top-plate straps, 71.832 um2 in all
    assert ("TopMetal1 and Metal5: other nets under SUM: 48.216 um2 of the bottom plates of SUM's MIM capacitors, "
            "exempt, 23.616 um2 inside placed parts, exempt") in result.lines


def test_cint_must_be_the_sizing_tables(block):
    sized = block_layout.sizing()
    assert sized["cint_units"] == 16
    for units in (8, 15, 17, 32, True, "16"):
        with pytest.raises(RequestError, match="sizing table's 16 units"):
            block_layout.layout(cint_units=units)


def test_missing_sizing_table_fails(tmp_path):
    with pytest.raises(block_layout.SizingError, match="no sizing table"):
        block_layout.layout(table=tmp_path / "nothing.toml")


def test_garbled_sizing_table_fails(tmp_path):
    table = tmp_path / "sizing.toml"
    table.write_text("[design\ncint_units = 16\n")
    with pytest.raises(block_layout.SizingError, match="is not TOML"):
        block_layout.sizing(table)


@pytest.mark.parametrize("drop, missing", [("cint_units = 16\n", "cint_units"), ("[string.rz]\n", "rz"),
                                           ("cint_unit_um = 45.59\n", "cint_unit_um")])
def test_sizing_table_without_a_value_fails(tmp_path, drop, missing):
    text = block_layout.SIZING.read_text()
    assert drop in text
    table = tmp_path / "sizing.toml"
    table.write_text(text.replace(drop, "[unused]\n" if drop.startswith("[") else ""))
    with pytest.raises(block_layout.SizingError, match=missing):
        block_layout.sizing(table)


@pytest.mark.parametrize("value", ["0", "16.0", "-16", "true"])
def test_sizing_table_with_a_garbled_count_fails(tmp_path, value):
    table = tmp_path / "sizing.toml"
    table.write_text(block_layout.SIZING.read_text().replace("cint_units = 16\n", f"cint_units = {value}\n"))
    with pytest.raises(block_layout.SizingError, match="whole number"):
        block_layout.sizing(table)


@pytest.mark.parametrize("old, new", [("cint_pf = 49.999\n", "cint_pf = 25.0\n"),
                                      ("cint_unit_um = 45.59\n", "cint_unit_um = 30\n")])
def test_cint_drawn_from_the_table_must_match_its_capacitance(tmp_path, old, new):
    table = tmp_path / "sizing.toml"
    table.write_text(block_layout.SIZING.read_text().replace(old, new, 1))
    with pytest.raises(block_layout.SizingError, match="not the sizing table's Cint"):
        block_layout.layout(table=table)


@pytest.mark.parametrize("value", ["0", "-50", "\"50\"", "true"])
def test_sizing_table_with_a_garbled_capacitance_fails(tmp_path, value):
    table = tmp_path / "sizing.toml"
    table.write_text(block_layout.SIZING.read_text().replace("cint_pf = 49.999\n", f"cint_pf = {value}\n", 1))
    with pytest.raises(block_layout.SizingError, match="cint_pf must be a positive number"):
        block_layout.sizing(table)


def test_output_crossing_under_the_summing_node_fails_the_guard_check(tmp_path):
    text = LAYOUT.read_text()
    moved = text.replace('''    router.vwire("Metal4", OUT_X, out_y, out_pin_y)
    router.via("Metal4", OUT_X, out_pin_y)''', '''    router.via("Metal4", OUT_X, out_y)
    router.vwire("Metal5", OUT_X, out_y, out_pin_y)''')
    assert moved != text
    copy = tmp_path / "layout.py"
    copy.write_text(moved)
    spec = importlib.util.spec_from_file_location("moved_output_layout", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.OTA_LAYOUT = block_layout.OTA_LAYOUT
    built = module.layout(table=block_layout.SIZING)
    gds = tmp_path / "moved.gds"
    built.layout.write(str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    faults = guard.check(layout, layout.cell("rld_integrator"), "SUM", "VREF").faults
    # one crossing, the 0.3 um Metal5 column under the 1.64 um TopMetal1 wire
    assert [fault.split(" at ")[0] for fault in faults] == ["TopMetal1: another net on Metal5"]
    assert faults[0].endswith(" lies under SUM")
