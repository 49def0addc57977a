"""Guard check: the guarded net must lie inside closed rings of its driving net on every routing metal.

We extract the cell's connectivity with KLayout, with gates, rppd bodies and MIM
dielectric cut out so that no device joins two nets, and find both nets by their
labels. On each metal from Metal1 to TopMetal1, every shape of the guarded net
outside the exempt device footprints must lie in a hole of the driving net's
shapes on that metal, and the guarded net's rppd heads and bodies must lie over
the driving net's NWell. The guarded net's GatPoly must lie in a hole of the
driving net's Metal1 or near its own gate, and no other net's metal may lie
over or under the guarded net on the next metal up or down, except where a MIM
capacitor's plates face each other or a placed part draws both nets itself.

    python -m bhiko.checks.guard GDS CELL NET DRIVER
"""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from bhiko.checks.matching import LayoutError
from bhiko.checks.matching import load as load_layout
from bhiko.devices.mos import GUARDED_BAR_GAP
from bhiko.devices.ring import holes
from bhiko.tech import LAYERS

ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# the cut between each metal and the next one up
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# the guarded net's GatPoly may leave the Metal1 guard this far from its gate, the lift of a guarded gate's bar
GATE_REACH = GUARDED_BAR_GAP

# Device footprints, each with what it exempts. The report prints this list.
EXEMPT = [
    ("gate over Activ", "GatPoly over Activ is cut from the connectivity, so a gate joins nothing"),
    ("gate end", f"GatPoly within {GATE_REACH / 1000:g} um of its own gate needs no Metal1 ring"),
    ("rppd body", "PolyRes, and GatPoly under it, conducts nothing in the connectivity, so an rppd joins nothing"),
    ("rppd head", "Metal1 over an rppd head (GatPoly inside EXTBlock and off PolyRes) needs no ring"),
    ("MIM", "TopMetal1 over MIM needs no ring; MIM is left out of the connectivity, so the plates stay apart"),
    ("MIM plates", "the bottom plate (Metal5) of a MIM whose top plate is the guarded net, found by the Vmim on "
                   "the top plate over the MIM, may lie under the guarded net's TopMetal1"),
    ("placed part", "a part placed in the cell may run another net over or under the guarded net where it draws "
                    "both itself"),
]


class GuardCheckError(RuntimeError):
    """The check could not run: a missing or unreadable file, cell or label."""


@dataclass
class Result:
    lines: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults


# MIM.c, the bottom plate's least enclosure of the MIM, in nm
PLATE_ENCLOSURE = 600


def _um(value):
    return f"{value / 1000:g}"


def _where(region):
    box = region.bbox()
    return f"({_um(box.left)}, {_um(box.bottom)}) to ({_um(box.right)}, {_um(box.top)}) um"


def load(gds, cell_name):
    try:
        return load_layout(gds, cell_name)
    except LayoutError as err:
        raise GuardCheckError(str(err).splitlines()[0]) from None


def _labels(layout, cell, text):
    """Every label of this text on a metal's text layer, as (metal, point)."""
    found = []
    for metal in ROUTING:
        index = layout.find_layer(*LAYERS[metal + ".text"])
        if index is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and shape.text_string.upper() == text.upper():
                found.append((metal, iterator.trans() * shape.text_pos))
            iterator.next()
    return found


