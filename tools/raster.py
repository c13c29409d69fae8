"""Small raster canvas for the datasheet plots: 5x7 text, lines, boxes and a PNG written with
zlib alone, since the project's Python has no plotting package. tools/tuning_png.py and
tools/lock_png.py draw with it.
"""

import struct
import zlib
from pathlib import Path

import numpy

# 5x7 glyphs, rows top to bottom, bit 4 the left column, descenders two rows below
FONT = {
    "0": "0E 11 13 15 19 11 0E", "1": "04 0C 04 04 04 04 0E", "2": "0E 11 01 02 04 08 1F",
    "3": "1F 02 04 02 01 11 0E", "4": "02 06 0A 12 1F 02 02", "5": "1F 10 1E 01 01 11 0E",
    "6": "06 08 10 1E 11 11 0E", "7": "1F 01 02 04 08 08 08", "8": "0E 11 11 0E 11 11 0E",
    "9": "0E 11 11 0F 01 02 0C", "-": "00 00 00 1F 00 00 00", " ": "00 00 00 00 00 00 00",
    ".": "00 00 00 00 00 0C 0C", "/": "01 01 02 04 08 10 10", "(": "02 04 08 08 08 04 02",
    ")": "08 04 02 02 02 04 08", "=": "00 00 1F 00 1F 00 00", ",": "00 00 00 00 0C 04 08",
    "+": "00 04 04 1F 04 04 00", "%": "18 19 02 04 08 13 03", "<": "02 04 08 10 08 04 02",
    ">": "08 04 02 01 02 04 08", "_": "00 00 00 00 00 00 1F",
    "a": "00 00 0E 01 0F 11 0F", "b": "10 10 16 19 11 11 1E", "c": "00 00 0E 10 10 11 0E",
    "d": "01 01 0D 13 11 11 0F", "e": "00 00 0E 11 1F 10 0E", "f": "06 09 08 1C 08 08 08",
    "g": "00 00 0F 11 11 0F 01 01 0E", "h": "10 10 16 19 11 11 11", "i": "04 00 0C 04 04 04 0E",
    "j": "02 00 06 02 02 02 02 12 0C", "k": "10 10 12 14 18 14 12", "l": "0C 04 04 04 04 04 0E",
    "m": "00 00 1A 15 15 11 11", "n": "00 00 16 19 11 11 11", "o": "00 00 0E 11 11 11 0E",
    "p": "00 00 1E 11 11 1E 10 10 10", "q": "00 00 0F 11 11 0F 01 01 01", "r": "00 00 16 19 10 10 10",
    "s": "00 00 0E 10 0E 01 1E", "t": "08 08 1C 08 08 09 06", "u": "00 00 11 11 11 13 0D",
    "v": "00 00 11 11 11 0A 04", "w": "00 00 11 11 15 15 0A", "x": "00 00 11 0A 04 0A 11",
    "y": "00 00 11 11 11 0F 01 01 0E", "z": "00 00 1F 02 04 08 1F",
    "A": "0E 11 11 1F 11 11 11", "B": "1E 11 11 1E 11 11 1E", "C": "0E 11 10 10 10 11 0E",
    "D": "1C 12 11 11 11 12 1C", "E": "1F 10 10 1E 10 10 1F", "F": "1F 10 10 1E 10 10 10",
    "G": "0E 11 10 17 11 11 0F", "H": "11 11 11 1F 11 11 11", "I": "0E 04 04 04 04 04 0E",
    "J": "07 02 02 02 02 12 0C", "K": "11 12 14 18 14 12 11", "L": "10 10 10 10 10 10 1F",
    "M": "11 1B 15 15 11 11 11", "N": "11 11 19 15 13 11 11", "O": "0E 11 11 11 11 11 0E",
    "P": "1E 11 11 1E 10 10 10", "Q": "0E 11 11 11 15 12 0D", "R": "1E 11 11 1E 14 12 11",
    "S": "0F 10 10 0E 01 01 1E", "T": "1F 04 04 04 04 04 04", "U": "11 11 11 11 11 11 0E",
    "V": "11 11 11 11 11 0A 04", "W": "11 11 11 15 15 15 0A", "X": "11 11 0A 04 0A 11 11",
    "Y": "11 11 11 0A 04 04 04", "Z": "1F 01 02 04 08 10 1F",
}
ADVANCE = 6

WHITE = (255, 255, 255)
BLACK = (0, 0, 0)
GRID = (225, 225, 225)
GREY = (130, 130, 130)


def canvas(width, height):
    return numpy.full((height, width, 3), 255, numpy.uint8)


def text_width(s):
    return ADVANCE * len(s)


def text(img, x, y, s, colour=BLACK):
    """s with its top left corner at (x, y). A character without a glyph raises."""
    h, w = img.shape[:2]
    for ch in s:
        if ch not in FONT:
            raise ValueError(f"no glyph for {ch!r}")
        for r, row in enumerate(FONT[ch].split()):
            bits = int(row, 16)
            for c in range(5):
                if bits >> (4 - c) & 1 and 0 <= y + r < h and 0 <= x + c < w:
                    img[y + r, x + c] = colour
        x += ADVANCE


