# -----------------------------------------------------------------------------
# netlist.py: flatten a deck's hierarchy to devices and nets
# -----------------------------------------------------------------------------

import re
from pathlib import Path

from tsuru.waves import MeasureError

GROUND = {"0", "gnd", "gnd!"}
PRIMITIVE_TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4,
                       "f": 2, "h": 2, "d": 2, "m": 4, "q": 3}


def logical_lines(path, root):
    """Lines of a SPICE file with continuations joined and includes expanded."""
    path = Path(path)
    if not path.is_absolute():
        path = Path(root) / path
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[;$]|^[;$]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    expanded = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and "$" not in words[1]:
            expanded.extend(logical_lines(words[1].strip("'\""), root))
        else:
            expanded.append(line)
    return expanded


def parse(lines):
    """Subcircuits {name: (ports, elements)} and the top-level elements.

    An element is (name, nodes, model); model is None for a primitive.
    """
    subckts, top, current = {}, [], None
    for line in lines:
        words = line.lower().split()
        head = words[0]
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
            continue
        if head == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if head.startswith(".") or head.startswith("a"):
            continue
        body = current[2] if current else top
        if head.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise MeasureError(f"instance without nodes: {line[:60]}")
            body.append((head, plain[:-1], plain[-1]))
        elif head[0] in PRIMITIVE_TERMINALS:
            count = PRIMITIVE_TERMINALS[head[0]]
            body.append((head, words[1:1 + count], None))
    if current is not None:
        raise MeasureError(f".subckt {current[0]} never ends")
    return subckts, top


def flatten(subckts, elements, prefix="", nets=None):
    """Leaf devices as (path, model, [top-level net names])."""
    nets = nets or {}
    devices = []
    for name, nodes, model in elements:
        path = prefix + name
        resolved = [resolve(node, prefix, nets) for node in nodes]
        if model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(nodes):
                raise MeasureError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {model}")
            devices += flatten(subckts, body, path + ".", dict(zip(ports, resolved)))
        else:
            devices.append((path, model or name[0], resolved))
    return devices


def resolve(node, prefix, nets):
    if node in nets:
        return nets[node]
    if node in GROUND:
        return "0"
    return prefix + node


def deck_devices(deck, cells=(), root="."):
    """Devices of a deck whose cells signoff supplies from `cells` files."""
    lines = []
    for cell in cells:
        lines += logical_lines(cell, root)
    subckts, _ = parse(lines)
    deck_subckts, top = parse(logical_lines(deck, root))
    subckts.update(deck_subckts)
    return flatten(subckts, top)
