"""Phase margin against the OTA's output quiescent current: .venv/bin/python doc/runs/ota_output.py"""

import dataclasses

from bhiko import spec
from bhiko.sizing import rld
from bhiko.sizing.loop import margins

BOLTZMANN, CHARGE, SLOPE = 1.380649e-23, 1.602176634e-19, 1.3

corners = spec.corners()
sizing = rld.size()
print("         slow_hot                fast_cold")
print("Iq (uA)  Rout (kOhm) gain  PM     Rout (kOhm) gain  PM (deg)")
for quiescent in (0.05e-6, 0.1e-6, 0.15e-6, 0.3e-6, 0.6e-6):
    cells = []
    for name in ("slow_hot", "fast_cold"):
        # class AB: both output devices conduct the quiescent current in weak inversion
        thermal = BOLTZMANN * (corners[name].temp + 273.15) / CHARGE
        rout = SLOPE * thermal / (2 * quiescent)
        loop = rld.corner_loop(sizing.otas[name], sizing.figures[name].values)
        loop = dataclasses.replace(loop, ota=dataclasses.replace(loop.ota, output_ohms=rout))
        found = margins(loop)
        cells.append(f"{rout / 1e3:11.1f} {found.gain_50hz:5.1f} {found.pm_deg:5.2f}")
    print(f"{quiescent * 1e6:7.2f}  " + "  ".join(cells))
