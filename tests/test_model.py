import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.kaomul_model import Controls, Loop, interpolate
from model.params import Params

CASES = ROOT / "tests" / "cases"
F_REF = 200.0
T = 1000.0 / F_REF
LOCKED = Controls(band=1, arm=1, sel_fb=0)


def nominal(**changes):
    return replace(Params.load(CASES / "params_tt.json"), **changes)


def linear(k_ns_per_v, up, dn, band_delay=T, v_lock=0.9):
    """Straight delay tables, band 1 through T at v_lock, flat gains, no offset, no bias pole."""
    grid = [0.3 + 0.1 * i for i in range(16)]
    delay = [[band_delay + 0.4 * (b - 1) - k_ns_per_v * (v - v_lock) for v in grid] for b in range(8)]
    return replace(nominal(), vctl=grid, delay_ns=delay, up_v_per_ns=[[up] * 16] * 8,
                   dn_v_per_ns=[[dn] * 16] * 8, offset_ps=[0.0] * 8, bias_tau_ns=0.0).check()


def lock_vctl(params, band, period):
    """vctl at which the band's delay equals the period, by bisection."""
    low, high = params.vctl[0], params.vctl[-1]
    for _ in range(60):
        middle = (low + high) / 2
        if interpolate(params.vctl, params.delay_ns[band], middle) > period:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def alpha(params, band, v, table):
    step = 1e-3
    slope = (interpolate(params.vctl, params.delay_ns[band], v - step)
             - interpolate(params.vctl, params.delay_ns[band], v + step)) / (2 * step)
    return slope * interpolate(params.vctl, getattr(params, table)[band], v)


def run(loop, cycles, controls=LOCKED, interval=T):
    return [loop.step(interval, controls) for _ in range(cycles)]


def errors(cycles):
    return [error for cycle in cycles for error in cycle.errors_ns]


# Loop dynamics
@pytest.mark.parametrize("start_dv, table", [(+0.02, "dn"), (-0.02, "up")])
def test_error_decays_by_one_minus_alpha(start_dv, table):
    params = linear(k_ns_per_v=3.0, up=0.03, dn=0.06)
    expected = 1 - 3.0 * (0.03 if table == "up" else 0.06)
    loop = Loop(params, F_REF)
    loop.settle(0.9 + start_dv, 1)
    seen = errors(run(loop, 8))[1:]
    assert (seen[0] < 0) == (table == "dn")
    for before, after in zip(seen, seen[1:]):
        assert after / before == pytest.approx(expected, rel=1e-6)


def test_error_decays_with_the_alpha_of_the_tables():
    params = replace(nominal(), bias_tau_ns=0.0, offset_ps=[0.0] * 8)
    v = lock_vctl(params, 1, T)
    expected = 1 - alpha(params, 1, v, "dn_v_per_ns")
    assert 0.08 < 1 - expected < 0.35
    loop = Loop(params, F_REF)
    loop.settle(v + 0.005, 1)
    seen = errors(run(loop, 6))[1:]
    for before, after in zip(seen, seen[1:]):
        assert after / before == pytest.approx(expected, abs=0.03)


def test_offset_sets_the_static_error():
    loop = Loop(nominal(), F_REF)
    loop.settle(lock_vctl(loop.params, 1, T), 1)
    assert errors(run(loop, 120))[-1] == pytest.approx(0.010, abs=1e-4)


@pytest.mark.parametrize("skew_ps", [4.0, -7.0])
def test_detector_skew_moves_the_static_error_against_it(skew_ps):
    """The detector sees the taps' error plus its skew, so the taps settle the skew short."""
    loop = Loop(nominal(detector_skew_ps=skew_ps), F_REF)
    loop.settle(lock_vctl(loop.params, 1, T), 1)
    assert errors(run(loop, 120))[-1] == pytest.approx(0.010 - skew_ps / 1000, abs=1e-4)


# unequal time-outs, so a swapped side shows
TIMEOUTS = {"timeout_up_ns": 0.1, "timeout_dn_ns": 0.4}


