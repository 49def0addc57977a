"""Cint, the 100:1 array and Rin against ngspice, the MIM area of every built cell, and the guard's
spacing to the bottom plates in guarded_route."""

import sys

import klayout.db as db

from bhiko import spice
from bhiko.cells import build_all
from bhiko.guarded_route import guarded_route
from bhiko.primitives import cap_array, res_string
from bhiko.tech import LAYERS


def flat(device, name):
    index = device.layout.find_layer(*LAYERS[name])
    return db.Region(device.cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def main():
    cint = cap_array(45.59, 45.59, 16)
    print(f"cint_pf generator = {cint.nominal * 1e12:.4f} ngspice = {spice.farads(cint, 1e-6) * 1e12:.4f}")
    ratio = cap_array(5, 5, (100, 1))
    large, small = ratio.values["PLUS1"], ratio.values["PLUS2"]
    print(f"ratio_large_pf generator = {large * 1e12:.4f} ngspice = "
          f"{spice.farads(ratio, 100e-9, port='PLUS1') * 1e12:.4f}")
    print(f"ratio_small_ff generator = {small * 1e15:.3f} ngspice = "
          f"{spice.farads(ratio, 1e-9, port='PLUS2') * 1e15:.3f}")
    rin = res_string(1, 20.035, 83, well_net="VREF")
    print(f"rin_kohm generator = {rin.nominal / 1e3:.3f} ngspice = {spice.ohms(rin) / 1e3:.3f}")

    total = sum(flat(device, "MIM").area() for device in build_all()) / 1e6
    print(f"mim_area_um2 = {total:.0f}")

    # the top cell's own Metal5 is the guard, the parts' Metal5 holds the bottom plates
    cell = guarded_route()
    metal5 = cell.layout.find_layer(*LAYERS["Metal5"])
    guard = db.Region(cell.cell.shapes(metal5)).merged()
    plates = (flat(cell, "Metal5") - guard).sized(-5000).sized(5000)
    step = 5
    distance = 0
    while (guard & plates.sized(distance + step)).is_empty():
        distance += step
    print(f"metal5_guard_to_plate_nm = {distance}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
