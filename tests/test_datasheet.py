from pathlib import Path

import pytest

from biax.datasheet import (DatasheetError, core_benches, corner_of, cornerless_benches, corners_text, deck_text,
                            dout_timing, holds_cell, lock_corners, quiescent_conditions, read_values, results_table,
                            spread, status_text)

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
FIVE = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SLOW = ("ss_cold", "ss_hot")


def test_spread_of_a_row():
    rows = read_values(CASES / "values.csv")
    assert spread(rows["rail_min"]) == (1.262, 1.283, 1.301)


def test_spread_in_both_orders():
    entries = [("ss_hot", 2.0, "V"), ("tt", 1.5, "V"), ("ff_cold", 1.0, "V")]
    assert spread(entries) == (1.0, 1.5, 2.0)
    assert spread(entries[::-1]) == (1.0, 1.5, 2.0)


def test_typical_of_a_statistic_and_of_a_sweep():
    rows = read_values(CASES / "values.csv")
    assert spread(rows["offset_sigma"]) == (3.7, 3.7, 4.0)
    assert spread(rows["rail_working"])[1] is None


def test_corner_names():
    assert corner_of("ss_hot") == ("ss_hot", True)
    assert corner_of("tt vrect=1.45") == ("tt", False)
    assert corner_of("ff_cold, sigma of 30 samples") == ("ff_cold", False)


def test_status_against_limits():
    assert status_text({"min": 1.22, "max": 1.38}, 1.25, 1.37) == "met"
    assert status_text({"min": 1.22, "max": 1.38}, 1.21, 1.37) == "missed"
    assert status_text({"max": 1.38}, 1.0, 1.39) == "missed"
    assert status_text({"min": 1.0, "stretch": True}, 1.5, 1.5) == "met (stretch)"


def test_quiescent_row_names_its_conditions():
    specs = [{"name": "quiescent", "figure": "quiescent.iq_ua", "max": 180, "unit": "uA", "about": "quiescent current"},
             {"name": "rail_min", "figure": "stream.rail_min", "min": 1.22, "unit": "V", "about": "rail minimum"}]
    values = {"quiescent": [("tt", 183.3, "uA")], "rail_min": [("tt", 1.28, "V")]}
    lines, missing = results_table(specs, values, set(), FIVE, conditions={"quiescent": "VRECT held at 1.55 V"})
    assert missing == []
    assert lines[2].startswith("| quiescent current; VRECT held at 1.55 V |")
    assert "| 183.3 |" in lines[2] and lines[2].endswith("| missed |")
    assert lines[3].startswith("| rail minimum | at least 1.22 |")


def test_quiescent_conditions_of_the_bench():
    text = quiescent_conditions(Path(__file__).resolve().parent.parent)
    assert text.startswith("VRECT held at 1.55 V, carrier off")
    assert text.endswith("leaves it 10 us after rail_up rises")


def test_quiescent_conditions_follow_the_deck():
    text = quiescent_conditions(CASES / "quiescent_other")
    assert "VRECT held at 1.40 V" in text and "leaves it 5 us after" in text


@pytest.mark.parametrize("case, says", [("quiescent_garbled", "parameter hold"),
                                        ("quiescent_missing", "no parameter settle"),
                                        ("nothing", "cannot read")])
def test_quiescent_conditions_without_their_parameters_fail(case, says):
    with pytest.raises(DatasheetError, match=says):
        quiescent_conditions(CASES / case)


def test_dout_timing_of_the_slow_corners():
    # the typical corner's 2.61 ns at the bottom of the rail lies outside the slow corners
    timing = dout_timing(read_values(CASES / "values.csv"), SLOW)
    assert timing == {"dout_stream_slow": pytest.approx(1.92), "dout_low_rail_slow": pytest.approx(2.44),
                      "dout_earliest": pytest.approx(0.81)}


def test_dout_timing_in_both_orders():
    rows = {"dout_delay": [("ss_cold", 1.9, "ns"), ("ss_hot", 2.1, "ns")],
            "reversal_delay": [("ss_hot hold_phase=90", 2.2, "ns"), ("ss_cold hold_phase=0", 2.5, "ns")],
            "dout_change": [("ff_cold", 0.7, "ns"), ("ff_hot", 0.9, "ns")]}
    reversed_rows = {row: entries[::-1] for row, entries in rows.items()}
    for table in (rows, reversed_rows):
        assert dout_timing(table, SLOW) == {"dout_stream_slow": 2.1, "dout_low_rail_slow": 2.5, "dout_earliest": 0.7}