@pytest.mark.parametrize("timeouts", [{"timeout_up_ns": 0.0, "timeout_dn_ns": 0.0}, TIMEOUTS])
def test_missing_edge_moves_the_line_by_alpha_t_over_8_plus_time_out_and_sets_slip(timeouts):
    params = nominal(**timeouts)
    v = lock_vctl(params, 1, T)
    loop = Loop(params, F_REF)
    loop.settle(v, 1)
    before = run(loop, 30)[-1]
    assert before.slip == 0
    after = loop.step(2 * T, LOCKED)
    bound = alpha(params, 1, before.vctl, "dn_v_per_ns") * (T / 8 + params.timeout_dn_ns)
    assert after.slip == 1
    assert after.vctl < before.vctl
    assert 0.8 * bound < after.delay_ns - before.delay_ns < 1.05 * bound


@pytest.mark.parametrize("timeouts", [{"timeout_up_ns": 0.0, "timeout_dn_ns": 0.0}, TIMEOUTS])
def test_late_edge_ends_the_up_pulse_a_time_out_after_pd_first(timeouts):
    params = nominal(bias_tau_ns=0.0, **timeouts)
    loop = Loop(params, F_REF)
    loop.settle(lock_vctl(params, 1, T), 1)
    before = run(loop, 30)[-1]
    shortened = loop.step(T - 2.0, LOCKED)
    bound = alpha(params, 1, before.vctl, "up_v_per_ns") * (T / 8 + params.timeout_up_ns)
    assert shortened.slip == 1
    assert 0.8 * bound < before.delay_ns - shortened.delay_ns < 1.05 * bound


def test_partner_inside_the_time_out_pairs_without_slip():
    # DN 0.7 ns before the reference: past D/8 (0.625 ns) but inside D/8 plus 0.4 ns
    params = nominal(bias_tau_ns=0.0, **TIMEOUTS)
    loop = Loop(params, F_REF)
    loop.settle(lock_vctl(params, 1, T), 1)
    run(loop, 30)
    late = loop.step(T + 0.7, LOCKED)
    assert late.slip == 0
    assert late.errors_ns == [pytest.approx(-0.7, abs=0.02)]


def test_slip_clr_clears_while_high():
    loop = Loop(nominal(), F_REF)
    loop.settle(lock_vctl(loop.params, 1, T), 1)
    assert loop.step(2 * T, LOCKED).slip == 1
    assert loop.step(T, replace(LOCKED, slip_clr=1)).slip == 0
    assert run(loop, 20)[-1].slip == 0


def test_line_follows_vctl_through_the_bias_pole():
    params = nominal(bias_tau_ns=4.0)
    loop = Loop(params, F_REF)
    loop.settle(0.9, 1)
    start = loop.delay()
    loop.vctl = 1.0
    first = loop.step(T, Controls(band=1)).delay_ns
    assert loop.v_line - 0.9 == pytest.approx(0.1 * (1 - math.exp(-T / 4.0)), rel=1e-9)
    assert start > first > loop.delay(v=1.0)
    run(loop, 20, Controls(band=1))
    assert loop.v_line == pytest.approx(1.0, abs=1e-4)


# Arming and preset
def test_first_comparison_after_arming_pairs_tap8_with_the_next_edge():
    params = nominal()
    loop = Loop(params, F_REF, vctl=0.0, band=1)
    run(loop, 10, Controls(band=1, preset=1, slip_clr=1))
    quiet = run(loop, 3, Controls(band=1))
    assert errors(quiet) == []
    armed = run(loop, 3, Controls(band=1, arm=1))
    first = errors(armed)[0]
    assert first == pytest.approx(interpolate(params.vctl, params.delay_ns[1], params.vdd) - T,
                                  abs=0.01)
    assert first < 0
    assert armed[-1].vctl < params.vdd


