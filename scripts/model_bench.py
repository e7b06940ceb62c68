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
SPICE = ROOT / "spice"
TOP_CELLS = ("lowmibq", "lowmibq_open")

# the schematic files that wire the OTAs into the filter, read whatever netlist the run holds
WIRING_CELLS = ("lowmibq", "lowmibq_open", "lowmibq_core", "mibd_ota", "mibd_ota2", "nwell_junction")
LEAF_CELLS = ("mibd_ota", "mibd_ota2", "nwell_junction")

# each divider has three input legs and a ground leg to vcm, equal stacks, so at DC each
# input weighs a quarter
DIVIDER_LEGS = 4

ISETS_UA = (1, 2, 4, 8)
ISET_REF_A = 4e-6
TUNING_ENDS_UA = (8, 1)
TEMP_ENDS_C = (0.0, 70.0)
KELVIN = 273.15
Q_TARGET = 1 / math.sqrt(2)

# the filter as the decks instantiate it
FILTER_PINS = {"vdd": "vdd", "vss": "0", "vin": "vin", "vcm": "vcm", "vo": "vo", "io1": "io1", "io2": "io2",
               "iset1": "iset1", "iset2": "iset2", "iset3": "iset3", "iset4": "iset4", "iref": "iref"}
V1 = "xdut.xopen.xcore.v1"
V2 = "xdut.xopen.v2"
VO = "vo"
STAGE_OUTPUTS = {"ota1": V1, "ota2": V2, "ota3": VO}

# sp ports, and the capacitances read on them as (name, port, port that moves along)
SP_PORTS = (V1, V2, VO, "vin")
CAP_READINGS = (("c1", 1, None), ("c2", 2, None), ("co", 3, 2))
SP_SWEEP = "oct 1 2.5k 10k"

# the tracked filter, with the tracking bias in the run's netlist
TRACK_TOP_CELLS = ("lowmibq_track", "lowmibq", "lowmibq_open")
TRACK_PINS = {"vdd": "vdd", "vss": "0", "vin": "vin", "vcm": "vcm", "vo": "vo", "io1": "io1", "io2": "io2",
              "iref": "iref", "en": "en", "code3": "code3", "code2": "code2", "code1": "code1", "code0": "code0"}
TRACK_LIBRARY_CELLS = ("track_bias", "bias_tree")

# word 7 is code 8, Iset 4 Iu
TRACK_WORD = 7

# the unit current's three temperatures and their figures in the block deck
IU_TEMPS_C = (0.0, 27.0, 70.0)
IU_FIGURES = ("iu_cold_ua", "iu_room_ua", "iu_hot_ua")
IU_TEMP_REF_C = 27.0

# the tracked filter is compared at the corner's process and supply and at 27 C, where its
# operating point converges at every corner
TRACK_TEMP_C = 27.0

# linear range from a sine of the thd bench's amplitude and frequency
SINE_V = 0.15
SINE_HZ = 1e3

# the model's integration step at f0 of 5 kHz and above, and its longest step
MODEL_STEP_NS = 20.0
MODEL_STEP_MAX_NS = 50.0

