"""Generates doc/jitter_sources.png: the phase noise at 800 MHz by source from the jitter bench.

    python3 tools/jitter_png.py OUT.png RUN_FOLDER [RUN_FOLDER ...]

Each folder is a jitter bench run (its jitter.json). The picture is drawn for the folder of
the largest rj_rms_ps, the worst corner, from the mean over the eight 800 MHz edges of each
source's timing density S_t: L(f) = 10 log10((2 pi 800 MHz)^2 S_t(f) / 2) dBc/Hz. It is an
estimate from device noise and simulated sensitivities. The PNG is written with zlib alone,
since the project's Python has no plotting package.
"""

import json
import math
import struct
import sys
import zlib
from pathlib import Path

import numpy

F_OUT = 800e6
W, H = 640, 400
LEFT, RIGHT, TOP, BOTTOM = 70, 150, 30, 50
COLOURS = {"line": (200, 40, 40), "bias": (40, 120, 200), "pump": (40, 160, 60),
           "rx": (160, 80, 200), "comb": (230, 140, 20), "total": (0, 0, 0)}

# 5x7 glyphs, rows top to bottom, bit 4 the left column
FONT = {
    "0": "0E 11 13 15 19 11 0E", "1": "04 0C 04 04 04 04 0E", "2": "0E 11 01 02 04 08 1F",
    "3": "1F 02 04 02 01 11 0E", "4": "02 06 0A 12 1F 02 02", "5": "1F 10 1E 01 01 11 0E",
    "6": "06 08 10 1E 11 11 0E", "7": "1F 01 02 04 08 08 08", "8": "0E 11 11 0E 11 11 0E",
    "9": "0E 11 11 0F 01 02 0C", "-": "00 00 00 1F 00 00 00", " ": "00 00 00 00 00 00 00",
    ".": "00 00 00 00 00 0C 0C", "/": "01 01 02 04 08 10 10", "(": "02 04 08 08 08 04 02",
    ")": "08 04 02 02 02 04 08", "=": "00 00 1F 00 1F 00 00", ",": "00 00 00 00 0C 04 08",
    "a": "00 00 0E 01 0F 11 0F", "b": "10 10 16 19 11 11 1E", "c": "00 00 0E 10 10 11 0E",
    "d": "01 01 0D 13 11 11 0F", "e": "00 00 0E 11 1F 10 0E", "f": "06 09 08 1C 08 08 08",
    "g": "00 0F 11 11 0F 01 0E", "h": "10 10 16 19 11 11 11", "i": "04 00 0C 04 04 04 0E",
    "j": "02 00 06 02 02 12 0C", "k": "10 10 12 14 18 14 12", "l": "0C 04 04 04 04 04 0E",
    "m": "00 00 1A 15 15 11 11", "n": "00 00 16 19 11 11 11", "o": "00 00 0E 11 11 11 0E",
    "p": "00 00 1E 11 1E 10 10", "q": "00 00 0D 13 0F 01 01", "r": "00 00 16 19 10 10 10",
    "s": "00 00 0E 10 0E 01 1E", "t": "08 08 1C 08 08 09 06", "u": "00 00 11 11 11 13 0D",
    "v": "00 00 11 11 11 0A 04", "w": "00 00 11 11 15 15 0A", "x": "00 00 11 0A 04 0A 11",
    "y": "00 00 11 11 0F 01 0E", "z": "00 00 1F 02 04 08 1F", "H": "11 11 11 1F 11 11 11",
    "M": "11 1B 15 15 11 11 11", "L": "10 10 10 10 10 10 1F", "k ": "", "B": "1E 11 11 1E 11 11 1E",
    "c ": "", "T": "1F 04 04 04 04 04 04", "S": "0F 10 10 0E 01 01 1E", "R": "1E 11 11 1E 14 12 11",
    "D": "1C 12 11 11 11 12 1C", "P": "1E 11 11 1E 10 10 10", "G": "0E 11 10 17 11 11 0F",
}


def text(img, x, y, s, colour=(0, 0, 0)):
    for ch in s:
        glyph = FONT.get(ch)
        if glyph:
            for r, row in enumerate(glyph.split()):
                bits = int(row, 16)
                for c in range(5):
                    if bits >> (4 - c) & 1:
                        img[y + r, x + c] = colour
        x += 6


