import re

import pytest

from bhiko import tech
from bhiko.devices import cmim, nmos, pmos
from bhiko.devices.base import Canvas, Device, RangeError, RequestError
from bhiko.primitives import cap_array, cascode_mirror, pair
from bhiko.route import Router

GRID = tech.tech().grid


@pytest.fixture
def canvas():
    return Canvas("composed", GRID)


@pytest.fixture
def unit():
    return nmos(1, 0.13)


# coordinates of place, box and pin

def test_place_refuses_the_issue_case_that_used_to_round(canvas, unit):
    with pytest.raises(RangeError, match=re.escape("place: x = 10.5 nm is not a whole number of nm")):
        canvas.place(unit, 10.5, 0.25)


@pytest.mark.parametrize("x, y, message", [
    (0.5, 0, "place: x = 0.5 nm is not a whole number of nm"),
    (1, 0, "place: x = 1 nm is off the 5 nm grid"),
    (0, 0.5, "place: y = 0.5 nm is not a whole number of nm"),
    (0, 1, "place: y = 1 nm is off the 5 nm grid"),
    (1, 5, "place: x = 1 nm is off the 5 nm grid"),
    ("5", 0, "place: x must be a coordinate in nm, got '5'"),
    (None, 0, "place: x must be a coordinate in nm"),
    (True, 0, "place: x must be a coordinate in nm"),
    (float("nan"), 0, "place: x = nan nm is not a whole number of nm"),
])
def test_place_refuses_coordinates_off_the_grid(canvas, unit, x, y, message):
    with pytest.raises((RangeError, RequestError), match=re.escape(message)):
        canvas.place(unit, x, y)


@pytest.mark.parametrize("x, y", [(0, 5), (5, 0), (-10, 1000), (5.0, 10.0)])
def test_place_takes_whole_nm_on_the_grid(canvas, unit, x, y):
    instance = canvas.place(unit, x, y)
    assert (instance.trans.disp.x, instance.trans.disp.y) == (int(x), int(y))


@pytest.mark.parametrize("corners, name", [
    ((1, 0, 500, 500), "x1"),
    ((0, 1, 500, 500), "y1"),
    ((0, 0, 501, 500), "x2"),
    ((0, 0, 500, 501), "y2"),
    ((0.5, 0, 500, 500), "x1"),
    ((0, 0, 500, 500.5), "y2"),
])
def test_box_names_the_coordinate_off_the_grid(canvas, corners, name):
    with pytest.raises(RangeError, match=rf"box: {name} = "):
        canvas.box("Metal1", *corners)


def test_box_on_the_grid_is_drawn_and_an_empty_box_is_refused(canvas):
    assert canvas.box("Metal1", 0, 0, 500, 500) == (0, 0, 500, 500)
    with pytest.raises(RequestError, match="is empty"):
        canvas.box("Metal1", 0, 0, 0, 500)
    with pytest.raises(RequestError, match="is empty"):
        canvas.box("Metal1", 500, 0, 0, 500)


@pytest.mark.parametrize("layer", ["metal2", "M2", "metal2.pin", "", None, "Metal6", ["Metal1"]])
def test_unknown_layer_is_refused_with_the_kit_layers(canvas, layer):
    with pytest.raises(RequestError, match=r"is not a layer that bhiko draws on ihp-sg13g2, give one of: Activ, "
                                           r".*Metal2\.pin"):
        canvas.box(layer, 0, 0, 500, 500)


@pytest.mark.parametrize("metal", ["M2", "metal2", "Metal2.pin", "GatPoly", None])
def test_pin_on_a_metal_without_pin_layer_is_refused(canvas, metal):
    with pytest.raises(RequestError, match=r"pin: metal .* is not a metal that bhiko labels on ihp-sg13g2, give one "
                                           r"of: Metal1, "
                                           r"Metal2, Metal3, Metal4, Metal5, TopMetal1"):
        canvas.pin(metal, "A", (0, 0, 500, 500))


