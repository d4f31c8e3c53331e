# Bandgap core GDS reader for the layout tests
import klayout.db as db

CELL = "nectar_bandgap_core"


def read_core(path):
    # Read a GDS and return its layout and the core's cell
    assert path.exists(), f"{path} is missing; run make layout first"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(CELL)
    assert top is not None, f"the GDS holds no cell {CELL}"
    return layout, top
