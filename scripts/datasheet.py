"""Datasheet rows and loop plots: python3 scripts/datasheet.py VALUES.csv RUN OUTDIR [SCHEMATIC_VALUES.csv SCHEMATIC_RUN]

VALUES.csv is the spec/values.csv of a signoff run, and RUN names that run in the generated table.
SCHEMATIC_VALUES.csv, from an earlier run on the schematic, puts each row's worst schematic figure beside it.
The Bode plot reruns the loop bench at tt and slow_hot in ngspice.
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bhiko import bench, spec, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOOP_BENCH = ROOT / "build" / "benches" / "rld_integrator_loop_tb.spice"
HEADER = ["row", "where", "value", "unit", "netlist"]
SWEEP_ROW = "phase_margin_body_sweep"
MARGIN_ROW = "phase_margin"
BODE_CORNERS = ("tt", "slow_hot")
BODE_FILE = "loop_bode.txt"
# the probe's loop vectors, written once the bench has formed them
BODE_AFTER = re.compile(r"^let loop_phase = .*$", re.MULTILINE)


class DatasheetError(RuntimeError):
    pass


def read_values(path):
    """Rows of a signoff values file as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no signoff values file at {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(HEADER)}")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path} line {number} has {len(line)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = line
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number}: {value!r} is not a finite number")
        found.append((row, where, number_value, unit, netlist))
    if not found:
        raise DatasheetError(f"{path} holds no values")
    return found


def worst_rows(values, rows):
    """Each row's worst value and where, the least for a floor and the greatest for a ceiling."""
    picked = {}
    for name in dict.fromkeys(value[0] for value in values):
        if name not in rows:
            raise DatasheetError(f"the values name a row {name} that the configuration does not hold")
        row = rows[name]
        if (row.low is None) == (row.high is None):
            raise DatasheetError(f"row {name} bounds both sides or neither")
        mine = [value for value in values if value[0] == name]
        keyed = {index: value[2] for index, value in enumerate(mine)}
        index, _ = spec.worst(keyed, "least" if row.low is not None else "greatest")
        picked[name] = (row, mine[index], len(mine))
    return picked


def body_sweep(values):
    """Phase margin against body capacitance in pF, for each corner of the sweep row."""
    sweep = {}
    for name, where, value, _, _ in values:
        if name != SWEEP_ROW:
            continue
        match = re.fullmatch(r"(\w+) cbody=([\d.]+)p", where)
        if not match:
            raise DatasheetError(f"cannot read the body capacitance from {where!r} of {SWEEP_ROW}")
        sweep.setdefault(match.group(1), []).append((float(match.group(2)), value))
    if not sweep:
        raise DatasheetError(f"the values hold no {SWEEP_ROW} row")
    return {corner: sorted(points) for corner, points in sweep.items()}


def bode_deck(text):
    match = BODE_AFTER.search(text)
    if not match:
        raise DatasheetError("the loop bench has no 'let loop_phase' line to write the loop after")
    return text[:match.end()] + f"\nwrdata {BODE_FILE} loop_db loop_phase" + text[match.end():]


def read_bode(text):
    """Frequency, loop gain in dB and loop phase in degrees from wrdata's columns."""
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            frequency, gain, again, phase = (float(field) for field in fields)
        except ValueError:
            raise DatasheetError(f"line {number} of the loop data is not four numbers: {line!r}") from None
        if frequency != again:
            raise DatasheetError(f"line {number} of the loop data has two frequencies, {frequency} and {again}")
        points.append((frequency, gain, phase))
    if len(points) < 2:
        raise DatasheetError("the loop data holds fewer than two points")
    return points


def bode(corner, deck=LOOP_BENCH):
    text = bench.read_deck(deck, "loop bench")
    title, _, body = bode_deck(text).partition("\n")
    _, written = spice.run_writing(f"{title}\n{bench.header(corner)}{body}", [BODE_FILE])
    return read_bode(written[BODE_FILE])


