# Node names of a SPICE netlist

import re

# Nodes after the element name, by its first letter
TWO = set("bcdfhilrvw")
FOUR = set("mst")
CONTROLLED = ("value", "vol", "cur", "poly", "table", "laplace", "freq")
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines of a netlist with continuations joined, comments and control blocks dropped."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = re.sub(r"\s\$\s.*$|;.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        first = line.split()[0].lower()
        if first == ".control":
            control = True
        if control:
            control = first != ".endc"
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line before any element: {raw.strip()[:60]!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def connections(line):
    """The nodes that one element line connects, in order."""
    tokens = line.lower().split()
    name, letter = tokens[0], tokens[0][0]
    if letter == "x":
        words = []
        for token in tokens[1:]:
            if token == "params:" or "=" in token:
                break
            words.append(token)
        if not words:
            raise NetlistError(f"instance {name} names no subcircuit")
        return words[:-1], words[-1]
    if letter == "a":
        words = re.sub(r"[][()]", " ", line.lower()).split()[1:-1]
        return [word.lstrip("~") for word in words if not word.startswith("%") and word != "null"], None
    if letter in ("e", "g"):
        controlled = len(tokens) > 3 and (tokens[3].startswith(CONTROLLED) or "=" in tokens[3] or tokens[3].startswith("{"))
        count = 2 if controlled else 4
    elif letter in TWO:
        count = 2
    elif letter in FOUR:
        count = 4
    elif letter in ("q", "j"):
        count = 3
    else:
        count = 0
    if len(tokens) < count + 1:
        raise NetlistError(f"element {name} has fewer than {count} nodes")
    return tokens[1:count + 1], None


def parse(text):
    """Top-level element lines and {subcircuit: (ports, element lines)}."""
    top, subcircuits, inside = [], {}, []
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            inside.append(words[1])
            subcircuits[words[1]] = (ports, [])
        elif words[0] == ".ends":
            if not inside:
                raise NetlistError(".ends without a .subckt")
            inside.pop()
        elif words[0] == ".global":
            top.append(("global", words[1:]))
        elif not words[0].startswith("."):
            (subcircuits[inside[-1]][1] if inside else top).append(line)
    if inside:
        raise NetlistError(f".subckt {inside[-1]} has no .ends")
    return top, subcircuits


def node_names(*texts):
    """Every node of the circuit that the texts make together, with ngspice's full names.

    A net inside an instance is named INSTANCE.NET, one level after another.
    A port takes the name of the net that the parent connects to it, so an
    instance's port name is no node of its own.
    """
    top, subcircuits = [], {}
    for text in texts:
        lines, found = parse(text)
        top += lines
        subcircuits.update(found)
    grounded = set(GROUND)
    for line in top:
        if isinstance(line, tuple):
            grounded.update(line[1])
    nodes = set(grounded)

    def expand(lines, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"subcircuits nested deeper than 20 levels at {prefix}")
        for line in lines:
            if isinstance(line, tuple):
                continue
            connected, model = connections(line)
            names = []
            for node in connected:
                if node in grounded:
                    names.append(node)
                elif node in mapping:
                    names.append(mapping[node])
                else:
                    names.append(f"{prefix}{node}")
            nodes.update(names)
            if model in subcircuits:
                ports, body = subcircuits[model]
                instance = line.split()[0].lower()
                expand(body, f"{prefix}{instance}.", dict(zip(ports, names)), depth + 1)

    expand(top, "", {}, 0)
    return nodes


def probes(text):
    """Names that v(...) reads in a control block or an expression."""
    return [name.lower() for name in re.findall(r"(?i)(?<![\w.])v\(\s*([^\s(),]+)\s*\)", text)]


def missing(names, nodes):
    """The names, in order and once each, that are no node of the circuit."""
    return [name for name in dict.fromkeys(name.lower() for name in names) if name not in nodes]

