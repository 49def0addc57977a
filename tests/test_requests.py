import math
import re

import klayout.db as db
import numpy as np
import pytest

from bhiko.devices import RangeError, RequestError, cmim, nmos, pmos, rppd
from bhiko.devices.base import Limit
from bhiko.primitives import cap_array, cascode_mirror, pair, res_string

SIZES = {
    "nmos": (nmos, dict(w=1, l=0.13)),
    "pmos": (pmos, dict(w=1, l=0.13)),
    "cmim": (cmim, dict(w=7, l=7)),
    "rppd": (rppd, dict(w=1, l=20)),
}
LENGTHS = [("nmos", "w"), ("nmos", "l"), ("pmos", "w"), ("pmos", "l"),
           ("cmim", "w"), ("cmim", "l"), ("rppd", "w"), ("rppd", "l")]
COUNTS = [("nmos", "fingers"), ("nmos", "dummies"), ("nmos", "stack"),
          ("pmos", "fingers"), ("pmos", "dummies"), ("pmos", "stack"), ("rppd", "segments")]


@pytest.mark.parametrize("value", [math.inf, -math.inf, math.nan], ids=str)
@pytest.mark.parametrize("kind, parameter", LENGTHS)
def test_length_that_is_not_finite_is_refused(kind, parameter, value):
    make, request = SIZES[kind]
    with pytest.raises(RequestError, match=f"{parameter} = {value} is not a finite length"):
        make(**dict(request, **{parameter: value}))


@pytest.mark.parametrize("value", [math.inf, math.nan], ids=str)
@pytest.mark.parametrize("kind, parameter", COUNTS)
def test_count_that_is_not_finite_is_refused(kind, parameter, value):
    make, request = SIZES[kind]
    with pytest.raises(RequestError, match=f"{parameter} must be a whole number"):
        make(**dict(request, **{parameter: value}))


# A count limit prints a count, a length limit a length and an area limit an area.
@pytest.mark.parametrize("make, request_, message", [
    (rppd, dict(w=1, l=20, segments=1000000), "segments = 1000000 is above the maximum of 101"),
    (nmos, dict(w=0.3, l=0.13, stack=101), "is above the maximum of 100"),
    (pmos, dict(w=30.3, l=0.13, fingers=101), "fingers = 101 is above the maximum of 100"),
    (nmos, dict(w=0.3, l=10.005), "l = 10.005 um is above the maximum of 10 um"),
    (rppd, dict(w=1, l=0.495), "l = 0.495 um is below the minimum of 0.5 um"),
    (cmim, dict(w=75, l=75.005), "is above the maximum of 5625 um2"),
    (cmim, dict(w=1.14, l=1.14), "is below the minimum of 1.3 um2"),
])
def test_limit_prints_its_own_unit(make, request_, message):
    with pytest.raises(RangeError) as caught:
        make(**request_)
    assert message in str(caught.value)


def test_limit_of_an_unknown_unit_is_refused():
    with pytest.raises(ValueError, match="unknown unit 'volts'"):
        Limit("v", 0, 1, "a", "b", "volts")


