#!/usr/bin/env python3
# Design-review runs: start-up with forced offsets, release point, hysteresis codes
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trimmed import (PARENTS, RECORD, UNTRIMMED_END, UNTRIMMED_RAMP, BenchError, dispatch,  # noqa: E402
                     falling_threshold_mv, folder, monitor, simulate)

# Three sigma of the OTA input error (0.43 mV at the taps, spread bench) and of one
# mirror leg (0.3%, four 400 um2 units in moderate inversion), rounded up
OTA_OFFSET_V = 2e-3
MIRROR_SHARE = 0.01


def netlist_with(offset_v, mirror_share):
    # Copy the sign-off's netlist with an offset source on the OTA's VB input and the four
    # units of the VB mirror leg widened; the copy lives in the run folder only
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    pair = re.compile(r"^XMN7 X VBT TAIL VSS (.*)$", re.M)
    leg = re.compile(r"^(XMP2[A-D] \S+ PG \S+ VDD sky130_fd_pr__pfet_01v8 w=)([0-9.]+)", re.M)
    if not pair.search(text) or len(leg.findall(text)) != 4:
        raise BenchError("the bandgap netlist no longer has the OTA input or mirror leg this run edits")
    text = pair.sub(lambda match: f"XMN7 X VBTO TAIL VSS {match[1]}\nVofs VBTO VBT DC {offset_v:g}", text)
    text = leg.sub(lambda match: f"{match[1]}{float(match[2]) * (1 + mirror_share):g}", text)
    tag = f"{offset_v:+g}_{mirror_share:+g}"
    copy = folder() / f"cells_{tag}.spice"
    copy.write_text(text)
    return copy, PARENTS


def start_offsets():
    # Start on a 1 us and a 100 us ramp with the OTA offset and a mirror leg at +-3 sigma
    vdd = float(os.environ["SIGNOFF_VDD"])
    lowest, highest = [], []
    for offset in (-OTA_OFFSET_V, OTA_OFFSET_V):
        for share in (-MIRROR_SHARE, MIRROR_SHARE):
            netlist, parents = netlist_with(offset, share)
            circuit = "\n".join([f"Vfast SF 0 PWL(0 0 1u {vdd})", monitor("SF", 16, suffix="f"),
                                 f"Vslow SS 0 PWL(0 0 100u {vdd})", monitor("SS", 16, suffix="s")])
            control = """save v(xdutf.vref) v(xduts.vref)
tran 0.2u 200u
meas tran vref_fast find v(xdutf.vref) at=101u
meas tran vref_slow find v(xduts.vref) at=200u"""
            name = f"start_{offset * 1e3:+.0f}mv_{share * 100:+.0f}pct"
            figures = simulate(name, circuit, control, netlist, parents)
            for key in ("vref_fast", "vref_slow"):
                print(f"  {name} {key}: {1000 * figures[key]:.1f} mV")
            lowest.append(min(figures["vref_fast"], figures["vref_slow"]))
            highest.append(max(figures["vref_fast"], figures["vref_slow"]))
    print(f"offset_vref_min_mv = {1000 * min(lowest):.1f}")
    print(f"offset_vref_max_mv = {1000 * max(highest):.1f}")


def release_point():
    # Open the loop at the driver gate and sweep the drive from full current to none. The
    # balance of the OTA inputs marks the regulated point, and the ratio test must let go
    # between it and the pnp-off state.
    vdd = float(os.environ["SIGNOFF_VDD"])
    circuit = f"""Vrail VDD 0 {vdd}
Xbandgap VDD 0 PG OUT DRV NDG VAT VBT VREF VCMP IBN STB WB nectar_bandgap
Xstart VDD 0 PG OUT NDG VAT VBT BGOK STB WB RAILOK LOWRAIL nectar_bg_start
Xrail VDD 0 WB RAILOK LOWRAIL nectar_railsense
Cload VCMP 0 50f
Vdrive DRV 0 PWL(0 0.3 2m {vdd})"""
    control = """save v(vref) v(vat) v(vbt) v(xstart.run)
tran 2u 2m
let balance = v(vat) - v(vbt)
meas tran t_balance when balance=0 rise=1
meas tran vref_balance find v(vref) at=t_balance
meas tran t_release when v(xstart.run)=0.9 fall=last
meas tran vref_release find v(vref) at=t_release
meas tran run_end find v(xstart.run) at=2m"""
    figures = simulate("release", circuit, control)
    if figures["run_end"] > 0.9:
        raise BenchError("the ratio test still passes with no branch current")
    share = figures["vref_release"] / figures["vref_balance"]
    print(f"  regulated Vref {1000 * figures['vref_balance']:.1f} mV, ratio test lets go at {1000 * figures['vref_release']:.1f} mV")
    print(f"release_share_pct = {100 * share:.1f}")


def hysteresis_codes():
    # Falling threshold at HYST = 0, 1 and 3 on one slow ramp each, default trim code
    thresholds = {}
    for hyst in (0, 1, 3):
        ramp = folder() / f"hyst{hyst}.txt"
        circuit = f"Vrail RAIL 0 {UNTRIMMED_RAMP}\n" + monitor("RAIL", 16, hyst=hyst)
        simulate(f"hyst{hyst}", circuit, RECORD.format(end=UNTRIMMED_END, path=ramp))
        thresholds[hyst] = falling_threshold_mv(ramp)
        print(f"vfall_hyst{hyst}_mv = {thresholds[hyst]:.2f}")
    print(f"hyst_shift_mv = {max(thresholds.values()) - min(thresholds.values()):.2f}")


if __name__ == "__main__":
    dispatch({"start_offsets": start_offsets, "release": release_point, "hysteresis": hysteresis_codes})