# validity limits of the transistor runs
BULK_LIMIT_MV = 30.0
CAP_SPREAD_LIMIT = 0.02
TEMP_SHIFT_MIN = 1e-3
GM_DOUBLING = (1.2, 2.2)
GM3_PLACE_LIMIT = 0.05
# gm would move by half across half the supply
GM_CM_LIMIT_PER_V = 1.0
GO_LIMIT = 0.05

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
SPICE_FAILURE = re.compile(
    r"^\s*(error|fatal)\b|aborted|doanalyses|operating point failed|timestep too small|no such vector|can't evaluate",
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


def surroundings(netlist_cells, name="surroundings.spice", top_cells=TOP_CELLS):
    # signoff's netlist holds the library's cells, so of the schematic files
    # only the levels above them are included
    text = []
    for cell in top_cells:
        if cell not in netlist_cells:
            path = SPICE / f"{cell}.spice"
            if not path.is_file():
                raise BenchError(f"spice/{cell}.spice does not exist")
            text.append(f".include {path}")
    path = BENCHES / name
    if not path.is_file():
        raise BenchError(f"benches/{name} does not exist")
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() != ".include":
            text.append(line)
    return text


def spice_statements(path):
    statements = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise BenchError(f"{path.name} starts with a continuation line")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def read_cells(names):
    cells = {}
    for name in names:
        path = SPICE / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"spice/{name}.spice does not exist")
        current = None
        for statement in spice_statements(path):
            words = statement.lower().split()
            if words[0] == ".subckt":
                current = cells[words[1]] = {"ports": [w for w in words[2:] if "=" not in w], "instances": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                nets = [w for w in words[1:] if "=" not in w]
                parameters = [w for w in words[1:] if "=" in w]
                current["instances"].append((words[0], nets[:-1], nets[-1], parameters))
    return cells


class Wiring:
    """The leaf cells of the filter with each port's net as the decks probe it."""

    def __init__(self, cells=None, top="lowmibq", pins=None):
        self.cells = cells or read_cells(WIRING_CELLS)
        if top not in self.cells:
            raise BenchError(f"no subcircuit {top} in the schematic files")
        self.leaves = []
        self.descend(top, "xdut", pins or FILTER_PINS)

    def descend(self, cell, path, nets):
        definition = self.cells[cell]
        for name, connections, child, parameters in definition["instances"]:
            probes = [nets[net] if net in nets else "0" if net in ("0", "gnd") else f"{path}.{net}"
                      for net in connections]
            if child not in self.cells:
                continue
            ports = self.cells[child]["ports"]
            if len(ports) != len(probes):
                raise BenchError(f"{path}.{name} has {len(probes)} nets for the {len(ports)} ports of {child}")
            if child in LEAF_CELLS:
                self.leaves.append((f"{path}.{name}", child, dict(zip(ports, probes)), parameters))
            else:
                self.descend(child, f"{path}.{name}", dict(zip(ports, probes)))

    def otas(self, output):
        found = [leaf for leaf in self.leaves if leaf[1] == "mibd_ota" and leaf[2]["out"] == output]
        if not found:
            raise BenchError(f"no mibd_ota drives {output}")
        return found

    def junctions(self, wells):
        return [leaf for leaf in self.leaves if leaf[1] == "nwell_junction" and leaf[2]["well"] in wells]

    def bulk_expectations(self):
        """DC value of every OTA bulk in the filter, from its divider's wiring."""
        expected = {}
        for path, cell, ports, _ in self.leaves:
            if cell == "nwell_junction":
                continue
            for bulk, side in (("bp", "inp"), ("bn", "inn")):
                weights = {"vcm": DIVIDER_LEGS - 3}
                for pin in (f"{side}1", f"{side}2", f"{side}3"):
                    weights[ports[pin]] = weights.get(ports[pin], 0) + 1
                terms = " + ".join(f"{count}*v({net})" for net, count in sorted(weights.items()))
                formula = f"({terms})/{DIVIDER_LEGS}"
                if expected.setdefault(ports[bulk], formula) != formula:
                    raise BenchError(f"{ports[bulk]} is fed by dividers wired apart ({path})")
        return expected


def bulk_check(wiring, name):
    """Control lines that set NAME to the largest bulk error in mV, in the op plot."""
    expected = wiring.bulk_expectations()
    lines = [f"let bulk_err = vector({len(expected)})"]
    for index, (bulk, formula) in enumerate(sorted(expected.items())):
        lines.append(f"let bulk_err[{index}] = v({bulk}) - {formula}")
    lines.append(f"let {name} = 1000*vecmax(abs(bulk_err))")
    return "\n".join(lines)


def stage_lines(wiring, output, tree_nets):
    """The OTAs that drive OUTPUT, wired for a block run: their signal input on inp, every
    other input on vcm, the output on out, with the well junctions of their bulks."""
    lines = []
    signals = set()
    bulks = set()
    for path, cell, ports, parameters in wiring.otas(output):
        local = []
        for port, net in ports.items():
            if port == "out":
                local.append("out")
            elif port.startswith("inp") and net != "vcm":
                signals.add(net)
                local.append("inp")
            elif port.startswith(("inp", "inn")):
                local.append("vcm")
            elif port in ("bp", "bn"):
                bulks.add(net)
                local.append(net.split(".")[-1])
            elif net in ("vdd", "0", "vcm"):
                local.append(net)
            elif net.split(".")[-1] in tree_nets:
                local.append(net.split(".")[-1])
            else:
                raise BenchError(f"{path} has {port} on {net}, which the block run does not hold")
        lines.append(" ".join([path.split(".")[-1], *local, cell, *parameters]))
    if len(signals) != 1:
        raise BenchError(f"the OTAs on {output} take {len(signals)} signal nets, {sorted(signals)}; "
                         "the block run drives one")
    junctions = wiring.junctions(bulks)
    if {ports["well"] for _, _, ports, _ in junctions} != bulks:
        raise BenchError(f"the bulks {sorted(bulks)} of the OTAs on {output} lack their well junctions")
    for path, cell, ports, parameters in junctions:
        lines.append(" ".join([path.split(".")[-1], ports["well"].split(".")[-1], "0", cell, *parameters]))
    locals_ = sorted(bulk.split(".")[-1] for bulk in bulks)
    lines.append(".nodeset " + " ".join(f"v({bulk})={{vdd/2}}" for bulk in locals_))
    return lines, locals_


def sp_ports(nodes):
    # each port reaches its node through a hold capacitor that is open at DC, so the ports
    # leave the operating point alone; the holds start at 1e-24 F, which keeps the ports off
    # the ac transfer, and become 1 F for the sp analysis
    # z0 of 1 meg keeps S well away from 1 at these microsiemens, so Y keeps its digits
    lines = []
    for number, node in enumerate(nodes, 1):
        lines.append(f"vport{number} port{number} vcm dc 0 ac 0 portnum {number} z0 1meg")
        lines.append(f"chold{number} port{number} {node} 1e-24")
    return "\n".join(lines)


def capacitance_reading(ports, readings):
    """Control lines of the sp analysis and of each reading's capacitance and spread."""
    lines = [f"alter chold{number} 1" for number in range(1, len(ports) + 1)]
    lines += [f"sp {SP_SWEEP}", "let omega = 2*pi*real(frequency)"]
    for name, port, along in readings:
        admittance = f"Y_{port}_{port}" + (f" + Y_{port}_{along}" if along else "")
        lines += [f"let {name} = imag({admittance})/omega",
                  f"let {name}_f = {name}[1]",
                  f"let {name}_spread = vecmax({name})/vecmin({name}) - 1",
                  f"print {name}_f {name}_spread"]
    return "\n".join(lines)


def capacitances(found, readings, source):
    result = {}
    for name, _, _ in readings:
        value = need(found, f"{name}_f", source)
        spread = need(found, f"{name}_spread", source)
        if value <= 0:
            raise BenchError(f"{source}: {name}_f = {value} is not positive")
        if spread > CAP_SPREAD_LIMIT:
            raise BenchError(f"{source}: {name} moves by {100 * spread:.2f}% from 2.5 to 10 kHz, "
                             "so the node's admittance is not a capacitance there")
        result[name] = value
    return result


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
        self.cpu_s = 0.0

    def deck(self, template, name, replacements=None, with_surroundings=None):
        """The template after the run's header and netlist; with_surroundings names the
        surroundings file and the cells above the library that it needs."""
        if not (BENCHES / template).is_file():
            raise BenchError(f"benches/{template} does not exist")
        lines = (BENCHES / template).read_text().splitlines()
        body = "\n".join(lines[1:])
        for key, value in (replacements or {}).items():
            body = body.replace(key, value)
        leftover = re.search(r"@[A-Z_0-9]+@", body)
        if leftover:
            raise BenchError(f"{template} keeps the placeholder {leftover.group(0)}")
        text = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        if with_surroundings:
            text += surroundings(self.netlist_cells, *with_surroundings)
        text.append(body)
        path = self.work / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path

    def require(self, cells, bench):
        missing = [cell for cell in cells if cell not in self.netlist_cells]
        if missing:
            raise BenchError(f"the run's netlist lacks {', '.join(missing)}, which {bench} needs; "
                             "list them in the model bench's cell")

    def spice(self, deck):
        found, seconds = spice(deck)
        self.cpu_s += seconds
        print(f"{deck.name}: {seconds:.1f} s of CPU")
        return found


def run(command, log, cwd):
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT).returncode


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def spice(deck):
    """Run one deck in its own folder; returns its printed figures and its CPU time."""
    log = deck.with_suffix(".log")
    start = cpu_seconds()
    try:
        code = run(["ngspice", "-b", str(deck)], log, deck.parent)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    seconds = cpu_seconds() - start
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice exited with {code} on {deck.name}; see {log}")
    for line in text.splitlines():
        if SPICE_FAILURE.search(line) and not line.startswith("OSDI"):
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    return figures(text), seconds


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


