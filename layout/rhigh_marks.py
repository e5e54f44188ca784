"""Adds the EXTBlock (111/0) and nSD (7/0) marks that Magic leaves out of every rhigh cell."""
import sys

import pya

PSD = (14, 0)
MARKS = [(111, 0), (7, 0)]

path = sys.argv[1]
layout = pya.Layout()
layout.read(path)
psd = layout.find_layer(*PSD)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh_"):
        continue
    region = pya.Region(cell.begin_shapes_rec(psd))
    if region.is_empty():
        sys.exit(f"rhigh_marks: {cell.name} has no pSD to copy")
    for mark in MARKS:
        cell.shapes(layout.layer(*mark)).insert(region)
    count += 1
if count == 0:
    sys.exit("rhigh_marks: no rhigh cell found")
layout.write(path)
print(f"rhigh_marks: {count} rhigh cells marked in {path}")
