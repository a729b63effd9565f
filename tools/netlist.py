"""Flattening of the project's SPICE subcircuits, to find every kit device and the nets at its terminals."""

import re

from rotmeas import MeasurementError

DEVICE_TERMINALS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subcircuits(text):
    """Subcircuit name -> (ports, instance lines)."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {current} is not closed")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            current = None
        elif current is not None and keyword[0] == "x":
            subcircuits[current][1].append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} is not closed")
    return subcircuits


def instance_parts(line):
    words = [word for word in re.split(r"\s+", line) if "=" not in word]
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def devices(subcircuits, top, top_nets, prefix):
    """Every kit device below an instance of top: (path, kind, {terminal: flat net})."""
    if top not in subcircuits:
        raise MeasurementError(f"no subcircuit {top}")
    ports, instances = subcircuits[top]
    if len(ports) != len(top_nets):
        raise MeasurementError(f"{top} has {len(ports)} ports, called with {len(top_nets)}")
    mapping = dict(zip(ports, top_nets))

    def flat(net):
        if net in mapping:
            return mapping[net]
        if net in ("0", "gnd"):
            return "0"
        return f"{prefix}.{net}"

    found = []
    for line in instances:
        name, nets, model = instance_parts(line)
        nets = [flat(net) for net in nets]
        path = f"{prefix}.{name}"
        if model in DEVICE_TERMINALS:
            terminals = DEVICE_TERMINALS[model]
            if len(nets) != len(terminals):
                raise MeasurementError(f"{path}: {model} needs {len(terminals)} nets")
            found.append((path, model, dict(zip(terminals, nets))))
        elif model in subcircuits:
            found += devices(subcircuits, model, nets, path)
    return found
