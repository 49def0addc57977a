"""Corner crossings of the extracted integrator and its OTA: python3 blocks/rld_integrator/crossings.py VALUES.csv OUTDIR [-j N] [--only NAME,...]

With --table CROSSINGS.csv OUTDIR it runs nothing and writes the table again from a committed run's figures,
judged against the configuration as it stands, so that corners added after the run show as held.
"""

import csv
import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bhiko import bench, spec, spice  # noqa: E402

BENCHES_DIR = ROOT / "build" / "benches"
EXTRACTED = ROOT / "build" / "extracted"

# transistor corners at the ends of the supply and temperature ranges
PVT = {
    "tt": ("tt", 1.2, 27),
    "slow_hot": ("ss", 1.08, 85),
    "slow_cold": ("ss", 1.08, -40),
    "fast_cold": ("ff", 1.32, -40),
    "fast_hot_low": ("ff", 1.08, 85),
    "fast_hot_high": ("ff", 1.32, 85),
}
PASSIVES = (("bcs", "bcs"), ("wcs", "wcs"), ("wcs", "bcs"), ("bcs", "wcs"))

# bench: deck, the cell it holds, the figures it prints
BENCHES = {
    "loop": ("rld_integrator_loop_tb", "rld_integrator", ("gain_50hz", "pm_deg", "crossover_khz", "supply_ua", "offset_mv")),
    "noise": ("rld_integrator_noise_tb", "rld_integrator", ("vn_uvrms", "vn_vref_source_uvrms")),
    "sat": ("rld_integrator_sat_tb", "rld_integrator", ("body_current_ua",)),
    "ota": ("rld_ota_tb", "rld_ota", bench.OTA_FIGURES),
    "current": ("rld_ota_current_tb", "rld_ota", ("source_ua", "sink_ua")),
    "startup": ("rld_ota_startup_tb", "rld_ota", ("error_mv",)),
}

# how close to a limit a crossing must come to be held by a corner of the configuration
NEAR_DEG = 2.0
NEAR_UVRMS = 0.1
NEAR_FRACTION = 0.05

# a crossing that is a corner of the configuration must give signoff's own figure there
AGREE_FRACTION = 0.002
AGREE_ABSOLUTE = 0.02

CSV_HEADER = ["crossing", "process", "vdd", "temp", "res", "cap", "figure", "value"]
RUN_LINE = "# blocks/rld_integrator/crossings.py (make crossings) at commit "


class CrossingsError(RuntimeError):
    pass


def crossings():
    """Every crossing, tt with typical passives first."""
    found = {"tt": spec.Corner("tt", "tt", 1.2, 27)}
    for (label, (process, vdd, temp)), (res, cap) in itertools.product(PVT.items(), PASSIVES):
        name = f"{label}_res_{res}_cap_{cap}"
        found[name] = spec.Corner(name, process, vdd, temp, res, cap)
    return found


def pick(names, known=None):
    known = crossings() if known is None else known
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CrossingsError(f"no crossing named {', '.join(unknown)}: give one of {', '.join(known)}")
    if not names:
        raise CrossingsError("no crossing to run")
    return {name: known[name] for name in names}


def same_point(one, other):
    return (one.process, one.vdd, one.temp, one.res, one.cap) == \
        (other.process, other.vdd, other.temp, other.res, other.cap)


def held_by(corner, configured):
    """The configured corner at the same point as a crossing, or None."""
    for name, candidate in configured.items():
        if same_point(corner, candidate):
            return name
    return None


def rows_by_figure(rows):
    """The rows that gate each figure, stretch rows left out."""
    found = {}
    for row in rows.values():
        if not row.stretch:
            found.setdefault(row.figure, []).append(row)
    for figure, gating in found.items():
        senses = {row.low is not None for row in gating}
        if len(senses) > 1:
            raise CrossingsError(f"figure {figure} has a floor in one row and a ceiling in another")
    return found


