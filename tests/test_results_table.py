# Results tables of a run
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_rows_by_their_text():
    rows = results_table.parse_table(CASES / "results_table.md")
    assert rows["falling threshold after trim"]["Least"] == "1539.8"
    assert rows["|model - transistors|, same corner"]["Greatest"] == "0.96"


def test_refuses_a_garbled_or_missing_table():
    with pytest.raises(results_table.TableError):
        results_table.parse_table(CASES / "results_table_garbled.md")
    with pytest.raises(results_table.TableError):
        results_table.parse_table(CASES / "results_table_missing.md")


def test_names_the_source_of_each_figure():
    nectar, core = "signoff/nectar.toml", "signoff/nectar_bandgap_core.toml"
    assert results_table.source("model.vfall_err_mv", nectar) == "model, fitted on the extracted core"
    assert results_table.source("ctrl_flow.hold_slack_ns", nectar) == "routed layout of nectar_ctrl"
    assert results_table.source("trim.vfall_mv", nectar) == "extracted core, other blocks schematic"
    assert results_table.source("bg_start.vref_mv", core) == "extracted core"


def test_verdict_keeps_met_or_missed():
    assert results_table.verdict("met on the schematic", False) == "met"
    assert results_table.verdict("missed on the schematic (stretch)", True) == "missed (stretch)"
    assert results_table.verdict("not measured", False) == "not measured"
    assert results_table.verdict("", False) == "not measured"


def test_limits_read_as_words():
    assert results_table.limit({"min": 15, "max": 40, "unit": "mV"}) == "15 to 40 mV"
    assert results_table.limit({"max": 0}) == "at most 0"


def test_exact_limits_and_logic_corners():
    assert results_table.limit({"min": 1, "max": 1}) == "exactly 1"
    assert results_table.where("tt", "ctrl_tb.failures") == "no corner"
    assert results_table.where("ss_cold temp=85", "trim.hyst_mv") == "ss temp=85"
    assert results_table.where("ff_cold sample 13", "bg_start.vref_mv") == "ff cold sample 13"
    assert results_table.where("ff_hot", "dips.t_assert_us") == "ff"
    assert results_table.where("ff_cold_low sample 3", "bg_loop.pm_deg") == "ff cold, passives low sample 3"
