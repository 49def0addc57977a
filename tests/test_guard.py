import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bhiko import tech as techmod
from bhiko.checks import guard as check
from bhiko.devices.base import Canvas
from bhiko.guarded_route import NAME, guarded_route
from bhiko.primitives.guard import GuardError, driven_guard
from bhiko.route import Router

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import guard_edits as edit  # noqa: E402

GRID = 5
STRING = "res_string_w1_l5_s5_d1_nw_VREF"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    out = tmp_path_factory.mktemp("guarded")
    gds, _ = guarded_route().write(out / "gds", out / "spice")
    return gds


def run(gds, net="SUM", driver="VREF", cell=NAME):
    layout, top = check.load(gds, cell)
    return check.check(layout, top, net, driver)


def faults_on(result, where):
    return [fault for fault in result.faults if fault.startswith(where)]


def test_clean_cell_passes_and_prints_the_exempt_footprints(clean):
    result = run(clean)
    assert result.passed, result.faults
    text = "\n".join(result.lines)
    for name, _ in check.EXEMPT:
        assert f"  {name}: " in text
    for metal in check.ROUTING:
        assert f"{metal}: " in text
    assert "over the VREF NWell" in text


def test_exempt_areas_agree_with_a_hand_count(clean):
    lines = run(clean).lines
    # the head's pad: three 0.16 um contacts 0.18 um apart and M1.c1 of 0.05 um each side make 0.94 um,
    # by Cnt.a and twice Cnt.d, 0.30 um
    assert any(line.startswith("Metal1: ") and line.endswith(f", {0.94 * 0.30:g} um2 exempt") for line in lines)
    # four MIM units of 10 by 10 um under the top plates
    assert any(line.startswith("TopMetal1: ") and line.endswith(", 400 um2 exempt") for line in lines)
    # the bottom plates' Metal5 straps under the top plates' TopMetal1 straps, outside the MIM
    assert any(line.startswith("TopMetal1 and Metal5: other nets under SUM: ") and "of the bottom plates" in line
               for line in lines)


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "TopMetal1"])
def test_ring_with_a_one_grid_gap_fails(clean, tmp_path, metal):
    result = run(edit.gap(clean, NAME, metal, GRID, tmp_path / "gap.gds"))
    assert faults_on(result, metal), result.lines


def test_guarded_topmetal1_without_a_ring_fails(clean, tmp_path):
    result = run(edit.no_rings(clean, NAME, "TopMetal1", tmp_path / "bare.gds"))
    assert faults_on(result, "TopMetal1: SUM")
    assert not faults_on(result, "Metal2")


def test_guard_cut_off_from_its_net_fails(clean, tmp_path):
    result = run(edit.untied(clean, NAME, STRING, tmp_path / "untied.gds"))
    for metal in check.ROUTING:
        assert faults_on(result, metal + ":"), metal


def test_guard_on_another_net_than_the_driver_fails(clean):
    result = run(clean, driver="VSS")
    assert faults_on(result, "Metal2: SUM at")
    assert faults_on(result, "rppd: SUM")


def test_guarded_rppd_not_over_the_nwell_fails(clean, tmp_path):
    result = run(edit.without_layer(clean, NAME, STRING, "NWell", tmp_path / "well.gds"))
    assert faults_on(result, "rppd: SUM")
    assert not faults_on(result, "Metal")


def test_net_shorted_to_its_guard_fails(clean, tmp_path):
    layout, top = check.load(clean, NAME)
    text = next(shape for shape in top.shapes(layout.layer(*techmod.LAYERS["Metal2.text"])).each()
                if shape.text_string == "SUM")
    x, y = text.text_pos.x, text.text_pos.y
    shorted = edit.metal_box(clean, NAME, "Metal2", (x - 150, y - 150, x + 150, y + 700), tmp_path / "short.gds")
    assert run(shorted).faults == ["SUM and VREF are one net"]


def test_string_ring_holding_other_nets_is_no_guard(clean, tmp_path):
    head, _ = edit.via_head(clean, NAME)
    past = edit.metal_box(clean, NAME, "Metal1", (head.left, head.bottom - GRID, head.right, head.top),
                          tmp_path / "past.gds")
    assert faults_on(run(past), "Metal1: the VREF ring around SUM")


