#!/usr/bin/env python3
# Demo: the whole monitor at typical, trimmed, thresholds and a plot
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from nectar.ramp import read_ramp  # noqa: E402

RUN = ROOT / "build" / "signoff" / "nectar.sim.trim" / "spec" / "trim" / "tt_temp_27.0"
OUT = ROOT / "build" / "demo"


def main():
    # Run the production trim and the trimmed ramp at tt, 27 C
    print("running the trim bench at tt, 27 C (extracted core, other blocks schematic)", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/nectar.toml", "trim", "--corner", "tt", "--at", "temp=27", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout.strip())
    if done.returncode != 0 or not (RUN / "trimmed.txt").exists():
        sys.exit(f"error: the trim bench failed\n{done.stderr}")

    # Plot NRST against the rail for the untrimmed and trimmed ramps
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    for name, label in (("untrimmed.txt", "untrimmed (code 16)"), ("trimmed.txt", f"trimmed (code {code()})")):
        ramp = read_ramp(RUN / name)
        keep = ramp.vdd > 1.4
        if name == "untrimmed.txt":
            # Keep the fall after the rail's top only
            keep[:ramp.vdd.argmax()] = False
        axes.plot(ramp.vdd[keep], ramp.nrst[keep] / ramp.vdd[keep], label=label)
    axes.axvspan(1.53, 1.57, color="0.9", label="trimmed falling limits")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("V(NRST) / V(VDD)")
    axes.set_title("nectar-sentry at tt, 27 C, extracted core")
    axes.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    OUT.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUT / "nectar_demo.png")
    print(f"wrote {OUT / 'nectar_demo.png'}")


def code():
    return (RUN / "code.txt").read_text().strip()


if __name__ == "__main__":
    main()
