import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))

import jitter  # noqa: E402
import measure  # noqa: E402

F_REF = 200e6
KT4 = 4 * 1.380649e-23 * 300.15


# sensitivity read from edges

def ramp(t, at, vdd=1.8, edge=50e-12):
    """A rising edge crossing vdd/2 at `at`."""
    return np.clip((t - at) / edge + 0.5, 0, 1) * vdd


def test_isf_known_shift_read_back():
    t = np.arange(0, 20e-9, 1e-12)
    at = [3e-9, 8e-9, 13e-9]
    shift = [0.0, 1.5e-12, -0.4e-12]
    clean = np.maximum.reduce([ramp(t, a) * (t < a + 2e-9) for a in at])
    kicked = np.maximum.reduce([ramp(t, a + d) * (t < a + 2e-9) for a, d in zip(at, shift)])
    rc = measure.crossings(t, clean, 0.9, "rise")
    rk = measure.crossings(t, kicked, 0.9, "rise")
    d = jitter.edge_shifts(rc, rk, 100e-12)
    gamma = jitter.sensitivity(d, [1e-15] * 3)
    assert gamma[1] * 1e-3 == pytest.approx(1.5, rel=1e-3)     # ps per fC
    assert gamma[2] * 1e-3 == pytest.approx(-0.4, rel=1e-3)
    assert abs(gamma[0]) < 1e-3


def test_isf_swapped_runs_flip_the_sign():
    clean, kicked = [1e-9, 6e-9], [1e-9 + 2e-12, 6e-9]
    assert jitter.edge_shifts(clean, kicked, 1e-10)[0] > 0
    assert jitter.edge_shifts(kicked, clean, 1e-10)[0] < 0


def test_isf_missing_edge_or_large_shift_fails():
    with pytest.raises(ValueError):
        jitter.edge_shifts([1e-9, 6e-9], [1e-9], 1e-10)
    with pytest.raises(ValueError):
        jitter.edge_shifts([1e-9, 6e-9], [1e-9, 6.5e-9], 1e-10)
    with pytest.raises(ValueError):
        jitter.sensitivity([1e-12], [0.0])


def test_isf_integrals_triangle():
    # triangle of peak p and base w: integral of gamma^2 is p^2 w / 3, of gamma p w / 2
    w, p, sw, kf = 400e-12, 2e3, 1e-22, 3e-16
    tau = np.linspace(0, w, 401)
    g = p * (1 - np.abs(2 * tau / w - 1))
    white, flick = jitter.isf_integrals(tau, g, sw, kf)
    assert white == pytest.approx(p * p * w / 3 * sw / 2, rel=1e-3)
    assert flick == pytest.approx(p * w / 2 * math.sqrt(kf), rel=1e-3)
    # twice the density, twice the variance: a factor of 2 is caught
    assert jitter.isf_integrals(tau, g, 2 * sw, kf)[0] == pytest.approx(2 * white)


def test_isf_integrals_garbled():
    with pytest.raises(ValueError):
        jitter.isf_integrals([0, 1, 1], [1, 2, 3], 1.0, 1.0)
    with pytest.raises(ValueError):
        jitter.isf_integrals([0, 1, 2], [1, np.nan, 3], 1.0, 1.0)
    with pytest.raises(ValueError):
        jitter.isf_integrals([0, 1, 2], [1, 2, 3], -1.0, 1.0)


# spectra

def test_integrate_white_and_flicker():
    f = jitter.band_grid((10e3, 50e6), 400)
    s = 1e-30
    assert jitter.integrate(f, np.full_like(f, s)) == pytest.approx(s * (50e6 - 10e3), rel=0.01)
    k = 1e-26
    assert jitter.integrate(f, k / f) == pytest.approx(k * math.log(5000), rel=1e-9)


def test_integrate_garbled():
    f = jitter.band_grid()
    with pytest.raises(ValueError):
        jitter.integrate(f, -np.ones_like(f))
    with pytest.raises(ValueError):
        jitter.integrate(f[::-1], np.ones_like(f))
    with pytest.raises(ValueError):
        jitter.integrate(f, np.ones(3))


def test_white_edge_density():
    # sigma^2 spread over 0 to f_ref/2
    assert jitter.white_edge_density(1e-24, F_REF) * F_REF / 2 == pytest.approx(1e-24)
    with pytest.raises(ValueError):
        jitter.white_edge_density(-1.0, F_REF)


