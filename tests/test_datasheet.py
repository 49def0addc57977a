import pytest

from bhiko import spec

from conftest import CASES, ROOT, load_script

VALUES = CASES / "values"


datasheet = load_script(ROOT / "scripts" / "datasheet.py", "datasheet")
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


# the schematic figures beside the extracted ones

def schematic_cells(text, name):
    """The two schematic cells of one row of the table."""
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.removeprefix("     - ") for line in lines[start + 6:start + 8]]


def test_one_file_table_is_unchanged():
    picked = datasheet.worst_rows(datasheet.read_values(VALUES / "good.csv"), ROWS)
    expected = (VALUES / "good_table.rst").read_text()
    assert datasheet.table(picked, "signoff run at commit nokit00") == expected
    assert datasheet.table(picked, "signoff run at commit nokit00", None, None) == expected


def test_table_puts_the_schematic_worst_beside_each_row():
    picked = datasheet.worst_rows(datasheet.read_values(VALUES / "good.csv"), ROWS)
    schematic = datasheet.worst_rows(datasheet.read_values(VALUES / "schematic.csv"), ROWS)
    text = datasheet.table(picked, "signoff run at commit nokit01", schematic, "signoff run at commit nokit00")
    assert text.splitlines()[0] == (".. Generated by scripts/datasheet.py (make datasheet) from the values of "
                                    "signoff run at commit nokit01 beside the schematic values of "
                                    "signoff run at commit nokit00. Do not edit.")
    assert "     - values\n     - schematic worst\n     - schematic where\n" in text
    assert schematic_cells(text, "loop_gain_50hz") == ["124.9", "slow_hot"]
    assert schematic_cells(text, "saturated_body_current") == ["9.214", "fast_cold"]

    # the one-file columns are as before
    one_file = datasheet.table(picked, "signoff run at commit nokit01").splitlines()
    kept = [line for index, line in enumerate(text.splitlines()) if index < 5 or (index - 5) % 8 < 6]
    assert kept[1:] == one_file[1:]


def test_row_missing_from_the_schematic_values_is_not_run():
    picked = datasheet.worst_rows(datasheet.read_values(VALUES / "good.csv"), ROWS)
    schematic = datasheet.worst_rows(datasheet.read_values(VALUES / "schematic.csv"), ROWS)
    text = datasheet.table(picked, "nokit01", schematic, "nokit00")
    lines = text.splitlines()
    start = lines.index("   * - phase_margin_body_sweep (stretch)")
    assert lines[start + 2:start + 8] == ["     - 34.2", "     - tt cbody=500p", "     - schematic", "     - 4",
                                          "     - not run", "     - not run"]


def test_row_only_in_the_schematic_values_is_listed_as_not_run():
    extracted = [("loop_gain_50hz", "slow_hot", 112.1, "V/V", "extracted")]
    schematic = [("loop_gain_50hz", "slow_hot", 115.4, "V/V", "schematic"),
                 ("saturated_body_current", "fast_cold", 9.74, "uA", "schematic")]
    text = datasheet.table(datasheet.worst_rows(extracted, ROWS), "nokit01",
                           datasheet.worst_rows(schematic, ROWS), "nokit00")
    lines = text.splitlines()
    start = lines.index("   * - saturated_body_current")
    assert lines[start + 1:start + 8] == ["     - at most 10 uA", "     - not run", "     - not run", "     - not run",
                                          "     - 0", "     - 9.74", "     - fast_cold"]


@pytest.mark.parametrize("name, unit, worst", [
    ("loop_gain_50hz", "V/V", ["115.4", "slow_hot"]),
    ("saturated_body_current", "uA", ["176.2", "fast_cold"]),
])
def test_schematic_worst_of_a_floor_and_a_ceiling_in_either_order(name, unit, worst):
    extracted = [(name, "tt", 141.3, unit, "extracted")]
    low = (name, "slow_hot", 115.4, unit, "schematic")
    high = (name, "fast_cold", 176.2, unit, "schematic")
    for values in ([low, high], [high, low]):
        text = datasheet.table(datasheet.worst_rows(extracted, ROWS), "nokit01",
                               datasheet.worst_rows(values, ROWS), "nokit00")
        assert schematic_cells(text, name) == worst


def test_schematic_row_in_another_unit_fails():
    extracted = [("saturated_body_current", "fast_cold", 9.74, "uA", "extracted")]
    schematic = [("saturated_body_current", "fast_cold", 9214.0, "nA", "schematic")]
    with pytest.raises(datasheet.DatasheetError, match="in uA .* and in nA"):
        datasheet.table(datasheet.worst_rows(extracted, ROWS), "nokit01",
                        datasheet.worst_rows(schematic, ROWS), "nokit00")