def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def fit_polynomial(xs, ys, degree):
    """Least-squares coefficients, constant term first."""
    powers = range(degree + 1)
    normal = [[sum(x ** (i + j) for x in xs) for j in powers] for i in powers]
    right = [sum(y * x ** i for x, y in zip(xs, ys)) for i in powers]
    return solve(normal, right)


def block_points(temps, isets, sine, bulks):
    """Control lines of the block runs: optionally a sine on inp and then one on the output with
    the inputs at vcm, at the corner's temperature and Iset 4 uA; then one ac point at each
    temperature and Iset, with the bulks checked."""
    lines = []
    if sine:
        # the output's own nodes settle within a quarter period; the input run keeps two
        # periods after one, as at fast a single period left the small third harmonic's
        # sign to the dividers' settling
        runs = (("", f"tran 0.5u {3 / SINE_HZ:g} {1 / SINE_HZ:g} 0.5u"),
                ("out_", f"tran 0.5u {1.25 / SINE_HZ:g} {0.25 / SINE_HZ:g} 0.5u"))
        for prefix, analysis in runs:
            if prefix:
                lines += [f"alter @vin[sin] = [ 0 0 {SINE_HZ:g} ]",
                          f"alter @vout[sin] = [ 0 {SINE_V:g} {SINE_HZ:g} ]"]
            lines += [analysis, "linearize i(vout)", f"let theta = 2*pi*{SINE_HZ:g}*time"]
            for harmonic in (1, 2, 3):
                lines += [f"let {prefix}sine{harmonic} = 2*mean(i(vout)*sin({harmonic}*theta))",
                          f"let {prefix}cosine{harmonic} = 2*mean(i(vout)*cos({harmonic}*theta))"]
            lines.append(f"print {prefix}sine1 {prefix}cosine1 {prefix}sine2 {prefix}cosine2 {prefix}sine3 {prefix}cosine3")
        lines += [f"alter @vout[sin] = [ 0 0 {SINE_HZ:g} ]"]

    # the Isets run up at the first temperature and down at the second, so that no step
    # jumps far: from 8 uA at 27 C straight to 1 uA at 70 C, the operating point fell into a
    # state with almost no gm
    for index, temp in enumerate(temps):
        lines.append(f"option temp={temp:g}")
        for iset in (isets if index % 2 == 0 else tuple(reversed(isets))):
            name = f"t{index}_i{iset}"
            lines += [f"let current = {iset}e-6"] + [f"alter @i{n}[dc] = $&current" for n in (1, 2, 3, 4)]
            lines += ["ac lin 1 5k 5k",
                      f"let gm_{name} = real(i(vout))",
                      f"print gm_{name}",
                      "setplot previous",
                      f"let bulk_err = vector({len(bulks)})"]
            lines += [f"let bulk_err[{n}] = v({bulk}) - v(vcm)" for n, bulk in enumerate(bulks)]
            lines += [f"let bulk_{name}_mv = 1000*vecmax(abs(bulk_err))",
                      f"print bulk_{name}_mv"]
    return "\n".join(lines)


