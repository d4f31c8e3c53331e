#!/usr/bin/env python3
# Trimmed-part benches: production trim, then the bench's own runs
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from nectar.ramp import RampError, falling_threshold_mv, rising_threshold_mv  # noqa: E402
from nectar.spice import RunError as BenchError, figures, run_deck  # noqa: E402
from nectar.trim import trim  # noqa: E402

# Levels above the listed leaf cells, which the sign-off netlist does not hold
PARENTS = [ROOT / "cells" / "nectar_top.spice", ROOT / "cells" / "nectar_bandgap.spice"]
# Untrimmed ramp: up to 1.8 V, fast to 1.65 V, then down to 1.4 V at 0.1 V/ms
UNTRIMMED_RAMP = "PWL(0 0 200u 1.8 400u 1.8 450u 1.65 2.95m 1.4)"
UNTRIMMED_END = "2.95m"
# Record the source side of the 10 ohm rail resistor as VDD: the NRST edge draws a current
# spike that dips the pin side by up to 4 mV just where the crossing is read
RECORD = "save v(rail) v(nrst)\ntran 2u {end}\nlet vdd = v(rail)\nwrdata {path} vdd v(nrst)"


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def monitor(rail, code, hyst=1, trimok="rail", suffix=""):
    # One whole monitor fed from its rail through 10 ohm, pins through 1 k, NRST into 1 pF
    vdd = f"VDD{suffix}"
    lines = [f"Rrail{suffix} {rail} {vdd} 10"]
    for bit in range(5):
        lines.append(f"Rtrim{suffix}{bit} T{suffix}{bit} {vdd if code >> bit & 1 else '0'} 1k")
    for bit in range(2):
        lines.append(f"Rhyst{suffix}{bit} H{suffix}{bit} {vdd if hyst >> bit & 1 else '0'} 1k")
    lines.append(f"Rtrimok{suffix} TOK{suffix} {vdd if trimok == 'rail' else '0'} 1k")
    ports = " ".join([f"T{suffix}{bit}" for bit in range(5)] + [f"H{suffix}0", f"H{suffix}1"])
    lines.append(f"Xdut{suffix} {vdd} 0 {ports} TOK{suffix} NRST{suffix} BGOK{suffix} nectar_top")
    lines.append(f"Cnrst{suffix} NRST{suffix} 0 1p")
    return "\n".join(lines) + "\n"


