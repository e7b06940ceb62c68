#!/usr/bin/env python3
"""Draw the datasheet's plots from the runs' own output files and the model's THD table."""

import argparse
import math
import pathlib
import struct
import sys
import tomllib
import zlib

BENCH_FILES = {
    "ac": ("ac_response.txt", ["frequency", "hmag", "hphase"]),
    "noise": ("noise_density.txt", ["frequency", "onoise_spectrum"]),
    "tune": ("tune_f0.txt", ["iset_ua", "f0_hz"]),
}

CORNER_ORDER = ["tt", "slow", "fast"]

WHITE, BLACK, GRID, MINOR, BLUE, RED, GREEN, ORANGE = range(8)
PALETTE = [
    (255, 255, 255),
    (0, 0, 0),
    (200, 200, 200),
    (232, 232, 232),
    (31, 90, 180),
    (200, 40, 40),
    (30, 140, 60),
    (220, 120, 0),
]
CORNER_STYLE = {"tt": (BLUE, "disc"), "slow": (RED, "square"), "fast": (GREEN, "diamond")}

# 5 x 7 glyphs with two rows of descender, one byte a row, bit 4 the leftmost column
GLYPHS = {
    " ": (0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00),
    "!": (0x04, 0x04, 0x04, 0x04, 0x04, 0x00, 0x04),
    '"': (0x0A, 0x0A, 0x00, 0x00, 0x00, 0x00, 0x00),
    "#": (0x0A, 0x0A, 0x1F, 0x0A, 0x1F, 0x0A, 0x0A),
    "$": (0x04, 0x0F, 0x14, 0x0E, 0x05, 0x1E, 0x04),
    "%": (0x18, 0x19, 0x02, 0x04, 0x08, 0x13, 0x03),
    "&": (0x0C, 0x12, 0x14, 0x08, 0x15, 0x12, 0x0D),
    "'": (0x04, 0x04, 0x08, 0x00, 0x00, 0x00, 0x00),
    "(": (0x02, 0x04, 0x08, 0x08, 0x08, 0x04, 0x02),
    ")": (0x08, 0x04, 0x02, 0x02, 0x02, 0x04, 0x08),
    "*": (0x00, 0x04, 0x15, 0x0E, 0x15, 0x04, 0x00),
    "+": (0x00, 0x04, 0x04, 0x1F, 0x04, 0x04, 0x00),
    ",": (0x00, 0x00, 0x00, 0x00, 0x00, 0x0C, 0x0C, 0x04, 0x08),
    "-": (0x00, 0x00, 0x00, 0x1F, 0x00, 0x00, 0x00),
    ".": (0x00, 0x00, 0x00, 0x00, 0x00, 0x0C, 0x0C),
    "/": (0x00, 0x01, 0x02, 0x04, 0x08, 0x10, 0x00),
    "0": (0x06, 0x09, 0x09, 0x09, 0x09, 0x09, 0x06),
    "1": (0x04, 0x0C, 0x04, 0x04, 0x04, 0x04, 0x0E),
    "2": (0x0E, 0x11, 0x01, 0x02, 0x04, 0x08, 0x1F),
    "3": (0x1F, 0x02, 0x04, 0x02, 0x01, 0x11, 0x0E),
    "4": (0x02, 0x06, 0x0A, 0x12, 0x1F, 0x02, 0x02),
    "5": (0x1F, 0x10, 0x1E, 0x01, 0x01, 0x11, 0x0E),
    "6": (0x06, 0x08, 0x10, 0x1E, 0x11, 0x11, 0x0E),
    "7": (0x1F, 0x01, 0x02, 0x04, 0x08, 0x08, 0x08),
    "8": (0x0E, 0x11, 0x11, 0x0E, 0x11, 0x11, 0x0E),
    "9": (0x0E, 0x11, 0x11, 0x0F, 0x01, 0x02, 0x0C),
    ":": (0x00, 0x0C, 0x0C, 0x00, 0x0C, 0x0C, 0x00),
    ";": (0x00, 0x0C, 0x0C, 0x00, 0x00, 0x0C, 0x0C, 0x04, 0x08),
    "<": (0x02, 0x04, 0x08, 0x10, 0x08, 0x04, 0x02),
    "=": (0x00, 0x00, 0x1F, 0x00, 0x1F, 0x00, 0x00),
    ">": (0x08, 0x04, 0x02, 0x01, 0x02, 0x04, 0x08),
    "?": (0x0E, 0x11, 0x01, 0x02, 0x04, 0x00, 0x04),
    "@": (0x0E, 0x11, 0x17, 0x15, 0x17, 0x10, 0x0F),
    "A": (0x0E, 0x11, 0x11, 0x11, 0x1F, 0x11, 0x11),
    "B": (0x1E, 0x11, 0x11, 0x1E, 0x11, 0x11, 0x1E),
    "C": (0x0E, 0x11, 0x10, 0x10, 0x10, 0x11, 0x0E),
    "D": (0x1C, 0x12, 0x11, 0x11, 0x11, 0x12, 0x1C),
    "E": (0x1F, 0x10, 0x10, 0x1E, 0x10, 0x10, 0x1F),
    "F": (0x1F, 0x10, 0x10, 0x1E, 0x10, 0x10, 0x10),
    "G": (0x0E, 0x11, 0x10, 0x17, 0x11, 0x11, 0x0F),
    "H": (0x11, 0x11, 0x11, 0x1F, 0x11, 0x11, 0x11),
    "I": (0x0E, 0x04, 0x04, 0x04, 0x04, 0x04, 0x0E),
    "J": (0x07, 0x02, 0x02, 0x02, 0x02, 0x12, 0x0C),
    "K": (0x11, 0x12, 0x14, 0x18, 0x14, 0x12, 0x11),
    "L": (0x10, 0x10, 0x10, 0x10, 0x10, 0x10, 0x1F),
    "M": (0x11, 0x1B, 0x15, 0x15, 0x11, 0x11, 0x11),
    "N": (0x11, 0x11, 0x19, 0x15, 0x13, 0x11, 0x11),
    "O": (0x0E, 0x11, 0x11, 0x11, 0x11, 0x11, 0x0E),
    "P": (0x1E, 0x11, 0x11, 0x1E, 0x10, 0x10, 0x10),
    "Q": (0x0E, 0x11, 0x11, 0x11, 0x15, 0x12, 0x0D),
    "R": (0x1E, 0x11, 0x11, 0x1E, 0x14, 0x12, 0x11),
    "S": (0x0F, 0x10, 0x10, 0x0E, 0x01, 0x01, 0x1E),
    "T": (0x1F, 0x04, 0x04, 0x04, 0x04, 0x04, 0x04),
    "U": (0x11, 0x11, 0x11, 0x11, 0x11, 0x11, 0x0E),
    "V": (0x11, 0x11, 0x11, 0x11, 0x11, 0x0A, 0x04),
    "W": (0x11, 0x11, 0x11, 0x15, 0x15, 0x15, 0x0A),
    "X": (0x11, 0x11, 0x0A, 0x04, 0x0A, 0x11, 0x11),
    "Y": (0x11, 0x11, 0x11, 0x0A, 0x04, 0x04, 0x04),
    "Z": (0x1F, 0x01, 0x02, 0x04, 0x08, 0x10, 0x1F),
    "[": (0x0E, 0x08, 0x08, 0x08, 0x08, 0x08, 0x0E),
    "]": (0x0E, 0x02, 0x02, 0x02, 0x02, 0x02, 0x0E),
    "_": (0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x1F),
    "a": (0x00, 0x00, 0x0E, 0x01, 0x0F, 0x11, 0x0F),
    "b": (0x10, 0x10, 0x16, 0x19, 0x11, 0x11, 0x1E),
    "c": (0x00, 0x00, 0x0E, 0x10, 0x10, 0x11, 0x0E),
    "d": (0x01, 0x01, 0x0D, 0x13, 0x11, 0x11, 0x0F),
    "e": (0x00, 0x00, 0x0E, 0x11, 0x1F, 0x10, 0x0E),
    "f": (0x06, 0x09, 0x08, 0x1C, 0x08, 0x08, 0x08),
    "g": (0x00, 0x00, 0x0F, 0x11, 0x11, 0x11, 0x0F, 0x01, 0x0E),
    "h": (0x10, 0x10, 0x16, 0x19, 0x11, 0x11, 0x11),
    "i": (0x04, 0x00, 0x0C, 0x04, 0x04, 0x04, 0x0E),
    "j": (0x02, 0x00, 0x06, 0x02, 0x02, 0x02, 0x02, 0x12, 0x0C),
    "k": (0x10, 0x10, 0x12, 0x14, 0x18, 0x14, 0x12),
    "l": (0x0C, 0x04, 0x04, 0x04, 0x04, 0x04, 0x0E),
    "m": (0x00, 0x00, 0x1A, 0x15, 0x15, 0x11, 0x11),
    "n": (0x00, 0x00, 0x16, 0x19, 0x11, 0x11, 0x11),
    "o": (0x00, 0x00, 0x0E, 0x11, 0x11, 0x11, 0x0E),
    "p": (0x00, 0x00, 0x1E, 0x11, 0x11, 0x11, 0x1E, 0x10, 0x10),
    "q": (0x00, 0x00, 0x0F, 0x11, 0x11, 0x11, 0x0F, 0x01, 0x01),
    "r": (0x00, 0x00, 0x16, 0x19, 0x10, 0x10, 0x10),
    "s": (0x00, 0x00, 0x0E, 0x10, 0x0E, 0x01, 0x1E),
    "t": (0x08, 0x08, 0x1C, 0x08, 0x08, 0x09, 0x06),
    "u": (0x00, 0x00, 0x11, 0x11, 0x11, 0x13, 0x0D),
    "v": (0x00, 0x00, 0x11, 0x11, 0x11, 0x0A, 0x04),
    "w": (0x00, 0x00, 0x11, 0x11, 0x15, 0x15, 0x0A),
    "x": (0x00, 0x00, 0x11, 0x0A, 0x04, 0x0A, 0x11),
    "y": (0x00, 0x00, 0x11, 0x11, 0x11, 0x11, 0x0F, 0x01, 0x0E),
    "z": (0x00, 0x00, 0x1F, 0x02, 0x04, 0x08, 0x1F),
    "|": (0x04, 0x04, 0x04, 0x04, 0x04, 0x04, 0x04),
    "~": (0x00, 0x00, 0x08, 0x15, 0x02, 0x00, 0x00),
}

