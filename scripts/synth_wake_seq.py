"""Write the synthesised sequencer (Yosys JSON) as a SPICE subcircuit of the kit's cells.

    python3 scripts/synth_wake_seq.py NETLIST.json KIT.spice OUT.spice

Each cell becomes an X instance with its pins in the order of the kit SPICE's .subckt line;
VGND and VNB go to VSS, VPWR and VPB to VDD. The subcircuit's ports are those of cells/wake_seq.sym.
Fails on a constant or shared port bit, an unknown cell, or a pin left unconnected.
"""
import json
import re
import sys

PORTS = ["CLK", "RST_N", "SLEEP", "FAST", "EN[3]", "EN[2]", "EN[1]", "EN[0]", "ENP", "READY", "QEN", "VDD", "VSS"]
SUPPLY = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}


def kit_pins(path):
    """Pin order of each .subckt in the kit's SPICE (continuation lines joined)."""
    pins, text = {}, open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    return pins


def main(json_path, kit_path, out_path):
    module = json.load(open(json_path))["modules"]["wake_seq"]
    net = {}                                   # bit number -> net name
    for name, port in module["ports"].items():
        bits = port["bits"]
        for i, bit in enumerate(bits):
            pname = name.upper() + (f"[{i}]" if len(bits) > 1 else "")
            if not isinstance(bit, int):
                sys.exit(f"port {pname} is the constant {bit}: tie it through a kit cell")
            if bit in net:
                sys.exit(f"ports {net[bit]} and {pname} are one net: buffer one of them")
            net[bit] = pname
    missing = set(PORTS) - {"VDD", "VSS"} - set(net.values())
    if missing:
        sys.exit(f"the netlist lacks the ports {sorted(missing)}")
    for name, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in net:
                net[bit] = re.sub(r"\W", "_", name + (f"_{i}" if len(bits) > 1 else ""))
    pins = kit_pins(kit_path)
    lines = [f"* wake_seq: rtl/wake_seq.sv synthesised to sky130_fd_sc_hd cells ({json_path})",
             ".subckt wake_seq " + " ".join(PORTS)]
    for n, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"cell {name} is {kind}, which the kit SPICE lacks")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"cell {name} ({kind}): pin {pin} is {bits}")
            nodes.append(net.setdefault(bits[0], f"n{bits[0]}"))
        if set(cell["connections"]) - set(pins[kind]):
            sys.exit(f"cell {name} ({kind}) has pins the kit SPICE lacks")
        lines.append(f"x{n} " + " ".join(nodes) + f" {kind}")
    lines.append(".ends wake_seq")
    open(out_path, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