def line(img, x0, y0, x1, y1, colour, width=1):
    n = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
    xs = numpy.linspace(x0, x1, n).round().astype(int)
    ys = numpy.linspace(y0, y1, n).round().astype(int)
    for d in range(-(width // 2), width - width // 2):
        ok = (ys + d >= 0) & (ys + d < H) & (xs >= 0) & (xs < W)
        img[ys[ok] + d, xs[ok]] = colour


def write_png(path, img):
    raw = b"".join(b"\x00" + bytes(row) for row in img.astype(numpy.uint8).reshape(H, W * 3))
    def chunk(kind, data):
        crc = struct.pack(">I", zlib.crc32(kind + data))
        return struct.pack(">I", len(data)) + kind + data + crc
    png = (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", W, H, 8, 2, 0, 0, 0))
           + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))
    Path(path).write_bytes(png)


def phase_noise_dbc(st):
    ssb = (2 * math.pi * F_OUT) ** 2 * numpy.asarray(st) / 2
    return 10 * numpy.log10(numpy.maximum(ssb, 1e-30))


def draw(result, out):
    spec = result["spectrum"]
    f = numpy.array(spec["f"])
    curves = {g: phase_noise_dbc(spec[g]) for g in ("line", "bias", "pump", "rx", "comb")}
    curves["total"] = phase_noise_dbc(sum(numpy.array(spec[g]) for g in ("line", "bias", "pump",
                                                                          "rx", "comb")))
    top = 10 * math.ceil(max(c.max() for c in curves.values()) / 10)
    bottom = top - 80
    img = numpy.full((H, W, 3), 255, numpy.uint8)
    x0, x1, y0, y1 = LEFT, W - RIGHT, TOP, H - BOTTOM
    lf0, lf1 = math.log10(f[0]), math.log10(f[-1])

    def X(v):
        return x0 + (math.log10(v) - lf0) / (lf1 - lf0) * (x1 - x0)

    def Y(db):
        return y1 - (min(max(db, bottom), top) - bottom) / (top - bottom) * (y1 - y0)

    for dec in range(math.ceil(lf0), math.floor(lf1) + 1):
        x = X(10 ** dec)
        line(img, x, y0, x, y1, (220, 220, 220))
        label = {4: "10k", 5: "100k", 6: "1M", 7: "10M", 8: "100M"}.get(dec, "")
        text(img, int(x) - 3 * len(label), y1 + 6, label)
    for db in range(bottom, top + 1, 10):
        y = Y(db)
        line(img, x0, y, x1, y, (220, 220, 220))
        text(img, x0 - 6 * len(str(db)) - 4, int(y) - 3, str(db))
    line(img, x0, y0, x0, y1, (0, 0, 0))
    line(img, x0, y1, x1, y1, (0, 0, 0))
    for g, c in curves.items():
        pts = [(X(a), Y(b)) for a, b in zip(f, c)]
        for (a, b), (p, q) in zip(pts, pts[1:]):
            line(img, a, b, p, q, COLOURS[g], 2 if g == "total" else 1)
    figs = result["figures"]
    for i, g in enumerate(("total", "line", "bias", "pump", "rx", "comb")):
        y = y0 + 14 * i
        line(img, x1 + 10, y + 3, x1 + 30, y + 3, COLOURS[g], 2)
        key = "rj_rms" if g == "total" else f"rj_{g}"
        text(img, x1 + 34, y, f"{g} {figs[key] * 1e12:.2f} ps")
    text(img, 8, 10, f"phase noise at 800 MHz, dBc/Hz, estimate from device noise, "
                     f"jitter bench at {result['corner']}, extracted line")
    text(img, (x0 + x1) // 2 - 40, H - 20, "offset, Hz")
    write_png(out, img)


def worst_corner(results):
    """The run of the largest rj_rms."""
    if not results:
        raise ValueError("no run")
    return max(results, key=lambda r: r["figures"]["rj_rms"])


def main():
    if len(sys.argv) < 3:
        print("usage: jitter_png.py OUT.png RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        sys.exit(2)
    results = []
    for folder in sys.argv[2:]:
        path = Path(folder) / "jitter.json"
        try:
            results.append(json.loads(path.read_text()))
        except (OSError, ValueError) as error:
            print(f"jitter_png: {path}: {error}", file=sys.stderr)
            sys.exit(1)
    worst = worst_corner(results)
    draw(worst, sys.argv[1])
    print(f"{sys.argv[1]}: {worst['corner']}, rj {worst['figures']['rj_rms'] * 1e12:.3f} ps")


if __name__ == "__main__":
    main()
