import math
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bhiko import spice, tech
from bhiko.cells import MIRRORS, PAIRS, REQUESTS
from bhiko.checks import matching
from bhiko.devices import RangeError, RequestError, nmos
from bhiko.devices.ring import RingError, check_closed, check_reach
from bhiko.devices.base import Canvas
from bhiko.primitives import cascode_mirror, pair
from bhiko.primitives.guard import driven_guard
from bhiko.primitives.placement import PlacementError, check, pair_pattern, symmetric_row

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import layout_edits  # noqa: E402
import ring_cases  # noqa: E402

INPUT_PAIR = "pair_nmos_w100_l10_f1_s4_u10_r4"
LOAD_PAIR = "pair_pmos_w80_l10_f1_s8_u8_r4_ts"
SMALL_PAIR = "pair_pmos_w4_l1_f1_s1_u2_r1"
MIRROR_1TO5 = "mirror_nmos_w2_l10_s2_cas_w2_l10_s1_1to5_u2"
GENERATORS = {"pair": pair, "mirror": cascode_mirror}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every pair and mirror cell of the build, written to a scratch folder."""
    folder = tmp_path_factory.mktemp("primitives")
    cells = {}
    for kind, request in PAIRS + MIRRORS:
        device = GENERATORS[kind](**request)
        gds, _ = device.write(folder, folder)
        cells[device.name] = (device, gds)
    return cells


def spread(lines):
    return [line.split() for line in lines]


# placement patterns

@pytest.mark.parametrize("pattern", [
    [list("DABBAD")],
    [list("DABABAD"), list("DBABABD"), list("DBABABD"), list("DABABAD")],
    [list("DABBAD"), list("DBAABD")],
    [list("DOOIOOOOOOIOOD")],
])
def test_common_centroid_patterns_pass(pattern):
    check(pattern)


@pytest.mark.parametrize("pattern, message", [
    ([list("DAABBD")], "not common-centroid: A at \\(1.5, 0\\), B at \\(3.5, 0\\)"),
    ([list("DBBAAD")], "not common-centroid: A at \\(3.5, 0\\), B at \\(1.5, 0\\)"),
    ([list("ABBA")], "A in row 0 column 0 has no neighbour on its left"),
    ([list("DABBA")], "A in row 0 column 4 has no neighbour on its right"),
    # a plain checkerboard of four rows of five leaves A below the middle
    ([list("DABABAD"), list("DBABABD"), list("DABABAD"), list("DBABABD")], "not common-centroid"),
])
def test_patterns_that_are_not_common_centroid_are_reported(pattern, message):
    with pytest.raises(PlacementError, match=message):
        check(pattern)


@pytest.mark.parametrize("pattern, message", [
    ([], "non-empty list of rows"),
    ("DABBAD", "non-empty list of rows"),
    ([[]], "non-empty list of labels"),
    ([["D", 1, "D"]], "non-empty list of labels"),
    ([list("DABBAD"), list("DABD")], "unequal length"),
    ([list("DAAD")], "two labels"),
])
def test_garbled_pattern_is_refused(pattern, message):
    with pytest.raises(PlacementError, match=message):
        check(pattern)


@pytest.mark.parametrize("per_side, rows", [(2, 1), (10, 4), (8, 4), (6, 3)])
def test_pair_patterns_are_built(per_side, rows):
    pattern = pair_pattern(per_side, rows)
    assert len(pattern) == rows
    assert all(row[0] == row[-1] == "D" for row in pattern)


@pytest.mark.parametrize("per_side, rows, message", [
    (3, 1, "only one label may have an odd count"),
    (5, 2, "2 rows of 5 give A 6 units and B 4, not 5 each"),
    (3, 2, "2 rows of 3 give A 4 units and B 2, not 3 each"),
    (1, 2, "2 rows of 1 give A 2 units and B 0, not 1 each"),
    (10, 3, "do not fill 3 equal rows"),
    (0, 1, "at least 1"),
    (2, 1.0, "whole number"),
    (501, 1, "1002 units are more than the 1000"),
])
def test_pair_patterns_out_of_reach_are_refused(per_side, rows, message):
    with pytest.raises(PlacementError, match=message):
        pair_pattern(per_side, rows)


def test_most_units_just_inside_is_built_as_a_pattern():
    assert len(pair_pattern(500, 1)[0]) == 1002
    assert len(symmetric_row([2, 998], ["I", "O"])) == 1000
    with pytest.raises(PlacementError, match="1002 units are more than"):
        symmetric_row([2, 1000], ["I", "O"])


def test_symmetric_row_takes_one_odd_count_in_the_middle():
    assert symmetric_row([1, 2], ["I", "O"]) == ["O", "I", "O"]
    with pytest.raises(PlacementError, match="only one label"):
        symmetric_row([1, 5], ["I", "O"])


# the pair

def test_aabb_pair_is_refused_as_not_common_centroid():
    with pytest.raises(RangeError, match=r"common-centroid: pattern = \['AABB'\] with its dummies at both ends is not common-centroid"):
        pair("nmos", 4, 1, units=2, pattern=["AABB"])


def test_given_pattern_is_a_built_cell():
    assert ("pair", dict(kind="nmos", w=4, l=1, units=4, pattern=["ABBA", "BAAB"])) in REQUESTS


# Each limit of the pair with its case just inside (a built cell, or a request that draws) and just past.
def test_stub_pitch_just_inside_is_a_built_cell_and_just_past_is_refused():
    assert ("pair", dict(kind="nmos", w=1, l=0.47, units=2)) in REQUESTS
    assert ("mirror", dict(kind="nmos", w=1, l=0.47, outputs=(1,), units=2)) in REQUESTS
    with pytest.raises(RangeError, match="stub pitch: .* 0.505 um apart, less than 0.51 um"):
        pair("nmos", 1, 0.465, units=2)
    with pytest.raises(RangeError, match="stub pitch: .* 0.505 um apart"):
        pair("nmos", 2, 0.465, units=2, fingers=2)
    with pytest.raises(RangeError, match="stub pitch"):
        cascode_mirror("nmos", 1, 0.465, units=2)


def test_units_of_two_fingers_are_a_built_cell():
    # the middle of a two-finger strap lies over the drain column, so the gate leaves from its end
    assert ("pair", dict(kind="pmos", w=8, l=0.5, units=2, fingers=2, stack=2)) in REQUESTS


@pytest.mark.parametrize("request_, rule", [
    (dict(kind="nmos", w=6, l=1, units=3), "common-centroid"),
    (dict(kind="nmos", w=20, l=1, units=10, rows=3), "common-centroid"),
    (dict(kind="nmos", w=20, l=1, units=10, rows=2), None),
    (dict(kind="nmos", w=1.005, l=1, units=2), "grid"),
    (dict(kind="nmos", w=1.01, l=1, units=2), None),
    (dict(kind="nmos", w=4, l=1, units=0), "units"),
    (dict(kind="nmos", w=4, l=1, units=2, rows=0), "rows"),
])
def test_pair_limits(request_, rule):
    if rule is None:
        assert pair(**request_).name.startswith("pair_")
    else:
        with pytest.raises(RangeError, match=re.escape(rule)):
            pair(**request_)


@pytest.mark.parametrize("request_, error, message", [
    (dict(kind="cmos", w=4, l=1, units=2), RequestError, "kind must be nmos or pmos"),
    (dict(kind="nmos", w=math.inf, l=1, units=2), RequestError, "w = inf is not a finite length"),
    (dict(kind="nmos", w=4, l=math.nan, units=2), RequestError, "l = nan is not a finite length"),
    (dict(kind="nmos", w=4, l=1, units=math.inf), RequestError, "units must be a whole number"),
    (dict(kind="nmos", w=4, l=1, units=2, rows=math.nan), RequestError, "rows must be a whole number"),
    (dict(kind="nmos", w=4, l=1, units=2, stack=math.inf), RequestError, "stack must be a whole number"),
    (dict(kind="nmos", w=4, l=1, units=2, fingers=2.0), RequestError, "fingers must be a whole number"),
    (dict(kind="nmos", w=4, l=1, units=2, ring="yes"), RequestError, "ring must be True or False"),
    (dict(kind="nmos", w=4, l=1, units=2, tie_source=1), RequestError, "tie_source must be True or False"),
    (dict(kind="nmos", w=4, l=1, units=2, pattern="ABBA"), RequestError, "pattern must be a non-empty list of strings"),
    (dict(kind="nmos", w=4, l=1, units=2, pattern=[]), RequestError, "pattern must be a non-empty list of strings"),
    (dict(kind="nmos", w=4, l=1, units=2, pattern=["AXBA"]), RequestError, "only A and B"),
    (dict(kind="nmos", w=4, l=1, units=2, pattern=["ABBA", "AB"]), RangeError, "unequal length"),
    (dict(kind="nmos", w=4, l=1, units=2, m=2), RequestError, "unknown parameter"),
    (dict(kind="nmos", w=4, l=1, units=2, name="a pair"), RequestError, "identifier"),
    (dict(kind="nmos", w=4, l=1, units=2, name="paar_\u00fc"), RequestError, "not a plain ASCII identifier"),
    (dict(kind="nmos", w=4, l=1, units=2, name="p" * 101), RequestError, "101 characters is longer than 100"),
    (dict(kind=["nmos"], w=4, l=1, units=2), RequestError, "kind must be nmos or pmos"),
    (dict(kind="nmos", w=4, l=1, units=2, rows=2, pattern=["ABBA"]), RequestError, "rows or a pattern, not both"),
    (dict(kind="nmos", w=1e-300, l=1, units=2), RangeError, "less than one 5 nm grid step"),
    (dict(kind="pmos", w=40, l=10, units=4, fingers=3), RangeError, "a unit of w/units = 10 um does not split into 3"),
    (dict(kind="nmos", w=2000, l=1, units=1000), RangeError, "units = 1000 a side make 2000 units, more than the 1000"),
    (dict(kind="nmos", w=4, l=1, units=2, pattern=["AB" * 300, "BA" * 300]), RangeError, "at most 1000 units"),
])
def test_garbled_pair_request_is_refused(request_, error, message):
    with pytest.raises(error, match=message):
        pair(**request_)


def test_input_pair_lists_every_unit_and_dummy_as_its_own_instance(built):
    device, _ = built[INPUT_PAIR]
    assert " m=" not in device.spice
    instances = spread(device.devices)
    units = [line for line in instances if line[-1] == "nmos_w10_l10_f1_s4_notie"]
    dummies = [line for line in instances if line[-1] == "nmos_w10_l10_f1_s4_dummy_notie"]
    assert sorted(line[1:5] for line in units) == sorted([["DA", "GA", "S", "VSS"]] * 10 + [["DB", "GB", "S", "VSS"]] * 10)
    assert [line[1:3] for line in dummies] == [["VSS", "VSS"]] * 8
    assert len({line[0] for line in instances}) == len(instances)
    unit = next(part for part in device.parts if part.name == "nmos_w10_l10_f1_s4_notie")
    assert len(unit.devices) == 4 and all("w=10u l=10u ng=1" in line for line in unit.devices)
    assert device.spice.count(".subckt nmos_w10_l10_f1_s4_notie ") == 1


def test_load_pair_ties_its_sources_to_the_ring(built):
    device, _ = built[LOAD_PAIR]
    assert device.ports == ["DA", "DB", "GA", "GB", "VDD"]
    units = [line for line in spread(device.devices) if line[-1] == "pmos_w10_l10_f1_s8_notie"]
    assert len(units) == 16 and {line[3] for line in units} == {"VDD"}


@pytest.mark.parametrize("cell", [INPUT_PAIR, LOAD_PAIR, SMALL_PAIR, "pair_nmos_w4_l1_f1_s1_u4_ABBA_BAAB"])
def test_built_pair_is_common_centroid_and_routed_alike(built, cell):
    _, gds = built[cell]
    grid = tech.tech().grid
    means = matching.placed_centroids(gds, cell, grid)
    assert set(means) == {"A", "B"}
    matching.check_equal(gds, cell, [("GA", "GB"), ("DA", "DB")], grid)


def test_input_pair_is_placed_as_planned(built):
    _, gds = built[INPUT_PAIR]
    pattern, _ = matching.placed_pattern(gds, INPUT_PAIR)
    assert ["".join(row) for row in pattern] == ["DABABAD", "DBABABD", "DBABABD", "DABABAD"]


# the routed-length measure, each limit with its case just inside and just past

@pytest.mark.parametrize("extra, equal", [(5, True), (10, False)])
def test_longer_trunk_within_one_grid_step_passes(built, tmp_path, extra, equal):
    _, gds = built[SMALL_PAIR]
    changed = layout_edits.longer_trunk(gds, SMALL_PAIR, "GB", extra, tmp_path / "changed.gds")
    if equal:
        matching.check_equal(changed, SMALL_PAIR, [("GA", "GB")], 5)
    else:
        with pytest.raises(matching.MatchError, match="Metal4: GA 8.42 um, GB 8.43 um"):
            matching.check_equal(changed, SMALL_PAIR, [("GA", "GB")], 5)


def test_extra_cut_is_reported(built, tmp_path):
    _, gds = built[SMALL_PAIR]
    changed = layout_edits.extra_cut(gds, SMALL_PAIR, "DB", tmp_path / "changed.gds")
    with pytest.raises(matching.MatchError, match="Via3: DA 1 cuts, DB 2 cuts"):
        matching.check_equal(changed, SMALL_PAIR, [("DA", "DB")], 5)


def test_differences_come_largest_first_in_both_orders():
    short = matching.Routed("GA", {"Metal1": 100, "Metal2": 200, "Metal3": 300, "Metal4": 400},
                            dict.fromkeys(matching.CUTS, 1))
    long = matching.Routed("GB", {"Metal1": 100, "Metal2": 250, "Metal3": 400, "Metal4": 400},
                           dict.fromkeys(matching.CUTS, 1))
    for first, second in ((short, long), (long, short)):
        notes = matching.differences(first, second, 5)
        assert [note.split(":")[0] for note in notes] == ["Metal3", "Metal2"]


def test_routed_measure_refuses_what_it_cannot_read(built, tmp_path):
    _, gds = built[SMALL_PAIR]
    with pytest.raises(matching.LayoutError, match="no GDS"):
        matching.routed(tmp_path / "missing.gds", SMALL_PAIR, "GA")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(matching.LayoutError, match="cannot read"):
        matching.routed(garbled, SMALL_PAIR, "GA")
    with pytest.raises(matching.LayoutError, match="has no cell nocell"):
        matching.routed(gds, "nocell", "GA")
    with pytest.raises(matching.LayoutError, match="no label GC"):
        matching.routed(gds, SMALL_PAIR, "GC")


def test_label_with_no_metal_under_it_is_refused(built, tmp_path):
    _, gds = built[SMALL_PAIR]
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(SMALL_PAIR)
    cell.shapes(layout.layer(*tech.LAYERS["Metal3.text"])).insert(db.Text("GX", db.Trans(-900000, 0)))
    out = tmp_path / "loose_label.gds"
    layout.write(str(out))
    with pytest.raises(matching.LayoutError, match="the label GX has no Metal3 under it"):
        matching.routed(out, SMALL_PAIR, "GX")


# centroid of the built units, with a case just inside and just past the grid

@pytest.mark.parametrize("dx, centred", [(10, True), (15, False)])
def test_moved_unit_shifts_its_side(built, tmp_path, dx, centred):
    _, gds = built[SMALL_PAIR]
    changed = layout_edits.moved_unit(gds, SMALL_PAIR, "A", dx, tmp_path / "moved.gds")
    if centred:
        matching.placed_centroids(changed, SMALL_PAIR, 5)
    else:
        with pytest.raises(matching.MatchError, match="do not centre on one point"):
            matching.placed_centroids(changed, SMALL_PAIR, 5)


def test_built_pair_relabelled_aabb_is_not_common_centroid(built, tmp_path):
    _, gds = built[SMALL_PAIR]
    changed = layout_edits.relabelled(gds, SMALL_PAIR, list("DAABBD"), tmp_path / "aabb.gds")
    with pytest.raises(PlacementError, match="not common-centroid"):
        matching.placed_centroids(changed, SMALL_PAIR, 5)


# guard rings

def test_whole_ring_is_closed():
    ring, bands = ring_cases.ring()
    check_closed(ring.taps, bands)


@pytest.mark.parametrize("where", ["bottom", "left", "upper_left"])
def test_ring_with_a_gap_of_one_grid_step_is_open(where):
    ring, bands = ring_cases.ring()
    with pytest.raises(RingError, match="the ring is open"):
        check_closed(ring_cases.cut(ring.taps, where, tech.tech().grid), bands)


def test_ring_check_refuses_no_shapes():
    with pytest.raises(RingError, match="no shapes"):
        check_closed([], [(0, 0, 1, 1)])


@pytest.mark.parametrize("kind, rule", [("ptap", "LU.b"), ("ntap", "LU.a")])
def test_reach_just_inside_and_just_past(kind, rule):
    ring, _ = ring_cases.ring(kind, rails=False)
    x1, y1, x2, y2 = ring.outer
    limit = tech.tech()[rule]
    # a diffusion far outside on the right, its far edge exactly at the limit, then one grid step past it
    check_reach(tech.tech(), ring, [(x2, y1, x2 + limit, y1 + 1000)])
    with pytest.raises(RangeError, match=f"{rule}: diffusion .* more than 20 um from the tap ring"):
        check_reach(tech.tech(), ring, [(x2, y1, x2 + limit + tech.tech().grid, y1 + 1000)])
    with pytest.raises(RingError, match="no diffusion"):
        check_reach(tech.tech(), ring, [])


@pytest.mark.parametrize("cell", [INPUT_PAIR, LOAD_PAIR, SMALL_PAIR, MIRROR_1TO5])
def test_built_ring_closes_around_every_unit(built, cell):
    _, gds = built[cell]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    activ = layout.layer(*tech.LAYERS["Activ"])
    # the ring is the top cell's own diffusion, the units' is in their instances
    taps = [shape.bbox() for shape in top.shapes(activ).each()]
    units = [layout.cell(instance.cell_index).bbox(activ).transformed(instance.trans) for instance in top.each_inst()]
    assert len(units) >= 6
    check_closed([(b.left, b.bottom, b.right, b.top) for b in taps], [(b.left, b.bottom, b.right, b.top) for b in units])


def test_unringed_primitives_draw():
    # parts for a larger cell that brings the ring, so signoff cannot judge them alone
    assert pair("nmos", 4, 1, units=2, ring=False).name.endswith("_noring")
    assert cascode_mirror("nmos", 2, 2, ring=False).name.endswith("_noring")


# the mirror

def test_mirror_1to5_has_two_input_and_ten_output_columns(built):
    device, _ = built[MIRROR_1TO5]
    instances = spread(device.devices)
    mirror = [line for line in instances if line[-1] == "nmos_w2_l10_f1_s2_notie"]
    cascode = [line for line in instances if line[-1] == "nmos_w2_l10_f1_notie"]
    assert sorted(line[2] for line in mirror) == ["IN"] * 12
    assert sorted(line[1] for line in cascode) == ["IN"] * 2 + ["OUT"] * 10
    # each column's middle node joins its mirror drain to its cascode source and nothing else
    middles = {line[1] for line in mirror}
    assert middles == {line[3] for line in cascode} and len(middles) == 12
    assert device.ports == ["IN", "OUT", "VC", "VSS"]
    assert " m=" not in device.spice


@pytest.mark.parametrize("request_, error, message", [
    (dict(kind="nmos", w=2, l=2, outputs=(5,), units=1), RangeError, "common-centroid"),
    (dict(kind="nmos", w=2, l=2, outputs=()), RequestError, "non-empty list of ratios"),
    (dict(kind="nmos", w=2, l=2, outputs="5"), RequestError, "non-empty list of ratios"),
    (dict(kind="nmos", w=2, l=2, outputs=(0,)), RangeError, r"outputs\[0\] = 0 is below the minimum of 1"),
    (dict(kind="nmos", w=2, l=2, outputs=(2.5,)), RequestError, r"outputs\[0\] must be a whole number"),
    (dict(kind="nmos", w=2, l=2, units=0), RangeError, "units = 0 is below the minimum of 1"),
    (dict(kind="nmos", w=2, l=2, units=math.nan), RequestError, "units must be a whole number"),
    (dict(kind="nmos", w=2, l=2, cascode_l=math.inf), RequestError, "cascode_l = inf is not a finite length"),
    (dict(kind="nmos", w=math.nan, l=2), RequestError, "w = nan is not a finite length"),
    (dict(kind="nmos", w=2, l=2, cascode_stack=math.inf), RequestError, "cascode_stack must be a whole number"),
    (dict(kind="xmos", w=2, l=2), RequestError, "kind must be nmos or pmos"),
    (dict(kind="nmos", w=2, l=2, ring=None), RequestError, "ring must be True or False"),
    (dict(kind="nmos", w=2, l=2, ratio=5), RequestError, "unknown parameter"),
    (dict(kind=["nmos"], w=2, l=2), RequestError, "kind must be nmos or pmos"),
    (dict(kind="nmos", w=2, l=2, cascode_stack=2.0), RequestError, "cascode_stack must be a whole number"),
    (dict(kind="nmos", w=2, l=2, cascode_l=10.005), RangeError, "nmos_maxL: cascode_l = 10.005 um is above the maximum of 10 um"),
    (dict(kind="nmos", w=2, l=2, outputs=(10 ** 6,)), RangeError, "more than the 1000"),
    (dict(kind="nmos", w=2, l=2, units=10 ** 18), RangeError, "more than the 1000"),
    (dict(kind="nmos", w=2, l=2, outputs=(1,) * 200), RequestError, "outputs adds 399 characters to the cell name"),
])
def test_garbled_mirror_request_is_refused(request_, error, message):
    with pytest.raises(error, match=message):
        cascode_mirror(**request_)


def test_dummy_device_ties_every_gate_and_diffusion_to_its_source():
    device = nmos(2, 0.5, fingers=2, stack=3, dummy=True)
    assert device.ports == ["S", "B"]
    lines = spread(device.devices)
    assert len(lines) == 6
    ends = [(line[1], line[2], line[3]) for line in lines]
    assert all(gate == "S" for _, gate, _ in ends)
    assert {"S"} <= {net for drain, _, source in ends for net in (drain, source)}


# the mirror in ngspice, each figure of doc/runs/mirror_ratio.py against a hand figure or a second run

@pytest.mark.parametrize("cell, ratio", [("mirror_nmos_w2_l10_s2_cas_w2_l10_s1_1to1_u2", 1),
                                         (MIRROR_1TO5, 5)])
def test_mirror_ratio_is_its_unit_count_ratio(built, cell, ratio):
    device, _ = built[cell]
    found = spice.mirror_out(device, "tt", 27, vc=0.4, vout=0.6, amps=100e-9)
    assert found["iout"] / 100e-9 == pytest.approx(ratio, rel=0.02)


def test_mirror_input_voltage_is_one_diode_unit_at_half_the_input(built):
    device, _ = built[MIRROR_1TO5]
    unit = nmos(2, 10, stack=2, tie=False)
    deck = f"""* one mirror unit as a diode
