"""Reports and the final netlist of the OpenROAD flow on startup_ctrl."""

import json
import re
from pathlib import Path

DESIGN = "startup_ctrl"
PLATFORM = "ihp-sg13g2"
# port order of the subcircuit that the decks instantiate
PORTS = ["clk", "rst_n", "cmp", "cal", "ready"] + [f"trim{bit}" for bit in range(5, -1, -1)]
SUPPLIES = ("VDD", "VSS")


class FlowError(ValueError):
    """A report or netlist of the flow is missing, garbled or not clean."""


def stage_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / "base"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# timing

def worst_slack(text, delay):
    """Worst slack in ns from the one 'worst slack max|min X' line of an openroad session."""
    found = re.findall(rf"(?m)^worst slack {delay} (\S+)$", text)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {delay}' line, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {delay} reads '{found[0]}'") from None
    if abs(slack) > 1e3:
        raise FlowError(f"worst slack {delay} reads {found[0]}: no constrained path")
    return slack


def check_annotated(text):
    """Every driver of the session carries extracted parasitics."""
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"(?m)^Found (\d+) {kind} drivers\.$", text)
        if len(found) != 1:
            raise FlowError(f"expected one count of {kind} drivers, found {len(found)}")
        if int(found[0]) != 0:
            raise FlowError(f"{found[0]} {kind} drivers")


def check_constrained(text):
    """check_setup printed nothing between its markers."""
    match = re.search(r"(?ms)^check_setup begin$\n(.*?)^check_setup end$", text)
    if match is None:
        raise FlowError("check_setup did not run to its end")
    if match.group(1).strip():
        raise FlowError(f"check_setup: {match.group(1).strip()}")


# routing

def drc_count(text):
    """Violations listed in a detailed-route DRC report. An empty report lists none."""
    entries = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and entries == 0:
        raise FlowError("the DRC report lists no violation in a form that is known")
    return entries


def route_violations(metrics_text, drc_text):
    """Violations of the final routing, where the router's count and its report agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError("route metrics hold no count of DRC errors")
    listed = drc_count(drc_text)
    if listed != count:
        raise FlowError(f"the router counted {count} violations and its report lists {listed}")
    return count


# final netlist

def _statements(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    body = re.search(r"(?s)\bmodule\s+(\S+)\s*\((.*?)\);(.*)\bendmodule\b", text)
    if body is None:
        raise FlowError("the netlist holds no module")
    if body.group(1) != DESIGN:
        raise FlowError(f"the netlist's module is {body.group(1)}, not {DESIGN}")
    # escaped names end at white space and may hold ';'
    statements, current, index, rest = [], [], 0, body.group(3)
    while index < len(rest):
        char = rest[index]
        if char == "\\":
            end = re.compile(r"\s").search(rest, index)
            end = len(rest) if end is None else end.start()
            current.append(rest[index:end] + " ")
            index = end
            continue
        if char == ";":
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(char)
        index += 1
    if "".join(current).strip():
        raise FlowError("the netlist ends inside a statement")
    return [statement for statement in statements if statement]


def _name(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    token = re.sub(r"\[(\d+)\]", r"_\1", token)
    return re.sub(r"[^A-Za-z0-9_]", "_", token)


def parse_netlist(text):
    """Ports and instances (cell, name, {pin: net}) of a flat netlist from write_verilog."""
    widths, instances = {}, []
    for statement in _statements(text):
        words = statement.split()
        keyword = words[0]
        if keyword in ("input", "output"):
            match = re.fullmatch(r"(?:input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)", statement)
            if match is None:
                raise FlowError(f"port declaration not understood: {statement}")
            high, low, name = match.groups()
            widths[name] = (int(high), int(low)) if high is not None else None
            continue
        if keyword == "wire":
            continue
        if keyword == "assign" or "'b" in statement:
            raise FlowError(f"the netlist joins nets or ties a constant: {statement}")
        match = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", statement, flags=re.S)
        if match is None:
            raise FlowError(f"statement not understood: {statement}")
        cell, name, body = match.groups()
        pins = {}
        connection = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")
        for pin, net in connection.findall(body):
            if pin in pins:
                raise FlowError(f"{name}: pin {pin} given twice")
            pins[pin] = net.strip() or None
        if connection.sub("", body).replace(",", "").strip():
            raise FlowError(f"{name}: connections not understood")
        instances.append((cell, name.strip(), pins))
    return widths, instances


def port_names(widths):
    """Net name of every port bit, as the subcircuit names it (trim[5] is trim5)."""
    names = {}
    for port, width in widths.items():
        if width is None:
            names[port] = port
            continue
        high, low = width
        for bit in range(min(high, low), max(high, low) + 1):
            names[f"{port}[{bit}]"] = f"{port}{bit}"
    return names


def kit_subcircuits(text):
    """Pins and device count of every subcircuit in the kit's SPICE netlist."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            cells[name] = [words[2:], 0]
        elif head == ".ends":
            name = None
        elif name is not None and head[0] in "xmdrcq":
            cells[name][1] += 1
    return {cell: (pins, devices) for cell, (pins, devices) in cells.items()}


