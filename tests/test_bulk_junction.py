import math
import os
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELLS = ["lowmibq", "lowmibq_open", "lowmibq_core", "mibd_ota", "mibd_ota2", "mibd_div", "pseudo_res", "pseudo_pair",
         "c_array", "bias_tree", "nwell_junction"]
TOP = "lowmibq"
OPEN_INSTANCE = "xopen"
CORE = "lowmibq_core"
BULKS = ["bp1", "bn1", "bp2", "bn2", "bp3", "bn3", "bp4", "bn4"]
DRAWN_BULKS = ["bp1", "bn1", "bp2", "bn2"]
# OTA3 is two MI-OTAs on the same bulks, and OTA4 holds twice its pair and its stacks
SAME_AS_DRAWN = {"bp3": 2, "bn3": 2, "bp4": 2, "bn4": 2}
JUNCTION = "nwell_junction"
SIZES = ("area", "perimeter", "wells")
SIMULATION_ONLY = {JUNCTION, "cparasitic"}
REVERSE_BIAS = 0.5
TOLERANCE = 0.05

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpf])?[a-z]*(?![\w.])", re.I)
TOKEN = re.compile(r"\S+?=\{[^}]*\}|\S+=\'[^\']*\'|\S+")
FUNCTIONS = {"ln": math.log, "log": math.log, "sqrt": math.sqrt, "exp": math.exp, "abs": abs, "min": min, "max": max}


def evaluate(text, scope):
    """A SPICE parameter expression (braces, quotes, unit suffixes) in a scope of numbers."""
    text = text.strip().strip("{}'\"")

    def number(match):
        value = float(match[1] + (match[2] or ""))
        return repr(value * SUFFIX.get((match[3] or "").lower(), 1.0))

    return float(eval(NUMBER.sub(number, text), {"__builtins__": {}}, FUNCTIONS | scope))


def parameters(table, scope):
    """Instance parameters as numbers, None where an expression can't be evaluated here."""
    values = {}
    for key, value in table.items():
        try:
            values[key] = evaluate(value, scope | {name: number for name, number in values.items() if number is not None})
        except (NameError, SyntaxError, TypeError, ValueError, ZeroDivisionError):
            values[key] = None
    return values


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s(;|\$\s).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_assignments(words):
    nodes, params = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        elif word.lower() != "params:":
            nodes.append(word.lower())
    return nodes, params


def read_subcircuits(paths):
    """Every .subckt of the files: ports, default parameters and x instances."""
    cells = {}
    for path in paths:
        current = None
        for line in logical_lines(pathlib.Path(path).read_text()):
            words = TOKEN.findall(line)
            first = words[0].lower()
            if first == ".subckt":
                ports, defaults = split_assignments(words[2:])
                current = cells[words[1].lower()] = {"ports": ports, "defaults": defaults, "instances": []}
            elif first == ".ends":
                current = None
            elif current is not None and first.startswith("x"):
                nodes, params = split_assignments(words[1:])
                current["instances"].append((first, nodes[:-1], nodes[-1], params))
    return cells


def kit_cells():
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    names = set()
    for path in folder.glob("*.lib"):
        names |= {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text(errors="replace"))}
    return names


def flatten(cells, kit, top):
    """Kit device and junction instances of the top cell, with nets named from the level that owns them."""
    devices, junctions, findings, instances = [], [], [], []

    def walk(cell, prefix, nets, scope, under_core):
        for name, nodes, child, params in cells[cell]["instances"]:
            path = prefix + name
            mapped = [nets.get(node, prefix + node) if node not in ("0", "gnd") else "0" for node in nodes]
            instances.append({"path": path, "cell": child, "nodes": mapped, "parent": cell})
            if under_core and child in SIMULATION_ONLY:
                findings.append(f"{path}: {child} sits under the drawn core, whose cells hold only kit devices")
            if child in cells and len(mapped) != len(cells[child]["ports"]):
                findings.append(f"{path}: {len(mapped)} nodes on {child}, which has {len(cells[child]['ports'])} ports")
            elif child == JUNCTION:
                values = parameters(cells[JUNCTION]["defaults"] | params, scope)
                if any(values.get(size) is None for size in SIZES):
                    findings.append(f"{path}: {', '.join(SIZES)} of {JUNCTION} do not evaluate to numbers")
                    continue
                junctions.append({"path": path, "nodes": mapped, "parent": cell} | {size: values[size] for size in SIZES})
            elif child in cells:
                walk(child, path + ".", dict(zip(cells[child]["ports"], mapped)),
                     parameters(cells[child]["defaults"] | params, scope), under_core or child == CORE)
            elif child in kit or child == "cparasitic":
                devices.append({"path": path, "cell": child, "nodes": mapped})
            else:
                findings.append(f"{path}: the cell {child} is neither in the netlist nor in the kit")

    if top not in cells:
        return devices, junctions, [f"no subcircuit {top}"], instances
    walk(top, "", {port: port for port in cells[top]["ports"]}, {}, False)
    return devices, junctions, findings, instances