# each garbled request names the parameter that was given
@pytest.mark.parametrize("make, request_, error, message", [
    (pair, dict(kind="nmos", w=1e30, l=1, units=2), RangeError, "w = 1e+30 um is above the maximum of 20 um"),
    (pair, dict(kind="nmos", w=2, l=1e300, units=2), RangeError, "l = 1e+300 um is above the maximum of 10 um"),
    (nmos, dict(w=1e306, l=1), RangeError, "w = 1e+306 um is above the maximum of 10 um"),
    (nmos, dict(w=20.005, l=1, fingers=2), RangeError, "w = 20.005 um is above the maximum of 20 um (2 fingers"),
    (cmim, dict(w=1000.005, l=10), RangeError, "w = 1000.005 um is above the maximum of 1000 um"),
    (rppd, dict(w=1, l=1e9), RangeError, "l = 1e+09 um is above the maximum of 1000 um"),
    (pair, dict(kind="nmos", w=2, l=1, units=2, stack=10 ** 6), RangeError, "stack = 1000000 is above the maximum"),
    (nmos, dict(w=10, l=1, fingers=10, stack=11), RangeError, "fingers x stack = 110 (10 fingers of 11 in series)"),
    (cascode_mirror, dict(kind="nmos", w=1, l=2, cascode_stack=101), RangeError, "cascode_stack = 101 is above"),
    (cascode_mirror, dict(kind="nmos", w=1, l=2, outputs=(10 ** 6,)), RangeError, "outputs = [1000000] with units = 2"),
    (cascode_mirror, dict(kind="nmos", w=1, l=2, outputs=(1,) * 40), RequestError, "outputs adds 79 characters"),
    (res_string, dict(w=0.5, l=2, segments=3, well_net="A" * 95), RequestError, "well_net adds 95 characters"),
    (cap_array, dict(w=5, l=5, units=(2, 2), dummy_net="A" * 90), RequestError, "dummy_net adds 90 characters"),
    (pair, dict(kind="nmos", w=120, l=1, units=120, pattern=["AB" * 20, "BA" * 20] * 3), RequestError,
     "pattern adds 245 characters"),
    (pair, dict(kind="nmos", w=2, l=1, units=2, pattern=[]), RequestError, "pattern must be a non-empty list"),
    (pair, dict(kind="nmos", w=2, l=1, units=2, pattern="ABBA"), RequestError, "pattern must be a non-empty list"),
    (pair, dict(kind="nmos", w=2, l=1, units=2, pattern=[None]), RequestError, "pattern must be a non-empty list"),
    (pair, dict(kind="nmos", w=2, l=1, units=2, pattern=[""]), RequestError, "every row of the pattern"),
    (pair, dict(kind="nmos", w=math.inf, l=1, units=2), RequestError, "w = inf is not a finite length"),
    (pair, dict(kind="nmos", w=6, l=1, units=3), RangeError, "units = 3 is odd"),
    (pair, dict(kind="nmos", w=6, l=1, units=3, rows=3), RangeError, "units = 3 is odd"),
    (pair, dict(kind="nmos", w=6, l=1, units=3, pattern=["ABA", "BAB"]), RangeError, "units = 3 is odd"),
])
def test_garbled_request_names_its_parameter(make, request_, error, message):
    with pytest.raises(error) as caught:
        make(**request_)
    assert message in str(caught.value)


def test_pattern_of_one_side_names_no_dummy_letter():
    with pytest.raises(RangeError) as caught:
        pair("nmos", 2, 1, units=2, pattern=["AA"])
    assert "two labels" in str(caught.value) and " D" not in str(caught.value)


# just inside each new limit
def test_lengths_at_their_maxima_are_drawn():
    assert nmos(20, 10, fingers=2).name.startswith("nmos_w20_l10")
    assert pair("nmos", 20, 10, units=2).name.startswith("pair_nmos_w20_l10")


def test_even_units_a_side_are_drawn():
    assert pair("nmos", 4, 1, units=4, rows=2).name.startswith("pair_")


def test_name_just_inside_the_limit_is_kept():
    base = res_string(0.5, 2, 3, well_net="A")
    room = 100 - len(base.name) + 1
    assert len(res_string(0.5, 2, 3, well_net="A" * room).name) == 100
    with pytest.raises(RequestError, match="well_net adds"):
        res_string(0.5, 2, 3, well_net="A" * (room + 1))


# a whole number past a float's range, and counts printed in powers of ten
@pytest.mark.parametrize("kind, parameter", LENGTHS)
def test_whole_length_past_a_float_is_above_the_maximum(kind, parameter):
    make, request = SIZES[kind]
    with pytest.raises(RangeError, match=f"{parameter} = 1.000e\\+400 um is above the maximum"):
        make(**dict(request, **{parameter: 10 ** 400}))