def check(layout, cell, net_label, driver_label):
    """Runs the check on a cell of a loaded layout and returns a Result."""
    result = Result()
    say = result.lines.append
    say(f"guard check of {net_label} in {cell.name}, driven by {driver_label}")
    say("exempt device footprints:")
    for name, what in EXEMPT:
        say(f"  {name}: {what}")

    for label in (net_label, driver_label):
        if not _labels(layout, cell, label):
            raise GuardCheckError(f"cell {cell.name} has no label {label} on any metal")
    if net_label.upper() == driver_label.upper():
        raise GuardCheckError(f"the guarded net and the driving net are both {net_label}")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        return l2n.make_polygon_layer(index, name.replace(".", "_"))

    activ = layer("Activ")
    poly = layer("GatPoly")
    polyres = layer("PolyRes")
    nwell = layer("NWell")
    psd = layer("pSD")
    extblock = layer("EXTBlock")
    mim = layer("MIM")
    cont = layer("Cont")
    vmim = layer("Vmim")
    metals = {metal: layer(metal) for metal in ROUTING}
    cuts = {metal: layer(cut) for metal, cut in CUTS.items()}
    texts = {}
    for metal in ROUTING:
        index = layout.find_layer(*LAYERS[metal + ".text"])
        if index is None:
            index = layout.layer(*LAYERS[metal + ".text"])
        texts[metal] = l2n.make_text_layer(index, metal + "_text")

    # device bodies cut out
    gate = poly & activ
    body = poly & polyres
    conductor = poly - gate - body
    diffusion = activ - poly
    ntap = (diffusion & nwell) - psd
    other_diffusion = diffusion - ntap
    l2n.register(conductor, "poly_conductor")
    l2n.register(diffusion, "diffusion")
    l2n.register(ntap, "ntap")
    l2n.register(other_diffusion, "other_diffusion")

    l2n.connect(conductor)
    l2n.connect(ntap)
    l2n.connect(other_diffusion)
    l2n.connect(nwell)
    l2n.connect(cont)
    l2n.connect(conductor, cont)
    l2n.connect(other_diffusion, cont)
    l2n.connect(ntap, cont)
    l2n.connect(nwell, ntap)
    l2n.connect(cont, metals["Metal1"])
    for metal, cut in cuts.items():
        upper = ROUTING[ROUTING.index(metal) + 1]
        l2n.connect(cut)
        l2n.connect(metals[metal], cut)
        l2n.connect(cut, metals[upper])
    for metal in ROUTING:
        l2n.connect(metals[metal])
        l2n.connect(metals[metal], texts[metal])
    l2n.connect(vmim)
    l2n.connect(vmim, metals["TopMetal1"])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise GuardCheckError(f"the extraction of {cell.name} has no circuit")

    def net_of(label):
        nets = [net for net in circuit.each_net() if label.upper() in net.name.upper().split(",")]
        if not nets:
            where = ", ".join(f"{metal} at ({_um(point.x)}, {_um(point.y)}) um" for metal, point in _labels(layout, cell, label))
            raise GuardCheckError(f"label {label} lies on no shape of its metal ({where})")
        if len(nets) > 1:
            raise GuardCheckError(f"label {label} names {len(nets)} nets that are not joined")
        return nets[0]

    guarded = net_of(net_label)
    driving = net_of(driver_label)
    if guarded.cluster_id == driving.cluster_id:
        result.faults.append(f"{net_label} and {driver_label} are one net")
        return result

    def shapes(net, region):
        return l2n.shapes_of_net(net, region, True).merged()

    # footprints that exempt routing shapes
    heads = (poly & extblock) - polyres
    exempt = {metal: db.Region() for metal in ROUTING}
    exempt["Metal1"] = heads.dup()
    exempt["TopMetal1"] = mim.dup()

    for metal in ROUTING:
        own = shapes(guarded, metals[metal])
        if own.is_empty():
            say(f"{metal}: no shapes of {net_label}")
            continue
        spared = own & exempt[metal]
        rest = own - exempt[metal]
        note = f", {spared.area() / 1e6:g} um2 exempt" if not spared.is_empty() else ""
        if rest.is_empty():
            say(f"{metal}: {own.count()} shapes of {net_label}, all inside exempt footprints{note}")
            continue
        ring = shapes(driving, metals[metal])
        openings = holes(ring)
        outside = rest - openings
        for piece in outside.each():
            result.faults.append(f"{metal}: {net_label} at {_where(db.Region(piece))} lies outside every closed "
                                 f"{driver_label} ring")

        # a ring guards only what it holds alone
        others = metals[metal].merged() - own - ring
        crowded = 0
        for opening in openings.interacting(rest).each():
            inside = others & db.Region(opening)
            if not inside.is_empty():
                crowded += 1
                result.faults.append(f"{metal}: the {driver_label} ring around {net_label} at "
                                     f"{_where(db.Region(opening))} also holds another net at {_where(inside)}")
        if outside.is_empty() and not crowded:
            say(f"{metal}: {own.count()} shapes of {net_label} inside closed {driver_label} rings{note}")

    # the guarded net's poly inside the Metal1 guard or near its gate
    own_poly = shapes(guarded, conductor)
    own_gates = gate.interacting(own_poly.sized(1))
    # poly beyond a gate is the gate's net too, though the gate is cut from the connectivity
    own_poly = (own_poly + conductor.merged().interacting(own_gates.sized(1))).merged() - heads
    if own_poly.is_empty():
        say(f"poly: no GatPoly of {net_label} outside rppd heads")
    else:
        own_metal1 = shapes(guarded, metals["Metal1"])
        ring = shapes(driving, metals["Metal1"])
        strangers = (metals["Metal1"].merged() - own_metal1 - ring) + (conductor.merged() - own_poly - heads)
        guarded_holes = holes(ring).not_overlapping(strangers)
        ends = own_gates.sized(GATE_REACH)
        loose = own_poly - guarded_holes - ends
        if loose.is_empty():
            say(f"poly: {own_poly.count()} pieces of {net_label} inside closed {driver_label} rings on Metal1 "
                f"or within {GATE_REACH / 1000:g} um of a gate")
        for piece in loose.each():
            result.faults.append(f"poly: {net_label} at {_where(db.Region(piece))} runs outside every closed "
                                 f"{driver_label} ring on Metal1, more than {GATE_REACH / 1000:g} um from its gate")

    # other nets over and under the guarded net
    capacitors = mim.interacting(shapes(guarded, vmim))
    for lower, upper in zip(ROUTING, ROUTING[1:]):
        for metal, neighbour, side in ((lower, upper, "over"), (upper, lower, "under")):
            own = shapes(guarded, metals[metal])
            if own.is_empty():
                continue
            others = (metals[neighbour].merged() - shapes(guarded, metals[neighbour])
                      - shapes(driving, metals[neighbour]))
            facing = own & others
            if (metal, neighbour) == ("TopMetal1", "Metal5"):
                facing -= capacitors
            if facing.is_empty():
                continue
            notes = []
            if (metal, neighbour) == ("TopMetal1", "Metal5"):
                # only the plate itself, within the kit's Metal5 enclosure of its MIM
                plates = facing & others.interacting(capacitors) & capacitors.sized(PLATE_ENCLOSURE)
                if not plates.is_empty():
                    facing -= plates
                    notes.append(f"{plates.area() / 1e6:g} um2 of the bottom plates of {net_label}'s MIM "
                                 "capacitors, exempt")
            drawn = _drawn_by_parts(layout, cell, metal, neighbour, own, others)
            spared = facing & drawn
            if not spared.is_empty():
                facing -= spared
                notes.append(f"{spared.area() / 1e6:g} um2 inside placed parts, exempt")
            for piece in facing.each():
                result.faults.append(f"{metal}: another net on {neighbour} at {_where(db.Region(piece))} lies "
                                     f"{side} {net_label}")
            if notes:
                say(f"{metal} and {neighbour}: other nets {side} {net_label}: {', '.join(notes)}")

    # rppd heads and bodies of the guarded net over the driving net's NWell
    own_poly = shapes(guarded, conductor) & extblock
    if own_poly.is_empty():
        say(f"rppd: no rppd head on {net_label}")
    else:
        bodies = polyres.merged().interacting(own_poly.sized(1))
        well = shapes(driving, nwell)
        outside = (own_poly + bodies).merged() - well
        if outside.is_empty():
            say(f"rppd: {own_poly.count()} heads of {net_label} and their bodies over the {driver_label} NWell")
        else:
            for piece in outside.each():
                result.faults.append(f"rppd: {net_label} at {_where(db.Region(piece))} is not over the "
                                     f"{driver_label} NWell")
    return result