@pytest.mark.parametrize("row", ["dout_delay", "reversal_delay", "dout_change"])
def test_dout_timing_without_its_row_fails(row):
    rows = read_values(CASES / "values.csv")
    del rows[row]
    with pytest.raises(DatasheetError):
        dout_timing(rows, SLOW)


def test_dout_timing_without_a_slow_corner_fails():
    rows = read_values(CASES / "values.csv")
    rows["dout_delay"] = [entry for entry in rows["dout_delay"] if not entry[0].startswith("ss")]
    with pytest.raises(DatasheetError):
        dout_timing(rows, SLOW)


def test_garbled_values_fail():
    with pytest.raises(DatasheetError):
        read_values(CASES / "garbled.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError):
        spread([])


ROOT = Path(__file__).resolve().parents[1]
DECKS = "tests/cases/datasheet/decks"


def test_core_found_through_an_include():
    assert holds_cell(deck_text(f"{DECKS}/top.sp", ROOT), "sense_amp")
    assert not holds_cell(deck_text(f"{DECKS}/block.sp", ROOT), "sense_amp")


def test_core_benches_of_the_receiver():
    found = core_benches(Path("signoff/biax_tier.toml"), ROOT)
    assert {"stream", "gap", "testmode", "offset", "holdopen", "sequence"} <= found
    assert not found & {"stability", "regulation", "rectifier", "startup"}


def test_missing_include_fails():
    with pytest.raises(DatasheetError):
        deck_text(f"{DECKS}/broken.sp", ROOT)


def test_corners_of_a_row():
    every = [(corner, 1.0, "V") for corner in FIVE]
    assert corners_text(every, FIVE) == "all"
    assert corners_text([("tt, 3sigma of 30 samples", 1.0, "V")], FIVE) == "tt"
    gap = [("ss_hot", 1.0, "V"), ("ff_hot", 2.0, "V")]
    assert corners_text(gap, FIVE) == "ss_hot, ff_hot"
    assert corners_text(gap[::-1], FIVE) == "ss_hot, ff_hot"


def test_corners_of_an_unknown_corner_fail():
    with pytest.raises(DatasheetError, match="nokit_hot"):
        corners_text([("tt", 1.0, "V"), ("nokit_hot", 1.0, "V")], FIVE)


def test_results_table_names_the_corners():
    specs = [{"name": "gap_rail_min", "figure": "gap.rail_min", "min": 1.22, "unit": "V", "about": "gap rail minimum"},
             {"name": "hold_slack", "figure": "flow.hold_slack", "min": 0, "unit": "ns", "about": "hold slack"}]
    values = {"gap_rail_min": [("ff_hot", 1.25, "V"), ("ss_hot", 1.24, "V")], "hold_slack": [("tt", 0.15, "ns")]}
    lines, _ = results_table(specs, values, {"gap"}, FIVE, {"flow"})
    assert lines[2] == "| gap rail minimum | at least 1.22 | 1.24 |  | 1.25 | V | extracted core | ss_hot, ff_hot | met |"
    assert lines[3] == "| hold slack | at least 0 | 0.15 | 0.15 | 0.15 | ns | place and route | none | met |"


def test_corners_of_the_lock():
    assert lock_corners(ROOT / "signoff/biax_tier.limits.toml") == (FIVE, SLOW)


def test_corners_follow_the_lock():
    assert lock_corners(CASES / "lock_other.toml") == (("ff_cold", "ss_hot", "tt"), ("ss_hot",))


@pytest.mark.parametrize("case", ["lock_garbled.toml", "lock_no_process.toml", "nothing.toml"])
def test_lock_without_its_corners_fails(case):
    with pytest.raises(DatasheetError):
        lock_corners(CASES / case)


def test_benches_without_corners():
    assert cornerless_benches("signoff/biax_tier.toml", ROOT) == {"logic", "flow"}