@pytest.mark.parametrize("make, request_, message", [
    (pair, dict(kind="nmos", w=10 ** 400, l=1, units=2), "w = 1.000e+400 um is above the maximum of 20 um"),
    (pair, dict(kind="nmos", w=2, l=1, units=2, fingers=10 ** 400), "fingers = 1.000e+400 is above the maximum of 100"),
    (pair, dict(kind="nmos", w=2, l=1, units=10 ** 400), "units = 1.000e+400 a side"),
    (cascode_mirror, dict(kind="nmos", w=10 ** 400, l=2), "w = 1.000e+400 um is above the maximum of 10 um"),
    (cascode_mirror, dict(kind="nmos", w=1, l=2, outputs=(10 ** 400,)), "outputs = [1.000e+400] with units = 2"),
    (res_string, dict(w=10 ** 400, l=2, segments=3), "w = 1.000e+400 um is above the maximum"),
    (cap_array, dict(w=10 ** 400, l=5, units=4), "w = 1.000e+400 um is above the maximum"),
])
def test_huge_whole_numbers_are_named(make, request_, message):
    with pytest.raises(RangeError) as caught:
        make(**request_)
    assert message in str(caught.value)


# a given name that a part of the cell already has
@pytest.mark.parametrize("make, request_", [
    (cap_array, dict(w=5, l=5, units=4, name="cmim_w5_l5")),
    (pair, dict(kind="nmos", w=2, l=1, units=2, name="nmos_w1_l1_f1_notie")),
    (cascode_mirror, dict(kind="nmos", w=1, l=2, name="nmos_w1_l2_f1_notie")),
    (cascode_mirror, dict(kind="nmos", w=1, l=2, name="nmos_w1_l2_f1_dummy_notie")),
])
def test_name_of_a_part_is_refused(make, request_):
    with pytest.raises(RequestError, match="is also the name of a part that the cell holds"):
        make(**request_)


def test_netlist_that_calls_itself_is_refused():
    part = nmos(1, 1, tie=False)
    top = cap_array(5, 5, 4)
    top.name = part.name
    top.parts = [part]
    with pytest.raises(RequestError, match="is also the name of a part"):
        top.spice


# the end dummies share the strip's gates with the fingers
@pytest.mark.parametrize("request_, message", [
    (dict(w=1, l=1, dummies=200), "(fingers + 2 x dummies) x stack = 401"),
    (dict(w=0.3, l=0.13, stack=100, dummies=1), "(fingers + 2 x dummies) x stack = 300"),
    (dict(w=0.3, l=0.13, stack=34, dummies=1), "(fingers + 2 x dummies) x stack = 102"),
    (dict(w=0.3, l=0.13, dummies=10 ** 6), "= 2000001"),
])
def test_dummies_past_the_strip_are_refused(request_, message):
    with pytest.raises(RangeError) as caught:
        nmos(**request_)
    assert message in str(caught.value) and "maxNG" in str(caught.value)


def test_dummies_just_inside_the_strip_are_drawn():
    assert nmos(0.3, 0.13, stack=33, dummies=1).name == "nmos_w0p3_l0p13_f1_s33_d1"


