"""Measurement code of bench/duty.spice on known sources in place of the monitor and its drive."""

import pytest

from test_deck_measures import VDD, known_deck, models_and_cells, number, pwl, run


DUTY_TAGS = ["800_50", "400_50", "800_47", "800_53", "800_43", "800_57"]
DUTY_PER = {"800": 1.25e-9, "400": 2.5e-9}
DUTY_R = 90000.0
DUTY_INFO = ["duty_pct", "sensed_pct", "filt_v", "drift_mv", "ripple_mv", "thr_lo_pct",
             "thr_hi_pct", "settle_ns", "power_uw", "duty_lo", "duty_hi"]


def duty_level(level, fall_at=None, rise_at=None):
    """A flag held at level, or stepping with 1 ns edges at the given times."""
    if fall_at is not None:
        return pwl([(0, VDD), (fall_at - 0.5e-9, VDD), (fall_at + 0.5e-9, 0)])
    if rise_at is not None:
        return pwl([(0, 0), (rise_at - 0.5e-9, 0), (rise_at + 0.5e-9, VDD)])
    return number(level)


def duty_case(tag, duty, filt, lo, hi, slope=0.0, ripple=0.0, clock=None, load=None):
    """Known clock, filter node, thresholds, flags and monitor load for one case."""
    per = DUTY_PER[tag[:3]]
    if clock is None:
        clock = f"pulse(0 {VDD} 0.2n 20p 20p {number(duty * per - 20e-12)} {number(per)})"
    # filter flat from 100 ns, a linear drift from 220 ns, a 50 MHz square ripple from 290 ns
    f_end = filt + slope * 80e-9
    points = [(0, VDD), (100e-9, filt), (220e-9, filt), (300e-9, f_end)]
    drift = f"vf_{tag} x_{tag}.xmon.filt fr_{tag} {pwl(points)}"
    sq = (f"vq_{tag} fr_{tag} 0 pulse(0 {number(ripple)} 290n 10p 10p 9.99n 20n)"
          if ripple else f"vq_{tag} fr_{tag} 0 0")
    if load is None:
        load = f"rm_{tag} vm_{tag} 0 {DUTY_R:g}"
    return "\n".join([
        f"vc_{tag} clk_{tag} 0 {clock}", drift, sq,
        f"vrl_{tag} x_{tag}.xmon.r_lo 0 {0.55 * VDD:g}",
        f"vrh_{tag} x_{tag}.xmon.r_hi 0 {0.45 * VDD:g}",
        f"vlo_{tag} lo_{tag} 0 {lo}", f"vhi_{tag} hi_{tag} 0 {hi}", load])


def duty_deck(cases):
    drop = lambda w: models_and_cells(w) or w.startswith("x")
    return known_deck("duty.spice", drop, "\n".join(cases), subckts=("dutycase",))


def duty_good(**over):
    """Every case right: flags set past the window, clear inside it."""
    spec = {
        "800_50": (0.50, 0.9, duty_level(0, fall_at=120e-9), duty_level(0)),
        "400_50": (0.51, 0.88, duty_level(0), duty_level(0)),
        "800_47": (0.47, 0.95, duty_level(0), duty_level(0)),
        "800_53": (0.53, 0.85, duty_level(0), duty_level(0)),
        "800_43": (0.43, 1.03, duty_level(VDD), duty_level(0)),
        "800_57": (0.57, 0.77, duty_level(0, fall_at=80e-9), duty_level(0, rise_at=150e-9)),
    }
    spec.update(over)
    return spec


def duty_split(figs):
    """Per-case figures by tag, and the row figures in print order."""
    per_case = {tag: {} for tag in DUTY_TAGS}
    rows = []
    for name, raw in figs:
        tag = name[-6:]
        if tag in per_case and name[:-7] in DUTY_INFO:
            per_case[tag][name[:-7]] = float(raw)
        else:
            rows.append((name, float(raw)))
    return per_case, rows


def test_duty_known_cases(tmp_path):
    spec = duty_good()
    cases = [duty_case(t, *spec[t]) for t in DUTY_TAGS]
    figs, log = run(tmp_path, duty_deck(cases))
    per_case, rows = duty_split(figs)
    for tag in DUTY_TAGS:
        duty, filt = spec[tag][:2]
        f = per_case[tag]
        assert set(f) == set(DUTY_INFO), log
        assert f["duty_pct"] == pytest.approx(100 * duty, abs=0.02)
        assert f["filt_v"] == pytest.approx(filt, abs=1e-4)
        assert f["sensed_pct"] == pytest.approx(100 * (1 - filt / VDD), abs=0.01)
        assert f["drift_mv"] == pytest.approx(0, abs=0.01)
        assert f["ripple_mv"] == pytest.approx(0, abs=0.01)
        assert f["thr_lo_pct"] == pytest.approx(45, abs=1e-3)
        assert f["thr_hi_pct"] == pytest.approx(55, abs=1e-3)
        assert f["power_uw"] == pytest.approx(VDD ** 2 / DUTY_R * 1e6, rel=1e-4)
    # the later of the two flag edges, in either order
    assert per_case["800_50"]["settle_ns"] == pytest.approx(120, abs=0.01)
    assert per_case["800_57"]["settle_ns"] == pytest.approx(150, abs=0.01)
    assert per_case["400_50"]["settle_ns"] == 0
    assert [(f["duty_lo"], f["duty_hi"]) for f in per_case.values()] == [
        (0, 0), (0, 0), (0, 0), (0, 0), (1, 0), (0, 1)]
    assert rows == [("flags_50", 0), ("flags_50", 0), ("flags_47_53", 0), ("flags_47_53", 0),
                    ("lo_set", 1), ("wrong_flag", 0), ("hi_set", 1), ("wrong_flag", 0)], log