SCALE = 2
ADVANCE = 6 * SCALE
LINE = 11 * SCALE


class PlotError(Exception):
    pass


class Canvas:
    def __init__(self, width, height):
        self.width = width
        self.height = height
        self.pixels = bytearray(width * height)
        self.clip = (0, 0, width - 1, height - 1)

    def dot(self, x, y, colour):
        left, top, right, bottom = self.clip
        if left <= x <= right and top <= y <= bottom:
            self.pixels[y * self.width + x] = colour

    def fill(self, left, top, right, bottom, colour):
        for y in range(top, bottom + 1):
            for x in range(left, right + 1):
                self.dot(x, y, colour)

    def line(self, x0, y0, x1, y1, colour, width=1):
        x0, y0, x1, y1 = round(x0), round(y0), round(x1), round(y1)
        dx, dy = abs(x1 - x0), -abs(y1 - y0)
        sx, sy = (1 if x0 < x1 else -1), (1 if y0 < y1 else -1)
        error = dx + dy
        while True:
            for oy in range(width):
                for ox in range(width):
                    self.dot(x0 + ox, y0 + oy, colour)
            if x0 == x1 and y0 == y1:
                break
            doubled = 2 * error
            if doubled >= dy:
                error += dy
                x0 += sx
            if doubled <= dx:
                error += dx
                y0 += sy

    def marker(self, x, y, shape, colour):
        x, y = round(x), round(y)
        radius = 5
        for oy in range(-radius, radius + 1):
            for ox in range(-radius, radius + 1):
                if shape == "square":
                    inside = max(abs(ox), abs(oy)) <= radius - 1
                elif shape == "diamond":
                    inside = abs(ox) + abs(oy) <= radius + 1
                else:
                    inside = ox * ox + oy * oy <= radius * radius
                if inside:
                    self.dot(x + ox, y + oy, colour)

    def text(self, x, y, words, colour=BLACK, vertical=False):
        for index, character in enumerate(words):
            rows = GLYPHS.get(character)
            if rows is None:
                raise PlotError(f"no glyph for {character!r} in {words!r}")
            for row, bits in enumerate(rows):
                for column in range(5):
                    if not bits & (0x10 >> column):
                        continue
                    u = index * ADVANCE + column * SCALE
                    v = row * SCALE
                    for oy in range(SCALE):
                        for ox in range(SCALE):
                            if vertical:
                                self.dot(x + v + oy, y - u - ox, colour)
                            else:
                                self.dot(x + u + ox, y + v + oy, colour)


