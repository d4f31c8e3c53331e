# Bandgap core port labels
import re
from pathlib import Path

import klayout.db as db

from core_gds import CELL, read_core

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/nectar_bandgap_core.gds"
SCHEMATIC = ROOT / "cells/nectar_bandgap_core.spice"

# A label's distance from the bounding box, in um; the pin squares are 0.3 um wide
EDGE_TOLERANCE = 0.3


def schematic_ports():
    # Take the port list from the subcircuit line
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", SCHEMATIC.read_text(), re.MULTILINE)
    assert match, f"no .subckt {CELL} in {SCHEMATIC.relative_to(ROOT)}"
    return match.group(1).split()


def read_labels(path):
    # Collect every text of the top cell by name
    layout, top = read_core(path)
    labels = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                labels.setdefault(text.string, []).append((layout.get_info(index), text.x, text.y))
    return top.dbbox(), labels


def edge_distance(box, x, y):
    return min(x - box.left, box.right - x, y - box.bottom, box.top - y)


def test_schematic_has_thirteen_ports():
    ports = schematic_ports()
    print(f"schematic ports: {' '.join(ports)}")
    assert len(ports) == 13
    assert "VBT" in ports


def test_every_port_label_is_on_the_cell_edge():
    box, labels = read_labels(GDS)
    print(f"bounding box ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um, "
          f"{box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    off_edge = []
    for port in schematic_ports():
        assert port in labels, f"port {port} has no label"
        for layer, x, y in labels[port]:
            distance = edge_distance(box, x, y)
            print(f"{port:5s} {layer} at ({x:.3f}, {y:.3f}) um, {distance:.3f} um inside the edge")
            if distance > EDGE_TOLERANCE:
                off_edge.append(f"{port} at ({x:.3f}, {y:.3f}) is {distance:.3f} um inside")
    assert not off_edge, "ports off the cell edge: " + "; ".join(off_edge)


def test_label_inside_the_cell_is_caught(tmp_path):
    # Plant one label on the edge and one well inside
    layout = db.Layout()
    top = layout.create_cell(CELL)
    metal = layout.layer(69, 20)
    text = layout.layer(69, 5)
    top.shapes(metal).insert(db.DBox(0, 0, 100, 50))
    top.shapes(text).insert(db.DText("VCMP", db.DTrans(40.0, 20.0)))
    top.shapes(text).insert(db.DText("VDD", db.DTrans(0.1, 25.0)))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    box, labels = read_labels(path)
    print(f"planted labels: {labels}")
    assert edge_distance(box, *labels["VDD"][0][1:]) <= EDGE_TOLERANCE
    assert edge_distance(box, *labels["VCMP"][0][1:]) > EDGE_TOLERANCE


def test_missing_gds_fails(tmp_path):
    # No GDS must fail the check, never skip it
    try:
        read_labels(tmp_path / "absent.gds")
    except AssertionError as error:
        print(f"missing GDS: {error}")
        assert "make layout" in str(error)
    else:
        raise AssertionError("a missing GDS was read")
