# Trim procedure tests
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nectar.divider import Divider
from nectar.ramp import RampError, falling_threshold_mv, read_ramp, rising_threshold_mv
from nectar.ramp import main as ramp_main
from nectar.trim import TrimRangeError, choose_code, nearest_code, trim
from nectar.trim import main as trim_main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Known answers use this fixed divider, so they stay put when the circuit values move
DIVIDER = Divider(bottom_base_ohm=1.107e6, bottom_step_ohm=3.6e3, top_ohm=1.839e6)

# Test divider, worked by hand (ohm): Rb(c) = 1.107e6 + (31 - c) * 3.6e3, Rt(c) = 1.839e6 + Rb(c)
#   ratio(16) = 1.161e6 / 3.000e6 = 0.387000
#   ratio(5)  = 1.2006e6 / 3.0396e6 = 0.394986    ratio(25) = 1.1286e6 / 2.9676e6 = 0.380307
#   ratio(6)  = 1.1970e6 / 3.0360e6 = 0.394269    ratio(26) = 1.1250e6 / 2.9640e6 = 0.379555
#   ratio(7)  = 1.1934e6 / 3.0324e6 = 0.393550    ratio(27) = 1.1214e6 / 2.9604e6 = 0.378800
#   ratio(8)  = 1.1898e6 / 3.0288e6 = 0.392829    ratio(28) = 1.1178e6 / 2.9568e6 = 0.378044
#   ratio(9)  = 1.1862e6 / 3.0252e6 = 0.392106    ratio(17) = 1.1574e6 / 2.9964e6 = 0.386263
#   ratio(30) = 1.1106e6 / 2.9496e6 = 0.376526    ratio(31) = 1.1070e6 / 2.9460e6 = 0.375764
# V(c) = V(16) * 0.387 / ratio(c); one step is about 2.6 to 3.1 mV, so codes 0..31 span
# about -2.9 % .. +3.0 % of the untrimmed threshold. The target is 1553 mV.
KNOWN = [
    # 1550 mV: V(16) = 1550.00, V(17) = 1552.96, V(18) = 1555.93 -> 17
    (1550.0, 17),
    # 1520 mV: V(26) = 1549.82, V(27) = 1552.90, V(28) = 1556.01 -> 27 (a low part needs a higher code)
    (1520.0, 27),
    # 1580 mV: V(6) = 1550.87, V(7) = 1553.70, V(8) = 1556.56 -> 7 (a high part needs a lower code)
    (1580.0, 7),
]


def synthetic_ramp(vth, rise_at=None, samples=8001, edge=0.004):
    # VDD falls 1.8 -> 1.0 V in 0.1 mV steps; NRST = VDD above the edge, 0 below, linear across it,
    # so that NRST = VDD/2 exactly at VDD = vth
    vdd = np.linspace(1.8, 1.0, samples)
    nrst = vdd * np.clip((vdd - (vth - edge / 2)) / edge, 0.0, 1.0)
    if rise_at is not None:
        # Hold NRST low at the start and release it at VDD = rise_at: an earlier rising edge
        nrst = np.where(vdd > rise_at, 0.0, nrst)
    return vdd, nrst


def write_csv(path, vdd, nrst, header="time,vdd,nrst"):
    time = np.arange(len(vdd)) * 1e-6
    np.savetxt(path, np.column_stack([time, vdd, nrst]), delimiter=",", header=header,
               comments="", fmt="%.9g")
    return path


def quiet(line):
    pass


@pytest.mark.parametrize("vfall_mv, code", KNOWN)
def test_known_codes(tmp_path, vfall_mv, code):
    ramp = write_csv(tmp_path / "ramp.csv", *synthetic_ramp(vfall_mv / 1000))
    measured = falling_threshold_mv(ramp)
    print(f"untrimmed {vfall_mv} mV: measured {measured:.4f} mV, expected code {code}")
    assert measured == pytest.approx(vfall_mv, abs=0.01)
    assert trim(ramp, DIVIDER, report=quiet) == code