def test_pin_checks_its_shape_and_net(canvas):
    canvas.pin("Metal2", "A", (0, 0, 500, 300))
    assert canvas.pins["A"] == ("Metal2", (0, 0, 500, 300))
    with pytest.raises(RangeError, match="pin: x2 = 501 nm is off the 5 nm grid"):
        canvas.pin("Metal2", "B", (0, 0, 501, 300))
    with pytest.raises(RequestError, match="rect must be"):
        canvas.pin("Metal2", "B", (0, 0, 500))
    with pytest.raises(RequestError, match="pin: net must be a net name"):
        canvas.pin("Metal2", "B C", (0, 0, 500, 300))


# the router

@pytest.fixture
def router(canvas):
    return Router(canvas, tech.tech())


@pytest.mark.parametrize("call, arguments, message", [
    ("hwire", ("Metal2", 0.5, 0, 1000), "hwire: y = 0.5 nm is not a whole number of nm"),
    ("hwire", ("Metal2", 1, 0, 1000), "hwire: y = 1 nm is off the 5 nm grid"),
    ("hwire", ("Metal2", 0, 0, 1001), "hwire: x2 = 1001 nm is off the 5 nm grid"),
    ("vwire", ("Metal3", 1, 0, 1000), "vwire: x = 1 nm is off the 5 nm grid"),
    ("vwire", ("Metal3", 0, 0.5, 1000), "vwire: y1 = 0.5 nm is not a whole number of nm"),
    ("via", ("Metal1", 1, 0), "via: x = 1 nm is off the 5 nm grid"),
    ("via", ("Metal1", 0, 0.5), "via: y = 0.5 nm is not a whole number of nm"),
    ("via", ("Metal1", 0, 0, 305), "via: lower_pad = 305 nm does not centre on the 5 nm grid"),
    ("via", ("Metal1", 0, 0, 300, 295), "via: upper_pad = 295 nm does not centre on the 5 nm grid"),
    ("stack", ("Metal1", "Metal3", 0, 1), "stack: y = 1 nm is off the 5 nm grid"),
])
def test_router_names_the_coordinate_off_the_grid(router, call, arguments, message):
    with pytest.raises(RangeError, match=re.escape(message)):
        getattr(router, call)(*arguments)


def test_router_draws_on_the_grid(router):
    assert router.hwire("Metal2", 0, 0, 1000) == (-150, -150, 1150, 150)
    assert router.vwire("Metal3", 5, 0, 1000) == (-145, -150, 155, 1150)
    router.via("Metal1", 0, 0, 310, 300)
    assert set(router.stack("Metal1", "Metal3", 0, 0)) == {"Metal1", "Metal2", "Metal3"}


@pytest.mark.parametrize("call, arguments, message", [
    ("hwire", ("M2", 0, 0, 1000), "hwire: metal 'M2' is not one the router draws, give one of: Metal1, Metal2"),
    ("vwire", ("metal2", 0, 0, 1000), "vwire: metal 'metal2' is not one the router draws"),
    ("via", ("TopMetal1", 0, 0), "via: metal 'TopMetal1' is not one the router draws, give one of: Metal1, Metal2, "
                                 "Metal3, Metal4, Metal5"),
    ("stack", ("Metal1", "M3", 0, 0), "stack: high: metal 'M3' is not one the router draws"),
    ("width", ("Via1",), "width: metal 'Via1' is not one the router draws"),
])
def test_router_refuses_unknown_metals(router, call, arguments, message):
    with pytest.raises(RequestError, match=re.escape(message)):
        getattr(router, call)(*arguments)


def test_stack_that_runs_down_is_refused(router):
    with pytest.raises(RequestError, match="a stack runs up, not from Metal3 to Metal1"):
        router.stack("Metal3", "Metal1", 0, 0)


# a cell's netlist and its parts

def pinned(canvas, ports):
    """A Metal2 pin for each port, in a column left of the parts."""
    for index, port in enumerate(ports):
        canvas.pin("Metal2", port, (-20000, index * 2000, -19000, index * 2000 + 1000))
    return dict(canvas.pins)


