import math

import pytest

from bhiko.devices import RangeError, RequestError, cmim, nmos, pmos, rppd
from bhiko.devices.base import Limit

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
    with pytest.raises(RequestError, match=f"{parameter} must be a positive length"):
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
