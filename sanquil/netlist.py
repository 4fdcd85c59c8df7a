"""Subcircuits of a SPICE netlist read as devices on nets, flattened and rewritten."""
import re
from dataclasses import dataclass, replace

from .measure import MeasureError

# node count of each primitive element, by its first letter
PRIMITIVE_NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}


@dataclass(frozen=True)
class Device:
    name: str            # instance path below the flattened cell, lower case, dots between levels
    nodes: tuple         # net names, ports as the cell's own ports spell them
    model: str           # lower case
    values: str = ""     # parameters or value, as written

    @property
    def is_mos(self):
        return "fet" in self.model and len(self.nodes) == 4

    @property
    def is_mim(self):
        return "cap_mim" in self.model and len(self.nodes) == 2

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    def parameter(self, key):
        found = re.search(rf"(?:^|\s){key}\s*=\s*(\S+)", self.values, re.I)
        if not found:
            raise MeasureError(f"{self.name} has no {key}")
        return float(found.group(1))


@dataclass
class Subckt:
    name: str
    ports: tuple
    lines: list          # logical lines of the body, comments removed


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|^;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("a netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckts(text):
    """Every subcircuit of a netlist by lower-case name."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {words[1]} in {current.name}")
            ports = tuple(word for word in words[2:] if "=" not in word and word.lower() != "params:")
            current = Subckt(name=words[1].lower(), ports=ports, lines=[])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError("an .ends without its .subckt")
            cells[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise MeasureError(f"subckt {current.name} has no .ends")
    return cells


def parse_element(line):
    """Name, nodes, model and values of one element line."""
    words = line.split()
    name = words[0]
    letter = name[0].lower()
    if letter == "x":
        plain = [index for index, word in enumerate(words) if "=" in word]
        end = plain[0] if plain else len(words)
        if end < 3:
            raise MeasureError(f"cannot read the instance line {line!r}")
        return name, tuple(words[1:end - 1]), words[end - 1].lower(), " ".join(words[end:])
    count = PRIMITIVE_NODES.get(letter)
    if count is None or len(words) < count + 2:
        raise MeasureError(f"cannot read the element line {line!r}")
    nodes = tuple(words[1:count + 1])
    if letter == "m":
        return name, nodes, words[count + 1].lower(), " ".join(words[count + 2:])
    return name, nodes, letter, " ".join(words[count + 1:])


def flat_devices(text, cell):
    """The devices of `cell` with every subcircuit of the netlist expanded.

    Inner nets are named as in a flat extraction (net FOLDN of instance XOTA becomes xota_foldn), and
    the cell's own nets keep their names.
    """
    cells = read_subckts(text)
    if cell.lower() not in cells:
        raise MeasureError(f"the netlist holds no subckt {cell}")
    devices = []

    def expand(subckt, path, mapping, stack):
        for line in subckt.lines:
            if line.startswith("."):
                raise MeasureError(f"cannot flatten {subckt.name}: control line {line.split()[0]}")
            name, nodes, model, values = parse_element(line)
            local = [mapping.get(node.lower()) or inner_net(path, node) for node in nodes]
            instance = path + (name.lower(),)
            if name[0].lower() == "x" and model in cells:
                child = cells[model]
                if model in stack:
                    raise MeasureError(f"subckt {model} contains itself")
                if len(child.ports) != len(local):
                    raise MeasureError(f"{'.'.join(instance)} gives {model} {len(local)} nodes, "
                                       f"not {len(child.ports)}")
                inner = {port.lower(): net for port, net in zip(child.ports, local)}
                expand(child, instance, inner, stack | {model})
            else:
                devices.append(Device(".".join(instance), tuple(local), model, values))

    top = cells[cell.lower()]
    expand(top, (), {port.lower(): port for port in top.ports}, {top.name})
    return top.ports, devices


def inner_net(path, node):
    if node == "0":
        return node
    return "_".join(path + (node.lower(),))


def element_line(device):
    """One netlist line of a flat device, named after its path."""
    parts = device.name.split(".")
    leaf = parts[-1]
    name = leaf if len(parts) == 1 else leaf[0] + "_".join(parts)
    if leaf[0] in ("x", "m"):
        return " ".join([name, *device.nodes, device.model, device.values]).rstrip()
    return " ".join([name, *device.nodes, device.values]).rstrip()


def subckt_text(name, ports, devices):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *(element_line(device) for device in devices),
                      f".ends {name}", ""])


def same_net(first, second):
    return first.lower() == second.lower()


def split_outputs(devices, outputs=("OUTP", "OUTN"), gates=("VBPC", "VBNC"), suffix="_OTA"):
    """Move the output cascodes of the OTA onto nets of their own.

    A MOS whose drain or source sits on an output and whose gate sits on one of `gates` keeps that
    terminal on OUTPUT + suffix, and every other device stays on the output. Returns the devices and
    the new nets.
    """
    moved = []
    counts = {output: [0, 0] for output in outputs}
    for device in devices:
        nodes = list(device.nodes)
        cascode = device.is_mos and any(same_net(device.gate, gate) for gate in gates)
        for output in outputs:
            for index, node in enumerate(nodes):
                if not same_net(node, output):
                    continue
                if cascode and index in (0, 2):
                    nodes[index] = output + suffix
                    counts[output][0] += 1
                else:
                    counts[output][1] += 1
        moved.append(replace(device, nodes=tuple(nodes)))
    for output, (ota, rest) in counts.items():
        if not ota or not rest:
            raise MeasureError(f"cannot split {output}: {ota} cascode terminals and {rest} others on it")
    return moved, tuple(output + suffix for output in outputs)


def probed_core(text, cell="ca_core", name="ca_core_probed"):
    """`cell` flattened, with its OTA's outputs on two extra ports after its own (OUTP_OTA, OUTN_OTA)."""
    ports, devices = flat_devices(text, cell)
    split, extra = split_outputs(devices)
    return subckt_text(name, ports + extra, split)


def mim_total(devices, density, edge):
    """Capacitance of MIM devices from their width and length, C = density (w + edge) (l + edge)."""
    return sum(density * (device.parameter("w") + edge) * (device.parameter("l") + edge) for device in devices)


def mims_between(devices, first, second):
    """MIM devices whose plates are on the two nets, in either order."""
    wanted = {first.lower(), second.lower()}
    return [device for device in devices if device.is_mim and {node.lower() for node in device.nodes} == wanted]


def require_nets(devices, *names):
    """Fails unless every named net is on some device of the flat core.

    A deck that reaches a missing inner net by its hierarchical name gets a new, floating node from
    ngspice, not an error.
    """
    present = {node.lower() for device in devices for node in device.nodes}
    missing = [name for name in names if name.lower() not in present]
    if missing:
        raise MeasureError(f"the flat ca_core has no net {', '.join(missing)}")
