"""Accepted reference spans of the model bench and the tightest overlap (design review, LR11)."""

import importlib.util
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# The package comes first: bench/model.py, the bench, has the same name and is loaded by path.
sys.path.insert(0, str(ROOT))

from model.params import Params  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

GRID = [0.5, 0.7, 0.9, 1.1, 1.3]


def straight(steps_ns, hysteresis=0.0):
    """Band b's delay falls 5 ns/V through the grid, from 10 ns at 0.7 V plus steps_ns[b]."""
    base = Params.load(ROOT / "tests" / "cases" / "params_tt.json")
    delay = [[10.0 + steps_ns[b] - 5.0 * (v - 0.7) for v in GRID] for b in range(8)]
    ones = [[1.0] * len(GRID)] * 8
    return replace(base, vctl=GRID, delay_ns=delay, up_v_per_ns=ones, dn_v_per_ns=ones,
                   win_lo=0.6, acc_lo=0.7, acc_hi=1.1, win_hi=1.2, hysteresis=hysteresis).check()


def test_span_runs_from_acc_lo_to_acc_hi():
    spans = model_bench.accepted_spans(straight([0.0] * 8))
    # 10 ns at acc_lo, 8 ns at acc_hi
    assert spans[0] == pytest.approx((100.0, 125.0))
    assert spans[0][0] < spans[0][1]


def test_hysteresis_comes_off_the_top_only():
    spans = model_bench.accepted_spans(straight([0.0] * 8, hysteresis=0.1))
    # top at 1.0 V, 8.5 ns
    assert spans[0] == pytest.approx((100.0, 1000.0 / 8.5))


def test_overlap_as_share_of_the_narrower_span():
    # band 1 is 1 ns slower: 11 to 9 ns, 90.9 to 111.1 MHz against band 0's 100 to 125
    steps = [0.0, 1.0] + [1.0 + 1.5 * k for k in range(1, 7)]
    spans = model_bench.accepted_spans(straight(steps))
    common = 1000.0 / 9.0 - 100.0
    narrower = 1000.0 / 9.0 - 1000.0 / 11.0
    assert model_bench.line.overlap_pct(spans[0], spans[1]) == pytest.approx(100 * common / narrower)


def test_gap_is_negative():
    steps = [3.0 * b for b in range(8)]
    spans = model_bench.accepted_spans(straight(steps))
    assert model_bench.line.least_overlap(spans) < 0


@pytest.mark.parametrize("tight", [0, 6])
def test_tightest_pair_found_first_or_last(tight):
    steps, total = [], 0.0
    for b in range(8):
        steps.append(total)
        total += 1.9 if b == tight else 1.0
    spans = model_bench.accepted_spans(straight(steps))
    band, f_mid = model_bench.tightest_overlap(spans)
    assert band == tight
    a, b = spans[tight], spans[tight + 1]
    assert f_mid == pytest.approx((max(a[0], b[0]) + min(a[1], b[1])) / 2)
    assert a[0] <= f_mid <= b[1]


def test_middle_of_a_gap():
    steps = [0.0, 3.0] + [3.0 + k for k in range(1, 7)]
    spans = model_bench.accepted_spans(straight(steps))
    band, f_mid = model_bench.tightest_overlap(spans)
    assert band == 0
    # band 1's top 1000/11, band 0's bottom 100
    assert f_mid == pytest.approx((1000.0 / 11.0 + 100.0) / 2)


def test_window_off_the_grid_fails():
    with pytest.raises(ValueError):
        model_bench.accepted_spans(replace(straight([0.0] * 8), acc_lo=0.4))
    with pytest.raises(ValueError):
        model_bench.accepted_spans(straight([0.0] * 8, hysteresis=0.5))


def test_delay_rising_with_vctl_fails():
    p = straight([0.0] * 8)
    p.delay_ns[3] = list(reversed(p.delay_ns[3]))
    with pytest.raises(ValueError):
        model_bench.accepted_spans(p)


def test_bands_not_adjacent_fail():
    spans = model_bench.accepted_spans(straight([float(b) for b in range(8)]))
    del spans[4]
    with pytest.raises(ValueError):
        model_bench.tightest_overlap(spans)
