#!/usr/bin/env python3
# Model bench: block runs, fit, model against transistors
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from nectar import model  # noqa: E402
from nectar.divider import CODES, DEFAULT_CODE  # noqa: E402
from nectar.ramp import RampError, falling_threshold_mv  # noqa: E402
from nectar.spice import figures, run_deck  # noqa: E402
from trimmed import UNTRIMMED_END, UNTRIMMED_RAMP, BenchError, folder, monitor, simulate  # noqa: E402

# Parts of the trim-yield run at every corner; make model-records runs 10,000
PARTS = int(os.environ.get("NECTAR_MODEL_PARTS", "400"))
PART_SEED = 20261225
# Rail of the block runs: near the threshold, and a step above it for the line term
VDD_BLOCK = 1.55
VDD_LINE = 1.65
# Tap triangle around VCMP at the tap's speed on a 0.1 V/ms rail ramp
TRIANGLE_MV = 6.0
TRIANGLE_US = 300.0
# Bias and gate runs share one deck with the comparator, as the monitor wires them
BLOCKS = """Vrail RAIL 0 PWL(0 0 100u {line} 250u {line} 270u {vdd} 1000u {vdd} 1500u 0.9)
Rrail RAIL VDD 10
Xbandgap VDD 0 PG OUT OUT NDG VAT VBT VREF VCMP IBN STB WB nectar_bandgap
Xstart VDD 0 PG OUT NDG VAT VBT BGOK STB WB RAILOK LOWRAIL nectar_bg_start
Xrail VDD 0 WB RAILOK LOWRAIL nectar_railsense
Xcomp VDD 0 VTAP VCMP IBN CMPO nectar_comp
Xschmitt VDD 0 CMPO OK nectar_schmitt
Xrstgate VDD 0 OK BGOK VDD LOWRAIL NRST nectar_rstgate
Cnrst NRST 0 1p
* tap: VCMP plus a slow triangle, through the divider's own source resistance
Etap TAPC 0 VCMP 0 1
Vtri TAPS TAPC PWL(0 {up}m 400u {up}m {low_at}u -{up}m {high_at}u {up}m)
Rtap TAPS VTAP 1.07Meg
Ctap VTAP 0 10f
"""
BLOCK_CONTROL = """save v(vdd) v(vref) v(vcmp) v(xbandgap.xcore.va) v(vtap) v(ok) v(bgok) v(lowrail)
tran 1u 1500u
meas tran vcmp_line find v(vcmp) at=245u
meas tran vcmp_v find v(vcmp) at=390u
meas tran vbe_v find v(xbandgap.xcore.va) at=390u
meas tran vref_v find v(vref) at=390u
let margin = v(vtap) - v(vcmp)
let okhalf = v(ok) - 0.5*v(vdd)
meas tran t_fall when okhalf=0 fall=1 td=400u
meas tran trip_fall_v find margin at=t_fall
meas tran t_rise when okhalf=0 rise=1 td=t_fall
meas tran trip_rise_v find margin at=t_rise
let bghalf = v(bgok) - 0.5*v(vdd)
meas tran t_powered when v(vdd)=1.0 rise=1
meas tran t_bgok when bghalf=0 rise=1 td=t_powered
meas tran t_bgok_fall when bghalf=0 fall=1 td=1000u
meas tran vdd_bgok find v(vdd) at=t_bgok_fall
meas tran t_up when v(vdd)=vdd_bgok rise=1
let tau_bgok = t_bgok - t_up
let lowhalf = v(lowrail) - 0.5*v(vdd)
meas tran t_low when lowhalf=0 rise=1 td=1000u
meas tran vdd_low find v(vdd) at=t_low
let sag = v(vcmp) - 0.99*vcmp_v
meas tran t_sag when sag=0 fall=1 td=1000u
meas tran vdd_sag find v(vdd) at=t_sag
print vcmp_line vcmp_v vref_v vbe_v trip_fall_v trip_rise_v tau_bgok vdd_bgok vdd_low vdd_sag"""
BLOCK_FIGURES = ("vcmp_line", "vcmp_v", "vref_v", "vbe_v", "trip_fall_v", "trip_rise_v", "tau_bgok", "vdd_bgok",
                 "vdd_low", "vdd_sag")
DIVIDER_TEMPS_C = (-40, 27, 85)
# Transition width of the model's reference collapse, as in model/nectar.va
HEAD_WIDTH_V = 0.01


