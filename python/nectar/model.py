# Behavioural model: fit, parameters and parts
import math
import subprocess
from pathlib import Path

import numpy as np

from nectar.budget import BOLTZMANN, CHARGE, ZERO_CELSIUS, load_runs
from nectar.divider import CODES, DEFAULT_CODE, Divider
from nectar.spice import RunError, run_deck
from nectar.trim import THRESHOLD_MV, TrimRangeError, choose_code

SOURCE = Path(__file__).resolve().parents[2] / "model" / "nectar.va"
REFERENCE_C = 27.0
PNP_RATIO = 8
# Temperatures of the block runs and of the trimmed records
FIT_TEMPS_C = (-40, -15, 10, 27, 55, 85)
RECORD_TEMPS_C = (-40, -20, 0, 27, 50, 70, 85)
# Window of the trimmed threshold that the specification holds from -40 to 85 C
WINDOW_MV = 20.0
DEFAULT_HYST = 1
SWEEP_TOP_V = 1.75
SWEEP_BOTTOM_V = 1.35
# Rail windows of the yield runs: wider than the trim range, and than the trimmed window
UNTRIMMED_WINDOW_V = (1.66, 1.43)
TRIMMED_WINDOW_V = (1.60, 1.50)
# Rail ramp of the model runs, as slow as the transistors' untrimmed ramp
RAMP_V_PER_S = 100.0
RECORD_STEP_S = 2e-6


class ModelError(ValueError):
    pass


def compile_model(folder):
    # Compile model/nectar.va with OpenVAF into the folder
    osdi = Path(folder) / "nectar.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.exists():
        raise ModelError(f"openvaf failed: {done.stdout}{done.stderr}")
    return osdi


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + ZERO_CELSIUS) / CHARGE


def _finite(name, values, count=None):
    # Refuse missing, non-finite or short data
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: expected finite numbers, got {values!r}")
    if count is not None and array.size < count:
        raise ModelError(f"{name}: need at least {count} values, got {array.size}")
    return array


def _solve(name, matrix, values):
    # Least squares with a check that every unknown is determined
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ModelError(f"{name}: the data do not determine the fit (rank {rank} of {matrix.shape[1]})")
    residual = values - matrix @ solution
    return solution, float(np.max(np.abs(residual))) if residual.size else 0.0


def fit_vbe(temps_c, vbe_v):
    # V_BE(T) = VG0 (1 - T/Tr) + V_BE(Tr) T/Tr - eta V_T ln(T/Tr), linear in the three unknowns
    temps_c = _finite("temperatures", temps_c, 4)
    vbe_v = _finite("V_BE", vbe_v, temps_c.size)
    ratio = (temps_c + ZERO_CELSIUS) / (REFERENCE_C + ZERO_CELSIUS)
    matrix = np.column_stack([1 - ratio, ratio, -thermal_voltage(temps_c) * np.log(ratio)])
    (vg0, vbe_ref, eta), worst = _solve("V_BE fit", matrix, vbe_v)
    return {"vg0": vg0, "vbe_ref": vbe_ref, "eta": eta, "residual_v": worst}


def vbe_at(fit, temp_c):
    ratio = (np.asarray(temp_c, dtype=float) + ZERO_CELSIUS) / (REFERENCE_C + ZERO_CELSIUS)
    return (fit["vg0"] * (1 - ratio) + fit["vbe_ref"] * ratio
            - fit["eta"] * thermal_voltage(temp_c) * np.log(ratio))


def fit_reference(temps_c, vcmp_v, vbe_fit):
    # VCMP = (R4b/R3) V_BE + (R4b/R1) V_T ln 8, with the two gains as unknowns
    temps_c = _finite("temperatures", temps_c, 3)
    vcmp_v = _finite("VCMP", vcmp_v, temps_c.size)
    matrix = np.column_stack([vbe_at(vbe_fit, temps_c), thermal_voltage(temps_c)])
    (gain_vbe, gain_vt), worst = _solve("VCMP fit", matrix, vcmp_v)
    return {"gain_vbe": gain_vbe, "gain_vt": gain_vt, "residual_v": worst}


def code_bits(code, width=5):
    return [(int(code) >> bit) & 1 for bit in range(width)]


