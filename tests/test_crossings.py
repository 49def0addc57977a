from dataclasses import replace

import pytest

from bhiko import bench, spec

from conftest import CASES, ROOT, load_script

VALUES = CASES / "values"


crossings = load_script(ROOT / "blocks" / "rld_integrator" / "crossings.py", "crossings")
ROWS = spec.rows(spec.CONFIG)
GATING = crossings.rows_by_figure(ROWS)
CORNERS = spec.corners(spec.CONFIG)


def figures(**changed):
    """A bench's figures well inside every row, with some changed."""
    found = {"loop.gain_50hz": 141.0, "loop.pm_deg": 50.6, "loop.crossover_khz": 5.15, "loop.supply_ua": 1.2,
             "loop.offset_mv": 0.93, "noise.vn_uvrms": 1.46, "noise.vn_vref_source_uvrms": 1.6,
             "sat.body_current_ua": 7.9, "ota.supply_ua": 1.2, "ota.iq_ua": 0.41, "ota.pm_deg": 68.2,
             "ota.dc_gain_db": 85.5, "ota.gbw_khz": 259.0, "ota.rout_kohm": 93.6, "ota.vn_uvrms": 1.22,
             "current.source_ua": 31.1, "current.sink_ua": 137.5, "startup.error_mv": 0.92}
    found.update(changed)
    return found


def fake_runner(by_crossing=None, failing=()):
    def runner(name, corner, gating):
        if corner.name in failing and name == "loop":
            raise bench.BenchError(f"the loop bench at {corner.name}: ngspice failed (exit 1)")
        found = figures(**(by_crossing or {}).get(corner.name, {}))
        return {figure: value for figure, value in found.items() if figure.startswith(f"{name}.")}
    return runner


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_every_crossing_is_named_once_and_tt_comes_first():
    found = crossings.crossings()
    assert list(found)[0] == "tt"
    assert len(found) == 1 + 6 * 4
    assert found["slow_hot_res_bcs_cap_bcs"] == spec.Corner("slow_hot_res_bcs_cap_bcs", "ss", 1.08, 85, "bcs", "bcs")
    assert found["fast_hot_high_res_wcs_cap_bcs"] == spec.Corner("fast_hot_high_res_wcs_cap_bcs", "ff", 1.32, 85,
                                                                  "wcs", "bcs")


def test_the_configured_extremes_are_crossings():
    found = crossings.crossings()
    for name in ("tt", "slow_hot", "fast_cold", "slow_cold"):
        assert crossings.held_by(CORNERS[name], found) is not None
    assert crossings.held_by(replace(CORNERS["tt"], temp=28), found) is None


def test_unknown_crossing_fails():
    with pytest.raises(crossings.CrossingsError, match="no crossing named nokit_corner"):
        crossings.pick(["tt", "nokit_corner"])


def test_no_crossing_fails():
    with pytest.raises(crossings.CrossingsError, match="no crossing to run"):
        crossings.pick([])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no signoff values file"):
        crossings.study(tmp_path / "values.csv", tmp_path / "out", ["tt"], runner=fake_runner())


@pytest.mark.parametrize("name, message", [("word_value.csv", "is not a number"),
                                           ("nan_value.csv", "not a finite number"),
                                           ("short_line.csv", "fields"), ("header_only.csv", "holds no values"),
                                           ("no_netlist_column.csv", "header")])
def test_garbled_values_file_fails(tmp_path, name, message):
    with pytest.raises(spec.SpecError, match=message):
        crossings.study(VALUES / name, tmp_path / "out", ["tt"], runner=fake_runner())


def test_failing_run_fails_the_study(tmp_path):
    values = values_file(tmp_path, ["loop_gain_50hz,tt,141.0,V/V,extracted"])
    with pytest.raises(crossings.CrossingsError, match="1 runs failed:\n.*slow_hot_res_bcs_cap_bcs"):
        crossings.study(values, tmp_path / "out", ["tt", "slow_hot_res_bcs_cap_bcs"],
                        runner=fake_runner(failing=("slow_hot_res_bcs_cap_bcs",)))
    assert not (tmp_path / "out").exists()


def test_figures_that_differ_are_kept_without_a_table(tmp_path):
    values = values_file(tmp_path, ["loop_gain_50hz,tt,141.0,V/V,extracted"])
    with pytest.raises(crossings.CrossingsError, match="do not reproduce"):
        crossings.study(values, tmp_path / "out", ["tt"], runner=fake_runner({"tt": {"loop.gain_50hz": 150.0}}))
    assert crossings.read_csv(tmp_path / "out" / "crossings.csv")[0]["tt"]["loop.gain_50hz"] == 150.0
    assert not (tmp_path / "out" / "crossings_table.rst").exists()