def test_out_of_range_low_part(tmp_path):
    # 1500 mV: V(30) = 1541.73, V(31) = 1544.85, reach 1544.85 + 3.13 = 1547.98 < 1553
    ramp = write_csv(tmp_path / "ramp.csv", *synthetic_ramp(1.500))
    print("untrimmed 1500 mV is out of trim range")
    with pytest.raises(TrimRangeError, match="out of trim range"):
        trim(ramp, DIVIDER, report=quiet)
    with pytest.raises(RampError):
        choose_code(1500.0, DIVIDER)


def test_other_divider_changes_code():
    # u doubled: ratio(16) = 1.215e6 / 3.054e6 = 0.397839, ratio(21) = 1.179e6 / 3.018e6 = 0.390656,
    # ratio(22) = 1.1718e6 / 3.0108e6 = 0.389199; V(21) = 1547.95, V(22) = 1553.74 -> 22
    assert choose_code(1520.0, Divider(bottom_base_ohm=1.107e6, bottom_step_ohm=7.2e3, top_ohm=1.839e6)) == 22


def test_case_files():
    # trim_ramp.csv: +0.625 V at 1.55 V, -0.625 V at 1.50 V -> crossing halfway, 1525 mV;
    # V(25) = 1525 * 0.387 / 0.380307 = 1551.84, V(26) = 1554.91 -> 25
    assert falling_threshold_mv(CASES / "trim_ramp.csv") == pytest.approx(1525.0, abs=1e-9)
    assert trim(CASES / "trim_ramp.csv", DIVIDER, report=quiet) == 25
    # trim_ramp_ngspice.txt: +0.70 V at 1.60 V, -0.70 V at 1.55 V -> 1575 mV;
    # V(8) = 1575 * 0.387 / 0.392829 = 1551.63, V(9) = 1554.49 -> 8
    assert falling_threshold_mv(CASES / "trim_ramp_ngspice.txt") == pytest.approx(1575.0, abs=1e-9)
    assert trim(CASES / "trim_ramp_ngspice.txt", DIVIDER, report=quiet) == 8


def test_nearest_code_order_and_tie():
    # Unequal distances, thresholds given rising and falling with the code
    assert nearest_code([1000.0, 1010.0], 1003.0) == 0
    assert nearest_code([1000.0, 1010.0], 1007.0) == 1
    assert nearest_code([1010.0, 1000.0], 1003.0) == 1
    assert nearest_code([1010.0, 1000.0], 1007.0) == 0
    # Exactly equal distance goes to the lower code in both orders
    assert nearest_code([1000.0, 1010.0], 1005.0) == 0
    assert nearest_code([1010.0, 1000.0], 1005.0) == 0


def test_choose_code_both_sides_and_tie():
    divider = DIVIDER
    low, high = divider.vfall_mv(20, 1550.0), divider.vfall_mv(21, 1550.0)
    step = high - low
    print(f"V(20) = {low:.3f} mV, V(21) = {high:.3f} mV")
    assert choose_code(1550.0, divider, target_mv=low + 0.3 * step) == 20
    assert choose_code(1550.0, divider, target_mv=low + 0.7 * step) == 21
    assert choose_code(1550.0, divider, target_mv=low - 0.3 * step) == 20
    assert choose_code(1550.0, divider, target_mv=high + 0.3 * step) == 21
    assert choose_code(1550.0, divider, target_mv=(low + high) / 2) == 20
    # Within one step beyond each end is still trimmed to the end code
    bottom, top = divider.vfall_mv(0, 1550.0), divider.vfall_mv(31, 1550.0)
    assert choose_code(1550.0, divider, target_mv=bottom - 1.0) == 0
    assert choose_code(1550.0, divider, target_mv=top + 1.0) == 31
    with pytest.raises(TrimRangeError):
        choose_code(1550.0, divider, target_mv=top + 4.0)


