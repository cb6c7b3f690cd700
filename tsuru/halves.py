# -----------------------------------------------------------------------------
# halves.py: wiring capacitance of pixel input halves
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from tsuru.waves import MeasureError

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = re.compile(r"(n|p)mos")
FEMTO = 1e-15


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([afpnum]?)\w*", text.lower())
    if not match:
        raise MeasureError(f"not a capacitance: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

class Extraction:
    """Transistors and capacitors of one flat extracted netlist."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise MeasureError(f"{self.path}: missing")
        self.cell = None
        self.mos = []
        self.total = defaultdict(float)
        self.pair = defaultdict(float)

        lines = []
        for raw in self.path.read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                self.cell = words[1]
            elif head.startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                model = plain[-1].lower()
                if MOS.search(model) and len(plain) >= 5:
                    drain, gate, source, bulk = plain[:4]
                    size = (model, params.get("w"), params.get("l"))
                    self.mos.append({"name": words[0], "d": drain, "g": gate, "s": source,
                                     "b": bulk, "size": size})
            elif head.startswith("c") and len(words) >= 4:
                first, second = words[1], words[2]
                farads = value(words[3])
                self.total[first] += farads
                self.total[second] += farads
                self.pair[frozenset((first, second))] += farads
        if not self.total:
            raise MeasureError(f"{self.path}: no capacitors")

    def coupling(self, first, second):
        return self.pair.get(frozenset((first, second)), 0.0)

    def net_total(self, net):
        if net not in self.total:
            raise MeasureError(f"{self.path}: no capacitance on net {net}")
        return self.total[net]


# -----------------------------------------------------------------------------
# One input half
# -----------------------------------------------------------------------------

def channel(device):
    return (device["d"], device["s"])


def other_end(device, net):
    drain, source = channel(device)
    return source if drain == net else drain


def column_devices(extraction, size, tail):
    """Select devices and input devices of every pixel on the tail nets.

    A select joins a tail net to a node that a device of the input's size
    also ends on, and that device is the input. The foot's own tail device
    ends on a tail net too, but nothing of the input's size shares its other
    end, so it is left out.
    """
    sized = [m for m in extraction.mos if m["size"] == size]
    ends = defaultdict(list)
    for m in sized:
        for end in channel(m):
            ends[end].append(m)
    selects, inputs = [], []
    for m in sized:
        for end in channel(m):
            source = other_end(m, end)
            if re.search(tail, end) and any(n is not m for n in ends[source]):
                selects.append((m, source))
    sources = {source for _, source in selects}
    for m in sized:
        if not any(m is select for select, _ in selects) and set(channel(m)) & sources:
            inputs.append(m)
    return selects, inputs


def half(extraction, gate, tail=r"ctail"):
    """Nets and capacitances (F) of the input device whose gate is `gate`."""
    on_gate = [m for m in extraction.mos if m["g"] == gate]
    if len(on_gate) != 1:
        raise MeasureError(f"{extraction.path}: {len(on_gate)} transistors have their gate "
                           f"on {gate}, not one")
    device = on_gate[0]
    selects, inputs = column_devices(extraction, device["size"], tail)
    if not any(m is device for m in inputs):
        raise MeasureError(f"{extraction.path}: no select device joins the input on {gate} "
                           f"to a net matching {tail}")

    # Magic writes either end of a transistor first, so the source is found
    # as the end that a select joins to the tail.
    own = [(m, end) for m, end in selects if end in channel(device)]
    select, source = own[0]
    drain = other_end(device, source)
    tail_net = other_end(select, source)
    resets = [m for m in extraction.mos if gate in channel(m)]
    rst = resets[0]["g"] if resets else None
    vrst = other_end(resets[0], gate) if resets else None

    sense_nets = {m["g"] for m in inputs} - {gate}
    line_nets = {m["g"] for m, _ in selects}
    line_nets |= {m["g"] for m in extraction.mos if set(channel(m)) & (sense_nets | {gate})}

    nets = {
        "gate":   gate,
        "source": source,
        "drain":  drain,
        "well":   device["b"],
        "tail":   tail_net,
        "sel":    select["g"],
        "rst":    rst,
        "vrst":   vrst,
    }
    listed = {n for n in nets.values() if n and n != gate} | {"gnd"}
    sense_nets -= listed
    line_nets -= listed | sense_nets

    def coupling(group):
        return sum(extraction.coupling(gate, n) for n in group)

    figures = {role: extraction.coupling(gate, nets[role]) if nets[role] else None
               for role in ("source", "well", "tail", "drain", "rst", "sel", "vrst")}
    figures.update({
        "gnd":             extraction.coupling(gate, "gnd"),
        "gate_total":      extraction.net_total(gate),
        "neighbour_sense": coupling(sense_nets),
        "neighbour_lines": coupling(line_nets),
        "source_total":    extraction.net_total(source),
        "drain_total":     extraction.net_total(drain),
        "drain_inputs":    sum(drain in channel(m) for m in inputs),
        "tail_total":      extraction.net_total(tail_net),
        "tail_pixels":     len({end for m, end in selects if other_end(m, end) == tail_net}),
    })
    rest = figures["gate_total"] - coupling(listed | sense_nets | line_nets)
    figures["other"] = rest if abs(rest) > 1e-21 else 0.0
    figures["drain_per_input"] = figures["drain_total"] / figures["drain_inputs"]
    figures["tail_per_pixel"] = figures["tail_total"] / figures["tail_pixels"]
    return nets, figures


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

ROWS = [
    ("gate net",                 "name",  "gate"),
    ("  total",                  "fF",    "gate_total"),
    ("  to gnd",                 "fF",    "gnd"),
    ("  to source",              "fF",    "source"),
    ("  to well",                "fF",    "well"),
    ("  to vrst",                "fF",    "vrst"),
    ("  to rst",                 "fF",    "rst"),
    ("  to sel",                 "fF",    "sel"),
    ("  to tail",                "fF",    "tail"),
    ("  to drain",               "fF",    "drain"),
    ("  to other sense nodes",   "fF",    "neighbour_sense"),
    ("  to other row lines",     "fF",    "neighbour_lines"),
    ("  to other nets",          "fF",    "other"),
    ("source net",               "name",  "source"),
    ("  total",                  "fF",    "source_total"),
    ("drain net",                "name",  "drain"),
    ("  total",                  "fF",    "drain_total"),
    ("  inputs on it",           "count", "drain_inputs"),
    ("  total per input",        "fF",    "drain_per_input"),
    ("tail net",                 "name",  "tail"),
    ("  total",                  "fF",    "tail_total"),
    ("  pixels on it",           "count", "tail_pixels"),
    ("  total per pixel",        "fF",    "tail_per_pixel"),
]

NAMED = ("well", "tail", "drain", "rst", "sel", "vrst")


def cell_text(kind, key, nets, figures):
    if kind == "name":
        return nets[key]
    if kind == "count":
        return str(figures[key])
    net = nets.get(key) if key != "gnd" else None
    if key in nets and net is None:
        return "none"
    if net == "gnd":
        return "on gnd"
    text = f"{figures[key] / FEMTO:.3f}"
    return f"{text} {net}" if key in NAMED else text


def table(columns):
    """Text table of (label, nets, figures) columns."""
    width = max(18, *(len(label) + 2 for label, _, _ in columns))
    lines = [f"{'':24}" + "".join(f"{label:>{width}}" for label, _, _ in columns)]
    for title, kind, key in ROWS:
        cells = [cell_text(kind, key, nets, figures) for _, nets, figures in columns]
        lines.append(f"{title:24}" + "".join(f"{cell:>{width}}" for cell in cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of pixel input halves")
    parser.add_argument("--netlist", "-n", nargs="+", action="append", required=True,
                        metavar="ITEM",
                        help="an extracted netlist, then the gate nets of its input devices")
    parser.add_argument("--tail", default="ctail",
                        help="pattern of the net that the select devices join (default ctail)")
    args = parser.parse_args(argv)

    columns = []
    try:
        for path, *gates in args.netlist:
            if not gates:
                raise MeasureError(f"{path}: no gate net given")
            extraction = Extraction(path)
            print(f"# read {extraction.path}, cell {extraction.cell}, "
                  f"capacitance between {len(extraction.pair)} pairs of nets")
            for gate in gates:
                nets, figures = half(extraction, gate, args.tail)
                columns.append((f"{extraction.cell}:{gate}", nets, figures))
    except (MeasureError, OSError) as error:
        print(f"halves: {error}", file=sys.stderr)
        return 1
    print("# wiring capacitance in fF, without the devices and the sense capacitor")
    print(table(columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
