# Bandgap core guard ring ties
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from core_gds import CELL, read_core

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/nectar_bandgap_core.tcl"
UNITS = ROOT / "cells/nectar_bandgap_core.units"
MAGIC_TIMEOUT_S = 300

METAL1 = (68, 20)
VIA1 = (68, 44)

# Via ties from each ring side down to the VSS row, left and right; R1's left side has
# none, because QE passes under it
VIA_TIES = {"R3": (1, 1), "R4": (1, 1), "R1": (0, 1)}

# Ties are looked for this far beyond the array's ends, in um
SEARCH_MARGIN = 3.0


def write_units(folder, lengths):
    # Copy the unit table with some lengths changed
    lines = []
    for line in UNITS.read_text().splitlines():
        fields = line.split()
        if fields and not line.startswith("#") and fields[0] in lengths:
            fields[3] = str(lengths[fields[0]])
            line = "  ".join(fields)
        lines.append(line)
    missing = set(lengths) - {line.split()[0] for line in lines if line and not line.startswith("#")}
    assert not missing, f"no rows for {missing} in {UNITS.name}"
    path = folder / "core.units"
    path.write_text("\n".join(lines) + "\n")
    return path


def draw(folder, lengths):
    # Run the layout script as make layout does, with its input and output in the folder
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    rcfile = Path(pdk) / "sky130A/libs.tech/magic/sky130A.magicrc"
    assert rcfile.exists(), f"{rcfile} is missing"
    gds = folder / "core.gds"
    env = dict(os.environ, NECTAR_CORE_UNITS=str(write_units(folder, lengths)), NECTAR_CORE_GDS=str(gds))
    print(f"drawing the core with {lengths or 'the table as it is'}")
    with open(os.devnull) as nothing:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                                cwd=folder, env=env, stdin=nothing, capture_output=True, text=True,
                                timeout=MAGIC_TIMEOUT_S)
    return result, gds


def ring_sides(layout, instance):
    # Return the left and right guard ring metal of a resistor array, in top-cell um
    cell = layout.cell(instance.cell_index)
    height = cell.dbbox().height()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).merged()
    sides = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()
             if polygon.bbox().to_dtype(layout.dbu).height() > 0.9 * height]
    assert len(sides) == 2, f"{cell.name}: {len(sides)} full-height ring sides in metal 1"
    sides = sorted((box.transformed(instance.dcplx_trans) for box in sides), key=lambda box: box.left)
    return sides


def resistor_arrays(top):
    # Return the arrays of width 0.69 from left to right: R3, R4 and R1
    return sorted((instance for instance in top.each_inst()
                   if instance.cell.name.startswith("sky130_fd_pr__res_high_po_0p69")),
                  key=lambda instance: instance.dbbox().center().x)


def check_ties(gds):
    # Every via and metal 1 tie at a ring side must lie on that side's metal
    layout, top = read_core(gds)
    arrays = resistor_arrays(top)
    assert len(arrays) == 3, f"{len(arrays)} resistor arrays of width 0.69, expected R3, R4 and R1"
    vias = [shape.dbbox() for shape in top.shapes(layout.layer(*VIA1)).each()]
    metal = db.Region(top.shapes(layout.layer(*METAL1))).merged()
    problems = []
    for name, instance in zip(("R3", "R4", "R1"), arrays):
        extent = instance.dbbox()
        for side, ring, expected in zip(("left", "right"), ring_sides(layout, instance), VIA_TIES[name]):
            search = db.DBox(ring.left, extent.bottom - SEARCH_MARGIN, ring.right, extent.top + SEARCH_MARGIN)
            found = [via for via in vias if search.contains(via.center())]
            pieces = [polygon.bbox().to_dtype(layout.dbu)
                      for polygon in (metal & db.Region(search.to_itype(layout.dbu))).each()]
            print(f"{name} {side}: ring metal y {ring.bottom:.3f} to {ring.top:.3f} um, "
                  f"via ties at y {[round(via.center().y, 3) for via in found]}, {len(pieces)} metal 1 ties")
            if len(found) != expected:
                problems.append(f"{name} {side}: {len(found)} via ties near the ring, expected {expected}")
            for box in found + pieces:
                if box.bottom < ring.bottom or box.top > ring.top:
                    problems.append(f"{name} {side}: tie at y {box.bottom:.3f} to {box.top:.3f} um misses "
                                    f"the ring, {ring.bottom:.3f} to {ring.top:.3f} um")
    return problems


@pytest.mark.parametrize("lengths", [
    {},
    {"R4": 80, "R1": 110},
    {"R1": 100},
    {"R1": 112},
], ids=["table", "R4_80_R1_110", "R1_100", "R1_112"])
def test_ties_land_on_their_own_rings(tmp_path, lengths):
    result, gds = draw(tmp_path, lengths)
    assert result.returncode == 0, f"the layout script failed: {result.stderr[-2000:]}"
    print("\n".join(line for line in result.stdout.splitlines() if line.startswith("cell bounds")))
    assert f"wrote {gds}" in result.stdout
    problems = check_ties(gds)
    assert not problems, "; ".join(problems)


def test_short_r4_stops_the_script(tmp_path):
    # R4 at 60 um ends below the pnp array's tie to its ring
    result, gds = draw(tmp_path, {"R4": 60})
    print(f"exit {result.returncode}: {result.stderr.strip()[-300:]}")
    assert result.returncode != 0
    assert "R4's ring" in result.stderr and "misses its metal" in result.stderr
    assert not gds.exists()


def test_tie_below_a_ring_is_caught(tmp_path):
    # Move R4's right via tie down to where R3's length put it, and check again
    r3_length = next(float(line.split()[3]) for line in UNITS.read_text().splitlines() if line.startswith("R3A"))
    drop = (r3_length - 80) / 2
    result, gds = draw(tmp_path, {"R4": 80})
    assert result.returncode == 0, f"the layout script failed: {result.stderr[-2000:]}"
    layout, top = read_core(gds)
    arrays = resistor_arrays(top)
    ring = ring_sides(layout, arrays[1])[1]
    shapes = top.shapes(layout.layer(*VIA1))
    moved = 0
    for shape in list(shapes.each()):
        if ring.left <= shape.dbbox().center().x <= ring.right:
            shape.transform(db.DTrans(0, -drop))
            moved += 1
    assert moved == 1, f"{moved} vias on R4's right ring side, expected 1"
    planted = tmp_path / "planted.gds"
    layout.write(str(planted))
    problems = check_ties(planted)
    print(f"planted miss: {problems}")
    assert any(problem.startswith("R4 right") for problem in problems)