def check_doubling(isets, gms, source):
    # the false operating point at 70 C and 1 uA still rose with Iset, from 1e-10 S
    for (low, gm_low), (high, gm_high) in zip(zip(isets, gms), zip(isets[1:], gms[1:])):
        step = (gm_high / gm_low) ** (1 / math.log2(high / low))
        if not GM_DOUBLING[0] <= step <= GM_DOUBLING[1]:
            raise BenchError(f"{source}: gm moves {step:.3g} times for each doubling of Iset from {low} to "
                             f"{high} uA, outside {GM_DOUBLING[0]} to {GM_DOUBLING[1]}: {gms}")


def block_run(corner, wiring, stage, temps, isets, sine=False):
    template = (BENCHES / "model_blocks.sp").read_text()
    tree = re.search(r"^xbias\s.*(?:\n\+.*)*", template, re.MULTILINE)
    if not tree:
        raise BenchError("model_blocks.sp has no bias tree xbias")
    tree_nets = set(tree.group(0).replace("+", " ").split()[1:-1])
    lines, bulks = stage_lines(wiring, STAGE_OUTPUTS[stage], tree_nets)
    deck = corner.deck("model_blocks.sp", f"model_{stage}", {
        "@STAGE@": "\n".join(lines),
        "@SINE_V@": f"{SINE_V:g}",
        "@SINE_HZ@": f"{SINE_HZ:g}",
        "@POINTS@": block_points(temps, isets, sine, bulks),
    })
    found = corner.spice(deck)
    gm = {}
    for index in range(len(temps)):
        for iset in isets:
            name = f"t{index}_i{iset}"
            value = need(found, f"gm_{name}", deck.name)
            if value <= 0:
                raise BenchError(f"{deck.name} gave gm_{name} = {value}, not positive")
            bulk_mv = need(found, f"bulk_{name}_mv", deck.name)
            if bulk_mv > BULK_LIMIT_MV:
                raise BenchError(f"{deck.name}: a bulk sits {bulk_mv:.1f} mV from vcm at {temps[index]:g} C and "
                                 f"Iset {iset} uA, a false operating point")
            gm[index, iset] = value
        check_doubling(isets, [gm[index, iset] for iset in isets], f"{deck.name} at {temps[index]:g} C")
    return gm, found, deck.name


def tanh_third_ratio(amplitude, vlin, points=512):
    """Third harmonic over fundamental of vlin tanh(v/vlin) for a sine of the amplitude."""
    first = third = 0.0
    for k in range(points):
        theta = 2 * math.pi * (k + 0.5) / points
        value = vlin * math.tanh(amplitude * math.sin(theta) / vlin)
        first += value * math.sin(theta)
        third += value * math.sin(3 * theta)
    return third / first


def linear_range(found, source):
    """VLIN_V of the tanh whose third harmonic at SINE_V matches the transistors'."""
    sine1, cosine1 = need(found, "sine1", source), need(found, "cosine1", source)
    sine3, cosine3 = need(found, "sine3", source), need(found, "cosine3", source)
    fundamental = math.hypot(sine1, cosine1)
    phase = math.atan2(cosine1, sine1)

    # the third harmonic that a compressive curve gives on the input's own phase; its
    # quadrature part comes from the dividers' memory and is left out
    third = sine3 * math.cos(3 * phase) + cosine3 * math.sin(3 * phase)
    if fundamental <= 0 or third <= 0:
        raise BenchError(f"{source}: the OTA's current is not compressive at {1e3 * SINE_V:g} mV "
                         f"(third harmonic {third:.3g} A in phase), so no tanh limit fits")
    distortion = {
        "ota_hd2_pct": 100 * math.hypot(need(found, "sine2", source), need(found, "cosine2", source)) / fundamental,
        "ota_hd3_pct": 100 * math.hypot(sine3, cosine3) / fundamental,
    }

    # the ratio falls as vlin grows, from 1/3 for a square wave; bisect in log vlin
    ratio = third / fundamental
    if ratio >= tanh_third_ratio(SINE_V, 1e-3 * SINE_V):
        raise BenchError(f"{source}: the third harmonic is {100 * ratio:.1f}% of the fundamental, "
                         "beyond any tanh")
    low, high = math.log(1e-3 * SINE_V), math.log(1e4 * SINE_V)
    for _ in range(60):
        middle = (low + high) / 2
        if tanh_third_ratio(SINE_V, math.exp(middle)) > ratio:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2), distortion