def junction_findings(paths, kit):
    """What is wrong with the bulk junctions of the whole filter's netlist; an empty list when nothing is."""
    cells = read_subcircuits(paths)
    missing = [name for name in (JUNCTION, CORE) if name not in cells]
    if missing:
        return [], [f"no subcircuit {name}" for name in missing]
    devices, junctions, findings, instances = flatten(cells, kit, TOP)
    bulks = {f"{OPEN_INSTANCE}.{name}": name for name in BULKS}
    bodies = {device["nodes"][3] for device in devices if device["cell"] in ("sg13_lv_pmos", "sg13_lv_nmos")}
    for net, name in bulks.items():
        found = [junction for junction in junctions if junction["nodes"][0] == net]
        if len(found) != 1:
            findings.append(f"bulk net {name} carries {len(found)} {JUNCTION} instances, not 1")
        for junction in found:
            # the drawn core is replaced by its extraction, which keeps no well junction
            if junction["path"].count(".") != 1 or not junction["path"].startswith(f"{OPEN_INSTANCE}."):
                findings.append(f"{junction['path']} on {name} is not placed in lowmibq_open")
            if junction["nodes"][1] != "vss":
                findings.append(f"{junction['path']} on {name} goes to {junction['nodes'][1]}, not vss")
        if net not in bodies:
            findings.append(f"bulk net {name} is the body of no transistor")
    for junction in junctions:
        if junction["nodes"][0] not in bulks:
            findings.append(f"{junction['path']} sits on {junction['nodes'][0]}, which is no bulk net")
    return junctions, findings


def bulk_sizes(junctions):
    """{bulk: (area, perimeter, wells)} of the junctions on the bulk nets."""
    return {junction["nodes"][0].split(".", 1)[1]: tuple(junction[size] for size in SIZES) for junction in junctions}


def filter_netlist():
    return [ROOT / "spice" / f"{cell}.spice" for cell in CELLS]


