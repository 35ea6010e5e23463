# Port-to-emitter path resistance

import argparse
import re
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# A dense solve of this many nodes takes about 200 MB
MAX_NODES = 5000
RESIDUAL_LIMIT = 1e-9
TIE = 1e-9

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
BIPOLAR = re.compile(r"pnp|npn", re.IGNORECASE)
TOP_LEVEL = (".end", ".option", ".options", ".param", ".global", ".include", ".lib", ".title")


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    emitter: str = None


@dataclass
class Cell:
    name: str
    ports: list
    resistors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    capacitors: int = 0
    spelling: dict = field(default_factory=dict)

    def node(self, word):
        key = word.lower()
        self.spelling.setdefault(key, word)
        return key


@dataclass(frozen=True)
class EmitterPath:
    device: str
    node: str
    ohms: float
    same_node: bool


@dataclass
class PortPaths:
    port: str
    nodes: int
    resistors: int
    paths: list
    tied_ohms: float

    # Paths equal to within rounding go to the device first in the netlist
    def pick(self, sign):
        best = self.paths[0]
        for path in self.paths[1:]:
            if sign * (path.ohms - best.ohms) > TIE * max(path.ohms, best.ohms):
                best = path
        return best

    @property
    def least(self):
        return self.pick(-1)

    @property
    def greatest(self):
        return self.pick(1)


def value(word, where):
    match = NUMBER.fullmatch(word)
    if not match:
        raise PathError(f"{where}: value {word!r} is not a number")
    number = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not np.isfinite(number):
        raise PathError(f"{where}: value {word!r} is not finite")
    return number


def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise PathError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_device(cell, tokens, where):
    kind = tokens[0][0].upper()
    first_parameter = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    words = tokens[1:first_parameter]
    if len(words) < 2:
        raise PathError(f"{where}: device line has no model or no nodes")
    *nodes, model = words
    if any("=" not in token for token in tokens[first_parameter:]):
        raise PathError(f"{where}: device line has a bare word after its parameters")
    if NUMBER.fullmatch(model):
        raise PathError(f"{where}: device model {model!r} is a number")

    # Check the node count of each device kind
    bipolar = kind == "Q" or (kind == "X" and BIPOLAR.search(model))
    counts = {"M": (4,), "D": (2,)}.get(kind, (3, 4) if bipolar else None)
    if counts and len(nodes) not in counts:
        raise PathError(f"{where}: {kind} device {tokens[0]} has {len(nodes)} nodes, "
                        f"not {' or '.join(map(str, counts))}")

    keys = tuple(cell.node(node) for node in nodes)
    return Device(tokens[0], keys, model, keys[2] if bipolar else None)


def read_element(cell, tokens, where):
    kind = tokens[0][0].upper()
    if kind == "R":
        if len(tokens) != 4:
            raise PathError(f"{where}: resistor line is not 'Rname node node value'")
        ohms = value(tokens[3], where)
        if ohms <= 0:
            raise PathError(f"{where}: resistor {tokens[0]} has value {tokens[3]}, not above zero")
        cell.resistors.append((tokens[0], cell.node(tokens[1]), cell.node(tokens[2]), ohms))
    elif kind == "C":
        cell.capacitors += 1
    elif kind in "XQMD":
        cell.devices.append(read_device(cell, tokens, where))
    else:
        raise PathError(f"{where}: element {tokens[0]} is of a kind that is not read")


