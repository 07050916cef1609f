from dataclasses import dataclass


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def terminals(tokens):
    """Nodes, model and the model's position on an X or M line, the model being the last name before any parameter."""
    names = []
    for position, token in enumerate(tokens[1:], start=1):
        if token.lower() == "params:":
            break
        if "=" not in token:
            names.append((position, token))
    if len(names) < 2:
        raise NetlistError(f"{tokens[0]}: no model or nodes")
    position, model = names[-1]
    return [token for _, token in names[:-1]], model, position


@dataclass(frozen=True)
class Subcircuit:
    name: str
    start: int    # index of the .subckt line
    end: int      # index of the .ends line
    ports: list
    tail: list    # header tokens after the ports


def subcircuits(lines):
    """Every subcircuit of a netlist by lower-case name, each name with all its definitions."""
    found = {}
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if start is not None:
                raise NetlistError(f"subcircuit {lines[start].split()[1]} holds another .subckt before its .ends")
            if len(words) < 2:
                raise NetlistError(f"a .subckt line with no name: {line[:60]!r}")
            start = index
        elif keyword.startswith(".ends"):
            if start is None:
                raise NetlistError(f"an .ends with no .subckt before it: {line[:60]!r}")
            header = lines[start].split()
            ports = []
            for token in header[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token)
            circuit = Subcircuit(header[1], start, index, ports, header[2 + len(ports):])
            found.setdefault(circuit.name.lower(), []).append(circuit)
            start = None
    if start is not None:
        raise NetlistError(f"subcircuit {lines[start].split()[1]} has no .ends")
    return found


def one(table, name):
    definitions = table.get(name.lower(), [])
    if len(definitions) != 1:
        raise NetlistError(f"expected one subcircuit {name}, found {len(definitions)}")
    return definitions[0]
