# Threshold error budget
import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from nectar.trim import THRESHOLD_MV

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
PNP_RATIO = 8
REFERENCE_C = 27
DRIFT_C = (-40, 85)
DEFAULT_RUNS = Path(__file__).resolve().parents[2] / "doc" / "mismatch-runs.json"

PIECES = ("r1", "r3at", "r3ab", "r3bt", "r3bb", "r4t", "r4b")
PIECE_LABELS = {"r1": "R1", "r3at": "R3, branch A, top", "r3ab": "R3, branch A, bottom",
                "r3bt": "R3, branch B, top", "r3bb": "R3, branch B, bottom",
                "r4t": "R4, top", "r4b": "R4, bottom"}
LEGS = ("va", "vb", "vref")

# Figures the budget reads at 27 C, and those it also reads at every temperature
REQUIRED = {
    "mismatch_ota": ("ota_offset_mv", "vref_mv", "vcmp_mv"),
    "mismatch_mirror": ("mirror_b_pct", "mirror_ref_pct"),
    "mismatch_pnp": ("dvbe_mv",),
    "mismatch_resistors": tuple(f"{piece}_kohm" for piece in PIECES),
    "mismatch_divider": ("tap_ratio",),
    "mismatch_comp": ("trip_down_mv",),
}
DRIFTING = {
    "mismatch_ota": ("ota_offset_mv", "vref_mv"),
    "mismatch_mirror": ("mirror_b_pct", "mirror_ref_pct"),
    "mismatch_pnp": ("dvbe_mv",),
    "mismatch_divider": ("tap_ratio",),
    "mismatch_comp": ("trip_down_mv",),
}


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Stat:
    mean: float
    sigma: float
    count: int


