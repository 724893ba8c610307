"""Lane operating point from block solutions"""

import math
import re
from pathlib import Path

from . import bench

# Containers expanded into their instances; every other known cell is solved whole
CONTAINERS = ("lane_core", "subreceiver")

# Cells with no DC level of their own: the photodiode network and the pad's ESD diodes
PASSIVE = ("photocurrent", "subdiode", "bondwire", "wire_segment", "input_pad")

# Held latches start in a definite state: (high node, low node) pairs by cell
STATE_NODES = {
    "sampler_latch": [("qp", "qn")],
    "demux2_latch": [("qp", "qn")],
    "divider2": [("ap", "an"), ("outp", "outn")],
}
LATCH_SWING = 0.25

# Each block's bias reference device, whose current shows that its bias is up
REFERENCE_DEVICES = {
    "tia": "q.{path}.xqref.qnpn13g2[ic]",
    "postamp": "q.{path}.xqref.qnpn13g2[ic]",
    "sampler": "q.{path}.xms.xbias.xqref.qnpn13g2[ic]",
    "sampler_ms": "q.{path}.xbias.xqref.qnpn13g2[ic]",
    "threshold_dac": "q.{path}.xqref.qnpn13g2[ic]",
    "offset_loop": "n.{path}.xmref.nsg13_hv_nmos[ids]",
    "voter": "n.{path}.xmref.nsg13_hv_nmos[ids]",
    "demux2": "n.{path}.xmref.nsg13_hv_nmos[ids]",
    "divider2": "n.{path}.xmref.nsg13_hv_nmos[ids]",
    "clock_buffer": "n.{path}.xmref.nsg13_hv_nmos[ids]",
    "cml_to_cmos": "n.{path}.xmb.nsg13_hv_nmos[ids]",
    "bias": "n.{path}.xmn0.nsg13_hv_nmos[ids]",
}

BIAS_BRANCH = 50e-6
# The shunt across each ideal bias source keeps a pin from running away in
# the first Newton iterations. 1 Gohm moves the pin current by under 3 nA,
# so a block's own solve is at its design current.
BIAS_SHUNT = "1g"
REFERENCE = 100e-6


class OperatingError(bench.BenchError):
    """A block operating point that cannot be solved or read."""


class Instance:
    def __init__(self, name, nodes, cell, params):
        self.name = name
        self.nodes = nodes
        self.cell = cell
        self.params = params


class Subckt:
    def __init__(self, name, ports, params):
        self.name = name
        self.ports = ports
        self.params = params
        self.instances = []


def _logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise OperatingError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


