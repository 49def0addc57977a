"""Rin window and halved-Cint margin against the lead zero's place: .venv/bin/python doc/runs/zero_ratio.py"""

from bhiko import spec
from bhiko.sizing import rld
from bhiko.sizing.loop import margins

corners = spec.corners()
limits = {name: spec.limit(name) for name in ("loop_gain_50hz", "phase_margin")}
ro = rld.string_for(rld.RO)
side = rld.unit_side_um(rld.CINT / rld.CINT_UNITS)
unit = rld.String(1000, 20000, 1)
otas = {name: rld.measured_ota(figures) for name, figures in rld.ota_benches(corners).items()}

print("fz/fc  Rin low (kOhm)  Rin high (kOhm)  high/low  pick (kOhm)  PM with Cint halved, greatest (deg)")
for ratio in (1e6, 10, 5, 3, 2):
    rld.ZERO_OVER_FC = ratio
    try:
        span = rld.window(corners, otas, ro, side, limits["loop_gain_50hz"], limits["phase_margin"])
    except rld.SizingError as err:
        print(f"{ratio:<6g} {err}")
        continue
    halved = []
    for name, corner in corners.items():
        scale = unit.ohms(corner.res, corner.temp) / unit.ohms()
        values = rld.Passives(span.pick * scale, span.pick / ratio * scale, ro.ohms(corner.res, corner.temp),
                              rld.cint_at(side, corner))
        halved.append(margins(rld.corner_loop(otas[name], values, cint_scale=0.5)).pm_deg)
    print(f"{ratio:<6g} {span.low / 1e3:14.1f}  {span.high / 1e3:15.1f}  {span.high / span.low:8.3f}  "
          f"{span.pick / 1e3:11.0f}  {max(halved):.1f}")
