import tomllib
from pathlib import Path

import pytest

from bhiko import tech
from bhiko.cells import REQUESTS, build_all
from bhiko.devices import RangeError, RequestError, nmos, pmos

GENERATORS = {"nmos": nmos, "pmos": pmos}
CONFIG = Path(__file__).parents[1] / "signoff" / "rld_integrator.toml"

# Requests just inside each limit are cells that signoff judges (bhiko/cells.py).
# Here stand the requests just past each limit, which must never be drawn.
PAST = [
    (dict(w=0.3, l=0.125), "Gat.a"),
    (dict(w=0.3, l=10.005), "maxL"),
    (dict(w=0.295, l=0.13), "Cnt.c"),
    (dict(w=10.005, l=0.13), "maxW"),
    (dict(w=0.3, l=0.13, fingers=0), "fingers"),
    (dict(w=30.3, l=0.13, fingers=101), "maxNG"),
    (dict(w=0.3, l=0.13, dummies=-1), "dummies"),
    (dict(w=0.3, l=0.13, stack=0), "stack"),
    (dict(w=0.3, l=0.13, stack=101), "maxNG"),
    (dict(w=1.2, l=0.13, fingers=4, stack=26), "maxNG"),
]


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("request_, rule", PAST, ids=str)
def test_just_past_is_refused(kind, request_, rule):
    with pytest.raises(RangeError, match=rule):
        GENERATORS[kind](**request_)


@pytest.mark.parametrize("kind", GENERATORS)
def test_each_limit_just_inside_is_a_built_cell(kind):
    inside = [dict(w=0.3, l=0.13), dict(w=0.3, l=10), dict(w=10, l=0.13),
              dict(w=30, l=0.13, fingers=100), dict(w=0.3, l=0.13, stack=100),
              dict(w=1.2, l=0.13, fingers=4, stack=25)]
    for request in inside:
        assert (kind, request) in REQUESTS


# garbled requests
@pytest.mark.parametrize("request_, error, message", [
    (dict(w=-1, l=0.13), RequestError, "positive length"),
    (dict(w=0, l=0.13), RequestError, "positive length"),
    (dict(w="1u", l=0.13), RequestError, "length in um"),
    (dict(w=1, l=0.1301), RangeError, "off the 5 nm grid"),
    (dict(w=1, l=0.13, fingers=3), RangeError, "equal fingers"),
    (dict(w=1, l=0.13, fingers=2.0), RequestError, "whole number"),
    (dict(w=1, l=0.13, stack=2.0), RequestError, "whole number"),
    (dict(w=1, l=0.13, stack="8"), RequestError, "whole number"),
    (dict(w=1, l=0.13, stack=True), RequestError, "whole number"),
    (dict(w=1, l=0.13, stack=None), RequestError, "whole number"),
    (dict(w=1, l=0.13, tie="yes"), RequestError, "True or False"),
    (dict(w=1, l=0.13, mult=2), RequestError, "unknown parameter"),
    (dict(w=1, l=0.13, name="two words"), RequestError, "identifier"),
    (dict(w=float("nan"), l=0.13), RequestError, "w = nan is not a finite length"),
])
def test_garbled_request_is_refused(request_, error, message):
    with pytest.raises(error, match=message):
        nmos(**request_)


def test_missing_length_is_refused():
    with pytest.raises(TypeError):
        pmos(w=1)


def devices_of(device):
    found = []
    for line in device.spice.splitlines()[1:-1]:
        name, drain, gate, source, bulk, model, *params = line.split()
        values = dict(param.split("=") for param in params)
        found.append((name, drain, gate, source, bulk, model, values))
    return found


def test_netlist_names_the_kit_models_without_m():
    device = pmos(4, 1, fingers=4)
    assert devices_of(device) == [("XM1", "D", "G", "S", "B", "sg13_lv_pmos", {"w": "4u", "l": "1u", "ng": "4"})]
    assert " m=" not in device.spice


