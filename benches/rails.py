"""Rail drops of the drawn delay core from its own operating point and the drawn rails' resistance."""

import pathlib
import re

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
RAILS = ROOT / "build/layout/delay_core_rails.spice"
CELL = "delay_core"
STAGE_CELL = "ap_stage"
SUPPLIES = ("vdd", "vss")

# groups of the block's supply current, one rail node each
STAGES = [f"line_s{k}" for k in range(1, 5)] + [f"rep_s{k}" for k in range(1, 3)]
COLUMNS = [f"line_c{k}" for k in range(5)] + ["line_dummy"] + [f"rep_c{k}" for k in range(3)] + ["rep_dummy"]
GROUPS = STAGES + COLUMNS + ["bias"]
TWINS = (("line_s1", "rep_s1"), ("line_s2", "rep_s2"))
PIN = re.compile(r"(vdd|vss)_pin_\w+$")

# schematic instance names of the block, by group
SCHEMATIC = (
    (r"xs([1-4])", "line_s{}"),
    (r"xrs([12])", "rep_s{}"),
    (r"xm([0-4])[pn]|xms([0-4])[pn]|xmd([13])[pn]", "line_c{}"),
    (r"xmdf[pn]|xmds[pn]|xcd[pn]", "line_dummy"),
    (r"xrm([0-2])[pn]|xrms([0-2])[pn]|xrmd([01])[pn]", "rep_c{}"),
    (r"xrmdf[pn]|xrmds[pn]|xrcd[pn]", "rep_dummy"),
    (r"xmb|xmpm|xmpd|xmref|xrref\d+|xcref", "bias"),
)

# extracted net names by group, strongest first: a device on a tap belongs to its column, one on
# a stage's own internal net to that stage, and a load, which reaches only its drain, to the stage
# that drives that drain
NETS = (
    (r"t([0-4])[pn]", "line_c{}"),
    (r"rt([01])[pn]", "rep_c{}"),
    (r"rout[pn]", "rep_c2"),
    (r"dumf[pn]", "line_dummy"),
    (r"rdumf[pn]", "rep_dummy"),
    (r"xs([1-4])_\w+", "line_s{}"),
    (r"xrs([12])_\w+", "rep_s{}"),
    (r"d([1-4])[pn]", "line_s{}"),
    (r"rd([12])[pn]", "rep_s{}"),
    (r"inp|inn", "line_s1"),
    (r"rinp|rinn", "rep_s1"),
    (r"ibias|pbias|vref\d*", "bias"),
)


class RailError(ValueError):
    """The rails file or the block's netlist cannot be read as the rail drops need."""


def subckt_lines(text, name):
    """Lines of subcircuit NAME, its .subckt line first, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{name}\s", line.strip(), re.I)), None)
    if start is None:
        raise RailError(f"no subcircuit {name}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].strip().lower().startswith(".ends")), None)
    if end is None:
        raise RailError(f"subcircuit {name} has no .ends")
    return lines[start:end + 1]


def terminals(tokens):
    """Index after a device line's terminals: the kit model or subcircuit name ends them."""
    for k, token in enumerate(tokens[1:], start=1):
        if "=" in token:
            return k - 1
        if token.startswith("sky130_fd_pr__") or token == STAGE_CELL:
            return k
    raise RailError(f"no model on {' '.join(tokens)}")


def match_group(table, name):
    for pattern, group in table:
        found = re.fullmatch(pattern, name, re.I)
        if found:
            index = next((value for value in found.groups() if value is not None), None)
            return group.format(index) if index is not None else group
    return None


def resistor_graph(devices):
    """Each net's neighbours through the block's two-terminal resistors."""
    graph = {}
    for tokens, end in devices:
        if end >= 3 and "res_" in tokens[end]:
            a, b = tokens[1], tokens[2]
            graph.setdefault(a, set()).add(b)
            graph.setdefault(b, set()).add(a)
    return graph


def net_group(nets, graph):
    """Group of a device from its nets, following unnamed nets through resistors."""
    seen, frontier = set(), [net for net in nets if net not in SUPPLIES]
    while frontier:
        found = [group for group in (match_group(NETS, net) for net in frontier) if group]
        if found:
            ranks = [next(k for k, (pattern, template) in enumerate(NETS)
                          if re.fullmatch(pattern, net, re.I)) for net in frontier if match_group(NETS, net)]
            return found[ranks.index(min(ranks))]
        seen.update(frontier)
        frontier = sorted({near for net in frontier for near in graph.get(net, ()) if near not in seen
                           and near not in SUPPLIES})
    return None


