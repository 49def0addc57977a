"""Shared pieces of the device generators: units, range checks, drawing and the result."""

import math
import numbers
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bhiko import tech as techmod


class RangeError(ValueError):
    """A request outside a generator's range table, named by the rule it would break."""

    def __init__(self, rule, message):
        super().__init__(f"{rule}: {message}")
        self.rule = rule
        self.message = message


class RequestError(ValueError):
    """A request that is missing, of the wrong type or not a length."""


def no_extra(kind, extra):
    if extra:
        raise RequestError(f"{kind}: unknown parameter(s) {', '.join(sorted(extra))}")


# longer names than this make file names that some file systems refuse
MOST_NAME = 100


def cell_name(name):
    """A cell name that GDS, SPICE and a file name all keep as it is."""
    if not isinstance(name, str) or not name.isascii() or not name.isidentifier():
        raise RequestError(f"cell name {name!r} is not a plain ASCII identifier")
    if len(name) > MOST_NAME:
        raise RequestError(f"cell name of {len(name)} characters is longer than {MOST_NAME}, give a shorter name")
    # SPICE reads names without case, so a cell named after a kit device would hide its model
    if name.casefold() in {model.casefold() for model in techmod.DEVICE_MODELS}:
        raise RequestError(f"cell name {name!r} is the name of a device of {techmod.KIT}, give another name")
    return name


def net_name(value, parameter):
    """A net name that a request gives, which becomes a port and a label."""
    if not isinstance(value, str) or not value.isascii() or not value.isidentifier():
        raise RequestError(f"{parameter} must be a net name, got {value!r}")
    if len(value) > MOST_NAME:
        raise RequestError(f"{parameter} of {len(value)} characters is longer than {MOST_NAME}, give a shorter net name")
    return value


def shown(value):
    """A number as a message prints it, a whole number past twelve digits in powers of ten."""
    if isinstance(value, int) and abs(value) >= 10**12:
        digits = str(abs(value))
        return f"{'-' if value < 0 else ''}{digits[0]}.{digits[1:4]}e+{len(digits) - 1}"
    if isinstance(value, float):
        # short where that is exact, so that 1000.005 is never printed as 1000
        text = f"{value:g}"
        return text if float(text) == value else f"{value:.12g}"
    return str(value)


def derived_name(name, parts):
    """A cell name made from the request, refused past MOST_NAME with the parameter that added most to it.

    parts maps each parameter of unbounded length to the text it added to the name.
    """
    if len(name) <= MOST_NAME:
        return cell_name(name)
    culprit = max(parts, key=lambda parameter: len(parts[parameter]))
    raise RequestError(f"{culprit} adds {len(parts[culprit])} characters to the cell name, which comes to {len(name)}, "
                       f"more than {MOST_NAME}: shorten {culprit} or give a name")


# A float32 length is taken as the whole nm it stands for (0.47 um reads 469.9999988 nm). Half a float32 step
# at 1000 um, the longest side of a single device, is 0.03 nm, so we snap within 0.05 nm and refuse the rest.
SNAP_NM = 0.05


def to_nm(value, name, grid, limit=None, scale=1, note=""):
    """A length in um as whole nm, refused above scale times the limit's maximum or off the grid.

    The maximum is checked first, so that a huge length is named as too long rather than off the grid.
    Whole numbers stay whole, because one past a float's range cannot be turned into one.
    """
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise RequestError(f"{name} must be a length in um, got {value!r}")
    value = int(value) if isinstance(value, numbers.Integral) else float(value)
    if isinstance(value, float) and not math.isfinite(value):
        raise RequestError(f"{name} = {value!r} is not a finite length in um")
    if value <= 0:
        raise RequestError(f"{name} must be a positive length in um, got {shown(value)}")
    if limit is not None and limit.most is not None and value * 1000 > limit.most * scale + SNAP_NM:
        raise RangeError(limit.rule_most, f"{name} = {shown(value)} um is above the maximum of "
                                          f"{limit.most * scale / 1000:g} um{note}")
    nm = round(value * 1000)
    if nm == 0:
        raise RangeError("grid", f"{name} = {value} um is less than one {grid} nm grid step ({techmod.section('grid')})")
    if abs(value * 1000 - nm) > SNAP_NM or nm % grid:
        raise RangeError("grid", f"{name} = {value} um is off the {grid} nm grid ({techmod.section('grid')})")
    return nm