def _stat(node, where):
    # Check one mean, sigma and count entry
    if not isinstance(node, dict):
        raise BudgetError(f"{where}: expected an object with mean, sigma and count")
    for key in ("mean", "sigma", "count"):
        if key not in node:
            raise BudgetError(f"{where}: missing key '{key}'")
    values = {}
    for key in ("mean", "sigma"):
        value = node[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{where}: {key} is not a finite number: {value!r}")
        values[key] = float(value)
    count = node["count"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise BudgetError(f"{where}: count must be a whole number of at least 2, got {count!r}")
    if values["sigma"] < 0:
        raise BudgetError(f"{where}: negative sigma {values['sigma']!r}")
    return Stat(values["mean"], values["sigma"], count)


def _child(node, key, where):
    if not isinstance(node, dict) or key not in node:
        raise BudgetError(f"{where}: missing key '{key}'")
    return node[key]


class Runs:
    def __init__(self, data, source="<runs>"):
        self.source = str(source)
        self.data = data
        self.samples = _child(data, "samples", self.source)
        for bench, figures in REQUIRED.items():
            for figure in figures:
                self.stat(bench, figure)
        for bench, figures in DRIFTING.items():
            for temp in DRIFT_C:
                for figure in figures:
                    self.stat(bench, figure, temp)
                    self.drift(bench, figure, temp)

    def stat(self, bench, figure, temp=REFERENCE_C):
        where = f"{self.source}: benches.{bench}.temperatures.{temp:g}.figures.{figure}"
        node = _child(self.data, "benches", self.source)
        for key in (bench, "temperatures", f"{temp:g}", "figures", figure):
            node = _child(node, key, where)
        return _stat(node, where)

    def drift(self, bench, figure, temp):
        where = f"{self.source}: benches.{bench}.drift.{temp:g}.{figure}"
        node = _child(self.data, "benches", self.source)
        for key in (bench, "drift", f"{temp:g}", figure):
            node = _child(node, key, where)
        return _stat(node, where)

    def gains(self):
        # Threshold gains of the sensitivity run, mV per unit of each term
        where = f"{self.source}: gains.figures"
        node = _child(_child(self.data, "gains", self.source), "figures", where)
        if not isinstance(node, dict):
            raise BudgetError(f"{where}: expected an object")
        for key, value in node.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BudgetError(f"{where}.{key}: not a finite number: {value!r}")
        return {key: float(value) for key, value in node.items()}


def load_runs(path=DEFAULT_RUNS):
    # Read the block mismatch record, refusing anything missing or garbled
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise BudgetError(f"{path}: no such file; make mismatch-runs writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: cannot read: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise BudgetError(f"{path}: expected a JSON object")
    return Runs(data, path)


@dataclass(frozen=True)
class Core:
    # Resistances in ohm, voltages in volts
    r1: float
    r3at: float
    r3ab: float
    r3bt: float
    r3bb: float
    r4t: float
    r4b: float
    vref: float
    tap_ratio: float
    trip: float
    temp_c: float = REFERENCE_C

    @property
    def r3(self):
        return (self.r3at + self.r3ab + self.r3bt + self.r3bb) / 2

    @property
    def r4(self):
        return self.r4t + self.r4b

    @property
    def alpha(self):
        # OTA taps, three quarters of R3
        return (self.r3ab / (self.r3at + self.r3ab) + self.r3bb / (self.r3bt + self.r3bb)) / 2

    @property
    def beta(self):
        # VCMP tap of R4
        return self.r4b / self.r4

    @property
    def thermal_voltage(self):
        return BOLTZMANN * (self.temp_c + ZERO_CELSIUS) / CHARGE

    @property
    def ln_ratio(self):
        return math.log(PNP_RATIO)

    @property
    def current(self):
        return self.vref / self.r4

    @property
    def v_be(self):
        # Vref = (R4/R3)(V_BE + (R3/R1) V_T ln 8), solved for V_BE
        return self.r3 * (self.current - self.thermal_voltage * self.ln_ratio / self.r1)

    @property
    def threshold(self):
        # rail threshold: VCMP plus the falling trip, over the divider's tap ratio
        return (self.beta * self.vref + self.trip) / self.tap_ratio

    def reference_change(self, offset=0.0, tap_a=0.0, tap_b=0.0, r3a=0.0, r3b=0.0, r1=0.0, r4=0.0,
                         leg_b=0.0, leg_ref=0.0, vbe_one=0.0, vbe_eight=0.0):
        # First-order change of Vref. offset is VBT - VAT at the OTA (V); tap_a, tap_b, r3a,
        # r3b, r1 and r4 are relative changes of the tap fractions and resistors; leg_b and
        # leg_ref are the VB and VREF leg currents over the VA leg, less one; vbe_one and
        # vbe_eight raise the V_BE of Q1 and of the eight-fold array (V).
        ln8, vt, v = self.ln_ratio, self.thermal_voltage, self.v_be
        # log slope of V_BE against its current, r_e = V_T / I_Q with I_Q = V_T ln 8 / R1
        slope = 1 + self.r1 / (ln8 * self.r3)

        # B branch: VB sits above VA by the offset seen through the taps
        rise = offset / self.alpha + v * (tap_a - tap_b)
        pnp = ((1 + 1 / ln8) * (rise / self.r3 + v * (r3a - r3b) / self.r3 - leg_b * self.current)
               + (vbe_one - vbe_eight + rise - vt * ln8 * r1) / self.r1)

        # A branch current into the mirror, then the output leg
        branch = slope * pnp + vbe_one / self.r3 - v * r3a / self.r3
        return self.r4 * branch + self.vref * (leg_ref + r4)

    def threshold_change(self, beta_share=0.0, trip=0.0, tap_share=0.0, **reference):
        # First-order change of the rail threshold (V) from the same inputs, the relative
        # change of the R4 tap, a trip change (V) and a relative change of the divider ratio
        vcmp = self.beta * (self.reference_change(**reference) + self.vref * beta_share)
        return (vcmp + trip) / self.tap_ratio - self.threshold * tap_share


def gains(core):
    # Rail threshold change in mV per mV (offset, V_BE, trip) or per % (legs, resistors, ratio)
    def rail(**inputs):
        return 1000 * core.threshold_change(**inputs)

    percent, millivolt = 0.01, 1e-3
    top_a = core.r3at / (core.r3at + core.r3ab)
    top_b = core.r3bt / (core.r3bt + core.r3bb)
    top_4 = core.r4t / core.r4
    table = {
        "ota": rail(offset=millivolt),
        "leg_va": rail(leg_b=-percent, leg_ref=-percent),
        "leg_vb": rail(leg_b=percent),
        "leg_vref": rail(leg_ref=percent),
        "pnp_one": rail(vbe_one=millivolt),
        "pnp_eight": -rail(vbe_eight=millivolt),
        "r1": rail(r1=percent),
        "r3at": rail(r3a=top_a * percent, tap_a=-top_a * percent),
        "r3ab": rail(r3a=(1 - top_a) * percent, tap_a=top_a * percent),
        "r3bt": rail(r3b=top_b * percent, tap_b=-top_b * percent),
        "r3bb": rail(r3b=(1 - top_b) * percent, tap_b=top_b * percent),
        "r4t": rail(r4=top_4 * percent, beta_share=-top_4 * percent),
        "r4b": rail(r4=(1 - top_4) * percent, beta_share=top_4 * percent),
        "divider": rail(tap_share=percent),
        "comp": rail(trip=millivolt),
    }
    return table


def pnp_gain(table):
    # dV_BE of the pair: Q1 carries 8/9 of its variance, the array of eight 1/9
    return math.sqrt((PNP_RATIO * table["pnp_one"] ** 2 + table["pnp_eight"] ** 2) / (PNP_RATIO + 1))


@dataclass(frozen=True)
class Term:
    key: str
    label: str
    unit: str
    sigma: float
    gain: float

    @property
    def sigma_mv(self):
        return abs(self.gain) * self.sigma


def check_terms(terms):
    if not terms:
        raise BudgetError("a budget needs at least one term")
    for term in terms:
        if not (math.isfinite(term.sigma) and math.isfinite(term.gain)) or term.sigma < 0:
            raise BudgetError(f"{term.label}: sigma {term.sigma!r} and gain {term.gain!r} must be finite, sigma >= 0")


def root_sum_square(terms):
    check_terms(terms)
    return float(np.sqrt(np.sum(np.square([term.sigma_mv for term in terms]))))


def shares(terms):
    # Each term's share of the variance
    total = root_sum_square(terms) ** 2
    if total == 0:
        raise BudgetError("every term is zero, so no share can be given")
    return [term.sigma_mv ** 2 / total for term in terms]


def largest(terms):
    # The term with the largest sigma at the rail; the first one on a tie
    check_terms(terms)
    values = [term.sigma_mv for term in terms]
    return terms[values.index(max(values))]


@dataclass(frozen=True)
class Budget:
    terms: tuple

    @property
    def sigma_mv(self):
        return root_sum_square(self.terms)

    @property
    def three_sigma_mv(self):
        return 3 * self.sigma_mv

    @property
    def three_sigma_pct(self):
        return 100 * self.three_sigma_mv / THRESHOLD_MV

    @property
    def shares(self):
        return shares(self.terms)

    @property
    def largest(self):
        return largest(self.terms)


def relative_pct(stat):
    # Sigma of a value as a percentage of its mean
    if stat.mean == 0:
        raise BudgetError("a relative sigma needs a mean other than zero")
    return 100 * stat.sigma / abs(stat.mean)


def leg_sigma(to_b, to_ref):
    # One leg's sigma from the two ratios to the VA leg, each holding two legs
    return math.sqrt((to_b ** 2 + to_ref ** 2) / 4)


def core_at(runs, temp=REFERENCE_C):
    # Circuit values from the block runs: resistors at 27 C, since every piece shares one
    # temperature coefficient, and the reference, ratio and trip at the temperature
    ohm = {piece: 1000 * runs.stat("mismatch_resistors", f"{piece}_kohm").mean for piece in PIECES}
    return Core(**ohm,
                vref=runs.stat("mismatch_ota", "vref_mv", temp).mean / 1000,
                tap_ratio=runs.stat("mismatch_divider", "tap_ratio", temp).mean,
                trip=runs.stat("mismatch_comp", "trip_down_mv", temp).mean / 1000,
                temp_c=temp)


def block_sigmas(runs, temp=REFERENCE_C):
    # Block sigma of every term, in the unit of its gain
    def stat(bench, figure):
        return runs.stat(bench, figure, temp)

    leg = leg_sigma(stat("mismatch_mirror", "mirror_b_pct").sigma, stat("mismatch_mirror", "mirror_ref_pct").sigma)
    sigmas = {"ota": stat("mismatch_ota", "ota_offset_mv").sigma,
              "pnp": stat("mismatch_pnp", "dvbe_mv").sigma,
              "divider": relative_pct(stat("mismatch_divider", "tap_ratio")),
              "comp": stat("mismatch_comp", "trip_down_mv").sigma}
    sigmas.update({f"leg_{name}": leg for name in LEGS})
    sigmas.update({piece: relative_pct(runs.stat("mismatch_resistors", f"{piece}_kohm")) for piece in PIECES})
    return sigmas


def untrimmed_budget(runs):
    core = core_at(runs)
    table = gains(core)
    sigma = block_sigmas(runs)
    terms = [Term("ota", "OTA input offset", "mV", sigma["ota"], table["ota"])]
    terms += [Term(f"leg_{leg}", f"mirror leg {leg.upper()}", "%", sigma[f"leg_{leg}"], table[f"leg_{leg}"])
              for leg in LEGS]
    terms.append(Term("pnp", "pnp pair delta V_BE", "mV", sigma["pnp"], pnp_gain(table)))
    terms += [Term(piece, f"resistor {PIECE_LABELS[piece]}", "%", sigma[piece], table[piece]) for piece in PIECES]
    terms.append(Term("divider", "divider ratio", "%", sigma["divider"], table["divider"]))
    terms.append(Term("comp", "comparator falling trip", "mV", sigma["comp"], table["comp"]))
    return Budget(tuple(terms))


BANDGAP_TERMS = ("ota", "leg_va", "leg_vb", "leg_vref", "pnp") + PIECES


def bandgap_check(runs, budget):
    # VCMP sigma at the rail, measured in the OTA run against the bandgap terms of the budget
    core = core_at(runs)
    measured = runs.stat("mismatch_ota", "vcmp_mv").sigma / core.tap_ratio
    predicted = root_sum_square([term for term in budget.terms if term.key in BANDGAP_TERMS])
    return measured, predicted


@dataclass(frozen=True)
class SeedSet:
    apart_mv: float
    together_mv: float
    sigma_mv: float
    correlation: float
    count: int


def seed_set(runs, budget):
    # OTA and mirror terms added with the covariances of the block runs' own seeds, which
    # the OTA and mirror benches share sample by sample
    where = f"{runs.source}: paired.figures"
    figures = _child(_child(runs.data, "paired", runs.source), "figures", where)
    names = ("ota_offset_mv", "mirror_b_pct", "mirror_ref_pct")
    values = []
    for name in names:
        column = _child(figures, name, where)
        if not isinstance(column, list) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                for value in column):
            raise BudgetError(f"{where}.{name}: expected a list of finite numbers")
        values.append(column)
    if len({len(column) for column in values}) != 1 or len(values[0]) < 3:
        raise BudgetError(f"{where}: the paired figures need one length of at least 3")
    table = gains(core_at(runs))
    weights = np.array([table["ota"], table["leg_vb"], table["leg_vref"]])
    covariance = np.cov(values)
    together = float(weights @ covariance @ weights)
    apart = sum(term.sigma_mv ** 2 for term in budget.terms if term.key in ("ota", "leg_va", "leg_vb", "leg_vref"))
    total = math.sqrt(max(budget.sigma_mv ** 2 - apart + together, 0.0))
    spread = covariance[0, 0] * covariance[1, 1]
    correlation = covariance[0, 1] / math.sqrt(spread) if spread > 0 else math.nan
    return SeedSet(math.sqrt(apart), math.sqrt(max(together, 0.0)), total, float(correlation), len(values[0]))


def residue(gain_now, gain_ref, scale, now, ref, change):
    # Sigma over the samples of gain_now * x(T) - scale * gain_ref * x(27), from the sigmas
    # of x(T), x(27) and x(T) - x(27) of the same samples
    covariance = (now ** 2 + ref ** 2 - change ** 2) / 2
    variance = (gain_now * now) ** 2 + (scale * gain_ref * ref) ** 2 - 2 * gain_now * scale * gain_ref * covariance
    return math.sqrt(max(variance, 0.0))


@dataclass(frozen=True)
class DriftRow:
    key: str
    label: str
    shift_mv: float
    sigma_mv: float


@dataclass(frozen=True)
class Drift:
    temp_c: float
    rows: tuple
    measured_bandgap_mv: float
    predicted_bandgap_mv: float

    @property
    def shift_mv(self):
        return sum(row.shift_mv for row in self.rows)

    @property
    def sigma_mv(self):
        return math.sqrt(sum(row.sigma_mv ** 2 for row in self.rows))

    @property
    def low_mv(self):
        return self.shift_mv - 3 * self.sigma_mv

    @property
    def high_mv(self):
        return self.shift_mv + 3 * self.sigma_mv


def trimmed_drift(runs, temp):
    # Threshold after a trim at 27 C, less its 27 C value, at one temperature
    reference, now = core_at(runs), core_at(runs, temp)
    gains_ref, gains_now = gains(reference), gains(now)
    scale = now.threshold / reference.threshold
    sigmas_ref, sigmas_now = block_sigmas(runs), block_sigmas(runs, temp)

    # Sigmas of each drifting figure's change, in the unit of its gain
    def change(bench, figure):
        return runs.drift(bench, figure, temp).sigma

    changes = {"ota": change("mismatch_ota", "ota_offset_mv"),
               "pnp": change("mismatch_pnp", "dvbe_mv"),
               "comp": change("mismatch_comp", "trip_down_mv"),
               "divider": 100 * change("mismatch_divider", "tap_ratio")
               / runs.stat("mismatch_divider", "tap_ratio").mean}
    leg = leg_sigma(change("mismatch_mirror", "mirror_b_pct"), change("mismatch_mirror", "mirror_ref_pct"))
    changes.update({f"leg_{name}": leg for name in LEGS})
    # resistor values do not drift apart
    changes.update({piece: 0.0 for piece in PIECES})
    gains_ref["pnp"], gains_now["pnp"] = pnp_gain(gains_ref), pnp_gain(gains_now)

    def spread(key):
        return residue(gains_now[key], gains_ref[key], scale, sigmas_now[key], sigmas_ref[key], changes[key])

    # Nominal shifts: the bandgap curve, the divider ratio and the comparator trip
    target = THRESHOLD_MV / (1000 * reference.threshold)
    bandgap = 1000 * target * (reference.beta * (now.vref - reference.vref)) / now.tap_ratio
    ratio = 1000 * target * reference.beta * reference.vref * (1 / now.tap_ratio - 1 / reference.tap_ratio)
    trip = 1000 * target * (now.trip - reference.trip) / now.tap_ratio
    rows = [
        DriftRow("curve", "bandgap curve (V_BE curvature)", bandgap, 0.0),
        DriftRow("divider_shift", "divider ratio", ratio, 0.0),
        DriftRow("comp", "comparator falling trip", trip, target * spread("comp")),
        DriftRow("ota", "OTA input offset", 0.0, target * spread("ota")),
        DriftRow("legs", "mirror legs", 0.0, target * math.sqrt(sum(spread(f"leg_{name}") ** 2 for name in LEGS))),
        DriftRow("pnp", "pnp pair delta V_BE", 0.0, target * spread("pnp")),
        DriftRow("resistors", "resistor pieces", 0.0, target * math.sqrt(sum(spread(piece) ** 2 for piece in PIECES))),
        DriftRow("divider", "divider ratio mismatch", 0.0, target * spread("divider")),
    ]

    # Whole bandgap: VCMP residue of the OTA run against the bandgap rows
    vref_now, vref_ref = runs.stat("mismatch_ota", "vref_mv", temp), runs.stat("mismatch_ota", "vref_mv")
    measured = target * reference.beta / now.tap_ratio * residue(
        1.0, 1.0, scale * now.tap_ratio / reference.tap_ratio, vref_now.sigma, vref_ref.sigma,
        runs.drift("mismatch_ota", "vref_mv", temp).sigma)
    predicted = math.sqrt(sum(row.sigma_mv ** 2 for row in rows if row.key in ("ota", "legs", "pnp", "resistors")))
    return Drift(temp, tuple(rows), measured, predicted)


def sigma_interval(sigma, count, confidence=0.9):
    # Two-sided interval of a true sigma from a sample sigma of count values
    if count < 2 or not math.isfinite(sigma) or sigma < 0:
        raise BudgetError(f"no interval for sigma {sigma!r} from {count!r} values")
    dof = count - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(dof / stats.chi2.ppf(1 - tail, dof)),
            sigma * math.sqrt(dof / stats.chi2.ppf(tail, dof)))


def gain_check(runs):
    # Equation gains against the sensitivity run, term by term
    simulated = runs.gains()
    equation = gains(core_at(runs))
    rows = []
    for key, value in equation.items():
        if key not in simulated:
            raise BudgetError(f"{runs.source}: the sensitivity run has no gain for '{key}'")
        rows.append((key, value, simulated[key]))
    return rows


def format_budget(budget):
    lines = [f"{'term':<32} {'block sigma':>13} {'gain (mV/unit)':>15} {'sigma (mV)':>11} {'share':>7}"]
    for term, share in zip(budget.terms, budget.shares):
        lines.append(f"{term.label:<32} {term.sigma:>9.4f} {term.unit:<3} {term.gain:>15.3f} "
                     f"{term.sigma_mv:>11.3f} {100 * share:>6.1f}%")
    lines.append(f"sigma_mv = {budget.sigma_mv:.3f}")
    lines.append(f"three_sigma_mv = {budget.three_sigma_mv:.3f}")
    lines.append(f"three_sigma_pct = {budget.three_sigma_pct:.3f}")
    lines.append(f"largest = {budget.largest.key}")
    return lines


def format_drift(drift):
    lines = [f"trimmed drift at {drift.temp_c:g} C", f"{'term':<32} {'shift (mV)':>11} {'sigma (mV)':>11}"]
    for row in drift.rows:
        lines.append(f"{row.label:<32} {row.shift_mv:>11.3f} {row.sigma_mv:>11.3f}")
    tag = f"{drift.temp_c:g}".replace("-", "m")
    lines.append(f"drift_{tag}_shift_mv = {drift.shift_mv:.3f}")
    lines.append(f"drift_{tag}_sigma_mv = {drift.sigma_mv:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nectar.budget",
                                     description="Print the threshold error budget from the block mismatch runs.")
    parser.add_argument("runs", nargs="?", default=str(DEFAULT_RUNS), help="block mismatch record (JSON)")
    args = parser.parse_args(argv)
    try:
        runs = load_runs(args.runs)
        print(f"reading {runs.source}")
        for line in format_budget(untrimmed_budget(runs)):
            print(line)
        for temp in DRIFT_C:
            for line in format_drift(trimmed_drift(runs, temp)):
                print(line)
    except BudgetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