def fit_divider(code_ratios, hyst_ratios):
    # Lower arm over the upper arm: x = k/(1 - k) = base + sum of (1 - bit) weights
    code_ratios = _finite("tap ratios by code", code_ratios, CODES)
    hyst_ratios = _finite("tap ratios by hysteresis code", hyst_ratios, 4)
    if np.any((code_ratios <= 0) | (code_ratios >= 1)) or np.any((hyst_ratios <= 0) | (hyst_ratios >= 1)):
        raise ModelError("tap ratios must lie between 0 and 1")
    lower = code_ratios / (1 - code_ratios)
    matrix = np.array([[1.0] + [1.0 - bit for bit in code_bits(code)] for code in range(CODES)])
    weights, worst = _solve("divider fit", matrix, lower)

    # Hysteresis segments add to the upper arm while OK is low: upper = lower / x - 1 over the shorted arm
    lower_default = float(matrix[DEFAULT_CODE] @ weights)
    added = lower_default * (1 / hyst_ratios - 1) - 1
    matrix = np.array([[1.0] + code_bits(hyst, 2) for hyst in range(4)])
    segments, hyst_worst = _solve("hysteresis fit", matrix, added)
    fit = {"lower_base": weights[0], "residual_ratio": max(worst, hyst_worst)}
    fit.update({f"weight{bit}": weights[bit + 1] for bit in range(5)})
    fit.update({"hyst_base": segments[0], "hyst_seg0": segments[1], "hyst_seg1": segments[2]})
    return fit


def fit_drift(temps_c, values, name):
    # Value at 27 C and its slope per kelvin
    temps_c = _finite("temperatures", temps_c, 2)
    values = _finite(name, values, temps_c.size)
    matrix = np.column_stack([np.ones_like(temps_c), temps_c - REFERENCE_C])
    (value, slope), worst = _solve(f"{name} drift", matrix, values)
    return value, slope, worst


def parameters(blocks):
    # Model parameters from the block runs of one corner
    temps = blocks["temps_c"]
    vbe = fit_vbe(temps, blocks["vbe_v"])
    reference = fit_reference(temps, blocks["vcmp_v"], vbe)
    divider = fit_divider(blocks["code_ratios"], blocks["hyst_ratios"])
    x_default = np.asarray(blocks["default_ratios"], dtype=float)
    x_default, divider_slope, _ = fit_drift(blocks["divider_temps_c"], x_default / (1 - x_default), "divider ratio")
    trip_fall, trip_fall_tc, _ = fit_drift(temps, blocks["trip_fall_v"], "falling trip")
    trip_rise, trip_rise_tc, _ = fit_drift(temps, blocks["trip_rise_v"], "rising trip")
    line = _finite("line", blocks["line_per_v"], 1).mean()
    result = {
        "tref": REFERENCE_C + ZERO_CELSIUS,
        "vbe_ref": vbe["vbe_ref"], "vg0": vbe["vg0"], "eta": vbe["eta"],
        "gain_vbe": reference["gain_vbe"], "gain_vt": reference["gain_vt"],
        "ptat_ratio": PNP_RATIO, "vdd_line": blocks["vdd_line"], "line": line,
        "vdd_head": blocks["vdd_head"],
        "divider_tc": divider_slope / x_default,
        "trip_fall": trip_fall, "trip_fall_tc": trip_fall_tc,
        "trip_rise": trip_rise, "trip_rise_tc": trip_rise_tc,
        "tau_comp": blocks["tau_comp"], "vdd_bgok": blocks["vdd_bgok"], "tau_bgok": blocks["tau_bgok"],
        "vdd_low": blocks["vdd_low"],
    }
    result.update({key: value for key, value in divider.items() if not key.startswith("residual")})
    residuals = {"vbe_mv": 1e3 * vbe["residual_v"], "vcmp_mv": 1e3 * reference["residual_v"],
                 "divider_ratio": divider["residual_ratio"]}
    for key, value in result.items():
        if not math.isfinite(value):
            raise ModelError(f"fitted parameter {key} is not finite: {value!r}")
    return result, residuals


def model_card(name, params, offsets=None):
    values = dict(params)
    values.update(offsets or {})
    return f".model {name} nectar_monitor " + " ".join(f"{key}={value:.10g}" for key, value in values.items())


# Offsets of one part: the measured sigma each term is drawn from, and how it enters the model
OFFSET_TERMS = ("offset_ota", "offset_dvbe", "offset_leg_b", "offset_leg_ref", "offset_r1", "offset_r3",
                "offset_divider", "offset_comp")


