#!/usr/bin/env python3
"""Undrawn capacitance of the counter's node INC against C_INC, from an extracted netlist."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ravic import build, kits
from ravic.sizing import characterise

KIT = kits.get("sky130")
CELL = "charge_counter"
NET = "inc"
GROUND = "vss"
CAP_PARAMETERS = (characterise.runner.PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous"
                  / "parameters_cap_nom.spice")

# kit capacitors that the MIM's area formula values; any other kit capacitor on INC is an error
AREA_CAPACITORS = (KIT.MIM, "sky130_fd_pr__cap_mim_m3_2")
KIT_CAPACITOR = re.compile(r"sky130_fd_pr__cap_\w+", re.IGNORECASE)
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.IGNORECASE)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)
PLAIN = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?", re.IGNORECASE)


class WiringError(ValueError):
    pass


@dataclass
class Wiring:
    coupling: dict = field(default_factory=dict)
    names: dict = field(default_factory=dict)
    units: int = 0
    c_inc: float = 0.0
    left_out: list = field(default_factory=list)

    @property
    def total(self):
        return sum(self.coupling.values())

    def add(self, neighbour, value):
        key = neighbour.lower()
        self.names.setdefault(key, neighbour)
        self.coupling[key] = self.coupling.get(key, 0.0) + value


# numbers

def spice_value(text, what):
    """A SPICE number with an optional scale suffix and an optional trailing F."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise WiringError(f"garbled value {text!r} of {what}")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"value {text!r} of {what} is not a finite capacitance")
    return value


def plain_number(text, what):
    if not PLAIN.fullmatch(text):
        raise WiringError(f"garbled value {text!r} of {what}")
    return float(text)


# netlist

def logical_lines(text):
    """Lines with comments dropped and + continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s+(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError("netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_body(path, cell):
    """The element lines of the one definition of the cell in the netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no netlist {path}")
    bodies, inside = [], None
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise WiringError(f"{path}: .subckt inside .subckt {inside[0]}; the netlist must be flat")
            inside = (words[1] if len(words) > 1 else "", [])
        elif keyword.startswith(".ends"):
            if inside is None:
                raise WiringError(f"{path}: .ends without .subckt")
            if inside[0].lower() == cell:
                bodies.append(inside[1])
            inside = None
        elif inside is not None and not keyword.startswith("."):
            inside[1].append(line)
    if inside is not None:
        raise WiringError(f"{path}: .subckt {inside[0]} has no .ends")
    if len(bodies) != 1:
        raise WiringError(f"{path}: {len(bodies)} definitions of {cell}, expected one")
    return bodies[0]


def base_net(node):
    """The net of a node; an rc extraction names a net's other pieces NET__*."""
    return node.split("__", 1)[0]


def on_net(node, net):
    return base_net(node).lower() == net


def parameters(words, what):
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        if not key or not value or key.lower() in found:
            raise WiringError(f"garbled parameter {word!r} of {what}")
        found[key.lower()] = value
    return found


def capacitor_value(line):
    """Value of a C element, times its m."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    if len(words) < 4:
        raise WiringError(f"capacitor without a value: {line!r}")
    value, rest = words[3], words[4:]
    if value.lower().startswith("c="):
        value = value[2:]
    given = parameters(rest, words[0])
    unknown = sorted(set(given) - {"m"})
    if unknown:
        raise WiringError(f"capacitor {words[0]} has parameters that this bench does not read: {', '.join(unknown)}")
    units = plain_number(given.get("m", "1"), f"{words[0]} m")
    if units <= 0:
        raise WiringError(f"capacitor {words[0]} has m={units}")
    return spice_value(value, words[0]) * units


def instance(line):
    """Nodes, subcircuit name and parameters of an X line."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if word.lower() != "params:"]
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3 or positional != words[:len(positional)]:
        raise WiringError(f"garbled instance {line!r}")
    return positional[1:-1], positional[-1], parameters(words[len(positional):], words[0])