def text_width(words):
    return len(words) * ADVANCE - SCALE


def write_png(path, canvas):
    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

    rows = bytearray()
    for y in range(canvas.height):
        rows.append(0)
        rows += canvas.pixels[y * canvas.width:(y + 1) * canvas.width]
    header = struct.pack(">IIBBBBB", canvas.width, canvas.height, 8, 3, 0, 0, 0)
    palette = b"".join(bytes(colour) for colour in PALETTE)
    data = (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"PLTE", palette)
            + chunk(b"IDAT", zlib.compress(bytes(rows), 9)) + chunk(b"IEND", b""))
    path.write_bytes(data)
    return len(data)


def label(value, kilo=False):
    if kilo and abs(value) >= 1000:
        return f"{value / 1000:g}k"
    return f"{value:g}"


class Axis:
    def __init__(self, low, high, log=False, ticks=None, kilo=False):
        if not (high > low) or (log and low <= 0):
            raise PlotError(f"bad axis range {low} to {high}")
        self.low, self.high, self.log, self.kilo = low, high, log, kilo
        self.fixed_ticks = ticks

    def fraction(self, value):
        if self.log:
            return (math.log10(value) - math.log10(self.low)) / (math.log10(self.high) - math.log10(self.low))
        return (value - self.low) / (self.high - self.low)

    def ticks(self):
        """Major ticks with labels, then minor ticks for the grid."""
        if self.fixed_ticks:
            return [(value, label(value, self.kilo)) for value in self.fixed_ticks], []
        if self.log:
            major, minor = [], []
            first, last = math.floor(math.log10(self.low)), math.ceil(math.log10(self.high))
            for decade in range(first, last + 1):
                for digit in range(1, 10):
                    value = digit * 10.0 ** decade
                    if self.low * (1 - 1e-9) <= value <= self.high * (1 + 1e-9):
                        (major if digit == 1 else minor).append(value)
            if len(major) < 2:
                major += [value for value in minor if round(value / 10 ** math.floor(math.log10(value))) in (2, 5)]
                minor = [value for value in minor if value not in major]
            return [(value, label(value, self.kilo)) for value in sorted(major)], minor
        step = nice_step((self.high - self.low) / 6)
        value = math.ceil(self.low / step - 1e-9) * step
        major = []
        while value <= self.high + step * 1e-9:
            major.append((value, label(round(value, 9), self.kilo)))
            value += step
        return major, []