def offset_sigmas(runs):
    # Sigmas of the model's offsets from the block mismatch record (doc/mismatch-runs.json)
    stat = runs.stat
    pieces = {piece: stat("mismatch_resistors", f"{piece}_kohm") for piece in ("r1", "r3at", "r3ab", "r3bt", "r3bb")}
    r3 = sum(piece.mean for key, piece in pieces.items() if key != "r1") / 2
    r3_sigma = math.sqrt(sum(piece.sigma ** 2 for key, piece in pieces.items() if key != "r1")) / 2
    tap = stat("mismatch_divider", "tap_ratio")
    return {
        "offset_ota": stat("mismatch_ota", "ota_offset_mv").sigma / 1e3,
        "offset_dvbe": stat("mismatch_pnp", "dvbe_mv").sigma / 1e3,
        "offset_leg_b": stat("mismatch_mirror", "mirror_b_pct").sigma / 100,
        "offset_leg_ref": stat("mismatch_mirror", "mirror_ref_pct").sigma / 100,
        "offset_r1": pieces["r1"].sigma / pieces["r1"].mean,
        "offset_r3": r3_sigma / r3,
        # the lower arm's relative change that moves the tap ratio k by its sigma
        "offset_divider": tap.sigma / tap.mean / (1 - tap.mean),
        "offset_comp": stat("mismatch_comp", "trip_down_mv").sigma / 1e3,
    }


def leg_drift(runs):
    # Mirror mismatch grows towards the cold end: sigma(T)/sigma(27 C) - 1 per kelvin, both legs
    temps, ratios = [], []
    for figure in ("mirror_b_pct", "mirror_ref_pct"):
        base = runs.stat("mismatch_mirror", figure).sigma
        for temp in (-40, 85):
            temps.append(temp)
            ratios.append(runs.stat("mismatch_mirror", figure, temp).sigma / base)
    temps = np.asarray(temps, dtype=float) - REFERENCE_C
    return float(np.sum(temps * (np.asarray(ratios) - 1)) / np.sum(temps ** 2))


def draw_parts(sigmas, count, seed):
    # Draw every offset of every part from its sigma, one generator for the whole set
    generator = np.random.default_rng(seed)
    return [{term: float(generator.normal(0.0, sigmas[term])) for term in OFFSET_TERMS} for _ in range(count)]


def falling_crossings(vdd, nrst, strict=True):
    # First fall of NRST through half the rail on a falling sweep, one column of nrst per part.
    # Unless strict, a part that is not released at the top or never falls gives NaN.
    vdd = np.asarray(vdd, dtype=float)
    nrst = np.atleast_2d(np.asarray(nrst, dtype=float))
    if vdd.ndim != 1 or vdd.size < 3 or nrst.shape[1] != vdd.size:
        raise ModelError("sweep data have the wrong shape")
    if not (np.all(np.isfinite(vdd)) and np.all(np.isfinite(nrst))):
        raise ModelError("sweep data hold a non-finite value")
    if np.any(np.diff(vdd) >= 0):
        raise ModelError("the rail must fall at every point of the sweep")
    margin = nrst - vdd / 2
    result = np.full(nrst.shape[0], np.nan)
    for part, row in enumerate(margin):
        below = np.flatnonzero((row[:-1] > 0) & (row[1:] <= 0))
        if below.size == 0 or row[0] <= 0:
            if strict:
                raise ModelError(f"part {part}: NRST is not released at the top of the sweep or never falls")
            continue
        index = below[0]
        share = row[index] / (row[index] - row[index + 1])
        result[part] = vdd[index] + share * (vdd[index + 1] - vdd[index])
    return result


def read_columns(path, expected):
    # wrdata with vector names: time, the rail, then one NRST column per part
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    if len(lines) < 4:
        raise ModelError(f"{path}: too few lines")
    names = lines[0].split()
    if len(names) != expected + 2:
        raise ModelError(f"{path}: expected {expected + 2} columns, found {len(names)}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: unparsed value: {error}") from None
    if data.ndim != 2 or data.shape[1] != expected + 2:
        raise ModelError(f"{path}: ragged data")
    # Drop the points of cut time steps, where the rail has not moved
    keep = np.concatenate([[True], np.diff(data[:, 1]) != 0])
    return data[keep, 1], data[keep, 2:].T