def block_run(temp):
    # Reference, comparator trips, BGOK and rail sense at one temperature
    low_at = 400 + TRIANGLE_US
    circuit = BLOCKS.format(line=VDD_LINE, vdd=VDD_BLOCK, up=TRIANGLE_MV, low_at=f"{low_at:g}",
                            high_at=f"{low_at + TRIANGLE_US:g}")
    figures = simulate(f"block_{temp:g}", circuit, f"option temp={temp:g}\n{BLOCK_CONTROL}")
    missing = [name for name in BLOCK_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"block run at {temp:g} C printed no {', '.join(missing)}")
    return figures


def divider_run():
    # Tap ratio of every code with OK high, and of every hysteresis code with OK low
    lines = [f"Vdd VDD 0 {VDD_BLOCK}"]
    for code in range(CODES):
        trims = " ".join("VDD" if bit else "0" for bit in model.code_bits(code))
        lines.append(f"Xc{code} VDD 0 VDD VDD 0 {trims} TC{code} nectar_divider")
    for hyst in range(4):
        trims = " ".join("VDD" if bit else "0" for bit in model.code_bits(DEFAULT_CODE))
        hysts = " ".join("VDD" if bit else "0" for bit in model.code_bits(hyst, 2))
        lines.append(f"Xh{hyst} VDD 0 0 {hysts} {trims} TH{hyst} nectar_divider")
    taps = [f"TC{code}" for code in range(CODES)] + [f"TH{hyst}" for hyst in range(4)]
    control = []
    for temp in DIVIDER_TEMPS_C:
        control += [f"option temp={temp:g}", "op"]
        control += [f"let r{temp + 100:g}_{tap.lower()} = v({tap})/{VDD_BLOCK}" for tap in taps]
        control += [f"print r{temp + 100:g}_{tap.lower()}" for tap in taps]
    figures = simulate("divider", "\n".join(lines), "\n".join(control))
    ratios = {}
    for temp in DIVIDER_TEMPS_C:
        try:
            ratios[temp] = [figures[f"r{temp + 100:g}_{tap.lower()}"] for tap in taps]
        except KeyError as error:
            raise BenchError(f"divider run printed no {error}") from None
    return ratios


def blocks():
    # Run the block decks two at a time and gather the fit's inputs
    with ThreadPoolExecutor(max_workers=2) as pool:
        divider = pool.submit(divider_run)
        runs = list(pool.map(block_run, model.FIT_TEMPS_C))
        ratios = divider.result()
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    nearest = int(np.argmin([abs(temp - corner_temp) for temp in model.FIT_TEMPS_C]))
    here = runs[nearest]
    data = {
        "temps_c": list(model.FIT_TEMPS_C),
        "vbe_v": [run["vbe_v"] for run in runs],
        "vcmp_v": [run["vcmp_v"] for run in runs],
        "vref_v": [run["vref_v"] for run in runs],
        "trip_fall_v": [run["trip_fall_v"] for run in runs],
        "trip_rise_v": [run["trip_rise_v"] for run in runs],
        "line_per_v": [(run["vcmp_line"] / run["vcmp_v"] - 1) / (VDD_LINE - VDD_BLOCK) for run in runs],
        "vdd_line": VDD_BLOCK,
        "code_ratios": ratios[27][:CODES],
        "hyst_ratios": ratios[27][CODES:],
        "divider_temps_c": list(DIVIDER_TEMPS_C),
        "default_ratios": [ratios[temp][DEFAULT_CODE] for temp in DIVIDER_TEMPS_C],
        # 99% of VCMP is reached 4.6 transition widths above the model's collapse point
        "vdd_head": here["vdd_sag"] - 4.6 * HEAD_WIDTH_V,
        "tau_comp": 1e-6,
        "vdd_bgok": here["vdd_bgok"],
        "tau_bgok": max(here["tau_bgok"], 1e-6),
        "vdd_low": here["vdd_low"],
    }
    return data