def common_mode_slope(found, source):
    """GM_CM_PER_V, the relative slope of gm against the common-mode input, from the second
    harmonic of the block run: inp carries the sine and inn sits at vcm, so vd is the sine and
    vc half of it, and gm vd (1 + k vc) has -k gm A^2/4 cos(2 theta) as its second harmonic."""
    sine1, cosine1 = need(found, "sine1", source), need(found, "cosine1", source)
    sine2, cosine2 = need(found, "sine2", source), need(found, "cosine2", source)
    fundamental = math.hypot(sine1, cosine1)
    if fundamental <= 0:
        raise BenchError(f"{source}: no fundamental in the OTA's current")
    phase = math.atan2(cosine1, sine1)

    # the part on the input's own phase; the quadrature part comes from the dividers' memory
    second = -(cosine2 * math.cos(2 * phase) - sine2 * math.sin(2 * phase))
    slope = 4 * second / (fundamental * SINE_V)
    if abs(slope) > GM_CM_LIMIT_PER_V:
        raise BenchError(f"{source}: the second harmonic gives gm a slope of {slope:.3g}/V against the "
                         f"common-mode input, beyond {GM_CM_LIMIT_PER_V:g}/V")
    return slope


def output_curvature(found, source, gm_s):
    """GO2_PER_V and GO3_PER_V2, the output current's second- and third-order terms against the
    output's own swing u about vcm, over gm: with the inputs at vcm and u = A sin(theta), the
    current's h2 u^2 + h3 u^3 gives -h2 A^2/2 cos(2 theta) and -h3 A^3/4 sin(3 theta). The
    quadrature parts, from the output's capacitance, are left out."""
    cosine2 = need(found, "out_cosine2", source)
    sine3 = need(found, "out_sine3", source)
    for name in ("out_sine1", "out_cosine1", "out_sine2", "out_cosine3"):
        need(found, name, source)
    if gm_s <= 0:
        raise BenchError(f"{source}: gm {gm_s} is not positive")
    go2 = -2 * cosine2 / SINE_V ** 2 / gm_s
    go3 = -4 * sine3 / SINE_V ** 3 / gm_s
    # either term as an input error at SINE_V, against SINE_V
    for name, value, order in (("GO2_PER_V", go2, 2), ("GO3_PER_V2", go3, 3)):
        if abs(value) * SINE_V ** (order - 1) > GO_LIMIT:
            raise BenchError(f"{source}: {name} = {value:.3g} makes {100 * abs(value) * SINE_V ** (order - 1):.1f}% "
                             f"of a {1e3 * SINE_V:g} mV swing, beyond {100 * GO_LIMIT:g}%")
    return go2, go3


def block_runs(corner, wiring):
    temps = (corner.temp_c, corner.other_temp_c)
    gm, found, source = block_run(corner, wiring, "ota1", temps, ISETS_UA, sine=True)
    vlin_v, distortion = linear_range(found, source)
    gm_cm_per_v = common_mode_slope(found, source)
    go2_per_v, go3_per_v2 = output_curvature(found, source, gm[0, 4])

    # option temp must have reached the models
    shift = gm[1, 4] / gm[0, 4] - 1
    if abs(shift) < TEMP_SHIFT_MIN:
        raise BenchError(f"gm at {temps[1]:g} C is within {TEMP_SHIFT_MIN:.0e} of gm at {temps[0]:g} C; "
                         "the temperature did not change")

    # OTA2 and OTA3 as the filter wires them, and OTA4, at Iset 4 uA
    gm2 = block_run(corner, wiring, "ota2", temps[:1], (4,))[0][0, 4]
    gm3 = block_run(corner, wiring, "ota3", temps[:1], (4,))[0][0, 4]
    deck4 = corner.deck("model_ota4.sp", "model_ota4")
    gm4 = need(corner.spice(deck4), "gm4p", deck4.name)
    return gm, gm2, gm3, gm4, vlin_v, gm_cm_per_v, go2_per_v, go3_per_v2, distortion


