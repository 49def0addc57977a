import importlib.util
import inspect
import re
import textwrap
from pathlib import Path

import klayout.db as db
import pytest

from bhiko.cells import ringed_nmos, ringed_pmos
from bhiko.devices import RangeError, RequestError, cmim, nmos, pmos, rppd
from bhiko.devices.ring import check_closed
from bhiko.primitives import cap_array, cascode_mirror, driven_guard, pair, res_string, tap_ring

ROOT = Path(__file__).parent.parent
USAGE = ROOT / "doc" / "usage.rst"
EXAMPLE = ROOT / "examples" / "mirror_tail.py"


def example():
    spec = importlib.util.spec_from_file_location("mirror_tail", EXAMPLE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def blocks(text, opening):
    """The indented blocks that follow each line matching `opening`, dedented."""
    found = re.findall(rf"^{opening}\n\n((?:[ ]{{4}}.*\n|\n)+)", text, re.M)
    return [textwrap.dedent(block).strip("\n") for block in found]


@pytest.mark.parametrize("kind, net", [("ptap", "VSS"), ("ntap", "VDD")])
def test_tap_ring_has_its_net_as_its_one_port(kind, net):
    ring = tap_ring(kind, 5, 3)
    assert ring.name == f"tap_ring_{kind}_w5_h3"
    assert ring.ports == [net]
    assert ring.terminals[net] == ("Metal1", ring.ring.taps[0])
    assert ring.inner == (0, 0, 5000, 3000)
    assert ring.ring.outer == (-750, -750, 5750, 3750)
    assert ring.devices == []


def test_tap_ring_takes_a_net_of_its_own():
    ring = tap_ring("ptap", 5, 3, net="AVSS")
    assert ring.ports == ["AVSS"]
    assert ring.name == "tap_ring_ptap_w5_h3_AVSS"


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_tap_ring_at_its_least_inner_size_is_drawn_closed(kind):
    ring = tap_ring(kind, 0.005, 0.005)
    assert ring.inner == (0, 0, 5, 5)
    check_closed(ring.ring.taps, [ring.inner])
    contacts = ring.cell.bbox(ring.layout.find_layer(6, 0))
    assert not contacts.empty()


@pytest.mark.parametrize("request_, error, message", [
    (dict(w=0, h=1), RequestError, "w must be a positive length in um, got 0"),
    (dict(w=1, h=0), RequestError, "h must be a positive length in um, got 0"),
    (dict(w=1, h=0.0004), RangeError, "h = 0.0004 um is less than one 5 nm grid step"),
    (dict(w=0.004, h=1), RangeError, "w = 0.004 um is off the 5 nm grid"),
    (dict(w=1.001, h=1), RangeError, "w = 1.001 um is off the 5 nm grid"),
    (dict(w=1000.5, h=1), RangeError, "inner size: w = 1000.5 um is above the maximum of 1000 um"),
    (dict(w=1, h="2"), RequestError, "h must be a length in um"),
    (dict(w=1, h=1, net="V SS"), RequestError, "net must be a net name"),
    (dict(w=1, h=1, width=2), RequestError, "unknown parameter(s) width"),
])
def test_tap_ring_refuses_a_bad_request_by_its_parameter(request_, error, message):
    with pytest.raises(error) as caught:
        tap_ring("ptap", **request_)
    assert message in str(caught.value)


@pytest.mark.parametrize("kind", ["ptab", "PTAP", "nmos", None])
def test_tap_ring_of_a_garbled_kind_names_the_kinds(kind):
    with pytest.raises(RequestError, match="kind must be one of ptap, ntap"):
        tap_ring(kind, 1, 1)


def test_tap_ring_without_its_height_is_refused():
    with pytest.raises(TypeError, match="'h'"):
        tap_ring("ptap", 1)


@pytest.mark.parametrize("make, bulk, model", [(ringed_nmos, "VSS", "nmos_w2_l1_f1_notie"),
                                                (ringed_pmos, "VDD", "pmos_w4_l0p5_f2_notie")])
def test_ring_cell_ties_the_transistor_bulk(make, bulk, model):
    cell = make()
    assert cell.ports == ["D", "G", "S", bulk]
    assert f".subckt {model} D G S B" in cell.spice
    assert f"XM D G S {bulk} {model}" in cell.spice
    assert set(cell.terminals) == set(cell.ports)


def test_worked_example_calls_its_parts(tmp_path):
    module = example()
    cell = module.mirror_tail()
    spice = cell.spice
    for subcircuit in (".subckt mirror_nmos_w1_l2_s1_cas_w1_l2_s1_1to2_u2 IN OUT VC VSS",
                       ".subckt pair_nmos_w4_l1_f1_s1_u2_r1 DA DB GA GB S VSS",
                       ".subckt nmos_w1_l2_f1_notie D G S B", ".subckt nmos_w2_l1_f1_notie D G S B",
                       ".subckt mirror_tail IBIAS VC GA GB DA DB VSS"):
        assert subcircuit in spice
    assert "XMIRROR IBIAS tail VC VSS mirror_nmos_w1_l2_s1_cas_w1_l2_s1_1to2_u2" in spice
    assert "XPAIR DA DB GA GB tail VSS pair_nmos_w4_l1_f1_s1_u2_r1" in spice
    assert "m=" not in spice
    assert set(cell.terminals) == set(module.PORTS)

    assert module.main(["mirror_tail.py", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "mirror_tail.gds"))
    assert layout.top_cell().name == "mirror_tail"
    assert (tmp_path / "spice" / "mirror_tail.spice").read_text().endswith(spice)


@pytest.mark.parametrize("make", [nmos, pmos, cmim, rppd, pair, cascode_mirror, cap_array, res_string, driven_guard,
                                  tap_ring], ids=lambda make: make.__name__)
def test_every_generator_is_documented(make):
    parameters = [name for name, parameter in inspect.signature(make).parameters.items()
                  if parameter.kind is not inspect.Parameter.VAR_KEYWORD]
    missing = [name for name in parameters if not re.search(rf"\b{name}\b", make.__doc__ or "")]
    assert not missing
    assert make.__name__ in USAGE.read_text()


def test_usage_page_snippets_run(tmp_path, monkeypatch, capsys):
    snippets = blocks(USAGE.read_text(), r"\.\. code-block:: python")
    assert snippets
    monkeypatch.chdir(tmp_path)
    scope = {}
    for snippet in snippets:
        exec(compile(snippet, str(USAGE), "exec"), scope)
    printed = capsys.readouterr().out
    assert "nmos_w4_l1_f2 ['D', 'G', 'S', 'B']" in printed
    assert "grid: w = 4.001 um is off the 5 nm grid" in printed
    assert (tmp_path / "build" / "gds" / "ringed_nmos.gds").is_file()
    assert (tmp_path / "build" / "spice" / "ringed_nmos.spice").is_file()


def test_usage_page_quotes_the_worked_example():
    script = [line.strip() for line in EXAMPLE.read_text().splitlines()]
    excerpts = blocks(USAGE.read_text(), "::")
    assert excerpts
    start = 0
    for excerpt in excerpts:
        lines = [line.strip() for line in excerpt.splitlines()]
        found = next((index for index in range(start, len(script)) if script[index:index + len(lines)] == lines),
                     None)
        assert found is not None, f"the usage page quotes lines the example does not hold in this order:\n{excerpt}"
        start = found + len(lines)


def test_readme_first_call_runs(tmp_path, monkeypatch):
    readme = (ROOT / "README.md").read_text()
    section = readme.split("## Using the library", 1)[1].split("\n## ", 1)[0]
    snippets = re.findall(r"```python\n(.*?)```", section, re.S)
    assert snippets
    monkeypatch.chdir(tmp_path)
    for snippet in snippets:
        exec(compile(snippet, "README.md", "exec"), {})
    assert (tmp_path / "build" / "gds" / "nmos_w4_l1_f2.gds").is_file()
    assert (tmp_path / "build" / "spice" / "nmos_w4_l1_f2.spice").is_file()
