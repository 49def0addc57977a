"""Mismatch of the extracted integrator's loop bench beyond CI: python3 blocks/rld_integrator/mismatch.py VALUES.csv OUTDIR CORNER[,CORNER] [-j N] [--samples N]"""

import csv
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bhiko import bench, spec, spice  # noqa: E402

LOOP_BENCH = ROOT / "build" / "benches" / "rld_integrator_loop_tb.spice"
EXTRACTED = ROOT / "build" / "extracted" / "rld_integrator.spice"
SHORT_BENCH = ROOT / "build" / "mismatch" / "rld_integrator_loop_tb.spice"
FIGURES = ("gain_50hz", "pm_deg", "supply_ua", "offset_mv")
# the rows that gate each figure; the offset has none
ROWS = {"gain_50hz": "loop_gain_50hz", "pm_deg": "phase_margin", "supply_ua": "supply_current"}
SAMPLES = 200
# the loop bench's second half reruns the loop with a passive averager, which no row of a sample needs
PASSIVE_HALF = "* the passive averager of 12.5 MOhm"
# signoff's own samples at tt, which the same seeds here must give again
SIGNOFF_ROW = "supply_current"
AGREE_FRACTION = 0.002
CSV_HEADER = ["corner", "seed", "figure", "value"]
RUN_LINE = "# blocks/rld_integrator/mismatch.py (make mismatch) at commit "


class MismatchError(RuntimeError):
    pass


def without_passive_half(text):
    """The loop bench with its passive-averager half left out, which halves its run time."""
    start = text.find(PASSIVE_HALF)
    end = text.find(".endc", start)
    if start < 0 or end < 0:
        raise MismatchError(f"the loop bench has no '{PASSIVE_HALF}' section before .endc to leave out")
    return text[:start] + text[end:]


def prepare(deck=LOOP_BENCH, short=SHORT_BENCH):
    short.parent.mkdir(parents=True, exist_ok=True)
    short.write_text(without_passive_half(bench.read_deck(deck, "loop bench")))


def run_sample(corner, seed, deck=SHORT_BENCH, netlist=EXTRACTED):
    text = bench.printed(deck, corner, "loop bench", netlist=netlist, cell="rld_integrator", seed=seed)
    try:
        return spice.values(text, FIGURES)
    except spice.SpiceError as err:
        raise MismatchError(f"the loop bench at {corner.name}, seed {seed}: {err}") from None


def run_all(corners, samples, jobs=1, runner=run_sample):
    """Every seed from 1 at every corner. A sample that fails fails the study."""
    if samples < 1:
        raise MismatchError(f"give at least one sample, not {samples}")
    tasks = [(corner, seed) for corner in corners.values() for seed in range(1, samples + 1)]
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [pool.submit(runner, corner, seed) for corner, seed in tasks]
    found = {name: {} for name in corners}
    failed = []
    for (corner, seed), future in zip(tasks, futures):
        try:
            found[corner.name][seed] = future.result()
        except (MismatchError, bench.BenchError, spice.SpiceError) as err:
            failed.append(str(err))
    if failed:
        raise MismatchError(f"{len(failed)} samples failed:\n" + "\n".join(failed))
    return found


def spread(samples, figure):
    """Least, greatest, mean and standard deviation of one figure over the samples, with the worst seeds."""
    values = {seed: figures[figure] for seed, figures in samples.items()}
    if len(values) < 2:
        raise MismatchError(f"the spread of {figure} needs two samples or more, not {len(values)}")
    least, greatest = spec.worst(values, "least"), spec.worst(values, "greatest")
    return {"least": least, "greatest": greatest, "mean": statistics.fmean(values.values()),
            "sigma": statistics.stdev(values.values())}


def compare(found, values):
    """The seeds that signoff ran at tt must give its supply figures again, within 0.2%."""
    if "tt" not in found:
        return 0
    compared, differ = 0, []
    for row, where, value, _, _ in values:
        if row != SIGNOFF_ROW or not where.startswith("tt sample "):
            continue
        try:
            seed = int(where.removeprefix("tt sample "))
        except ValueError:
            raise MismatchError(f"cannot read a sample number from {where!r}") from None
        if seed not in found["tt"]:
            continue
        compared += 1
        mine = found["tt"][seed]["supply_ua"]
        if abs(mine - value) > AGREE_FRACTION * abs(value):
            differ.append(f"seed {seed}: {mine:.5g} uA here, {value:.5g} uA in signoff's run")
    if differ:
        raise MismatchError("the samples do not reproduce signoff's:\n" + "\n".join(differ))
    if not compared:
        raise MismatchError(f"signoff's run holds no {SIGNOFF_ROW} sample at tt that was run here")
    return compared


def judge(spreads, rows):
    """Each gated figure's worst sample against its row: held or miss."""
    judged = []
    for corner, figures in spreads.items():
        for figure, row_name in ROWS.items():
            row = rows[row_name]
            seed, value = figures[figure]["least" if row.low is not None else "greatest"]
            holds = value >= row.low if row.low is not None else value <= row.high
            judged.append((corner, row, seed, value, "held" if holds else "miss"))
    return judged


