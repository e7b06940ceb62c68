#!/usr/bin/env python3
"""Draw the datasheet's plots from the runs' own output files and the model's THD table."""

import argparse
import math
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot
from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter

BENCH_FILES = {
    "ac": ("ac_response.txt", ["frequency", "hmag", "hphase"]),
    "noise": ("noise_density.txt", ["frequency", "onoise_spectrum"]),
    "tune": ("tune_f0.txt", ["iset_ua", "f0_hz"]),
}

CORNER_ORDER = ["tt", "slow", "fast"]
CORNER_STYLE = {"tt": ("tab:blue", "o"), "slow": ("tab:red", "s"), "fast": ("tab:green", "D")}


class PlotError(Exception):
    pass


def read_rows(path, columns, separator=None):
    """Rows of numbers under a header line; every line must parse."""
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise PlotError(f"no file {path}") from None
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    header = [field.strip() for field in lines[0].split(separator)] if lines else []
    if header != columns:
        raise PlotError(f"{path}: header is not {' '.join(columns)}")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split(separator)]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: cannot parse {line!r}")
        table.append(values)
    if len(table) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return table


def read_table(path, columns):
    return [list(column) for column in zip(*read_rows(path, columns))]


def read_csv(path, columns):
    return [list(column) for column in zip(*sorted(read_rows(path, columns, ",")))]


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


def kilo(value, _position=None):
    return f"{value / 1000:g}k" if abs(value) >= 1000 else f"{value:g}"


def draw(path, title, x_name, y_name, series, x_log=False, y_log=False, x_range=None, x_ticks=None,
         y_floor=None, legend="lower left"):
    """series: (legend, colour, marker or None, xs, ys); returns the PNG's size in bytes."""
    figure, axes = pyplot.subplots(figsize=(10, 5.2 + 0.22 * len(title)))
    for words, colour, marker, xs, ys in series:
        axes.plot(xs, ys, color=colour, marker=marker, linewidth=1.6, label=words)
    axes.set_xscale("log" if x_log else "linear")
    axes.set_yscale("log" if y_log else "linear")
    if x_range:
        axes.set_xlim(*x_range)
    if x_ticks:
        axes.xaxis.set_major_locator(FixedLocator(x_ticks))
        axes.xaxis.set_minor_formatter(NullFormatter())
    if x_log:
        axes.xaxis.set_major_formatter(FuncFormatter(kilo))
    if y_log:
        axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _position: f"{value:g}"))
        axes.yaxis.set_minor_formatter(FuncFormatter(lambda value, _position: f"{value:g}"))
    if y_floor is not None:
        axes.set_ylim(bottom=y_floor)
    axes.grid(True, which="major", color="0.78")
    axes.grid(True, which="minor", color="0.91")
    axes.set_xlabel(x_name)
    axes.set_ylabel(y_name)
    axes.legend(loc=legend, framealpha=1)
    axes.set_title("\n".join(title), loc="left", fontsize=9, family="monospace")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path.stat().st_size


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
    return draw(out / "response.png", title_lines("LOWMIBQ vo/vin magnitude, Iset 4 uA, ac bench", root, runs),
                "frequency (Hz)", "gain (dB)", series, x_log=True, x_range=(10, 20e3))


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
    return draw(out / "tuning.png",
                title_lines("LOWMIBQ f0 against Iset (all four pins together), tune bench", root, runs),
                "Iset (uA)", "f0 (kHz)", series, x_log=True, x_range=(0.8, 10), x_ticks=[1, 2, 4, 8],
                y_floor=0, legend="upper left")


def plot_noise(out, root, bases, corners):
    runs = corner_runs(root, bases, corners, "noise")
    series = []
    for run in runs:
        frequency, density = run.data
        if min(density) <= 0:
            raise PlotError(f"{run.folder}: density not positive")
        colour, _ = CORNER_STYLE[run.corner]
        series.append((corner_legend(corners, run.corner), colour, None, frequency, [d * 1e6 for d in density]))
    return draw(out / "noise.png",
                title_lines("LOWMIBQ output noise density at vo, Iset 4 uA, noise bench", root, runs),
                "frequency (Hz)", "noise (uV/sqrt(Hz))", series, x_log=True, y_log=True)


def plot_thd(out, csv_path):
    if csv_path is None:
        raise PlotError("no --thd-csv given: name the model's THD table, or pass --without-model")
    if not csv_path.is_file():
        raise PlotError(f"no THD table at {csv_path}: run the model's THD sweep first, or pass --without-model")
    amplitude, thd = read_csv(csv_path, ["amplitude_mv", "thd_pct"])
    if min(thd) < 0:
        raise PlotError(f"{csv_path}: negative THD")
    title = ["LOWMIBQ THD at 1 kHz against input amplitude",
             "real-number model (model/lowmibq.sv), not transistors:", f"  {csv_path}"]
    return draw(out / "thd.png", title, "input amplitude (mV peak)", "THD (%)",
                [("real-number model", "tab:orange", "o", amplitude, thd)], y_floor=0, legend="upper left")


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
    pyplot.rcParams.update({"font.size": 10, "axes.xmargin": 0.01, "axes.formatter.useoffset": False})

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