def fit(corner, gm):
    # ln gm is a parabola in ln(Iset/4 uA): one power law read 2 to 4 % high at 1 and 8 uA
    xs = [math.log(iset * 1e-6 / ISET_REF_A) for iset in ISETS_UA]
    intercept, gm_exp_iset, gm_curv_iset = fit_polynomial(xs, [math.log(gm[0, iset]) for iset in ISETS_UA], 2)

    # temperature exponent: the mean log ratio over the four Isets
    kelvin_ratio = math.log((corner.other_temp_c + KELVIN) / (corner.temp_c + KELVIN))
    gm_exp_temp = sum(math.log(gm[1, iset] / gm[0, iset]) for iset in ISETS_UA) / len(ISETS_UA) / kelvin_ratio
    return math.exp(intercept), gm_exp_iset, gm_curv_iset, gm_exp_temp


def gm_model(parameters, iset_a):
    x = math.log(iset_a / parameters["ISET_REF_A"])
    return parameters["GM_REF_S"] * math.exp(parameters["GM_EXP_ISET"] * x + parameters["GM_CURV_ISET"] * x * x)


def filter_run(corner, wiring):
    deck = corner.deck("model_filter.sp", "model_filter", {
        "@PORTS@": sp_ports(SP_PORTS),
        "@CAPACITANCES@": capacitance_reading(SP_PORTS, CAP_READINGS),
        "@BULK_CHECK@": bulk_check(wiring, "bulk_mv"),
        "@SAVE@": "save " + " ".join(["vin", "vcm", VO, V1, V2, *sorted(wiring.bulk_expectations())]),
        "@TUNING_ENDS@": " ".join(str(iset) for iset in TUNING_ENDS_UA),
    }, with_surroundings=("surroundings.spice", TOP_CELLS))
    found = corner.spice(deck)
    names = ("f0_hz", "gain_500", "offset_v", "bulk_err_mv", "gm1p_filter_s", "gm1n_filter_s",
             "gm2p_filter_s", "gm2n_filter_s", "gm3p_filter_s")
    names += tuple(f"{prefix}_iset{iset}{suffix}" for iset in TUNING_ENDS_UA
                   for prefix, suffix in (("f0", "_hz"), ("bulk_err", "_mv")))
    result = {name: need(found, name, deck.name) for name in names}
    for name in [name for name in result if name.startswith("bulk_err")]:
        if result[name] > BULK_LIMIT_MV:
            raise BenchError(f"{deck.name}: a bulk sits {result[name]:.1f} mV from its divider value "
                             f"({name}), a false operating point")
    result.update({f"{name}_f": value for name, value in capacitances(found, CAP_READINGS, deck.name).items()})
    for name in [name for name in result if name.startswith("f0")] + ["gain_500"]:
        if result[name] <= 0:
            raise BenchError(f"the filter's transfer gave {name} = {result[name]}")
    return result


def unit_current_fit(found, source):
    """IU_A, IU_TC1_PER_K and IU_TC2_PER_K2 of the quadratic in T - 27 C through the unit current
    at the three temperatures of the block deck."""
    currents_ua = [need(found, name, source) for name in IU_FIGURES]
    for name, value in zip(IU_FIGURES, currents_ua):
        if value <= 0:
            raise BenchError(f"{source} gave {name} = {value}, not positive")
    reference = currents_ua[IU_TEMPS_C.index(IU_TEMP_REF_C)]
    rows, ratios = [], []
    for temp, current in zip(IU_TEMPS_C, currents_ua):
        if temp != IU_TEMP_REF_C:
            rows.append([temp - IU_TEMP_REF_C, (temp - IU_TEMP_REF_C) ** 2])
            ratios.append(current / reference - 1)
    tc1, tc2 = solve(rows, ratios)
    return reference * 1e-6, tc1, tc2


def tracked_iset(parameters, word, temp_c):
    """Each Iset of the tracked model at the word and temperature."""
    dt = temp_c - IU_TEMP_REF_C
    unit = parameters["IU_A"] * (1 + parameters["IU_TC1_PER_K"] * dt + parameters["IU_TC2_PER_K2"] * dt * dt)
    return (word + 1) * unit / 2


def track_block_run(corner):
    corner.require(TRACK_LIBRARY_CELLS, "track_block.sp")
    deck = corner.deck("track_block.sp", "track_block")
    found = corner.spice(deck)
    return unit_current_fit(found, deck.name), {name: found[name] for name in IU_FIGURES}


def track_filter_run(corner):
    corner.require(TRACK_LIBRARY_CELLS, "model_track.sp")
    wiring = Wiring(read_cells(WIRING_CELLS + ("lowmibq_track",)), "lowmibq_track", TRACK_PINS)
    expected = wiring.bulk_expectations()
    nets = {"vin", "vcm", VO, *expected}
    for formula in expected.values():
        nets.update(re.findall(r"v\(([^)]+)\)", formula))
    deck = corner.deck("model_track.sp", "model_track", {
        "@WORD@": str(TRACK_WORD),
        "@TEMP@": f"{TRACK_TEMP_C:g}",
        "@BULK_CHECK@": bulk_check(wiring, "bulk_mv"),
        "@SAVE@": "save " + " ".join(sorted(nets)),
    }, with_surroundings=("track_surroundings.spice", TRACK_TOP_CELLS))
    found = corner.spice(deck)
    f0_hz = need(found, "track_f0_hz", deck.name)
    bulk_err_mv = need(found, "track_bulk_err_mv", deck.name)
    if bulk_err_mv > BULK_LIMIT_MV:
        raise BenchError(f"{deck.name}: a bulk sits {bulk_err_mv:.1f} mV from its divider value, "
                         "a false operating point")
    if f0_hz <= 0:
        raise BenchError(f"the tracked filter's transfer gave track_f0_hz = {f0_hz}")
    return f0_hz, bulk_err_mv