def nice_step(raw):
    magnitude = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 2.5, 5, 10):
        if raw <= factor * magnitude:
            return factor * magnitude
    return 10 * magnitude


def linear_range(values, pad=0.05, floor=None):
    low, high = min(values), max(values)
    span = (high - low) or abs(high) or 1.0
    low, high = low - pad * span, high + pad * span
    if floor is not None:
        low = max(low, floor)
    step = nice_step((high - low) / 6)
    return math.floor(low / step) * step, math.ceil(high / step) * step


def log_range(values):
    return 10 ** math.floor(math.log10(min(values))), 10 ** math.ceil(math.log10(max(values)))


def chart(path, title, x_axis, y_axis, x_name, y_name, series, legend_corner="bottom left"):
    """series: (legend, colour, marker or None, xs, ys); returns the PNG's size in bytes."""
    width = max(1000, 40 + max(text_width(words) for words in title))
    title_height = 16 + LINE * len(title)
    height = title_height + 520
    canvas = Canvas(width, height)
    left, right = 110, width - 30
    top, bottom = title_height + 10, height - 80

    for row, words in enumerate(title):
        canvas.text(20, 12 + row * LINE, words)

    def px(value):
        return left + x_axis.fraction(value) * (right - left)

    def py(value):
        return bottom - y_axis.fraction(value) * (bottom - top)

    x_major, x_minor = x_axis.ticks()
    y_major, y_minor = y_axis.ticks()
    for value in x_minor:
        canvas.line(px(value), top, px(value), bottom, MINOR)
    for value in y_minor:
        canvas.line(left, py(value), right, py(value), MINOR)
    for value, words in x_major:
        canvas.line(px(value), top, px(value), bottom, GRID)
        canvas.text(round(px(value) - text_width(words) / 2), bottom + 10, words)
    for value, words in y_major:
        canvas.line(left, py(value), right, py(value), GRID)
        canvas.text(left - 10 - text_width(words), round(py(value) - 7), words)
    canvas.line(left, top, right, top, BLACK)
    canvas.line(left, bottom, right, bottom, BLACK)
    canvas.line(left, top, left, bottom, BLACK)
    canvas.line(right, top, right, bottom, BLACK)
    canvas.text(round((left + right - text_width(x_name)) / 2), bottom + 40, x_name)
    canvas.text(20, round((top + bottom + text_width(y_name)) / 2), y_name, vertical=True)

    canvas.clip = (left + 1, top + 1, right - 1, bottom - 1)
    for _, colour, marker, xs, ys in series:
        points = [(px(x), py(y)) for x, y in zip(xs, ys)]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            canvas.line(x0, y0, x1, y1, colour, width=2)
        if marker:
            for x, y in points:
                canvas.marker(x, y, marker, colour)
    canvas.clip = (0, 0, width - 1, height - 1)

    box_width = max(text_width(entry[0]) for entry in series) + 70
    box_height = LINE * len(series) + 14
    box_left = left + 16 if "left" in legend_corner else right - 16 - box_width
    box_top = bottom - 16 - box_height if "bottom" in legend_corner else top + 16
    canvas.fill(box_left, box_top, box_left + box_width, box_top + box_height, WHITE)
    canvas.line(box_left, box_top, box_left + box_width, box_top, BLACK)
    canvas.line(box_left, box_top + box_height, box_left + box_width, box_top + box_height, BLACK)
    canvas.line(box_left, box_top, box_left, box_top + box_height, BLACK)
    canvas.line(box_left + box_width, box_top, box_left + box_width, box_top + box_height, BLACK)
    for row, (words, colour, marker, _, _) in enumerate(series):
        y = box_top + 10 + row * LINE
        canvas.line(box_left + 10, y + 6, box_left + 46, y + 6, colour, width=2)
        if marker:
            canvas.marker(box_left + 28, y + 7, marker, colour)
        canvas.text(box_left + 58, y, words)

    return write_png(path, canvas)


