import importlib.util
import subprocess
import sys

import klayout.db as db
import pytest

from bhiko import tech
from bhiko.devices import nmos
from bhiko.devices.base import Canvas
from bhiko.primitives.group import Group, Row, Slot, draw
from bhiko.route import Channel, Router

from conftest import ROOT

LAYOUT = ROOT / "blocks" / "rld_ota" / "layout.py"
PICTURE = ROOT / "scripts" / "layout_picture.py"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ota_layout = load(LAYOUT, "ota_layout")
layout_picture = load(PICTURE, "layout_picture")


@pytest.fixture(scope="module")
def ota_gds(tmp_path_factory):
    gds = tmp_path_factory.mktemp("ota") / "rld_ota.gds"
    subprocess.run([sys.executable, str(LAYOUT), str(gds)], cwd=ROOT, check=True, capture_output=True)
    return gds


def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((info.layer, info.datatype))
    return top.name, found, layout


# the drawn OTA

def test_every_port_is_labelled_on_metal_in_the_top_cell(ota_gds):
    name, found, _ = labels(ota_gds)
    assert name == "rld_ota"
    assert set(found) == set(ota_layout.PORTS)
    # INN rises to its own TopMetal1 pin under the channel, where the integrator's guarded summing node meets it
    for port in ota_layout.PORTS:
        metal = "TopMetal1" if port == "INN" else "Metal5"
        assert found[port] == [tech.LAYERS[f"{metal}.text"]], port


def test_no_part_keeps_a_label(ota_gds):
    _, _, layout = labels(ota_gds)
    for cell in layout.each_cell():
        if cell.name == "rld_ota":
            continue
        for index in layout.layer_indexes():
            assert not any(shape.is_text() for shape in cell.shapes(index).each()), cell.name


def test_every_schematic_net_of_a_part_has_a_track_or_stays_inside():
    lower, upper = ota_layout.parts()
    for device, nets in lower + upper:
        mapping = nets or {port: port for port in device.ports}
        for port in device.ports:
            net = mapping[port]
            assert net in ota_layout.TRACKS or net in ota_layout.LOCAL or net == "INN", (device.name, port, net)
    assert "INN" not in ota_layout.TRACKS


def test_inverting_input_routes_lie_in_the_ota_and_reach_its_pin():
    ota = ota_layout.layout()
    box = ota.cell.bbox()
    route = ota.routes["INN"]
    assert sorted(route) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    assert route["TopMetal1"][-1] == ota.terminals["INN"][1]
    for rects in route.values():
        for x1, y1, x2, y2 in rects:
            assert box.left <= x1 < x2 <= box.right and box.bottom <= y1 < y2 <= box.top
    # the pin stands under the channel, clear of its lowest track
    assert ota.terminals["INN"][1][3] < ota.terminals["VSS"][1][1]


# the channel

@pytest.fixture
def channel():
    t = tech.tech()
    canvas = Canvas("channel_case", t.grid)
    return Channel(Router(canvas, t), 0, ["A", "B"]), canvas, t


def test_drop_to_a_net_without_a_track_is_refused(channel):
    lane, _, _ = channel
    with pytest.raises(ValueError, match="net C has no track"):
        lane.drop("C", 0, 5000)


def test_net_with_two_tracks_is_refused():
    t = tech.tech()
    with pytest.raises(ValueError, match="two tracks"):
        Channel(Router(Canvas("twice", t.grid), t), 0, ["A", "A"])


@pytest.mark.parametrize("first", ["A", "B"])
def test_drops_of_two_nets_just_apart_pass_and_just_closer_are_refused(channel, first):
    lane, _, t = channel
    second = "B" if first == "A" else "A"
    pitch = lane.router.pitch
    lane.drop(first, 0, 5000)
    lane.drop(second, pitch, 5000)
    lane.check()
    lane.drop(first, 3 * pitch - t.grid, 5000)
    lane.drop(second, 2 * pitch, 5000)
    with pytest.raises(ValueError, match="less than Mn.b"):
        lane.check()


def test_drops_of_one_net_may_overlap(channel):
    lane, _, _ = channel
    lane.drop("A", 0, 5000)
    lane.drop("A", 0, -5000)
    lane.check()