def to_count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise RequestError(f"{name} must be a whole number, got {value!r}")
    value = int(value)
    if value < least:
        raise RangeError(name, f"{name} = {shown(value)} is below the minimum of {least}")
    return value


# how a limit's value is held, and how it is printed
UNITS = {
    "length": lambda nm: f"{nm / 1000:g} um",
    "area": lambda nm2: f"{nm2 / 1e6:g} um2",
    "count": str,
}


@dataclass
class Limit:
    """One row of a range table: a length in nm, an area in nm2 or a count."""

    parameter: str
    least: int | None
    most: int | None
    rule_least: str
    rule_most: str
    unit: str = "length"

    def __post_init__(self):
        if self.unit not in UNITS:
            raise ValueError(f"limit {self.parameter} has an unknown unit {self.unit!r}")

    def check(self, value, text, parameter=None):
        """Refuses value, printed as text, under the name of the limit or of the parameter that gave it."""
        show = UNITS[self.unit]
        parameter = parameter or self.parameter
        if self.least is not None and value < self.least:
            raise RangeError(self.rule_least, f"{parameter} = {text} is below the minimum of {show(self.least)}")
        if self.most is not None and value > self.most:
            raise RangeError(self.rule_most, f"{parameter} = {text} is above the maximum of {show(self.most)}")


# GDS holds 32-bit coordinates, and a box or a moved part must still fit
MOST_COORDINATE = 2**30


