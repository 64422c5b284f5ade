#!/usr/bin/env python3
import math
import os
import re
import sys

CELL = "comparator"
NETS = ("inp", "inn")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number such as 1.26e-18, 2.5f or 3meg, in SI units."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"unreadable value {text}")
    number = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(number):
        raise NetlistError(f"value {text} is not finite")
    return number


def cards(path):
    """The netlist's lines with continuations joined, comments and blank lines dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    joined = []
    for line in raw:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def wiring(path, cell, nets):
    """Capacitance in fF that the extracted subcircuit cell puts on each of nets, counting every
    capacitor with one end on the net and the other elsewhere."""
    inside, ports, found = False, None, False
    totals = {net: 0.0 for net in nets}
    for card in cards(path):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports, found = True, words[2:], True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor without a value: {card}")
        first, second = words[1], words[2]
        amount = value(words[3].split("=")[-1])
        if amount < 0:
            raise NetlistError(f"negative capacitor: {card}")
        for net in nets:
            if (first == net) != (second == net):
                totals[net] += amount * 1e15
    if not found:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    missing = [net for net in nets if net not in ports]
    if missing:
        raise NetlistError(f"subcircuit {cell} has no port {', '.join(missing)}")
    return totals


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path:
        print("comparator_load.py: give the netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        totals = wiring(path, CELL, NETS)
    except NetlistError as error:
        print(f"comparator_load.py: {error}", file=sys.stderr)
        return 1
    for net in NETS:
        print(f"{net}_wiring_ff = {totals[net]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
