import sys
from pathlib import Path

KIT = "sky130_fd_pr__"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
TOP = "brodem"
DRAWN = "brodem_core"
DRAWN_AREA = 51191.3  # bounding box of the drawn core, brodem_core's area_um2 in signoff (CI run on 764f5e8)
CAPACITOR_ARRAY = 3414.0  # capm bounding box of the core's 4 x 8 capacitor array


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def add_instance(cell, words, number):
    names = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    model = names[-1]
    if not model.startswith(KIT):
        cell["children"].append(model)
        return
    if "w" not in parameters or "l" not in parameters:
        raise ValueError(f"line {number}: {words[0]} has no W or no L")
    area = float(parameters["w"]) * float(parameters["l"]) * float(parameters.get("m", 1))
    cell["capacitor" if model == CAPACITOR else "gate"] += area


def read_cells(texts):
    cells = {}
    cell = None
    for text in texts:
        for number, line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                cell = cells[words[1]] = {"gate": 0.0, "capacitor": 0.0, "children": []}
            elif head == ".ends":
                cell = None
            elif cell is None:
                raise ValueError(f"line {number}: outside a subcircuit: {line}")
            elif head.startswith("x"):
                add_instance(cell, words, number)
            elif head.startswith("c"):
                continue  # wire estimates take no device area
            else:
                raise ValueError(f"line {number}: not a device or instance: {line}")
    return cells


def device_area(cells, name):
    if name not in cells:
        raise ValueError(f"no subcircuit {name}")
    gate, capacitor = cells[name]["gate"], cells[name]["capacitor"]
    for child in cells[name]["children"]:
        child_gate, child_capacitor = device_area(cells, child)
        gate += child_gate
        capacitor += child_capacitor
    return gate, capacitor


def layout_factor(cells):
    # The factor leaves out the capacitor array, which packs its MIM at under twice
    # its area, because the schematic blocks are almost all transistors.
    gate, _ = device_area(cells, DRAWN)
    return (DRAWN_AREA - CAPACITOR_ARRAY) / gate


def blocks(cells, top, drawn, factor):
    rows = []
    for name in cells[top]["children"]:
        gate, capacitor = device_area(cells, name)
        if name in drawn:
            rows.append((name, gate, capacitor, drawn[name], "drawn"))
        else:
            rows.append((name, gate, capacitor, (gate + capacitor) * factor, "estimate"))
    return rows


def main(paths):
    cells = read_cells(Path(path).read_text() for path in paths)
    factor = layout_factor(cells)
    rows = blocks(cells, TOP, {DRAWN: DRAWN_AREA}, factor)

    print("| Block | Gate area (um2) | MIM area (um2) | Layout area (um2) | From |")
    print("|---|---|---|---|---|")
    for name, gate, capacitor, area, source in rows:
        print(f"| {name} | {gate:,.1f} | {capacitor:,.1f} | {area:,.0f} | {source} |")
    gate = sum(row[1] for row in rows)
    capacitor = sum(row[2] for row in rows)
    area = sum(row[3] for row in rows)
    print(f"| {TOP} | {gate:,.1f} | {capacitor:,.1f} | {area:,.0f} | sum |")
    print(f"\nlayout factor {factor:.1f} (drawn core less its capacitor array, over its gate area)")


if __name__ == "__main__":
    root = Path(__file__).resolve().parent.parent
    main(sys.argv[1:] or sorted((root / "cells").glob("*.spice")))
