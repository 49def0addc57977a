"""Loop gain and phase margin of the sized design at every rppd and MIM corner from -40 to 85 C,
with the OTA as the ota bench measures it at slow_hot: .venv/bin/python doc/runs/passive_crossings.py"""

import itertools

from bhiko import spec
from bhiko.sizing import rld
from bhiko.sizing.loop import margins

sizing = rld.size()
print("res  cap  temp  gain at 50 Hz  PM at 200 pF (deg)")
rows = []
for res, cap, temp in itertools.product(("bcs", "typ", "wcs"), ("bcs", "typ", "wcs"), (-40, 27, 85)):
    corner = spec.Corner("crossing", "ss", 1.08, temp, res, cap)
    values = rld.Passives(sizing.rin.ohms(res, temp), sizing.rz.ohms(res, temp), sizing.ro.ohms(res, temp),
                          rld.cint_at(sizing.cint_side_um, corner))
    found = margins(rld.corner_loop(sizing.otas["slow_hot"], values))
    rows.append((found.pm_deg, found.gain_50hz, res, cap, temp))
    print(f"{res}  {cap}  {temp:4d}  {found.gain_50hz:13.1f}  {found.pm_deg:18.2f}")

least_pm = min(rows)
least_gain = min(rows, key=lambda row: row[1])
print(f"least PM {least_pm[0]:.2f} deg at res {least_pm[2]}, cap {least_pm[3]}, {least_pm[4]} C")
print(f"least gain {least_gain[1]:.1f} at res {least_gain[2]}, cap {least_gain[3]}, {least_gain[4]} C")