def test_one_ring_round_the_whole_cell_is_no_guard(clean, tmp_path):
    framed = edit.outer_ring(clean, NAME, "Metal2", tmp_path / "framed.gds")
    result = run(framed)
    assert faults_on(result, "Metal2: the VREF ring around SUM")
    assert not faults_on(result, "Metal2: SUM at")


def test_guarded_rppd_body_off_the_nwell_fails(clean, tmp_path):
    head, bodies = edit.via_head(clean, NAME)
    body = next(polygon.bbox() for polygon in bodies.each()
                if polygon.bbox().top == head.bottom and polygon.bbox().left == head.left)
    holed = edit.well_hole(clean, NAME, STRING, (body.left - 100, body.bottom + 500, body.right + 100, body.top - 500),
                           tmp_path / "holed.gds")
    result = run(holed)
    assert faults_on(result, "rppd: SUM")
    assert not faults_on(result, "Metal")


def test_metal1_inside_the_rppd_head_is_exempt_and_a_grid_past_it_is_not(clean, tmp_path):
    # with the string's own VREF ring opened, only the exemption spares the head's Metal1
    opened = edit.gap(clean, NAME, "Metal1", GRID, tmp_path / "open.gds", part=STRING)
    head, bodies = edit.via_head(opened, NAME)
    assert not (bodies & db.Region(head.moved(0, -GRID))).is_empty(), "the body must lie under the head"
    assert run(opened).passed
    inside = edit.metal_box(opened, NAME, "Metal1", (head.left, head.bottom, head.right, head.top), tmp_path / "in.gds")
    assert run(inside).passed
    past = edit.metal_box(opened, NAME, "Metal1", (head.left, head.bottom - GRID, head.right, head.top),
                          tmp_path / "past.gds")
    assert faults_on(run(past), "Metal1: SUM")


def gate_box(gds):
    layout, top = check.load(gds, NAME)
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*techmod.LAYERS[name])))
    gates = (region("GatPoly") & region("Activ")).merged()
    assert gates.count() == 1, "the cell holds one transistor"
    return gates.bbox()


def poly_boxes(gds, boxes, out):
    for box in boxes:
        gds = edit.metal_box(gds, NAME, "GatPoly", box, out)
    return gds


def test_poly_route_of_the_guarded_net_fails(clean, tmp_path):
    gate = gate_box(clean)
    # down from the gate's end, across under the source bus and 5 um up beside the transistor
    route = [(gate.left - 1740, gate.bottom - 480, gate.right, gate.bottom - 100),
             (gate.left - 1740, gate.bottom - 480, gate.left - 1540, gate.bottom + 4520)]
    result = run(poly_boxes(clean, route, tmp_path / "route.gds"))
    assert faults_on(result, "poly: SUM at"), result.lines
    assert "more than 1 um from its gate" in faults_on(result, "poly: SUM at")[0]
    assert faults_on(result, "poly") == result.faults


def test_gate_end_of_the_guarded_net_passes_to_1_um_and_fails_a_grid_past(clean, tmp_path):
    gate = gate_box(clean)
    inside = poly_boxes(clean, [(gate.left, gate.bottom - 1000, gate.right, gate.bottom)], tmp_path / "in.gds")
    assert run(inside).passed
    past = poly_boxes(clean, [(gate.left, gate.bottom - 1000 - GRID, gate.right, gate.bottom)], tmp_path / "past.gds")
    assert faults_on(run(past), "poly: SUM at")


def test_gate_bar_with_its_metal1_ring_opened_fails(clean, tmp_path):
    # the bar lies 1 um above the diffusion, so only the closed ring round its strap guards it
    opened = edit.gap(clean, NAME, "Metal1", GRID, tmp_path / "open.gds")
    result = run(opened)
    assert faults_on(result, "poly: SUM at"), result.lines


def test_missing_label_fails(clean, tmp_path):
    with pytest.raises(check.GuardCheckError, match="no label SUM"):
        run(edit.relabelled(clean, NAME, "SUM", tmp_path / "nolabel.gds"))
    with pytest.raises(check.GuardCheckError, match="no label VREF"):
        run(edit.relabelled(clean, NAME, "VREF", tmp_path / "nodriver.gds"))


def test_label_with_no_shapes_under_it_fails(clean, tmp_path):
    moved = edit.relabelled(clean, NAME, "SUM", tmp_path / "moved.gds", to=(-50000, -50000))
    with pytest.raises(check.GuardCheckError, match="label SUM lies on no shape"):
        run(moved)


