"""Datasheet rows and loop plots: python3 scripts/datasheet.py VALUES.csv RUN OUTDIR --bode CORNER,CORNER --sweep SWEEP.csv [SCHEMATIC_VALUES.csv SCHEMATIC_RUN]

VALUES.csv is the spec/values.csv of a signoff run, and RUN names that run in the generated table.
SCHEMATIC_VALUES.csv, from an earlier run on the schematic, puts each row's worst schematic figure beside it.
The Bode plot reruns the loop bench on the extracted block at the corners given. SWEEP.csv is the
values file of the loop and cmrr benches swept over the VCM source's resistance (make cmrr-sweep).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bhiko import bench, spec, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOOP_BENCH = ROOT / "build" / "benches" / "rld_integrator_loop_tb.spice"
SWEEP_ROW = "phase_margin_body_sweep"
MARGIN_ROW = "phase_margin"
BODE_CORNERS = ("tt", "slow_hot")
EXTRACTED = ROOT / "build" / "extracted" / "rld_integrator.spice"
GAIN_ROW = "loop_gain_50hz"
RESIDUAL_ROW = "cmrr_residual"
BODE_FILE = "loop_bode.txt"
# the probe's loop vectors, written once the bench has formed them
BODE_AFTER = re.compile(r"^let loop_phase = .*$", re.MULTILINE)


class DatasheetError(RuntimeError):
    pass


def read_values(path):
    """Rows of a signoff values file as (row, where, value, unit, netlist)."""
    try:
        return spec.read_values(path)
    except spec.SpecError as err:
        raise DatasheetError(str(err)) from None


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


def bode(corner, deck=LOOP_BENCH, netlist=None):
    text = bench.read_deck(deck, "loop bench")
    if netlist is not None:
        text = bench.with_netlist(text, bench.read_deck(netlist, "rld_integrator netlist"), "rld_integrator")
    title, _, body = bode_deck(text).partition("\n")
    _, written = spice.run_writing(f"{title}\n{bench.header(corner)}{body}", [BODE_FILE])
    return read_bode(written[BODE_FILE])


def pick_corners(names, corners):
    unknown = [name for name in names if name not in corners]
    if unknown or not names:
        raise DatasheetError(f"no corner named {', '.join(unknown) or 'at all'} for the Bode plot: "
                             f"give one of {', '.join(corners)}")
    return {name: corners[name] for name in names}


def residual_sweep(values):
    """The CMRR test's residual at 50 Hz in uVpp against the loop gain at 50 Hz, a point for each VCM source
    resistance, ordered by gain. The cmrr bench prints its 50 Hz residual first and its 60 Hz residual second."""
    gains, residuals = {}, {}
    for name, where, value, _, _ in values:
        if name not in (GAIN_ROW, RESIDUAL_ROW):
            continue
        if not re.fullmatch(r"\w+ rvcm=\S+", where):
            raise DatasheetError(f"{name} at {where!r} is not a point of the sweep over rvcm")
        if name == GAIN_ROW:
            if where in gains:
                raise DatasheetError(f"{GAIN_ROW} has two values at {where}")
            gains[where] = value
        else:
            residuals.setdefault(where, []).append(value)
    points = []
    for where in gains.keys() | residuals.keys():
        if where not in gains:
            raise DatasheetError(f"the sweep has a residual and no loop gain at {where}")
        if len(residuals.get(where, [])) != 2:
            raise DatasheetError(f"the sweep has {len(residuals.get(where, []))} residuals at {where}, "
                                 "not one at 50 Hz and one at 60 Hz")
        points.append((gains[where], residuals[where][0] * 1e3, where))
    if len(points) < 2:
        raise DatasheetError("the sweep holds fewer than two points of loop gain and residual")
    return sorted(points)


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


def plot_residual(points, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    gains = [gain for gain, _, _ in points]
    axes.loglog(gains, [residual for _, residual, _ in points], marker="o", label="cmrr bench, 50 Hz")
    # the residual falls as one over the loop gain, drawn through the stiffest point
    gain, residual, _ = points[-1]
    axes.loglog(gains, [residual * gain / g for g in gains], color="black", linestyle="--", linewidth=0.8,
                label="1 / loop gain")
    axes.set_xlabel("loop gain at 50 Hz (V/V)")
    axes.set_ylabel("residual (uVpp)")
    axes.grid(True, which="both", linewidth=0.3)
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


def make(values_path, run, out, deck=LOOP_BENCH, schematic_path=None, schematic_run=None,
         bode_corners=BODE_CORNERS, sweep_path=None, netlist=EXTRACTED):
    rows = spec.rows(spec.CONFIG)
    values = read_values(values_path)
    corners = pick_corners(bode_corners, spec.corners(spec.CONFIG))
    points = None
    if sweep_path is not None:
        try:
            points = residual_sweep(read_values(sweep_path))
        except DatasheetError as err:
            raise DatasheetError(f"sweep values: {err}") from None
    picked = worst_rows(values, rows)
    schematic = None
    if schematic_path is not None:
        try:
            schematic = worst_rows(read_values(schematic_path), rows)
        except DatasheetError as err:
            raise DatasheetError(f"schematic values: {err}") from None
    text = table(picked, run, schematic, schematic_run)
    sweep = body_sweep(values)

    curves = {name: bode(corner, deck, netlist) for name, corner in corners.items()}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "datasheet_rows.rst").write_text(text)
    plot_body(sweep, spec.limit(MARGIN_ROW), out / "loop_pm_body.png")
    plot_bode(curves, out / "loop_bode.png")
    if points is not None:
        plot_residual(points, out / "cmrr_residual_gain.png")
    return picked, schematic


def main(argv):
    args, options = [], {}
    rest = iter(argv[1:])
    for arg in rest:
        if arg in ("--bode", "--sweep"):
            options[arg] = next(rest, "")
        else:
            args.append(arg)
    # an unset SCHEMATIC_RUN reaches us from make as an empty name
    if len(args) not in (3, 5) or (len(args) == 5 and not args[4].strip()) or \
            not options.get("--bode") or not options.get("--sweep"):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    schematic_path, schematic_run = args[3:5] if len(args) == 5 else (None, None)
    try:
        picked, schematic = make(args[0], args[1], args[2], schematic_path=schematic_path, schematic_run=schematic_run,
                                 bode_corners=[name for name in options["--bode"].split(",") if name],
                                 sweep_path=options["--sweep"])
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
