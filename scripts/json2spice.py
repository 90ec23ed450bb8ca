#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

    json2spice.py NETLIST.json KIT.spice TOP OUT.spice PORT=NET ...

Each PORT=NET maps an RTL port to a subcircuit port (e.g. clk=CLK); the subcircuit's ports are
the two supplies, then the mapped ports in the order given. Instance pins follow the kit's own
.subckt headers (alphabetical, supplies in the middle); VPWR/VPB go to VDD18, VGND/VNB to VSS.
Any cell the kit does not define, any pin its header lacks, a header pin left unconnected, a
multi-bit pin or a constant (tie cells are Yosys's job, hilomap) stops the run with an error.
"""
import json
import re
import sys

SUPPLY = {"VPWR": "VDD18", "VPB": "VDD18", "VGND": "VSS", "VNB": "VSS"}
POWER, GROUND = "VDD18", "VSS"


def die(msg):
    sys.exit(f"json2spice: error: {msg}")


def kit_headers(path):
    """Map cell name -> list of pins, from the kit's .subckt lines (with + continuations)."""
    heads, cur = {}, None
    with open(path) as f:
        for line in f:
            low = line.lower()
            if low.startswith(".subckt"):
                words = line.split()
                cur = words[1]
                heads[cur] = [w for w in words[2:] if "=" not in w]
            elif cur and line.startswith("+"):
                heads[cur] += [w for w in line[1:].split() if "=" not in w]
            else:
                cur = None
    return heads


def lib_dir(modules, ctype, pin):
    """A pin's direction from the Liberty blackbox that Yosys wrote into the JSON."""
    return modules.get(ctype, {}).get("ports", {}).get(pin, {}).get("direction")


def node_name(name):
    """A SPICE-safe node name from a Yosys net name: count[3] -> count_3."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def main(argv):
    if len(argv) < 6:
        die(__doc__.strip().splitlines()[2].strip())
    net_json, kit, top, out = argv[1:5]
    portmap = [a.split("=", 1) for a in argv[5:]]
    heads = kit_headers(kit)
    modules = json.load(open(net_json))["modules"]
    mod = modules.get(top) or die(f"no module {top}")

    # RTL ports -> subcircuit ports; every RTL port must be mapped, each bit once.
    names = {}
    for rtl, sub in portmap:
        port = mod["ports"].get(rtl) or die(f"{top} has no port {rtl}")
        if len(port["bits"]) != 1:
            die(f"port {rtl} is {len(port['bits'])} bits wide; map bits one by one")
        bit = port["bits"][0]
        if bit in names:
            die(f"ports {names[bit]} and {sub} are the same net (an assign between ports)")
        names[bit] = sub
    missing = set(mod["ports"]) - {r for r, _ in portmap}
    if missing:
        die(f"unmapped ports: {sorted(missing)}")

    # Internal nets: a public Yosys name if there is one, else n<bit>.
    public = sorted(mod["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0]))
    used = {n.lower() for n in names.values()} | {POWER.lower(), GROUND.lower()}
    for name, net in public:
        if net.get("hide_name", 0):
            continue
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            nn = node_name(name if len(net["bits"]) == 1 else f"{name}_{i}")
            if nn.lower() in used:
                nn = f"{nn}_{bit}"
            names[bit] = nn
            used.add(nn.lower())

    def net_of(bit):
        if isinstance(bit, str):
            die(f"constant {bit!r} on a cell pin: map it to a tie cell in synthesis")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    lines, counts = [], {}
    for idx, (cname, cell) in enumerate(sorted(mod["cells"].items(), key=lambda kv: kv[0])):
        ctype = cell["type"]
        if not ctype.startswith("sky130_fd_sc_hd__") or ctype not in heads:
            die(f"cell {cname}: type {ctype} is not a kit hd cell")
        pins = heads[ctype]
        conn = cell["connections"]
        extra = set(conn) - set(pins)
        if extra:
            die(f"cell {cname} ({ctype}): pins {sorted(extra)} not in the kit header {pins}")
        nodes = []
        for p in pins:
            if p in SUPPLY:
                if p in conn:
                    die(f"cell {cname} ({ctype}): supply pin {p} connected in the netlist")
                nodes.append(SUPPLY[p])
            elif p in conn:
                if len(conn[p]) != 1:
                    die(f"cell {cname} ({ctype}): pin {p} has {len(conn[p])} bits")
                nodes.append(net_of(conn[p][0]))
            elif lib_dir(modules, ctype, p) == "output":
                nodes.append(f"nc_{idx}_{p}")  # unused output, left open
            else:
                die(f"cell {cname} ({ctype}): input pin {p} unconnected")
        if set(SUPPLY) - set(pins):
            die(f"cell {ctype}: kit header {pins} lacks a supply pin")
        counts[ctype] = counts.get(ctype, 0) + 1
        lines.append(f"X{idx} {' '.join(nodes)} {ctype}")

    ports = [POWER, GROUND] + [s for _, s in portmap]
    with open(out, "w") as f:
        f.write(f"* {top}: synthesised by Yosys to sky130_fd_sc_hd, written by scripts/json2spice.py.\n")
        f.write("* Generated; do not edit. Pins follow the kit's .subckt headers; "
                "VPWR/VPB = VDD18, VGND/VNB = VSS.\n")
        for ctype in sorted(counts):
            f.write(f"*   {counts[ctype]:3d} {ctype}\n")
        f.write(f".subckt {top} {' '.join(ports)}\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ends {top}\n")
    print(f"json2spice: {out}: {sum(counts.values())} cells")


if __name__ == "__main__":
    main(sys.argv)
