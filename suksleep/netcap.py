"""Capacitance on named nets of an extracted SPICE netlist (Magic's ext2spice output).

    python3 -m suksleep.netcap NETLIST NET [NET ...]

For each net, C_total = sum of every capacitor with the net on one terminal (to ground and to
every other net), and C_ground = the part of it whose other terminal is a ground net (VSS,
VSUBS or 0). Prints `NET.c_total_ff = value` and `NET.c_ground_ff = value` in fF. Transistor
gate and junction capacitance is not here: it lives in the device models. Exits non-zero on a
missing netlist, a net that no capacitor touches, or a capacitor value it cannot read.
"""
import re
import sys

GROUNDS = {"VSS", "VSUBS", "0", "GND"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    """A SPICE number (1.5f, 2e-15, 0.3p) in farads; ValueError when it is not one."""
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    unit = m.group(2).lower()
    if unit.startswith("meg"):
        return float(m.group(1)) * 1e6
    if unit and unit[0] not in SCALE:
        raise ValueError(f"unknown unit in {text!r}")
    return float(m.group(1)) * (SCALE[unit[0]] if unit else 1.0)


def capacitors(lines):
    """[(net a, net b, farads)] of the capacitor cards in lines."""
    caps = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor card with too few fields: {line.strip()!r}")
        caps.append((fields[1], fields[2], value(fields[3])))
    return caps


def net_caps(caps, net):
    """(total, to ground) capacitance of net in farads; KeyError when no capacitor touches it."""
    total = ground = 0.0
    touched = False
    for a, b, c in caps:
        if a == b:
            continue
        if net in (a, b):
            touched = True
            total += c
            if (b if a == net else a) in GROUNDS:
                ground += c
    if not touched:
        raise KeyError(f"no capacitor touches net {net}")
    return total, ground


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python3 -m suksleep.netcap NETLIST NET [NET ...]")
    with open(argv[0]) as f:
        caps = capacitors(f)
    for net in argv[1:]:
        total, ground = net_caps(caps, net)
        print(f"{net}.c_total_ff = {total * 1e15:.3f}")
        print(f"{net}.c_ground_ff = {ground * 1e15:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
