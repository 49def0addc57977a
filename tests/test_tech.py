import pytest

from bhiko import tech


def test_rules_read_from_the_deck():
    t = tech.tech()
    assert t.grid == 5
    assert t["Gat.a1"] == 130
    assert t["M1.d"] > 0
    assert t.device["nmos_maxNG"] == 100


def test_every_rule_has_a_section():
    for rule in tech.RULES:
        assert tech.section(rule).startswith("SG13G2 Layout Rules, section ")


def test_unknown_kit_refused():
    with pytest.raises(tech.KitError, match="unknown kit 'nokit'"):
        tech.Tech(kit="nokit")


def test_missing_pdk_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.Tech()


def test_pdk_root_without_the_kit_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not found under PDK_ROOT"):
        tech.Tech()


def test_missing_rule_file_refused(tmp_path):
    with pytest.raises(tech.KitError, match="cannot read the DRC rule table"):
        tech.Tech(rules_file=tmp_path / "absent.json")


@pytest.mark.parametrize("name, message", [
    ("garbled_rules.json", "not valid JSON"),
    ("rules_without_section.json", "no drc_rules section"),
    ("rules_missing_cnt_a.json", "rule NW.a is missing"),
])
def test_bad_rule_file_refused(cases, name, message):
    with pytest.raises(tech.KitError, match=message):
        tech.Tech(rules_file=cases / name)


def test_bad_device_table_refused(cases):
    with pytest.raises(tech.KitError, match="unknown unit"):
        tech.Tech(device_file=cases / "pcells_bad_unit.json")
