#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
TOP_CELLS = ("lowmibq", "lowmibq_open")

ISETS_UA = (1, 2, 4, 8)
ISET_REF_A = 4e-6
TEMP_ENDS_C = (0.0, 70.0)
KELVIN = 273.15

# validity limits of the transistor runs
BULK_LIMIT_MV = 30.0
CAP_SPREAD_LIMIT = 0.02
TEMP_SHIFT_MIN = 1e-3

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
SPICE_FAILURE = re.compile(
    r"^\s*(error|fatal)\b|aborted|doanalyses|timestep too small|no such vector|can't evaluate",
    re.IGNORECASE)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def subcircuits(path):
    names = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def surroundings(netlist_cells):
    # signoff's netlist holds the library's cells, so of the schematic files
    # only the filter's two levels above them are included
    text = []
    for cell in TOP_CELLS:
        if cell not in netlist_cells:
            path = ROOT / "spice" / f"{cell}.spice"
            if not path.is_file():
                raise BenchError(f"spice/{cell}.spice does not exist")
            text.append(f".include {path}")
    for line in (BENCHES / "surroundings.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() != ".include":
            text.append(line)
    return text


class Corner:
    def __init__(self):
        self.name = environment("SIGNOFF_CORNER")
        self.temp_c = float(environment("SIGNOFF_TEMP"))
        self.vdd_v = float(environment("SIGNOFF_VDD"))
        self.work = Path(environment("SIGNOFF_DIR"))
        self.header = Path(environment("SIGNOFF_HEADER"))
        self.netlist = Path(environment("SIGNOFF_NETLIST"))
        for path in (self.work, self.header, self.netlist):
            if not path.exists():
                raise BenchError(f"{path} does not exist")

        # the end of 0 to 70 C farther from the corner's own temperature
        low, high = TEMP_ENDS_C
        self.other_temp_c = low if self.temp_c - low > high - self.temp_c else high
        self.netlist_cells = subcircuits(self.netlist)

    def deck(self, template, name, replacements=None, with_surroundings=False):
        lines = (BENCHES / template).read_text().splitlines()
        body = "\n".join(lines[1:])
        for key, value in (replacements or {}).items():
            body = body.replace(key, value)
        leftover = re.search(r"@[A-Z_]+@", body)
        if leftover:
            raise BenchError(f"{template} keeps the placeholder {leftover.group(0)}")
        text = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        if with_surroundings:
            text += surroundings(self.netlist_cells)
        text.append(body)
        path = self.work / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path


def run(command, log, cwd):
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT).returncode


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def spice(corner, deck):
    log = deck.with_suffix(".log")
    start = cpu_seconds()
    try:
        code = run(["ngspice", "-b", str(deck)], log, corner.work)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    print(f"{deck.name}: {cpu_seconds() - start:.1f} s of CPU")
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice exited with {code} on {deck.name}; see {log}")
    for line in text.splitlines():
        if SPICE_FAILURE.search(line) and not line.startswith("OSDI"):
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    return figures(text)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                found[match.group(1).lower()] = math.nan
    return found


def need(found, name, source):
    value = found.get(name.lower())
    if value is None:
        raise BenchError(f"{source} gave no {name}")
    if not math.isfinite(value):
        raise BenchError(f"{source} gave {name} = {value}")
    return value


def fit_line(xs, ys):
    count = len(xs)
    x_mean = sum(xs) / count
    y_mean = sum(ys) / count
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / sum((x - x_mean) ** 2 for x in xs)
    return y_mean - slope * x_mean, slope


def block_runs(corner):
    temps = (corner.temp_c, corner.other_temp_c)
    deck = corner.deck("model_blocks.sp", "model_blocks", {
        "@BRANCH@": "1",
        "@TEMPS@": " ".join(f"{t:g}" for t in temps),
        "@ISETS@": " ".join(str(i) for i in ISETS_UA),
    })
    found = spice(corner, deck)
    gm = {}
    for index in range(len(temps)):
        for iset in ISETS_UA:
            value = need(found, f"gm_t{index}_i{iset}", deck.name)
            if value <= 0:
                raise BenchError(f"{deck.name} gave gm_t{index}_i{iset} = {value}, not positive")
            gm[index, iset] = value

    # option temp must have reached the models
    shift = gm[1, 4] / gm[0, 4] - 1
    if abs(shift) < TEMP_SHIFT_MIN:
        raise BenchError(f"gm at {temps[1]:g} C is within {TEMP_SHIFT_MIN:.0e} of gm at {temps[0]:g} C; "
                         "the temperature did not change")

    # OTA3's branch of the tree and OTA4 at Iset 4 uA
    deck3 = corner.deck("model_blocks.sp", "model_ota3", {
        "@BRANCH@": "3", "@TEMPS@": f"{corner.temp_c:g}", "@ISETS@": "4"})
    gm3 = need(spice(corner, deck3), "gm_t0_i4", deck3.name)
    deck4 = corner.deck("model_ota4.sp", "model_ota4")
    gm4 = need(spice(corner, deck4), "gm4p", deck4.name)
    return gm, gm3, gm4


def fit(corner, gm):
    xs = [math.log(iset * 1e-6 / ISET_REF_A) for iset in ISETS_UA]
    intercept, gm_exp_iset = fit_line(xs, [math.log(gm[0, iset]) for iset in ISETS_UA])

    # temperature exponent: the mean log ratio over the four Isets
    kelvin_ratio = math.log((corner.other_temp_c + KELVIN) / (corner.temp_c + KELVIN))
    gm_exp_temp = sum(math.log(gm[1, iset] / gm[0, iset]) for iset in ISETS_UA) / len(ISETS_UA) / kelvin_ratio
    return math.exp(intercept), gm_exp_iset, gm_exp_temp


