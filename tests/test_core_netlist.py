# Generated core netlist
import importlib.util
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"


def writer():
    # Load the netlist writer beside its output
    spec = importlib.util.spec_from_file_location("core_writer", CELLS / "nectar_bandgap_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_the_writer_output():
    assert (CELLS / "nectar_bandgap_core.spice").read_text() == writer().netlist()


def test_resistor_units_add_to_the_cell_lengths():
    # R1, both R3 legs and R4 in um, as the layout draws them
    lengths = {}
    for line in writer().netlist().splitlines():
        if "res_high_po" in line:
            group = line.split()[0].rsplit("_", 1)[0]
            lengths[group] = round(lengths.get(group, 0) + float(line.split("l=")[1].split()[0]), 6)
    assert lengths == {"XR1": 514.0, "XR3A": 5088.0, "XR3B": 5088.0, "XR4": 3286.0}