def composed(canvas, part, lines, parts):
    canvas.place(part, 0, 0)
    return Device("composed", canvas.layout, canvas.cell, ["A", "B"], lines, parts=parts,
                  terminals=pinned(canvas, ["A", "B"]))


def test_netlist_calling_a_part_left_out_is_refused(canvas, unit):
    cell = composed(canvas, unit, [f"X1 A B B B {unit.name}"], [])
    with pytest.raises(RequestError, match=f"instance X1 calls subcircuit {unit.name}, which is neither a device of "
                                           "ihp-sg13g2 .* nor one of the parts the cell takes: give its Device in parts="):
        cell.spice


def test_netlist_with_its_part_is_written(canvas, unit):
    cell = composed(canvas, unit, [f"X1 A B B B {unit.name}"], [unit])
    assert f".subckt {unit.name} D G S B" in cell.spice
    assert cell.spice.rstrip().endswith(".ends composed")


def test_netlist_calling_a_kit_device_needs_no_part(canvas, unit):
    cell = composed(canvas, unit, ["XM1 A B B B sg13_lv_nmos w=1u l=0.13u ng=1"], [])
    assert "XM1 A B B B sg13_lv_nmos" in cell.spice


@pytest.mark.parametrize("lines, message", [
    (["XM1 A B B B sg13_lv_nfet w=1u l=0.13u"], "calls subcircuit sg13_lv_nfet"),
    (["XM1 A B B B", "+ nokit_nmos w=1u"], "calls subcircuit nokit_nmos"),
    (["* a comment", "X2 w=1u"], "instance X2 names no subcircuit"),
    ([42], "a netlist line must be a string"),
])
def test_garbled_netlist_lines_are_refused(canvas, unit, lines, message):
    cell = composed(canvas, unit, lines, [])
    with pytest.raises(RequestError, match=message):
        cell.spice


def test_a_part_calling_what_it_does_not_hold_is_refused(canvas, unit):
    inner = Canvas("inner", GRID)
    inner.place(unit, 0, 0)
    middle = Device("inner", inner.layout, inner.cell, ["A"], [f"X1 A A A A {unit.name}"],
                    terminals=pinned(inner, ["A"]))
    cell = composed(canvas, middle, ["X1 A B inner"], [middle])
    with pytest.raises(RequestError, match=f"cell inner: instance X1 calls subcircuit {unit.name}"):
        cell.spice


def test_write_refuses_before_it_writes(tmp_path, canvas, unit):
    cell = composed(canvas, unit, [f"X1 A B B B {unit.name}"], [])
    with pytest.raises(RequestError, match="give its Device in parts="):
        cell.write(tmp_path, tmp_path)
    assert not (tmp_path / "composed.spice").exists()


# ports, pins and parts of a Device

def test_port_without_a_pin_is_refused(canvas, unit):
    canvas.place(unit, 0, 0)
    terminals = pinned(canvas, ["A"])
    with pytest.raises(RequestError, match=re.escape("cell composed: port B has no pin in its layout. Draw one with "
                                                     "Canvas.pin, or give the port in untied=")):
        Device("composed", canvas.layout, canvas.cell, ["A", "B"], [], terminals=terminals)


def test_terminal_with_no_pin_drawn_is_refused(canvas, unit):
    canvas.place(unit, 0, 0)
    terminals = dict(pinned(canvas, ["A"]), B=("Metal2", (0, 0, 1000, 1000)))
    with pytest.raises(RequestError, match=re.escape("cell composed: the layout holds no Metal2 pin labelled B at "
                                                     "(0, 0, 1000, 1000) nm")):
        Device("composed", canvas.layout, canvas.cell, ["A", "B"], [], terminals=terminals)


def test_garbled_terminal_is_refused(canvas, unit):
    canvas.place(unit, 0, 0)
    terminals = dict(pinned(canvas, ["A"]), B="Metal2")
    with pytest.raises(RequestError, match=re.escape("terminal B must be (metal, (x1, y1, x2, y2)), got 'Metal2'")):
        Device("composed", canvas.layout, canvas.cell, ["A", "B"], [], terminals=terminals)


