#!/usr/bin/env python3
"""Wall time of each run in a sign-off run's folders, summed by bench.

A run's time is its folder's last write less the write of its deck (run.sp, or the command's
command.log.cmd). Runs shared the cores, so these are upper bounds on their CPU time."""

import argparse
import pathlib
import sys

STARTS = ("run.sp", "command.log.cmd")


def run_seconds(folder):
    start = next((folder / name for name in STARTS if (folder / name).is_file()), None)
    if start is None:
        raise ValueError(f"{folder} holds no run.sp or command.log.cmd")
    last = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return last - start.stat().st_mtime


def bench_times(spec):
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [(folder.name, run_seconds(folder)) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise ValueError(f"{bench} holds no run")
        table[bench.name] = runs
    if not table:
        raise ValueError(f"{spec} holds no bench")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="+", help="spec folders of sign-off runs, such as build/signoff/lowmibq/spec")
    args = parser.parse_args()
    rows = []
    for spec in args.spec:
        for bench, runs in bench_times(pathlib.Path(spec)).items():
            name, longest = max(runs, key=lambda run: run[1])
            rows.append((sum(seconds for _, seconds in runs), bench, len(runs), longest, name, spec))
    print("| Bench | Runs | Minutes, summed | Longest run (s) |")
    print("|---|---|---|---|")
    for total, bench, count, longest, name, spec in sorted(rows, reverse=True):
        print(f"| {bench} ({pathlib.Path(spec).parent.name}) | {count} | {total / 60:.1f} | {longest:.0f} ({name}) |")
    print(f"| all | {sum(row[2] for row in rows)} | {sum(row[0] for row in rows) / 60:.1f} | |")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"run_times: {error}")
