"""Reads MOS sizes back from drawn shapes and compares them with a cell's netlist.

We extract the layout with KLayout's own MOS extractor, combine parallel
fingers and drop dummies whose terminals sit on one net, so the figures come
from the shapes and never from the generator's arguments.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bhiko import tech as techmod

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class MeasureError(RuntimeError):
    pass


@dataclass
class Mos:
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int
    l: int
    fingers: int


def extract(gds, cell_name=None):
    """The MOS devices drawn in a GDS file, one entry per gate net and diffusion pair."""
    path = Path(gds)
    if not path.is_file():
        raise MeasureError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    tops = layout.top_cells()
    if cell_name is None:
        if len(tops) != 1:
            raise MeasureError(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasureError(f"{path} has no cell {cell_name}")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        number, datatype = techmod.LAYERS[name]
        return l2n.make_layer(layout.layer(number, datatype), name)

    activ = layer("Activ")
    poly = layer("GatPoly")
    cont = layer("Cont")
    psd = layer("pSD")
    nwell = layer("NWell")
    metal1 = layer("Metal1")
    via1 = layer("Via1")
    metal2 = layer("Metal2")
    texts = {}
    for metal in ("Metal1", "Metal2"):
        number, datatype = techmod.LAYERS[metal + ".text"]
        texts[metal] = l2n.make_text_layer(layout.layer(number, datatype), metal + ".text")

    gate = activ & poly
    diffusion = activ - poly
    pdiff = diffusion & psd & nwell
    ndiff = diffusion - psd - nwell
    ngate = gate - nwell
    pgate = gate & nwell
    substrate = l2n.make_polygon_layer(layout.layer(), "substrate")
    substrate.insert(cell.bbox().enlarged(1000, 1000))
    pwell = substrate - nwell

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": ndiff, "G": ngate, "P": poly, "W": pwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": pdiff, "G": pgate, "P": poly, "W": nwell})

    ptap = diffusion & psd - nwell
    ntap = diffusion - psd & nwell
    for region in (ndiff, pdiff, ptap, ntap, poly, cont, metal1, via1, metal2, pwell, nwell):
        l2n.connect(region)
    for region in (ndiff, pdiff, ptap, ntap, poly):
        l2n.connect(region, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, texts["Metal1"])
    l2n.connect(metal2, texts["Metal2"])
    l2n.connect(ptap, pwell)
    l2n.connect(ntap, nwell)
    l2n.extract_netlist()

    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(cell.name)
    if circuit is None:
        raise MeasureError(f"extraction of {path} gave no circuit {cell.name}")

    grouped = {}
    for device in circuit.each_device():
        nets = {}
        for terminal in ("S", "G", "D", "B"):
            net = device.net_for_terminal(device.device_class().terminal_id(terminal))
            nets[terminal] = net.name if net is not None and net.name else f"${net.cluster_id if net else '?'}"
        if nets["S"] == nets["D"]:
            continue
        kind = "nmos" if device.device_class().name == "NMOS" else "pmos"
        key = (kind, frozenset((nets["S"], nets["D"])), nets["G"], nets["B"])
        w = round(device.parameter("W") * 1000)
        length = round(device.parameter("L") * 1000)
        entry = grouped.setdefault(key, Mos(kind, nets["D"], nets["G"], nets["S"], nets["B"], 0, length, 0))
        if entry.l != length:
            raise MeasureError(f"{path}: fingers of one device differ in length ({entry.l} and {length} nm)")
        entry.w += w
        entry.fingers += 1
    return list(grouped.values())


_INSTANCE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(.*)$", re.IGNORECASE)
_PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")


def _length(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n)?", text.strip().lower())
    if not match:
        raise MeasureError(f"{where}: '{text}' is not a length")
    number = float(match.group(1))
    unit = match.group(2)
    if unit == "u":
        return round(number * 1000)
    if unit == "n":
        return round(number)
    return round(number * 1e9)


def read_netlist(spice, cell_name):
    """The MOS instances of one subcircuit of a SPICE file."""
    path = Path(spice)
    if not path.is_file():
        raise MeasureError(f"no netlist at {path}")
    lines = path.read_text().splitlines()
    inside = False
    found = False
    devices = []
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = line.split()[1] == cell_name
            found = found or inside
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        match = _INSTANCE.match(line)
        if not match:
            raise MeasureError(f"{where}: cannot read '{line}'")
        drain, gate, source, bulk, model, rest = match.groups()
        if model not in MODELS:
            raise MeasureError(f"{where}: unknown model '{model}'")
        params = dict((k.lower(), v) for k, v in _PARAM.findall(rest))
        if "m" in params:
            raise MeasureError(f"{where}: m= is not used in bhiko netlists")
        for key in ("w", "l", "ng"):
            if key not in params:
                raise MeasureError(f"{where}: {key}= is missing")
        try:
            fingers = int(params["ng"])
        except ValueError:
            raise MeasureError(f"{where}: ng={params['ng']} is not a whole number") from None
        devices.append(Mos(MODELS[model], drain, gate, source, bulk,
                           _length(params["w"], where), _length(params["l"], where), fingers))
    if not found:
        raise MeasureError(f"{path} has no subcircuit {cell_name}")
    if not devices:
        raise MeasureError(f"subcircuit {cell_name} in {path} holds no MOS device")
    return devices


def compare(gds, spice, cell_name):
    """Differences between the drawn devices and the netlist, empty when they agree.

    An untied cell leaves its bulk unlabelled, to be joined by the cell around
    it, so an unnamed drawn bulk matches any listed bulk.
    """
    drawn = {}
    for device in extract(gds, cell_name):
        drawn.setdefault(_place(device), []).append(device)
    listed = {}
    for device in read_netlist(spice, cell_name):
        key = _place(device)
        if key in listed:
            raise MeasureError(f"{spice}: two devices on the same nets, {key}")
        listed[key] = device
    problems = []
    for key in sorted(set(drawn) | set(listed), key=str):
        kind, diffusions, gate = key
        name = f"{kind} gate {gate}, diffusions {'/'.join(sorted(diffusions))}"
        if key not in drawn:
            problems.append(f"{name}: in the netlist but not drawn")
            continue
        if key not in listed:
            problems.append(f"{name}: drawn but not in the netlist")
            continue
        if len(drawn[key]) > 1:
            problems.append(f"{name}: drawn on {len(drawn[key])} bulk nets")
            continue
        a, b = drawn[key][0], listed[key]
        if a.bulk != b.bulk and not a.bulk.startswith("$"):
            problems.append(f"{name}: bulk drawn on {a.bulk}, listed on {b.bulk}")
        for field in ("w", "l", "fingers"):
            if getattr(a, field) != getattr(b, field):
                problems.append(f"{name}: {field} drawn {getattr(a, field)}, listed {getattr(b, field)}")
    return problems


def _place(device):
    return (device.kind, frozenset((device.drain, device.source)), device.gate)