def simulate(name, circuit, control, netlist=None, parents=None):
    # Write the deck beside the sign-off's header and netlist, run it, return its figures
    includes = "\n".join(f'.include "{path}"' for path in parents or PARENTS)
    print(f"running {name}", flush=True)
    return figures(run_deck(folder(), name, f"""nectar-sentry {name}
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{netlist or os.environ['SIGNOFF_NETLIST']}"
{includes}
{circuit}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""))


def trim_code():
    # Run the untrimmed ramp at 27 C, as slow as the trimmed benches read their thresholds
    ramp = folder() / "untrimmed.txt"
    circuit = f"Vrail RAIL 0 {UNTRIMMED_RAMP}\n" + monitor("RAIL", 16)
    simulate("untrimmed", circuit,
             "option temp=27\n" + RECORD.format(end=UNTRIMMED_END, path=ramp))
    code = trim(ramp, output=folder() / "code.txt", report=lambda line: print("  " + line.replace(" = ", ": ")))
    print(f"code = {code}")
    return code


def thresholds(code):
    # Ramp fast to 1.5 V, at 0.1 V/ms through the rising thresholds, fast to the corner
    # rail, then fast to 1.6 V and at 0.1 V/ms through the falling thresholds. The slow
    # windows keep the error of the bandgap loop under 0.5 mV.
    vdd = float(os.environ["SIGNOFF_VDD"])
    slow = min(vdd, 1.66)
    points = [(0, 0), (200e-6, 1.5), (400e-6, 1.5)]
    points.append((points[-1][0] + (slow - 1.5) / 100, slow))
    points.append((points[-1][0] + 50e-6, vdd))
    points.append((points[-1][0] + 100e-6, vdd))
    points.append((points[-1][0] + 50e-6, min(vdd, 1.6)))
    points.append((points[-1][0] + (min(vdd, 1.6) - 1.5) / 100, 1.5))
    end = points[-1][0]
    ramp = folder() / "trimmed.txt"
    circuit = f"Vrail RAIL 0 PWL({' '.join(f'{time:.6g} {volts:.6g}' for time, volts in points)})\n" + monitor("RAIL", code)
    simulate("trimmed", circuit, RECORD.format(end=f"{end:.6g}", path=ramp))

    # Rising threshold on the way up, falling threshold after it
    return rising_threshold_mv(ramp), falling_threshold_mv(ramp)


def bench_trim():
    vrise, vfall = thresholds(trim_code())
    print(f"vrise_mv = {vrise:.2f}")
    print(f"vfall_mv = {vfall:.2f}")
    print(f"hyst_mv = {vrise - vfall:.2f}")


def window(name, suffix, rise, end):
    # Largest NRST share of the rail from the given rise of VDD through 0.9 V to the end
    return "\n".join([f"meas tran {name}_from when v(vdd{suffix})=0.9 rise={rise}",
                      f"let {name}_share = v(nrst{suffix})/v(vdd{suffix})",
                      f"meas tran {name}_max max {name}_share from={name}_from to={end}"])


def bgok_window(name, suffix, rise):
    # Largest BGOK share of the rail while VDD rises from 0.3 to 0.9 V
    return "\n".join([f"meas tran {name}_bgok_from when v(vdd{suffix})=0.3 rise={rise}",
                      f"meas tran {name}_bgok_to when v(vdd{suffix})=0.9 rise={rise}",
                      f"let {name}_bgok_share = v(bgok{suffix})/v(vdd{suffix})",
                      f"meas tran {name}_bgok max {name}_bgok_share from={name}_bgok_from to={name}_bgok_to"])


def bench_por():
    code = trim_code()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrise = thresholds(code)[0] / 1000
    print(f"  rising threshold {1000 * vrise:.1f} mV")

    # Ramp 0 to the rail in 100 us and in 1 us, once with TRIMOK held low, and two power
    # losses after a settled start: to 0 V for 50 us and to 0.5 V for 20 us, each back in 1 us
    losses = {"lost": ("l", 0, 451), "dip": ("d", 0.5, 421)}
    circuit = [f"Vslow SLOW 0 PWL(0 0 100u {vdd})", monitor("SLOW", code, suffix="s"),
               f"Vfast FAST 0 PWL(0 0 1u {vdd})", monitor("FAST", code, suffix="f"),
               f"Vheld HELD 0 PWL(0 0 100u {vdd})", monitor("HELD", code, trimok="ground", suffix="h")]
    for name, (suffix, low, back) in losses.items():
        rail = name.upper()
        circuit.append(f"V{name} {rail} 0 PWL(0 0 100u {vdd} 400u {vdd} 401u {low:g} {back}u {low:g} {back + 1}u {vdd})")
        circuit.append(monitor(rail, code, suffix=suffix))

    # Windows run from VDD = 0.9 V to the part's own rising threshold. After a power loss
    # they run on for 20 us, which only a restarted BGOK delay holds.
    control = ["save v(vdds) v(nrsts) v(vddf) v(nrstf) v(vddh) v(nrsth) v(vddl) v(nrstl) v(vddd) v(nrstd)"
               " v(bgoks) v(bgokf) v(bgokh) v(bgokl)",
               "tran 0.1u 600u"]

    # BGOK from 0.3 to 0.9 V on the three ramps and on the return from 0 V
    bgok_ramps = {"slow": ("s", 1), "fast": ("f", 1), "held": ("h", 1), "lost": ("l", 2)}
    for name, (suffix, rise) in bgok_ramps.items():
        control.append(bgok_window(name, suffix, rise))
    for name, suffix in (("slow", "s"), ("fast", "f")):
        control.append(f"meas tran {name}_to when v(vdd{suffix})={vrise:.4f} rise=1")
        control.append(window(name, suffix, 1, f"{name}_to"))
    control.append(window("held", "h", 1, "600u"))
    for name, (suffix, _, back) in losses.items():
        control.append(f"meas tran {name}_released find v(nrst{suffix}) at=399u")
        control.append(window(name, suffix, 2, f"{back + 20}u"))
        control.append(f"meas tran {name}_release when v(nrst{suffix})={vdd / 2:.4f} rise=2")
    figures = simulate("ramps", "\n".join(circuit), "\n".join(control))
    for name in losses:
        if figures[f"{name}_released"] < 0.9 * vdd:
            raise BenchError(f"NRST was not released before the {name} power loss ({figures[name + '_released']:.3f} V)")

    worst = max(figures["slow_max"], figures["fast_max"], figures["lost_max"], figures["dip_max"])
    print(f"slow_pct = {100 * figures['slow_max']:.3f}")
    print(f"fast_pct = {100 * figures['fast_max']:.3f}")
    print(f"trimok_low_pct = {100 * figures['held_max']:.3f}")
    for name in losses:
        print(f"{name}_pct = {100 * figures[name + '_max']:.3f}")
    for name, (_, _, back) in losses.items():
        print(f"{name}_release_us = {1e6 * figures[name + '_release'] - back:.1f}")
    print(f"nrst_max_pct = {100 * worst:.3f}")
    for name in bgok_ramps:
        print(f"{name}_bgok_pct = {100 * figures[name + '_bgok']:.3f}")
    print(f"bgok_low_pct = {100 * max(figures[name + '_bgok'] for name in bgok_ramps):.3f}")


def bench_step():
    code = trim_code()

    # Power up to 1.8 V, settle, then step to 1.45 V with a 1 us edge at 400 us
    circuit = "Vrail RAIL 0 PWL(0 0 200u 1.8 400u 1.8 401u 1.45 450u 1.45)\n" + monitor("RAIL", code)
    control = """save v(vdd) v(nrst)
tran 0.1u 450u
meas tran released find v(nrst) at=399u
meas tran t_low when v(nrst)=0.725 fall=1 td=400u
let t_assert_us = (t_low - 400u)*1e6
print t_assert_us released"""
    figures = simulate("step", circuit, control)
    if figures["released"] < 0.9:
        raise BenchError(f"NRST was not released before the step ({figures['released']:.3f} V)")
    print(f"t_assert_us = {figures['t_assert_us']:.3f}")


def bench_ripple():
    code = trim_code()

    # Settle on 1.70 V, then 50 mV peak at 1 MHz for 50 us
    circuit = ("Vdc RDC 0 PWL(0 0 200u 1.7)\nVac RAIL RDC SIN(0 0.05 1meg 400u)\n" + monitor("RAIL", code))
    control = """save v(vdd) v(nrst)
tran 50n 450u
meas tran released find v(nrst) at=399u
let share = v(nrst)/v(vdd)
meas tran lowest min share from=400u to=450u
print lowest released"""
    figures = simulate("ripple", circuit, control)
    if figures["released"] < 0.9:
        raise BenchError(f"NRST was not released before the ripple ({figures['released']:.3f} V)")
    print(f"nrst_min_pct = {100 * figures['lowest']:.2f}")


def dispatch(runs):
    # Run the one bench named on the command line; a failed check exits non-zero
    name = Path(sys.argv[0]).name
    if len(sys.argv) != 2 or sys.argv[1] not in runs:
        sys.exit(f"usage: {name} {{{','.join(runs)}}}")
    try:
        runs[sys.argv[1]]()
    except (BenchError, RampError, KeyError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    dispatch({"trim": bench_trim, "por": bench_por, "step": bench_step, "ripple": bench_ripple})
