import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))

import line  # noqa: E402


def test_stage_delay_known():
    assert line.stage_delay(1e-9, 6e-9, 10e-9) == pytest.approx(625e-12)


def test_stage_delay_swapped_edges_fail():
    with pytest.raises(ValueError):
        line.stage_delay(6e-9, 1e-9, 10e-9)


def test_stage_delay_longer_than_period_fails():
    with pytest.raises(ValueError):
        line.stage_delay(1e-9, 13e-9, 10e-9)


def test_output_frequency_known():
    assert line.output_mhz(625e-12) == pytest.approx(800.0)
    assert line.output_mhz(1.25e-9) == pytest.approx(400.0)


def test_output_frequency_garbled():
    with pytest.raises(ValueError):
        line.output_mhz(-1.0)


def test_band_span_either_order():
    assert line.band_span(1.25e-9, 625e-12) == pytest.approx((400.0, 800.0))
    assert line.band_span(625e-12, 1.25e-9) == pytest.approx((400.0, 800.0))


def test_range_picks_extremes_both_orders():
    spans = {0: (600.0, 900.0), 1: (350.0, 700.0)}
    assert line.f_min(spans) == 350.0
    assert line.f_max(spans) == 900.0
    swapped = {0: (350.0, 700.0), 1: (600.0, 900.0)}
    assert line.f_min(swapped) == 350.0
    assert line.f_max(swapped) == 900.0


def test_overlap_known_and_symmetric():
    assert line.overlap_pct((400.0, 600.0), (500.0, 800.0)) == pytest.approx(50.0)
    assert line.overlap_pct((500.0, 800.0), (400.0, 600.0)) == pytest.approx(50.0)


def test_overlap_gap_is_negative():
    assert line.overlap_pct((400.0, 500.0), (600.0, 800.0)) == pytest.approx(-100.0)


def test_least_overlap_picks_worst_both_orders():
    # 0 and 1 overlap by 50 %, 1 and 2 by 20 %
    spans = {0: (500.0, 700.0), 1: (400.0, 600.0), 2: (300.0, 420.0)}
    assert line.least_overlap(spans) == pytest.approx(20.0 / 120.0 * 100.0)
    spans = {0: (580.0, 700.0), 1: (400.0, 600.0), 2: (300.0, 500.0)}
    assert line.least_overlap(spans) == pytest.approx(20.0 / 120.0 * 100.0)


def test_least_overlap_needs_adjacent_bands():
    with pytest.raises(ValueError):
        line.least_overlap({0: (500.0, 700.0), 2: (300.0, 420.0)})
    with pytest.raises(ValueError):
        line.least_overlap({0: (500.0, 700.0)})


def test_line_slope_sign_and_scale():
    # 50 ps less per stage over 100 mV is -4 ns/V for eight stages
    assert line.line_slope(500e-12, 450e-12, 0.85, 0.95) == pytest.approx(-4.0)
    assert line.line_slope(450e-12, 500e-12, 0.95, 0.85) == pytest.approx(-4.0)


def test_line_slope_needs_two_points():
    with pytest.raises(ValueError):
        line.line_slope(500e-12, 450e-12, 0.9, 0.9)


def test_parse_results():
    text = "junk\nRESULT band=3 point=lo vctl=0.6000 t0=1.2e-08 t8=1.9e-08\n"
    assert line.parse_results(text) == {(3, "lo"): (0.6, 1.2e-08, 1.9e-08)}


def test_parse_results_garbled_fails():
    with pytest.raises(ValueError):
        line.parse_results("RESULT band=3 point=lo vctl=0.6000 t0= t8=1.9e-08\n")
    with pytest.raises(ValueError):
        line.parse_results("RESULT band=3 point=lo vctl=0.6 t0=abc t8=1e-9\n")


def test_parse_results_duplicate_fails():
    text = "RESULT band=0 point=hi vctl=1.2 t0=1e-8 t8=2e-8\n" * 2
    with pytest.raises(ValueError):
        line.parse_results(text)


def test_bench_without_corner_fails():
    result = subprocess.run([sys.executable, str(BENCH / "line.py")], env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