def model_ramp(osdi, params, codes):
    # The transistors' untrimmed ramp, on the model at the same codes
    lines = [f"Vrail vdd 0 {UNTRIMMED_RAMP}"]
    for index, code in enumerate(codes):
        lines.append(f"N{index} vdd 0 {model.pins(code)} nrst{index} bgok{index} part{index}")
        lines.append(f"Cnrst{index} nrst{index} 0 1p")
        lines.append(model.model_card(f"part{index}", params))
    control = [f"pre_osdi {osdi}", f"option temp={os.environ['SIGNOFF_TEMP']}", f"tran 2u {UNTRIMMED_END}"]
    for index in range(len(codes)):
        control += [f"let half{index} = v(nrst{index}) - 0.5*v(vdd)",
                    f"meas tran up{index} when half{index}=0 rise=1",
                    f"meas tran down{index} when half{index}=0 fall=1 td=up{index}",
                    f"meas tran vfall{index} find v(vdd) at=down{index}",
                    f"print vfall{index}"]
    text = run_deck(folder(), "model_ramp", "nectar-sentry model on the untrimmed ramp\n" + "\n".join(lines)
                    + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n")
    values = figures(text)
    try:
        return [1e3 * values[f"vfall{index}"] for index in range(len(codes))]
    except KeyError as error:
        raise BenchError(f"model ramp printed no {error}") from None


def transistor_ramp(code):
    # Whole monitor on the untrimmed ramp at one code
    ramp = folder() / f"transistors_{code}.txt"
    circuit = f"Vrail RAIL 0 {UNTRIMMED_RAMP}\n" + monitor("RAIL", code)
    simulate(f"transistors_{code}", circuit,
             f"save v(rail) v(nrst)\ntran 2u {UNTRIMMED_END}\nlet vdd = v(rail)\nwrdata {ramp} vdd v(nrst)")
    return falling_threshold_mv(ramp)


def main():
    osdi = model.compile_model(folder())
    print("compiled model/nectar.va", flush=True)

    # Fit the model to the block runs of this corner
    print("running block decks", flush=True)
    data = blocks()
    params, residuals = model.parameters(data)
    sigmas, leg_tc = model.mismatch_sigmas()
    params["leg_tc"] = leg_tc
    (folder() / "fit.json").write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER"), "blocks": data,
                                                   "parameters": params, "residuals": residuals,
                                                   "sigmas": sigmas}, indent=1))
    for key, value in residuals.items():
        print(f"  fit residual {key}: {value:.4g}")

    # Pick the code the production trim gives the model at this corner
    temp = float(os.environ["SIGNOFF_TEMP"])
    default_mv = model.run_sweeps(folder(), osdi, params, [{}], [DEFAULT_CODE], [temp], "default")[0, 0]
    code = int(model.trim_parts([default_mv])[0])
    codes = [DEFAULT_CODE] if code < 0 or code == DEFAULT_CODE else [DEFAULT_CODE, code]
    print(f"  model at code {DEFAULT_CODE}: {default_mv:.2f} mV; codes compared: {codes}", flush=True)

    # Run the transistors and the model on the same ramp and codes
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistors = list(pool.map(transistor_ramp, codes))
    behaviour = model_ramp(osdi, params, codes)
    errors = [abs(m - t) for m, t in zip(behaviour, transistors)]
    for code, m, t in zip(codes, behaviour, transistors):
        print(f"  code {code}: model {m:.2f} mV, transistors {t:.2f} mV")

    # Trim a fixed-seed set of model parts at 27 C and read them from -40 to 85 C
    parts = model.draw_parts(sigmas, PARTS, PART_SEED)
    record = model.trim_yield(folder(), osdi, params, parts)
    (folder() / "parts.json").write_text(json.dumps(
        {key: np.asarray(value).tolist() for key, value in record.items()}))
    print(f"  {PARTS} parts, seed {PART_SEED}", flush=True)

    print(f"vfall_mv = {behaviour[0]:.2f}")
    print(f"vfall_transistor_mv = {transistors[0]:.2f}")
    print(f"vfall_err_mv = {max(errors):.3f}")
    print(f"trim_yield_pct = {record['yield_pct']:.2f}")
    trimmed = record["trimmed_mv"][:, record["codes"] >= 0]
    trimmed = trimmed[np.isfinite(trimmed)]
    if trimmed.size:
        print(f"trimmed_min_mv = {trimmed.min():.2f}")
        print(f"trimmed_max_mv = {trimmed.max():.2f}")
    for key in ("vbe_ref", "eta", "gain_vbe", "gain_vt", "trip_fall", "vdd_bgok", "vdd_low"):
        print(f"{key} = {params[key]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RampError, model.ModelError, KeyError) as error:
        sys.exit(f"error: {error}")
