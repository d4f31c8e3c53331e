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
    # R1, both R3 legs, R4, RD and RZ in um, as the layout draws them
    lengths = {}
    for line in writer().netlist().splitlines():
        if "res_high_po" in line:
            group = line.split()[0].rsplit("_", 1)[0]
            lengths[group] = round(lengths.get(group, 0) + float(line.split("l=")[1].split()[0]), 6)
    assert lengths == {"XR1": 530.0, "XR3A": 5088.0, "XR3B": 5088.0, "XR4": 3332.5, "XRD": 3000.0, "XRZ": 1200.0}


def test_taps_sit_at_the_table_units():
    # VAT and VBT after unit 12 of 48, VCMP after unit 8 of 31
    lines = writer().netlist().splitlines()
    assert "XR3A_12 R3A_11 VAT VSS sky130_fd_pr__res_high_po w=0.69 l=106" in lines
    assert "XR3B_13 VBT R3B_13 VSS sky130_fd_pr__res_high_po w=0.69 l=106" in lines
    assert "XR4_8 R4_7 VCMP VSS sky130_fd_pr__res_high_po w=0.69 l=107.5" in lines


def test_garbled_unit_table_fails(tmp_path, monkeypatch):
    # A line with a missing field must stop the writer
    module = writer()
    table = tmp_path / "core.units"
    table.write_text("R3A 48 12 106\n")
    monkeypatch.setattr(module, "UNITS", table)
    try:
        module.units()
    except ValueError as error:
        assert "unparsed line" in str(error)
    else:
        raise AssertionError("a garbled unit table was read")
