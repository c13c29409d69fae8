import struct
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import lock_png  # noqa: E402
import loop  # noqa: E402

VDD = 1.8


# the logic's events from the deck

def test_events_of_the_bench_preset_start():
    start = loop.preset_start(0)
    marks = lock_png.events(loop.controls(start, VDD))
    assert marks == {"arm": pytest.approx(start.arm_ns), "clear": pytest.approx(start.clear_ns),
                     "sel": pytest.approx(start.sel_ns)}


def test_toggles_are_edge_midpoints():
    deck = "varm arm_src 0 pwl(0.0000n 0 14.9500n 0 15.0500n 1.8)\n"
    assert lock_png.pwl_toggles(deck, "varm") == [pytest.approx(15.0)]
    deck = "vsclr sclr_src 0 pwl(0n 1.8 9.9n 1.8 10.1n 0 39.9n 0 40.1n 1.8 59.9n 1.8 60.1n 0)\n"
    assert lock_png.pwl_toggles(deck, "vsclr") == [pytest.approx(t) for t in (10, 40, 60)]


def test_events_out_of_order_fail():
    start = loop.Start(0, loop.PRESET, 15, 250, 270, 330)
    deck = loop.controls(start, VDD).replace(
        "vsel sel_src 0 pwl(0.0000n 1.8 269.9500n 1.8 270.0500n 0)",
        "vsel sel_src 0 pwl(0.0000n 1.8 9.9500n 1.8 10.0500n 0)")
    assert "10.0500n" in deck
    with pytest.raises(ValueError):
        lock_png.events(deck)


@pytest.mark.parametrize("deck", [
    "",                                                     # no sources
    "varm arm_src 0 pwl(0n 0 14.95n 0 15.05n)\n",           # odd pwl list
    "varm arm_src 0 pwl(0n 0 14.95n 0 1x.05n 1.8)\n",       # garbled time
    "varm arm_src 0 pwl(0n 0 14.95n 0 13.05n 1.8)\n",       # time runs back
])
def test_garbled_source_fails(deck):
    with pytest.raises(ValueError):
        lock_png.pwl_toggles(deck, "varm")


# the bench's per-cycle record

def record(errors_ps, step_from=None, period_ns=5.0, first_ns=7.0):
    n = len(errors_ps)
    t = first_ns + period_ns * numpy.arange(n)
    after = numpy.zeros(n) if step_from is None else (numpy.arange(n) >= step_from)
    return numpy.column_stack([numpy.arange(n), t, errors_ps, numpy.linspace(1.8, 0.8, n), after])


def write(path, rows, corner="tt", band=0):
    loop.write_record(path, rows, "loop", corner, 200, loop.preset_start(band), 331.25e-9)


