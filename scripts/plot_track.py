#!/usr/bin/env python3
"""Draw f0 against temperature at tt: the tracked filter at codes 2, 8 and 16 beside the filter on
fixed Iset sources of 1, 4 and 8 uA, from the runs' logs."""

import argparse
import math
import pathlib
import re
import sys

from plot_datasheet import PlotError, draw, netlist_of

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TEMPS_C = (0, 27, 70)
TRACKED_FIGURES = ("f0_cold_hz", "f0_hz", "f0_hot_hz")
CODES = {2: "tt_word_1.0", 8: None, 16: "tt_word_15.0"}
ISETS_UA = (1, 4, 8)
CODE_COLOURS = {2: "tab:red", 8: "tab:blue", 16: "tab:green"}
ISET_CODE = {1: 2, 4: 8, 8: 16}


def log_figures(folder, names):
    """The named figures of one run's log; each must be there once as a finite number."""
    log = folder / "run.log"
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error.strerror}") from None
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            try:
                value = float(match.group(2))
            except ValueError:
                raise PlotError(f"{log}: cannot parse {line!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise PlotError(f"{log}: {name} = {match.group(2)} is not a positive frequency")
            if name in found:
                raise PlotError(f"{log}: {name} printed twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{log}: no {', '.join(missing)}")
    return [found[name] for name in names]


def untracked_folder(root, iset, temp):
    folder = root / "spec" / "ac" / f"tt_iset_{iset}u_temp_{temp}.0"
    if not folder.is_dir():
        raise PlotError(f"no ac run at tt, {temp} C and Iset {iset} uA: {folder}")
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", type=pathlib.Path, help="the sign-off run's folder, build/signoff/lowmibq")
    parser.add_argument("sweep", type=pathlib.Path, help="make track_sweep's folder, build/track_sweep")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/img/track.png"))
    args = parser.parse_args()

    series = []
    sources = []
    try:
        for code, name in CODES.items():
            folder = (args.signoff / "spec" / "track" / "tt" if name is None
                      else args.sweep / "codes" / "spec" / "track" / name)
            f0 = log_figures(folder, TRACKED_FIGURES)
            series.append((f"tracked, code {code}", CODE_COLOURS[code], "o", TEMPS_C, f0))
            sources.append(f"  code {code}: {folder} ({netlist_of(folder)})")
        for iset in ISETS_UA:
            folders = [untracked_folder(args.sweep / "untracked", iset, temp) for temp in TEMPS_C]
            f0 = [log_figures(folder, ("f0_hz",))[0] for folder in folders]
            series.append((f"fixed Iset {iset} uA", CODE_COLOURS[ISET_CODE[iset]], None, TEMPS_C, f0))
            sources.append(f"  Iset {iset} uA: {folders[0].parent}/tt_iset_{iset}u_temp_* ({netlist_of(folders[0])})")
        title = ["f0 against temperature at tt, tracked and on fixed Iset sources"] + sources
        size = draw(args.out, title, "temperature (C)", "f0 (Hz)", series, y_log=True, legend="center right")
    except PlotError as error:
        print(f"plot_track: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