def test_same_net_for_both_labels_is_refused(clean):
    with pytest.raises(check.GuardCheckError, match="both SUM"):
        run(clean, driver="SUM")
    with pytest.raises(check.GuardCheckError, match="both SUM"):
        run(clean, driver="sum")


def test_labels_are_matched_without_case_as_lvs_does(clean):
    assert run(clean, net="sum", driver="vref").passed


def test_missing_and_garbled_gds_fail(tmp_path, clean):
    with pytest.raises(check.GuardCheckError, match="no GDS at"):
        check.load(tmp_path / "absent.gds", NAME)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(check.GuardCheckError, match="cannot read"):
        check.load(garbled, NAME)
    with pytest.raises(check.GuardCheckError, match="no cell nocell"):
        check.load(clean, "nocell")


def test_command_exits_by_verdict(clean, tmp_path, capsys):
    assert check.main(["guard", str(clean), NAME, "SUM", "VREF"]) == 0
    assert capsys.readouterr().out.rstrip().endswith("GUARD PASS")
    gap = edit.gap(clean, NAME, "Metal2", GRID, tmp_path / "gap.gds")
    assert check.main(["guard", str(gap), NAME, "SUM", "VREF"]) == 1
    assert "GUARD FAIL" in capsys.readouterr().out
    assert check.main(["guard", str(tmp_path / "absent.gds"), NAME, "SUM", "VREF"]) == 1
    assert "GUARD ERROR" in capsys.readouterr().out
    assert check.main(["guard", str(clean)]) == 2


# the primitive on its own: a Metal2 wire, and a driver box that the guard's band reaches

def small(driver_box, obstacle=None, keepout=None, pad=None):
    t = techmod.tech()
    canvas = Canvas("small", t.grid)
    router = Router(canvas, t)
    wire = router.hwire("Metal2", 0, 0, 20000)
    route = [wire] + ([canvas.box("Metal2", *pad)] if pad else [])
    if obstacle:
        canvas.box("Metal2", *obstacle)
    canvas.box("Metal2", *driver_box)
    guard = driven_guard(canvas, t, {"Metal2": route}, {"Metal2": [driver_box]}, keepout)
    canvas.pin("Metal2", "SUM", wire)
    canvas.pin("Metal2", "VREF", driver_box)
    return canvas, guard


def test_small_guard_passes_the_check(tmp_path):
    canvas, guard = small((0, 600, 2000, 2000))
    assert set(guard) == {"Metal2"}
    gds = tmp_path / "small.gds"
    canvas.layout.write(str(gds))
    assert run(gds, cell="small").passed


@pytest.mark.parametrize("metal, side", [("Metal1", "under"), ("Metal3", "over")])
def test_another_net_crossing_the_guarded_net_fails_by_one_grid_and_passes_touching(tmp_path, metal, side):
    canvas, _ = small((0, 600, 2000, 2000))
    canvas.box(metal, 10000, -3000, 10300, -150 + GRID)
    gds = tmp_path / "crossing.gds"
    canvas.layout.write(str(gds))
    result = run(gds, cell="small")
    assert result.faults == [f"Metal2: another net on {metal} at (10, -0.15) to (10.3, -0.145) um lies {side} SUM"]

    canvas, _ = small((0, 600, 2000, 2000))
    canvas.box(metal, 10000, -3000, 10300, -150)
    canvas.layout.write(str(gds))
    assert run(gds, cell="small").passed


def test_guard_out_of_reach_of_its_driver_is_refused():
    with pytest.raises(GuardError, match="reaches no driver shape"):
        small((0, 5000, 2000, 6000))


def test_guard_cut_open_by_another_net_is_refused():
    with pytest.raises(GuardError, match=re.escape("open around the route at (-0.15, -0.15) um, where a shape that is "
                                                   "neither the route nor a driver, (10, 0.4) to (10.3, 3) um, cuts "
                                                   "its band") + ".*move it 0.9 um or more from the route"):
        small((0, 600, 2000, 2000), obstacle=(10000, 400, 10300, 3000))


def test_guard_cut_open_by_a_keepout_is_refused():
    with pytest.raises(GuardError, match=re.escape("open around the route at (-0.15, -0.15) um, where the keep-out "
                                                   "(10, 0.4) to (10.3, 3) um cuts its band")):
        small((0, 600, 2000, 2000), keepout={"Metal2": [(10000, 400, 10300, 3000)]})


