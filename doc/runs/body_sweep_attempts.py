"""The 500 pF stretch row against three changes of the passives, in the sizing's loop model with the measured
OTA: .venv/bin/python doc/runs/body_sweep_attempts.py"""

from bhiko import spec
from bhiko.sizing import rld
from bhiko.sizing.loop import margins

corners = spec.corners()
picked = {name: corners[name] for name in ("slow_hot", "fast_cold", "slow_hot_res_bcs_cap_bcs")}
otas = {name: rld.measured_ota(figures) for name, figures in rld.ota_benches(picked).items()}
side = rld.unit_side_um(rld.CINT / rld.CINT_UNITS)
unit = rld.String(1000, 20000, 1)
RIN, RZ, RO = 433e3, 87e3, 150e3


def figures(name, rin, rz, cbody):
    corner = picked[name]
    scale = unit.ohms(corner.res, corner.temp) / unit.ohms()
    values = rld.Passives(rin * scale, rz * scale, RO * scale, rld.cint_at(side, corner))
    return margins(rld.corner_loop(otas[name], values, cbody=cbody))


def report(label, rin, rz):
    least = min(figures(name, rin, rz, 500e-12).pm_deg for name in picked)
    at_200 = min(figures(name, rin, rz, 200e-12).pm_deg for name in picked)
    gain = min(figures(name, rin, rz, 200e-12).gain_50hz for name in picked)
    print(f"{label:<44} {rin / 1e3:7.1f} {rz / 1e3:6.1f} {least:10.2f} {at_200:10.2f} {gain:9.1f}")


print(f"{'case':<44} {'Rin':>7} {'Rz':>6} {'PM 500p':>10} {'PM 200p':>10} {'gain 50':>9}")
report("as built", RIN, RZ)
report("zero at 2 fc in place of 5 fc", RIN, RIN / 2)
report("zero at fc", RIN, RIN)
report("Rin at the top of the gain window", 502.2e3, 502.2e3 / 5)
report("both, zero at fc with Rin at 502.2 kOhm", 502.2e3, 502.2e3)
for rin in (600e3, 800e3, 1000e3):
    report("Rin raised toward 45 degrees at 500 pF", rin, rin / 5)

# the halved-Cint fault, which must still fail phase margin at 200 pF
print(f"{'case':<44} {'PM at 200 pF, Cint halved, greatest':>36}")
for label, rz in (("as built", RZ), ("zero at 2 fc", RIN / 2), ("zero at fc", RIN)):
    halved = []
    for name, corner in picked.items():
        scale = unit.ohms(corner.res, corner.temp) / unit.ohms()
        values = rld.Passives(RIN * scale, rz * scale, RO * scale, rld.cint_at(side, corner))
        halved.append(margins(rld.corner_loop(otas[name], values, cint_scale=0.5)).pm_deg)
    print(f"{label:<44} {max(halved):36.2f}")