@pytest.mark.parametrize("fingers, outer", [(4, "S"), (3, "D")])
def test_dummies_are_listed_on_the_outer_nets(fingers, outer):
    device = nmos(0.5 * fingers, 0.2, fingers=fingers, dummies=2)
    dummies = {entry[0]: entry[1:] for entry in devices_of(device) if entry[0] != "XM1"}
    size = {"w": "1u", "l": "0.2u", "ng": "2"}
    assert dummies == {"XDL": ("S", "S", "S", "B", "sg13_lv_nmos", size),
                       "XDR": (outer, outer, outer, "B", "sg13_lv_nmos", size)}


def chains(device):
    """Each chain of series devices as its list of nets, end to end."""
    links = {}
    for name, drain, gate, source, _, _, values in devices_of(device):
        label, position = name[1:].rsplit("_", 1)
        links.setdefault(label, []).append((int(position), source, drain, gate, values))
    found = {}
    for label, parts in links.items():
        parts.sort()
        nets = [parts[0][1]]
        for _, source, drain, _, _ in parts:
            assert source == nets[-1]
            nets.append(drain)
        found[label] = (nets, {gate for *_, gate, _ in parts}, [values for *_, values in parts])
    return found


def test_stack_lists_every_gate_with_its_inner_nodes():
    found = chains(nmos(2, 0.5, fingers=2, dummies=1, stack=3))
    assert sorted(found) == ["DL1", "DR1", "M1", "M2"]
    ends = {label: (nets[0], nets[-1]) for label, (nets, _, _) in found.items()}
    assert ends == {"M1": ("S", "D"), "M2": ("D", "S"), "DL1": ("S", "S"), "DR1": ("S", "S")}
    assert {label: gates for label, (_, gates, _) in found.items()} == {
        "M1": {"G"}, "M2": {"G"}, "DL1": {"S"}, "DR1": {"S"}}
    inner = [net for nets, _, _ in found.values() for net in nets[1:-1]]
    assert len(inner) == 4 * 2 and len(set(inner)) == len(inner)
    for _, _, sizes in found.values():
        assert sizes == [{"w": "1u", "l": "0.5u", "ng": "1"}] * 3


def test_stack_with_odd_fingers_ends_its_right_dummies_on_the_drain():
    found = chains(nmos(1.5, 0.5, fingers=3, dummies=2, stack=2))
    assert sorted(found) == ["DL1", "DL2", "DR1", "DR2", "M1", "M2", "M3"]
    for label in ("DR1", "DR2"):
        nets, gates, _ = found[label]
        assert (nets[0], nets[-1], gates) == ("D", "D", {"D"})
    assert (found["M3"][0][0], found["M3"][0][-1]) == ("S", "D")


def test_first_stage_load_is_eight_chains_of_eight():
    found = chains(pmos(80, 10, fingers=8, stack=8))
    assert len(found) == 8
    for nets, gates, sizes in found.values():
        assert len(nets) == 9 and gates == {"G"}
        assert sizes == [{"w": "10u", "l": "10u", "ng": "1"}] * 8


def test_stack_shows_in_the_cell_name():
    assert nmos(2, 0.5, fingers=2, dummies=1, stack=3).name == "nmos_w2_l0p5_f2_s3_d1"
    assert nmos(2, 0.5, fingers=2, dummies=1).name == "nmos_w2_l0p5_f2_d1"


def test_untied_devices_draw():
    # parts for a larger cell that brings the tie, so signoff cannot judge them alone
    assert nmos(2, 0.5, fingers=2, tie=False).name.endswith("_notie")
    assert pmos(2, 0.5, fingers=2, dummies=2, stack=2, tie=False).name.endswith("_notie")


def test_signoff_judges_every_built_cell():
    config = tomllib.loads(CONFIG.read_text())
    assert config["library"]["cells"] == [device.name for device in build_all()]



@pytest.mark.parametrize("rule, value", [("Cnt_a", 0.165), ("V1_a", 0.195)])
def test_kit_with_an_odd_contact_is_refused(kit_with, rule, value):
    kit_with(rule, value)
    with pytest.raises(tech.KitError, match="no centre on the 5 nm grid"):
        nmos(1, 0.13, dummies=1)
