# Error budget tests
import json
import math
from pathlib import Path

import pytest

from nectar.budget import (BudgetError, Term, core_at, gain_check, gains, largest, load_runs, residue,
                           root_sum_square, seed_set, shares, sigma_interval, untrimmed_budget)
from nectar.budget import main as budget_main

CASES = Path(__file__).resolve().parent / "cases"

# budget_runs.json, worked by hand. R1 = 100k, R3 = 250k + 750k (alpha = 0.75), R4 = 200k + 600k
# (beta = 0.75), Vref = 800 mV, tap ratio 0.4, trip 0, so the threshold is 0.75 * 800 / 0.4 = 1500 mV
# and one mV of VCMP is 1 / 0.4 = 2.5 mV at the rail; G = beta / 0.4 = 1.875 from Vref.
#   ln 8 = 2.0794415, slope = 1 + R1 / (ln 8 R3) = 1 + 0.1 / 2.0794415 = 1.0480898
#   OTA: G R4 slope ((1 + 1/ln 8) / R3 + 1 / R1) / alpha
#        = 1.875 * 800k * 1.0480898 * (1.4808983 / 1000k + 1 / 100k) / 0.75 = 24.0660 mV/mV
#   VB leg: -G Vref slope (1 + 1/ln 8) / 100 = -1.875 * 800 * 1.0480898 * 1.4808983 / 100 = -23.2817 mV/%
#   VREF leg: G Vref / 100 = 15.0 mV/%
#   comparator: 1 / 0.4 = 2.5 mV/mV; divider: -1500 / 100 = -15.0 mV/%
# Only three block sigmas are not zero: OTA 0.3 mV -> 7.2198 mV, comparator 2 mV -> 5.0 mV,
# divider 0.0008 / 0.4 = 0.2 % -> 3.0 mV. RSS = sqrt(52.126 + 25 + 9) = 9.2804 mV, 3 sigma 27.841 mV.
HAND = {"ota": 24.0660, "leg_vb": -23.2817, "leg_vref": 15.0, "comp": 2.5, "divider": -15.0}


def test_hand_computed_budget():
    runs = load_runs(CASES / "budget_runs.json")
    table = gains(core_at(runs))
    for key, value in HAND.items():
        print(f"gain {key}: {table[key]:.4f}, by hand {value}")
        assert table[key] == pytest.approx(value, abs=2e-4)
    budget = untrimmed_budget(runs)
    print(f"sigma {budget.sigma_mv:.4f} mV, 3 sigma {budget.three_sigma_mv:.3f} mV")
    assert budget.sigma_mv == pytest.approx(9.2804, abs=1e-3)
    assert budget.three_sigma_mv == pytest.approx(27.841, abs=3e-3)
    assert budget.three_sigma_pct == pytest.approx(100 * 27.841 / 1550, abs=1e-3)
    assert budget.largest.key == "ota"
    assert sum(budget.shares) == pytest.approx(1.0)


def test_root_sum_square_and_shares():
    terms = [Term("a", "a", "mV", 3.0, 1.0), Term("b", "b", "mV", 2.0, -2.0)]
    assert root_sum_square(terms) == pytest.approx(5.0)
    assert shares(terms) == pytest.approx([0.36, 0.64])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_both_orders(order):
    # 1 mV * -3 against 2 mV * 2: the second is larger whichever comes first
    terms = [Term("small", "small", "mV", 1.0, -3.0), Term("large", "large", "mV", 2.0, 2.0)][::order]
    print(f"order {[term.key for term in terms]}")
    assert largest(terms).key == "large"


def test_largest_tie_takes_the_first():
    terms = [Term("first", "first", "mV", 2.0, 1.0), Term("second", "second", "mV", 1.0, -2.0)]
    assert largest(terms).key == "first"


def test_bad_terms():
    with pytest.raises(BudgetError):
        root_sum_square([])
    with pytest.raises(BudgetError):
        root_sum_square([Term("a", "a", "mV", math.nan, 1.0)])
    with pytest.raises(BudgetError):
        root_sum_square([Term("a", "a", "mV", -1.0, 1.0)])


def test_residue():
    # Equal gains and no scaling leave the sigma of the change; a static term leaves its gain change
    assert residue(2.0, 2.0, 1.0, 0.5, 0.4, 0.1) == pytest.approx(0.2)
    assert residue(3.0, 2.0, 1.0, 0.5, 0.5, 0.0) == pytest.approx(0.5)


def test_sigma_interval():
    # 30 values: chi-square quantiles 42.557 and 17.708 with 29 degrees of freedom
    low, high = sigma_interval(1.0, 30)
    assert low == pytest.approx(math.sqrt(29 / 42.557), abs=1e-3)
    assert high == pytest.approx(math.sqrt(29 / 17.708), abs=1e-3)
    with pytest.raises(BudgetError):
        sigma_interval(1.0, 1)


@pytest.mark.parametrize("name, message", [
    ("absent.json", "no such file"),
    ("budget_text.json", "not JSON"),
    ("budget_nan.json", "not a finite number"),
    ("budget_missing_key.json", "missing key 'dvbe_mv'"),
])
def test_garbled_records(capsys, name, message):
    print(f"{name}: expect '{message}'")
    with pytest.raises(BudgetError, match=message):
        load_runs(CASES / name)
    assert budget_main([str(CASES / name)]) == 1
    assert message in capsys.readouterr().err


def test_gain_check_needs_every_term():
    with pytest.raises(BudgetError, match="no gain for"):
        gain_check(load_runs(CASES / "budget_runs.json"))


def test_command_line(capsys):
    assert budget_main([str(CASES / "budget_runs.json")]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "sigma_mv = 9.280" in out
    assert "largest = ota" in out


def test_seed_set_covariance(tmp_path):
    # OTA offset and VB leg ratio move together, 1 mV with 1 %: their terms nearly cancel,
    # sqrt(1) * |24.0660 - 23.2817| = 0.7843 mV in place of sqrt(24.066^2 + 0) = 24.066 mV apart
    data = json.loads((CASES / "budget_runs.json").read_text())
    data["paired"] = {"seeds": [1, 2, 3], "figures": {
        "ota_offset_mv": [1.0, -1.0, 0.0], "mirror_b_pct": [1.0, -1.0, 0.0], "mirror_ref_pct": [0.0, 0.0, 0.0]}}
    path = tmp_path / "paired.json"
    path.write_text(json.dumps(data))
    runs = load_runs(path)
    found = seed_set(runs, untrimmed_budget(runs))
    assert found.together_mv == pytest.approx(0.7843, abs=1e-3)
    assert found.correlation == pytest.approx(1.0)