def drawn_wells(folder):
    """{bulk: (area, perimeter, wells)} as the core's layout script prints them."""
    gds = pathlib.Path(folder) / "lowmibq_core.gds"
    done = subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(ROOT / "layout" / "lowmibq_core.py"), "--out", str(gds)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise AssertionError(f"the layout script failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    found = {}
    for name, area, perimeter, wells in re.findall(r"(?m)^well (\w+) area_um2=(\S+) perimeter_um=(\S+) wells=(\d+)\s*$", done.stdout):
        found[name] = (float(area), float(perimeter), int(wells))
    return found


def kit_junction_capacitance(area, perimeter, wells, reverse_bias):
    """Depletion capacitance of the kit's ddnwpsub at a reverse bias, from its model cards, for wells
    of the given total area (um2) and perimeter (um)."""
    library = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "diodes.lib"
    match = re.search(r"(?ims)^\.subckt\s+ddnwpsub\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", library.read_text())
    if not match:
        raise AssertionError(f"no ddnwpsub subcircuit in {library}")
    well, substrate = match[1].lower(), match[2].lower()
    given = {"ab": area * 1e-12, "pb": perimeter * 1e-6}
    scope, models, diodes, active = {}, {}, [], [True]
    for line in logical_lines(match[3]):
        words = TOKEN.findall(line)
        first = words[0].lower()
        if first == ".params" or first == ".param":
            for word in words[1:]:
                key, value = word.split("=", 1)
                scope[key.lower()] = given[key.lower()] if key.lower() in given else evaluate(value, scope)
        elif first == ".if":
            active.append(active[-1] and bool(evaluate(line[3:].strip().strip("()"), scope)))
        elif first == ".else":
            active[-1] = not active[-1] and active[-2]
        elif first == ".endif":
            active.pop()
        elif first == ".model":
            models[words[1].lower()] = {key.lower(): value for key, value in (word.split("=", 1) for word in words[3:] if "=" in word)}
        elif first.startswith("d") and active[-1]:
            nodes, params = split_assignments(words[1:])
            diodes.append((nodes, params))
    total = 0.0
    for (anode, cathode, model), params in diodes:
        if (anode, cathode) != (substrate, well):
            raise AssertionError(f"ddnwpsub has a diode from {anode} to {cathode}, not from the substrate to the well")
        cards = models[model]

        def card(*names, default):
            for name in names:
                if name in cards:
                    return evaluate(cards[name], scope)
            return default

        # the kit's corner term is fixed for one well
        count = wells if "corner" in model else 1
        area_factor = evaluate(params.get("area", "1"), scope)
        perimeter_factor = evaluate(params.get("pj", "0"), scope)
        vj = card("vj", "pb", default=1.0)
        total += count * card("cj", "cjo", "cj0", default=0.0) * area_factor * (1 + reverse_bias / vj) ** -card("mj", "m", default=0.5)
        total += count * card("cjsw", "cjp", default=0.0) * perimeter_factor * (1 + reverse_bias / card("php", default=vj)) ** -card("mjsw", default=0.33)
    return total


def measured_capacitances(sizes, folder, cell=JUNCTION):
    """nwell_junction alone in a plain ngspice ac run at the reverse bias, one instance a size.

    Its diode cards are the project's own, so the run needs no kit model library."""
    lines = ["nwell_junction capacitance at reverse bias", f".include {ROOT / 'spice' / 'nwell_junction.spice'}"]
    for index, (area, perimeter, wells) in enumerate(sizes):
        lines += [f"vw{index} well{index} 0 dc {REVERSE_BIAS} ac 1",
                  f"xj{index} well{index} 0 {cell} area={area!r} perimeter={perimeter!r} wells={wells!r}"]
    lines += [".control", "ac lin 1 1k 1k"]
    for index in range(len(sizes)):
        lines += [f"let cj{index} = abs(imag(i(vw{index}))) / (2 * pi * 1k)", f"print cj{index}"]
    lines += [".endc", ".end"]
    deck = pathlib.Path(folder) / "junction.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*error", output):
        raise RuntimeError(f"the junction run failed:\n{output[-2000:]}")
    found = dict(re.findall(r"(?m)^(cj\d+) = (\S+)", output))
    missing = [index for index in range(len(sizes)) if f"cj{index}" not in found]
    if missing:
        raise RuntimeError(f"the junction run printed no capacitance for {missing}")
    return [float(found[f"cj{index}"]) for index in range(len(sizes))]


