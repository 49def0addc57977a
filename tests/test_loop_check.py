import math

import pytest

from bhiko import loop_check
from bhiko.sizing import rld

PROBE = {"gain_50hz": 140.0, "pm_deg": 50.0, "crossover_khz": 5.0}


def model_with(name, value):
    model = dict(PROBE)
    model[name] = value
    return model


def holds(model):
    return {row.name: row.holds for row in loop_check.compare(model, PROBE)}


@pytest.mark.parametrize("name, inside, past", [
    ("gain_50hz", 140.0 * 1.0499, 140.0 * 1.0501),
    ("gain_50hz", 140.0 * 0.9501, 140.0 * 0.9499),
    ("crossover_khz", 5.0 * 1.0499, 5.0 * 1.0501),
    ("crossover_khz", 5.0 * 0.9501, 5.0 * 0.9499),
    ("pm_deg", 51.99, 52.01),
    ("pm_deg", 48.01, 47.99),
])
def test_tolerance_edges(name, inside, past):
    assert holds(model_with(name, inside))[name]
    assert not holds(model_with(name, past))[name]
    assert all(value for key, value in holds(model_with(name, past)).items() if key != name)


def test_error_is_taken_against_the_probe():
    row = {row.name: row for row in loop_check.compare(model_with("gain_50hz", 147.0), PROBE)}["gain_50hz"]
    assert row.error == pytest.approx(0.05)
    assert row.model == 147.0 and row.probe == 140.0


@pytest.mark.parametrize("name", loop_check.FIGURES)
def test_missing_figure_fails(name):
    model = dict(PROBE)
    del model[name]
    with pytest.raises(loop_check.CheckError, match=name):
        loop_check.compare(model, PROBE)
    with pytest.raises(loop_check.CheckError, match=name):
        loop_check.compare(PROBE, model)


@pytest.mark.parametrize("value", [math.nan, math.inf, "141", None, True])
def test_garbled_figure_fails(value):
    with pytest.raises(loop_check.CheckError, match="not a finite number"):
        loop_check.compare(model_with("gain_50hz", value), PROBE)


def test_negative_gain_fails():
    with pytest.raises(loop_check.CheckError, match="positive"):
        loop_check.compare(model_with("gain_50hz", -141.0), PROBE)


def test_sizing_table_reads():
    passives = loop_check.sizing_passives("tt")
    assert passives.rin == pytest.approx(433.04e3)
    assert passives.cint == pytest.approx(49.999e-12)


def test_missing_sizing_table_fails(tmp_path):
    with pytest.raises(loop_check.CheckError, match="cannot read"):
        loop_check.sizing_passives("tt", tmp_path / "sizing.toml")


def test_garbled_sizing_table_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[corner.tt\nrin_kohm = 433\n")
    with pytest.raises(loop_check.CheckError, match="not valid TOML"):
        loop_check.sizing_passives("tt", path)


def test_sizing_table_without_the_corner_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[corner.slow_hot]\nrin_kohm = 480.71\nrz_kohm = 96.56\nro_kohm = 166.51\ncint_pf = 55.0\n")
    with pytest.raises(loop_check.CheckError, match="no corner tt"):
        loop_check.sizing_passives("tt", path)


def test_sizing_table_without_cint_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[corner.tt]\nrin_kohm = 433.04\nrz_kohm = 86.99\nro_kohm = 150.0\n")
    with pytest.raises(loop_check.CheckError, match="cint_pf"):
        loop_check.sizing_passives("tt", path)


def test_model_needs_the_ota_output_resistance():
    passives = rld.Passives(433.04e3, 86.99e3, 150e3, 50e-12)
    with pytest.raises(loop_check.CheckError, match="rout_kohm"):
        loop_check.model_figures(passives, {"dc_gain_db": 85.47, "gbw_khz": 281.0})


def test_unknown_corner_fails(netlists):
    with pytest.raises(loop_check.CheckError, match="no corner nokit"):
        loop_check.at_corner("nokit", netlists / "benches" / "rld_integrator_loop_tb.spice",
                             netlists / "benches" / "rld_ota_tb.spice")


def test_lcapy_agrees_with_the_probe_at_tt(netlists):
    found = loop_check.at_corner("tt", netlists / "benches" / "rld_integrator_loop_tb.spice",
                                 netlists / "benches" / "rld_ota_tb.spice")
    assert [row.name for row in found] == list(loop_check.FIGURES)
    assert all(row.holds for row in found), found