def test_duty_settle_other_order(tmp_path):
    # duty_hi's edge at 90 ns before duty_lo's at 170 ns
    spec = duty_good(**{"800_50": (0.5, 0.9, duty_level(0, fall_at=170e-9),
                                   duty_level(0, fall_at=90e-9))})
    figs, log = run(tmp_path, duty_deck([duty_case(t, *spec[t]) for t in DUTY_TAGS]))
    per_case, _ = duty_split(figs)
    assert per_case["800_50"]["settle_ns"] == pytest.approx(170, abs=0.01), log


def test_duty_drift_and_ripple(tmp_path):
    # 0.5 V/us from 220 ns moves the window average by 20 mV, a 4 mV square from 290 ns
    spec = duty_good()
    cases = [duty_case(t, *spec[t], slope=(0.5e6 if t == "800_43" else 0.0),
                       ripple=(4e-3 if t == "800_57" else 0.0)) for t in DUTY_TAGS]
    figs, log = run(tmp_path, duty_deck(cases))
    per_case, _ = duty_split(figs)
    assert per_case["800_43"]["drift_mv"] == pytest.approx(20, abs=0.05), log
    assert per_case["800_57"]["ripple_mv"] == pytest.approx(4, abs=0.01)
    # the ripple's one high phase, 290 to 300 ns, lifts the last window by a quarter of 4 mV
    assert per_case["800_57"]["drift_mv"] == pytest.approx(1.0, abs=0.05)
    assert per_case["800_50"]["drift_mv"] == pytest.approx(0, abs=0.01)


def test_duty_flags_follow_their_nets(tmp_path):
    # a monitor whose flags are swapped sets duty_hi at 43% and duty_lo at 57%
    spec = duty_good(**{"800_43": (0.43, 1.03, duty_level(0), duty_level(VDD)),
                        "800_57": (0.57, 0.77, duty_level(VDD), duty_level(0))})
    figs, log = run(tmp_path, duty_deck([duty_case(t, *spec[t]) for t in DUTY_TAGS]))
    _, rows = duty_split(figs)
    assert rows == [("flags_50", 0), ("flags_50", 0), ("flags_47_53", 0), ("flags_47_53", 0),
                    ("lo_set", 0), ("wrong_flag", 1), ("hi_set", 0), ("wrong_flag", 1)], log


def test_duty_near_window_flags_each_case(tmp_path):
    # duty_lo set at 47%, then duty_hi set at 53%, each counts only in its own case
    for flagged, row in (("800_47", 0), ("800_53", 1)):
        lo, hi = duty_level(VDD * (1 - row)), duty_level(VDD * row)
        spec = duty_good(**{flagged: (int(flagged[-2:]) / 100, 0.9, lo, hi)})
        figs, log = run(tmp_path, duty_deck([duty_case(t, *spec[t]) for t in DUTY_TAGS]))
        _, rows = duty_split(figs)
        near = [v for name, v in rows if name == "flags_47_53"]
        assert near == [1 - row, row], log


def test_duty_flag_not_a_logic_level(tmp_path):
    # a flag at mid level, and one that chatters in the last 40 ns, read 0.5 and fail both rows
    chatter = pwl([(0, 0), (280e-9, 0), (280.1e-9, VDD), (281e-9, VDD), (281.1e-9, 0)])
    spec = duty_good(**{"400_50": (0.5, 0.9, duty_level(0), duty_level(0.9)),
                        "800_57": (0.57, 0.77, duty_level(0), chatter)})
    figs, log = run(tmp_path, duty_deck([duty_case(t, *spec[t]) for t in DUTY_TAGS]))
    per_case, rows = duty_split(figs)
    assert per_case["400_50"]["duty_hi"] == 0.5
    assert per_case["800_57"]["duty_hi"] == 0.5
    assert rows[1] == ("flags_50", 0.5) and rows[6] == ("hi_set", 0.5), log


def test_duty_stopped_clock_fails(tmp_path):
    spec = duty_good()
    cases = [duty_case(t, *spec[t], clock=("0" if t == "800_43" else None)) for t in DUTY_TAGS]
    figs, log = run(tmp_path, duty_deck(cases))
    per_case, rows = duty_split(figs)
    assert "duty bench: a measurement failed in case 800_43" in log
    assert per_case["800_43"] == {} and rows == [], log
    assert "duty bench: no row figures printed" in log


def test_duty_supply_sinking_fails(tmp_path):
    spec = duty_good()
    sink = "rm_800_50 vm_800_50 hs 1000\nvhs hs 0 3"
    cases = [duty_case(t, *spec[t], load=(sink if t == "800_50" else None)) for t in DUTY_TAGS]
    figs, log = run(tmp_path, duty_deck(cases))
    per_case, rows = duty_split(figs)
    assert per_case["800_50"] == {} and rows == [], log
    assert "duty bench: a measurement failed in case 800_50" in log


def test_duty_flag_slightly_below_ground_is_low(tmp_path):
    # a cold flag a millivolt under vss still reads low and the case is measured
    spec = duty_good(**{"800_50": (0.5, 0.9, duty_level(-1e-3), duty_level(-1e-3))})
    figs, log = run(tmp_path, duty_deck([duty_case(t, *spec[t]) for t in DUTY_TAGS]))
    per_case, rows = duty_split(figs)
    assert (per_case["800_50"]["duty_lo"], per_case["800_50"]["duty_hi"]) == (0, 0), log
    assert rows[0] == ("flags_50", 0)
