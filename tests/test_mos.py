import pytest

from bhiko.cells import build_all
from bhiko.devices import RangeError, RequestError, nmos, pmos
from bhiko.devices.measure import compare

GENERATORS = {"nmos": nmos, "pmos": pmos}


def agrees(device, tmp_path):
    gds, spice = device.write(tmp_path, tmp_path)
    return compare(gds, spice, device.name)


# range limits, just inside and just past
INSIDE = [
    dict(w=0.3, l=0.13),
    dict(w=0.3, l=10),
    dict(w=10, l=0.13),
    dict(w=0.3, l=0.13, fingers=1),
    dict(w=30, l=0.13, fingers=100),
    dict(w=0.3, l=0.13, dummies=0),
]
PAST = [
    (dict(w=0.3, l=0.125), "Gat.a"),
    (dict(w=0.3, l=10.005), "maxL"),
    (dict(w=0.295, l=0.13), "Cnt.c"),
    (dict(w=10.005, l=0.13), "maxW"),
    (dict(w=0.3, l=0.13, fingers=0), "fingers"),
    (dict(w=30.3, l=0.13, fingers=101), "maxNG"),
    (dict(w=0.3, l=0.13, dummies=-1), "dummies"),
]


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("request_", INSIDE, ids=str)
def test_just_inside_is_drawn_as_listed(kind, request_, tmp_path):
    device = GENERATORS[kind](**request_)
    assert agrees(device, tmp_path) == []


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("request_, rule", PAST, ids=str)
def test_just_past_is_refused(kind, request_, rule):
    with pytest.raises(RangeError, match=rule):
        GENERATORS[kind](**request_)


# garbled requests
@pytest.mark.parametrize("request_, error, message", [
    (dict(w=-1, l=0.13), RequestError, "positive length"),
    (dict(w=0, l=0.13), RequestError, "positive length"),
    (dict(w="1u", l=0.13), RequestError, "length in um"),
    (dict(w=1, l=0.1301), RangeError, "off the 5 nm grid"),
    (dict(w=1, l=0.13, fingers=3), RangeError, "equal fingers"),
    (dict(w=1, l=0.13, fingers=2.0), RequestError, "whole number"),
    (dict(w=1, l=0.13, tie="yes"), RequestError, "True or False"),
    (dict(w=1, l=0.13, mult=2), RequestError, "unknown parameter"),
    (dict(w=1, l=0.13, name="two words"), RequestError, "identifier"),
    (dict(w=float("nan"), l=0.13), RequestError, "positive length"),
])
def test_garbled_request_is_refused(request_, error, message):
    with pytest.raises(error, match=message):
        nmos(**request_)


def test_missing_length_is_refused():
    with pytest.raises(TypeError):
        pmos(w=1)


def test_netlist_names_the_kit_models_without_m():
    device = pmos(4, 1, fingers=4, dummies=1)
    assert "XM1 D G S B sg13_lv_pmos w=4u l=1u ng=4" in device.spice
    assert " m=" not in device.spice


@pytest.mark.parametrize("device", build_all(), ids=lambda d: d.name)
def test_built_cells_agree_with_their_netlists(device, tmp_path):
    assert agrees(device, tmp_path) == []


def test_untied_devices_agree(tmp_path):
    assert agrees(nmos(2, 0.5, fingers=2, tie=False), tmp_path) == []
    assert agrees(pmos(2, 0.5, fingers=2, dummies=2, tie=False), tmp_path) == []
