"""Writes every cell's GDS and SPICE netlist: python3 -m bhiko.build [OUT]."""

import sys
from pathlib import Path

from bhiko.cells import build_all


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build")
    for device in build_all():
        gds, spice = device.write(out / "gds", out / "spice")
        if device.nominal is not None:
            value = f" ({device.nominal:.4g} {device.unit} typical at 27 C)"
        elif device.values:
            value = " (" + ", ".join(f"{port} {farads:.4g} {device.unit}" for port, farads in device.values.items())
            value += " typical at 27 C)"
        else:
            value = ""
        print(f"{device.name}: {gds} {spice}{value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
