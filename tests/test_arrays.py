import re

import klayout.db as db
import pytest

from bhiko import spice, tech
from bhiko.cells import ARRAYS, BLOCK, GUARDED, REQUESTS, SIZED, STRINGS, unique
from bhiko.checks import matching
from bhiko.devices import RangeError, RequestError, nmos, pmos
from bhiko.devices.mos import GUARDED_BAR_GAP
from bhiko.devices.base import Canvas
from bhiko.primitives import cap_array, res_string
from bhiko.primitives.cap_array import ratio_pattern
from bhiko.primitives.placement import DUMMY
from bhiko.route import Router

CINT = dict(BLOCK[-1][1])
RIN = dict(BLOCK[0][1])


def layer_box(device, name):
    index = device.layout.find_layer(*tech.LAYERS[name])
    return device.cell.bbox(index) if index is not None else db.Box()


def region(device, name):
    index = device.layout.find_layer(*tech.LAYERS[name])
    return db.Region(device.cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def instances(device, unit):
    return sum(line.startswith("XC") and line.endswith(" " + unit) for line in device.spice.splitlines())


# cmim unit array

def test_cint_is_one_capacitor_without_a_dummy_ring_inside_the_floorplan():
    device = cap_array(**CINT)
    assert device.ports == ["PLUS", "MINUS"]
    assert all(label != DUMMY for row in device.pattern for label in row)
    assert instances(device, "cmim_w45p59_l45p59") == 16
    # the plan gives Cint about 200 x 200 um
    box = device.cell.bbox()
    assert box.width() <= 200000 and box.height() <= 200000
    unit = CINT["w"] * CINT["l"]
    assert unit <= tech.tech()["MIM.g"] / 1e6


def test_cint_agrees_with_ngspice():
    device = cap_array(**CINT)
    assert device.nominal == pytest.approx(50e-12, rel=0.001)
    # 1 uA for 8 us moves 50 pF by 160 mV
    assert device.nominal == pytest.approx(spice.farads(device, 1e-6), rel=0.005)


def test_ratio_array_agrees_with_ngspice_on_both_capacitors():
    device = cap_array(5, 5, (100, 1))
    large, small = device.values["PLUS1"], device.values["PLUS2"]
    assert large / small == pytest.approx(100, rel=1e-9)
    assert large == pytest.approx(spice.farads(device, 100e-9, port="PLUS1"), rel=0.005)
    assert small == pytest.approx(spice.farads(device, 1e-9, port="PLUS2"), rel=0.005)


def test_built_ratio_array_is_common_centroid(tmp_path):
    device = cap_array(5, 5, (100, 1))
    gds, _ = device.write(tmp_path, tmp_path)
    means = matching.placed_centroids(gds, device.name, 5)
    assert set(means) == {"A", "B"}
    pattern, _ = matching.placed_pattern(gds, device.name)
    assert sum(row.count("A") for row in pattern) == 100
    assert sum(row.count("B") for row in pattern) == 1
    assert pattern[0] == [DUMMY] * len(pattern[0]) and pattern[-1] == [DUMMY] * len(pattern[-1])
    assert all(row[0] == DUMMY and row[-1] == DUMMY for row in pattern)


@pytest.mark.parametrize("counts, middle", [((100, 1), "B"), ((1, 100), "A"), ((3, 4), "A"), ((4, 3), "B")])
def test_odd_count_takes_the_middle_in_either_order(counts, middle):
    pattern = ratio_pattern(list(counts))
    side = len(pattern)
    assert side % 2 == 1
    assert pattern[side // 2][side // 2] == middle


@pytest.mark.parametrize("counts", [(2, 6), (6, 2), (2, 2), (10, 10, 1), (7, 2)])
def test_ratio_patterns_are_point_symmetric_with_their_counts(counts):
    pattern = ratio_pattern(list(counts))
    side = len(pattern)
    for row in range(side):
        for column in range(side):
            assert pattern[row][column] == pattern[side - 1 - row][side - 1 - column]
    for index, count in enumerate(counts):
        assert sum(row.count("ABC"[index]) for row in pattern) == count


def test_each_array_limit_just_inside_is_a_built_cell():
    for request in (dict(w=1.14, l=1.22, units=(2, 2)), dict(w=1.14, l=1.145, units=1000)):
        assert ("cap_array", request) in ARRAYS
    assert instances(cap_array(1.14, 1.145, 1000), "cmim_w1p14_l1p145") == 1000


@pytest.mark.parametrize("request_, rule", [
    (dict(w=1.14, l=1.215, units=(2, 2)), "array stubs"),
    (dict(w=1.14, l=1.145, units=1001), "units"),
    (dict(w=1.14, l=1.145, units=(501, 500)), "units"),
    (dict(w=5, l=5, units=(3, 3)), "common-centroid"),
    (dict(w=5, l=5, units=(3, 2, 1)), "common-centroid"),
    (dict(w=5, l=5, units=4, columns=5), "columns"),
    (dict(w=75.05, l=75.05, units=2), "MIM.g"),
    (dict(w=1.14, l=1.14, units=2), "MIM.f"),
    (dict(w=75, l=75, units=32), "MIM.gR"),
    # 24 live units hold 99,936 um2, and the dummy ring takes them past
    (dict(w=75, l=55.52, units=(6, 18)), "MIM.gR"),
])
def test_array_just_past_is_refused(request_, rule):
    with pytest.raises(RangeError, match=re.escape(rule)):
        cap_array(**request_)


# MIM.gR: the deck's limit on all the MIM of a chip, 174,800 um2

def test_array_just_under_the_chip_mim_is_drawn():
    array = cap_array(75, 75, 31)
    assert instances(array, "cmim_w75_l75") == 31
    assert region(array, "MIM").area() / 1e6 == pytest.approx(174375)


def test_array_past_the_chip_mim_names_both_areas():
    with pytest.raises(RangeError) as caught:
        cap_array(75, 75, 32)
    assert "180000 um2" in str(caught.value) and "174800 um2" in str(caught.value)


def test_dummy_ring_counts_toward_the_chip_mim():
    with pytest.raises(RangeError, match="49 units \\(25 of them dummies\\).* 204036 um2"):
        cap_array(w=75, l=55.52, units=(6, 18))


def test_chip_mim_limit_is_read_from_the_kit(kit_with):
    kit_with("Mim_gR", 170000.0)
    with pytest.raises(RangeError, match="above the 170000 um2"):
        cap_array(75, 75, 31)


@pytest.mark.parametrize("request_, message", [
    (dict(w=5, l=5, units=0), "below the minimum of 1"),
    (dict(w=5, l=5, units=[]), "non-empty list"),
    (dict(w=5, l=5, units="16"), "whole number"),
    (dict(w=5, l=5, units=2.5), "whole number"),
    (dict(w=5, l=5, units=(2, "a")), "whole number"),
    (dict(w=5, l=5, units=None), "whole number"),
    (dict(w=5, l=5, units=(2,) * 26), "at most 25"),
    (dict(w=5, l=5, units=4, ring="yes"), "True or False"),
    (dict(w=5, l=5, units=(2, 2), columns=2), "columns is for one capacitor"),
    (dict(w=5, l=5, units=4, columns=0), "below the minimum of 1"),
    (dict(w=5, l=5, units=(2, 2), dummy_net="PLUS1"), "name of a plate"),
    (dict(w=5, l=5, units=(2, 2), dummy_net="minus1"), "name of a plate"),
    (dict(w=5, l=5, units=4, ring=True, dummy_net="plus"), "name of a plate"),
    (dict(w=5, l=5, units=(2, 2), dummy_net="1x"), "net name"),
    (dict(w=5, l=5, units=4, m=2), "unknown parameter"),
    (dict(w=float("inf"), l=5, units=4), "w = inf is not a finite length"),
])
def test_garbled_array_requests_are_refused(request_, message):
    with pytest.raises((RangeError, RequestError), match=re.escape(message)):
        cap_array(**request_)


def test_fourth_capacitor_keeps_its_own_plates():
    device = cap_array(5, 5, (2, 2, 2, 2))
    assert device.ports == ["PLUS1", "MINUS1", "PLUS2", "MINUS2", "PLUS3", "MINUS3", "PLUS4", "MINUS4", "VSS"]
    assert list(device.values) == ["PLUS1", "PLUS2", "PLUS3", "PLUS4"]
    assert sum(row.count(DUMMY) for row in device.pattern) == len(device.pattern) ** 2 - 8


def test_requests_that_draw_apart_are_named_apart():
    requests = [dict(units=12), dict(units=12, columns=3), dict(units=[12]), dict(units=4, ring=True),
                dict(units=4, ring=True, dummy_net="GND")]
    devices = [cap_array(5, 5, **request) for request in requests]
    assert len({device.name for device in devices}) == len(devices)
    assert cap_array(5, 5, 12, columns=4).name == devices[0].name


# rppd string

def test_rin_agrees_with_ngspice():
    device = res_string(**RIN)
    assert device.ports == ["PLUS", "MINUS", "VREF"]
    assert device.nominal == pytest.approx(SIZED["design"]["rin_kohm"] * 1e3, rel=0.001)
    assert device.nominal == pytest.approx(spice.ohms(device), rel=0.005)


def test_string_lists_every_segment_and_ties_its_dummies_to_the_well_net():
    device = res_string(1, 2, 3, dummies=2, well_net="VREF")
    lines = device.spice.splitlines()
    live = [line for line in lines if line.startswith("XR")]
    dummies = [line for line in lines if line.startswith("XD")]
    assert len(live) == 3 and len(dummies) == 4
    assert all(line.split()[1:4] == ["VREF"] * 3 for line in dummies)
    assert " m=" not in device.spice


def test_string_body_lies_over_its_nwell():
    device = res_string(**RIN)
    bodies = region(device, "PolyRes")
    assert (bodies - region(device, "NWell")).is_empty()
    substrate = res_string(0.5, 2, 3)
    assert region(substrate, "NWell").is_empty()
    assert substrate.ports[-1] == "VSS"


def test_each_string_limit_just_inside_is_a_built_cell():
    assert ("res_string", dict(w=1, l=2, segments=2, dummies=4, well_net="VREF")) in STRINGS
    assert ("res_string", dict(w=0.5, l=0.5, segments=101)) in STRINGS


@pytest.mark.parametrize("request_, message", [
    (dict(w=1, l=2, segments=2, dummies=5), "dummies = 5 is above the maximum of 4"),
    (dict(w=1, l=2, segments=2, dummies=0), "dummies = 0 is below the minimum of 1"),
    (dict(w=0.5, l=0.5, segments=102), "rppd_maxB"),
    (dict(w=0.495, l=1, segments=2), "Rppd.a"),
    (dict(w=1, l=1000.005, segments=2), "rppd_maxL"),
    (dict(w=1, l=2, segments=2, well_net="VSS"), "VSS"),
    (dict(w=1, l=2, segments=2, well_net="plus"), "own ends"),
    (dict(w=1, l=2, segments=2, well_net="1a"), "net name"),
    (dict(w=1, l=2, segments=3, well_net="r1"), "node inside the string"),
    (dict(w=1, l=2, segments=3, well_net="R2"), "node inside the string"),
    (dict(w=1, l=2, segments=2, well_net=3), "net name"),
    (dict(w=1, l=2, segments=2.0), "whole number"),
    (dict(w=1, l=float("nan"), segments=2), "l = nan is not a finite length"),
    (dict(w=1, l=2, segments=2, m=2), "unknown parameter"),
])
def test_garbled_or_past_string_requests_are_refused(request_, message):
    with pytest.raises((RangeError, RequestError), match=re.escape(message)):
        res_string(**request_)


# transistors with room for a guard round the gate, and the router up to TopMetal1

@pytest.mark.parametrize("kind, request_", GUARDED)
def test_guarded_gate_bar_stands_clear_of_the_diffusion(kind, request_):
    device = (nmos if kind == "nmos" else pmos)(**dict(request_, tie=False))
    activ = layer_box(device, "Activ")
    strap = device.terminals["G"][1]
    assert strap[1] - activ.top == GUARDED_BAR_GAP


@pytest.mark.parametrize("request_, message", [
    (dict(w=2, l=1, guard_gate="yes"), "True or False"),
    (dict(w=2, l=1, guard_gate=True, dummy=True), "no gate to guard"),
])
def test_garbled_guard_gate_is_refused(request_, message):
    with pytest.raises(RequestError, match=message):
        nmos(**request_)


def test_stack_to_topmetal1_meets_the_enclosure_rules():
    t = tech.tech()
    router = Router(Canvas("stack", t.grid), t)
    pads = router.stack("Metal1", "TopMetal1", 0, 0)
    assert list(pads) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    side = {metal: pad[2] - pad[0] for metal, pad in pads.items()}
    assert side["TopMetal1"] >= max(t["TM1.a"], t["TV1.a"] + 2 * t["TV1.d"])
    assert side["Metal5"] >= t["TV1.a"] + 2 * t["TV1.c"]
    assert side["Metal3"] ** 2 >= t["Mn.d"]
    with pytest.raises(ValueError, match="runs up"):
        router.stack("TopMetal1", "Metal2", 0, 0)


def test_every_new_cell_is_in_the_request_list():
    for request in BLOCK + ARRAYS + STRINGS + GUARDED:
        assert request in REQUESTS


def test_two_cells_of_one_name_are_refused():
    first, second = cap_array(5, 5, 4), cap_array(5, 5, 4)
    assert unique([first, second]) == [first]
    second.devices = second.devices[:-1]
    with pytest.raises(ValueError, match="two different cells are named cap_array_w5_l5_u4"):
        unique([first, second])