# minima named by the parameter that was given
@pytest.mark.parametrize("make, request_, error, message", [
    (cascode_mirror, dict(kind="nmos", w=1, l=2, cascode_l=0.1), RangeError, "cascode_l = 0.1 um is below the minimum"),
    (cascode_mirror, dict(kind="nmos", w=1, l=2, cascode_w=0.1), RangeError, "cascode_w = 0.1 um is below the minimum"),
    (cascode_mirror, dict(kind="nmos", w=0.1, l=2), RangeError, "w = 0.1 um is below the minimum"),
    (cascode_mirror, dict(kind="nmos", w=1, l=2, units=1, outputs=(1,)), RangeError,
     "units = 1 with outputs = [1] give IN, OUT an odd count"),
    (cascode_mirror, dict(kind="nmos", w=1, l=2, units=1, outputs=(1, 3)), RangeError,
     "give IN, OUT1, OUT2 an odd count"),
    (cascode_mirror, dict(kind="nmos", w=1, l=2, outputs=(0,)), RangeError, "outputs[0] = 0 is below the minimum"),
    (pair, dict(kind="nmos", w=0.5, l=1, units=2), RangeError, "w / (units x fingers) = 0.25 um"),
    (res_string, dict(w=0.5, l=2, segments=3, dummies=-1), RangeError, "dummies = -1 is below the minimum of 1"),
    (res_string, dict(w=0.5, l=2, segments=3, dummies=0), RangeError, "dummies = 0 is below the minimum of 1"),
    (cap_array, dict(w=1.3, l=1.3, units=(450, 450)), RangeError, "1024 units (124 of them dummies) are more than"),
    (res_string, dict(w=0.5, l=2, segments=3, well_net="A" * 101, name="x"), RequestError,
     "well_net of 101 characters"),
    (cap_array, dict(w=5, l=5, units=(2, 2), dummy_net="A" * 101, name="x"), RequestError,
     "dummy_net of 101 characters"),
])
def test_request_names_the_parameter_given(make, request_, error, message):
    with pytest.raises(error) as caught:
        make(**request_)
    assert message in str(caught.value)


def test_mirror_with_one_odd_count_is_drawn():
    assert cascode_mirror("nmos", 1, 2, units=1, outputs=(2,)).name.endswith("_1to2_u1")


def test_ring_array_just_inside_the_unit_limit_is_drawn():
    assert cap_array(1.3, 1.3, (420, 421)).name == "cap_array_w1p3_l1p3_c420_421_ring"


def test_net_names_of_the_limit_are_kept():
    assert "A" * 100 in res_string(0.5, 2, 3, well_net="A" * 100, name="x").ports


def test_numpy_numbers_are_taken():
    import numpy as np
    assert nmos(np.float64(1), np.float32(0.5), fingers=np.int64(2)).name == "nmos_w1_l0p5_f2"



# lengths a hair off their nm, such as float32 values

def test_float32_length_is_drawn_as_the_length_it_stands_for():
    assert float(np.float32(0.47)) * 1000 != 470
    given, exact = nmos(2, np.float32(0.47)), nmos(2, 0.47)
    assert given.name == exact.name == "nmos_w2_l0p47_f1"
    assert given.spice == exact.spice
    assert db.LayoutDiff().compare(given.layout, exact.layout, 0)


@pytest.mark.parametrize("make, request_, name", [
    (rppd, dict(w=0.5, l=999.995), "rppd_w0p5_l999p995_s1"),
    (cmim, dict(w=1000, l=1.145), "cmim_w1000_l1p145"),
    (nmos, dict(w=4.325, l=8.125), "nmos_w4p325_l8p125_f1"),
])
def test_float32_lengths_up_to_1000_um_are_taken(make, request_, name):
    assert make(**{key: np.float32(value) for key, value in request_.items()}).name == name


# 0.06 nm either side of 0.47 um, then a length between two grid steps
@pytest.mark.parametrize("l", [0.47006, 0.46994, 0.4725])
def test_length_past_the_snap_is_off_the_grid(l):
    with pytest.raises(RangeError, match=re.escape(f"grid: l = {l} um is off the 5 nm grid")):
        nmos(2, l)


def test_length_within_the_snap_is_taken():
    assert nmos(2, 0.47004).name == "nmos_w2_l0p47_f1"


@pytest.mark.parametrize("value, message", [
    ("0.47", "l must be a length in um, got '0.47'"),
    (math.nan, "l = nan is not a finite length in um"),
    (np.float32("nan"), "l = nan is not a finite length in um"),
    (np.float32("inf"), "l = inf is not a finite length in um"),
])
def test_garbled_length_is_refused_by_name(value, message):
    with pytest.raises(RequestError, match=re.escape(message)):
        nmos(2, value)
