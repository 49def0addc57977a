"""The device cells that `make` builds and signoff judges."""

from bhiko.devices import nmos, pmos

DEVICE_CELLS = [
    lambda: nmos(0.5, 0.13),
    lambda: nmos(3, 0.13, fingers=3, dummies=1),
    lambda: nmos(8, 0.5, fingers=4, dummies=1),
    lambda: nmos(400, 10, fingers=40, dummies=1),
    lambda: pmos(0.3, 0.13),
    lambda: pmos(2, 10),
    lambda: pmos(4, 1, fingers=4, dummies=1),
]


def build_all():
    return [make() for make in DEVICE_CELLS]