def test_fit_white_flicker_known():
    f = np.array(jitter.NOISE_FREQS)
    sw, fc = 2e-24, 3e6
    got = jitter.fit_white_flicker(f, sw * (1 + fc / f))
    assert got[0] == pytest.approx(sw, rel=1e-6)
    assert got[1] == pytest.approx(fc, rel=1e-6)


def test_fit_white_flicker_garbled():
    with pytest.raises(ValueError):
        jitter.fit_white_flicker([1e4], [1e-24])
    with pytest.raises(ValueError):
        jitter.fit_white_flicker([1e4, 1e5], [1e-24, -1e-24])
    with pytest.raises(ValueError):
        jitter.fit_white_flicker([1e4, 1e5], [1e-24, np.nan])


def test_bias_density_high_passed_at_dc():
    # the component at f itself is high-passed at every tap; images alias in at taps short of 8
    fq = np.logspace(3, 10, 50)
    s = np.full_like(fq, 1e-30)
    for k in (1, 4, 8):
        white, flick = jitter.bias_density(np.array([1e3]), 0.1, F_REF, k, fq, s, 0.0, images=0)
        assert white[0] < 1e-6 * 1e-30
    # tap 8 averages over a whole period, so the images cancel there too
    white, _ = jitter.bias_density(np.array([1e3]), 0.1, F_REF, 8, fq, s, 0.0, images=4)
    assert white[0] < 1e-6 * 1e-30
    white, _ = jitter.bias_density(np.array([1e3]), 0.1, F_REF, 1, fq, s, 0.0, images=4)
    assert white[0] == pytest.approx(8 / 64 * 1e-30, rel=1e-3)


def test_bias_density_averages_over_the_line():
    # a density only below f_ref/2, far above the loop's bandwidth: tap 8 holds the mean of
    # eight samples a period apart by T/8, |G_8(f_ref/4)|^2 = (sin(pi/4) / (8 sin(pi/32)))^2
    fq = np.logspace(3, 10, 701)
    s = np.where(fq < 1e8, 1e-30, 1e-60)
    white, _ = jitter.bias_density(np.array([F_REF / 4]), 1e-3, F_REF, 8, fq, s, 0.0)
    want = (math.sin(math.pi / 4) / (8 * math.sin(math.pi / 32))) ** 2 * 1e-30
    assert white[0] == pytest.approx(want, rel=0.01)
    # tap 0 holds none of it
    white0, _ = jitter.bias_density(np.array([F_REF / 4]), 1e-3, F_REF, 0, fq, s, 0.0)
    assert white0[0] < 1e-3 * want


def test_bias_density_flicker_part():
    fq = np.logspace(3, 10, 50)
    f = np.array([1e6])
    kf = 1e-24
    s = 1e-31 + kf / fq
    white, flick = jitter.bias_density(f, 1e-3, F_REF, 8, fq, s, kf, images=2)
    assert flick[0] > 0 and white[0] > 0
    with pytest.raises(ValueError):
        jitter.bias_density(f, 0.1, F_REF, 9, fq, s, kf)


def test_sampled_white():
    fq = np.logspace(3, 10, 400)
    s = np.where(fq < 1e9, 1e-20, 1e-40)
    got = jitter.sampled_white(fq, s, F_REF)
    assert got == pytest.approx(2 / F_REF * 1e-20 * (1e9 - 1e8), rel=0.03)
    with pytest.raises(ValueError):
        jitter.sampled_white(fq[:10], s[:10], F_REF)


# loop

def test_lowpass_and_highpass_ends():
    a = 0.08
    assert abs(jitter.lowpass(1e3, a, F_REF)) == pytest.approx(1.0, abs=1e-3)
    assert abs(jitter.highpass(1e3, a, F_REF)) < 1e-3
    far = F_REF / 2
    assert abs(jitter.highpass(far, a, F_REF)) == pytest.approx(2 / (2 - a))
    assert abs(jitter.highpass(far, a, F_REF)) == pytest.approx(1.0, abs=0.05)
    assert abs(jitter.lowpass(far, a, F_REF)) < 0.05


def test_lowpass_half_power_at_the_model_bandwidth():
    a = 0.1
    c = 1 - a * a / (2 * (1 - a))
    f3 = F_REF * math.acos(c) / (2 * math.pi)
    assert abs(jitter.lowpass(f3, a, F_REF)) ** 2 == pytest.approx(0.5, rel=1e-6)