def read_table(path, columns):
    """Whitespace columns under a header line; every line must parse."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != columns:
        raise PlotError(f"{path}: header is not {' '.join(columns)}")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: cannot parse {line!r}")
        table.append(values)
    if len(table) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return [list(column) for column in zip(*table)]


def read_csv(path, columns):
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise PlotError(f"no THD table at {path}: run the model's THD sweep first, or pass --without-model") from None
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines or [field.strip() for field in lines[0].split(",")] != columns:
        raise PlotError(f"{path}: header is not {','.join(columns)}")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split(",")]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: cannot parse {line!r}")
        table.append(values)
    if len(table) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return [list(column) for column in zip(*sorted(table))]


class Run:
    def __init__(self, root, folder, corner):
        self.root = root
        self.folder = folder
        self.corner = corner
        self.netlist = netlist_of(folder)

    def describe(self):
        return f"{self.corner}: {self.folder.relative_to(self.root)} ({self.netlist})"


def netlist_of(folder):
    cells = folder / "cells.spice"
    try:
        text = cells.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {cells}: {error.strerror}") from None
    for line in text.splitlines():
        if line.startswith("* lowmibq_core, extracted"):
            return "extracted core"
        if line.strip() == "* lowmibq_core":
            return "schematic core"
    raise PlotError(f"{cells}: no lowmibq_core, so the netlist cannot be named")


def deck_temperature(folder):
    deck = folder / "run.sp"
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {deck}: {error.strerror}") from None
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".temp":
            return float(fields[1])
    raise PlotError(f"{deck}: no .temp line")


def find_run(root, bases, bench, corner, temperature):
    """The nominal run of a bench at a corner's own temperature."""
    matches = []
    for base in bases:
        folder = base / "spec" / bench
        if not folder.is_dir():
            continue
        for run in sorted(folder.iterdir()):
            name = run.name
            if "_sample_" in name or not (name == corner or name.startswith(corner + "_temp_")):
                continue
            if deck_temperature(run) == temperature:
                matches.append(run)
    if not matches:
        raise PlotError(f"no {bench} run at {corner}, {temperature:g} C under {root}")
    if len(matches) > 1:
        raise PlotError(f"{len(matches)} {bench} runs at {corner}, {temperature:g} C under {root}: "
                        + ", ".join(str(match) for match in matches))
    return Run(root, matches[0], corner)


