# Rail ramp reader
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_SAMPLES = 10
# Below this rail the circuit is unpowered and NRST means nothing
POWERED_V = 0.9
# The rail must fall by more than this from the first to the last sample
MIN_FALL_V = 0.1
# Rail change that shows the direction of the ramp at a crossing
DIRECTION_V = 1e-3
# A rail above this was written in millivolts or is not a rail at all
MAX_RAIL_V = 10.0

VDD_NAMES = ("vdd", "v(vdd)")
NRST_NAMES = ("nrst", "v(nrst)")


class RampError(ValueError):
    pass


@dataclass(frozen=True)
class Ramp:
    vdd: np.ndarray
    nrst: np.ndarray
    source: str = "<samples>"


def _column(names, wanted, path):
    found = [index for index, name in enumerate(names) if name in wanted]
    if not found:
        raise RampError(
            f"{path}: no column named {' or '.join(wanted)} (columns: {', '.join(names)})")
    if len(found) > 1:
        raise RampError(f"{path}: more than one column named {' or '.join(wanted)}")
    return found[0]


def read_ramp(path):
    # Read the text
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8-sig")
    except FileNotFoundError:
        raise RampError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise RampError(f"{path}: not a text file") from None
    except OSError as error:
        raise RampError(f"{path}: cannot read: {error.strerror or error}") from None

    # Keep numbered lines that hold something other than a comment
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines:
        raise RampError(f"{path}: empty file")

    # Split CSV on commas, ngspice wrdata on whitespace
    comma = "," in lines[0][1]

    def split(line):
        if comma:
            return [field.strip().strip('"').strip("'").strip() for field in line.split(",")]
        return line.split()

    # Find the columns by name
    names = [name.lower() for name in split(lines[0][1])]
    vdd_index = _column(names, VDD_NAMES, path)
    nrst_index = _column(names, NRST_NAMES, path)
    if len(lines) == 1:
        raise RampError(f"{path}: header only, no samples")

    # Parse every field as a finite number
    rows = []
    for number, line in lines[1:]:
        fields = split(line)
        if len(fields) != len(names):
            raise RampError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RampError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(np.isfinite(values)):
            raise RampError(f"{path}:{number}: NaN or infinite value in {line!r}")
        rows.append(values)
    table = np.array(rows, dtype=float)
    return check_ramp(table[:, vdd_index], table[:, nrst_index], str(path))


def check_ramp(vdd, nrst, source="<samples>"):
    # Check shape and values
    vdd = np.asarray(vdd, dtype=float)
    nrst = np.asarray(nrst, dtype=float)
    if vdd.ndim != 1 or vdd.shape != nrst.shape:
        raise RampError(f"{source}: VDD and NRST must be two sample lists of one length")
    if len(vdd) < MIN_SAMPLES:
        raise RampError(f"{source}: {len(vdd)} samples, at least {MIN_SAMPLES} needed")
    if not (np.all(np.isfinite(vdd)) and np.all(np.isfinite(nrst))):
        raise RampError(f"{source}: NaN or infinite sample")
    if np.max(np.abs(vdd)) > MAX_RAIL_V:
        raise RampError(
            f"{source}: VDD reaches {np.max(np.abs(vdd)):g}, expected volts below {MAX_RAIL_V:g}")

    # Check that the rail falls overall, from its first sample or from a peak after a rise
    if not vdd[-1] < np.max(vdd) - MIN_FALL_V:
        raise RampError(
            f"{source}: not a falling ramp: VDD goes from {vdd[0]:.4f} V to {vdd[-1]:.4f} V "
            f"with a highest {np.max(vdd):.4f} V")
    return Ramp(vdd, nrst, source)


def falling_threshold(ramp):
    return crossing(ramp, rising=False)


def rising_threshold(ramp):
    return crossing(ramp, rising=True)


def crossing(ramp, rising):
    vdd, nrst, source = ramp.vdd, ramp.nrst, ramp.source
    edge, before_state = ("rising", "low (below VDD/2)") if rising else ("falling", "high (above VDD/2)")

    # Keep only pairs of neighbouring samples where the circuit is powered
    powered = vdd >= POWERED_V
    pair = powered[:-1] & powered[1:]
    margin = nrst - vdd / 2
    if rising:
        margin = -margin
    if not np.any(powered & (margin > 0)):
        raise RampError(
            f"{source}: NRST is never {before_state} with VDD >= {POWERED_V} V")

    # Find the first change of sign from + to - of the margin, NRST leaving its first state
    changes = np.flatnonzero(pair & (margin[:-1] > 0) & (margin[1:] <= 0))
    if len(changes) == 0:
        raise RampError(
            f"{source}: no {edge} crossing of NRST through VDD/2 with VDD >= {POWERED_V} V")
    i = int(changes[0])

    # Check that the rail moves the right way around the crossing, between the nearest samples
    # on either side that differ from it by more than DIRECTION_V. A simulator takes tiny steps
    # at the edge, where the supply current can lift the rail by microvolts.
    before = np.flatnonzero(np.abs(vdd[:i + 1] - vdd[i]) > DIRECTION_V)
    after = np.flatnonzero(np.abs(vdd[i + 1:] - vdd[i]) > DIRECTION_V)
    step = vdd[i + 1 + after[0]] - vdd[before[-1]] if len(before) and len(after) else 0.0
    if not (step > 0 if rising else step < 0):
        raise RampError(
            f"{source}: NRST {'rises' if rising else 'falls'} at VDD = {vdd[i]:.4f} V on a part of "
            f"the ramp where VDD does not {'rise' if rising else 'fall'}")

    # Interpolate linearly between the two samples
    fraction = margin[i] / (margin[i] - margin[i + 1])
    return float(vdd[i] + fraction * (vdd[i + 1] - vdd[i]))


def falling_threshold_mv(path):
    return 1000.0 * falling_threshold(read_ramp(path))


def rising_threshold_mv(path):
    return 1000.0 * rising_threshold(read_ramp(path))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nectar.ramp",
        description="Print the falling threshold of one rail ramp (CSV or ngspice wrdata).")
    parser.add_argument("ramp_file")
    args = parser.parse_args(argv)
    try:
        vfall_mv = falling_threshold_mv(args.ramp_file)
    except RampError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vfall_mv = {vfall_mv:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
