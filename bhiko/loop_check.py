"""The lcapy loop model against the loop bench's Tian probe, at one corner.

The model takes the corner's passives from the sizing table and the OTA's
A0, GBW and output resistance from the ota bench at the same corner. The
probe's figures come from the loop bench on the integrator's netlist.
"""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bhiko import bench, spec
from bhiko.sizing import lcapy_loop, rld, study

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "blocks" / "rld_integrator" / "sizing.toml"
LOOP_BENCH = ROOT / "build" / "benches" / "rld_integrator_loop_tb.spice"
FIGURES = ("gain_50hz", "pm_deg", "crossover_khz")

# figure: (how the error is taken, tolerance)
TOLERANCES = {
    "gain_50hz": ("ratio", study.LCAPY_GAIN),
    "pm_deg": ("difference", study.LCAPY_PM_DEG),
    "crossover_khz": ("ratio", study.LCAPY_CROSSOVER),
}


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Agreement:
    name: str
    model: float
    probe: float
    error: float        # model over probe less one, or model less probe in degrees
    tolerance: float

    @property
    def holds(self):
        return abs(self.error) <= self.tolerance


def _number(figures, name, where):
    if name not in figures:
        raise CheckError(f"the {where} has no {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"the {where}'s {name} is {value!r}, not a finite number")
    return float(value)


def compare(model, probe):
    """Each figure of the model against the probe's, with its tolerance."""
    found = []
    for name, (kind, tolerance) in TOLERANCES.items():
        ours, theirs = _number(model, name, "model"), _number(probe, name, "probe")
        if kind == "ratio":
            if theirs <= 0 or ours <= 0:
                raise CheckError(f"{name} must be positive, got {ours} from the model and {theirs} from the probe")
            error = ours / theirs - 1
        else:
            error = ours - theirs
        found.append(Agreement(name, ours, theirs, error, tolerance))
    return found


def sizing_passives(corner, path=SIZING):
    """Rin, Rz, Ro and Cint at one corner, from the sizing table."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as err:
        raise CheckError(f"cannot read the sizing table {path}: {err.strerror}") from None
    except tomllib.TOMLDecodeError as err:
        raise CheckError(f"the sizing table {path} is not valid TOML: {err}") from None
    values = table.get("corner", {}).get(corner)
    if values is None:
        raise CheckError(f"the sizing table {path} has no corner {corner}")
    rin, rz, ro, cint = (_number(values, name, f"sizing table's corner {corner}")
                         for name in ("rin_kohm", "rz_kohm", "ro_kohm", "cint_pf"))
    return rld.Passives(rin * 1e3, rz * 1e3, ro * 1e3, cint * 1e-12)


def model_figures(passives, ota):
    """The lcapy loop with the OTA's measured dc_gain_db, gbw_khz and rout_kohm."""
    for name in ("dc_gain_db", "gbw_khz", "rout_kohm"):
        _number(ota, name, "ota bench")
    found = lcapy_loop.figures(rld.corner_loop(rld.measured_ota(ota), passives))
    return {"gain_50hz": found.gain_50hz, "pm_deg": found.pm_deg, "crossover_khz": found.crossover_hz / 1e3}


def probe_figures(corner, deck=LOOP_BENCH):
    return bench.run(deck, corner, FIGURES, "loop bench")


def at_corner(name="tt", deck=LOOP_BENCH, ota_deck=bench.OTA_BENCH, sizing=SIZING):
    corners = spec.corners(spec.CONFIG)
    if name not in corners:
        raise CheckError(f"no corner {name} in {spec.CONFIG}")
    corner = corners[name]
    model = model_figures(sizing_passives(name, sizing), bench.run_ota(corner, ota_deck))
    return compare(model, probe_figures(corner, deck))


def main(argv):
    name = argv[1] if len(argv) > 1 else "tt"
    try:
        found = at_corner(name)
    except (CheckError, bench.BenchError, lcapy_loop.LcapyError) as err:
        print(f"loop check: {err}", file=sys.stderr)
        return 1
    print(f"lcapy against the probe at {name}")
    for row in found:
        error = f"{row.error * 100:+.2f}%" if TOLERANCES[row.name][0] == "ratio" else f"{row.error:+.3f} deg"
        limit = f"{row.tolerance * 100:g}%" if TOLERANCES[row.name][0] == "ratio" else f"{row.tolerance:g} deg"
        print(f"{row.name:14s} model {row.model:10.4g}  probe {row.probe:10.4g}  {error} (within {limit})"
              f"  {'holds' if row.holds else 'MISSES'}")
    return 0 if all(row.holds for row in found) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