def pins(code, hyst=DEFAULT_HYST):
    # Pin nets of one instance: tied to the rail or to ground
    bits = ["vdd" if bit else "0" for bit in code_bits(code)] + ["vdd" if bit else "0" for bit in code_bits(hyst, 2)]
    return " ".join(bits) + " vdd"


def run_sweeps(folder, osdi, params, parts, codes, temps_c, name, top=SWEEP_TOP_V, bottom=SWEEP_BOTTOM_V,
               strict=True):
    # Falling rail ramps of every part at every temperature, returns thresholds in mV [temp, part].
    # A transient ramp, because a DC sweep that fails to converge where one part flips restarts
    # from a fresh operating point and loses the state of every other part.
    folder = Path(folder)
    end = (top - bottom) / RAMP_V_PER_S
    lines = [f"nectar-sentry model ramps {name}", f"Vdd vdd 0 PWL(0 {top} {end:.6g} {bottom})"]
    for index, (offsets, code) in enumerate(zip(parts, codes)):
        lines.append(f"N{index} vdd 0 {pins(code)} nrst{index} bgok{index} part{index}")
        lines.append(model_card(f"part{index}", params, offsets))
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    vectors = " ".join(f"v(nrst{index})" for index in range(len(parts)))
    outputs = []
    for temp in temps_c:
        output = folder / f"{name}_{temp:g}.txt"
        outputs.append(output)
        lines += [f"option temp={temp:g}",
                  f"tran {RECORD_STEP_S:g} {end:.6g}",
                  f"wrdata {output} v(vdd) {vectors}",
                  "destroy all"]
    lines += [".endc", ".end"]
    try:
        run_deck(folder, name, "\n".join(lines) + "\n")
    except RunError as error:
        raise ModelError(str(error)) from None
    return np.array([1e3 * falling_crossings(*read_columns(output, len(parts)), strict=strict) for output in outputs])


def trim_parts(vfall_default_mv, divider=None):
    # Production trim of each part from its default-code threshold at 27 C; -1 where out of range
    divider = divider or Divider()
    codes = []
    for value in vfall_default_mv:
        if not np.isfinite(value):
            codes.append(-1)
            continue
        try:
            codes.append(choose_code(value, divider))
        except TrimRangeError:
            codes.append(-1)
    return np.array(codes)


def worst_errors(trimmed_mv):
    # Largest distance of each part from the target over temperature; a threshold outside the
    # run's window reads NaN and counts as infinitely far
    trimmed_mv = np.atleast_2d(np.asarray(trimmed_mv, dtype=float))
    return np.where(np.isfinite(trimmed_mv), np.abs(trimmed_mv - THRESHOLD_MV), np.inf).max(axis=0)


def judge_parts(codes, trimmed_mv):
    # A part is good when it trimmed in range and stays in the window at every temperature
    codes = np.asarray(codes)
    trimmed_mv = np.atleast_2d(np.asarray(trimmed_mv, dtype=float))
    if trimmed_mv.shape[1] != codes.size:
        raise ModelError("trimmed thresholds must have one column per part")
    return (codes >= 0) & (worst_errors(trimmed_mv) <= WINDOW_MV)


def trim_yield(folder, osdi, params, parts, temps_c=RECORD_TEMPS_C, name="parts"):
    # Trim every part at 27 C, then read its falling threshold at each temperature
    untrimmed = run_sweeps(folder, osdi, params, parts, [DEFAULT_CODE] * len(parts), [REFERENCE_C],
                           f"{name}_untrimmed", *UNTRIMMED_WINDOW_V, strict=False)[0]
    codes = trim_parts(untrimmed)
    trimmed = run_sweeps(folder, osdi, params, parts, np.where(codes < 0, DEFAULT_CODE, codes), temps_c,
                         f"{name}_trimmed", *TRIMMED_WINDOW_V, strict=False)
    good = judge_parts(codes, trimmed)
    return {"untrimmed_mv": untrimmed, "codes": codes, "trimmed_mv": trimmed, "temps_c": list(temps_c),
            "good": good, "yield_pct": 100.0 * good.mean()}


def mismatch_sigmas(path=None):
    # Offsets' sigmas and the mirror legs' drift, from the recorded block mismatch runs
    runs = load_runs(path) if path else load_runs()
    return offset_sigmas(runs), leg_drift(runs)