def coordinate(value, name, grid, call):
    """A coordinate in nm, refused unless it is a whole number of nm on the grid."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise RequestError(f"{call}: {name} must be a coordinate in nm, got {value!r}")
    if isinstance(value, numbers.Integral):
        value = int(value)
    elif not math.isfinite(value) or value != int(value):
        raise RangeError("grid", f"{call}: {name} = {shown(float(value))} nm is not a whole number of nm "
                                 "(coordinates are in nm, not um)")
    else:
        value = int(value)
    if abs(value) > MOST_COORDINATE:
        raise RangeError("extent", f"{call}: {name} = {value} nm lies beyond the {MOST_COORDINATE} nm that a "
                                   "GDS coordinate can hold")
    if value % grid:
        raise RangeError("grid", f"{call}: {name} = {value} nm is off the {grid} nm grid ({techmod.section('grid')})")
    return value


def um(nm):
    """nm as a SPICE length in um, exact to the nm."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def tag(nm):
    """nm as a name-safe um figure, 0.13 um as 0p13."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".").replace(".", "p")


class Canvas:
    """One cell drawn in nm, with the cells of the devices placed in it.

    Every coordinate given to place, box and pin is a whole number of nm on the kit's grid,
    and every layer is one of the kit's layers by its name in bhiko.tech.LAYERS.
    """

    def __init__(self, name, grid):
        kit_grid = techmod.tech().grid
        if isinstance(grid, bool) or grid != kit_grid:
            raise RequestError(f"Canvas: grid must be the kit's grid of {kit_grid} nm, got {grid!r}")
        self.grid = kit_grid
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name(name))
        self.pins = {}
        self.labels = {}
        self._index = {}
        self._parts = {}
        self._sources = {}

    def layer(self, name):
        if not isinstance(name, str) or name not in techmod.LAYERS:
            raise RequestError(f"layer {name!r} is not a layer that bhiko draws on {techmod.KIT}, give one of: "
                               f"{', '.join(techmod.LAYERS)}")
        if name not in self._index:
            number, datatype = techmod.LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, layer, x1, y1, x2, y2):
        self.layer(layer)
        x1, y1, x2, y2 = (coordinate(value, name, self.grid, "box")
                          for value, name in zip((x1, y1, x2, y2), ("x1", "y1", "x2", "y2")))
        if x2 <= x1 or y2 <= y1:
            raise RequestError(f"box on {layer} from ({x1}, {y1}) to ({x2}, {y2}) nm is empty: "
                               "x2 must be above x1 and y2 above y1")
        self.cell.shapes(self.layer(layer)).insert(db.Box(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    @staticmethod
    def _labelled_metal(metal, kind, call):
        if not isinstance(metal, str) or f"{metal}.{kind}" not in techmod.LAYERS:
            metals = [name[:-len(kind) - 1] for name in techmod.LAYERS if name.endswith(f".{kind}")]
            raise RequestError(f"{call}: metal {metal!r} is not a metal that bhiko labels on {techmod.KIT}, give one "
                               f"of: {', '.join(metals)}")

    def pin(self, metal, net, rect):
        self._labelled_metal(metal, "pin", "pin")
        net_name(net, "pin: net")
        if not isinstance(rect, (list, tuple)) or len(rect) != 4:
            raise RequestError(f"pin: rect must be (x1, y1, x2, y2) in nm, got {rect!r}")
        for value, name in zip(rect, ("x1", "y1", "x2", "y2")):
            coordinate(value, name, self.grid, "pin")
        labelled = [name for name in self.labels if name.lower() == net.lower()]
        if labelled:
            raise RequestError(f"pin: net {net!r} already has a label without a pin ({labelled[0]!r}); a port is "
                               f"named by its pin alone")
        pinned = [name for name in self.pins if name.lower() == net.lower()]
        if pinned:
            metal_before, rect_before = self.pins[pinned[0]]
            raise RequestError(f"pin: net {net!r} already has a pin ({pinned[0]!r} on {metal_before} at "
                               f"{rect_before!r} nm); a port takes one pin, so join the two shapes with metal")
        x1, y1, x2, y2 = self.box(metal + ".pin", *rect)
        x = (x1 + x2) // 2 // self.grid * self.grid
        y = (y1 + y2) // 2 // self.grid * self.grid
        text = db.Text(net, db.Trans(x, y))
        self.cell.shapes(self.layer(metal + ".text")).insert(text)
        self.pins[net] = (metal, (x1, y1, x2, y2))

    def label(self, metal, net, point):
        """Names the net under a point of a metal's shapes, with a text and no pin, for a net that is no port."""
        self._labelled_metal(metal, "text", "label")
        net_name(net, "label: net")
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise RequestError(f"label: point must be (x, y) in nm, got {point!r}")
        x, y = (coordinate(value, name, self.grid, "label") for value, name in zip(point, ("x", "y")))
        ports = [name for name in self.pins if name.lower() == net.lower()]
        if ports:
            raise RequestError(f"label: net {net!r} is the port {ports[0]!r}, which its pin names already; label "
                               f"only a net that is no port")
        # LVS takes the net of the shape under the text, on this cell or any placed below it
        touched = db.Region(self.cell.begin_shapes_rec_touching(self.layer(metal), db.Box(x, y, x, y)))
        if touched.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
            raise RequestError(f"label: no {metal} shape lies under ({x / 1000:g}, {y / 1000:g}) um, so the text "
                               f"{net!r} would name no net; draw the metal first or move the point onto it")
        self.cell.shapes(self.layer(metal + ".text")).insert(db.Text(net, db.Trans(x, y)))
        self.labels[net] = (metal, (x, y))

    def bbox(self, layers):
        box = db.Box()
        for name in layers:
            box += self.cell.bbox(self.layer(name))
        return box

    def place(self, device, x, y, mirrored=False, label=None):
        """Places a device's cell as an instance, mirrored about its own y axis if asked.

        The device's pin shapes and labels stay behind, because a label in a sub-cell would
        name a net of the top cell. `label` goes into the instance's properties (key 1).
        """
        x = coordinate(x, "x", self.grid, "place")
        y = coordinate(y, "y", self.grid, "place")
        if not isinstance(mirrored, bool):
            raise RequestError(f"place: mirrored must be True or False, got {mirrored!r}")
        part = self._copy(device.layout, device.cell)
        trans = db.Trans(db.Trans.M90 if mirrored else db.Trans.R0, x, y)
        array = db.CellInstArray(part.cell_index(), trans)
        if label is None:
            return self.cell.insert(array)
        return self.cell.insert(array, self.layout.properties_id({PLACED_LABEL: label}))

    def _copy(self, layout, cell):
        key = cell.name.casefold()
        if key in self._parts:
            held_layout, held_index = self._sources[key]
            same = held_layout is layout and held_index == cell.cell_index()
            if not same and (held_layout.cell(held_index).name != cell.name
                             or not db.LayoutDiff().compare(held_layout.cell(held_index), cell, 0)):
                raise RequestError(f"two different parts are named {held_layout.cell(held_index).name!r} and "
                                   f"{cell.name!r}, and SPICE reads names without case: give one of them "
                                   "another name")
            return self._parts[key]
        # klayout would rename the part, and the netlist would call the cell from inside itself
        if key == self.cell.name.casefold():
            raise RequestError(f"name {cell.name!r} is also the name of a part that the cell holds, give another name")
        part = self.layout.create_cell(cell.name)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype in LABEL_DATATYPES:
                continue
            target = part.shapes(self.layout.layer(info))
            for shape in cell.shapes(index).each():
                target.insert(shape)
        for instance in cell.each_inst():
            child = self._copy(layout, layout.cell(instance.cell_index))
            part.insert(db.CellInstArray(child.cell_index(), instance.trans))
        self._parts[key] = part
        self._sources[key] = (layout, cell.cell_index())
        return part