def test_pin_on_a_net_that_is_no_port_is_refused(canvas, unit):
    canvas.place(unit, 0, 0)
    with pytest.raises(RequestError, match="a pin names 'C', which is not one of its ports"):
        Device("composed", canvas.layout, canvas.cell, ["A", "B"], [], terminals=pinned(canvas, ["A", "B", "C"]))


@pytest.mark.parametrize("net", ["A", "a"])
def test_second_pin_on_one_net_is_refused(canvas, net):
    canvas.pin("Metal2", "A", (0, 0, 1000, 1000))
    with pytest.raises(RequestError, match=re.escape(f"pin: net '{net}' already has a pin ('A' on Metal2 at "
                                                     "(0, 0, 1000, 1000) nm)")):
        canvas.pin("Metal1", net, (5000, 0, 6000, 1000))
    assert canvas.pins == {"A": ("Metal2", (0, 0, 1000, 1000))}


def test_part_never_placed_is_refused(canvas, unit):
    with pytest.raises(RequestError, match=re.escape(f"cell composed: part {unit.name} is in parts= but never placed "
                                                     "in the layout")):
        Device("composed", canvas.layout, canvas.cell, ["A", "B"], [f"X1 A B B B {unit.name}"], parts=[unit],
               terminals=pinned(canvas, ["A", "B"]))


def test_placed_part_and_pinned_ports_make_a_device(canvas, unit):
    cell = composed(canvas, unit, [f"X1 A B B B {unit.name}"], [unit])
    assert set(cell.terminals) == {"A", "B"}
    assert cell.untied == []


@pytest.mark.parametrize("make", [nmos, pmos])
def test_untied_transistor_leaves_its_bulk_without_a_pin(make):
    tied, untied = make(2, 1), make(2, 1, tie=False)
    assert tied.untied == [] and "B" in tied.terminals
    assert untied.untied == ["B"] and "B" not in untied.terminals
    assert make(2, 1, tie=False, dummy=True).untied == ["B"]


def test_pair_without_its_ring_leaves_its_bulk_without_a_pin():
    assert pair("nmos", 4, 1, units=2).untied == []
    bare = pair("nmos", 4, 1, units=2, ring=False)
    assert bare.untied == ["VSS"] and "VSS" not in bare.terminals


@pytest.mark.parametrize("untied, message", [
    (["C"], "untied port 'C' is not one of its ports"),
    (["A"], "port A has a pin, so it is not untied"),
])
def test_untied_port_that_is_no_bare_port_is_refused(canvas, unit, untied, message):
    canvas.place(unit, 0, 0)
    with pytest.raises(RequestError, match=re.escape(message)):
        Device("composed", canvas.layout, canvas.cell, ["A", "B"], [], terminals=pinned(canvas, ["A"]),
               untied=untied)


def test_untied_bulk_of_a_composed_cell_is_taken(canvas, unit):
    canvas.place(unit, 0, 0)
    cell = Device("composed", canvas.layout, canvas.cell, ["A", "B"], [], terminals=pinned(canvas, ["A"]),
                  untied=["B"])
    assert cell.untied == ["B"]


# stub pitch: the least length that fits is named

def test_stub_pitch_names_l_and_the_least_length():
    with pytest.raises(RangeError, match=re.escape("stub pitch: l = 0.465 um puts two Metal2 stubs of "
                                                   "nmos_w0p5_l0p465_f1_notie 0.505 um apart, less than 0.51 um: "
                                                   "give l = 0.47 um or more")):
        pair("nmos", 1, 0.465, units=2)
    pair("nmos", 1, 0.47, units=2)


def test_stub_pitch_from_the_shortest_gate_names_the_same_least_length():
    with pytest.raises(RangeError, match=re.escape("l = 0.13 um puts two Metal2 stubs of nmos_w0p5_l0p13_f1_notie "
                                                   "0.255 um apart, less than 0.51 um: give l = 0.47 um or more")):
        pair("nmos", 1, 0.13, units=2)


