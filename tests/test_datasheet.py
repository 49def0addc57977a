import importlib.util

import pytest

from bhiko import spec

from conftest import CASES, ROOT

VALUES = CASES / "values"


def load(path, name):
    module_spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


datasheet = load(ROOT / "scripts" / "datasheet.py", "datasheet")
ROWS = spec.rows(spec.CONFIG)


def test_values_read():
    values = datasheet.read_values(VALUES / "good.csv")
    assert values[0] == ("loop_gain_50hz", "tt", 141.3298, "V/V", "schematic")
    assert len(values) == 10


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no signoff values file"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("name, message", [
    ("no_netlist_column.csv", "header"),
    ("short_line.csv", "line 2 has 4 fields"),
    ("word_value.csv", "not a number"),
    ("nan_value.csv", "not a finite number"),
    ("header_only.csv", "holds no values"),
])
def test_garbled_values_fail(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(VALUES / name)


def test_worst_of_a_floor_is_the_least_in_either_order():
    low = ("loop_gain_50hz", "slow_hot", 115.4, "V/V", "schematic")
    high = ("loop_gain_50hz", "fast_cold", 176.2, "V/V", "schematic")
    for values in ([low, high], [high, low]):
        _, worst, count = datasheet.worst_rows(values, ROWS)["loop_gain_50hz"]
        assert worst == low and count == 2


def test_worst_of_a_ceiling_is_the_greatest_in_either_order():
    low = ("saturated_body_current", "slow_hot", 6.35, "uA", "schematic")
    high = ("saturated_body_current", "fast_cold", 9.74, "uA", "schematic")
    for values in ([low, high], [high, low]):
        _, worst, _ = datasheet.worst_rows(values, ROWS)["saturated_body_current"]
        assert worst == high


def test_worst_rows_of_the_case_file():
    picked = datasheet.worst_rows(datasheet.read_values(VALUES / "good.csv"), ROWS)
    assert picked["loop_gain_50hz"][1][1] == "slow_hot"
    assert picked["saturated_body_current"][1][1] == "fast_cold"
    assert picked["phase_margin_body_sweep"][1][1] == "tt cbody=500p"


def test_row_the_configuration_lacks_fails():
    with pytest.raises(datasheet.DatasheetError, match="nokit_gain"):
        datasheet.worst_rows(datasheet.read_values(VALUES / "unknown_row.csv"), ROWS)


def test_body_sweep_is_sorted_by_capacitance():
    sweep = datasheet.body_sweep(datasheet.read_values(VALUES / "good.csv"))
    assert sweep["tt"] == [(50.0, 78.6077), (200.0, 50.7345), (500.0, 34.1967)]
    assert sweep["fast_cold"] == [(200.0, 48.4196)]


def test_garbled_body_capacitance_fails():
    with pytest.raises(datasheet.DatasheetError, match="body capacitance"):
        datasheet.body_sweep(datasheet.read_values(VALUES / "sweep_garbled.csv"))


def test_values_without_the_sweep_fail():
    with pytest.raises(datasheet.DatasheetError, match="no phase_margin_body_sweep"):
        datasheet.body_sweep(datasheet.read_values(VALUES / "no_sweep.csv"))


def test_table_names_the_run_and_each_limit():
    picked = datasheet.worst_rows(datasheet.read_values(VALUES / "good.csv"), ROWS)
    text = datasheet.table(picked, "signoff run at commit nokit00")
    assert "from the values of signoff run at commit nokit00" in text
    assert "at least 100 V/V" in text and "at most 10 uA" in text
    assert "phase_margin_body_sweep (stretch)" in text


def test_loop_data_reads():
    points = datasheet.read_bode((VALUES / "bode_good.txt").read_text())
    assert points == [(1e-3, 91.0, -2.0), (1.047129e-3, 90.0, -2.1)]


@pytest.mark.parametrize("name, message", [
    ("bode_three_columns.txt", "not four numbers"),
    ("bode_two_frequencies.txt", "two frequencies"),
])
def test_garbled_loop_data_fails(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_bode((VALUES / name).read_text())


def test_empty_loop_data_fails():
    with pytest.raises(datasheet.DatasheetError, match="fewer than two"):
        datasheet.read_bode("")


def test_bench_without_the_loop_fails():
    with pytest.raises(datasheet.DatasheetError, match="let loop_phase"):
        datasheet.bode_deck("* bench\n.control\nset num_threads=1\nop\n.endc\n.end\n")


def test_loop_bench_gives_the_bode_data(netlists):
    corner = spec.corners(spec.CONFIG)["tt"]
    points = datasheet.bode(corner, netlists / "benches" / "rld_integrator_loop_tb.spice")
    assert len(points) > 400
    # the bench's own crossover is near 5.15 kHz at tt
    crossing = next(f for f, g, _ in points if g < 0)
    assert 4.9e3 < crossing < 5.4e3
    assert max(g for _, g, _ in points) > 60
