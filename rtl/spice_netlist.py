import argparse
import json
import re
import sys

SUPPLIES = {"VDD": "VDDD", "VSS": "VSSD"}
INTERFACES = {
    "datapath": ["CLK", "RST_N", "D", "cell"],
    "scan_controller": ["CLK", "RST_N", "SCAN_EN", "SCAN_IN", "SCAN_UPDATE", "SCAN_OUT", "tm",
                        "sel", "selb", "tstb", "prkb"],
}


# Yosys's write_spice orders pins as the Liberty does and leaves out the
# supplies; the kit's subcircuits put outputs first and end in VDD VSS.
def kit_pin_orders(path):
    orders = {}
    with open(path) as f:
        lines = f.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def bit_names(module, interface):
    names = {}
    for port in interface:
        for index, bit in enumerate(module["ports"][port]["bits"]):
            if bit in names:
                raise SystemExit(f"ports {names[bit]} and {port}{index} share a net")
            if not isinstance(bit, int):
                raise SystemExit(f"port {port}{index} is tied to constant {bit}")
            width = len(module["ports"][port]["bits"])
            names[bit] = f"{port}{index}" if width > 1 else port
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"{clean}_{index}" if len(net["bits"]) > 1 else clean
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="datapath", choices=list(INTERFACES))
    args = parser.parse_args()
    interface = INTERFACES[args.top]

    with open(args.json) as f:
        module = json.load(f)["modules"][args.top]
    if set(module["ports"]) != set(interface):
        raise SystemExit(f"ports {sorted(module['ports'])} differ from {interface}")
    orders = kit_pin_orders(args.kit_spice)
    names = bit_names(module, interface)

    pins = list(SUPPLIES.values())
    for port in interface:
        width = len(module["ports"][port]["bits"])
        pins += [f"{port}{i}" for i in range(width)] if width > 1 else [port]

    counts = {}
    instances = []
    cells = sorted(module["cells"].items(), key=lambda item: natural(item[0]))
    for name, cell in cells:
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"cell {name} of type {kind} is not in the kit's spice")
        connections = cell["connections"]
        signal_pins = [p for p in orders[kind] if p not in SUPPLIES]
        if set(connections) - set(signal_pins):
            raise SystemExit(f"cell {name} ({kind}) has pins unknown to the kit: "
                             f"{sorted(set(connections) - set(signal_pins))}")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                if cell["port_directions"].get(pin, "output") != "output":
                    raise SystemExit(f"input {pin} of {name} ({kind}) is unconnected")
                nodes.append(f"open_{len(instances)}_{pin}")
                continue
            bit = bits[0]
            if not isinstance(bit, int):
                raise SystemExit(f"pin {pin} of {name} ({kind}) is tied to constant {bit}")
            nodes.append(names[bit])
        counts[kind] = counts.get(kind, 0) + 1
        instance = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
        instances.append(f"X{instance} {' '.join(nodes)} {kind}")

    lines = [f"* {args.top}: {len(instances)} cells, "
             + ", ".join(f"{counts[k]} {k}" for k in sorted(counts))]
    lines.append(f".subckt {args.top} {' '.join(pins)}")
    lines += instances
    lines.append(f".ends {args.top}")
    with open(args.output, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