def test_stub_pitch_names_fingers_where_they_are_given():
    with pytest.raises(RangeError, match=re.escape("give l = 0.47 um or more for units of 2 fingers")):
        pair("nmos", 2, 0.465, units=2, fingers=2)
    pair("nmos", 2, 0.47, units=2, fingers=2)


def test_stub_pitch_names_the_stack_and_its_own_least_length():
    with pytest.raises(RangeError, match=re.escape("l = 0.14 um puts two Metal2 stubs of nmos_w1_l0p14_f1_s2_notie "
                                                   "0.5 um apart, less than 0.51 um: give l = 0.145 um or more for "
                                                   "units of 2 gates in series")):
        pair("nmos", 2, 0.14, units=2, stack=2)
    pair("nmos", 2, 0.145, units=2, stack=2)


def test_stub_pitch_of_the_mirror_names_the_length_of_the_row_that_crowds():
    with pytest.raises(RangeError, match=re.escape("stub pitch: l = 0.465 um puts")):
        cascode_mirror("nmos", 1, 0.465, units=2, cascode_l=1)
    with pytest.raises(RangeError, match=re.escape("stub pitch: cascode_l = 0.465 um puts two Metal2 stubs of "
                                                   "nmos_w1_l0p465_f1_notie 0.505 um apart, less than 0.51 um: "
                                                   "give cascode_l = 0.47 um or more")):
        cascode_mirror("nmos", 1, 1, units=2, cascode_l=0.465)
    cascode_mirror("nmos", 1, 1, units=2, cascode_l=0.47)


# patterns that are not common-centroid name the parameter

def test_pattern_that_is_not_common_centroid_names_pattern():
    with pytest.raises(RangeError, match=re.escape("common-centroid: pattern = ['AABB'] with its dummies at both ends "
                                                   "is not common-centroid: A at (1.5, 0), B at (3.5, 0) (columns "
                                                   "counted from the left dummy). Give rows of A and B")):
        pair("nmos", 4, 1, units=2, pattern=["AABB"])
    pair("nmos", 4, 1, units=2, pattern=["ABBA"])


def test_pattern_of_two_rows_that_is_not_common_centroid_names_pattern():
    with pytest.raises(RangeError, match=re.escape("pattern = ['ABBA', 'AABB'] with its dummies at both ends is not "
                                                   "common-centroid: A at (2, 0.5), B at (3, 0.5)")):
        pair("nmos", 4, 1, units=4, pattern=["ABBA", "AABB"])
    pair("nmos", 4, 1, units=4, pattern=["ABBA", "BAAB"])


def test_pattern_of_the_wrong_count_names_units_without_advice_on_centres():
    with pytest.raises(RangeError, match=re.escape("pattern = ['ABBA'] with units = 4: the pattern holds")) as refusal:
        pair("nmos", 4, 1, units=4, pattern=["ABBA"])
    assert "share one centre" not in str(refusal.value)


def test_built_pattern_out_of_reach_names_units_and_rows():
    with pytest.raises(RangeError, match=re.escape("common-centroid: units = 10 with rows = 3: ")):
        pair("nmos", 10, 1, units=10, rows=3)


# a cap array reports each capacitor under its own port

@pytest.mark.parametrize("counts", [(4, 1), (1, 4)])
def test_unequal_capacitors_each_report_their_own_value(counts):
    device = cap_array(10, 10, counts)
    unit = cmim(10, 10).nominal
    assert device.values == pytest.approx({"PLUS1": counts[0] * unit, "PLUS2": counts[1] * unit}, rel=1e-12)
    assert device.nominal is None


def test_one_capacitor_keeps_its_nominal():
    device = cap_array(10, 10, 4)
    assert device.values == {"PLUS": device.nominal}
    assert device.nominal == pytest.approx(4 * cmim(10, 10).nominal, rel=1e-12)


# names that SPICE would read as one

