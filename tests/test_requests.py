import math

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
    (cmim, dict(w=1000.005, l=10), RangeError, "w = 1000 um is above the maximum of 1000 um"),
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
