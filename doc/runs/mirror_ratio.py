"""Ratio, input voltage and output resistance of the 1:1 and 1:5 cascode mirror cells, from their own netlists."""

import sys

from bhiko.primitives import cascode_mirror
from bhiko.spice import mirror_out

CORNERS = [("tt", "tt", 27), ("slow_cold", "ss", -40), ("slow_hot", "ss", 85), ("fast_cold", "ff", -40)]
VC = [0.35, 0.40, 0.45]
IN = 100e-9


def main():
    print(f"{'cell':<46} {'corner':<10} " + " ".join(f"ratio@{vc:.2f}V" for vc in VC) + "  vin_V  rout_MOhm")
    for outputs in ((1,), (5,)):
        device = cascode_mirror("nmos", 2, 10, stack=2, outputs=outputs, units=2)
        for corner, process, temp in CORNERS:
            ratios = [mirror_out(device, process, temp, vc, 0.6, IN)["iout"] / IN for vc in VC]
            middle = mirror_out(device, process, temp, 0.40, 0.6, IN)
            print(f"{device.name:<46} {corner:<10} " + " ".join(f"{ratio:12.4f}" for ratio in ratios)
                  + f"  {middle['vin']:.3f}  {middle['rout'] / 1e6:9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