def read(path, name=None):
    """Read the resistors and devices of one .subckt of a flat extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"cannot read netlist {path}: {error}") from None

    cells, open_cell, seen = {}, None, set()
    text = re.sub(r"[ \t]*=[ \t]*", "=", text)
    for number, line in logical_lines(text, path):
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()

        # Open and close a subcircuit
        if keyword == ".subckt":
            if open_cell:
                raise PathError(f"{where}: .subckt inside .subckt {open_cell.name}")
            if len(tokens) < 2:
                raise PathError(f"{where}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            open_cell = Cell(tokens[1], ports)
            seen = set()
            continue
        if keyword == ".ends":
            if not open_cell:
                raise PathError(f"{where}: .ends without .subckt")
            cells[open_cell.name.lower()] = open_cell
            open_cell = None
            continue

        # Keep control lines out of the cell
        if keyword.startswith("."):
            if open_cell or keyword not in TOP_LEVEL:
                raise PathError(f"{where}: control line {tokens[0]} is not read")
            if keyword == ".end":
                break
            continue
        if not open_cell:
            raise PathError(f"{where}: element {tokens[0]} outside any .subckt")
        if tokens[0].lower() in seen:
            raise PathError(f"{where}: element {tokens[0]} appears twice")
        seen.add(tokens[0].lower())
        read_element(open_cell, tokens, where)

    if open_cell:
        raise PathError(f"{path}: .subckt {open_cell.name} has no .ends")
    if not cells:
        raise PathError(f"{path}: no .subckt")
    if name is None:
        if len(cells) > 1:
            raise PathError(f"{path}: {len(cells)} subcircuits; name one of "
                            f"{', '.join(cell.name for cell in cells.values())}")
        return next(iter(cells.values()))
    if name.lower() not in cells:
        raise PathError(f"{path}: no .subckt {name}")
    return cells[name.lower()]


def reach(start, resistors):
    neighbours = {}
    for _, a, b, _ in resistors:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    found, queue = {start}, deque([start])
    while queue:
        for other in neighbours.get(queue.popleft(), ()):
            if other not in found:
                found.add(other)
                queue.append(other)
    return found


def resistance(resistors, source, targets, index, size):
    """Resistance from source to every target alone, each target a node index."""
    conductance = np.zeros((size, size))
    for _, a, b, ohms in resistors:
        i, j = index[a], index[b]
        if i == j:
            continue
        g = 1.0 / ohms
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g

    # Ground the source and drive one ampere into each target in turn
    keep = [i for i in range(size) if i != source]
    reduced = conductance[np.ix_(keep, keep)]
    position = {node: k for k, node in enumerate(keep)}
    drive = np.zeros((len(keep), len(targets)))
    for column, target in enumerate(targets):
        drive[position[target], column] = 1.0
    try:
        voltage = np.linalg.solve(reduced, drive)
    except np.linalg.LinAlgError as error:
        raise PathError(f"the nodal equations are singular: {error}") from None

    # Refuse a solution that does not satisfy its own equations
    residual = np.max(np.abs(reduced @ voltage - drive))
    scale = max(1.0, np.max(np.abs(reduced)) * np.max(np.abs(voltage)))
    if not np.all(np.isfinite(voltage)) or residual > RESIDUAL_LIMIT * scale:
        raise PathError(f"the nodal solution is unsound (residual {residual:.3g} A)")
    return [float(voltage[position[target], column]) for column, target in enumerate(targets)]


def port_paths(cell, port, max_nodes=MAX_NODES):
    key = port.lower()
    if key not in (name.lower() for name in cell.ports):
        raise PathError(f"{cell.name}: no port {port}; its ports are {' '.join(cell.ports)}")

    # Trace the port's net through its resistors
    net = reach(key, cell.resistors)

    # Magic names the pieces of a net that it splits NET__..., so an emitter
    # named so that the resistors miss is an open path, not another net.
    piece = key + "__"
    emitters = [device for device in cell.devices if device.emitter is not None
                and (device.emitter in net or device.emitter.startswith(piece))]
    if not emitters:
        raise PathError(f"{cell.name}: port {port} reaches no emitter")
    for device in emitters:
        if device.emitter not in net:
            raise PathError(f"{cell.name}: port {port}: emitter {cell.spelling[device.emitter]} "
                            f"of {device.name} is not reached by the port's resistors (open path)")
    if len(net) > max_nodes:
        raise PathError(f"{cell.name}: port {port}: net of {len(net)} nodes is over the "
                        f"{max_nodes} that are solved")
    resistors = [resistor for resistor in cell.resistors if resistor[1] in net]

    # Solve each emitter alone
    index = {node: i for i, node in enumerate(sorted(net))}
    targets = sorted({index[device.emitter] for device in emitters} - {index[key]})
    ohms = {}
    if targets:
        ohms = dict(zip(targets, resistance(resistors, index[key], targets, index, len(index))))
    paths = []
    for device in emitters:
        same = device.emitter == key
        paths.append(EmitterPath(device.name, cell.spelling[device.emitter],
                                 0.0 if same else ohms[index[device.emitter]], same))

    # Solve the emitters tied together
    if any(path.same_node for path in paths):
        tied = 0.0
    else:
        tie = {device.emitter for device in emitters}
        merged = {node: 0 for node in tie}
        for node in sorted(net - tie):
            merged[node] = len(merged) - len(tie) + 1
        [tied] = resistance(resistors, merged[key], [0], merged, len(net) - len(tie) + 1)
    return PortPaths(cell.spelling.get(key, port), len(net), len(resistors), paths, tied)


def figure(number):
    return f"{number:.6g}"


def report(results):
    # Print the summary
    print(f"{'port':6} {'emitters':>8} {'least_ohm':>10} {'device':8} {'greatest_ohm':>12} "
          f"{'device':8} {'tied_ohm':>10}")
    for result in results:
        least, greatest = result.least, result.greatest
        print(f"{result.port:6} {len(result.paths):8d} {least.ohms:10.4f} {least.device:8} "
              f"{greatest.ohms:12.4f} {greatest.device:8} {result.tied_ohms:10.4f}")
    print()

    # Print each emitter
    print(f"{'port':6} {'device':8} {'emitter node':24} {'ohm':>10}")
    for result in results:
        for path in result.paths:
            note = "  same node as the port" if path.same_node else ""
            print(f"{result.port:6} {path.device:8} {path.node:24} {path.ohms:10.4f}{note}")
    print()

    # Print the figures
    for result in results:
        least, greatest = result.least, result.greatest
        print(f"{result.port}.emitters = {len(result.paths)}")
        print(f"{result.port}.least_ohm = {figure(least.ohms)}")
        print(f"{result.port}.least_device = {least.device}")
        print(f"{result.port}.greatest_ohm = {figure(greatest.ohms)}")
        print(f"{result.port}.greatest_device = {greatest.device}")
        print(f"{result.port}.tied_ohm = {figure(result.tied_ohms)}")


def expected_counts(words):
    counts = {}
    for word in words:
        port, _, count = word.partition("=")
        if not port or not count.isdigit():
            raise PathError(f"--emitters {word!r} is not PORT=COUNT")
        counts[port.lower()] = int(count)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belcell.paths")
    parser.add_argument("netlist", help="flat netlist from signoff extract with parasitics = \"rc\"")
    parser.add_argument("--port", action="append", required=True)
    parser.add_argument("--cell", help="the .subckt to read when the netlist holds several")
    parser.add_argument("--emitters", action="append", default=[], metavar="PORT=COUNT",
                        help="fail unless the port reaches this many emitters")
    args = parser.parse_args(argv)

    try:
        counts = expected_counts(args.emitters)
        print(f"paths: read {args.netlist}", flush=True)
        cell = read(args.netlist, args.cell)
        print(f"paths: cell {cell.name}, ports {' '.join(cell.ports)}, "
              f"{len(cell.resistors)} resistors, {len(cell.devices)} devices, "
              f"{cell.capacitors} capacitors left out", flush=True)
        results = []
        for port in args.port:
            result = port_paths(cell, port)
            print(f"paths: {result.port}: {result.nodes} nodes and {result.resistors} resistors "
                  f"to {len(result.paths)} emitters solved", flush=True)
            for path in result.paths:
                if path.same_node:
                    print(f"paths: {result.port}: emitter of {path.device} is the port node "
                          f"itself, 0 ohm", flush=True)
            wanted = counts.pop(port.lower(), None)
            if wanted is not None and wanted != len(result.paths):
                raise PathError(f"port {result.port} reaches {len(result.paths)} emitters, "
                                f"not {wanted}")
            results.append(result)
        if counts:
            raise PathError(f"--emitters names ports not given with --port: {' '.join(counts)}")
    except PathError as error:
        print(f"paths: error: {error}", file=sys.stderr, flush=True)
        return 1
    print()
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
