"""Writes a GDS that holds one small cell: python3 cell.py NAME OUT.gds"""

import sys

import klayout.db as db

layout = db.Layout()
cell = layout.create_cell(sys.argv[1])
cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
layout.write(sys.argv[2])
