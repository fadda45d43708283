"""SPICE of wake_seq's routed gate netlist, and the romtia top cell around it."""

import os
import re
import sys
from pathlib import Path

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" \
    / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PORTS = ["clk", "rst_n", "pd_req", "start_req", "pd", "start", "ready"]
PHYSICAL_ONLY = re.compile(r"sg13g2_(fill|decap)_\w+")

# estimated wiring from the logic to the front end
# pd runs to the TIA headers, the bias and the monostable, start to the monostable alone
WIRE_LOADS = {"pd": "20f", "start": "5f"}

TOP = """\
.subckt romtia iin outp outn vgain clk rst_n pd_req start_req ready track vdd vss
.param wire_load=1
xafe iin outp outn vgain start track pd vdd vss romtia_afe
xlogic clk rst_n pd_req start_req pd start ready vdd vss wake_seq

* estimated wire loads between the logic and the front end
{loads}
.ends romtia
"""


class NetlistError(Exception):
    """A gate netlist that can't be turned into SPICE."""


def kit_pin_orders(text):
    """Pin order of every cell in the kit's SPICE, by cell name."""
    orders = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    if not orders:
        raise NetlistError("no .subckt line in the kit's SPICE")
    return orders


def spice_name(name):
    """A Verilog identifier as a SPICE node or instance name."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"[\[\]$.:/\\]", "_", name).strip("_")
    if not name:
        raise NetlistError("empty identifier")
    # yosys names such as _08_ would become numbers, and 00 ground
    if name[0].isdigit():
        name = "n" + name
    return name


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def parse_module(text, module):
    """Ports and cell instances of one flat module in the flow's Verilog."""
    text = strip_comments(text)
    found = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);(.*?)\bendmodule", text, re.DOTALL)
    if not found:
        raise NetlistError(f"module {module} not found")
    ports = [spice_name(port) for port in found.group(1).split(",")]
    body = found.group(2)
    if re.search(r"\bassign\b", body):
        raise NetlistError("assign statements are not supported")

    instances = []
    statements = [s.strip() for s in body.split(";") if s.strip()]
    for statement in statements:
        if re.match(r"(input|output|inout|wire)\b", statement):
            continue
        match = re.match(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*$", statement, re.DOTALL)
        if not match:
            raise NetlistError(f"unreadable statement: {statement[:60]}")
        cell, name, connections = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
            pins[pin] = net
        if not pins and not PHYSICAL_ONLY.fullmatch(cell):
            raise NetlistError(f"instance {name} has no named connections")
        instances.append((cell, spice_name(name), pins))
    return ports, instances


def net_name(net, unused):
    if net in ("1'b0", "1'h0"):
        return "vss"
    if net in ("1'b1", "1'h1"):
        return "vdd"
    if net == "":
        unused[0] += 1
        return f"unconnected_{unused[0]}"
    if "'" in net or "{" in net:
        raise NetlistError(f"unsupported net expression {net}")
    return spice_name(net)


def wake_seq_subckt(ports, instances, orders):
    """The logic as a subcircuit of the kit's cells, and the cells left out."""
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {ports}, expected {PORTS}")
    lines = [f".subckt wake_seq {' '.join(PORTS)} vdd vss"]
    skipped = set()
    unused = [0]
    for cell, name, pins in instances:
        if PHYSICAL_ONLY.fullmatch(cell):
            skipped.add(cell)
            continue
        if cell not in orders:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        nodes = []
        for pin in orders[cell]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in pins:
                nodes.append(net_name(pins[pin], unused))
            else:
                unused[0] += 1
                nodes.append(f"unconnected_{unused[0]}")
        extra = set(pins) - set(orders[cell])
        if extra:
            raise NetlistError(f"{name}: pins {sorted(extra)} are not pins of {cell}")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")
    if len(lines) == 1:
        raise NetlistError("the netlist has no logic cells")
    lines.append(".ends wake_seq")
    return "\n".join(lines) + "\n", sorted(skipped)


def generate(verilog_path, kit_spice=KIT_SPICE):
    verilog_path = Path(verilog_path)
    ports, instances = parse_module(verilog_path.read_text(), "wake_seq")
    orders = kit_pin_orders(Path(kit_spice).read_text())
    subckt, skipped = wake_seq_subckt(ports, instances, orders)
    loads = "\n".join(f"cw_{net} {net} vss {{wire_load*{value}}}" for net, value in WIRE_LOADS.items())
    header = [
        f"* Generated by python3 -m romtia_measure.gates from the OpenROAD flow's routed "
        f"netlist of wake_seq ({verilog_path.name}). Do not edit.",
        "* romtia: the front end and the wake-up sequencing logic in the kit's standard cells.",
        "* Include sg13g2_stdcell.spice and romtia_afe.spice beside it. Physical-only cells "
        "(fill and decap) are left out" + (f": {', '.join(skipped)}." if skipped else "."),
    ]
    return "\n".join(header) + "\n\n" + subckt + "\n" + TOP.format(loads=loads)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m romtia_measure.gates FLOW_NETLIST.v OUTPUT.spice", file=sys.stderr)
        return 2
    try:
        text = generate(argv[0])
    except (NetlistError, OSError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
