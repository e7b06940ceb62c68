#!/usr/bin/env python3
"""Records on the real-number model: THD against input amplitude at 1 kHz, and f0 over 0 to
70 C at Iset 1, 2, 4 and 8 uA, at each corner with the parameters that the model bench fitted
in a sign-off run; with --compare-thd, the model's THD at 150 mV peak, 1 kHz against the thd
bench's at each corner."""

import argparse
import csv
import json
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL_DIR = os.path.join(ROOT, "model")
MODEL = os.path.join(MODEL_DIR, "lowmibq.sv")
CORNERS = ("tt", "slow", "fast")
MODULE_PARAMETERS = ("TEMP_C", "C1_F", "C2_F", "CO_F", "GM_REF_S", "ISET_REF_A", "TEMP_REF_C",
                     "GM_EXP_ISET", "GM_CURV_ISET", "GM_EXP_TEMP", "GM3_RATIO", "GM4_RATIO", "VLIN_V",
                     "GM_CM_PER_V", "GO2_PER_V", "GO3_PER_V2", "GAIN", "VOS_V")
AMPLITUDES_MV = (25, 50, 75, 100, 125, 150, 175, 200, 250, 300)
TEMPERATURES_C = (0, 10, 20, 27, 30, 40, 50, 60, 70)
ISETS_UA = (1, 2, 4, 8)
STEP_NS = 100.0


def fail(message):
    print(f"Error: {message}", file=sys.stderr)
    sys.exit(1)


