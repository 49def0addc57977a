"""Build-time benchmark of rld_integrator: python3 blocks/rld_integrator/bench.py [--root ROOT] [--netlist SPICE] [--builds N]

The block is built N times into empty folders, and then its devices are drawn alone by bhiko and by the kit's PCells.
"""

import argparse
import os
import re
import statistics
import subprocess
import sys
import tempfile
import time
from collections import Counter
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from bhiko import models
from bhiko.checks.matching import LayoutError
from bhiko.checks.matching import load as load_layout
from bhiko import tech as techmod
from bhiko.devices import RangeError, RequestError, cmim, nmos, pmos, rppd

ROOT = Path(__file__).resolve().parent.parent.parent
TOP = "rld_integrator"
TARGET = "rld_integrator"
GDS = Path("gds") / f"{TOP}.gds"
NETLIST = Path("spice") / f"{TOP}.spice"
BUILDS = 5
KIT_LIBRARY = "SG13_dev"

# model, node count and the kit's PCell for every device the block uses
MODELS = {
    "sg13_lv_nmos": (4, "nmos"),
    "sg13_lv_pmos": (4, "pmos"),
    "rppd": (3, "rppd"),
    "cap_cmim": (2, "cmim"),
}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

SCALE = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6", "g": "e9", "t": "e12"}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)

# A build started from `make bench` would inherit the parent's flags and overrides through these, so they are dropped.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: Decimal          # um
    l: Decimal          # um
    ng: int
    where: str          # instance path, for messages


# netlist

def value(text, name, where):
    """A SPICE number with an optional scale suffix, as an exact Decimal."""
    match = NUMBER.match(text)
    if not match:
        raise BenchError(f"{where}: cannot read {name}={text}")
    suffix = SCALE[match.group(2).lower()] if match.group(2) else ""
    return Decimal(match.group(1) + suffix)


