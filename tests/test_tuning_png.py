import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import line  # noqa: E402
import tuning_png  # noqa: E402

VDD = 1.8


# frequency from the line delay

def test_output_is_four_times_the_reference_the_line_spans():
    assert tuning_png.output_mhz(5e-9) == pytest.approx(800.0)
    assert tuning_png.output_mhz(10e-9) == pytest.approx(400.0)


def test_output_agrees_with_the_line_bench():
    for delay in (3.7475e-9, 7.4213e-9, 19.8304e-9):
        bench = line.output_mhz(line.stage_delay(delay))
        assert tuning_png.output_mhz(delay) == pytest.approx(bench, rel=1e-12)


@pytest.mark.parametrize("delay", [0.0, -5e-9])
def test_output_of_no_delay_fails(delay):
    with pytest.raises(ValueError):
        tuning_png.output_mhz(delay)


# line_edges.txt

def edge_rows(points=(0.6, 0.684, 0.9, 1.2), bands=range(8)):
    """Measured rows with the line 1 ns longer a band and shorter at higher vctl, and an
    unmeasured warm-up row ahead of each band."""
    rows, t = [], 0.0
    for vctl in points:
        for band in bands:
            delay = (2.0 + band) * 1.2 / vctl
            rows.append(f"{band} p {vctl:.4f} {t:.3f} 0 {delay + 0.3:.4f}")
            rows.append(f"{band} p {vctl:.4f} {t + 5:.3f} 1 {delay:.4f}")
            t += 10
    return "\n".join(rows) + "\n"


def test_read_edges_keeps_measured_rows(tmp_path):
    path = tmp_path / "line_edges.txt"
    path.write_text("0 lo 0.6000 43.750 1 7.4213\n0 lo 0.6000 35.850 0 7.4099\n"
                    "0 hi 1.2000 229.870 1 3.7475\n7 0.38 0.6840 907.644 1 15.4955\n")
    edges = tuning_png.read_edges(path)
    assert set(edges) == {0, 7}
    assert edges[0] == [(0.6, pytest.approx(7.4213e-9)), (1.2, pytest.approx(3.7475e-9))]
    assert edges[7] == [(0.684, pytest.approx(15.4955e-9))]


@pytest.mark.parametrize("row", [
    "0 lo 0.6000 43.750 1",               # a field short
    "0 lo 0.6000 43.750 1 7.42 9",        # a field over
    "0 lo 0.6000 43.750 1 x7.42",         # garbled delay
    "0 lo 0.6000 43.750 1 -7.42",         # negative delay
    "8 lo 0.6000 43.750 1 7.42",          # no band 8
    "0 lo 0.6000 43.750 2 7.42",          # measured flag
    "0 lo vctl 43.750 1 7.42",            # garbled vctl
])
def test_read_edges_garbled_row_fails(tmp_path, row):
    path = tmp_path / "line_edges.txt"
    path.write_text("0 hi 1.2000 229.870 1 3.7475\n" + row + "\n")
    with pytest.raises(ValueError):
        tuning_png.read_edges(path)


def test_read_edges_point_measured_twice_fails(tmp_path):
    path = tmp_path / "line_edges.txt"
    path.write_text("0 lo 0.6000 43.750 1 7.4213\n0 lo 0.6000 53.750 1 7.4300\n")
    with pytest.raises(ValueError):
        tuning_png.read_edges(path)


def test_tuning_curves_rise_with_vctl(tmp_path):
    path = tmp_path / "line_edges.txt"
    path.write_text(edge_rows(points=(1.2, 0.6, 0.9, 0.684)))
    curves = tuning_png.tuning_curves(tuning_png.read_edges(path))
    assert sorted(curves) == list(range(8))
    assert [v for v, _ in curves[3]] == [0.6, 0.684, 0.9, 1.2]
    # band 3 at 0.6 V: 5 * 1.2 / 0.6 = 10 ns, 400 MHz; at 1.2 V 5 ns, 800 MHz
    assert curves[3][0][1] == pytest.approx(400.0)
    assert curves[3][-1][1] == pytest.approx(800.0)
    assert tuning_png.spans(curves, VDD, (1 / 3, 2 / 3))[3] == (pytest.approx(400.0),
                                                               pytest.approx(800.0))


def test_window_ends_alone_are_no_curve(tmp_path):
    path = tmp_path / "line_edges.txt"
    path.write_text(edge_rows(points=(0.6, 1.2)))
    with pytest.raises(ValueError, match="range run"):
        tuning_png.tuning_curves(tuning_png.read_edges(path))


def test_missing_band_fails(tmp_path):
    path = tmp_path / "line_edges.txt"
    path.write_text(edge_rows(bands=range(7)))
    with pytest.raises(ValueError, match="bands"):
        tuning_png.tuning_curves(tuning_png.read_edges(path))


def test_span_at_an_unmeasured_vctl_fails():
    with pytest.raises(ValueError):
        tuning_png.at_vctl([(0.6, 400.0), (1.2, 800.0)], 0.9)


def test_read_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.lib x tt\n.param vdd=1.71\n")
    assert tuning_png.read_vdd(header) == 1.71
    header.write_text("* corner\n.lib x tt\n")
    with pytest.raises(ValueError):
        tuning_png.read_vdd(header)


# whole generator

def build_tree(root, corners=tuning_png.CORNERS):
    for corner, vdd in zip(corners, (1.8, 1.71, 1.89)):
        folder = root / tuning_png.RUN_FOLDER / corner
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(f".param vdd={vdd}\n")
        points = [vdd / 3, 0.38 * vdd, 0.43 * vdd, 0.5 * vdd, 0.58 * vdd, 2 * vdd / 3]
        (folder / "line_edges.txt").write_text(edge_rows(points=points))


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_draws_a_small_png(tmp_path, capsys):
    build_tree(tmp_path / "build")
    out = tmp_path / "tuning.png"
    assert tuning_png.main([str(out), str(tmp_path / "build"), "--run", "run X"]) == 0
    assert png_size(out) == (tuning_png.W, tuning_png.H)
    assert out.stat().st_size < 100_000
    assert "tt: b0" in capsys.readouterr().out


def test_missing_corner_fails(tmp_path):
    build_tree(tmp_path / "build", corners=("tt", "ss"))
    out = tmp_path / "tuning.png"
    assert tuning_png.main([str(out), str(tmp_path / "build")]) == 1
    assert not out.exists()


def test_usage_without_a_tree():
    assert tuning_png.main(["out.png"]) == 2