def q_formula_err(gm1, gm2, c1, c2):
    """Q = sqrt(gm1 C2 / (gm2 C1)) against Butterworth, in percent."""
    if min(gm1, gm2, c1, c2) <= 0:
        raise BenchError(f"Q formula from gm1 {gm1}, gm2 {gm2}, C1 {c1}, C2 {c2}: each must be positive")
    return 100 * (math.sqrt(gm1 * c2 / (gm2 * c1)) / Q_TARGET - 1)


def model_f0(corner, parameters, iset_a, word=None):
    """The model's f0 with every iset pin at iset_a, or in the tracked mode at the word, where
    iset_a is its Iset and places the grid."""
    testbench = MODEL / "tb_model_f0.sv"
    models = [MODEL / "lowmibq.sv"]
    if word is not None:
        models.append(MODEL / "lowmibq_track.sv")
    for path in (testbench, *models):
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} does not exist")

    # the model's grid sits on its own ideal f0, so a filter that has left the model still
    # gives a figure
    f_center_hz = gm_model(parameters, iset_a) / (2 * math.pi * math.sqrt(parameters["C1_F"] * parameters["C2_F"]))

    # below 5 kHz the step grows with the period, up to MODEL_STEP_MAX_NS
    step_ns = min(MODEL_STEP_MAX_NS, MODEL_STEP_NS * max(1.0, 5e3 / f_center_hz))
    run_parameters = dict(parameters, F_CENTER_HZ=f_center_hz, STEP_NS=step_ns)
    if word is None:
        name = f"model_f0_iset{round(iset_a * 1e6)}"
        run_parameters["ISET_A"] = iset_a
    else:
        name = f"model_track_f0_code{word + 1}"
        run_parameters.update(TRACKED=1, WORD=word)
    arguments = corner.work / f"{name}.f"
    arguments.write_text(
        "".join(f"+parameter+tb_model_f0.{key}={value!r}\n" for key, value in run_parameters.items()))

    image = corner.work / f"{name}.vvp"
    log = corner.work / f"{name}.log"
    try:
        code = run(["iverilog", "-g2012", "-I", str(MODEL), "-o", str(image), "-c", str(arguments),
                    str(testbench), *map(str, models)], corner.work / f"{name}_compile.log", corner.work)
        if code != 0:
            raise BenchError(f"iverilog exited with {code}; see {corner.work / (name + '_compile.log')}")
        start = cpu_seconds()
        code = run(["vvp", "-n", str(image)], log, corner.work)
    except FileNotFoundError as missing:
        raise BenchError(f"{missing.filename} is not on PATH")
    seconds = cpu_seconds() - start
    corner.cpu_s += seconds
    print(f"{image.name}: {seconds:.1f} s of CPU")
    if code != 0:
        raise BenchError(f"vvp exited with {code}; see {log}")
    return need(figures(log.read_text(errors="replace")), "f0_model_hz", "the model's run")