def test_parts_whose_names_differ_only_in_case_are_refused(canvas):
    small = nmos(2, 1, tie=False, name="unit")
    large = nmos(4, 1, tie=False, name="Unit")
    canvas.place(small, 0, 0)
    with pytest.raises(RequestError, match="two different parts are named 'unit' and 'Unit'"):
        canvas.place(large, 20000, 0)
    with pytest.raises(RequestError, match="part Unit is in parts= but never placed"):
        Device("composed", canvas.layout, canvas.cell, ["A"], ["X1 A A A A unit", "X2 A A A A Unit"],
               parts=[small, large], terminals=pinned(canvas, ["A"]))


def test_two_different_parts_of_one_name_are_refused_and_equal_ones_are_placed(canvas):
    canvas.place(nmos(2, 1, tie=False, name="unit"), 0, 0)
    canvas.place(nmos(2, 1, tie=False, name="unit"), 20000, 0)
    with pytest.raises(RequestError, match="two different parts are named 'unit' and 'unit'"):
        canvas.place(nmos(2, 1, tie=False, guard_gate=True, name="unit"), 40000, 0)


@pytest.mark.parametrize("make, request_", [
    (nmos, dict(w=2, l=1, name="sg13_lv_nmos")),
    (nmos, dict(w=2, l=1, name="SG13_LV_PMOS")),
    (cmim, dict(w=10, l=10, name="cap_cmim")),
])
def test_a_cell_named_after_a_kit_device_is_refused(make, request_):
    with pytest.raises(RequestError, match="is the name of a device of ihp-sg13g2"):
        make(**request_)


@pytest.mark.parametrize("grid", [1, 0, "5", None, True, 10])
def test_a_canvas_off_the_kit_grid_is_refused(grid):
    with pytest.raises(RequestError, match="Canvas: grid must be the kit's grid of 5 nm"):
        Canvas("composed", grid)


@pytest.mark.parametrize("name", ["my cell", None, "", "cap_cmim"])
def test_a_canvas_without_a_plain_name_is_refused(name):
    with pytest.raises(RequestError, match="cell name"):
        Canvas(name, GRID)


@pytest.mark.parametrize("name, ports, message", [
    ("my cell", ["A"], "cell name 'my cell' is not a plain ASCII identifier"),
    ("composed", ["D", "G+"], "port must be a net name, got 'G+'"),
    ("composed", ["D", "d"], "port d is given twice"),
    ("composed", "D G", "ports must be a list of net names"),
])
def test_a_device_with_a_bad_name_or_port_is_refused(canvas, name, ports, message):
    with pytest.raises(RequestError, match=re.escape(message)):
        Device(name, canvas.layout, canvas.cell, ports, [])


@pytest.mark.parametrize("lines, message", [
    (["M1 A B B B sg13_lv_nmos w=1u l=1u"], "line 'M1 A B B B sg13_lv_nmos w=1u l=1u' is not a subcircuit call"),
    (["R1 A B 1k"], "is not a subcircuit call"),
    (["X1 A B B B {unit} m=2"], "instance X1 gives m= to the part {unit}"),
    (["X1 A B B B {unit} M = 2"], "instance X1 gives m= to the part {unit}"),
])
def test_element_lines_and_m_on_a_part_are_refused(canvas, unit, lines, message):
    cell = composed(canvas, unit, [line.format(unit=unit.name) for line in lines], [unit])
    with pytest.raises(RequestError, match=re.escape(message.format(unit=unit.name))):
        cell.spice


@pytest.mark.parametrize("lines", [
    ["XM1 A B B B sg13_lv_nmos w=1u l=1u m=2"],
    ["XM1 A B B B", "  + sg13_lv_nmos w=1u l=1u"],
    ["XM1 A B B B sg13_lv_nmos w = 1u l = 1u"],
    ["XM1 A B B B SG13_LV_NMOS w=1u l=1u"],
    ["XR1 A B B rppd params: w=1u l=2u"],
    [".subckt own P Q", "XR1 P Q Q rppd w=1u l=2u", ".ends own", "X1 A B own"],
])
def test_lines_that_spice_reads_as_calls_of_the_kit_are_written(canvas, unit, lines):
    cell = composed(canvas, unit, lines, [])
    assert lines[-1] in cell.spice


