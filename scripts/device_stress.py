#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# device_stress.py  Voltage stress of every 1.8 V device in a run
# ----------------------------------------------------------------------------
"""Flattens the run's netlist, reads the node voltages that the deck writes
with `wrdata ... all`, and prints the worst excess of |Vgs|, |Vgd| and |Vds|
over the supply and the worst forward bias of any junction, for every MOS
device of the 1.8 V families under the instances named.

Gate to bulk is judged only while the channel is not inverted, because a
bootstrapped switch holds its gate at vin + vdd above the bulk by design.
A channel counts as inverted while the gate is more than INVERTED_V beyond
its source or its drain in the on direction."""

import argparse
import os
import re
import sys
from pathlib import Path

INVERTED_V = 0.4


class StressError(Exception):
    """A record is missing or garbled, or names a node it does not hold."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    """The lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(paths):
    """(top-level lines, {subcircuit: (ports, lines)}) of the SPICE files."""
    top, subcircuits, current = [], {}, None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise StressError(f"{path} is missing")
        for line in logical_lines(path.read_text()):
            words = line.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                subcircuits[current][1].append(words)
            else:
                top.append(words)
    return top, subcircuits


def flatten(lines, subcircuits, path, mapping, devices, depth=0):
    """Adds the rated MOS devices under lines to devices, with flat node names."""
    if depth > 20:
        raise StressError(f"subcircuits nest too deep at {path}")
    for words in lines:
        if not words[0].startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise StressError(f"instance {words[0]} has no nodes")
        model, nodes = nodes[-1], nodes[:-1]
        name = f"{path}.{words[0]}" if path else words[0]
        flat = [mapping.get(node, node if node == "0" or not path else f"{path}.{node}") for node in nodes]
        match = re.fullmatch(r"sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?", model)
        if match:
            if len(flat) != 4:
                raise StressError(f"{name} has {len(flat)} nodes, not 4")
            devices.append((name, match.group(1), *flat))
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(flat):
                raise StressError(f"{name} connects {len(flat)} nodes to the {len(ports)} ports of {model}")
            flatten(body, subcircuits, name, dict(zip(ports, flat)), devices, depth + 1)


def read_devices(paths, within=None):
    """[(name, polarity, drain, gate, source, bulk)] of the rated MOS devices of
    the netlist, optionally only under the top-level instances named in within."""
    top, subcircuits = read_netlist(paths)
    if within:
        top = [words for words in top if words[0] in within]
    devices = []
    flatten(top, subcircuits, "", {}, devices)
    if not devices:
        raise StressError("the netlist holds no 1.8 V MOS device")
    return devices


def read_nodes(path):
    """{node: [volts]} with a "time" column, from a wrdata file with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise StressError(f"{path} holds no waveform")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in lines[0]]
    if names[0] != "time":
        raise StressError(f"{path} does not start with a time column")
    columns = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise StressError(f"{path} line {number} has {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StressError(f"{path} line {number} is not numeric") from None
        for name, value in zip(names, values):
            # wrdata repeats the time column for every plot; keep the first
            columns.setdefault(name, [])
            if len(columns[name]) < number - 1:
                columns[name].append(value)
    return columns


def node(columns, name, length):
    if name in ("0", "gnd"):
        return [0.0] * length
    if name not in columns:
        raise StressError(f"node {name} has no waveform")
    return columns[name]


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def device_stress(polarity, drain, gate, source, bulk, supply):
    """(worst excess over supply, worst forward bias) of one device over time."""
    sign = 1.0 if polarity == "n" else -1.0
    excess, forward = float("-inf"), float("-inf")
    for vd, vg, vs, vb, vdd in zip(drain, gate, source, bulk, supply):
        across = [abs(vg - vs), abs(vg - vd), abs(vd - vs)]
        inverted = max(sign * (vg - vs), sign * (vg - vd)) > INVERTED_V
        if not inverted:
            across.append(abs(vg - vb))
        excess = max(excess, max(across) - vdd)
        # p-type bulk under n+ for an nfet, n-well under p+ for a pfet, which
        # also sits on the grounded substrate
        junctions = [sign * (vb - vd), sign * (vb - vs)]
        if polarity == "p":
            junctions.append(-vb)
        forward = max(forward, max(junctions))
    return excess, forward


def worst(devices, columns, supply_node):
    """(excess, device) and (forward bias, device) of the worst devices."""
    length = len(columns["time"])
    supply = node(columns, supply_node, length)
    worst_excess, worst_forward = (float("-inf"), None), (float("-inf"), None)
    for name, polarity, drain, gate, source, bulk in devices:
        excess, forward = device_stress(polarity, *(node(columns, terminal, length)
                                                   for terminal in (drain, gate, source, bulk)), supply)
        if excess > worst_excess[0]:
            worst_excess = (excess, name)
        if forward > worst_forward[0]:
            worst_forward = (forward, name)
    return worst_excess, worst_forward


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", nargs="+", default=["cells.spice", "run.sp"])
    parser.add_argument("--within", nargs="*", help="top-level instances to judge (default every one)")
    parser.add_argument("--nodes", default="nodes.txt")
    parser.add_argument("--supply", default="vdd", help="the supply node")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        within = [name.lower() for name in args.within] if args.within else None
        devices = read_devices([folder / name for name in args.netlist], within)
        columns = read_nodes(folder / args.nodes)
        (excess, excess_device), (forward, forward_device) = worst(devices, columns, args.supply.lower())
    except StressError as error:
        print(f"device_stress: {error}", file=sys.stderr)
        return 1
    print(f"device_stress: {len(devices)} devices, largest terminal voltage {excess:+.3f} V from vdd at {excess_device}")
    print(f"device_stress: largest junction bias {forward:+.3f} V at {forward_device}")
    print(f"overstress_v = {max(excess, 0.0):.4f}")
    print(f"forward_bias_v = {max(forward, 0.0):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