class BulkJunctions(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.kit = kit_cells()
        if not cls.kit:
            raise AssertionError("no kit subcircuits found under $PDK_ROOT")
        cls.paths = filter_netlist()
        for path in cls.paths:
            if not path.is_file() or not path.read_text().strip():
                raise AssertionError(f"{path.relative_to(ROOT)} is missing or empty")

    def test_every_bulk_carries_one_junction(self):
        junctions, findings = junction_findings(self.paths, self.kit)
        self.assertEqual(findings, [])
        self.assertEqual(sorted(bulk_sizes(junctions)), sorted(BULKS))

    def test_junctions_hold_the_drawn_wells(self):
        sizes = bulk_sizes(junction_findings(self.paths, self.kit)[0])
        with tempfile.TemporaryDirectory() as folder:
            drawn = drawn_wells(folder)
        self.assertEqual(sorted(drawn), sorted(DRAWN_BULKS))
        for bulk in DRAWN_BULKS:
            with self.subTest(bulk=bulk):
                area, perimeter, wells = sizes[bulk]
                self.assertAlmostEqual(area, drawn[bulk][0], delta=0.01)
                self.assertAlmostEqual(perimeter, drawn[bulk][1], delta=0.01)
                self.assertEqual(wells, drawn[bulk][2])
        for bulk, factor in SAME_AS_DRAWN.items():
            with self.subTest(bulk=bulk):
                self.assertEqual(sizes[bulk], tuple(factor * value for value in sizes["bp1"]))

    def test_junction_capacitance(self):
        sizes = sorted(set(bulk_sizes(junction_findings(self.paths, self.kit)[0]).values()))
        self.assertGreaterEqual(len(sizes), 2)
        with tempfile.TemporaryDirectory() as folder:
            measured = measured_capacitances(sizes, folder)
        for (area, perimeter, wells), value in zip(sizes, measured):
            expected = kit_junction_capacitance(area, perimeter, wells, REVERSE_BIAS)
            with self.subTest(area=area, perimeter=perimeter, wells=wells):
                self.assertGreater(expected, 0)
                self.assertLess(abs(value / expected - 1), TOLERANCE, f"{value:.4g} F measured, {expected:.4g} F from the cards")

    def copy_with(self, folder, cell, old, new):
        return self.copy_with_paths(folder, self.paths, cell, old, new)

    def copy_with_paths(self, folder, given, cell, old, new):
        """The filter's netlist with one line of one cell changed, in a temporary folder."""
        paths = []
        for path in given:
            if path.stem == cell:
                text = path.read_text()
                changed = re.sub(old, new, text, count=1, flags=re.M)
                self.assertNotEqual(changed, text, f"no line matching {old} in {path.name}")
                path = pathlib.Path(folder) / path.name
                path.write_text(changed)
            paths.append(path)
        return paths

    def test_removed_junction_is_found(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = self.copy_with(folder, "lowmibq_open", r"^x\w+\s+bn2\s+vss\s+nwell_junction.*$", "")
            _, findings = junction_findings(paths, self.kit)
        self.assertEqual(findings, [f"bulk net bn2 carries 0 {JUNCTION} instances, not 1"])

    def test_junction_to_wrong_net_is_found(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = self.copy_with(folder, "lowmibq_open", r"^(x\w+\s+bp3\s+)vss(\s+nwell_junction)", r"\1vdd\2")
            _, findings = junction_findings(paths, self.kit)
        self.assertTrue(any("bp3" in finding and "vdd" in finding for finding in findings), findings)

    def test_junction_inside_core_is_found(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = self.copy_with(folder, "lowmibq_open", r"^x\w+\s+bp1\s+vss\s+nwell_junction.*$", "")
            paths = self.copy_with_paths(folder, paths, "lowmibq_core", r"^\.ends", "xjcore bp1 vss nwell_junction\n.ends")
            _, findings = junction_findings(paths, self.kit)
        self.assertIn("xopen.xcore.xjcore on bp1 is not placed in lowmibq_open", findings)
        self.assertIn("xopen.xcore.xjcore: nwell_junction sits under the drawn core, whose cells hold only kit devices", findings)

    def test_wire_load_under_core_is_found(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = self.copy_with(folder, "mibd_div", r"^\.ends", "xw1 in1 ref cparasitic c=5f\n.ends")
            _, findings = junction_findings(paths, self.kit)
        self.assertTrue(findings)
        self.assertTrue(all("cparasitic sits under the drawn core" in finding for finding in findings), findings)

    def test_inner_well_junction_is_found(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = self.copy_with(folder, "pseudo_res", r"^\.ends", "xj1 n1 0 nwell_junction\n.ends")
            _, findings = junction_findings(paths, self.kit)
        self.assertTrue(any("n1, which is no bulk net" in finding for finding in findings), findings)
        self.assertTrue(any("sits under the drawn core" in finding for finding in findings), findings)

    def test_missing_level_is_found(self):
        paths = [path for path in self.paths if path.stem != "lowmibq_core"]
        _, findings = junction_findings(paths, self.kit)
        self.assertTrue(any("lowmibq_core" in finding for finding in findings), findings)

    def test_failed_run_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RuntimeError):
                measured_capacitances([(300.0, 70.0, 1)], folder, cell="nokit_junction")

    def test_card_arithmetic(self):
        # one 20 x 15 um well at 0.5 V from the ddnwpsub cards (xd = 0), each term cj * size * (1 + v/pb)^-m:
        # area 300 um2, perimeter 70 um, corner 14.4 um give 14.78 + 27.98 + 4.56 fF
        self.assertAlmostEqual(kit_junction_capacitance(300, 70, 1, 0.5) * 1e15, 47.3, delta=0.2)
        # two such wells: twice each term
        self.assertAlmostEqual(kit_junction_capacitance(600, 140, 2, 0.5) * 1e15, 94.6, delta=0.4)


if __name__ == "__main__":
    unittest.main()
