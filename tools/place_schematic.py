#!/usr/bin/env python3
"""Place a label-connected xschem schematic from a SPICE-style device list.

Used to draw the first cut of a leaf cell. The .sch it writes is the source from
then on and is edited in xschem, so this script is not part of the build.

    place_schematic.py CELL.devices CELL.sch

The device list holds one .subckt line, kit device lines in the form that the
kit's xschem symbols netlist, '* TITLE' lines that start a column, '*+in' and
'*+out' lines naming input and output ports, and a '; reason' after each device.
"""
import re
import sys
from pathlib import Path

SYMBOLS = {
    "npn13G2": ("sg13g2_pr/npn13G2.sym", ["C", "B", "E", "S"]),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["D", "G", "S", "B"]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["D", "G", "S", "B"]),
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", ["D", "G", "S", "B"]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", ["D", "G", "S", "B"]),
    "rsil": ("sg13g2_pr/rsil.sym", ["P", "M"]),
    "rppd": ("sg13g2_pr/rppd.sym", ["P", "M"]),
    "rhigh": ("sg13g2_pr/rhigh.sym", ["P", "M"]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["c0", "c1"]),
    "coil": ("coil.sym", ["A", "B", "CT"]),
}
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
HBT_FORMAT = "@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
Z1, Z2 = 0.34e-6, 0.38e-6


def pins_of(symbol):
    """Pin name -> (x, y) from the symbol's pin boxes."""
    where = {}
    for folder in (Path(__file__).resolve().parent.parent / "cells",
                   Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"):
        path = folder / symbol
        if path.exists():
            for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text(), re.M):
                x1, y1, x2, y2 = map(float, match.groups()[:4])
                where[match[5]] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
            return where
    raise SystemExit(f"no symbol {symbol}")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text)
    return float(match[1]) * scale.get(match[2], 1)


def junctions(width, fingers):
    """Drain and source areas and perimeters as the kit's model computes them for ng fingers."""
    finger = width / fingers
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source = finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2)
    drain = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return drain, source, drain_perimeter, source_perimeter


def main(source, target):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    ports, inputs, outputs = [], set(), set()
    column, row, label = -1, 0, 0
    for line in Path(source).read_text().splitlines():
        text, _, reason = line.partition(";")
        words = text.split()
        if not words:
            continue
        if words[0] == ".subckt":
            ports = words[2:]
            continue
        if words[0] == "*+in":
            inputs.update(words[1:])
            continue
        if words[0] == "*+out":
            outputs.update(words[1:])
            continue
        if words[0].startswith("*"):
            column, row = column + 1, 0
            out.append(f"T {{{text.lstrip('* ').upper()}}} {column * 900} -140 0 0 0.4 0.4 {{}}")
            continue
        if words[0].startswith("."):
            continue
        name = words[0][1:]
        model_at = next(i for i, word in enumerate(words) if word in SYMBOLS)
        nodes, model = words[1:model_at], words[model_at]
        values = dict(word.split("=", 1) for word in words[model_at + 1:])
        symbol, order = SYMBOLS[model]
        x, y = column * 900 + 100, row * 220
        row += 1
        attributes = [f"name={name}"]
        if model.startswith("sg13_"):
            drain, source_area, drain_perimeter, source_perimeter = junctions(number(values["w"]), int(values["ng"]))
            values.update(ad=f"{drain * 1e12:.4g}p", **{"as": f"{source_area * 1e12:.4g}p"},
                          pd=f"{drain_perimeter * 1e6:.4g}u", ps=f"{source_perimeter * 1e6:.4g}u")
            attributes += [f"{key}={values[key]}" for key in ("w", "l", "ng", "m", "ad", "as", "pd", "ps")]
            attributes += [f"model={model}", "spiceprefix=X", f'format="{MOS_FORMAT}"']
        elif model == "npn13G2":
            attributes += [f"Nx={values['Nx']}", f"selft={values.get('selft', 1)}", "model=npn13G2", "spiceprefix=X",
                           f'format="{HBT_FORMAT}"']
        elif model in ("rsil", "rppd", "rhigh"):
            attributes += [f"w={values['w']}", f"l={values['l']}", f"model={model}", f"body={nodes[2]}",
                           "spiceprefix=X", f"b={values.get('b', 0)}", f"m={values.get('m', 1)}"]
            nodes = nodes[:2]
        elif model == "cap_cmim":
            attributes += [f"w={values['w']}", f"l={values['l']}", f"m={values.get('m', 1)}", "model=cap_cmim",
                           "spiceprefix=X"]
        else:
            attributes += [f"{key}={value}" for key, value in values.items()]
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{' '.join(attributes)}}}")
        where = pins_of(symbol)
        for pin, node in zip(order, nodes):
            px, py = where[pin]
            label += 1
            out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {int(px > 0)} {{name=l{label} sig_type=std_logic lab={node}}}")
        if reason.strip():
            out.append(f"T {{{reason.strip()}}} {x + 120} {y - 40} 0 0 0.25 0.25 {{}}")
    for index, port in enumerate(ports):
        kind = "ipin" if port in inputs else "opin" if port in outputs else "iopin"
        out.append(f"C {{{kind}.sym}} -300 {index * 30} 0 0 {{name=p{index} lab={port}}}")
    Path(target).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