def area_capacitance(name, given, ca, dw):
    unknown = sorted(set(given) - {"w", "l", "m"})
    if unknown:
        raise WiringError(f"MIM {name} has parameters that this bench does not read: {', '.join(unknown)}")
    if "w" not in given or "l" not in given:
        raise WiringError(f"MIM {name} has no w or no l")
    width = plain_number(given["w"], f"{name} w")
    length = plain_number(given["l"], f"{name} l")
    units = plain_number(given.get("m", "1"), f"{name} m")
    if units != int(units) or units < 1:
        raise WiringError(f"MIM {name} has m={given['m']}, not a whole number of units")
    try:
        return int(units), characterise.mim_capacitance(width, length, int(units), ca, dw)
    except characterise.CharacteriseError as error:
        raise WiringError(f"MIM {name}: {error}") from None


def inc_wiring(path, expected_units, ca, dw, cell=CELL, net=NET, ground=GROUND):
    wiring, seen = Wiring(), False
    for line in cell_body(path, cell):
        kind = line[0].lower()

        if kind == "c":
            value = capacitor_value(line)
            first, second = line.split()[1:3]
            if on_net(first, net) and on_net(second, net):
                seen = True
                wiring.left_out.append((first, second, value))
            elif on_net(first, net) or on_net(second, net):
                seen = True
                wiring.add(base_net(second if on_net(first, net) else first), value)
            continue

        if kind != "x":
            seen = seen or any(on_net(word, net) for word in line.split()[1:])
            continue
        nodes, model, given = instance(line)
        if not any(on_net(node, net) for node in nodes):
            continue
        seen = True
        name = line.split()[0]
        if not KIT_DEVICE.fullmatch(model):
            raise WiringError(f"{name} is an instance of {model} on {net.upper()}; the netlist must be flat")
        if not KIT_CAPACITOR.fullmatch(model):
            continue
        if model.lower() not in (known.lower() for known in AREA_CAPACITORS):
            raise WiringError(f"{name} is a {model} on {net.upper()}, which this bench can't value")
        if len(nodes) != 2:
            raise WiringError(f"{name}: a {model} has two terminals, not {len(nodes)}")
        top, bottom = nodes
        if on_net(top, net) and on_net(bottom, net):
            raise WiringError(f"{name} has both plates on {net.upper()}")
        if on_net(bottom, net):
            raise WiringError(f"{name} has its bottom plate on {net.upper()}")
        units, value = area_capacitance(name, given, ca, dw)
        if model.lower() == KIT.MIM.lower() and on_net(bottom, ground):
            wiring.units += units
            wiring.c_inc += value
        else:
            wiring.add(base_net(bottom), value)

    if not seen:
        raise WiringError(f"{path}: no net {net.upper()} in {cell}")
    if wiring.units == 0:
        raise WiringError(f"{path}: no {KIT.MIM} between {net.upper()} and {ground.upper()}")
    if wiring.units != expected_units:
        raise WiringError(f"{path}: {wiring.units} MIM units between {net.upper()} and {ground.upper()}, "
                          f"expected {expected_units}")
    return wiring


def sized_units():
    try:
        return int(build.read_sizing(KIT.NAME)[CELL]["c_inc_units"])
    except (build.BuildError, KeyError, TypeError, ValueError) as error:
        raise WiringError(f"no c_inc_units in sizing/{KIT.NAME}.toml: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of INC against C_INC.")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="default $SIGNOFF_NETLIST")
    parser.add_argument("--units", type=int, help=f"MIM units of C_INC, default c_inc_units of sizing/{KIT.NAME}.toml")
    args = parser.parse_args(argv)

    try:
        if not args.netlist:
            raise WiringError("no netlist given and no $SIGNOFF_NETLIST")
        ca, dw = characterise.mim_parameters(CAP_PARAMETERS)
        units = sized_units() if args.units is None else args.units
        wiring = inc_wiring(args.netlist, units, ca, dw)
    except (WiringError, characterise.CharacteriseError) as error:
        print(f"inc_wiring: {error}", file=sys.stderr)
        return 1

    print(f"inc_wiring_ff = {wiring.total * 1e15:.6g}")
    print(f"c_inc_ff = {wiring.c_inc * 1e15:.6g}")
    print(f"inc_wiring_pct = {100 * wiring.total / wiring.c_inc:.6g}")

    # neighbours, largest first
    for key, value in sorted(wiring.coupling.items(), key=lambda item: -item[1]):
        print(f"INC to {wiring.names[key]}: {value * 1e15:.4g} fF")
    for first, second, value in wiring.left_out:
        print(f"INC left out {first} to {second}: {value * 1e15:.4g} fF, both on INC")
    return 0


if __name__ == "__main__":
    sys.exit(main())
