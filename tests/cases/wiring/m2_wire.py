# Draws m2_wire.gds: one isolated Metal2 wire, 100 um by 0.5 um over bare substrate, labelled W at one end
from pathlib import Path

import klayout.db as kdb

LENGTH_UM = 100.0
WIDTH_UM = 0.5

# Kit layers: Metal2 drawing, pin and text
METAL2, METAL2_PIN, METAL2_TEXT = (10, 0), (10, 2), (10, 25)

layout = kdb.Layout()
layout.dbu = 0.001
cell = layout.create_cell("m2_wire")
cell.shapes(layout.layer(*METAL2)).insert(kdb.DBox(0, 0, LENGTH_UM, WIDTH_UM))
cell.shapes(layout.layer(*METAL2_PIN)).insert(kdb.DBox(0, 0, WIDTH_UM, WIDTH_UM))
cell.shapes(layout.layer(*METAL2_TEXT)).insert(kdb.DText("W", kdb.DTrans(WIDTH_UM / 2, WIDTH_UM / 2)))
layout.write(str(Path(__file__).with_suffix(".gds")))