def test_lowpass_bad_gain():
    with pytest.raises(ValueError):
        jitter.lowpass(1e6, 0.0, F_REF)
    with pytest.raises(ValueError):
        jitter.lowpass(1e6, 2.5, F_REF)


def test_tap_transfers():
    f = np.array([1e3, F_REF / 2])
    a = 0.1
    t8 = jitter.tap_transfers(f, a, F_REF, 8)
    # tap 8 takes every stage through the high-pass: nothing at DC
    assert sum(t8["stage"])[0] < 1e-6
    assert t8["bias"][0] < 1e-6
    # tap 0 takes no stage, the receiver straight
    t0 = jitter.tap_transfers(f, a, F_REF, 0)
    assert sum(t0["stage"]) == pytest.approx([0, 0])
    assert t0["common"] == pytest.approx([1, 1])
    # tap 4 at DC: four stages each (1 - 1/2)^2 and four (1/2)^2
    t4 = jitter.tap_transfers(f, a, F_REF, 4)
    assert sum(t4["stage"])[0] == pytest.approx(2.0, rel=1e-3)
    # the pump's charge reaches tap 8 as 1/alpha at DC
    assert t8["pump"][0] == pytest.approx(1 / a ** 2, rel=1e-3)
    with pytest.raises(ValueError):
        jitter.tap_transfers(f, a, F_REF, 9)


def test_jitter_figures_receiver_only():
    f = jitter.band_grid()
    s = 1e-30
    zero = np.zeros_like(f)
    figs, per_edge = jitter.jitter_figures(f, 0.1, F_REF, [], lambda k: (zero, zero), (0.0, 0.0),
                                           (np.full_like(f, s), zero), [])
    want = math.sqrt(s * (50e6 - 10e3))
    assert figs["rj_rx"] == pytest.approx(want, rel=0.05)
    assert figs["rj_rms"] == pytest.approx(figs["rj_rx"])
    assert figs["rj_line"] == 0


def test_jitter_figures_comb_edge_share():
    f = jitter.band_grid()
    zero = np.zeros_like(f)
    src = jitter.Source("g", "comb", "comb", 1e-26, 0.0, (0, 2, 4, 6))
    figs, per_edge = jitter.jitter_figures(f, 0.1, F_REF, [], lambda k: (zero, zero), (0.0, 0.0),
                                           (zero, zero), [src])
    edge = math.sqrt(2e-26 / F_REF * (50e6 - 10e3))
    assert per_edge[0] == pytest.approx(edge, rel=0.01)
    assert per_edge[1] == 0
    # four of the eight edges carry it
    assert figs["rj_comb"] == pytest.approx(edge / math.sqrt(2), rel=0.01)


def test_unknown_line_path_fails():
    f = jitter.band_grid()
    zero = np.zeros_like(f)
    with pytest.raises(ValueError):
        jitter.jitter_figures(f, 0.1, F_REF, [jitter.Source("a", "line", "nowhere", 1, 0)],
                              lambda k: (zero, zero), (0.0, 0.0), (zero, zero), [])


# schedule and decks

def test_kick_charge():
    amp = 40e-6
    text = jitter.kick_pwl([1e-9], [amp])
    vals = [float(x) for x in text[4:-1].split()]
    t, i = np.array(vals[0::2]), np.array(vals[1::2])
    q = float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))
    assert q == pytest.approx(jitter.pulse_charge(amp), rel=1e-9)
    with pytest.raises(ValueError):
        jitter.kick_pwl([1e-9, 1.01e-9], [amp, amp])


def test_phase_grid():
    ph = jitter.phase_grid([(None, 1e-9, 1.4e-9)], (0.0, 5e-9), total=24, sparse=8)
    ph = np.array(ph)
    assert len(ph) == 24 and np.all(np.diff(ph) > 0)
    # the window reaches a transition's width ahead and half of it after, with 50 ps margins
    assert np.sum((ph > 0.55e-9) & (ph < 1.65e-9)) == 16
    with pytest.raises(ValueError):
        jitter.phase_grid([], (0.0, 5e-9))


