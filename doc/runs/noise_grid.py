"""Integrated noise against the noise sweep's grid at slow_hot: .venv/bin/python doc/runs/noise_grid.py"""

import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bhiko import bench, spec

BENCHES = {
    "ota": (bench.ROOT / "build" / "benches" / "rld_ota_tb.spice", "dec 20 0.5 100 1", ["vn_uvrms"]),
    "noise": (bench.ROOT / "build" / "benches" / "rld_integrator_noise_tb.spice", "lin 200 0.5 100 1",
              ["vn_uvrms", "vn_vref_source_uvrms"]),
}
GRIDS = ("dec 20 0.5 100 1", "dec 100 0.5 100 1", "dec 200 0.5 100 1", "lin 200 0.5 100 1", "lin 1000 0.5 100 1")


def run(name, grid, folder):
    path, drawn, figures = BENCHES[name]
    text = bench.read_deck(path, f"{name} bench")
    if drawn not in text:
        raise SystemExit(f"noise_grid: the {name} bench no longer sweeps {drawn}")
    deck = Path(folder) / f"{name}_{re.sub(r'[^0-9a-z]+', '_', grid)}.spice"
    deck.write_text(text.replace(drawn, grid))
    return bench.run(deck, spec.corners()["slow_hot"], figures, f"{name} bench")


with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(2) as pool:
    cases = [(name, grid) for name in BENCHES for grid in GRIDS]
    results = list(pool.map(lambda case: run(*case, folder), cases))
for (name, grid), figures in zip(cases, results):
    drawn = " (as drawn)" if grid == BENCHES[name][1] else ""
    print(f"{name:6s} {grid:20s} " + "  ".join(f"{key} {value:.5g}" for key, value in figures.items()) + drawn)