# the schematic file is read and checked before ngspice runs, so these need no netlists
@pytest.mark.parametrize("name, message", [
    ("absent.csv", "schematic values: no signoff values file"),
    ("schematic_short_line.csv", "schematic values: .* line 3 has 4 fields"),
    ("no_netlist_column.csv", "schematic values: .* header"),
    ("word_value.csv", "schematic values: .* not a number"),
    ("unknown_row.csv", "schematic values: .* nokit_gain"),
])
def test_missing_or_garbled_schematic_values_fail(tmp_path, name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.make(VALUES / "good.csv", "nokit01", tmp_path, deck=tmp_path / "absent.spice",
                       schematic_path=VALUES / name, schematic_run="nokit00")
    assert not (tmp_path / "datasheet_rows.rst").exists()


def test_main_reports_a_garbled_schematic_file(tmp_path, capsys):
    code = datasheet.main(["datasheet.py", str(VALUES / "good.csv"), "nokit01", str(tmp_path),
                           str(VALUES / "schematic_short_line.csv"), "nokit00", "--bode", "tt",
                           "--sweep", str(VALUES / "rvcm_sweep.csv")])
    assert code == 1
    assert "datasheet: schematic values:" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [
    ["good.csv", "nokit01", "out", "schematic.csv", "--bode", "tt", "--sweep", "rvcm_sweep.csv"],
    ["good.csv", "nokit01", "out", "schematic.csv", "", "--bode", "tt", "--sweep", "rvcm_sweep.csv"],
    ["good.csv", "nokit01", "out", "schematic.csv", "nokit00", "extra", "--bode", "tt", "--sweep", "rvcm_sweep.csv"],
    ["good.csv", "nokit01", "--bode", "tt", "--sweep", "rvcm_sweep.csv"],
    ["good.csv", "nokit01", "out", "--sweep", "rvcm_sweep.csv"],
    ["good.csv", "nokit01", "out", "--bode", "tt"],
    ["good.csv", "nokit01", "out", "--bode", "tt", "--sweep"],
])
def test_wrong_arguments_give_the_usage(arguments, capsys):
    assert datasheet.main(["datasheet.py", *arguments]) == 2
    err = capsys.readouterr().err
    assert err.startswith("Datasheet rows and loop plots:") and "[SCHEMATIC_VALUES.csv SCHEMATIC_RUN]" in err


def test_datasheet_with_both_runs(netlists, tmp_path):
    deck = netlists / "benches" / "rld_integrator_loop_tb.spice"
    picked, schematic = datasheet.make(VALUES / "good.csv", "nokit01", tmp_path, deck=deck,
                                       schematic_path=VALUES / "schematic.csv", schematic_run="nokit00",
                                       sweep_path=VALUES / "rvcm_sweep.csv", netlist=None)
    text = (tmp_path / "datasheet_rows.rst").read_text()
    assert "from the values of nokit01 beside the schematic values of nokit00" in text
    assert schematic_cells(text, "loop_gain_50hz") == ["124.9", "slow_hot"]
    assert set(picked) - set(schematic) == {"phase_margin_body_sweep"}
    assert (tmp_path / "loop_bode.png").is_file() and (tmp_path / "loop_pm_body.png").is_file()
    assert (tmp_path / "cmrr_residual_gain.png").is_file()


def test_unknown_bode_corner_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no corner named nokit_corner for the Bode plot"):
        datasheet.make(VALUES / "good.csv", "nokit01", tmp_path, bode_corners=["tt", "nokit_corner"])
    assert not (tmp_path / "datasheet_rows.rst").exists()


def test_residual_sweep_is_ordered_by_gain_with_the_50hz_residual():
    points = datasheet.residual_sweep(datasheet.read_values(VALUES / "rvcm_sweep.csv"))
    assert [(gain, round(residual, 6), where) for gain, residual, where in points] == [
        (4.89, 15.0, "tt rvcm=12.5meg"), (29.8, 2.5, "tt rvcm=1.6meg"), (141.1, 0.52, "tt rvcm=6k")]


# the sweep file is read before ngspice runs, so these need no netlists
@pytest.mark.parametrize("name, message", [
    ("absent.csv", "sweep values: no signoff values file"),
    ("word_value.csv", "sweep values: .* not a number"),
    ("good.csv", "sweep values: .* is not a point of the sweep over rvcm"),
    ("rvcm_sweep_one_residual.csv", "sweep values: the sweep has 1 residuals at tt rvcm=6k"),
])
def test_missing_or_garbled_sweep_values_fail(tmp_path, name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.make(VALUES / "good.csv", "nokit01", tmp_path, deck=tmp_path / "absent.spice",
                       sweep_path=VALUES / name)
    assert not (tmp_path / "datasheet_rows.rst").exists()


def test_sweep_with_a_residual_and_no_gain_fails():
    values = [("cmrr_residual", "tt rvcm=6k", 0.0005, "mVpp", "layout"),
              ("cmrr_residual", "tt rvcm=6k", 0.0006, "mVpp", "layout")]
    with pytest.raises(datasheet.DatasheetError, match="a residual and no loop gain at tt rvcm=6k"):
        datasheet.residual_sweep(values)