def test_driving_devices():
    body = [["X1", "x", "in", "a", "vdd", "sky130_fd_pr__pfet_01v8", "w=2"],
            ["X2", "a", "vbp", "vdd", "vdd", "sky130_fd_pr__pfet_01v8", "w=10"],
            ["X3", "out", "x", "vdd", "vdd", "sky130_fd_pr__pfet_01v8", "w=8"],
            ["X4", "x", "sel", "k0", "vdd", "sky130_fd_pr__pfet_01v8", "w=0.42"],
            ["X5", "x", "k0", "sky130_fd_pr__cap_mim_m3_1", "w=2"]]
    got = [w[0] for w in jitter.driving_devices(body, {"x", "a"})]
    assert got == ["X1", "X2"]
    with pytest.raises(jitter.BenchError):
        jitter.driving_devices(body, {"nowhere"})


def test_add_ports_and_missing_cell():
    text = ".subckt c a b\n+ d\nR1 a b 1\n.ends\n"
    out = jitter.add_ports(text, "c", ["p[0]"])
    assert ".subckt c a b\n+ d p[0]\n" in out
    assert jitter.subckt_ports(out, "c") == ["a", "b", "d", "p[0]"]
    with pytest.raises(jitter.BenchError):
        jitter.add_ports(text, "nokit", ["p"])


def test_echoed_missing_or_garbled():
    assert jitter.echoed("idc0 = 1.5e-06\n", "idc0") == 1.5e-6
    with pytest.raises(jitter.BenchError):
        jitter.echoed("", "idc0")
    with pytest.raises(jitter.BenchError):
        jitter.echoed("idc0 = nan\n", "idc0")


def test_read_noise_missing(tmp_path):
    with pytest.raises(jitter.BenchError):
        jitter.read_noise(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("1e3 1e-12\n1e4 0\n1e5 1e-12\n1e6 1e-12\n")
    with pytest.raises(jitter.BenchError):
        jitter.read_noise(bad)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bias_point_deck_resistor(tmp_path):
    """A 1 kohm resistor held at 1 V: -1 mA into the node and 4kT/R of current noise."""
    header = tmp_path / "header.spice"
    header.write_text("* none\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt res a b\nR1 a b 1k\n.ends\n")
    inst = ["xr", "n1", "vss", "res"]
    deck = jitter.points_deck(header, cells, [("pt_r", inst, "n1", 1.0, {}, (), True)], [])
    (tmp_path / "points.spice").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "points.spice"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0
    assert jitter.echoed(run.stdout, "idc0") == pytest.approx(-1e-3, rel=1e-6)
    f, s = jitter.read_noise(tmp_path / "pt_r_noise.txt")
    assert s[0] == pytest.approx(KT4 / 1e3, rel=1e-3)


# direct check and picture

import jitter_check  # noqa: E402

sys.path.insert(0, str(BENCH.parent / "tools"))
import jitter_png  # noqa: E402


def test_noise_sigma():
    # one-sided density S held ts a sample: sigma^2 ts = S / 2
    assert jitter_check.noise_sigma(2e-23, 25e-12) == pytest.approx(math.sqrt(2e-23 / 50e-12))
    with pytest.raises(ValueError):
        jitter_check.noise_sigma(0.0, 25e-12)


def test_scaled_kicks_doubles_currents_only():
    deck = "x\nIk_a vss n1 pwl(0 0 1e-9 0 1.005e-9 3e-05)\nR1 a b 1\n"
    out = jitter_check.scaled_kicks(deck, 2.0)
    vals = out.split("pwl(")[1].split(")")[0].split()
    assert [float(v) for v in vals[0::2]] == [0, 1e-9, 1.005e-9]
    assert [float(v) for v in vals[1::2]] == [0, 0, 6e-05]
    with pytest.raises(jitter.BenchError):
        jitter_check.scaled_kicks("R1 a b 1\n", 2.0)


def test_linearity_ratios():
    g1 = np.array([0.0, 1.0, -3.0, 0.5])
    peak, white = jitter_check.ratios(g1, 1.1 * g1)
    assert peak == pytest.approx(1.1) and white == pytest.approx(1.21)


def test_phase_noise_of_a_known_timing_density():
    st = 2e-24 / (2 * math.pi * 800e6) ** 2
    assert jitter_png.phase_noise_dbc([st])[0] == pytest.approx(-240.0)


def test_worst_corner_either_order():
    a = {"corner": "ss", "figures": {"rj_rms": 1.2e-12}}
    b = {"corner": "ff", "figures": {"rj_rms": 2.8e-12}}
    assert jitter_png.worst_corner([a, b])["corner"] == "ff"
    assert jitter_png.worst_corner([b, a])["corner"] == "ff"
    with pytest.raises(ValueError):
        jitter_png.worst_corner([])
