import shutil

import pytest

from bhiko import models, tech

FILES = ["cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib", "capacitors_mod.lib"]


@pytest.fixture
def kit_models(tmp_path):
    """A copy of the kit's model files that a test may change."""
    source = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    for name in FILES:
        shutil.copy(source / name, tmp_path / name)
    return tmp_path


def _replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_values_read_from_the_kit():
    p = models.Passives()
    assert p.rsh == {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
    assert p.carea["bcs"] == pytest.approx(0.9 * 1.5e-15)
    assert p.carea["wcs"] == pytest.approx(1.1 * 1.5e-15)
    assert p.rppd_tc1 == pytest.approx(170e-6)


def test_hand_figures():
    p = models.Passives()
    # 20 squares of 260 Ohm on a 1 um strip narrowed by 12 nm of model offsets, 35 Ohm per head
    assert p.rppd_ohms(1e-6, 20e-6) == pytest.approx(260 * 20 / 1.012 + 2 * 35, rel=1e-9)
    # 49 um2 at 1.5 fF/um2 and 28 um of edge at 40 aF/um
    assert p.cmim_farads(7e-6, 7e-6) == pytest.approx(73.5e-15 + 1.12e-15, rel=1e-9)
    assert p.rppd_ohms(1e-6, 20e-6, corner="wcs", temp=85) > p.rppd_ohms(1e-6, 20e-6, temp=85)


@pytest.mark.parametrize("name", FILES)
def test_missing_model_file_is_refused(kit_models, name):
    (kit_models / name).unlink()
    with pytest.raises(tech.KitError, match="cannot read the model file"):
        models.Passives(models=kit_models)


def test_garbled_corner_is_refused(kit_models, cases):
    shutil.copy(cases / "cornerRES_garbled.lib", kit_models / "cornerRES.lib")
    with pytest.raises(tech.KitError, match="rsh_rppd = '2x60'.* is not a number"):
        models.Passives(models=kit_models)


def test_missing_corner_is_refused(kit_models):
    _replace(kit_models / "cornerCAP.lib", ".LIB cap_wcs\n", ".LIB cap_worst\n")
    with pytest.raises(tech.KitError, match="no .param cap_carea in section cap_wcs"):
        models.Passives(models=kit_models)


def test_unexpected_width_offset_is_refused(kit_models):
    _replace(kit_models / "resistors_mod.lib", "+weff=w+0.006e-6", "+weff=w*1.01")
    with pytest.raises(tech.KitError, match="is not w plus a width"):
        models.Passives(models=kit_models)


def test_missing_model_card_is_refused(kit_models):
    _replace(kit_models / "capacitors_mod.lib", ".model cmim_core C", ".model cmim_other C")
    with pytest.raises(tech.KitError, match="no model cmim_core"):
        models.Passives(models=kit_models)


# the check takes the least sheet resistance of the corners, so a bad one fails wherever it is
@pytest.mark.parametrize("section, good", [("res_bcs", "234.0"), ("res_wcs", "286.0")])
def test_non_positive_sheet_resistance_is_refused(kit_models, section, good):
    text = (kit_models / "cornerRES.lib").read_text()
    start = text.index(f".LIB {section}\n")
    at = text.index(f"rsh_rppd  = {good}", start)
    text = text[:at] + "rsh_rppd  = -1.0" + text[at + len(f"rsh_rppd  = {good}"):]
    (kit_models / "cornerRES.lib").write_text(text)
    with pytest.raises(tech.KitError, match="rsh_rppd of -1.0 .* is not positive"):
        models.Passives(models=kit_models)