def _drawn_by_parts(layout, cell, metal, neighbour, own, others):
    """Where a placed part itself draws both a shape of the guarded net and one of another net on the metal beside."""
    drawn = db.Region()
    metal_index = layout.find_layer(*LAYERS[metal])
    neighbour_index = layout.find_layer(*LAYERS[neighbour])
    if metal_index is None or neighbour_index is None:
        return drawn
    for instance in cell.each_inst():
        for trans in instance.cell_inst.each_cplx_trans():
            mine = db.Region(instance.cell.begin_shapes_rec(metal_index)).transformed(trans)
            theirs = db.Region(instance.cell.begin_shapes_rec(neighbour_index)).transformed(trans)
            drawn += (own & mine) & (others & theirs)
    return drawn.merged()


def main(argv):
    if len(argv) != 5:
        print("usage: python -m bhiko.checks.guard GDS CELL NET DRIVER", file=sys.stderr)
        return 2
    _, gds, cell_name, net_label, driver_label = argv
    try:
        layout, cell = load(gds, cell_name)
        result = check(layout, cell, net_label, driver_label)
    except GuardCheckError as err:
        print(f"GUARD ERROR: {err}")
        return 1
    for line in result.lines:
        print(line)
    for fault in result.faults:
        print(f"fault: {fault}")
    print("GUARD PASS" if result.passed else f"GUARD FAIL: {len(result.faults)} faults")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
