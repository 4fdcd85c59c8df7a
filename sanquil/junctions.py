"""MOS drain and source junctions of a netlist, and their largest forward bias in a run."""
import math
import re
from dataclasses import dataclass, field

from .measure import MeasureError

GROUND = {"0", "gnd"}
KIT_PREFIX = "sky130_fd_pr__"
KIT_MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+$")
DEPTH = 32
FIGURE = re.compile(r"^junction(\d+) = (\S+)\s*$", flags=re.MULTILINE)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)  # (name, nodes, model)


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Junction:
    anode: str    # p side
    cathode: str  # n side
    terminals: tuple  # (device, "drain" or "source") on this pair of nodes

    def describe(self):
        where = ", ".join(f"{device} {terminal}" for device, terminal in self.terminals[:3])
        more = len(self.terminals) - 3
        if more > 0:
            where += f" and {more} more"
        return f"{where}, p side {self.anode}, n side {self.cathode}"


# NETLIST TEXT

def logical_lines(text):
    """Lines with comments removed and continuations joined, lower case, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"(?:^|\s)[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return [(number, tidy(line)) for number, line in lines]


def tidy(line):
    # parameter expressions may hold spaces, so each one is reduced to a placeholder
    line = re.sub(r"\{[^}]*\}", "{}", line.lower())
    return re.sub(r"\s*=\s*", "=", line)


def read_netlist(text):
    """Subcircuits by name, the top-level instances and the global nodes."""
    subcircuits = {}
    top = []
    global_nodes = set(GROUND)
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"line {number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise MeasureError(f"line {number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subcircuit(words[1], ports)
            subcircuits[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"line {number}: .ends without .subckt")
            current = None
        elif keyword == ".global":
            global_nodes.update(words[1:])
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word and word != "params:"]
            if len(nodes) < 2:
                raise MeasureError(f"line {number}: instance {keyword} has no model")
            instance = (keyword, nodes[:-1], nodes[-1])
            (top if current is None else current.instances).append(instance)
        elif keyword.startswith("m"):
            # a bare MOS element has no kit name that says n or p
            raise MeasureError(f"line {number}: MOS element {keyword} outside a kit subcircuit")
    if current is not None:
        raise MeasureError(f"subcircuit {current.name} has no .ends")
    return subcircuits, top, global_nodes


# FLATTENING

def flatten(subcircuits, top, global_nodes=frozenset(GROUND)):
    """Every kit MOS device under the top-level instances, with ngspice's hierarchical names."""
    devices = []

    def resolve(node, mapping, path):
        if node in global_nodes:
            return "0" if node in GROUND else node
        if node in mapping:
            return mapping[node]
        return path + node

    def expand(instances, mapping, path, depth):
        if depth > DEPTH:
            raise MeasureError(f"subcircuits nest deeper than {DEPTH} levels at {path}")
        for name, nodes, model in instances:
            full = path + name
            nodes = [resolve(node, mapping, path) for node in nodes]
            mos = KIT_MOS.match(model)
            if mos:
                if len(nodes) != 4:
                    raise MeasureError(f"{full}: {model} needs d g s b, not {len(nodes)} nodes")
                devices.append(Device(full, mos.group(1), *nodes))
            elif model in subcircuits:
                inner = subcircuits[model]
                if len(nodes) != len(inner.ports):
                    raise MeasureError(f"{full}: {model} has {len(inner.ports)} ports, not {len(nodes)}")
                expand(inner.instances, dict(zip(inner.ports, nodes)), full + ".", depth + 1)
            elif not model.startswith(KIT_PREFIX):
                raise MeasureError(f"{full}: no subcircuit {model}")

    expand(top, {}, "", 0)
    return devices


def junctions(devices):
    """Body against drain and body against source of each device, merged by node pair."""
    pairs = {}
    for device in devices:
        if device.kind not in ("n", "p"):
            raise MeasureError(f"{device.name}: kind {device.kind!r} is neither n nor p")
        for terminal, node in (("drain", device.drain), ("source", device.source)):
            anode, cathode = (device.body, node) if device.kind == "n" else (node, device.body)
            if anode != cathode:
                pairs.setdefault((anode, cathode), []).append((device.name, terminal))
    return [Junction(anode, cathode, tuple(terminals)) for (anode, cathode), terminals in pairs.items()]


def channel_junctions(text):
    subcircuits, top, global_nodes = read_netlist(text)
    if not top:
        raise MeasureError("netlist has no top-level instance")
    found = junctions(flatten(subcircuits, top, global_nodes))
    if not found:
        raise MeasureError("netlist holds no kit MOS device")
    return found


# RUN

def voltage(node):
    return "0" if node in GROUND else f"v({node})"


def saved_nodes(found):
    return sorted({node for junction in found for node in (junction.anode, junction.cathode)} - GROUND)


def control_lines(found, windows):
    """Each junction's largest forward bias in each window (name, start, stop), as echo lines.

    A mask keeps the maximum to the window, and every computed time point counts, so that edges
    of a nanosecond are seen.
    """
    lines = []
    for window, (name, start, stop) in enumerate(windows):
        lines.append(f"let inside{window} = (time ge {start:.9g}) * (time le {stop:.9g})")
    for index, junction in enumerate(found):
        bias = f"({voltage(junction.anode)} - {voltage(junction.cathode)})"
        for window in range(len(windows)):
            mask = f"inside{window}"
            lines.append(f"let forward = vecmax({bias} * {mask} - 10 * (1 - {mask}))")
            lines.append(f'echo "junction{index * len(windows) + window} = $&forward"')
    return lines


def read_forward(output, found, windows):
    """Forward bias in V of each junction in each window, from the echo lines of a run."""
    values = {}
    for index, text in FIGURE.findall(output):
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"junction{index} printed {text!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"junction{index} printed {text}")
        values[int(index)] = value
    expected = len(found) * len(windows)
    missing = [index for index in range(expected) if index not in values]
    if missing:
        raise MeasureError(f"{len(missing)} of {expected} junction figures missing, the first junction{missing[0]}")
    return [[values[index * len(windows) + window] for window in range(len(windows))]
            for index in range(len(found))]


def worst(found, forward, window=None):
    """The largest forward bias and its junction, over every window or one."""
    if not found or len(forward) != len(found):
        raise MeasureError(f"{len(forward)} results for {len(found)} junctions")
    best = None
    for junction, values in zip(found, forward):
        value = max(values) if window is None else values[window]
        if best is None or value > best[0]:
            best = (value, junction)
    return best


def block_of(device):
    """The channel block that holds a device, the instance under the top-level one."""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else parts[0]