def test_preset_and_band_reach_the_loop_only_on_fb():
    params = nominal()
    loop = Loop(params, F_REF)
    loop.settle(lock_vctl(params, 1, T), 1)
    locked = run(loop, 200)[-1]
    assert locked.on_fb == 0
    held = run(loop, 4, Controls(band=5, preset=1, sel_fb=0))
    assert held[-1].band == 1
    assert held[-1].vctl == pytest.approx(locked.vctl, abs=1e-3)
    fallback = run(loop, 60, Controls(band=5, preset=1, sel_fb=1))
    assert fallback[-1].on_fb == 1
    assert fallback[-1].band == 5
    assert fallback[-1].vctl == params.preset_v


def test_preset_holds_the_fitted_level_not_vdd():
    params = nominal(preset_v=1.5)
    loop = Loop(params, F_REF)
    loop.settle(lock_vctl(params, 1, T), 1)
    held = run(loop, 60, Controls(band=1, preset=1, sel_fb=1))
    assert held[-1].on_fb == 1
    assert held[-1].vctl == pytest.approx(1.5)


# Combiner, prescaler and flag
def test_lock_gives_four_line_rises_a_cycle_and_sixteen_counts():
    loop = Loop(nominal(), F_REF)
    loop.settle(lock_vctl(loop.params, 1, T), 1)
    cycles = run(loop, 64)[32:]
    for cycle in cycles:
        rises = [t for t, level in cycle.line_edges if level]
        falls = [t for t, level in cycle.line_edges if not level]
        assert len(rises) == 4 and len(falls) == 4
        assert [b - a for a, b in zip(rises, rises[1:])] == pytest.approx([T / 4] * 3, abs=0.01)
        assert [f - r for r, f in zip(rises, falls)] == pytest.approx([T / 8] * 4, abs=0.01)
    counts = sum(1 for cycle in cycles for _, level in cycle.presc_edges if level)
    assert counts == 16
    assert cycles[-1].false_2t == 0


def test_two_period_lock_is_static_and_sets_false_2t():
    params = nominal()
    v = lock_vctl(params, 7, 2 * T)
    loop = Loop(params, F_REF)
    loop.settle(v, 7)
    cycles = run(loop, 40, Controls(band=7, arm=1, sel_fb=0))
    assert all(cycle.line_edges == [] for cycle in cycles[2:])
    assert all(cycle.presc_edges == [] for cycle in cycles[2:])
    assert cycles[-1].false_2t == 1
    assert cycles[-1].slip == 0
    assert cycles[-1].delay_ns == pytest.approx(2 * T, abs=0.05)
    assert cycles[-1].on_fb == 1
    cleared = loop.step(T, Controls(band=7, arm=1, false_clr=1))
    assert cleared.false_2t == 0
    assert loop.step(T, Controls(band=7, arm=1)).false_2t == 1


# Comparators
def sweep(loop, voltages):
    out = []
    for v in voltages:
        loop.vctl = v
        out.append(loop.step(T, Controls()))
    return out


@pytest.mark.parametrize("name, threshold, high_above", [
    ("win_hi", 1.2, True), ("acc_hi", 1.04, True), ("acc_lo", 0.72, False), ("win_lo", 0.6, False)])
def test_comparator_hysteresis_both_ways(name, threshold, high_above):
    loop = Loop(nominal(), F_REF)
    steps = [round(0.4 + 0.001 * i, 4) for i in range(1001)]
    rising = sweep(loop, steps)
    falling = sweep(loop, steps[::-1])

    def crossing(cycles, voltages):
        levels = [getattr(cycle, name) for cycle in cycles]
        change = next(i for i in range(1, len(levels)) if levels[i] != levels[i - 1])
        return voltages[change], levels[change]

    up_at, up_level = crossing(rising, steps)
    down_at, down_level = crossing(falling, steps[::-1])
    assert up_at == pytest.approx(threshold + 0.001, abs=1e-6)
    assert down_at == pytest.approx(threshold - 0.021, abs=1e-6)
    assert up_level == (1 if high_above else 0)
    assert down_level == (0 if high_above else 1)


