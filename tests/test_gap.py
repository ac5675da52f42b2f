import numpy as np
import pytest

from biax import disturbance, measure
from biax.measure import MeasureError
from test_measure import stream_table

GAP = (300e-9, 340e-9)


def gap_table(drop=320e-9, back=450e-9, end=800e-9, flips=(), return_peak=1.95, gap=GAP):
    """A receiver whose rail_ok falls in the carrier's gap and rises again after it."""
    table = stream_table(release=100e-9, end=end, flips=flips)
    time = table["time"]
    table["vtx"] = np.where((time > gap[0]) & (time < gap[1]), 0.0, 1.80)
    if drop is not None:
        table["rail_ok"][(time >= drop) & (time < back)] = 0.0
    table["vrect"][np.abs(time - 500e-9) < 1e-9] = return_peak
    return table


def first_after(back, end=800e-9):
    edges = np.arange(3.4e-9, end, 4e-9)
    return int((edges[edges > back][0] - measure.SAMPLE_LAG_S) // 4e-9)


def test_gap_known_answer():
    figures = disturbance.gap_figures(gap_table())
    assert figures["release_ns"] == pytest.approx(100, abs=0.05)
    assert figures["rerelease_ns"] == pytest.approx(110, abs=0.05)
    assert figures["rail_ok_dropped"] == 1
    assert figures["first_peak"] == pytest.approx(1.93)
    assert figures["return_peak"] == pytest.approx(1.95)
    assert figures["return_excess_mv"] == pytest.approx(20)
    assert figures["first_bit_ok"] == 1
    assert figures["bit_errors"] == 0
    assert figures["bits"] == 86


def test_lower_return_peak_gives_no_excess():
    figures = disturbance.gap_figures(gap_table(return_peak=1.90))
    assert figures["first_peak"] == pytest.approx(1.93)
    assert figures["return_peak"] == pytest.approx(1.90)
    assert figures["return_excess_mv"] == 0


def test_rail_ok_held_through_the_gap():
    figures = disturbance.gap_figures(gap_table(drop=None))
    assert figures["rail_ok_dropped"] == 0
    assert figures["rerelease_ns"] == 0
    assert figures["bits"] == 113


def test_rail_outside_its_window_while_rail_ok_is_high():
    table = gap_table()
    time = table["time"]
    table["vrail"][np.abs(time - 600e-9) < 1e-9] = 1.40
    table["vrail"][np.abs(time - 330e-9) < 1e-9] = 1.10
    figures = disturbance.gap_figures(table)
    assert figures["gap_rail_max"] == pytest.approx(1.40)
    assert figures["gap_rail_min"] == pytest.approx(1.30)


def test_wrong_first_bit_after_rerelease():
    figures = disturbance.gap_figures(gap_table(flips={first_after(450e-9)}))
    assert figures["first_bit_ok"] == 0
    assert figures["bit_errors"] == 1


def test_rail_ok_low_at_the_end_fails():
    with pytest.raises(MeasureError, match="low at the end"):
        disturbance.gap_figures(gap_table(back=900e-9))


@pytest.mark.parametrize("gap", [(900e-9, 950e-9), (50e-9, 80e-9)])
def test_missing_or_early_gap_fails(gap):
    with pytest.raises(MeasureError):
        disturbance.gap_figures(gap_table(gap=gap))


def test_two_gaps_fail():
    table = gap_table()
    table["vtx"][np.abs(table["time"] - 600e-9) < 5e-9] = 0.0
    with pytest.raises(MeasureError, match="single gap"):
        disturbance.gap_figures(table)


def test_missing_supply_column_fails(tmp_path):
    path = tmp_path / "gap.dat"
    path.write_text("time vrail\n0 1\n1 1\n2 1\n")
    with pytest.raises(MeasureError, match="lacks"):
        measure.read_table(path, ("vrail", "vtx"))