def test_study_writes_the_table_and_the_figures(tmp_path):
    values = values_file(tmp_path, ["loop_gain_50hz,tt,141.0,V/V,extracted", "phase_margin,tt,50.6,deg,extracted"])
    runner = fake_runner({"slow_hot_res_bcs_cap_bcs": {"loop.pm_deg": 46.3}})
    judged, compared = crossings.study(values, tmp_path / "out", ["tt", "slow_hot_res_bcs_cap_bcs"], runner=runner)
    assert compared == 2
    assert [(row.name, crossing, state) for row, crossing, _, state in judged if state != "held"] == \
        [("phase_margin", "slow_hot_res_bcs_cap_bcs", "near")]
    text = (tmp_path / "out" / "crossings_table.rst").read_text()
    assert text.startswith(".. Generated by blocks/rld_integrator/crossings.py (make crossings) at commit ")
    assert "slow_hot_res_bcs_cap_bcs (near)" in text
    read, corners, at = crossings.read_csv(tmp_path / "out" / "crossings.csv")
    assert at
    assert read["slow_hot_res_bcs_cap_bcs"]["loop.pm_deg"] == 46.3
    assert corners["slow_hot_res_bcs_cap_bcs"].res == "bcs"


def test_figures_that_differ_from_signoff_fail(tmp_path):
    values = values_file(tmp_path, ["loop_gain_50hz,tt,141.0,V/V,extracted"])
    with pytest.raises(crossings.CrossingsError, match="loop_gain_50hz at tt: 141.4 here, 141 in signoff's run"):
        crossings.study(values, tmp_path / "out", ["tt"], runner=fake_runner({"tt": {"loop.gain_50hz": 141.4}}))


@pytest.mark.parametrize("order", [(29.0, 31.1), (31.1, 29.0)])
def test_a_row_with_two_values_is_compared_by_its_worst_in_either_order(tmp_path, order):
    values = values_file(tmp_path, [f"ota_source_current,tt,{value},uA,extracted" for value in order])
    _, compared = crossings.study(values, tmp_path / "out", ["tt"],
                                  runner=fake_runner({"tt": {"current.source_ua": 29.0}}))
    assert compared == 1


def test_figures_within_the_agreement_pass(tmp_path):
    values = values_file(tmp_path, ["loop_gain_50hz,tt,141.0,V/V,extracted"])
    _, compared = crossings.study(values, tmp_path / "out", ["tt"],
                                  runner=fake_runner({"tt": {"loop.gain_50hz": 141.25}}))
    assert compared == 1


def test_a_whole_study_with_nothing_to_compare_fails(tmp_path):
    values = values_file(tmp_path, ["loop_gain_50hz,nokit_corner,141.0,V/V,extracted"])
    with pytest.raises(crossings.CrossingsError, match="none was compared"):
        crossings.study(values, tmp_path / "out", runner=fake_runner())


@pytest.mark.parametrize("row, value, state", [
    ("phase_margin", 47.01, "held"), ("phase_margin", 46.99, "near"), ("phase_margin", 44.99, "miss"),
    ("input_noise", 1.89, "held"), ("input_noise", 1.91, "near"), ("input_noise", 2.01, "miss"),
    ("saturated_body_current", 9.49, "held"), ("saturated_body_current", 9.51, "near"),
    ("saturated_body_current", 10.01, "miss"),
    ("loop_gain_50hz", 105.1, "held"), ("loop_gain_50hz", 104.9, "near"), ("loop_gain_50hz", 99.9, "miss"),
    ("ota_dc_gain_corners", 70.43, "held"), ("ota_dc_gain_corners", 70.41, "near"),
    ("ota_dc_gain_corners", 69.99, "miss"),
])
def test_states_just_either_side_of_each_tolerance(row, value, state):
    figure = ROWS[row].figure
    judged = crossings.judge({"x": {figure: value}}, {figure: [ROWS[row]]})
    assert [found[3] for found in judged] == [state]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_is_the_least_of_a_floor_and_the_greatest_of_a_ceiling_in_either_order(order):
    values = {"a": {"loop.pm_deg": 46.0, "sat.body_current_ua": 9.0},
              "b": {"loop.pm_deg": 48.0, "sat.body_current_ua": 9.7}}
    ordered = {name: values[name] for name in order}
    gating = {figure: GATING[figure] for figure in ("loop.pm_deg", "sat.body_current_ua")}
    picked = crossings.worst(crossings.judge(ordered, gating))
    assert picked["phase_margin"][1:] == ("a", 46.0)
    assert picked["saturated_body_current"][1:] == ("b", 9.7)