# A token is a run of plain characters and braced or quoted expressions,
# which may hold spaces (Nx={max(1, floor(6*scale + 0.5))}).
_TOKEN = re.compile(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+")


def _tokens(line):
    return _TOKEN.findall(line)


def _split_instance(tokens):
    """Split an x line into name, nodes, cell and parameter text."""
    params = [t for t in tokens[1:] if "=" in t]
    plain = [t for t in tokens[1:] if "=" not in t]
    if not plain:
        raise OperatingError(f"instance without a cell: {' '.join(tokens)}")
    return Instance(tokens[0].lower(), [n.lower() for n in plain[:-1]], plain[-1].lower(), params)


def read_subckts(text):
    """Parse every .subckt in a netlist text into Subckt objects by name."""
    cells = {}
    current = None
    for line in _logical_lines(text):
        tokens = _tokens(line)
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise OperatingError(f"nested .subckt {tokens[1]}")
            ports, params = [], []
            for token in tokens[2:]:
                if token.lower() == "params:" or "=" in token:
                    params.append(token)
                else:
                    (params if params else ports).append(token.lower())
            current = Subckt(tokens[1].lower(), ports, params)
        elif head == ".ends":
            if current is None:
                raise OperatingError(".ends without .subckt")
            cells[current.name] = current
            current = None
        elif current is not None and head.startswith("x"):
            current.instances.append(_split_instance(tokens))
    if current is not None:
        raise OperatingError(f"unterminated .subckt {current.name}")
    return cells


def read_top_instances(text):
    """The x lines of a deck outside any .subckt."""
    result = []
    depth = 0
    for line in _logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head.startswith("x"):
            result.append(_split_instance(_tokens(line)))
    return result


def read_raw(path):
    """Node voltages of an ASCII ngspice raw file holding one operating point."""
    path = Path(path)
    if not path.is_file():
        raise OperatingError(f"missing solution file {path}")
    lines = path.read_text().splitlines()
    try:
        count = None
        names = []
        values = []
        index = 0
        while index < len(lines):
            line = lines[index]
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                for k in range(count):
                    fields = lines[index + 1 + k].split()
                    if int(fields[0]) != k:
                        raise ValueError(f"variable {k} out of order")
                    names.append((fields[1].lower(), fields[2]))
                index += count
            elif line.startswith("Values:"):
                body = " ".join(lines[index + 1:]).split()
                if int(body[0]) != 0:
                    raise ValueError("first point is not 0")
                values = [float(v) for v in body[1:1 + count]]
                if len(body) != count + 1:
                    raise ValueError("more than one point or a short record")
                break
            index += 1
    except (ValueError, IndexError, TypeError) as error:
        raise OperatingError(f"garbled solution file {path}: {error}") from error
    if count is None or len(values) != count or len(names) != count:
        raise OperatingError(f"garbled solution file {path}: no complete point")

    voltages = {}
    for (name, kind), value in zip(names, values):
        if not math.isfinite(value):
            raise OperatingError(f"{name} is not finite in {path}")
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = value
    return voltages


def supply_level(net, vcc, vdd):
    """Supply voltage of a net by its name, None for a signal net."""
    if net in ("0", "gnd", "cgnd"):
        return 0.0
    if net.startswith(("vcc", "cvcc", "bvcc")):
        return vcc
    if net.startswith(("vdd", "cvdd", "bvdd")):
        return vdd
    return None


def sampler_codes(code):
    """Six DAC codes in sampler order, from one code for every sampler or from six."""
    codes = [code] * 6 if isinstance(code, int) else list(code)
    if len(codes) != 6:
        raise ValueError(f"{len(codes)} codes for 6 samplers")
    for value in codes:
        if not 0 <= value <= 127:
            raise ValueError(f"code {value} is outside 0 .. 127")
    return codes


def lane_boundary(vcc, vdd, code, photocurrent, rst=0.0):
    """Levels of the nets the lane deck drives from outside the lane at t = 0.

    Voltages are plain numbers, currents into a net are ('i', amperes). The
    clock pins start with clk8p low, from a 50 ohm source into 50 ohm to vcc.
    """
    levels = {"clk8p": vcc - 0.25, "clk8n": vcc, "rst": rst, "irefp": ("i", REFERENCE)}
    for sampler, value in enumerate(sampler_codes(code)):
        for b in range(7):
            levels[f"c{sampler}_{b}"] = vdd if (value >> b) & 1 else 0.0
    for pin in ("sel_even0", "sel_even1", "sel_odd0", "sel_odd1"):
        levels[pin] = 0.0
    for sub in "abc":
        levels[f"in_{sub}"] = ("i", photocurrent)
        levels[f"xlane.xsr{sub}.corr"] = ("i", photocurrent / 2)
    return levels


def state_pairs(cells, cell, path, nets):
    """Output pairs (high node, low node) of every latch below an instance.

    nets maps the cell's ports to the names they have at the top of the deck,
    path is the instance's own prefix.
    """
    pairs = [(_resolve(high, path, nets), _resolve(low, path, nets)) for high, low in STATE_NODES.get(cell, [])]
    subckt = cells.get(cell)
    if subckt is None:
        return pairs
    for inst in subckt.instances:
        child = cells.get(inst.cell)
        if child is None:
            continue
        if len(child.ports) != len(inst.nodes):
            raise OperatingError(f"{path}{inst.name}: {len(inst.nodes)} nodes for {len(child.ports)} ports")
        child_nets = {port: _resolve(node, path, nets) for port, node in zip(child.ports, inst.nodes)}
        pairs += state_pairs(cells, inst.cell, f"{path}{inst.name}.", child_nets)
    return pairs


def state_nodesets(pairs, vcc):
    """Nodesets that put every latch of pairs in one state."""
    result = {}
    for high, low in pairs:
        result[high], result[low] = vcc, vcc - LATCH_SWING
    return result


# A latch pair closer than this is at its balanced point
BALANCE_LIMIT = 0.05


def balanced_pairs(pairs, voltages):
    """Latch output pairs of a block solve that sit at their balanced point.

    A block solve that falls back to gmin stepping can end with a held latch
    balanced, which the transient then resolves, upsetting the start.
    """
    return [(high, low) for high, low in pairs
            if high in voltages and low in voltages and abs(voltages[high] - voltages[low]) < BALANCE_LIMIT]


def _resolve(node, path, nets):
    if node in nets:
        return nets[node]
    if node in ("0", "gnd!"):
        return "0"
    return f"{path}{node}"


class Lane:
    """The lane's blocks in solving order, each with its ports' top-level nets."""

    def __init__(self, cells, top_instances):
        self.cells = cells
        self.blocks = []
        for inst in top_instances:
            if inst.cell in PASSIVE or inst.cell not in cells:
                continue
            if inst.cell in CONTAINERS:
                self._expand(inst)
            else:
                self.blocks.append((inst.name, inst.cell, inst.params, list(inst.nodes)))

    def _expand(self, inst, path="", outer=None):
        subckt = self.cells[inst.cell]
        if len(subckt.ports) != len(inst.nodes):
            raise OperatingError(f"{inst.name}: {len(inst.nodes)} nodes for {len(subckt.ports)} ports")
        outer = outer or {}
        name = f"{path}{inst.name}"
        nets = {port: _resolve(node, path, outer) for port, node in zip(subckt.ports, inst.nodes)}
        for child in subckt.instances:
            if child.cell not in self.cells or child.cell in PASSIVE:
                continue
            if child.cell in CONTAINERS:
                self._expand(child, f"{name}.", nets)
                continue
            nodes = [_resolve(n, f"{name}.", nets) for n in child.nodes]
            self.blocks.append((f"{name}.{child.name}", child.cell, child.params, nodes))


def _port_line(index, net, known, boundary, vcc, vdd, bias_nets):
    """Source lines that hold one port in its lane context; None leaves it free."""
    pin = f"p{index}"
    level = supply_level(net, vcc, vdd)
    if level is not None:
        return [f"vp{index} {pin} 0 dc {level:.6g}"], ("v", round(level, 4))
    if net in bias_nets:
        return ([f"ip{index} vsupply {pin} dc {BIAS_BRANCH:.6g}", f"rp{index} vsupply {pin} {BIAS_SHUNT}"],
                ("bias",))
    if net in boundary and not (isinstance(boundary[net], tuple) and net in known):
        value = boundary[net]
        if isinstance(value, tuple):
            kind, amount = value
            if kind != "i":
                raise OperatingError(f"boundary {net}: unknown kind {kind!r}")
            source = "vsupply" if net.startswith("iref") else "0"
            lines = [f"ip{index} {source} {pin} dc {amount:.6g}"]
            if source == "vsupply":
                lines.append(f"rp{index} vsupply {pin} {BIAS_SHUNT}")
            return lines, ("i", source, amount)
        return [f"vp{index} {pin} 0 dc {value:.6g}"], ("v", round(value, 4))
    if net in known:
        return [f"vp{index} {pin} 0 dc {known[net]:.6g}"], ("v", round(known[net], 4))
    return None, ("free",)


# The bias block's branch outputs, whose cascode devices carry each branch's current
BIAS_BRANCHES = 52
BRANCH_DEVICE = "n.{path}.xbr{k}.xmcas.nsg13_hv_pmos[ids]"


def reference_vector(cell, path):
    """ngspice vector of the reference device's current of a block at path, None if it has none."""
    template = REFERENCE_DEVICES.get(cell)
    return None if template is None else "@" + template.format(path=path)


def probe_vectors(cell, path):
    """Currents a block solve reports: its reference device and, for the bias block, every branch."""
    vectors = [reference_vector(cell, path)] if cell in REFERENCE_DEVICES else []
    if cell == "bias":
        vectors += ["@" + BRANCH_DEVICE.format(path=path, k=k) for k in range(BIAS_BRANCHES)]
    return vectors


# From this ambient up VBIC's junction starting guess (its critical voltage
# from the nominal saturation current, about 1.29 V at 125 C) drives the
# self-heating node into runaway. A lone npn13G2 with fixed terminals failed
# the plain iteration from it at 100 C and above and converged at 80 C, and
# from the start with its junctions at zero (the instance flag off) it
# converged at 125 C. Such decks start every HBT off.
HOT_START_C = 100.0


def hot_start(temperature):
    """Whether a deck at this ambient starts every HBT off."""
    return temperature >= HOT_START_C


def off_lines(off):
    """Control lines that start the npn13G2 instances at the given paths off."""
    return [f"alter @q.{path}.qnpn13g2[off]=1" for path in off]


def deck_off_lines(cells_text, deck_text):
    """Control lines that start every npn13G2 of a deck off, the deck's own subcircuits included."""
    cells = read_subckts(cells_text + "\n" + deck_text)
    paths = [path for path, _ in npn_instances(cells, read_top_instances(deck_text))]
    if not paths:
        raise OperatingError("no npn13G2 in the deck to start off")
    return off_lines(paths)


def _block_deck(name, header, includes, cell, params, port_lines, ports, state, vcc, off=()):
    lines = [f"* {cell} in its lane context", f".include {header}"]
    lines += [f".include {path}" for path in includes]
    lines.append(f"vsupply vsupply 0 dc {vcc:.6g}")
    lines += port_lines
    lines.append(f"xblk {' '.join(ports)} {cell} {' '.join(params)}".rstrip())
    for node, value in sorted(state.items()):
        if node != "0":
            lines.append(f".nodeset v({node})={value:.6g}")
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *off_lines(off),
        "op",
        f"write {name}.raw",
        *[f"print {vector}" for vector in probe_vectors(cell, "xblk")],
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Messages with which ngspice ends a stepping method that found the solution
STEPPING_DONE = ("gmin stepping completed", "source stepping completed", "transient op finished successfully")


def run_started(folder, deck, log_name=None):
    """Run a deck that starts from its operating point and return its log.

    A singular matrix is only tolerated inside a stepping method that then
    finished, because the stepping's last solve is the operating point.
    """
    log = bench.run_ngspice(folder, deck, log_name, tolerate=("singular matrix",))
    if not operating_point_reached(log):
        name = log_name or Path(deck).stem + ".log"
        raise OperatingError(f"singular matrix and no stepping finished after it, see {Path(folder) / name}")
    return log


def operating_point_reached(log):
    """Whether an operating point run ended in a solution.

    A singular matrix in the first Newton iteration is only fatal when no
    stepping method finished after it. A block solve only gives starting
    values, which the lane's own iteration and start check then prove.
    """
    low = log.lower()
    if "singular matrix" not in low:
        return True
    tail = low[low.rindex("singular matrix"):]
    return any(done in tail for done in STEPPING_DONE)


def solve_block(folder, name, deck_text, probes=()):
    """Run one block deck and return its node voltages.

    Each of probes (vectors the deck prints) is also returned, under its own
    name with the block's prefix xblk.
    """
    folder = Path(folder)
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    (folder / f"{name}.sp").write_text(deck_text)
    log = bench.run_ngspice(folder, f"{name}.sp", tolerate=("singular matrix",))
    low = log.lower()
    if "no convergence" in low and "op simulation(s) aborted" in low or "aborted" in low and not raw.exists():
        raise OperatingError(f"{name}: no operating point, see {folder / (name + '.log')}")
    if not operating_point_reached(log):
        raise OperatingError(f"{name}: singular matrix and no stepping finished, see {folder / (name + '.log')}")
    voltages = read_raw(raw)
    bad = [node for node, value in voltages.items() if not math.isfinite(value)]
    if bad:
        raise OperatingError(f"{name}: {len(bad)} node voltages are not finite, {bad[0]} first")
    for vector in probes:
        voltages[vector] = bench.parse_measure(log, vector)
    return voltages


def lane_nodesets(folder, header, netlist, vcc, vdd, boundary, deck="lane_run.sp", extra_includes=()):
    """Solve every block of the lane deck in its context; return .nodeset lines."""
    known, _ = solve_lane_blocks(folder, header, netlist, vcc, vdd, boundary, deck, extra_includes)
    return [f".nodeset v({node})={value:.6g}" for node, value in sorted(known.items())]


def solve_lane_blocks(folder, header, netlist, vcc, vdd, boundary, deck="lane_run.sp", extra_includes=(),
                      bias_nets=(), all_off=False):
    """Solve every block of the lane deck in its context.

    Returns (voltages, references): the solved voltage of every lane node,
    and the current of each block's bias reference device by its lane
    vector name (see reference_vector).

    The deck must already be written in folder. Blocks are solved in the order
    the deck lists them, so each block sees its drivers' solved outputs. The
    bias block is solved last with its outputs held at the levels its loads
    took from an ideal 50 uA source. Nets named in bias_nets are fed 50 uA
    as the bias block's outputs are, for a deck that feeds its bias pins itself.
    With all_off every HBT of a block starts off (see hot_start).
    """
    folder = Path(folder)
    work = folder / "blocks"
    work.mkdir(exist_ok=True)
    root = bench.ROOT
    header = Path(header).resolve()
    includes = [Path(netlist).resolve(), root / "circuits" / "subreceiver.sp", *extra_includes]
    text = "\n".join(Path(p).read_text() for p in includes) + "\n" + (root / "circuits" / "lane.sp").read_text()
    cells = read_subckts(text)
    lane = Lane(cells, read_top_instances((folder / deck).read_text()))

    bias_blocks = [b for b in lane.blocks if b[1] == "bias"]
    others = [b for b in lane.blocks if b[1] != "bias"]
    bias_nets = set(bias_nets)
    for _, _, _, nodes in bias_blocks:
        bias_nets.update(n for n in nodes[1:] if supply_level(n, vcc, vdd) is None)

    known = {}
    references = {}
    solutions = {}
    solved = 0
    for path, cell, params, nodes in others + bias_blocks:
        port_lines, key, ports = [], [cell, tuple(params)], []
        is_bias = cell == "bias"
        for index, net in enumerate(nodes):
            held_bias = bias_nets if not is_bias else set()
            if is_bias and index == 0:
                lines, spec = _port_line(index, net, {}, {net: ("i", REFERENCE)}, vcc, vdd, set())
            else:
                lines, spec = _port_line(index, net, known, boundary, vcc, vdd, held_bias)
            ports.append(f"p{index}")
            port_lines += lines or []
            key.append(spec)
        key = tuple(key)
        if key not in solutions:
            latches = state_pairs(cells, cell, "xblk.", {p: f"p{i}" for i, p in enumerate(cells[cell].ports)})
            state = state_nodesets(latches, vcc)
            off = []
            if all_off:
                block = Instance("xblk", ports, cell, params)
                off = [name for name, kind, _ in device_instances(cells, [block]) if kind == "npn13g2"]
            name = f"op{solved:02d}_{cell}"
            solved += 1
            print(f"operating point: {path} ({cell})", flush=True)
            deck_text = _block_deck(name, header, includes, cell, params, port_lines, ports, state, vcc, off)
            result = solve_block(work, name, deck_text, probe_vectors(cell, "xblk"))

            # Solve again from a decided state if a latch came out balanced
            balanced = balanced_pairs(latches, result)
            if balanced:
                print(f"operating point: {path} ({cell}) again, {len(balanced)} latches balanced", flush=True)
                driven = {line.split()[1] for line in port_lines if line.startswith("vp")}
                start = {node: value for node, value in result.items()
                         if "#" not in node and not node.startswith("@") and node not in driven}
                start.update(state_nodesets(balanced, vcc))
                deck_text = _block_deck(name + "b", header, includes, cell, params, port_lines, ports, start, vcc,
                                        off)
                result = solve_block(work, name + "b", deck_text, probe_vectors(cell, "xblk"))
            solutions[key] = result
        _map(solutions[key], path, nodes, known)
        for solved_vector, lane_vector in zip(probe_vectors(cell, "xblk"), probe_vectors(cell, path)):
            references[lane_vector] = solutions[key][solved_vector]

    return known, references


def _map(voltages, path, nodes, known):
    """Copy one block's solution into the top-level names."""
    for name, value in voltages.items():
        if name.startswith("xblk."):
            target = f"{path}.{name[5:]}"
        elif re.fullmatch(r"p\d+", name):
            target = nodes[int(name[1:])]
            if supply_level(target, 0, 0) is not None:
                continue
        else:
            continue
        known.setdefault(target, value)


def device_walk(cells, top_instances):
    """Every kit device below the top instances, with where it sits.

    Returns (instance path, cell, nets, parent cell, local nets, ancestors)
    for each, where the local nets are the names in the parent cell and
    ancestors lists (cell, path, port nets) of every cell above the device,
    the outermost first. A device placed at the top has no parent.
    """
    found = []

    def walk(cell, path, nets, ancestors):
        ancestors = ancestors + ((cell, path, nets),)
        for inst in cells[cell].instances:
            nodes = [_resolve(node, path, nets) for node in inst.nodes]
            if inst.cell in cells:
                child = cells[inst.cell]
                if len(child.ports) != len(nodes):
                    raise OperatingError(f"{path}{inst.name}: {len(nodes)} nodes for {len(child.ports)} ports")
                walk(inst.cell, f"{path}{inst.name}.", dict(zip(child.ports, nodes)), ancestors)
            else:
                found.append((f"{path}{inst.name}", inst.cell, nodes, cell, list(inst.nodes), ancestors))

    for inst in top_instances:
        if inst.cell in cells:
            child = cells[inst.cell]
            if len(child.ports) != len(inst.nodes):
                raise OperatingError(f"{inst.name}: {len(inst.nodes)} nodes for {len(child.ports)} ports")
            walk(inst.cell, f"{inst.name}.", dict(zip(child.ports, inst.nodes)), ())
        else:
            found.append((inst.name, inst.cell, list(inst.nodes), None, list(inst.nodes), ()))
    return found


def device_instances(cells, top_instances):
    """Every kit device below the top instances: (instance path, cell, nets)."""
    return [(path, cell, nets) for path, cell, nets, *_ in device_walk(cells, top_instances)]


def npn_instances(cells, top_instances):
    """Every npn13G2 below the top instances: (instance path, (collector, base, emitter) nets)."""
    return [(path, tuple(nodes[:3])) for path, cell, nodes in device_instances(cells, top_instances)
            if cell == "npn13g2"]


# Kit resistors on the r3_cmc model
R3_RESISTORS = ("rppd", "rsil", "rhigh")


def resistor_end_nets(cells, top_instances):
    """Nets that only the end terminals of kit resistors reach.

    The compiled r3_cmc model puts nothing on the diagonal of an end
    terminal's row, so such a net has no diagonal matrix entry, and KLU can't
    add one for a nodeset. Only subcircuit instances are counted; the lane's
    cells hold no primitive elements.
    """
    ends = {}
    for _, cell, nodes in device_instances(cells, top_instances):
        for index, net in enumerate(nodes):
            ends.setdefault(net, set()).add(cell in R3_RESISTORS and index < 2)
    return {net for net, kinds in ends.items() if kinds == {True}}


def cut_off(devices, voltages, vcc, vdd, limit=0.25):
    """Instance paths of the npn13G2 whose base-emitter voltage is below limit.

    Such a device does not converge from ngspice's junction starting guess,
    so the lane starts it with the instance flag off.
    """
    result = []
    for path, (_, base, emitter) in devices:
        levels = []
        for net in (base, emitter):
            level = supply_level(net, vcc, vdd) if net not in voltages else voltages[net]
            if level is None:
                raise OperatingError(f"no solved level for {net} of {path}")
            levels.append(level)
        if levels[0] - levels[1] < limit:
            result.append(path)
    return result


def start_method(devices, levels, vcc, vdd, temperature):
    """HBTs started off and whether gmin stepping may follow the plain iteration.

    Below the hot-start ambient (hot_start) only the cut-off devices
    start off, and the plain iteration from the starting values must converge
    alone. From there up every HBT starts off, and gmin stepping may finish.
    """
    if hot_start(temperature):
        return [path for path, _ in devices], True
    return cut_off(devices, levels, vcc, vdd), False


def latch_holds(cells, top, levels):
    """.ic lines that hold every decided latch of the lane in its solved state during the operating point.

    gmin stepping ends with a held latch at its balanced point, which the
    transient then resolves, and the supply's ringing upsets the start. A
    latch that the held clock leaves transparent follows its input, which
    sits at the balance, and needs no hold.
    """
    lines = []
    for path, cell, _, nets in Lane(cells, top).blocks:
        ports = dict(zip(cells[cell].ports, nets))
        for high, low in state_pairs(cells, cell, f"{path}.", ports):
            if high not in levels or low not in levels:
                raise OperatingError(f"no starting value for the latch {high}, {low}")
            if abs(levels[high] - levels[low]) < BALANCE_LIMIT:
                continue
            lines += [f".ic v({high})={levels[high]:.6g}", f".ic v({low})={levels[low]:.6g}"]
    return list(dict.fromkeys(lines))


def start_lines(cells, top, levels, vcc, vdd, temperature):
    """The lane's start for a deck at this ambient.

    Returns (holds, control, off, stepping): the .ic lines of the latch
    holds, the .control lines that start HBTs off and set the operating-point
    method, the HBTs started off, and whether gmin stepping is allowed.
    """
    off, stepping = start_method(npn_instances(cells, top), levels, vcc, vdd, temperature)
    holds = latch_holds(cells, top, levels) if stepping else []
    control = [".control", *off_lines(off), f"optran 1 {int(stepping)} 0 0 10u 0", ".endc"]
    return holds, control, off, stepping
