#!/usr/bin/env python3
# Bench times of the last sign-off run, from its run folders
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "nectar" / "spec"


def main():
    # Each run folder: netlist written at its start, log closed at its end
    if not SPEC.is_dir():
        sys.exit(f"error: no sign-off run folders in {SPEC}")
    rows = []
    for folder in sorted(path for path in SPEC.glob("*/*") if path.is_dir()):
        start = folder / "cells.spice"
        logs = [folder / name for name in ("run.log", "command.log") if (folder / name).exists()]
        if not start.exists() or not logs:
            sys.exit(f"error: {folder} has no netlist or log, so its time is unknown")
        seconds = max(log.stat().st_mtime for log in logs) - start.stat().st_mtime
        rows.append((folder.parent.name, folder.name, seconds))

    # Print one line a run and the total
    print("bench times of the last sign-off run (wall seconds, one ngspice thread each):")
    for bench, point, seconds in rows:
        print(f"  {bench:10s} {point:28s} {seconds:7.1f}")
    print(f"  {'all runs':39s} {sum(row[2] for row in rows):7.1f}")


if __name__ == "__main__":
    main()