# Switch
def test_on_fb_follows_the_request_after_its_synchronisers():
    params = nominal()
    ring = 1000.0 / params.f_ring_mhz
    loop = Loop(params, F_REF)
    loop.settle(lock_vctl(params, 1, T), 1)
    cycles = run(loop, 100)
    first_low = next(i for i, cycle in enumerate(cycles) if cycle.on_fb == 0)
    assert ring < (first_low + 1) * T <= 2 * ring + T
    cycles = run(loop, 100, replace(LOCKED, sel_fb=1))
    first_high = next(i for i, cycle in enumerate(cycles) if cycle.on_fb == 1)
    assert ring < (first_high + 1) * T <= 2 * ring + T
    cycles = run(loop, 100, replace(LOCKED, ref_lost=1))
    assert all(cycle.on_fb == 1 for cycle in cycles)


def test_static_line_keeps_the_fallback_clock():
    params = nominal()
    loop = Loop(params, F_REF)
    loop.settle(lock_vctl(params, 7, 2 * T), 7)
    cycles = run(loop, 100, Controls(band=7, arm=1, sel_fb=0))
    assert all(cycle.on_fb == 1 for cycle in cycles)


# Inputs
def test_garbled_params_fail(tmp_path):
    good = nominal()
    with pytest.raises(ValueError):
        Loop(replace(good, delay_ns=good.delay_ns[:7]), F_REF)
    with pytest.raises(ValueError):
        Loop(replace(good, win_lo=0.8), F_REF)
    with pytest.raises(ValueError):
        Loop(replace(good, up_v_per_ns=[[0.0] * len(good.vctl)] * 8), F_REF)
    with pytest.raises(TypeError):
        Loop(json.loads((CASES / "params_tt.json").read_text()), F_REF)
    with pytest.raises(ValueError):
        Loop(good, 0.0)
    data = json.loads((CASES / "params_tt.json").read_text())
    data["alpha"] = 0.2
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Params.load(broken)
    del data["alpha"], data["bias_tau_ns"]
    broken.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        Params.load(broken)


def test_params_out_of_range_fail():
    good = nominal()
    for changes in ({"preset_v": 1.9}, {"preset_v": 1.1}, {"timeout_up_ns": -0.01},
                    {"timeout_dn_ns": 2.5}, {"rx_stop_delay_ns": -0.1}):
        with pytest.raises(ValueError):
            replace(good, **changes).check()


def test_older_params_load_as_the_model_was(tmp_path):
    data = json.loads((CASES / "params_tt.json").read_text())
    for name in ("preset_v", "timeout_up_ns", "timeout_dn_ns", "rx_stop_delay_ns"):
        del data[name]
    older = tmp_path / "older.json"
    older.write_text(json.dumps(data))
    params = Params.load(older)
    assert params.preset_v == params.vdd
    assert params.timeout_up_ns == params.timeout_dn_ns == params.rx_stop_delay_ns == 0.0
    assert "older set" in params.source
    data["preset_v"] = 1.79
    older.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        Params.load(older)


def test_two_period_margins_known():
    from model.kaomul_model import two_period_margins
    # band b: 4 + b - 2 (v - 0.72) ns, so 4 + b at acc_lo, 2 + b at 1.72 V
    params = replace(nominal(), vctl=[0.5, 2.0], delay_ns=[[4.44 + b, 1.44 + b] for b in range(8)],
                     up_v_per_ns=[[0.1, 0.1]] * 8, dn_v_per_ns=[[0.1, 0.1]] * 8,
                     preset_v=1.72).check()
    figures = dict(two_period_margins(params))
    assert figures["two_period_margin_b0_200mhz_ns"] == pytest.approx(5.0 - 2.0)
    assert figures["two_period_margin_b3_ns"] == pytest.approx(7.0 - 5.0)
    assert figures["two_period_margin_entry_b3_ns"] == pytest.approx(6.0 - 5.0)
    assert figures["two_period_margin_min_ns"] == pytest.approx(1.0)
    lower = dict(two_period_margins(replace(params, preset_v=1.22)))
    assert lower["two_period_margin_entry_b3_ns"] == pytest.approx(0.0)
    assert lower["two_period_margin_min_ns"] == pytest.approx(0.0)


def test_interval_must_be_positive():
    loop = Loop(nominal(), F_REF)
    with pytest.raises(ValueError):
        loop.step(0.0, Controls())
