#!/usr/bin/env python3
"""Parasitics of the extracted DAC array"""

import argparse
import re
import sys
from pathlib import Path

CELL = "cdac"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SIDES = ("p", "n")

SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


class NetlistError(Exception):
    pass


def spice_number(word):
    """A SPICE value such as 1.5f, 2e-15 or 0.3pF, in SI units."""
    match = NUMBER.match(word.lower())
    if not match:
        raise NetlistError(f"'{word}' is not a SPICE number")
    value, suffix = float(match[1]), match[2]
    for letters, scale in SCALES:
        if suffix.startswith(letters):
            return value * scale
    # ngspice ignores letters that name no scale, as in 10V or 3ohm
    return value


def net(name):
    """The net that a node belongs to, whatever its case. Magic's resistance extraction names the other pieces NET__*."""
    return name.replace("\\", "").lower().split("__")[0]


def logical_lines(text, where):
    """Lines with comments taken out and continuations joined, each with the line number where it starts."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        # cut inline comments, and Magic's **FLOATING marks
        line = re.split(r"\s[$;]|\s\*\*|^[$;]", line)[0].rstrip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}:{number}: a continuation line follows nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_lines(path, seen=()):
    """Logical lines of a netlist file, with the files that it includes put in place."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    if path.resolve() in seen:
        raise NetlistError(f"{path} includes itself")
    found = []
    for number, line in logical_lines(path.read_text(errors="replace"), path):
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: an include names no file")
            included = Path(line.split(None, 1)[1].strip().strip("\"'"))
            if not included.is_absolute():
                included = path.parent / included
            found += read_lines(included, (*seen, path.resolve()))
        else:
            found.append((f"{path}:{number}", line))
    return found


def is_mim(word):
    return word.lower() == MIM_MODEL


def multiplier(words, where):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "m" and value:
            count = spice_number(value)
            if count != int(count) or count < 1:
                raise NetlistError(f"{where}: m={value} is no whole count")
            return int(count)
    return 1


class Array:
    """The cdac subcircuit: its ports, parasitic capacitors and MIM units, on net names in lower case."""

    def __init__(self, ports, capacitors, devices, source):
        self.ports = ports
        self.capacitors = capacitors
        # A MIM with both plates on one net is a dummy, which LVS drops too.
        self.units = {pair: count for pair, count in devices.items() if pair[0] != pair[1]}
        self.dummies = sum(count for pair, count in devices.items() if pair[0] == pair[1])
        self.source = source
        self.nets = set(ports) | {node for a, b, _ in capacitors for node in (a, b)} | {node for pair in devices for node in pair}

    def require(self, name):
        if name not in self.nets:
            raise NetlistError(f"{self.source}: the subcircuit {CELL} has no net {name.upper()}")

    def between(self, first, second):
        return sum(farads for a, b, farads in self.capacitors if {a, b} == {first, second})

    def side(self, tag):
        top, middle, low = f"top{tag}", f"mid{tag}", f"low{tag}"
        self.require(top)
        self.require(middle)
        to_others = sum(farads for a, b, farads in self.capacitors
                        if middle in (a, b) and a != b and top not in (a, b))
        self.require(low)
        low_to_others = sum(farads for a, b, farads in self.capacitors
                            if low in (a, b) and a != b and middle not in (a, b))
        units = sum(count for (first, _), count in self.units.items() if first in (top, middle, low))
        return {"c_p1_ff": to_others * 1e15, "c_p2_ff": self.between(top, middle) * 1e15,
                "c_plow_ff": low_to_others * 1e15, "c_pbl_ff": self.between(middle, low) * 1e15, "units": units}


    def cross_side(self):
        """Largest capacitance from a TOP, MID or LOW node of one side to the other side's nodes, and to its plates."""
        nodes = {tag: {f"{kind}{tag}" for kind in ("top", "mid", "low")} for tag in SIDES}
        plates = {tag: {port for port in self.ports if port.endswith(tag)} - nodes[tag] for tag in SIDES}
        for tag in SIDES:
            for node in nodes[tag]:
                self.require(node)
        to_nodes, to_plates = 0.0, 0.0
        for tag, other in zip(SIDES, SIDES[::-1]):
            for node in nodes[tag]:
                touching = [(b if a == node else a, farads) for a, b, farads in self.capacitors if node in (a, b)]
                to_nodes = max(to_nodes, sum(farads for far, farads in touching if far in nodes[other]))
                to_plates = max(to_plates, sum(farads for far, farads in touching if far in plates[other]))
        return {"cross_side_node_ff": to_nodes * 1e15, "cross_side_plate_ff": to_plates * 1e15}


def read_array(path, cell=CELL):
    """The first subcircuit named cell in the netlist, as ngspice would take it."""
    lines = read_lines(path)
    if not lines:
        raise NetlistError(f"{path}: the netlist is empty")
    ports, body, inside, found = None, [], False, False
    for where, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}: a .subckt line names no subcircuit")
            if words[1].lower() == cell and not found:
                ports = [net(word) for word in words[2:] if "=" not in word and word.lower() != "params:"]
                inside = found = True
                continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if inside:
            body.append((where, words))
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if inside:
        raise NetlistError(f"{path}: the subcircuit {cell} has no .ends")

    capacitors, units = [], {}
    for where, words in body:
        letter = words[0][0].lower()
        if letter == ".":
            continue
        if letter == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) >= 3 and is_mim(plain[-1]):
                pair = (net(plain[0]), net(plain[1]))
                units[pair] = units.get(pair, 0) + multiplier(words, where)
            continue
        if letter != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"{where}: a capacitor line without a value: {' '.join(words)}")
        if is_mim(words[3]):
            pair = (net(words[1]), net(words[2]))
            units[pair] = units.get(pair, 0) + multiplier(words, where)
            continue
        value = words[3]
        if value.lower().startswith("c="):
            value = value[2:]
        try:
            farads = spice_number(value)
        except NetlistError:
            raise NetlistError(f"{where}: the capacitor value '{words[3]}' does not parse") from None
        capacitors.append((net(words[1]), net(words[2]), farads))
    array = Array(ports, capacitors, units, path)
    if not array.units:
        raise NetlistError(f"{path}: the subcircuit {cell} holds no {MIM_MODEL} between two nets")
    return array


def figures(array):
    """C_P1, C_P2 and the MIM unit count of each side, the coupling between the sides, and the count of the whole array."""
    found = {}
    for tag in SIDES:
        side = array.side(tag)
        found[f"c_p1_{tag}_ff"] = side["c_p1_ff"]
        found[f"c_p2_{tag}_ff"] = side["c_p2_ff"]
        found[f"c_plow_{tag}_ff"] = side["c_plow_ff"]
        found[f"c_pbl_{tag}_ff"] = side["c_pbl_ff"]
        found[f"mim_units_{tag}"] = side["units"]
    found.update(array.cross_side())
    found["mim_units"] = sum(array.units.values())
    found["mim_dummies"] = array.dummies
    found["parasitic_capacitors"] = len(array.capacitors)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="C_P1, C_P2 and the MIM unit count of an extracted cdac netlist")
    parser.add_argument("netlist", help="flat SPICE netlist holding the subcircuit cdac")
    options = parser.parse_args(argv)
    print(f"parasitics: reading {options.netlist}", flush=True)
    try:
        found = figures(read_array(options.netlist))
    except NetlistError as error:
        print(f"parasitics: {error}")
        return 1
    print(f"parasitics: {found.pop('parasitic_capacitors')} parasitic capacitors, "
          f"{found.pop('mim_dummies')} dummy MIM units with both plates on one net")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
