"""Adds the EXTBlock (111/0) mark that Magic leaves out of every rppd and rhigh cell, and an rhigh's nSD (7/0)."""
import sys

import pya

PSD = (14, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)

path = sys.argv[1]
layout = pya.Layout()
layout.read(path)
psd = layout.find_layer(*PSD)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        marks = [EXTBLOCK]
    elif cell.name.startswith("rhigh_"):
        marks = [EXTBLOCK, NSD]
    else:
        continue
    region = pya.Region(cell.begin_shapes_rec(psd))
    if region.is_empty():
        sys.exit(f"resistor_marks: {cell.name} has no pSD to copy")
    for mark in marks:
        cell.shapes(layout.layer(*mark)).insert(region)
    count += 1
if count == 0:
    sys.exit("resistor_marks: no resistor cell found")
layout.write(path)
print(f"resistor_marks: {count} resistor cells marked in {path}")