@pytest.mark.parametrize("value, error, message", [
    (10**10, RangeError, "x = 10000000000 nm lies beyond the 1073741824 nm"),
    (1073741825, RangeError, "x = 1073741825 nm lies beyond"),
    (1e20, RangeError, "lies beyond"),
])
def test_coordinates_past_what_gds_holds_are_refused(canvas, unit, value, error, message):
    with pytest.raises(error, match=re.escape(message)):
        canvas.place(unit, value, 0)


def test_the_last_coordinate_gds_holds_on_the_grid_is_placed(canvas, unit):
    canvas.place(unit, 1073741820, 0)


# the driven guard takes the canvas's coordinates

def guard_case(route, driver):
    from bhiko.primitives import driven_guard
    canvas = Canvas("guarded", GRID)
    canvas.box("Metal2", 0, -150, 10000, 150)
    return driven_guard(canvas, tech.tech(), route, driver)


@pytest.mark.parametrize("route, driver, error, message", [
    ({"Metal2": [(0, -0.15, 10.0, 0.15)]}, {"Metal2": [(0, 2000, 10000, 2300)]}, RangeError,
     "driven_guard: route['Metal2'][0] y1 = -0.15 nm is not a whole number of nm"),
    ({"Metal2": [(1, -150, 10000, 150)]}, {"Metal2": [(0, 2000, 10000, 2300)]}, RangeError,
     "driven_guard: route['Metal2'][0] x1 = 1 nm is off the 5 nm grid"),
    ({"Metal2": [(0, -150, 10000, 150)]}, {"Metal2": [(0, 2000, 10000, 2301)]}, RangeError,
     "driven_guard: driver['Metal2'][0] y2 = 2301 nm is off the 5 nm grid"),
    ({"Metal2": [(0, -150, 10000)]}, {"Metal2": [(0, 2000, 10000, 2300)]}, RequestError,
     "driven_guard: route['Metal2'][0] must be (x1, y1, x2, y2) in nm"),
    ({"M2": [(0, -150, 10000, 150)]}, {"Metal2": [(0, 2000, 10000, 2300)]}, Exception,
     "route names metals that the guard does not draw: 'M2', give them as Metal1, Metal2"),
])
def test_guard_refuses_rectangles_off_the_grid_and_unknown_metals(route, driver, error, message):
    with pytest.raises(error, match=re.escape(message)):
        guard_case(route, driver)


# values printed as given

def test_a_length_just_past_a_limit_is_printed_to_the_nm():
    from bhiko.primitives import tap_ring
    with pytest.raises(RangeError, match=re.escape("w = 1000.005 um is above the maximum of 1000 um")):
        tap_ring("ptap", 1000.005, 1)


# advice that names what to change

def test_array_stubs_name_the_least_length_that_fits():
    for length in (1.14, 1.215):
        with pytest.raises(RangeError, match=re.escape(f"a unit of l = {length:g} um leaves no room for both stubs in "
                                                       "its channel, give l = 1.22 um or more")):
            cap_array(10, length, [2, 2])
    cap_array(10, 1.22, [2, 2])


def test_several_capacitors_without_a_ring_are_told_to_take_one():
    with pytest.raises(RangeError, match="where a dummy belongs, so give ring=True"):
        cap_array(10, 10, [4, 4], ring=False)
    cap_array(10, 10, [4, 4], ring=True)


@pytest.mark.parametrize("w, fingers, named", [(0.295, 1, "w = 0.295 um"), (0.59, 2, "w / fingers = 0.295 um")])
def test_a_finger_too_narrow_names_w(w, fingers, named):
    with pytest.raises(RangeError, match=re.escape(f"Cnt.c: {named} is below the minimum of 0.3 um")):
        nmos(w, 0.13, fingers=fingers)
    nmos(round(w + 0.005 * fingers, 3), 0.13, fingers=fingers)


