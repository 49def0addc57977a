import importlib.util
import subprocess
import sys
from decimal import Decimal

import pytest

from conftest import CASES, ROOT

BENCH = CASES / "bench"
STUB = BENCH / "stub"


def load(path, name):
    module_spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


bench = load(ROOT / "blocks" / "rld_integrator" / "bench.py", "rld_integrator_bench")


@pytest.fixture(autouse=True)
def stub_python(monkeypatch):
    # the stub Makefile draws its GDS with this Python, which has klayout
    monkeypatch.setenv("PYTHON", sys.executable)


# netlist

def test_devices_read_through_the_hierarchy():
    devices = bench.read_devices(BENCH / "good.spice")
    assert bench.count_models(devices) == {"sg13_lv_nmos": 5, "sg13_lv_pmos": 1, "rppd": 2, "cap_cmim": 1}
    shapes = {(item.model, item.w, item.l, item.ng) for item in devices}
    assert shapes == {
        ("sg13_lv_nmos", Decimal(2), Decimal(10), 1),
        ("sg13_lv_nmos", Decimal(12), Decimal(10), 12),
        ("sg13_lv_pmos", Decimal(20), Decimal(4), 5),
        ("rppd", Decimal(1), Decimal("20.035"), 1),
        ("cap_cmim", Decimal("45.59"), Decimal("45.59"), 1),
    }
    assert any(item.where.endswith("(XOTA/XTAIL[0]/XM2)") for item in devices)


@pytest.mark.parametrize("text, metres", [
    ("2u", "2e-6"), ("1e-6", "1e-6"), ("20.035e-6", "20.035e-6"), ("10000n", "1e-5"),
    ("12U", "1.2e-5"), ("0.5meg", "5e5"), ("3m", "3e-3"), (".5p", "5e-13"), ("7", "7"),
])
def test_numbers_with_scale_suffixes(text, metres):
    assert bench.value(text, "w", "here") == Decimal(metres)


@pytest.mark.parametrize("text", ["1x", "2uu", "u", "{W}", "1e", "2 u"])
def test_unreadable_numbers_fail(text):
    with pytest.raises(bench.BenchError, match="cannot read w="):
        bench.value(text, "w", "here")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no netlist at .*make netlists"):
        bench.read_devices(tmp_path / "rld_integrator.spice")


@pytest.mark.parametrize("name, message", [
    ("garbled_line.spice", "unparsed line in subcircuit rld_integrator: R1 A B 10k"),
    ("garbled_value.spice", "cannot read w=1x"),
    ("missing_w.spice", "sg13_lv_nmos without w"),
    ("missing_l.spice", "cap_cmim without l"),
    ("unknown_model.spice", "unknown model or subcircuit nokit_nmos"),
    ("wrong_nodes.spice", "sg13_lv_nmos takes 4 nodes, this line has 3"),
    ("multiplier.spice", "m=2, the bench draws one device a line"),
    ("multiplied_call.spice", "m=4, the bench draws one device a line"),
    ("short_call.spice", "rld_ota takes 3 nodes, this line has 2"),
    ("bent.spice", "b=2, the bench draws straight resistors only"),
    ("loop.spice", "subcircuit rld_integrator calls itself through rld_integrator > unit"),
    ("no_top.spice", "no subcircuit rld_integrator"),
    ("no_ends.spice", "has no .ends"),
])
def test_garbled_netlists_fail(name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_devices(BENCH / name)


def test_real_netlist_counts(netlists):
    devices = bench.read_devices(netlists / "spice" / "rld_integrator.spice")
    assert bench.count_models(devices) == {"sg13_lv_nmos": 226, "sg13_lv_pmos": 248, "rppd": 173, "cap_cmim": 17}


# median

@pytest.mark.parametrize("times, middle", [
    ([1.0, 4.0, 2.5], 2.5),
    ([4.0, 2.5, 1.0], 2.5),
    ([1.0, 2.0, 3.0, 10.0], 2.5),
    ([10.0, 3.0, 2.0, 1.0], 2.5),
])
def test_median(times, middle):
    assert bench.median(times) == middle


def test_median_of_nothing_fails():
    with pytest.raises(bench.BenchError, match="no times"):
        bench.median([])


# builds, on the stub Makefile

def test_stub_build_passes_its_checks(tmp_path):
    assert bench.build_once(STUB, tmp_path) > 0


def test_every_build_gets_a_fresh_folder():
    lines = []
    times = bench.build_times(STUB, 2, "rld_integrator", lines.append)
    assert len(times) == 2
    assert lines[1].startswith("build 2 of 2: ")


@pytest.mark.parametrize("target, message", [
    ("broken", "failed with exit code 2:\n(.|\n)*xschem: cannot open"),
    ("no_gds", "left no GDS at"),
    ("wrong_cell", "the build's GDS: .*rld_integrator.gds has no cell rld_integrator"),
    ("garbled_gds", "the build's GDS: cannot read .*rld_integrator.gds"),
    ("empty_netlist", "empty netlist"),
])
def test_failed_builds_fail(tmp_path, target, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.build_once(STUB, tmp_path, target)


def test_gds_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.gds"
    subprocess.run([sys.executable, str(STUB / "cell.py"), "other", str(other)], check=True)
    with pytest.raises(bench.BenchError, match="other.gds has no cell rld_integrator"):
        bench.check_gds(other)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="left no GDS"):
        bench.check_gds(tmp_path / "rld_integrator.gds")


# kit

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bench.BenchError, match="PDK_ROOT is not set"):
        bench.load_kit_library()


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(bench.BenchError, match="kit ihp-sg13g2 not found"):
        bench.load_kit_library()


def test_kit_without_the_pcell_library_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "python").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(bench.BenchError, match="no PCell library at"):
        bench.load_kit_library()


def test_both_draw_the_devices():
    devices = bench.read_devices(BENCH / "good.spice")
    assert bench.draw_bhiko(devices) > 0
    assert bench.draw_kit(devices, bench.load_kit_library()) > 0


def test_empty_kit_cell_fails():
    broken = bench.Device("sg13_lv_nmos", Decimal(2), Decimal(10), 0, "here")
    with pytest.raises(bench.BenchError, match="here: the kit's PCell nmos drew nothing"):
        bench.draw_kit([broken], bench.load_kit_library())


# command line

def test_builds_default_to_five():
    options = bench.arguments([])
    assert options.builds == 5
    assert options.netlist == bench.ROOT / "build" / "spice" / "rld_integrator.spice"


def test_no_builds_is_refused():
    with pytest.raises(SystemExit) as stop:
        bench.arguments(["--builds", "0"])
    assert stop.value.code == 2


def test_whole_run_on_the_stub(capsys):
    assert bench.main(["--root", str(STUB), "--netlist", str(BENCH / "good.spice"), "--builds", "1"]) == 0
    out = capsys.readouterr().out
    assert "median of 1 builds" in out
    assert "devices: 9, 5 sg13_lv_nmos, 1 sg13_lv_pmos, 2 rppd, 1 cap_cmim" in out
    assert "kit / bhiko: " in out


def test_missing_netlist_exits_non_zero(tmp_path, capsys):
    assert bench.main(["--root", str(STUB), "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "bench: no netlist at" in capsys.readouterr().err


def test_failed_build_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setattr(bench, "TARGET", "broken")
    assert bench.main(["--root", str(STUB), "--netlist", str(BENCH / "good.spice"), "--builds", "1"]) == 1
    assert "failed with exit code" in capsys.readouterr().err
