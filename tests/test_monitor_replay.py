import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import monitor_replay as replay

VDD = 1.8


def square(t, period, high_first=False):
    phase = (t % period) < period / 2
    return numpy.where(phase == high_first, VDD, 0.0)


def test_levels_known_edges():
    t = numpy.linspace(0.0, 10e-9, 10001)
    changes = replay.levels(t, square(t, 4e-9), VDD / 2)
    assert changes[0] == (0.0, 0)
    times = numpy.array([at for at, _ in changes[1:]])
    assert numpy.allclose(times, [2e-9, 4e-9, 6e-9, 8e-9], atol=2e-12)
    assert [level for _, level in changes[1:]] == [1, 0, 1, 0]


def test_levels_start_high():
    t = numpy.linspace(0.0, 10e-9, 10001)
    changes = replay.levels(t, square(t, 4e-9, high_first=True), VDD / 2)
    assert changes[0][1] == 1 and changes[1][1] == 0


def test_levels_garbled_fails():
    t = numpy.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError):
        replay.levels(t, numpy.full(10, 0.0), VDD / 2)
    v = numpy.zeros(11)
    v[3] = numpy.nan
    with pytest.raises(ValueError):
        replay.levels(t, v, VDD / 2)


def test_edge_lines_in_time_order_with_reset():
    clocks = {"clk_ring": [(0.0, 0), (20e-9, 1)], "ref_clk": [(0.0, 1), (2.5e-9, 0)],
              "presc_clk": [(0.0, 0), (5e-9, 1)]}
    lines = replay.edge_lines(clocks, 3e-9)
    times = [int(line.split()[0]) for line in lines]
    assert times == sorted(times)
    assert "2000 1 0" in lines and "3000 1 1" in lines
    assert "2500 2 0" in lines and "20000 0 1" in lines


def test_edge_lines_missing_clock_or_early_release_fails():
    with pytest.raises(replay.ReplayError):
        replay.edge_lines({"clk_ring": [(0.0, 0)], "ref_clk": [(0.0, 0)]}, 3e-9)
    clocks = {"clk_ring": [(0.0, 0)], "ref_clk": [(0.0, 0)], "presc_clk": [(0.0, 0)]}
    with pytest.raises(replay.ReplayError):
        replay.edge_lines(clocks, 0.5e-9)
    with pytest.raises(replay.ReplayError):
        replay.edge_lines({**clocks, "rst_n": [(0.0, 1)]}, 3e-9)


def test_parse_keeps_counts_after_release():
    text = "held 900 0 00000000\nheld 250000 1 00010000\nring 300000 1 00010000\nreplay end 400000\n"
    assert replay.parse(text, 1e-9) == {"held": [16], "ring": [16]}


@pytest.mark.parametrize("text", [
    "held 250000 1 0001x000\nreplay end 400000\n",
    "held 250000 1 00010000\n",
    "held 250000 1 00010000\ngarbage\nreplay end 400000\n",
    "replay error unparsed line after 12 ps\n",
])
def test_parse_garbled_fails(text):
    with pytest.raises(replay.ReplayError):
        replay.parse(text, 1e-9)


def test_replay_rejects_a_garbled_edge_file(tmp_path):
    program = replay.compile_replay(tmp_path)
    edges = tmp_path / "edges.txt"
    edges.write_text("0 0 0\n100 2 1\nnot an edge\n")
    import subprocess
    run = subprocess.run(["vvp", "-n", str(program), f"+edges={edges}"], capture_output=True,
                         text=True)
    with pytest.raises(replay.ReplayError):
        replay.parse(run.stdout, 0.0)


def test_replay_counts_from_waves(tmp_path):
    t = numpy.arange(0.0, 420e-9, 5e-12)
    waves = {"ref_clk": square(t, 5e-9), "presc_clk": square(t + 1.3e-9, 10e-9),
             "clk_ring": square(t + 7e-9, 40e-9)}
    counts = replay.replay(t, waves, VDD, 170e-9, tmp_path)
    assert counts["held"][0] == 16