@pytest.mark.parametrize("printed, expected", [([31.1, 29.0], 29.0), ([29.0, 31.1], 29.0)])
def test_a_figure_printed_twice_gives_its_worst(printed, expected):
    assert crossings.reduce("current.source_ua", printed, GATING["current.source_ua"]) == expected


def test_a_figure_printed_twice_without_a_row_fails():
    with pytest.raises(crossings.CrossingsError, match="no row says which is worst"):
        crossings.reduce("loop.offset_mv", [0.9, 1.0], [])


def test_missing_crossings_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="no crossings file"):
        crossings.read_csv(tmp_path / "crossings.csv")


RUN = "# blocks/rld_integrator/crossings.py (make crossings) at commit abc1234\n"
HEAD = "crossing,process,vdd,temp,res,cap,figure,value\n"


@pytest.mark.parametrize("text, message", [
    (HEAD + "tt,tt,1.2,27,typ,typ,loop.pm_deg,50\n", "does not begin with the line"),
    ("# blocks/rld_integrator/crossings.py (make crossings) at commit \n" + HEAD, "does not begin with the line"),
    (RUN + "crossing,process\n", "header"),
    (RUN + HEAD + "tt,tt,1.2,27,typ,typ,loop.pm_deg\n", "fields"),
    (RUN + HEAD + "tt,tt,1.2,27,typ,typ,loop.pm_deg,fifty\n", "not a number"),
    (RUN + HEAD, "holds no figures"),
    (RUN + HEAD + "tt,tt,1.2,27,typ,typ,loop.pm_deg,nan\n", "not a finite number"),
    (RUN + HEAD + "bogus_corner,zz,1.2,27,bcs,bcs,loop.pm_deg,50\n", "not one of the study's"),
    (RUN + HEAD + "tt_res_bcs_cap_bcs,tt,1.2,27,wcs,bcs,loop.pm_deg,50\n", "not one of the study's"),
    (RUN + HEAD + "tt,tt,1.2,27,typ,typ,loop.pm_deg,50\ntt,ss,1.2,27,typ,typ,loop.gain_50hz,141\n", "not one of the study.s"),
])
def test_garbled_crossings_file_fails(tmp_path, text, message):
    path = tmp_path / "crossings.csv"
    path.write_text(text)
    with pytest.raises(crossings.CrossingsError, match=message):
        crossings.read_csv(path)


def test_the_table_is_written_again_from_a_run_with_the_corners_as_they_stand(tmp_path):
    path = tmp_path / "crossings.csv"
    path.write_text(RUN + HEAD + "fast_cold_res_bcs_cap_wcs,ff,1.32,-40,bcs,wcs,sat.body_current_ua,9.74\n"
                    "slow_hot_res_wcs_cap_wcs,ss,1.08,85,wcs,wcs,sat.body_current_ua,6.35\n")
    judged = crossings.render(path, tmp_path)
    assert [(crossing, state) for _, crossing, _, state in judged] == \
        [("fast_cold_res_bcs_cap_wcs", "near"), ("slow_hot_res_wcs_cap_wcs", "held")]
    text = (tmp_path / "crossings_table.rst").read_text()
    assert "from the figures of its run at commit abc1234, with the corners of the configuration at commit" in text
    assert "slow_hot_res_wcs_cap_wcs, CI corner slow_hot" in text


def test_every_near_or_missed_crossing_of_the_committed_study_is_a_corner_of_the_configuration():
    figures, corners, _ = crossings.read_csv(ROOT / "doc" / "crossings.csv")
    judged = crossings.judge(figures, GATING)
    loose = sorted({crossing for _, crossing, _, state in judged
                    if state != "held" and crossings.held_by(corners[crossing], CORNERS) is None})
    assert not loose, f"crossings near or past a limit that CI does not run: {', '.join(loose)}"


def test_the_loop_bench_offset_agrees_with_the_settled_power_up_error():
    # the loop bench's op and the powerup bench's transient both end at the OTA's offset on the body
    figures, corners, _ = crossings.read_csv(ROOT / "doc" / "crossings.csv")
    settled = {where: value for row, where, value, _, _ in spec.read_values(ROOT / "doc" / "signoff_values.csv")
               if row == "block_startup"}
    compared = 0
    for name, found in figures.items():
        corner = crossings.held_by(corners[name], CORNERS)
        if corner in settled:
            assert abs(found["loop.offset_mv"]) == pytest.approx(settled[corner], rel=0.02), corner
            compared += 1
    assert compared >= 4


@pytest.mark.parametrize("values", [{"a": float("nan"), "b": 1.0}, {"b": 1.0, "a": float("nan")}])
def test_no_worst_is_picked_past_a_nan_in_either_order(values):
    with pytest.raises(spec.SpecError, match="no worst can be picked with a = nan"):
        spec.worst(values, "least")
