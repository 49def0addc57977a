import importlib.util
import json
import subprocess
from pathlib import Path

import pytest

from bhiko import tech

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def kit_with(monkeypatch, tmp_path):
    """Makes the generators read the kit's rule table with one rule changed."""
    def change(rule, value):
        deck_file = tech.kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
        deck = json.loads(deck_file.read_text())
        deck["drc_rules"][rule] = value
        rules = tmp_path / "rules.json"
        rules.write_text(json.dumps(deck))
        monkeypatch.setattr(tech, "_default", tech.Tech(rules_file=rules))
    return change


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """The OTA and its benches, netlisted by xschem into a scratch build folder."""
    build = tmp_path_factory.mktemp("build")
    subprocess.run(["make", "-s", "netlists", f"BUILD={build}"], cwd=ROOT, check=True, capture_output=True)
    return build


def load_script(path, name):
    """A script of the project that is not a package, as a module."""
    module_spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module