def corner_runs(root, bases, corners, bench):
    runs = [find_run(root, bases, bench, name, corners[name]["temp"]) for name in CORNER_ORDER]
    file_name, columns = BENCH_FILES[bench]
    for run in runs:
        path = run.folder / file_name
        if not path.is_file():
            raise PlotError(f"no {path}: the run predates the bench's wrdata line, or the bench stopped before it")
        run.data = read_table(path, columns)
    return runs


def corner_legend(corners, name):
    corner = corners[name]
    process = "" if corner["process"] == name else corner["process"] + ", "
    return f"{name} ({process}{corner['vdd']:g} V, {corner['temp']:g} C)"


def title_lines(heading, root, runs):
    return [heading, f"runs under {root}:"] + ["  " + run.describe() for run in runs]


def plot_response(out, root, bases, corners):
    runs = corner_runs(root, bases, corners, "ac")
    series = []
    for run in runs:
        frequency, magnitude, _ = run.data
        if min(frequency) > 10 or max(frequency) < 20e3 * (1 - 1e-6):
            raise PlotError(f"{run.folder}: the sweep does not cover 10 Hz to 20 kHz")
        if min(magnitude) <= 0:
            raise PlotError(f"{run.folder}: zero magnitude in the sweep")
        points = [(f, 20 * math.log10(m)) for f, m in zip(frequency, magnitude) if 10 <= f <= 20e3 * (1 + 1e-6)]
        colour, _ = CORNER_STYLE[run.corner]
        series.append((corner_legend(corners, run.corner), colour, None,
                       [f for f, _ in points], [gain for _, gain in points]))
    low, high = linear_range([gain for entry in series for gain in entry[4]])
    return chart(out / "response.png",
                 title_lines("LOWMIBQ vo/vin magnitude, Iset 4 uA, ac bench", root, runs),
                 Axis(10, 20e3, log=True, kilo=True), Axis(low, high),
                 "frequency (Hz)", "gain (dB)", series)


def plot_tuning(out, root, bases, corners):
    runs = corner_runs(root, bases, corners, "tune")
    series = []
    for run in runs:
        current, f0 = run.data
        if current != [1, 2, 4, 8]:
            raise PlotError(f"{run.folder}: Iset steps are {current}, not 1, 2, 4, 8 uA")
        if min(f0) <= 0:
            raise PlotError(f"{run.folder}: f0 was not measured at every Iset step")
        colour, marker = CORNER_STYLE[run.corner]
        series.append((corner_legend(corners, run.corner), colour, marker, current, [f / 1000 for f in f0]))
    _, high = linear_range([f for entry in series for f in entry[4]], floor=0)
    return chart(out / "tuning.png",
                 title_lines("LOWMIBQ f0 against Iset (all four pins together), tune bench", root, runs),
                 Axis(0.8, 10, log=True, ticks=[1, 2, 4, 8]), Axis(0, high),
                 "Iset (uA)", "f0 (kHz)", series, legend_corner="top left")