def filter_run(corner):
    deck = corner.deck("model_filter.sp", "model_filter", with_surroundings=True)
    found = spice(corner, deck)
    names = ("f0_hz", "gain_500", "offset_v", "bulk_err_mv", "c1_f", "c2_f", "co_f",
             "c1_spread", "c2_spread", "co_spread", "gm1p_filter_s", "gm1n_filter_s",
             "gm2p_filter_s", "gm2n_filter_s", "gm3p_filter_s")
    result = {name: need(found, name, deck.name) for name in names}
    if result["bulk_err_mv"] > BULK_LIMIT_MV:
        raise BenchError(f"a bulk sits {result['bulk_err_mv']:.1f} mV from its divider value, "
                         "a false operating point")
    for name in ("c1", "c2", "co"):
        if result[f"{name}_f"] <= 0:
            raise BenchError(f"{name}_f = {result[name + '_f']} is not positive")
        if result[f"{name}_spread"] > CAP_SPREAD_LIMIT:
            raise BenchError(f"{name} moves by {100 * result[name + '_spread']:.2f}% from 2.5 to 10 kHz, "
                             "so the node's admittance is not a capacitance there")
    if result["f0_hz"] <= 0 or result["gain_500"] <= 0:
        raise BenchError("the filter's transfer gave no f0 or no gain")
    return result


def model_run(corner, parameters, f_center_hz):
    testbench = MODEL / "tb_model_f0.sv"
    model = MODEL / "lowmibq.sv"
    for path in (testbench, model):
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} does not exist")
    run_parameters = dict(parameters, F_CENTER_HZ=f_center_hz)
    arguments = corner.work / "model_params.f"
    arguments.write_text(
        "".join(f"+parameter+tb_model_f0.{name}={value!r}\n" for name, value in run_parameters.items()))

    image = corner.work / "model_f0.vvp"
    try:
        code = run(["iverilog", "-g2012", "-o", str(image), "-c", str(arguments), str(testbench), str(model)],
                   corner.work / "model_compile.log", corner.work)
        if code != 0:
            raise BenchError(f"iverilog exited with {code}; see {corner.work / 'model_compile.log'}")
        start = cpu_seconds()
        code = run(["vvp", "-n", str(image)], corner.work / "model_f0.log", corner.work)
    except FileNotFoundError as missing:
        raise BenchError(f"{missing.filename} is not on PATH")
    print(f"model_f0.vvp: {cpu_seconds() - start:.1f} s of CPU")
    log = corner.work / "model_f0.log"
    if code != 0:
        raise BenchError(f"vvp exited with {code}; see {log}")
    return need(figures(log.read_text(errors="replace")), "f0_model_hz", "the model's run")


def main():
    corner = Corner()
    gm, gm3, gm4 = block_runs(corner)
    gm_ref_s, gm_exp_iset, gm_exp_temp = fit(corner, gm)
    transistors = filter_run(corner)

    parameters = {
        "VDD_V": corner.vdd_v,
        "TEMP_C": corner.temp_c,
        "C1_F": transistors["c1_f"],
        "C2_F": transistors["c2_f"],
        "CO_F": transistors["co_f"],
        "GM_REF_S": gm_ref_s,
        "ISET_REF_A": ISET_REF_A,
        "TEMP_REF_C": corner.temp_c,
        "GM_EXP_ISET": gm_exp_iset,
        "GM_EXP_TEMP": gm_exp_temp,
        "GM3_RATIO": gm3 / gm[0, 4],
        "GM4_RATIO": gm4 / gm[0, 4],
        "GAIN": transistors["gain_500"],
        "VOS_V": transistors["offset_v"],
    }
    f0_transistors_hz = transistors["f0_hz"]

    # the model's grid sits on its own ideal f0, so a filter that has left the model still
    # gives a figure
    f0_ideal_hz = gm_ref_s / (2 * math.pi * math.sqrt(parameters["C1_F"] * parameters["C2_F"]))
    f0_model_hz = model_run(corner, parameters, f0_ideal_hz)
    f0_err_pct = 100 * (f0_model_hz / f0_transistors_hz - 1)

    record = {
        "corner": corner.name,
        "vdd_v": corner.vdd_v,
        "parameters": {name: value for name, value in parameters.items() if name != "VDD_V"},
        "block_gm_s": {f"{t:g}C_{iset}uA": gm[index, iset]
                       for index, t in enumerate((corner.temp_c, corner.other_temp_c)) for iset in ISETS_UA},
        "filter": transistors,
        "f0_model_hz": f0_model_hz,
        "f0_err_pct": f0_err_pct,
    }
    (corner.work / "model_params.json").write_text(json.dumps(record, indent=2) + "\n")

    in_place = math.sqrt(transistors["gm1n_filter_s"] * transistors["gm2p_filter_s"])
    shown = {
        "f0_err_pct": f0_err_pct,
        "f0_model_hz": f0_model_hz,
        "f0_transistors_hz": f0_transistors_hz,
        "c1_f": transistors["c1_f"],
        "c2_f": transistors["c2_f"],
        "co_f": transistors["co_f"],
        "gm_ref_s": gm_ref_s,
        "gm_exp_iset": gm_exp_iset,
        "gm_exp_temp": gm_exp_temp,
        "gm_fit_err_pct": 100 * (gm_ref_s / gm[0, 4] - 1),
        "gm_filter_err_pct": 100 * (gm_ref_s / in_place - 1),
        "gm3_ratio": parameters["GM3_RATIO"],
        "gm4_ratio": parameters["GM4_RATIO"],
        "gain": parameters["GAIN"],
        "vos_v": parameters["VOS_V"],
    }
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
