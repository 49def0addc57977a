import importlib.util
import tomllib

import pytest

from bhiko import loop_check

from conftest import ROOT

SCRIPT = ROOT / "blocks" / "rld_integrator" / "lcapy_extracted.py"


def load():
    spec = importlib.util.spec_from_file_location("lcapy_extracted", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


extracted = load()


def written(tmp_path, loop=None, ota=None, drop=None):
    """A copy of the committed figures with some of them replaced or left out."""
    table = tomllib.loads(extracted.FIGURES.read_text())
    table["loop"].update(loop or {})
    table["ota"].update(ota or {})
    lines = [f'run = "{table["run"]}"']
    for bench in ("loop", "ota"):
        lines.append(f"[{bench}]")
        lines += [f"{name} = {value!r}" for name, value in table[bench].items() if name != drop]
    path = tmp_path / "figures.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_lcapy_agrees_with_the_extracted_block_at_tt():
    found = extracted.check()
    assert [row.name for row in found] == list(loop_check.FIGURES)
    assert all(row.holds for row in found), found
    assert "commit" in tomllib.loads(extracted.FIGURES.read_text())["run"]


def model():
    figures = extracted.read()
    return loop_check.model_figures(loop_check.sizing_passives("tt"), figures["ota"])


@pytest.mark.parametrize("name", ["gain_50hz", "crossover_khz"])
@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_just_inside_holds_and_just_past_misses(tmp_path, name, sign):
    ours = model()[name]
    tolerance = loop_check.TOLERANCES[name][1]
    for step, holds in ((0.999, True), (1.001, False)):
        # the probe's figure that puts the model's error at step times the tolerance, above or below
        probe = ours / (1 + sign * tolerance * step)
        found = {row.name: row for row in extracted.check(written(tmp_path, loop={name: probe}))}
        assert found[name].holds is holds, (name, sign, step, found[name])


@pytest.mark.parametrize("sign", [1, -1])
def test_margin_just_inside_holds_and_just_past_misses(tmp_path, sign):
    ours = model()["pm_deg"]
    tolerance = loop_check.TOLERANCES["pm_deg"][1]
    for step, holds in ((0.999, True), (1.001, False)):
        probe = ours - sign * tolerance * step
        found = {row.name: row for row in extracted.check(written(tmp_path, loop={"pm_deg": probe}))}
        assert found["pm_deg"].holds is holds, (sign, step, found["pm_deg"])


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no extracted figures"):
        extracted.check(tmp_path / "none.toml")


def test_garbled_figures_file_fails(tmp_path):
    path = tmp_path / "figures.toml"
    path.write_text("[loop\ngain_50hz = 141\n")
    with pytest.raises(extracted.ExtractedError, match="is not TOML"):
        extracted.check(path)


@pytest.mark.parametrize("drop", ["gain_50hz", "rout_kohm"])
def test_figures_file_without_a_figure_fails(tmp_path, drop):
    with pytest.raises(extracted.ExtractedError, match=f"{drop} is None"):
        extracted.check(written(tmp_path, drop=drop))


@pytest.mark.parametrize("value", ["nan", "inf", "true", '"141"'])
def test_figures_file_with_a_garbled_figure_fails(tmp_path, value):
    path = written(tmp_path)
    path.write_text(path.read_text().replace("gain_50hz = 141.0993", f"gain_50hz = {value}"))
    with pytest.raises(extracted.ExtractedError, match="gain_50hz is"):
        extracted.check(path)


def test_figures_are_written_from_the_runs_of_a_signoff_folder(tmp_path):
    for bench, lines in (("loop", "gain_50hz = 141.1\npm_deg = 50.6\ncrossover_khz = 5.15\n"),
                         ("ota", "dc_gain_db = 85.5\ngbw_khz = 259\nrout_kohm = 93.6\n")):
        folder = tmp_path / "run" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Doing analysis at TEMP = 27\n" + lines)
    out = tmp_path / "out.toml"
    extracted.write(tmp_path / "run", "a test run", out)
    assert extracted.read(out) == {"loop": {"gain_50hz": 141.1, "pm_deg": 50.6, "crossover_khz": 5.15},
                                   "ota": {"dc_gain_db": 85.5, "gbw_khz": 259.0, "rout_kohm": 93.6}}


def test_folder_without_a_run_or_a_figure_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no loop run at tt"):
        extracted.write(tmp_path, "a test run", tmp_path / "out.toml")
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("gain_50hz = 141.1\npm_deg = 50.6\n")
    with pytest.raises(extracted.ExtractedError, match="crossover_khz 0 times"):
        extracted.write(tmp_path, "a test run", tmp_path / "out.toml")
