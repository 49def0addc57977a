"""Corners and limits of a block, read from its sign-off configuration, and the worst corner of a figure."""

import csv
import math
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "rld_integrator.toml"
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class SpecError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    stretch: bool
    unit: str = ""


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as err:
        raise SpecError(f"cannot read {path}: {err.strerror}") from None
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{path} is not valid TOML: {err}") from None


def _tables(path):
    """Every file the configuration includes, then the configuration."""
    first = _load(path)
    tables = []
    include = first.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        tables.append(_load(ROOT / name if not Path(name).is_absolute() else name))
    return tables + [first]


def corners(path=CONFIG):
    found = {}
    for table in _tables(path):
        for entry in table.get("corner", []):
            try:
                corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"))
            except (KeyError, TypeError, ValueError) as err:
                raise SpecError(f"corner {entry.get('name', '?')} in {path} is incomplete or garbled: {err}") from None
            if corner.res not in PASSIVE_CORNERS or corner.cap not in PASSIVE_CORNERS:
                raise SpecError(f"corner {corner.name} has res = {corner.res} and cap = {corner.cap}, "
                                f"and each must be one of {', '.join(PASSIVE_CORNERS)}")
            if corner.name in found:
                raise SpecError(f"corner {corner.name} is defined twice in {path}")
            found[corner.name] = corner
    if not found:
        raise SpecError(f"{path} defines no corners")
    return found


def rows(path=CONFIG):
    found = {}
    for table in _tables(path):
        for entry in table.get("spec", []):
            name = entry.get("name")
            low, high = entry.get("min"), entry.get("max")
            if not name or "figure" not in entry or (low is None and high is None):
                raise SpecError(f"spec row {name or '?'} in {path} has no figure or no limit")
            found[name] = Row(name, entry["figure"], low, high, bool(entry.get("stretch", False)),
                              str(entry.get("unit", "")))
    return found


def limit(name, path=CONFIG):
    """The one limit of a row, whichever side it bounds."""
    row = rows(path).get(name)
    if row is None:
        raise SpecError(f"no spec row {name} in {path}")
    if (row.low is None) == (row.high is None):
        raise SpecError(f"spec row {name} bounds both sides, so it has no single limit")
    return row.low if row.low is not None else row.high


def worst(values, sense):
    """The corner with the worst figure: the least for a floor, the greatest for a ceiling."""
    if not values:
        raise SpecError("no figures to pick the worst from")
    if sense not in ("least", "greatest"):
        raise SpecError(f"sense must be 'least' or 'greatest', got {sense!r}")
    garbled = [key for key, value in values.items() if not isinstance(value, (int, float)) or math.isnan(value)]
    if garbled:
        raise SpecError(f"no worst can be picked with {garbled[0]} = {values[garbled[0]]!r}")
    pick = min if sense == "least" else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def read_values(path):
    """Rows of a signoff values file (spec/values.csv) as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"no signoff values file at {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise SpecError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise SpecError(f"{path} line {number} has {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = line
        try:
            number_value = float(value)
        except ValueError:
            raise SpecError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise SpecError(f"{path} line {number}: {value!r} is not a finite number")
        found.append((row, where, number_value, unit, netlist))
    if not found:
        raise SpecError(f"{path} holds no values")
    return found


def commit(root=ROOT):
    """The commit a study runs at, marked where tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise SpecError(f"cannot read the commit: {err}") from None
    return f"{head} with uncommitted changes" if dirty else head
