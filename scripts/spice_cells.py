#!/usr/bin/env python3
"""Cell pin order for Yosys, and the power pins and device count of a SPICE netlist."""
import re
import sys

KIT = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_cells():
    cells, name = {}, None
    for line in open(KIT):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif name and words[0][0] in "Xx":
            cells[name]["devices"] += 1
        elif words[0].lower() == ".ends":
            name = None
    return cells


def stubs(path):
    with open(path, "w") as out:
        for name, cell in kit_cells().items():
            pins = [p for p in cell["pins"] if p not in ("VDD", "VSS")]
            out.write("(* blackbox *)\nmodule %s(%s);\n" % (name, ", ".join(pins)))
            for pin in pins:
                out.write("  inout %s;\n" % pin)
            out.write("endmodule\n")


def ports(verilog):
    """Module name and top ports in declaration order, split buses most significant bit first."""
    text = open(verilog).read()
    module = re.search(r"module\s+(\w+)\s*\(([^)]*)\)", text)
    names = module.group(2)
    order = []
    for name in (n.strip() for n in names.split(",")):
        bus = re.match(r"(\w+)_(\d+)$", name)
        if bus and order and order[-1][0] == bus.group(1):
            order[-1][1].append(int(bus.group(2)))
        elif bus:
            order.append((bus.group(1), [int(bus.group(2))]))
        else:
            order.append((name, None))
    flat = []
    for name, bits in order:
        if bits is None:
            flat.append(name)
        else:
            flat += ["%s_%d" % (name, b) for b in sorted(bits, reverse=True)]
    return module.group(1), flat


def power(verilog, raw, spice):
    cells = kit_cells()
    count, devices = {}, 0
    top, pins = ports(verilog)
    lines = [".subckt %s %s VDD VSS\n" % (top, " ".join(pins))]
    for line in open(raw):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" and words[-1] in cells:
            line = " ".join(words[:-1] + ["VDD", "VSS", words[-1]]) + "\n"
            count[words[-1]] = count.get(words[-1], 0) + 1
            devices += cells[words[-1]]["devices"]
        lines.append(line)
    lines.append(".ends %s\n" % top)
    with open(spice, "w") as out:
        out.write("* %s, synthesised onto sg13g2 standard cells\n" % top)
        out.writelines(lines)
    print("cells = %d" % sum(count.values()))
    print("transistors = %d" % devices)


if __name__ == "__main__":
    if sys.argv[1] == "stubs":
        stubs(sys.argv[2])
    else:
        power(sys.argv[2], sys.argv[3], sys.argv[4])