def plot_noise(out, root, bases, corners):
    runs = corner_runs(root, bases, corners, "noise")
    series = []
    for run in runs:
        frequency, density = run.data
        if min(density) <= 0:
            raise PlotError(f"{run.folder}: density not positive")
        colour, _ = CORNER_STYLE[run.corner]
        series.append((corner_legend(corners, run.corner), colour, None, frequency, [d * 1e6 for d in density]))
    x_low = min(min(entry[3]) for entry in series)
    x_high = max(max(entry[3]) for entry in series)
    y_low, y_high = log_range([d for entry in series for d in entry[4]])
    return chart(out / "noise.png",
                 title_lines("LOWMIBQ output noise density at vo, Iset 4 uA, noise bench", root, runs),
                 Axis(x_low, x_high, log=True, kilo=True), Axis(y_low, y_high, log=True),
                 "frequency (Hz)", "noise (uV/sqrt(Hz))", series)


def plot_thd(out, csv_path):
    if csv_path is None:
        raise PlotError("no --thd-csv given: name the model's THD table, or pass --without-model")
    amplitude, thd = read_csv(csv_path, ["amplitude_mv", "thd_pct"])
    if min(thd) < 0:
        raise PlotError(f"{csv_path}: negative THD")
    x_low, x_high = linear_range(amplitude, floor=0)
    _, y_high = linear_range(thd, floor=0)
    return chart(out / "thd.png",
                 ["LOWMIBQ THD at 1 kHz against input amplitude",
                  "real-number model (model/lowmibq.sv), not transistors:",
                  f"  {csv_path}"],
                 Axis(x_low, x_high), Axis(0, y_high),
                 "input amplitude (mV peak)", "THD (%)",
                 [("real-number model", ORANGE, "disc", amplitude, thd)], legend_corner="top left")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=pathlib.Path,
                        help="a run folder root holding spec/BENCH/RUN, or a folder of such roots")
    parser.add_argument("--thd-csv", type=pathlib.Path, help="the model's THD table (amplitude_mv,thd_pct)")
    parser.add_argument("--without-model", action="store_true", help="leave the THD plot out")
    parser.add_argument("--limits", type=pathlib.Path, default=pathlib.Path("signoff/lowmibq.limits.toml"),
                        help="the configuration that names the corners")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/img"))
    args = parser.parse_args()

    try:
        corners = {corner["name"]: corner for corner in tomllib.loads(args.limits.read_text())["corner"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"error: cannot read the corners from {args.limits}: {error}")
    missing = [name for name in CORNER_ORDER if name not in corners]
    if missing:
        sys.exit(f"error: {args.limits} has no corner {', '.join(missing)}")

    root = args.root
    if (root / "spec").is_dir():
        bases = [root]
    else:
        bases = sorted(folder for folder in root.glob("*") if (folder / "spec").is_dir())
    if not bases:
        sys.exit(f"error: no spec/ folder in {root} or its subfolders")
    if not args.out.is_dir():
        sys.exit(f"error: no output folder {args.out}")

    jobs = [
        ("response", lambda: plot_response(args.out, root, bases, corners)),
        ("tuning", lambda: plot_tuning(args.out, root, bases, corners)),
        ("noise", lambda: plot_noise(args.out, root, bases, corners)),
    ]
    if args.without_model:
        print("thd: left out (--without-model)")
    else:
        jobs.append(("thd", lambda: plot_thd(args.out, args.thd_csv)))

    failed = []
    for name, job in jobs:
        try:
            size = job()
        except PlotError as error:
            print(f"{name}: FAILED: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{name}: wrote {args.out / (name + '.png')} ({size} bytes)")
    if failed:
        sys.exit(f"error: {len(failed)} plot(s) not made: {', '.join(failed)}")


if __name__ == "__main__":
    main()
