"""The MOS devices of an ngspice deck, flattened to the node names that ngspice saves."""

import os
import re

from measure import MeasureError

GROUND = {"0", "gnd"}
KIT_PREFIX = "sky130_fd_pr__"
MOS_MODELS = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}


def logical_lines(path, parents=(), title=True):
    """Lines of a deck and of the files that it includes by a relative path, joined and lower case.

    The deck's first line is its title. Absolute includes are the kit's model
    libraries, whose devices are known by name, so they are not read.
    """
    real = os.path.realpath(path)
    if real in parents:
        raise MeasureError(f"{path} includes itself")
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    lines = []
    for number, text in enumerate(raw):
        text = re.split(r"\s[$;]", text, maxsplit=1)[0].strip()
        if number == 0 and title:
            continue
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path} starts with a continuation line")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.lower())

    joined = []
    for line in lines:
        fields = line.split()
        if fields[0] in (".include", ".inc"):
            target = fields[1].strip("'\"") if len(fields) > 1 else ""
            if not target:
                raise MeasureError(f"{path} has an include with no file")
            if not os.path.isabs(target):
                joined.extend(logical_lines(os.path.join(os.path.dirname(path), target), parents + (real,), title=False))
        else:
            joined.append(line)
    return joined


def read_subcircuits(lines):
    """Subcircuits as name: (ports, instance lines), and the top-level instance lines."""
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in lines:
        fields = line.split()
        keyword = fields[0]
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {fields[1]} starts inside {current}")
            ports = [field for field in fields[2:] if "=" not in field]
            current = fields[1]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif keyword[0] == "m":
            raise MeasureError(f"a bare MOS line is not read: {line}")
        elif keyword[0] == "x":
            (top if current is None else subcircuits[current][1]).append(fields)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return subcircuits, top


def instance_parts(fields):
    """Nodes and subcircuit name of an instance line."""
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2 or any(c in "{}()" for c in names[-1]):
        raise MeasureError(f"cannot read the instance line: {' '.join(fields)}")
    return names[:-1], names[-1]


def mos_devices(deck):
    """Every MOS of a deck as (path, model, drain, gate, source, body) with flat node names."""
    subcircuits, top = read_subcircuits(logical_lines(deck))
    devices = []

    def expand(instances, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest deeper than 20 levels")
        for fields in instances:
            nodes, model = instance_parts(fields)
            path = prefix + fields[0]
            flat = [node if node in GROUND else mapping.get(node, (prefix + node) if prefix else node)
                    for node in nodes]
            flat = ["0" if node in GROUND else node for node in flat]
            if model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(flat):
                    raise MeasureError(f"{path} gives {len(flat)} nodes to {model}, which has {len(ports)} ports")
                expand(body, path + ".", dict(zip(ports, flat)), depth + 1)
            elif model in MOS_MODELS:
                if len(flat) != 4:
                    raise MeasureError(f"{path} gives {len(flat)} nodes to {model}")
                devices.append((path, model, *flat))
            elif model.startswith(KIT_PREFIX) and ("fet" in model):
                raise MeasureError(f"{path} is a {model}, whose voltage limits are not known here")
            elif not model.startswith(KIT_PREFIX):
                raise MeasureError(f"{path} instantiates {model}, which the deck does not define")

    expand(top, "", {}, 0)
    if not devices:
        raise MeasureError(f"{deck} holds no MOS device")
    return devices