def probe_netlist(text):
    """The block with every device's supply pins moved to its group's own nodes, each fed from the
    block's vdd and vss through a 0 V source, and the groups found."""
    lines = subckt_lines(text, CELL)
    body = []
    devices = []
    for line in lines[1:-1]:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            devices.append((tokens, terminals(tokens)))
    graph = resistor_graph(devices)
    hierarchical = any(tokens[end] == STAGE_CELL for tokens, end in devices)

    groups = set()
    for line in lines[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            body.append(line)
            continue
        end = terminals(tokens)
        nets = tokens[1:end]
        if not any(net in SUPPLIES for net in nets):
            body.append(line)
            continue
        if hierarchical:
            group = match_group(SCHEMATIC, tokens[0])
        else:
            group = net_group(nets, graph)
        if group is None:
            raise RailError(f"{tokens[0]} draws from a supply but belongs to no stage or column")
        groups.add(group)
        tokens[1:end] = [f"{net}_{group}" if net in SUPPLIES else net for net in nets]
        body.append(" ".join(tokens))

    probes = []
    for group in sorted(groups):
        probes.append(f"vprobe_vdd_{group} vdd vdd_{group} 0")
        probes.append(f"vprobe_vss_{group} vss_{group} vss 0")
    return "\n".join([lines[0], *probes, *body, lines[-1]]) + "\n", sorted(groups)


def with_probes(text):
    """The whole netlist with the block replaced by its probed copy, and the groups found."""
    probed, groups = probe_netlist(text)
    span = re.search(rf"^\.subckt\s+{CELL}\s.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    return text[:span.start()] + probed + text[span.end():], groups


def probe_commands(groups):
    """Control lines that print each group's vdd and vss current in the block instance xcore."""
    commands = []
    for group in groups:
        for supply in SUPPLIES:
            commands.append(f"let probe_{supply}_{group} = i(v.xcore.vprobe_{supply}_{group})")
    commands.append("print " + " ".join(f"probe_{supply}_{group}" for group in groups for supply in SUPPLIES))
    return commands


def probe_names(groups):
    return [f"probe_{supply}_{group}" for group in groups for supply in SUPPLIES]


def read_rails(path=RAILS):
    """Ports and resistors of the drawn rails' subcircuit."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RailError(f"no rails netlist {path} (make layout writes it)")
    lines = subckt_lines(path.read_text(errors="replace"), "delay_core_rails")
    ports = lines[0].split()[2:]
    expected = {f"{supply}_{group}" for supply in SUPPLIES for group in GROUPS}
    unknown = [port for port in ports if port not in expected and not PIN.fullmatch(port)]
    if unknown:
        raise RailError(f"rails ports not known to the bench: {' '.join(unknown)}")
    for supply in SUPPLIES:
        if not any(PIN.fullmatch(port) and port.startswith(supply) for port in ports):
            raise RailError(f"rails netlist has no {supply} pin")
    resistors = []
    for line in lines[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if not tokens[0][0] in "rR" or len(tokens) < 4:
            raise RailError(f"rails netlist line is not a resistor: {line.strip()}")
        try:
            ohms = float(re.sub(r"(?i)ohms?$", "", tokens[3]))
        except ValueError:
            raise RailError(f"rails resistor {tokens[0]} has no value in ohms: {tokens[3]}") from None
        if not ohms > 0:
            raise RailError(f"rails resistor {tokens[0]} is {ohms} ohm")
        resistors.append((tokens[1], tokens[2], ohms))
    if not resistors:
        raise RailError("rails netlist holds no resistor")
    return ports, resistors


def solve(resistors, pins, currents):
    """Voltage of each node against the pins, with CURRENTS (A) drawn out of the named nodes."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} - set(pins))
    missing = [node for node in currents if node not in nodes]
    if missing:
        raise RailError(f"no rail node {' '.join(missing)}")
    index = {node: k for k, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        for near, far in ((a, b), (b, a)):
            if near in index:
                conductance[index[near], index[near]] += 1 / ohms
                if far in index:
                    conductance[index[near], index[far]] -= 1 / ohms
    drawn = numpy.zeros(len(nodes))
    for node, amps in currents.items():
        drawn[index[node]] -= amps
    try:
        volts = numpy.linalg.solve(conductance, drawn)
    except numpy.linalg.LinAlgError:
        raise RailError("a rail node has no path to a pin") from None
    return {node: volts[index[node]] for node in nodes}


def components(resistors):
    """Sets of nodes joined by resistors."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in resistors:
        parent[root(a)] = root(b)
    groups = {}
    for node in list(parent):
        groups.setdefault(root(node), set()).add(node)
    return list(groups.values())


def drops(ports, resistors, currents):
    """Each group's supply drop in volts, the vdd rail's fall plus the vss rail's rise at its nodes.

    CURRENTS holds each group's vdd and vss current by probe name, positive out of vdd and into vss.
    """
    pins = [port for port in ports if PIN.fullmatch(port)]
    for nodes in components(resistors):
        kinds = {pin.split("_", 1)[0] for pin in pins if pin in nodes}
        if len(kinds) > 1:
            raise RailError("the rails netlist joins a vdd pin to a vss pin")
    drawn = {}
    for supply in SUPPLIES:
        for group in GROUPS:
            name = f"probe_{supply}_{group}"
            if name not in currents:
                continue
            node = f"{supply}_{group}"
            if node not in ports:
                raise RailError(f"the block draws {currents[name] * 1e3:.3f} mA at {node}, which the rails "
                                "netlist does not have")
            drawn[node] = currents[name] if supply == "vdd" else -currents[name]
    volts = solve(resistors, pins, drawn)
    result = {}
    for node in drawn:
        supply, group = node.split("_", 1)
        if (volts[node] > 0) == (supply == "vdd") and abs(volts[node]) > 1e-12:
            raise RailError(f"{node} moves {volts[node] * 1e3:.3f} mV the wrong way for its current")
        result[group] = result.get(group, 0.0) + abs(volts[node])
    return result


def figures(group_drops):
    """Printed figures in mV: each stage's drop and the largest line-to-replica difference of twins."""
    missing = [stage for stage in STAGES if stage not in group_drops]
    if missing:
        raise RailError(f"no rail drop for {' '.join(missing)}")
    out = {f"rail_drop_{stage}_mv": group_drops[stage] * 1e3 for stage in STAGES}
    differences = [(group_drops[line] - group_drops[rep]) * 1e3 for line, rep in TWINS]
    for (line, _), difference in zip(TWINS, differences):
        out[f"rail_drop_difference_s{line[-1]}_mv"] = difference
    out["rail_drop_difference_mv"] = max(abs(value) for value in differences)
    return out
