# Production trim procedure
import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from nectar.divider import CODES, DEFAULT_CODE, Divider
from nectar.ramp import RampError, falling_threshold, read_ramp

THRESHOLD_MV = 1550.0
# The trimmed threshold bows about 6 mV down from 27 C to either end of -40 to 85 C, so the
# 27 C target sits half of that above 1550 mV, in the middle of the band
TARGET_MV = THRESHOLD_MV + 3.0
# Distances closer than this count as equal, so float rounding cannot break a tie
TIE_MV = 1e-9


class TrimRangeError(RampError):
    pass


def nearest_code(thresholds_mv, target_mv):
    # Take the nearest threshold; on equal distance take the lower code
    distance = np.abs(np.asarray(thresholds_mv, dtype=float) - target_mv)
    return int(np.flatnonzero(distance <= distance.min() + TIE_MV)[0])


def choose_code(vfall_untrimmed_mv, divider, target_mv=TARGET_MV, default_code=DEFAULT_CODE):
    # Predict the threshold of every code
    thresholds = divider.vfall_all_mv(vfall_untrimmed_mv, default_code)
    low_step = abs(thresholds[1] - thresholds[0])
    high_step = abs(thresholds[-1] - thresholds[-2])

    # Refuse a target more than one step beyond either end
    low_reach = min(thresholds[0], thresholds[-1]) - low_step
    high_reach = max(thresholds[0], thresholds[-1]) + high_step
    if not low_reach <= target_mv <= high_reach:
        raise TrimRangeError(
            f"out of trim range: untrimmed threshold {vfall_untrimmed_mv:.1f} mV gives "
            f"{thresholds[0]:.1f} mV at code 0 and {thresholds[-1]:.1f} mV at code {CODES - 1} "
            f"(steps {low_step:.2f} and {high_step:.2f} mV at the ends); "
            f"target {target_mv:.1f} mV lies outside {low_reach:.1f} .. {high_reach:.1f} mV")
    return nearest_code(thresholds, target_mv)


def write_atomically(path, text):
    # Write a temporary file in the same folder, then rename it over the target
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.",
                                         suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        try:
            os.unlink(temporary)
        except FileNotFoundError:
            pass
        raise


def trim(ramp_file, divider=None, target_mv=TARGET_MV, output=None, report=print):
    divider = Divider() if divider is None else divider

    # Read the untrimmed ramp
    report(f"reading {ramp_file}")
    ramp = read_ramp(ramp_file)
    report(f"samples = {len(ramp.vdd)}, vdd from {ramp.vdd[0]:.4f} V to {ramp.vdd[-1]:.4f} V")

    # Find the untrimmed falling threshold
    vfall_mv = 1000.0 * falling_threshold(ramp)
    report(f"untrimmed falling threshold {vfall_mv:.3f} mV at code {DEFAULT_CODE}")

    # Choose the code
    code = choose_code(vfall_mv, divider, target_mv)
    predicted = divider.vfall_mv(code, vfall_mv)
    report(f"target_mv = {target_mv:.3f}, predicted_mv = {predicted:.3f} at code {code}")

    # Write the code
    if output is not None:
        write_atomically(output, f"{code}\n")
        report(f"wrote {output}")
    report(f"vfall_untrimmed_mv = {vfall_mv:.3f}")
    report(f"code = {code}")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nectar.trim",
        description="Choose the trim code from one untrimmed falling rail ramp at 27 C.")
    parser.add_argument("ramp_file", help="CSV or ngspice wrdata file with vdd and nrst columns")
    parser.add_argument("--target-mv", type=float, default=TARGET_MV,
                        help=f"target falling threshold in mV (default {TARGET_MV:g})")
    parser.add_argument("--output", help="file to write the code to, written atomically")
    args = parser.parse_args(argv)
    try:
        trim(args.ramp_file, target_mv=args.target_mv, output=args.output)
    except (RampError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