# pin shapes and text labels
LABEL_DATATYPES = {2, 25}

# the property key that carries a placed unit's side or branch
PLACED_LABEL = 1


def spaced(first, last, size, space, grid):
    """Left edges of as many cuts of `size` as fit in [first, last], centred on the grid."""
    count = (last - first + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = first + ((last - first - used) // 2) // grid * grid
    return [start + index * (size + space) for index in range(count)]


def widened(low, high, least, grid):
    """[low, high] grown evenly by whole grid steps on each side to at least `least`."""
    if high - low >= least:
        return low, high
    grow = -(-(least - (high - low)) // 2 // grid) * grid
    return low - grow, high + grow


@dataclass
class Device:
    """A generated cell with its netlist."""

    name: str
    layout: db.Layout
    cell: db.Cell
    ports: list
    devices: list = field(default_factory=list)
    nominal: float | None = None    # capacitance or resistance at the typical corner and 27 C
    unit: str = ""
    terminals: dict = field(default_factory=dict)   # port: (metal, rect) of its labelled shape
    parts: list = field(default_factory=list)       # devices whose subcircuits the netlist calls
    values: dict = field(default_factory=dict)      # top plate's port: capacitance of each capacitor of an array
    untied: list = field(default_factory=list)      # bulk ports without a pin, which the placing cell's ring ties

    @property
    def spice(self):
        lines = []
        parts = self._subcircuits({})
        if self.name.casefold() in parts:
            raise RequestError(f"name {self.name!r} is also the name of a part that the cell holds, give another name")
        for cell in [self] + list(parts.values()):
            cell.check_calls()
        for part in parts.values():
            lines.append(f".subckt {part.name} {' '.join(part.ports)}")
            lines += part.devices
            lines.append(f".ends {part.name}")
            lines.append("")
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines += self.devices
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def __post_init__(self):
        cell_name(self.name)
        if not isinstance(self.ports, (list, tuple)):
            raise RequestError(f"cell {self.name}: ports must be a list of net names, got {self.ports!r}")
        seen = set()
        for port in self.ports:
            net_name(port, f"cell {self.name}: port")
            if port.casefold() in seen:
                raise RequestError(f"cell {self.name}: port {port} is given twice (SPICE reads names without case)")
            seen.add(port.casefold())
        self._check_pins()
        self._check_parts()

    def _check_pins(self):
        """Every port but an untied bulk has its pin and label in the top cell, and every pin is a port."""
        if not isinstance(self.untied, (list, tuple)) or not isinstance(self.terminals, dict):
            raise RequestError(f"cell {self.name}: untied must be a list of ports and terminals a dict, got "
                               f"{self.untied!r} and {type(self.terminals).__name__}")
        for port in self.untied:
            if port not in self.ports:
                raise RequestError(f"cell {self.name}: untied port {port!r} is not one of its ports "
                                   f"({', '.join(self.ports)})")
            if port in self.terminals:
                raise RequestError(f"cell {self.name}: port {port} has a pin, so it is not untied")
        for net in self.terminals:
            if net not in self.ports:
                raise RequestError(f"cell {self.name}: a pin names {net!r}, which is not one of its ports "
                                   f"({', '.join(self.ports)})")
        for port in self.ports:
            if port in self.untied:
                continue
            if port not in self.terminals:
                raise RequestError(f"cell {self.name}: port {port} has no pin in its layout. Draw one with "
                                   "Canvas.pin, or give the port in untied= if it is the bulk of a cell drawn "
                                   "without its tap ring")
            terminal = self.terminals[port]
            if (not isinstance(terminal, (list, tuple)) or len(terminal) != 2
                    or not isinstance(terminal[1], (list, tuple)) or len(terminal[1]) != 4):
                raise RequestError(f"cell {self.name}: terminal {port} must be (metal, (x1, y1, x2, y2)), got "
                                   f"{terminal!r}")
            metal, rect = terminal
            if not self._pinned(metal, rect, port):
                raise RequestError(f"cell {self.name}: the layout holds no {metal} pin labelled {port} at "
                                   f"{rect!r} nm, where terminals puts it")

    def _pinned(self, metal, rect, port):
        if f"{metal}.pin" not in techmod.LAYERS:
            return False
        pins = self.layout.find_layer(*techmod.LAYERS[f"{metal}.pin"])
        texts = self.layout.find_layer(*techmod.LAYERS[f"{metal}.text"])
        if pins is None or texts is None:
            return False
        box = db.Box(*rect)
        if not any(shape.bbox() == box for shape in self.cell.shapes(pins).each()):
            return False
        return any(shape.is_text() and shape.text_string == port and box.contains(shape.text_pos)
                   for shape in self.cell.shapes(texts).each())

    def _check_parts(self):
        """Every part that the netlist may call is placed in the layout."""
        if not isinstance(self.parts, (list, tuple)):
            raise RequestError(f"cell {self.name}: parts must be a list of Devices, got {self.parts!r}")
        placed = {self.layout.cell(index).name for index in self.cell.called_cells()}
        for part in self.parts:
            if not isinstance(part, Device):
                raise RequestError(f"cell {self.name}: parts must be Devices, got {part!r}")
            if part.name not in placed:
                raise RequestError(f"cell {self.name}: part {part.name} is in parts= but never placed in the "
                                   "layout. Place it with Canvas.place, or leave it out of parts=")

    def check_calls(self):
        """Every line must call a kit device or a subcircuit of the cell's parts, and never a part with m=."""
        models = {model.casefold() for model in techmod.DEVICE_MODELS}
        parts = {part.name.casefold() for part in self.parts}
        statements = []
        for line in self.devices:
            if not isinstance(line, str):
                raise RequestError(f"cell {self.name}: a netlist line must be a string, got {line!r}")
            text = line.strip()
            if text.startswith("+") and statements:
                statements[-1] += " " + text[1:]
            elif text and not text.startswith("*"):
                statements.append(text)
        defined = {statement.split()[1].casefold() for statement in statements
                   if statement.split()[0].casefold() == ".subckt" and len(statement.split()) > 1}
        for statement in statements:
            words = re.sub(r"\s*=\s*", "=", statement).split()
            if words[0].startswith("."):
                continue
            if words[0][0] not in "Xx":
                raise RequestError(f"cell {self.name}: line {statement!r} is not a subcircuit call. The kit's "
                                   "devices are subcircuits, so every element is an X line")
            called = [word for word in words[1:] if "=" not in word and word.casefold() != "params:"]
            if not called:
                raise RequestError(f"cell {self.name}: instance {words[0]} names no subcircuit")
            name = called[-1].casefold()
            if name not in models | parts | defined:
                raise RequestError(f"cell {self.name}: instance {words[0]} calls subcircuit {called[-1]}, which is "
                                   f"neither a device of {techmod.KIT} ({', '.join(techmod.DEVICE_MODELS)}) nor "
                                   "one of the parts the cell takes: give its Device in parts=")
            if name in parts and any(word.casefold().startswith("m=") for word in words[1:]):
                raise RequestError(f"cell {self.name}: instance {words[0]} gives m= to the part {called[-1]}, which "
                                   "ngspice can drop: repeat the instance instead")

    def _subcircuits(self, found):
        for part in self.parts:
            part._subcircuits(found)
            held = found.setdefault(part.name.casefold(), part)
            if held is not part and (held.name != part.name or held.devices != part.devices
                                     or held.ports != part.ports):
                raise RequestError(f"two different subcircuits are named {held.name} and {part.name}, and SPICE "
                                   "reads names without case: give one of them another name")
        return found

    def write(self, gds_dir, spice_dir):
        gds = Path(gds_dir) / f"{self.name}.gds"
        spice = Path(spice_dir) / f"{self.name}.spice"
        gds.parent.mkdir(parents=True, exist_ok=True)
        spice.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))
        spice.write_text(f"* {self.name}, written by bhiko\n" + self.spice)
        return gds, spice