def test_read_cycles_round_trip(tmp_path):
    path = tmp_path / "loop_cycles.csv"
    write(path, record([-900.0, -300.0, -40.0, 12.5, -120.0, 30.0], step_from=4), "ss", 1)
    header, cycles = lock_png.read_cycles(path)
    assert header == {"corner": "ss", "f_mhz": 200.0, "start": "preset", "band": 1,
                      "step_ps": loop.STEP_PS, "step_ns": pytest.approx(331.25)}
    assert list(cycles["e_ps"]) == [-900.0, -300.0, -40.0, 12.5, -120.0, 30.0]
    assert list(cycles["after"]) == [False] * 4 + [True] * 2
    assert cycles["t_ns"][1] - cycles["t_ns"][0] == pytest.approx(5.0)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("ps later from", "ps from"),            # header
    lambda text: text.replace("after_step", "after"),                 # columns
    lambda text: text + "6,37.0000,1.00,0.80000\n",                   # short row
    lambda text: text.replace("-300.00", "nan"),                      # not finite
    lambda text: text.replace("-300.00", "-3O0.00"),                  # garbled
    lambda text: text.replace("\n1,12.0000", "\n2,12.0000"),          # cycle skipped
    lambda text: text.replace(",1\n", ",0\n").replace("2,17.0000,-40.00,1.40000,0",
                                                      "2,17.0000,-40.00,1.40000,1"),
])
def test_garbled_record_fails(tmp_path, garble):
    path = tmp_path / "loop_cycles.csv"
    write(path, record([-900.0, -300.0, -40.0, 12.5, -120.0, 30.0], step_from=4))
    text = path.read_text()
    garbled = garble(text)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(ValueError):
        lock_png.read_cycles(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        lock_png.read_cycles(tmp_path / "loop_cycles.csv")


# cycles from arming to within the tolerance

# t = 7, 12, 17 ... ns, 5 ns a cycle
ERRORS = [-1400, -200, -60, 40, -55, 30, 10, 5, -120, 30]
STEP_FROM = 8


def lock_of(errors, tolerance=50.0, arm_ns=0.0):
    rows = record(errors, step_from=STEP_FROM)
    return lock_png.lock_cycle(rows[:, 1], rows[:, 2], arm_ns, 5.0, rows[:, 4] == 0, tolerance)


def test_lock_cycle_known_answer():
    # the last cycle outside 50 ps before the step is -55 ps at 27 ns, the fifth counted
    assert lock_of(ERRORS) == (5, pytest.approx(32.0))


def test_lock_cycle_tolerance_is_not_halved_or_doubled():
    assert lock_of(ERRORS, tolerance=25.0) == (6, pytest.approx(37.0))
    assert lock_of(ERRORS, tolerance=100.0) == (2, pytest.approx(17.0))


def test_lock_cycle_sign_does_not_matter():
    assert lock_of([-e for e in ERRORS]) == lock_of(ERRORS)


def test_lock_cycle_ignores_the_step():
    # the -120 ps after the step is no excursion of the acquisition
    assert lock_of(ERRORS)[0] == lock_of(ERRORS[:STEP_FROM] + [0, 0])[0]


def test_lock_cycle_counts_from_a_period_after_arming():
    # arming at 2.5 ns leaves out the cycle at 7 ns, less than a period after it
    assert lock_of(ERRORS, arm_ns=2.5) == (4, pytest.approx(32.0))
    assert lock_of(ERRORS, arm_ns=10.0) == (3, pytest.approx(32.0))


def test_lock_cycle_agrees_with_the_loop_bench():
    rows = record(ERRORS, step_from=STEP_FROM)
    span = (rows[:, 1] > 7.5) & (rows[:, 4] == 0)
    expected = loop.settled_from(rows[span, 2] * 1e-12, 50e-12)
    assert lock_of(ERRORS, arm_ns=2.5)[0] == expected == 4


def test_lock_cycle_never_within_fails():
    with pytest.raises(ValueError):
        lock_of([-1400, -200, -60, -60, -60, -60, -60, -60, -120, 30])


# vctl envelope

def test_envelope_known_answer():
    t = numpy.linspace(0.0, 10.0, 101)
    v = numpy.where(numpy.arange(101) % 10 == 5, -1.0, t)
    centres, lo, hi = lock_png.envelope(t, v, 0.0, 10.0, 5)
    assert list(centres) == pytest.approx([1, 3, 5, 7, 9])
    assert list(lo) == [-1.0] * 5
    assert list(hi) == pytest.approx([1.9, 3.9, 5.9, 7.9, 10.0])


def test_envelope_without_samples_fails():
    with pytest.raises(ValueError):
        lock_png.envelope([0.0, 1.0], [0.0, 1.0], 5.0, 6.0, 10)


# whole generator

def build_run(folder, corner, band=0):
    folder.mkdir(parents=True)
    start = loop.preset_start(band)
    (folder / "loop.spice").write_text("loop\n" + loop.controls(start, VDD) + "\n.end\n")
    n = 100
    errors = list(-1300 * numpy.exp(-numpy.arange(66) / 8.0) + 15) + [-105] + [15] * (n - 67)
    rows = record(errors, step_from=66)
    write(folder / "loop_cycles.csv", rows, corner, band)
    t = numpy.linspace(0, 520e-9, 5201)
    vctl = 0.8 + 1.0 * numpy.exp(-t / 40e-9)
    with open(folder / "loop.txt", "w") as f:
        f.write(" time v(xtop.tap_p0) v(vctl)\n")
        for a, b in zip(t, vctl):
            f.write(f" {a:.10e} {0.0:.10e} {b:.10e}\n")


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_draws_a_small_png(tmp_path, capsys):
    for corner in lock_png.CORNERS:
        build_run(tmp_path / "build" / lock_png.RUN_FOLDER / corner, corner)
    out = tmp_path / "lock.png"
    assert lock_png.main([str(out), str(tmp_path / "build"), "--run", "run X"]) == 0
    assert png_size(out) == (lock_png.W, lock_png.H)
    assert out.stat().st_size < 100_000
    assert "tt: within 50 ps" in capsys.readouterr().out


def test_one_corner_when_named(tmp_path):
    build_run(tmp_path / "build" / lock_png.RUN_FOLDER / "tt", "tt")
    out = tmp_path / "lock.png"
    assert lock_png.main([str(out), str(tmp_path / "build"), "--corners", "tt"]) == 0
    assert lock_png.main([str(out), str(tmp_path / "build")]) == 1


def test_run_of_another_corner_fails(tmp_path):
    build_run(tmp_path / "build" / lock_png.RUN_FOLDER / "tt", "ss")
    assert lock_png.main([str(tmp_path / "lock.png"), str(tmp_path / "build"),
                          "--corners", "tt"]) == 1


def test_missing_wrdata_fails(tmp_path):
    folder = tmp_path / "build" / lock_png.RUN_FOLDER / "tt"
    build_run(folder, "tt")
    (folder / "loop.txt").unlink()
    out = tmp_path / "lock.png"
    assert lock_png.main([str(out), str(tmp_path / "build"), "--corners", "tt"]) == 1
    assert not out.exists()


def test_wrdata_without_vctl_fails(tmp_path):
    folder = tmp_path / "build" / lock_png.RUN_FOLDER / "tt"
    build_run(folder, "tt")
    text = (folder / "loop.txt").read_text().replace("v(vctl)", "v(ctl)")
    (folder / "loop.txt").write_text(text)
    assert lock_png.main([str(tmp_path / "lock.png"), str(tmp_path / "build"),
                          "--corners", "tt"]) == 1


def test_unknown_corner_is_a_usage_error(tmp_path):
    assert lock_png.main([str(tmp_path / "lock.png"), str(tmp_path), "--corners", "nokit"]) == 2