def table(picked, run, schematic=None, schematic_run=None):
    source = f"the values of {run}"
    heads = ["row", "limit", "worst", "where", "netlist", "values"]
    if schematic is not None:
        source += f" beside the schematic values of {schematic_run}"
        heads += ["schematic worst", "schematic where"]
    lines = [f".. Generated by scripts/datasheet.py (make datasheet) from {source}. Do not edit.", "",
             ".. list-table:: Each row at its worst corner", "   :header-rows: 1", "",
             f"   * - {heads[0]}"] + [f"     - {head}" for head in heads[1:]]

    # rows that only the schematic run holds go last
    names = list(picked) + [name for name in schematic or {} if name not in picked]
    for name in names:
        if name in picked:
            row, (_, where, number, unit, netlist), count = picked[name]
            cells = [f"{number:.4g}", where, netlist, count]
        else:
            row, (_, _, _, unit, _), _ = schematic[name]
            cells = ["not run", "not run", "not run", 0]

        if schematic is not None and name in schematic:
            _, (_, where, number, schematic_unit, _), _ = schematic[name]
            if schematic_unit != unit:
                raise DatasheetError(f"row {name} is in {unit} in the values of {run} "
                                     f"and in {schematic_unit} in the schematic values")
            cells += [f"{number:.4g}", where]
        elif schematic is not None:
            cells += ["not run", "not run"]

        bound = f"at least {row.low:g}" if row.low is not None else f"at most {row.high:g}"
        lines += [f"   * - {name}{' (stretch)' if row.stretch else ''}", f"     - {bound} {unit}"]
        lines += [f"     - {cell}" for cell in cells]
    return "\n".join(lines) + "\n"


def plot_body(sweep, limit, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, points in sweep.items():
        axes.plot([p for p, _ in points], [m for _, m in points], marker="o", label=corner)
    axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("body capacitance (pF)")
    axes.set_ylabel("phase margin (deg)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_bode(curves, out):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 5.0), dpi=100)
    for corner, points in curves.items():
        frequency = [p[0] for p in points]
        gain_axes.semilogx(frequency, [p[1] for p in points], label=corner)
        phase_axes.semilogx(frequency, [p[2] for p in points], label=corner)
    gain_axes.axhline(0, color="black", linewidth=0.8)
    phase_axes.axhline(-180, color="black", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def make(values_path, run, out, deck=LOOP_BENCH, schematic_path=None, schematic_run=None):
    rows = spec.rows(spec.CONFIG)
    values = read_values(values_path)
    picked = worst_rows(values, rows)
    schematic = None
    if schematic_path is not None:
        try:
            schematic = worst_rows(read_values(schematic_path), rows)
        except DatasheetError as err:
            raise DatasheetError(f"schematic values: {err}") from None
    text = table(picked, run, schematic, schematic_run)
    sweep = body_sweep(values)

    corners = spec.corners(spec.CONFIG)
    curves = {name: bode(corners[name], deck) for name in BODE_CORNERS}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "datasheet_rows.rst").write_text(text)
    plot_body(sweep, spec.limit(MARGIN_ROW), out / "loop_pm_body.png")
    plot_bode(curves, out / "loop_bode.png")
    return picked, schematic


def main(argv):
    # an unset SCHEMATIC_RUN reaches us from make as an empty name
    if len(argv) not in (4, 6) or (len(argv) == 6 and not argv[5].strip()):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    schematic_path, schematic_run = argv[4:6] if len(argv) == 6 else (None, None)
    try:
        picked, schematic = make(argv[1], argv[2], argv[3], schematic_path=schematic_path, schematic_run=schematic_run)
    except (DatasheetError, spec.SpecError, bench.BenchError, spice.SpiceError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    for name, (_, value, count) in picked.items():
        line = f"{name}: {value[2]:.4g} {value[3]} at {value[1]} ({count} values)"
        if schematic is not None and name in schematic:
            line += f", schematic {schematic[name][1][2]:.4g} at {schematic[name][1][1]}"
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