def test_falling_edge_after_rising_edge(tmp_path):
    # NRST rises at VDD = 1.70 V and falls at 1.52 V: the falling edge gives code 27;
    # a later pulse between 1.20 and 1.15 V makes a second falling edge, which is not taken
    vdd, nrst = synthetic_ramp(1.520, rise_at=1.70)
    nrst = np.where((vdd < 1.20) & (vdd > 1.15), vdd, nrst)
    ramp = write_csv(tmp_path / "ramp.csv", vdd, nrst)
    assert falling_threshold_mv(ramp) == pytest.approx(1520.0, abs=0.01)
    assert trim(ramp, DIVIDER, report=quiet) == 27


def test_rise_then_fall_ramp(tmp_path):
    # VDD rises 1.0 -> 1.8 V, NRST released at 1.55 V, then falls back with NRST falling at 1.52 V
    vdd_fall, nrst_fall = synthetic_ramp(1.520)
    vdd_rise = vdd_fall[::-1]
    nrst_rise = np.where(vdd_rise > 1.55, vdd_rise, 0.0)
    ramp = write_csv(tmp_path / "ramp.txt", np.r_[vdd_rise, vdd_fall], np.r_[nrst_rise, nrst_fall])
    assert falling_threshold_mv(ramp) == pytest.approx(1520.0, abs=0.01)

    # The rising edge lies between the samples at 1.5500 and 1.5501 V, where NRST - VDD/2
    # goes from -0.7750 to +0.77505, so the crossing is at 1.55005 V
    assert rising_threshold_mv(ramp) == pytest.approx(1550.05, abs=0.01)


def test_rising_crossing_on_a_fall_fails(tmp_path):
    # NRST high at the start, low, then high again only while the rail still falls
    print("rising crossing on a falling rail")
    vdd, nrst = synthetic_ramp(1.520)
    nrst = np.where((vdd < 1.30) & (vdd > 1.25), vdd, nrst)
    ramp = write_csv(tmp_path / "ramp.csv", vdd, nrst)
    with pytest.raises(RampError, match="does not rise"):
        rising_threshold_mv(ramp)


def test_ngspice_names_and_unpowered_tail(tmp_path):
    # wrdata layout, and NRST noise below 0.9 V is ignored
    vdd = np.linspace(1.8, 0.0, 1801)
    nrst = np.where(vdd > 1.5605, vdd, 0.0)
    nrst[vdd < 0.9] = np.where(np.arange(np.sum(vdd < 0.9)) % 2, 0.8, 0.0)
    path = tmp_path / "ramp.txt"
    np.savetxt(path, np.column_stack([np.arange(len(vdd)) * 1e-5, vdd, nrst]),
               header="time v(vdd) v(nrst)", comments="", fmt="%.8e")
    assert falling_threshold_mv(path) == pytest.approx(1560.5, abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("trim_missing_column.csv", "no column named nrst"),
    ("trim_nan.csv", "NaN"),
    ("trim_empty.csv", "empty file"),
    ("trim_no_crossing.csv", "no falling crossing"),
    ("trim_rising.csv", "not a falling ramp"),
    ("trim_text.csv", "not a number"),
    ("trim_out_of_range.csv", "out of trim range"),
])
def test_garbled_case_files(tmp_path, capsys, name, message):
    # Each fails with RampError and writes nothing
    print(f"{name}: expect '{message}'")
    with pytest.raises(RampError, match=message):
        trim(CASES / name, DIVIDER, output=tmp_path / "code.txt", report=quiet)
    assert trim_main([str(CASES / name), "--output", str(tmp_path / "code.txt")]) == 1
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_garbled_inputs(tmp_path):
    good_vdd, good_nrst = synthetic_ramp(1.52, samples=41)
    cases = {
        "missing file": tmp_path / "absent.csv",
        "header only": "time,vdd,nrst\n",
        "few samples": "vdd,nrst\n" + "1.8,1.8\n" * 5 + "1.0,0\n" * 4,
        "infinite value": "vdd,nrst\n" + "1.8,inf\n" + "1.0,0\n" * 12,
        "short row": "vdd,nrst\n1.8\n" + "1.0,0\n" * 12,
        "never high": "vdd,nrst\n" + "".join(f"{v:.3f},0\n" for v in good_vdd),
        "millivolts": "vdd,nrst\n" + "".join(f"{1000 * v:.1f},{1000 * n:.1f}\n"
                                             for v, n in zip(good_vdd, good_nrst)),
        # NRST falls while VDD rises, and the rail falls only afterwards
        "crossing on a rise": "vdd,nrst\n" + "".join(
            f"{v:.3f},{n:.3f}\n" for v, n in
            [(1.0 + 0.05 * k, 1.0 + 0.05 * k if k < 8 else 0.0) for k in range(17)]
            + [(1.8 - 0.1 * k, 0.0) for k in range(1, 9)]),
    }
    for label, text in cases.items():
        print(f"garbled input: {label}")
        if isinstance(text, Path):
            path = text
        else:
            path = tmp_path / "ramp.csv"
            path.write_text(text)
        output = tmp_path / "out" / "code.txt"
        output.parent.mkdir(exist_ok=True)
        with pytest.raises(RampError):
            trim(path, DIVIDER, output=output, report=quiet)
        assert list(output.parent.iterdir()) == []


