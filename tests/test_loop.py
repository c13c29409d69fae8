import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import loop

T = 5e-9


def edges(first, count, period=T):
    return first + period * numpy.arange(count)


def test_short_line_reads_negative():
    tap0 = edges(1e-9, 40)
    tap8 = tap0[:30] + T - 120e-12
    errors, at = loop.loop_errors(tap0, tap8, T)
    assert numpy.allclose(errors, -120e-12)
    assert numpy.allclose(at, tap0[1:31])


def test_long_line_reads_positive():
    tap0 = edges(1e-9, 40)
    tap8 = tap0[:30] + T + 80e-12
    errors, _ = loop.loop_errors(tap0, tap8, T)
    assert numpy.allclose(errors, 80e-12)


def test_power_up_edge_is_dropped():
    tap0 = edges(1e-9, 40)
    tap8 = numpy.concatenate(([0.3e-9], tap0[:30] + T - 50e-12))
    errors, at = loop.loop_errors(tap0, tap8, T)
    assert errors.size == 30
    assert numpy.allclose(errors, -50e-12)
    assert at[0] == pytest.approx(tap0[1])


def test_late_start_pairs_by_nearest_edge():
    tap0 = edges(1e-9, 40)
    tap8 = tap0[3:30] + T + 30e-12
    errors, at = loop.loop_errors(tap0, tap8, T)
    assert numpy.allclose(errors, 30e-12)
    assert at[0] == pytest.approx(tap0[4])


@pytest.mark.parametrize("tap0, tap8", [
    (numpy.array([]), edges(6e-9, 5)),
    (edges(1e-9, 5), numpy.array([])),
    (edges(1e-9, 1), edges(6e-9, 5)),
])
def test_stopped_line_fails(tap0, tap8):
    with pytest.raises(ValueError):
        loop.loop_errors(tap0, tap8, T)


def test_settled_from_known_index():
    errors = numpy.array([-900, -400, -120, -60, 30, -20, 10, 5]) * 1e-12
    assert loop.settled_from(errors, 50e-12) == 4


def test_settled_from_late_excursion_counts():
    errors = numpy.array([-10, 20, -80, 10, 5]) * 1e-12
    assert loop.settled_from(errors, 50e-12) == 3
    assert loop.settled_from(errors[::-1], 50e-12) == 3


def test_settled_from_sign_does_not_matter():
    assert loop.settled_from(numpy.array([90, 10, 0]) * 1e-12, 50e-12) == 1
    assert loop.settled_from(numpy.array([-90, 10, 0]) * 1e-12, 50e-12) == 1


@pytest.mark.parametrize("errors", [
    numpy.array([]),
    numpy.array([10e-12, numpy.nan]),
    numpy.array([10e-12, 20e-12, 70e-12]),
])
def test_settled_from_never_settled_fails(errors):
    with pytest.raises(ValueError):
        loop.settled_from(errors, 50e-12)


def test_controls_lock_holds_fallback_request_low():
    text = loop.controls("lock", 1, 1.8)
    assert "vsel sel_src 0 0\n" in text
    assert "vband0 band0_src 0 1.8" in text
    assert "vband1 band1_src 0 0\n" in text


def test_controls_acquire_presets_then_arms():
    text = loop.controls("acquire", 2, 1.8)
    assert f"vpreset preset_src 0 pwl(0 1.8 {loop.ARM_NS}n 1.8" in text
    assert f"varm arm_src 0 pwl(0 0 {loop.ARM_NS}n 0" in text
    assert "vsel sel_src 0 1.8" in text


def test_controls_unknown_mode_fails():
    with pytest.raises(ValueError):
        loop.controls("sweep", 0, 1.8)