def liberty_outputs(text):
    """Output pins of every cell of a Liberty file."""
    outputs = {}
    for cell, body in re.findall(r"(?s)\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)(?=\bcell\s*\(|\Z)", text):
        pins = re.findall(r"(?s)\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\}", body)
        outputs[cell] = {pin for pin, pin_body in pins if re.search(r"direction\s*:\s*\"?output", pin_body)}
    return outputs


def spice_subcircuit(netlist_text, kit_text, liberty_text, stamp):
    """The routed netlist as the subcircuit startup_ctrl of kit cells; cells with no devices are left out."""
    widths, instances = parse_netlist(netlist_text)
    ports = port_names(widths)
    if sorted(ports.values()) != sorted(PORTS):
        raise FlowError(f"the netlist's ports {sorted(ports.values())} are not {sorted(PORTS)}")
    kit = kit_subcircuits(kit_text)
    outputs = liberty_outputs(liberty_text)

    lines, names = [], {}
    nets_seen = {supply.lower(): supply for supply in SUPPLIES}
    for cell, name, pins in sorted(instances, key=lambda item: _name(item[1])):
        if cell not in kit:
            raise FlowError(f"{name}: {cell} is not a kit cell")
        order, devices = kit[cell]
        if devices == 0:
            continue
        label = "x" + _name(name)
        if label.lower() in names:
            raise FlowError(f"{name} and {names[label.lower()]} give one SPICE name")
        names[label.lower()] = name
        nets = []
        for pin in order:
            if pin in SUPPLIES:
                nets.append(pin)
                continue
            net = pins.get(pin)
            if net is None:
                if pin not in outputs.get(cell, set()):
                    raise FlowError(f"{name}: input {pin} of {cell} is not connected")
                nets.append(f"{label}_{pin}_open")
                continue
            key = net[1:].strip() if net.startswith("\\") else net
            spice_net = ports.get(key, _name(net))
            if nets_seen.setdefault(spice_net.lower(), key) != key:
                raise FlowError(f"nets {key} and {nets_seen[spice_net.lower()]} give one SPICE name")
            nets.append(spice_net)
        extra = set(pins) - set(order)
        if extra:
            raise FlowError(f"{name}: pins {sorted(extra)} are not pins of {cell}")
        lines.append(f"{label} " + " ".join(nets) + f" {cell}")

    if not lines:
        raise FlowError("the netlist holds no cell with devices")
    header = [f"* {stamp}", "", f".subckt {DESIGN} " + " ".join(PORTS + list(SUPPLIES))]
    return "\n".join(header + lines + [f".ends {DESIGN}", ""])