def test_error_keeps_old_output(tmp_path):
    output = tmp_path / "code.txt"
    output.write_text("9\n")
    assert trim_main([str(CASES / "trim_nan.csv"), "--output", str(output)]) == 1
    assert output.read_text() == "9\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["code.txt"]


def test_command_lines(tmp_path, capsys):
    # In-process: the ramp command prints the threshold
    assert ramp_main([str(CASES / "trim_ramp.csv")]) == 0
    assert capsys.readouterr().out.strip() == "vfall_mv = 1525.000"

    # As a module: progress, then the figures, then the code; the code file holds the code.
    # The command uses the circuit divider: ratio(16) = 0.386066, ratio(22) = 0.379126,
    # ratio(23) = 0.377951, so V(22) = 1552.91 and V(23) = 1557.74 mV from 1525 mV at
    # code 16, and code 22 is nearest to 1553 mV.
    output = tmp_path / "code.txt"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    result = subprocess.run(
        [sys.executable, "-m", "nectar.trim", str(CASES / "trim_ramp.csv"), "--output", str(output)],
        capture_output=True, text=True, env=environment, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert lines[0].startswith("reading ")
    assert lines[-2:] == ["vfall_untrimmed_mv = 1525.000", "code = 22"]
    assert output.read_text() == "22\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["code.txt"]


def test_circuit_divider_step():
    # Circuit values: Rb(16) = 1.07246e6 + 15 * 5.5787e3 = 1.15614e6, Rb(17) = 1.15056e6
    #   ratio(16) = 1.15614 / 2.99467 = 0.386066, ratio(17) = 1.15056 / 2.98909 = 0.384920
    #   V(17) = 1550 * 0.386066 / 0.384920 = 1554.61 mV, one step of 4.61 mV
    print("circuit divider step at code 16")
    step = Divider().vfall_mv(17, 1550.0) - 1550.0
    assert step == pytest.approx(4.61, abs=0.02)


def test_crossing_with_dense_samples_and_blip(tmp_path):
    # A simulator's output: 0.1 V/ms fall sampled every 2 us, then 40 samples 1 ns apart at
    # the NRST edge, where the rail rises by 20 uV. The crossing is at 1.540 V.
    print("dense samples at the edge")
    vdd = list(np.linspace(1.60, 1.5400, 301))
    nrst = [value for value in vdd]
    edge_vdd = [1.5400 + 20e-6 * np.sin(np.pi * k / 39) for k in range(40)]
    edge_nrst = [1.5400 * (1 - k / 39) for k in range(40)]
    tail = list(np.linspace(1.5398, 1.45, 200))
    vdd += edge_vdd + tail
    nrst += edge_nrst + [0.0] * len(tail)
    path = tmp_path / "dense.csv"
    path.write_text("vdd,nrst\n" + "".join(f"{v:.7f},{n:.7f}\n" for v, n in zip(vdd, nrst)))
    assert falling_threshold_mv(path) == pytest.approx(1540.0, abs=0.1)