UNITS = {"gain_50hz": "V/V", "pm_deg": "deg", "supply_ua": "uA", "offset_mv": "mV"}


def table(spreads, judged, samples, at):
    text = [f".. Generated by blocks/rld_integrator/mismatch.py (make mismatch) at commit {at}. Do not edit.", "",
            f".. list-table:: The loop bench over {samples} samples", "   :header-rows: 1", "",
            "   * - corner", "     - figure", "     - least (seed)", "     - greatest (seed)", "     - mean",
            "     - sigma"]
    for corner, figures in spreads.items():
        for figure in FIGURES:
            found = figures[figure]
            text += [f"   * - {corner}", f"     - {figure} ({UNITS[figure]})",
                     f"     - {found['least'][1]:.4g} ({found['least'][0]})",
                     f"     - {found['greatest'][1]:.4g} ({found['greatest'][0]})",
                     f"     - {found['mean']:.4g}", f"     - {found['sigma']:.3g}"]
    text += ["", ".. list-table:: Each row's worst sample", "   :header-rows: 1", "",
             "   * - corner", "     - row", "     - limit", "     - worst (seed)", "     - state"]
    for corner, row, seed, value, state in judged:
        bound = f"at least {row.low:g}" if row.low is not None else f"at most {row.high:g}"
        text += [f"   * - {corner}", f"     - {row.name}", f"     - {bound} {row.unit}",
                 f"     - {value:.4g} ({seed})", f"     - {state}"]
    return "\n".join(text) + "\n"


def write_csv(found, path, at):
    with Path(path).open("w", newline="") as handle:
        handle.write(f"{RUN_LINE}{at}\n")
        writer = csv.writer(handle)
        writer.writerow(CSV_HEADER)
        for corner, samples in found.items():
            for seed, figures in sorted(samples.items()):
                for figure in FIGURES:
                    writer.writerow([corner, seed, figure, f"{figures[figure]:.6g}"])


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"no mismatch file at {path}")
    with path.open(newline="") as handle:
        first = handle.readline()
        lines = list(csv.reader(handle))
    if not first.startswith(RUN_LINE) or not first[len(RUN_LINE):].strip():
        raise MismatchError(f"{path} does not begin with the line '{RUN_LINE}COMMIT'")
    if not lines or lines[0] != CSV_HEADER:
        raise MismatchError(f"{path} does not begin with the header {','.join(CSV_HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(CSV_HEADER):
            raise MismatchError(f"{path} line {number} has {len(line)} fields, not {len(CSV_HEADER)}")
        corner, seed, figure, value = line
        try:
            seed, value = int(seed), float(value)
        except ValueError:
            raise MismatchError(f"{path} line {number} holds a field that is not a number") from None
        if not math.isfinite(value):
            raise MismatchError(f"{path} line {number}: {value} is not a finite number")
        found.setdefault(corner, {}).setdefault(seed, {})[figure] = value
    if not found:
        raise MismatchError(f"{path} holds no samples")
    return found


def study(values_path, out, names, samples=SAMPLES, jobs=1, runner=run_sample, config=spec.CONFIG):
    values = spec.read_values(values_path)
    rows = spec.rows(config)
    configured = spec.corners(config)
    unknown = [name for name in names if name not in configured]
    if unknown or not names:
        raise MismatchError(f"no corner named {', '.join(unknown) or 'at all'}: give one of {', '.join(configured)}")
    corners = {name: configured[name] for name in names}
    at = spec.commit()
    if runner is run_sample:
        prepare()

    found = run_all(corners, samples, jobs, runner)
    compared = compare(found, values)
    spreads = {name: {figure: spread(found[name], figure) for figure in FIGURES} for name in corners}
    judged = judge(spreads, rows)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_csv(found, out / "mismatch.csv", at)
    (out / "mismatch_table.rst").write_text(table(spreads, judged, samples, at))
    return judged, compared


def main(argv):
    args, jobs, samples = [], 1, SAMPLES
    rest = iter(argv[1:])
    try:
        for arg in rest:
            if arg == "-j":
                jobs = int(next(rest))
            elif arg == "--samples":
                samples = int(next(rest))
            else:
                args.append(arg)
    except (StopIteration, ValueError):
        print("mismatch: -j and --samples need a whole number", file=sys.stderr)
        return 2
    if len(args) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        judged, compared = study(args[0], args[1], [name for name in args[2].split(",") if name], samples, jobs)
    except (MismatchError, spec.SpecError, bench.BenchError) as err:
        print(f"mismatch: {err}", file=sys.stderr)
        return 1
    print(f"mismatch: {compared} samples agree with signoff's run at tt")
    for corner, row, seed, value, state in judged:
        print(f"{state}: {row.name} = {value:.4g} {row.unit} at {corner}, seed {seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