def reduce(figure, printed, gating):
    """One value of a figure from all that a bench printed: the worst by its rows where it printed more."""
    if len(printed) == 1:
        return printed[0]
    if not gating:
        raise CrossingsError(f"{figure} was printed {len(printed)} times and no row says which is worst")
    return min(printed) if gating[0].low is not None else max(printed)


def run_bench(name, corner, gating, benches_dir=BENCHES_DIR, extracted=EXTRACTED):
    deck, cell, figures = BENCHES[name]
    text = bench.printed(Path(benches_dir) / f"{deck}.spice", corner, f"{name} bench",
                         netlist=Path(extracted) / f"{cell}.spice", cell=cell)
    try:
        found = spice.every_value(text, figures)
    except spice.SpiceError as err:
        raise CrossingsError(f"the {name} bench at {corner.name}: {err}") from None
    return {f"{name}.{figure}": reduce(f"{name}.{figure}", values, gating.get(f"{name}.{figure}", []))
            for figure, values in found.items()}


def run_all(corners, gating, jobs=1, runner=run_bench):
    """Every bench at every crossing, one ngspice thread each. A run that fails fails the study."""
    tasks = list(itertools.product(corners.values(), BENCHES))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [pool.submit(runner, name, corner, gating) for corner, name in tasks]
    figures = {name: {} for name in corners}
    failed = []
    for (corner, name), future in zip(tasks, futures):
        try:
            figures[corner.name].update(future.result())
        except (CrossingsError, bench.BenchError, spice.SpiceError) as err:
            failed.append(str(err))
    if failed:
        raise CrossingsError(f"{len(failed)} runs failed:\n" + "\n".join(failed))
    return figures


def margin(row, value):
    """Distance of a value from its row's limit, positive where the row holds."""
    return value - row.low if row.low is not None else row.high - value


def near(row, value):
    """A figure that holds but comes within 2 degrees, 0.1 uVrms or 5% of its limit."""
    distance = margin(row, value)
    if distance < 0:
        return False
    if row.unit == "deg":
        return distance <= NEAR_DEG
    if row.unit == "uVrms":
        return distance <= NEAR_UVRMS
    # 5% of a gain in dB is 5% of the gain itself
    if row.unit == "dB":
        return distance <= 20 * math.log10(1 + NEAR_FRACTION)
    limit = row.low if row.low is not None else row.high
    return distance <= NEAR_FRACTION * abs(limit)


def judge(figures, gating):
    """For each row, every crossing's value and state: miss, near or held."""
    judged = []
    for figure, rows in gating.items():
        for row in rows:
            for crossing, found in figures.items():
                if figure not in found:
                    continue
                value = found[figure]
                state = "miss" if margin(row, value) < 0 else "near" if near(row, value) else "held"
                judged.append((row, crossing, value, state))
    return judged


def worst(judged):
    """Each row's least-margin crossing, picked by the row's sense."""
    picked = {}
    for row, crossing, value, state in judged:
        keyed = picked.setdefault(row.name, (row, {}))[1]
        keyed[crossing] = value
    return {name: (row,) + spec.worst(values, "least" if row.low is not None else "greatest")
            for name, (row, values) in picked.items()}


def compare(figures, corners, configured, values, gating):
    """Each crossing that is a configured corner must give signoff's figures there, within 0.2%. Where a row
    holds several values at a corner, its worst is compared, as the crossing keeps only its worst."""
    figure_of = {row.name: (figure, row) for figure, rows in gating.items() for row in rows}
    theirs = {}
    for row, where, value, _, _ in values:
        if row in figure_of:
            theirs.setdefault((row, where), []).append(value)
    compared, differ = 0, []
    for name, found in figures.items():
        corner_name = held_by(corners[name], configured)
        if corner_name is None:
            continue
        for (row_name, where), listed in theirs.items():
            figure, row = figure_of[row_name]
            if where != corner_name or figure not in found:
                continue
            value = min(listed) if row.low is not None else max(listed)
            compared += 1
            if abs(found[figure] - value) > max(AGREE_ABSOLUTE, AGREE_FRACTION * abs(value)):
                differ.append(f"{row_name} at {corner_name}: {found[figure]:.5g} here, {value:.5g} in signoff's run")
    if differ:
        raise CrossingsError("the crossings do not reproduce signoff's figures:\n" + "\n".join(differ))
    return compared