def line(img, x0, y0, x1, y1, colour, width=1, dash=0):
    """A line of width pixels, dashed in runs of dash pixels where dash is set."""
    h, w = img.shape[:2]
    # ends on whole pixels first, so no pixel is skipped between them
    x0, y0, x1, y1 = (int(numpy.floor(v + 0.5)) for v in (x0, y0, x1, y1))
    n = max(abs(x1 - x0), abs(y1 - y0)) + 1
    xs = numpy.linspace(x0, x1, n).round().astype(int)
    ys = numpy.linspace(y0, y1, n).round().astype(int)
    if dash:
        keep = (numpy.arange(n) // dash) % 2 == 0
        xs, ys = xs[keep], ys[keep]
    for d in range(-(width // 2), width - width // 2):
        if abs(x1 - x0) >= abs(y1 - y0):
            px, py = xs, ys + d
        else:
            px, py = xs + d, ys
        ok = (py >= 0) & (py < h) & (px >= 0) & (px < w)
        img[py[ok], px[ok]] = colour


def polyline(img, xs, ys, colour, width=1):
    for a, b, p, q in zip(xs, ys, xs[1:], ys[1:]):
        line(img, a, b, p, q, colour, width)


def box(img, x0, y0, x1, y1, colour):
    """Filled rectangle, corners in either order."""
    h, w = img.shape[:2]
    xa, xb = sorted((int(round(x0)), int(round(x1))))
    ya, yb = sorted((int(round(y0)), int(round(y1))))
    img[max(ya, 0):min(yb, h - 1) + 1, max(xa, 0):min(xb, w - 1) + 1] = colour


def marker(img, x, y, colour, size=2):
    box(img, x - size, y - size, x + size, y + size, colour)


def png_bytes(img):
    h, w = img.shape[:2]
    raw = b"".join(b"\x00" + bytes(row) for row in img.astype(numpy.uint8).reshape(h, w * 3))

    def chunk(kind, data):
        crc = struct.pack(">I", zlib.crc32(kind + data))
        return struct.pack(">I", len(data)) + kind + data + crc

    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0))
            + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def write_png(path, img):
    Path(path).write_bytes(png_bytes(img))


class Axes:
    """A plot area from (x0, y0) to (x1, y1) in pixels for data spans xlim and ylim."""

    def __init__(self, img, x0, y0, x1, y1, xlim, ylim):
        self.img, self.box = img, (x0, y0, x1, y1)
        self.xlim, self.ylim = xlim, ylim

    def X(self, v):
        x0, _, x1, _ = self.box
        return x0 + (v - self.xlim[0]) / (self.xlim[1] - self.xlim[0]) * (x1 - x0)

    def Y(self, v):
        _, y0, _, y1 = self.box
        v = min(max(v, self.ylim[0]), self.ylim[1])
        return y1 - (v - self.ylim[0]) / (self.ylim[1] - self.ylim[0]) * (y1 - y0)

    def frame(self, xticks, yticks, xfmt="{:g}", yfmt="{:g}", xlabels=True, ylabels=True):
        x0, y0, x1, y1 = self.box
        for v in xticks:
            line(self.img, self.X(v), y0, self.X(v), y1, GRID)
            if xlabels:
                label = xfmt.format(v)
                text(self.img, int(self.X(v)) - text_width(label) // 2, y1 + 5, label)
        for v in yticks:
            line(self.img, x0, self.Y(v), x1, self.Y(v), GRID)
            if ylabels:
                label = yfmt.format(v)
                text(self.img, x0 - text_width(label) - 4, int(self.Y(v)) - 3, label)
        line(self.img, x0, y0, x0, y1, BLACK)
        line(self.img, x0, y1, x1, y1, BLACK)
        line(self.img, x1, y0, x1, y1, BLACK)
        line(self.img, x0, y0, x1, y0, BLACK)

    def vspan(self, a, b, colour):
        _, y0, _, y1 = self.box
        box(self.img, self.X(a), y0 + 1, self.X(b), y1 - 1, colour)

    def vline(self, v, colour, dash=0):
        _, y0, _, y1 = self.box
        line(self.img, self.X(v), y0, self.X(v), y1, colour, dash=dash)

    def hline(self, v, colour, dash=0):
        x0, _, x1, _ = self.box
        line(self.img, x0, self.Y(v), x1, self.Y(v), colour, dash=dash)

    def curve(self, xs, ys, colour, width=1, inside=False):
        """Points joined by lines, held at the frame's edges, or with inside only the segments
        whose ends both lie within ylim."""
        if not inside:
            polyline(self.img, [self.X(v) for v in xs], [self.Y(v) for v in ys], colour, width)
            return
        lo, hi = self.ylim
        for a, b, p, q in zip(xs, ys, xs[1:], ys[1:]):
            if lo <= b <= hi and lo <= q <= hi:
                line(self.img, self.X(a), self.Y(b), self.X(p), self.Y(q), colour, width)