@pytest.mark.parametrize("obstacle_y, keepout_y, named", [(400, 600, "a shape that is neither"),
                                                          (600, 400, "the keep-out")])
def test_guard_open_names_the_nearer_of_a_shape_and_a_keepout(obstacle_y, keepout_y, named):
    with pytest.raises(GuardError, match=f"where {named}"):
        small((0, 600, 2000, 2000), obstacle=(10000, obstacle_y, 10300, 3000),
              keepout={"Metal2": [(14000, keepout_y, 14300, 3000)]})


def test_guard_open_by_wide_metal_asks_for_the_wide_space():
    t = techmod.tech()
    reach = (300 + 300 + t["Mn.f"]) / 1000
    with pytest.raises(GuardError, match=re.escape(f"move it {reach:g} um or more")):
        small((0, 600, 2000, 2000), obstacle=(4000, 400, 16000, 12000))


def test_driver_touching_the_route_is_refused():
    with pytest.raises(GuardError, match="driver touches the route on Metal2"):
        small((5000, -100, 7000, 1500))


def test_guard_keeps_the_wide_spacing_from_wide_metal():
    t = techmod.tech()
    obstacle = (4000, -14000, 16000, -1300)
    canvas, guard = small((0, 600, 2000, 2000), obstacle=obstacle)
    near = guard["Metal2"] & db.Region(db.Box(*obstacle)).sized(t["Mn.f"] - GRID)
    assert near.is_empty()
    assert not (guard["Metal2"] & db.Region(db.Box(*obstacle)).sized(t["Mn.f"] + 300)).is_empty()


def test_guard_keeps_the_wide_spacing_from_a_wide_pad_of_its_route():
    t = techmod.tech()
    pad = (6000, -12000, 18000, 150)
    canvas, guard = small((0, 600, 2000, 2000), pad=pad)
    assert (guard["Metal2"] & db.Region(db.Box(*pad)).sized(t["Mn.f"] - GRID)).is_empty()


@pytest.mark.parametrize("route, driver, message", [
    ({}, {"Metal2": [(0, 0, 1, 1)]}, "no shapes to guard"),
    ({"Metal2": [(0, 0, 300, 300)]}, {}, "no driver shape"),
    ({"Metal9": [(0, 0, 300, 300)]}, {"Metal2": [(0, 0, 1, 1)]}, "Metal9"),
])
def test_guard_requests_without_a_route_or_driver_are_refused(route, driver, message):
    t = techmod.tech()
    with pytest.raises(GuardError, match=message):
        driven_guard(Canvas("bad", t.grid), t, route, driver)


# cells of the fresh review of the guard check's next-metal rule (findings 119 to 123)
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import guard_probes as probes  # noqa: E402


def passes(built):
    layout, top = built
    return check.check(layout, top, "SUM", "VREF").passed


def test_a_strap_across_the_guarded_net_in_the_top_cell_fails():
    assert not passes(probes.part_strap("top"))


@pytest.mark.xfail(strict=True, reason="listed miss: a crossing that one placed part draws on both sides is spared "
                                       "whatever its net (finding 119)")
def test_a_part_that_draws_vdd_across_the_guarded_net_fails():
    assert not passes(probes.part_strap("part"))


@pytest.mark.parametrize("gap", [0, 5])
def test_the_bottom_plates_net_beyond_its_plate_fails_joined_or_apart(gap):
    assert not passes(probes.plate_net(gap))


@pytest.mark.xfail(strict=True, reason="listed miss: another capacitor whose bottom plate is the driving net is "
                                       "not seen under the guarded net (finding 121)")
def test_another_capacitor_under_the_guarded_net_fails():
    assert not passes(probes.foreign_mim())


@pytest.mark.xfail(strict=True, reason="listed miss: GatPoly of another net is not the layer below Metal1 "
                                       "(finding 122)")
def test_another_nets_poly_under_the_guarded_net_fails():
    assert not passes(probes.foreign_poly())


@pytest.mark.xfail(strict=True, reason="listed miss: the guarded net is not checked on Activ (finding 123)")
def test_the_guarded_net_on_diffusion_outside_the_ring_fails():
    assert not passes(probes.sum_on_activ())


def test_another_net_two_metals_away_passes_as_the_rule_is_written():
    # the rule looks at the next metal only, so Metal2 between them is taken as a shield that is not there
    assert passes(probes.two_metals_up())