def write_csv(figures, corners, path, at):
    with Path(path).open("w", newline="") as handle:
        handle.write(f"{RUN_LINE}{at}\n")
        writer = csv.writer(handle)
        writer.writerow(CSV_HEADER)
        for name, found in figures.items():
            corner = corners[name]
            for figure, value in sorted(found.items()):
                writer.writerow([name, corner.process, corner.vdd, corner.temp, corner.res, corner.cap,
                                 figure, f"{value:.6g}"])


def read_csv(path):
    """Figures of a crossings file, by crossing, with each crossing's corner and the commit it ran at."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"no crossings file at {path}")
    with path.open(newline="") as handle:
        first = handle.readline()
        lines = list(csv.reader(handle))
    if not first.startswith(RUN_LINE) or not first[len(RUN_LINE):].strip():
        raise CrossingsError(f"{path} does not begin with the line '{RUN_LINE}COMMIT'")
    at = first[len(RUN_LINE):].strip()
    if not lines or lines[0] != CSV_HEADER:
        raise CrossingsError(f"{path} does not begin with the header {','.join(CSV_HEADER)}")
    figures, corners, known = {}, {}, crossings()
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(CSV_HEADER):
            raise CrossingsError(f"{path} line {number} has {len(line)} fields, not {len(CSV_HEADER)}")
        name, process, vdd, temp, res, cap, figure, value = line
        try:
            corner = spec.Corner(name, process, float(vdd), float(temp), res, cap)
            number_value = float(value)
        except ValueError:
            raise CrossingsError(f"{path} line {number} holds a field that is not a number") from None
        if not math.isfinite(number_value):
            raise CrossingsError(f"{path} line {number}: {value} is not a finite number")
        if name not in known or not same_point(known[name], corner):
            raise CrossingsError(f"{path} line {number} gives crossing {name} at a point that is not one of the study's")
        corners[name] = corner
        figures.setdefault(name, {})[figure] = number_value
    if not figures:
        raise CrossingsError(f"{path} holds no figures")
    return figures, corners, at


# the table's columns: figure, heading, format
BLOCK_COLUMNS = (("loop.gain_50hz", "gain 50 Hz", ".1f"), ("loop.pm_deg", "PM (deg)", ".2f"),
                 ("loop.supply_ua", "supply (uA)", ".3f"), ("noise.vn_uvrms", "noise (uVrms)", ".3f"),
                 ("noise.vn_vref_source_uvrms", "VREF 100k (uVrms)", ".3f"),
                 ("sat.body_current_ua", "sat (uA)", ".3f"))
OTA_COLUMNS = (("ota.dc_gain_db", "A0 (dB)", ".2f"), ("ota.gbw_khz", "GBW (kHz)", ".1f"),
               ("ota.pm_deg", "PM (deg)", ".2f"), ("ota.supply_ua", "supply (uA)", ".3f"),
               ("ota.iq_ua", "Iq (uA)", ".3f"), ("current.sink_ua", "sink (uA)", ".1f"),
               ("current.source_ua", "source (uA)", ".1f"), ("ota.vn_uvrms", "noise (uVrms)", ".3f"),
               ("startup.error_mv", "start-up (mV)", ".3f"))


def _list_table(title, heads, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [heads] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text + [""]


def table(figures, corners, configured, judged, at, rendered=None):
    states = {}
    for row, crossing, _, state in judged:
        if state != "held":
            states.setdefault(crossing, set()).add(state)

    def label(name):
        held = held_by(corners[name], configured)
        mark = "".join(f" ({state})" for state in sorted(states.get(name, ())))
        return f"{name}{mark}" + (f", CI corner {held}" if held else "")

    source = f"at commit {at}" if rendered is None else \
        f"from the figures of its run at commit {at}, with the corners of the configuration at commit {rendered}"
    text = [f".. Generated by blocks/rld_integrator/crossings.py (make crossings) {source}. Do not edit.", ""]
    for title, columns in (("The extracted block at each crossing", BLOCK_COLUMNS),
                           ("The extracted OTA at each crossing", OTA_COLUMNS)):
        lines = [[label(name)] + [format(found[figure], spec_) if figure in found else "not run"
                                  for figure, _, spec_ in columns]
                 for name, found in figures.items()]
        text += _list_table(title, ["crossing"] + [head for _, head, _ in columns], lines)

    lines = []
    for name, (row, crossing, value) in worst(judged).items():
        bound = f"at least {row.low:g}" if row.low is not None else f"at most {row.high:g}"
        held = held_by(corners[crossing], configured)
        state = next(state for r, c, _, state in judged if r.name == name and c == crossing)
        lines.append([name, f"{bound} {row.unit}", f"{value:.4g}", crossing, state, held or "none"])
    text += _list_table("Each row at its least-margin crossing",
                        ["row", "limit", "worst", "crossing", "state", "CI corner"], lines)
    return "\n".join(text)


def study(values_path, out, names=None, jobs=1, runner=run_bench, config=spec.CONFIG):
    values = spec.read_values(values_path)
    rows = spec.rows(config)
    configured = spec.corners(config)
    gating = rows_by_figure(rows)
    corners = pick(names, crossings()) if names is not None else crossings()
    at = spec.commit()

    figures = run_all(corners, gating, jobs, runner)

    # the figures are kept even where they disagree with signoff, to find why
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_csv(figures, corners, out / "crossings.csv", at)
    compared = compare(figures, corners, configured, values, gating)
    if names is None and not compared:
        raise CrossingsError("no crossing is a configured corner with figures in signoff's run, so none was compared")
    judged = judge(figures, gating)
    (out / "crossings_table.rst").write_text(table(figures, corners, configured, judged, at))
    return judged, compared


def render(csv_path, out, config=spec.CONFIG):
    """The table again from a run's figures, judged against the configuration as it stands."""
    figures, corners, at = read_csv(csv_path)
    gating = rows_by_figure(spec.rows(config))
    judged = judge(figures, gating)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "crossings_table.rst").write_text(table(figures, corners, spec.corners(config), judged, at, spec.commit()))
    return judged


