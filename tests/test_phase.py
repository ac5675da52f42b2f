import pytest

from biax.phase import PhaseError, read_sweep, window


def line(corner, phase, errors=None, bits=150):
    figures = "release_ns=160.1, rail_min=1.29"
    if errors is not None:
        figures += f", bits={bits}, bit_errors={errors}, first_bit_ok=1"
    return f"stream {corner} clk_phase={phase}: {figures}"


def test_window_is_the_widest_error_free_run():
    lines = [line("tt", f"{phase}e-09", errors) for phase, errors in
             [(2.8, 90), (2.9, 0), (3.0, 3), (3.1, 0), (3.2, 0), (3.3, 0), (3.4, 1), (3.5, 0)]]
    runs = read_sweep(lines)
    assert runs[("tt", 3.2)] == (0, 150)
    assert window(runs, "tt") == (3.1, 3.3)


def test_phase_given_in_nanoseconds_or_seconds():
    runs = read_sweep([line("ss_hot", "3.2n", 0), line("ss_hot", "3.3e-09", 0)])
    assert window(runs, "ss_hot") == (3.2, 3.3)


def test_run_without_figures_breaks_the_window():
    runs = read_sweep([line("tt", "3.0n", 0), line("tt", "3.1n"), line("tt", "3.2n", 0), line("tt", "3.3n", 0)])
    assert runs[("tt", 3.1)] is None
    assert window(runs, "tt") == (3.2, 3.3)


def test_no_bits_is_not_error_free():
    runs = read_sweep([line("tt", "3.0n", 0, bits=0)])
    assert window(runs, "tt") is None


def test_corners_are_kept_apart():
    runs = read_sweep([line("tt", "3.0n", 0), line("ff_cold", "3.0n", 5), line("ff_cold", "3.1n", 0)])
    assert window(runs, "tt") == (3.0, 3.0)
    assert window(runs, "ff_cold") == (3.1, 3.1)


@pytest.mark.parametrize("lines", [[], ["row rail_min, met"], ["stream tt clk_phase=late: bit_errors=0, bits=3"]])
def test_empty_or_garbled_sweep_fails(lines):
    with pytest.raises(PhaseError):
        read_sweep(lines)