def corner_parameters(runs, corner):
    path = os.path.join(runs, corner, "model_params.json")
    try:
        with open(path) as handle:
            fitted = json.load(handle)
        parameters = {name: float(value) for name, value in fitted["parameters"].items()
                      if name in MODULE_PARAMETERS}
        vdd = float(fitted["vdd_v"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"no fitted parameters for {corner} in {path}: {error}")
    missing = [name for name in MODULE_PARAMETERS if name not in parameters]
    if missing:
        fail(f"{path} lacks {', '.join(missing)}")
    return parameters, vdd


def simulate(top, sources, overrides, folder):
    binary = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-I", MODEL_DIR, "-o", binary]
    command += [f"-P{top}.{name}={value!r}" for name, value in overrides.items()]
    command += sources
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        fail(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    if run.returncode != 0:
        fail(f"vvp {top} failed: {run.stdout.strip()[-400:]} {run.stderr.strip()[-400:]}")
    figures = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            number = float(value)
            if not math.isfinite(number):
                fail(f"{top}: {name} is not finite")
            figures[name.strip()] = number
    return figures


def transistor_thd(folder, corner):
    path = os.path.join(folder, f"thd_{corner}", "spec", "thd", corner, "run.log")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"no thd run for {corner}: {error}")
    values = []
    for line in lines:
        name, equals, value = line.partition("=")
        if equals and name.strip() == "thd_pct":
            try:
                values.append(float(value))
            except ValueError:
                fail(f"{path}: thd_pct = {value.strip()} is not a number")
    if len(values) != 1 or not math.isfinite(values[0]):
        fail(f"{path} holds {len(values)} readings of thd_pct, not one finite figure")
    return values[0]


def compare_thd(folder, out):
    """The model's THD at the thd bench's 150 mV peak, 1 kHz against the transistors', from
    FOLDER/model_CORNER (model bench) and FOLDER/thd_CORNER (thd bench)."""
    rows = []
    for corner in CORNERS:
        runs = os.path.join(folder, f"model_{corner}", "spec", "model")
        parameters, vdd = corner_parameters(runs, corner)
        base = dict(parameters, STEP_NS=STEP_NS, VDD_V=vdd, AMP_V=0.15, FREQ_HZ=1e3)
        fitted = simulate("tb_model_thd", [MODEL, os.path.join(MODEL_DIR, "tb_model_thd.sv")], base, out)
        transistors = transistor_thd(folder, corner)
        rows.append((corner, transistors, fitted["thd_pct"], 100 * (fitted["thd_pct"] / transistors - 1),
                     parameters["GM_CM_PER_V"], parameters["GO2_PER_V"], parameters["GO3_PER_V2"],
                     parameters["VLIN_V"]))

    with open(os.path.join(out, "thd_compare.csv"), "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["corner", "thd_transistors_pct", "thd_model_pct", "model_err_pct", "gm_cm_per_v",
                        "go2_per_v", "go3_per_v2", "vlin_v"])
        for row in rows:
            table.writerow([row[0], *(f"{value:.5g}" for value in row[1:])])
    print("| Corner | THD, thd bench (%) | THD, model (%) | Model against bench (%) | GM_CM_PER_V (1/V) "
          "| GO2_PER_V (1/V) | GO3_PER_V2 (1/V^2) | VLIN_V (V) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, transistors, model, error, slope, go2, go3, vlin in rows:
        print(f"| {corner} | {transistors:.4g} | {model:.4g} | {error:+.1f} | {slope:.4g} | {go2:.4g} | {go3:.4g} "
              f"| {vlin:.4g} |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the model bench's run folders, one a corner (spec/model); "
                                     "with --compare-thd, the folder of the model and thd runs")
    parser.add_argument("--out", default="build/records/model")
    parser.add_argument("--compare-thd", action="store_true")
    args = parser.parse_args()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    os.makedirs(args.out, exist_ok=True)
    if args.compare_thd:
        compare_thd(args.runs, args.out)
        return
    thd_driver = os.path.join(ROOT, "model", "tb_model_thd.sv")
    f0_driver = os.path.join(ROOT, "model", "tb_model_f0.sv")

    with open(os.path.join(args.out, "thd.csv"), "w", newline="") as thd_file, \
            open(os.path.join(args.out, "f0_temperature.csv"), "w", newline="") as f0_file:
        thd_rows = csv.writer(thd_file)
        thd_rows.writerow(["corner", "amplitude_mv", "thd_pct"])
        f0_rows = csv.writer(f0_file)
        f0_rows.writerow(["corner", "temp_c", "iset_ua", "f0_hz"])
        for corner in CORNERS:
            parameters, vdd = corner_parameters(args.runs, corner)
            base = dict(parameters, STEP_NS=STEP_NS, VDD_V=vdd)

            # thd against amplitude at 1 kHz, the corner's own temperature
            with open(os.path.join(args.out, f"thd_{corner}.csv"), "w", newline="") as corner_file:
                corner_rows = csv.writer(corner_file)
                corner_rows.writerow(["amplitude_mv", "thd_pct"])
                for amplitude in AMPLITUDES_MV:
                    figures = simulate("tb_model_thd", [MODEL, thd_driver],
                                       dict(base, AMP_V=amplitude * 1e-3), args.out)
                    thd_rows.writerow([corner, amplitude, f"{figures['thd_pct']:.5g}"])
                    corner_rows.writerow([amplitude, f"{figures['thd_pct']:.5g}"])
                    print(f"model {corner}: amplitude_mv={amplitude} thd_pct={figures['thd_pct']:.4g}")

            # f0 over temperature and the tuning range
            for temp in TEMPERATURES_C:
                for iset in ISETS_UA:
                    x = math.log(iset * 1e-6 / base["ISET_REF_A"])
                    gm = (base["GM_REF_S"] * math.exp(base["GM_EXP_ISET"] * x + base["GM_CURV_ISET"] * x * x)
                          * ((temp + 273.15) / (base["TEMP_REF_C"] + 273.15)) ** base["GM_EXP_TEMP"])
                    guess = gm / (2 * math.pi * math.sqrt(base["C1_F"] * base["C2_F"]))
                    overrides = dict(base, TEMP_C=float(temp), ISET_A=iset * 1e-6, F_CENTER_HZ=guess)
                    figures = simulate("tb_model_f0", [MODEL, f0_driver], overrides, args.out)
                    f0_rows.writerow([corner, temp, iset, f"{figures['f0_model_hz']:.6g}"])
                    print(f"model {corner}: temp_c={temp} iset_ua={iset} f0_hz={figures['f0_model_hz']:.5g}")


if __name__ == "__main__":
    main()