@pytest.mark.parametrize("metal", ["Metal6", "GatPoly", None])
def test_label_on_a_metal_without_text_layer_is_refused(canvas, metal):
    with pytest.raises(RequestError, match="label: metal"):
        canvas.label(metal, "SUM", (0, 0))


@pytest.mark.parametrize("net, point, message", [
    ("", (0, 0), "label: net"),
    ("SUM", (0,), "label: point"),
    ("SUM", "0,0", "label: point"),
])
def test_label_checks_its_net_and_point(canvas, net, point, message):
    with pytest.raises(RequestError, match=message):
        canvas.label("Metal2", net, point)


@pytest.mark.parametrize("point, message", [((2, 0), "label: x = 2 nm is off the 5 nm grid"),
                                            ((0, 0.5), "label: y = 0.5")])
def test_label_off_the_grid_is_refused(canvas, point, message):
    with pytest.raises((RangeError, RequestError), match=message):
        canvas.label("Metal2", "SUM", point)


def test_label_draws_a_text_and_no_pin(canvas):
    canvas.box("Metal2", 0, 0, 1000, 400)
    canvas.label("Metal2", "SUM", (100, 200))
    texts = list(canvas.cell.shapes(canvas.layer("Metal2.text")).each())
    assert [(shape.text_string, shape.text_pos.x, shape.text_pos.y) for shape in texts] == [("SUM", 100, 200)]
    assert canvas.cell.shapes(canvas.layer("Metal2.pin")).is_empty()
    assert "SUM" not in canvas.pins
    assert canvas.labels == {"SUM": ("Metal2", (100, 200))}


@pytest.mark.parametrize("point, drawn", [((1000, 400), True), ((1005, 200), False), ((500, 405), False),
                                          ((500, 200), False)])
def test_label_needs_its_metal_under_the_point(canvas, point, drawn):
    # the edge of the shape still names it, one grid step past the edge does not, nor another metal
    canvas.box("Metal2" if point != (500, 200) else "Metal3", 0, 0, 1000, 400)
    if drawn:
        canvas.label("Metal2", "SUM", point)
        return
    with pytest.raises(RequestError, match=re.escape(f"label: no Metal2 shape lies under ({point[0] / 1000:g}, "
                                                     f"{point[1] / 1000:g}) um")):
        canvas.label("Metal2", "SUM", point)
    assert canvas.cell.shapes(canvas.layer("Metal2.text")).is_empty()


def test_label_finds_the_metal_of_a_placed_cell(canvas, unit):
    canvas.place(unit, 10000, 20000)
    metal, (x1, y1, x2, y2) = unit.terminals["S"]
    canvas.label(metal, "S", (x1 + 10000, y1 + 20000))
    with pytest.raises(RequestError, match=f"label: no {metal} shape"):
        canvas.label(metal, "S", (x1, y1))


@pytest.mark.parametrize("first, second", [("SUM", "SUM"), ("SUM", "sum"), ("sum", "SUM")])
def test_a_port_and_a_label_never_share_a_net(first, second):
    canvas = Canvas("both", GRID)
    canvas.box("Metal2", 0, 0, 1000, 400)
    canvas.pin("Metal2", first, (0, 0, 1000, 400))
    with pytest.raises(RequestError, match=f"label: net '{second}' is the port '{first}'"):
        canvas.label("Metal2", second, (100, 200))
    other = Canvas("other", GRID)
    other.box("Metal2", 0, 0, 1000, 400)
    other.label("Metal2", first, (100, 200))
    with pytest.raises(RequestError, match=f"pin: net '{second}' already has a label without a pin \\('{first}'\\)"):
        other.pin("Metal2", second, (0, 0, 1000, 400))


@pytest.mark.parametrize("value", ["yes", 1, None])
def test_pair_guard_gate_must_be_true_or_false(value):
    with pytest.raises(RequestError, match="guard_gate must be True or False"):
        pair("nmos", 4, 1, units=2, guard_gate=value)