def main(argv):
    if argv[1:2] == ["--table"]:
        if len(argv) != 4:
            print(__doc__.splitlines()[0], file=sys.stderr)
            return 2
        try:
            judged = render(argv[2], argv[3])
        except (CrossingsError, spec.SpecError) as err:
            print(f"crossings: {err}", file=sys.stderr)
            return 1
        for row, crossing, value, state in judged:
            if state != "held":
                print(f"{state}: {row.name} = {value:.4g} {row.unit} at {crossing}")
        return 0
    args, jobs, names = [], 1, None
    rest = iter(argv[1:])
    for arg in rest:
        if arg == "-j":
            try:
                jobs = int(next(rest))
            except (StopIteration, ValueError):
                print("crossings: -j needs a whole number of runs", file=sys.stderr)
                return 2
        elif arg == "--only":
            names = [name for name in next(rest, "").split(",") if name]
        else:
            args.append(arg)
    if len(args) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        judged, compared = study(args[0], args[1], names, jobs)
    except (CrossingsError, spec.SpecError, bench.BenchError) as err:
        print(f"crossings: {err}", file=sys.stderr)
        return 1
    print(f"crossings: {compared} figures agree with signoff's run at the configured corners")
    for row, crossing, value, state in judged:
        if state != "held":
            print(f"{state}: {row.name} = {value:.4g} {row.unit} at {crossing}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