def logical_lines(text):
    """Lines with '+' continuations joined, as (line number, text)."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def read_subcircuits(path):
    """Every subcircuit of a netlist, as name -> (port count, [(line number, instance line)])."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist at {path}: run make netlists")
    subcircuits = {}
    current = None
    for number, line in logical_lines(path.read_text()):
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"{where}: .subckt inside subcircuit {current}")
            if len(words) < 2:
                raise BenchError(f"{where}: .subckt without a name")
            current = words[1]
            subcircuits[current] = (len([word for word in words[2:] if "=" not in word]), [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"{where}: .ends outside a subcircuit")
            current = None
        elif current is None:
            if not keyword.startswith("."):
                raise BenchError(f"{where}: device line outside any subcircuit: {line}")
        elif keyword.startswith("x"):
            subcircuits[current][1].append((number, line))
        else:
            raise BenchError(f"{where}: unparsed line in subcircuit {current}: {line}")
    if current is not None:
        raise BenchError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def parse_instance(line, path, number, subcircuits):
    """An instance line as (model or subcircuit, parameters), refusing anything it cannot read."""
    where = f"{path}:{number}"
    words = line.split()
    positional = [word for word in words if "=" not in word]
    named = [word for word in words if "=" in word]
    if words[len(positional):] != named:
        raise BenchError(f"{where}: parameters before the model name: {line}")
    if len(positional) < 3:
        raise BenchError(f"{where}: unparsed device line: {line}")
    model = positional[-1]
    if model not in MODELS and model not in subcircuits:
        raise BenchError(f"{where}: unknown model or subcircuit {model}")
    params = {}
    for word in named:
        key, _, text = word.partition("=")
        if not key or not text:
            raise BenchError(f"{where}: unparsed parameter {word}")
        params[key.lower()] = text
    nodes = len(positional) - 2
    want = MODELS[model][0] if model in MODELS else subcircuits[model][0]
    if nodes != want:
        raise BenchError(f"{where}: {model} takes {want} nodes, this line has {nodes}")
    if "m" in params and value(params["m"], "m", where) != 1:
        raise BenchError(f"{where}: m={params['m']}, the bench draws one device a line")
    return model, params


def to_device(model, params, where):
    for name in ("w", "l"):
        if name not in params:
            raise BenchError(f"{where}: {model} without {name}")
    w = value(params["w"], "w", where) * Decimal("1e6")
    l = value(params["l"], "l", where) * Decimal("1e6")
    if w <= 0 or l <= 0:
        raise BenchError(f"{where}: {model} with w={params['w']} l={params['l']}")

    # one straight resistor is drawn a line, as bhiko's rppd has no bends
    if model == "rppd" and "b" in params and value(params["b"], "b", where) != 0:
        raise BenchError(f"{where}: b={params['b']}, the bench draws straight resistors only")

    # SPICE takes a MOS line without ng as one finger
    ng = 1
    if model in MOS and "ng" in params:
        count = value(params["ng"], "ng", where)
        if count != count.to_integral_value() or count < 1:
            raise BenchError(f"{where}: ng={params['ng']} is not a whole number of fingers")
        ng = int(count)
    return Device(model, w.normalize(), l.normalize(), ng, where)


def read_devices(path, top=TOP):
    """Every device under the top subcircuit, one for each device line reached through the hierarchy."""
    subcircuits = read_subcircuits(path)
    if top not in subcircuits:
        raise BenchError(f"{path} holds no subcircuit {top}")
    devices = []

    def expand(name, instance, parents):
        if name in parents:
            raise BenchError(f"{path}: subcircuit {name} calls itself through {' > '.join(parents)}")
        for number, line in subcircuits[name][1]:
            model, params = parse_instance(line, path, number, subcircuits)
            label = f"{instance}/{line.split()[0]}" if instance else line.split()[0]
            if model in MODELS:
                devices.append(to_device(model, params, f"{path}:{number} ({label})"))
            else:
                expand(model, label, parents + [name])

    expand(top, "", [])
    if not devices:
        raise BenchError(f"{path}: subcircuit {top} holds no devices")
    return devices


def count_models(devices):
    counts = Counter(item.model for item in devices)
    return {model: counts[model] for model in MODELS if counts[model]}


# builds

def check_gds(path, cell=TOP):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the build left no GDS at {path}")
    try:
        load_layout(path, cell)
    except LayoutError as err:
        raise BenchError(f"the build's GDS: {err}") from None


def check_build(folder):
    folder = Path(folder)
    check_gds(folder / GDS)
    netlist = folder / NETLIST
    if not netlist.is_file():
        raise BenchError(f"the build left no netlist at {netlist}")
    if netlist.stat().st_size == 0:
        raise BenchError(f"the build left an empty netlist at {netlist}")


def build_once(root, folder, target=TARGET):
    """Seconds taken by one make of the target into the folder, whose results are then checked."""
    command = ["make", f"BUILD={folder}", target]
    environment = {key: text for key, text in os.environ.items() if key not in MAKE_VARIABLES}
    start = time.perf_counter()
    try:
        result = subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("make is not on PATH") from None
    seconds = time.perf_counter() - start
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise BenchError(f"`{' '.join(command)}` in {root} failed with exit code {result.returncode}:\n{tail}")
    check_build(folder)
    return seconds


def median(values):
    if not values:
        raise BenchError("no times to take the median of")
    return statistics.median(values)


def build_times(root, builds, target, report=print):
    times = []
    for index in range(builds):
        with tempfile.TemporaryDirectory(prefix=f"{TOP}_build_") as folder:
            seconds = build_once(root, folder, target)
        times.append(seconds)
        report(f"build {index + 1} of {builds}: {seconds:.2f} s")
    return times


# drawing

def draw_bhiko(devices):
    """Seconds taken by bhiko's generators to draw every device, each in its own layout."""
    techmod.tech()
    models.passives()
    start = time.perf_counter()
    for item in devices:
        w, l = float(item.w), float(item.l)
        try:
            if item.model == "sg13_lv_nmos":
                nmos(w, l, fingers=item.ng, tie=False)
            elif item.model == "sg13_lv_pmos":
                pmos(w, l, fingers=item.ng, tie=False)
            elif item.model == "rppd":
                rppd(w, l)
            else:
                cmim(w, l)
        except (RangeError, RequestError) as err:
            raise BenchError(f"{item.where}: bhiko refuses the device: {err}") from None
    return time.perf_counter() - start


def load_kit_library():
    """The kit's PCell library, imported from PDK_ROOT into this process."""
    try:
        python = techmod.kit_root() / "libs.tech" / "klayout" / "python"
    except techmod.KitError as err:
        raise BenchError(f"cannot find the kit's PCell library: {err}") from None
    package = python / "sg13g2_pycell_lib"
    api = python / "pycell4klayout-api" / "source" / "python"
    if not (package / "__init__.py").is_file():
        raise BenchError(f"no PCell library at {package}")
    if not (api / "cni").is_dir():
        raise BenchError(f"no PyCell API (cni) under {api}, which the PCell library needs")

    library = db.Library.library_by_name(KIT_LIBRARY)
    if library is None:
        sys.path[:0] = [str(python), str(api)]
        try:
            import sg13g2_pycell_lib  # noqa: F401
        except (Exception, SystemExit) as err:
            raise BenchError(f"cannot load the PCell library at {package}: {err!r}") from None
        library = db.Library.library_by_name(KIT_LIBRARY)
    if library is None:
        raise BenchError(f"loading {package} registered no library {KIT_LIBRARY}")
    missing = [pcell for _, pcell in MODELS.values() if library.layout().pcell_declaration(pcell) is None]
    if missing:
        raise BenchError(f"the library {KIT_LIBRARY} has no PCell {', '.join(missing)}")
    return library


def kit_parameters(item):
    params = {"w": f"{item.w:f}u", "l": f"{item.l:f}u"}
    if item.model in MOS:
        params["ng"] = str(item.ng)
    if item.model == "rppd":
        params["b"] = "0"
    return params


def draw_kit(devices, library):
    """Seconds taken by the kit's PCells to draw every device, each in its own layout.

    The declarations produce straight into our layouts. Placing them through the library would
    reuse its cached variant for every repeated size, and time almost nothing.
    """
    declarations = {}
    for model, (_, pcell) in MODELS.items():
        declaration = library.layout().pcell_declaration(pcell)
        names = [spec.name for spec in declaration.get_parameters()]
        defaults = [spec.default for spec in declaration.get_parameters()]
        declarations[model] = (declaration, names, defaults)

    start = time.perf_counter()
    for item in devices:
        declaration, names, defaults = declarations[item.model]
        values = list(defaults)
        for name, text in kit_parameters(item).items():
            values[names.index(name)] = text
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(MODELS[item.model][1])
        declaration.produce(layout, [], values, cell)
        # the kit's wrapper prints a PCell's exception and returns an empty cell
        if cell.bbox().empty():
            raise BenchError(f"{item.where}: the kit's PCell {MODELS[item.model][1]} drew nothing "
                             f"for {kit_parameters(item)}")
    return time.perf_counter() - start


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="bench.py", description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, default=ROOT, help="project root, where make runs")
    parser.add_argument("--netlist", type=Path, help="the block's netlist (ROOT/build/spice/rld_integrator.spice)")
    parser.add_argument("--builds", type=int, default=BUILDS, help="builds to time (5)")
    options = parser.parse_args(argv)
    if options.builds < 1:
        parser.error(f"--builds must be at least 1, got {options.builds}")
    if options.netlist is None:
        options.netlist = options.root / "build" / NETLIST
    return options


def run(root, netlist, builds, report=print):
    if not (Path(root) / "Makefile").is_file():
        raise BenchError(f"no Makefile in the project root {root}")
    devices = read_devices(netlist)
    start = time.perf_counter()
    library = load_kit_library()
    load_seconds = time.perf_counter() - start

    times = build_times(root, builds, TARGET, report)
    report(f"median of {builds} builds: {median(times):.2f} s")

    counts = count_models(devices)
    report(f"devices: {len(devices)}, " + ", ".join(f"{count} {model}" for model, count in counts.items()))
    bhiko_seconds = draw_bhiko(devices)
    kit_seconds = draw_kit(devices, library)
    report(f"drawn by bhiko: {bhiko_seconds:.3f} s")
    report(f"drawn by the kit's PCells: {kit_seconds:.3f} s (library loaded beforehand in {load_seconds:.2f} s)")
    report(f"kit / bhiko: {kit_seconds / bhiko_seconds:.2f}")
    return times, bhiko_seconds, kit_seconds


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        run(options.root, options.netlist, options.builds)
    except BenchError as err:
        print(f"bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
