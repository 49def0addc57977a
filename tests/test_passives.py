import re

import pytest

from bhiko import spice
from bhiko.cells import REQUESTS
from bhiko.devices import RangeError, RequestError, cmim, rppd

# Requests just inside each limit are cells that signoff judges (bhiko/cells.py).
# Here stand the requests just past each limit, which must never be drawn.
CMIM_PAST = [
    (dict(w=75.05, l=75.05), "MIM.g"),
    (dict(w=75, l=75.005), "MIM.g"),
    (dict(w=1.135, l=2), "MIM.a"),
    (dict(w=2, l=1.135), "MIM.a"),
    (dict(w=1.14, l=1.14), "MIM.f"),
    (dict(w=1000.005, l=1.14), "cmim_maxLW"),
    (dict(w=1.14, l=1000.005), "cmim_maxLW"),
]
CMIM_INSIDE = [dict(w=75, l=75), dict(w=1.14, l=1.145), dict(w=1.14, l=1000)]

RPPD_PAST = [
    (dict(w=0.495, l=1), "Rppd.a"),
    (dict(w=1000.005, l=1), "rppd_maxW"),
    (dict(w=1, l=0.495), "Rppd.e"),
    (dict(w=1, l=1000.005), "rppd_maxL"),
    (dict(w=1, l=1, segments=0), "segments"),
    (dict(w=0.5, l=0.5, segments=102), "rppd_maxB"),
]
RPPD_INSIDE = [dict(w=0.5, l=0.5), dict(w=0.5, l=1000), dict(w=1000, l=0.5), dict(w=0.5, l=0.5, segments=101)]


@pytest.mark.parametrize("request_, rule", CMIM_PAST, ids=str)
def test_cmim_just_past_is_refused(request_, rule):
    with pytest.raises(RangeError, match=re.escape(rule)):
        cmim(**request_)


@pytest.mark.parametrize("request_, rule", RPPD_PAST, ids=str)
def test_rppd_just_past_is_refused(request_, rule):
    with pytest.raises(RangeError, match=re.escape(rule)):
        rppd(**request_)


def test_each_limit_just_inside_is_a_built_cell():
    for request in CMIM_INSIDE:
        assert ("cmim", request) in REQUESTS
    for request in RPPD_INSIDE:
        assert ("rppd", request) in REQUESTS


@pytest.mark.parametrize("make, request_, error, message", [
    (cmim, dict(w=-7, l=7), RequestError, "positive length"),
    (cmim, dict(w="7u", l=7), RequestError, "length in um"),
    (cmim, dict(w=7, l=None), RequestError, "length in um"),
    (cmim, dict(w=7.0001, l=7), RangeError, "off the 5 nm grid"),
    (cmim, dict(w=7, l=7, m=2), RequestError, "unknown parameter"),
    (cmim, dict(w=7, l=7, name="7x7"), RequestError, "identifier"),
    (rppd, dict(w=1, l=float("nan")), RequestError, "l = nan is not a finite length"),
    (rppd, dict(w=1, l=20, segments=2.0), RequestError, "whole number"),
    (rppd, dict(w=1, l=20, segments="20"), RequestError, "whole number"),
    (rppd, dict(w=1, l=20, well="VCM"), RequestError, "True or False"),
    (rppd, dict(w=1, l=20, b=1), RequestError, "unknown parameter"),
])
def test_garbled_request_is_refused(make, request_, error, message):
    with pytest.raises(error, match=message):
        make(**request_)


@pytest.mark.parametrize("make, request_", [(cmim, dict(w=7)), (rppd, dict(l=20))])
def test_missing_size_is_refused(make, request_):
    with pytest.raises(TypeError):
        make(**request_)


def test_cmim_lists_the_top_plate_first():
    device = cmim(7, 7)
    assert device.spice.splitlines()[1:-1] == ["XC1 PLUS MINUS cap_cmim w=7u l=7u"]


def test_rppd_segments_are_in_series_on_the_body_node():
    device = rppd(1, 20, segments=3)
    assert device.spice.splitlines()[1:-1] == [
        "XR1 PLUS r1 BN rppd w=1u l=20u",
        "XR2 r1 r2 BN rppd w=1u l=20u",
        "XR3 r2 MINUS BN rppd w=1u l=20u",
    ]
    assert " m=" not in device.spice


def test_rppd_body_shows_in_the_cell_name():
    assert rppd(1, 20, segments=20).name == "rppd_w1_l20_s20"
    assert rppd(1, 20, segments=20, well=True).name == "rppd_w1_l20_s20_nw"


def test_bottom_plate_margin_at_the_slit_limit_is_drawn(kit_with):
    kit_with("Mim_c", 30.0)
    cmim(7, 7)


def test_bottom_plate_margin_past_the_slit_limit_is_refused(kit_with):
    kit_with("Mim_c", 30.005)
    with pytest.raises(RangeError, match="Slt.c"):
        cmim(7, 7)


# nominal values against ngspice on the generator's own netlist, typical corner at 27 C

def test_rppd_nominal_agrees_with_ngspice():
    device = rppd(1, 20, segments=20)
    assert device.unit == "Ohm"
    assert device.nominal == pytest.approx(spice.ohms(device), rel=0.005)


def test_cmim_nominal_agrees_with_ngspice():
    device = cmim(7, 7)
    # 1 nA for 10 us charges 74.6 fF to about 134 mV
    assert device.unit == "F"
    assert device.nominal == pytest.approx(spice.farads(device, 1e-9), rel=0.005)