def test_drops_that_pass_one_above_the_other_do_not_meet(channel):
    lane, _, _ = channel
    lane.drop("A", 0, -5000)
    lane.drop("B", 0, 5000)
    lane.check()


def test_tie_pad_is_held_apart_from_a_drop(channel):
    lane, _, t = channel
    lane.tie("A", 0, -5000)
    pad = lane.router.inner_pad
    lane.drop("B", pad // 2 + t["Mn.b"] + lane.router.half, 5000)
    lane.check()
    lane.drop("B", pad // 2 + t["Mn.b"] + lane.router.half - t.grid, 5000)
    with pytest.raises(ValueError, match="less than Mn.b"):
        lane.check()


def test_track_that_nothing_reaches_is_refused(channel):
    lane, canvas, _ = channel
    lane.drop("A", 0, 5000)
    with pytest.raises(ValueError, match="net B has a track but nothing reaches it"):
        lane.draw(canvas, 0, [], 2000)


def test_port_track_reaches_west_to_its_pin(channel):
    lane, canvas, _ = channel
    lane.drop("A", 500, 5000)
    lane.drop("B", 9000, 5000)
    lane.draw(canvas, -4000, ["A"], 2000)
    metal, rect = canvas.pins["A"]
    assert metal == "Metal5" and rect[0] == -4000 - lane.router.half and rect[2] == -2000


# rows that link a drain to the source above

def unit_rows(upper_source, shared=False):
    """Two rows of one unit between dummies, the lower unit's drain on sk and the upper's source on upper_source."""
    unit = nmos(2, 1, tie=False)
    filler = nmos(2, 1, tie=False, dummy=True)
    lower = Row([Slot("DL0", "D", filler, {"S": "VSS"}, True), Slot("L", "L", unit, {"D": "sk", "G": "G", "S": "VSS"}, True),
                 Slot("DR0", "D", filler, {"S": "VSS"}, True)], ["G", "sk"] if shared else ["G"], "rail", True)
    upper = Row([Slot("DL1", "D", filler, {"S": "VSS"}), Slot("U", "U", unit, {"D": "OUT", "G": "G", "S": upper_source}),
                 Slot("DR1", "D", filler, {"S": "VSS"})], ["G", "OUT"], "own")
    trunks = ["G", "sk"] if shared else ["G"]
    return Group("link_case", "nmos", "VSS", [lower, upper], trunks, ["OUT"], trunks + ["OUT", "VSS"])


def test_drain_joins_the_source_above_on_one_net():
    cell = draw(unit_rows("sk"), tech.tech())
    assert "XL sk G VSS VSS" in cell.spice and "XU OUT G sk VSS" in cell.spice


def test_shared_linked_drain_also_takes_its_track():
    cell = draw(unit_rows("sk", shared=True), tech.tech())
    assert "sk" in cell.terminals


def test_source_above_on_another_net_is_refused():
    with pytest.raises(ValueError, match="source of U on other meets neither the ring nor a unit below"):
        draw(unit_rows("other", shared=True), tech.tech())


def test_drain_with_no_link_and_no_track_is_refused():
    group = unit_rows("sk")
    group.rows[1].slots[1].nets["S"] = "VSS"
    with pytest.raises(ValueError, match="D of L on sk has no track in row 0"):
        draw(group, tech.tech())


# the picture

def test_picture_of_the_ota(ota_gds, tmp_path):
    out = tmp_path / "ota.png"
    width, height = layout_picture.picture(ota_gds, "rld_ota", out, 400)
    assert out.stat().st_size > 1000
    assert width > height > 0


def test_picture_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(layout_picture.PictureError, match="no GDS"):
        layout_picture.picture(tmp_path / "none.gds", "rld_ota", tmp_path / "out.png")


def test_picture_of_a_missing_cell_fails(ota_gds, tmp_path):
    with pytest.raises(layout_picture.PictureError, match="holds no cell nokit_cell"):
        layout_picture.picture(ota_gds, "nokit_cell", tmp_path / "out.png")


def test_picture_of_a_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(layout_picture.PictureError, match="not a readable GDS"):
        layout_picture.picture(garbled, "rld_ota", tmp_path / "out.png")


def test_picture_width_below_the_least_fails(ota_gds, tmp_path):
    with pytest.raises(layout_picture.PictureError, match="100 or more"):
        layout_picture.picture(ota_gds, "rld_ota", tmp_path / "out.png", 99)


def test_picture_command_fails_without_its_cell(ota_gds, tmp_path):
    result = subprocess.run([sys.executable, str(PICTURE), str(ota_gds), "nokit_cell", str(tmp_path / "out.png")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "holds no cell" in result.stderr
    assert not (tmp_path / "out.png").exists()


def line_row(sources, port):
    """One row of units between dummies, their sources joined on a line to the trunk port."""
    unit = nmos(2, 1, tie=False)
    filler = nmos(2, 1, tie=False, dummy=True)
    slots = [Slot("DL", "D", filler, {"S": "VSS"})]
    slots += [Slot(f"U{index}", f"U{index}", unit, {"D": "OUT", "G": "G", "S": source}) for index, source in enumerate(sources)]
    slots.append(Slot("DR", "D", filler, {"S": "VSS"}))
    nets = sorted(set(sources) - {"VSS"})
    return Group("line_case", "nmos", "VSS", [Row(slots, ["G", "OUT"], "line", source_port=port)], ["G"] + nets, ["OUT"],
                 ["G"] + nets + ["OUT", "VSS"])


def test_source_line_on_one_net_is_drawn():
    cell = draw(line_row(["p", "p", "VSS"], "p"), tech.tech())
    assert "p" in cell.terminals


@pytest.mark.parametrize("sources", [["p", "q"], ["q", "p"]])
def test_source_line_that_would_join_two_nets_is_refused(sources):
    with pytest.raises(ValueError, match="would join p, q to the trunk p"):
        draw(line_row(sources, "p"), tech.tech())


def test_source_line_on_another_net_than_its_trunk_is_refused():
    with pytest.raises(ValueError, match="would join q to the trunk p"):
        draw(line_row(["q", "q"], "p"), tech.tech())


def test_source_line_across_a_source_it_does_not_join_is_refused():
    with pytest.raises(ValueError, match="would cross the source of U1 on VSS"):
        draw(line_row(["p", "VSS", "p"], "p"), tech.tech())


# tracks that run only as far as they must

def metal3_area(cell):
    index = cell.layout.find_layer(*tech.LAYERS["Metal3"])
    return db.Region(cell.cell.begin_shapes_rec(index)).merged().area()


def test_trimmed_tracks_hold_less_metal_and_the_same_netlist():
    full = draw(line_row(["p", "p", "VSS", "VSS"], "p"), tech.tech())
    group = line_row(["p", "p", "VSS", "VSS"], "p")
    group.trim = True
    trimmed = draw(group, tech.tech())
    assert metal3_area(trimmed) < metal3_area(full)
    assert trimmed.spice == full.spice


def test_trimmed_track_that_reaches_nothing_is_refused():
    group = line_row(["p", "p"], "p")
    group.trim = True
    group.rows[0].tracks.append("spare")
    with pytest.raises(ValueError, match="track of spare in row 0 reaches nothing"):
        draw(group, tech.tech())


# the class-AB loop's translinear partners

def placed(device):
    """Each labelled unit of a group as label: (x, y in um, mirrored)."""
    found = {}
    for instance in device.cell.each_inst():
        if instance.prop_id:
            box = instance.bbox()
            found[instance.property(1)] = ((box.left + box.right) / 2000, (box.bottom + box.top) / 2000,
                                           instance.trans.is_mirror())
    return found


@pytest.mark.parametrize("make, control, partner", [("nmos_bank", "MNC", "MNB2_"), ("pmos_output", "MPC", "MPB2_")])
def test_class_ab_control_lies_beside_its_partner_drawn_the_same_way(make, control, partner):
    units = placed(getattr(ota_layout, make)())
    mine = units[control]
    others = [spot for name, spot in units.items() if name.startswith(partner)]
    assert len(others) == 6
    centre_x = sum(x for x, _, _ in others) / 6
    centre_y = sum(y for _, y, _ in others) / 6
    assert abs(mine[0] - centre_x) < 15 and abs(mine[1] - centre_y) < 15
    assert {mirrored for _, _, mirrored in others} == {mine[2]}