def main():
    corner = Corner()
    wiring = Wiring()
    (iu_a, iu_tc1_per_k, iu_tc2_per_k2), iu_ua = track_block_run(corner)
    gm, gm2, gm3, gm4, vlin_v, gm_cm_per_v, go2_per_v, go3_per_v2, distortion = block_runs(corner, wiring)
    gm_ref_s, gm_exp_iset, gm_curv_iset, gm_exp_temp = fit(corner, gm)
    transistors = filter_run(corner, wiring)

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
        "GM_CURV_ISET": gm_curv_iset,
        "GM_EXP_TEMP": gm_exp_temp,
        "GM3_RATIO": gm3 / gm[0, 4],
        "GM4_RATIO": gm4 / gm[0, 4],
        "VLIN_V": vlin_v,
        "GM_CM_PER_V": gm_cm_per_v,
        "GO2_PER_V": go2_per_v,
        "GO3_PER_V2": go3_per_v2,
        "GAIN": transistors["gain_500"],
        "VOS_V": transistors["offset_v"],
    }

    # OTA3 in place against its block run, which takes its wiring from the schematic
    gm3_place_err = transistors["gm3p_filter_s"] / gm3 - 1
    if abs(gm3_place_err) > GM3_PLACE_LIMIT:
        raise BenchError(f"OTA3's gm in the filter is {100 * gm3_place_err:+.1f}% off its block run's "
                         f"({transistors['gm3p_filter_s']:.4g} against {gm3:.4g} S)")

    f0_model_hz = {iset: model_f0(corner, parameters, iset * 1e-6) for iset in (4,) + TUNING_ENDS_UA}
    f0_transistors_hz = {4: transistors["f0_hz"]}
    f0_transistors_hz.update({iset: transistors[f"f0_iset{iset}_hz"] for iset in TUNING_ENDS_UA})
    f0_err_pct = {iset: 100 * (f0_model_hz[iset] / f0_transistors_hz[iset] - 1) for iset in f0_model_hz}

    q_formula_err_pct = q_formula_err(gm[0, 4], gm2, transistors["c1_f"], transistors["c2_f"])

    # the tracked filter at code 8 and 27 C, with Iu(T) from the bias block
    parameters.update(IU_A=iu_a, IU_TC1_PER_K=iu_tc1_per_k, IU_TC2_PER_K2=iu_tc2_per_k2)
    track_f0_transistors_hz, track_bulk_err_mv = track_filter_run(corner)
    track_iset_a = tracked_iset(parameters, TRACK_WORD, TRACK_TEMP_C)
    track_f0_model_hz = model_f0(corner, dict(parameters, TEMP_C=TRACK_TEMP_C), track_iset_a, TRACK_WORD)
    track_f0_err_pct = 100 * (track_f0_model_hz / track_f0_transistors_hz - 1)

    record = {
        "corner": corner.name,
        "vdd_v": corner.vdd_v,
        "parameters": {name: value for name, value in parameters.items() if name != "VDD_V"},
        "block_gm_s": {f"{t:g}C_{iset}uA": gm[index, iset]
                       for index, t in enumerate((corner.temp_c, corner.other_temp_c)) for iset in ISETS_UA},
        "block_gm2_s": gm2,
        "block_gm3_s": gm3,
        "block_gm4_s": gm4,
        "ota_distortion": distortion,
        "filter": transistors,
        "f0_model_hz": {f"{iset}uA": value for iset, value in f0_model_hz.items()},
        "f0_err_pct": {f"{iset}uA": value for iset, value in f0_err_pct.items()},
        "q_formula_err_pct": q_formula_err_pct,
        "track": {
            "code": TRACK_WORD + 1,
            "iu_ua": {f"{temp:g}C": iu_ua[name] for temp, name in zip(IU_TEMPS_C, IU_FIGURES)},
            "iset_a": track_iset_a,
            "f0_model_hz": track_f0_model_hz,
            "f0_transistors_hz": track_f0_transistors_hz,
            "f0_err_pct": track_f0_err_pct,
            "bulk_err_mv": track_bulk_err_mv,
        },
    }
    (corner.work / "model_params.json").write_text(json.dumps(record, indent=2) + "\n")

    in_place = math.sqrt(transistors["gm1n_filter_s"] * transistors["gm2p_filter_s"])
    shown = {
        "f0_err_pct": f0_err_pct[4],
        "f0_err_iset1_pct": f0_err_pct[1],
        "f0_err_iset8_pct": f0_err_pct[8],
        "q_formula_err_pct": q_formula_err_pct,
        "f0_model_hz": f0_model_hz[4],
        "f0_transistors_hz": f0_transistors_hz[4],
        "f0_model_iset1_hz": f0_model_hz[1],
        "f0_transistors_iset1_hz": f0_transistors_hz[1],
        "f0_model_iset8_hz": f0_model_hz[8],
        "f0_transistors_iset8_hz": f0_transistors_hz[8],
        "c1_f": transistors["c1_f"],
        "c2_f": transistors["c2_f"],
        "co_f": transistors["co_f"],
        "gm_ref_s": gm_ref_s,
        "gm_exp_iset": gm_exp_iset,
        "gm_curv_iset": gm_curv_iset,
        "gm_exp_temp": gm_exp_temp,
        "gm_fit_err_pct": 100 * (gm_ref_s / gm[0, 4] - 1),
        "gm_filter_err_pct": 100 * (gm_ref_s / in_place - 1),
        "gm2_ratio": gm2 / gm[0, 4],
        "gm3_ratio": parameters["GM3_RATIO"],
        "gm3_place_err_pct": 100 * gm3_place_err,
        "gm4_ratio": parameters["GM4_RATIO"],
        "vlin_v": vlin_v,
        "gm_cm_per_v": gm_cm_per_v,
        "go2_per_v": go2_per_v,
        "go3_per_v2": go3_per_v2,
        "ota_hd2_pct": distortion["ota_hd2_pct"],
        "ota_hd3_pct": distortion["ota_hd3_pct"],
        "gain": parameters["GAIN"],
        "vos_v": parameters["VOS_V"],
        "track_f0_err_pct": track_f0_err_pct,
        "track_f0_model_hz": track_f0_model_hz,
        "track_f0_transistors_hz": track_f0_transistors_hz,
        "iu_a": iu_a,
        "iu_tc1_per_k": iu_tc1_per_k,
        "iu_tc2_per_k2": iu_tc2_per_k2,
    }
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    print(f"model bench: {corner.cpu_s:.1f} s of CPU in its simulations")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