.lib cornerMOSlv.lib mos_tt
{unit.spice}
I1 0 g 50n
X1 g g 0 0 {unit.name}
.control
set num_threads=1
op
let vgs = v(g)
print vgs
.endc
.end
"""
    alone = spice.values(spice.run(deck), ["vgs"])["vgs"]
    assert spice.mirror_out(device, "tt", 27)["vin"] == pytest.approx(alone, abs=0.002)


def test_mirror_output_resistance_agrees_with_the_dc_slope(built):
    device, _ = built[MIRROR_1TO5]
    low = spice.mirror_out(device, "tt", 27, vout=0.55)["iout"]
    high = spice.mirror_out(device, "tt", 27, vout=0.65)["iout"]
    assert spice.mirror_out(device, "tt", 27, vout=0.6)["rout"] == pytest.approx(0.1 / (high - low), rel=0.1)


def test_mirror_measure_refuses_other_cells_and_corners(built):
    device, _ = built[SMALL_PAIR]
    with pytest.raises(spice.SpiceError, match="not the NMOS mirror's"):
        spice.mirror_out(device)
    with pytest.raises(spice.SpiceError, match="unknown MOS corner 'zz'"):
        spice.mirror_out(built[MIRROR_1TO5][0], "zz")


def test_guarded_pair_leaves_room_around_ga():
    plain = pair("nmos", 40, 10, units=4, stack=2, rows=2)
    guarded = pair("nmos", 40, 10, units=4, stack=2, rows=2, guard_gate=True)
    assert guarded.name == plain.name + "_gg"
    assert sorted(guarded.routes) == ["DA", "DB", "GA", "GB", "S"]
    assert sorted(guarded.routes["GA"]) == ["Metal1", "Metal2", "Metal3", "Metal4"]
    pitch = 510

    def trunk(device, net):
        x1, _, x2, _ = device.terminals[net][1]
        return (x1 + x2) // 2

    assert trunk(plain, "GA") - trunk(plain, "DA") == pitch
    assert trunk(guarded, "GA") - trunk(guarded, "DA") == 3 * pitch
    # a guarded row keeps an empty track between GA and GB
    ga = sorted(rect[1] for rect in guarded.routes["GA"]["Metal3"] if rect[2] - rect[0] > 2000)
    gb = sorted(rect[1] for rect in guarded.routes["GB"]["Metal3"] if rect[2] - rect[0] > 2000)
    assert [b - a for a, b in zip(ga, gb)] == [2 * pitch] * 2
    # every unit's gate strap is lifted 1 um off its diffusion
    assert all("_gg_" in part.name for part in guarded.parts if not part.name.endswith("dummy_notie"))


@pytest.mark.parametrize("kind, fingers", [("nmos", 1), ("pmos", 2)])
def test_guarded_pair_refuses_a_length_that_leaves_no_room_for_the_guard(kind, fingers):
    with pytest.raises(RangeError, match=r"with guard_gate, l = 1 um puts two Metal2 stubs .* 1\.04 um apart, "
                                         r"less than 1\.2 um: give l = 1\.16 um or more"):
        pair(kind, 4, 1, units=2, fingers=fingers, guard_gate=True)
    with pytest.raises(RangeError, match="give l = 1.16 um"):
        pair(kind, 4, 1.155, units=2, fingers=fingers, guard_gate=True)
    assert pair(kind, 4, 1.16, units=2, fingers=fingers, guard_gate=True).name.endswith("_gg")


def test_guard_closes_around_the_least_guarded_length():
    guarded = pair("nmos", 4, 1.16, units=2, guard_gate=True)
    canvas = Canvas("least", tech.tech().grid)
    canvas.place(guarded, 0, 0)
    shapes = driven_guard(canvas, tech.tech(), guarded.routes["GA"], guarded.routes["GB"])
    assert sorted(shapes) == ["Metal1", "Metal2", "Metal3", "Metal4"]


def test_pair_routes_hold_the_source_line_and_its_way_to_the_trunk():
    built = pair("nmos", 40, 10, units=4, stack=2, rows=2)
    source = built.routes["S"]
    assert sorted(source) == ["Metal1", "Metal2", "Metal3", "Metal4"]
    trunk = built.terminals["S"][1]
    assert any(rect[0] <= trunk[0] and rect[2] >= trunk[2] for rect in source["Metal3"])
