# ===========================================================================
# netlist.py               Hierarchy walk of SPICE subcircuits
# ===========================================================================

from pathlib import Path

from homshift.spice import BenchError


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(*texts):
    """Each subcircuit's ports and instances (name, nodes, subcircuit)."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.replace("=", " = ").split()
            if words[0] == ".subckt":
                if current is not None:
                    raise BenchError(f"subcircuit {current} has no .ends")
                if len(words) < 2:
                    raise BenchError(f"garbled line: {line!r}")
                current = words[1]
                ports = []
                for index, word in enumerate(words[2:], start=2):
                    if word == "params:" or (index + 1 < len(words) and words[index + 1] == "="):
                        break
                    if word == "=":
                        break
                    ports.append(word)
                found[current] = {"ports": ports, "instances": [], "parameters": {}}
            elif words[0] == ".ends":
                if current is None:
                    raise BenchError(".ends without .subckt")
                current = None
            elif current is not None and words[0].startswith("x"):
                tokens = [word for index, word in enumerate(words)
                          if word != "=" and not (index + 1 < len(words) and words[index + 1] == "=")
                          and not (index > 0 and words[index - 1] == "=")]
                if len(tokens) < 2:
                    raise BenchError(f"garbled instance: {line!r}")
                found[current]["instances"].append((tokens[0], tokens[1:-1], tokens[-1]))
                found[current]["parameters"][tokens[0]] = {
                    words[index - 1]: words[index + 1] for index, word in enumerate(words)
                    if word == "=" and 0 < index < len(words) - 1}
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found


def instance_lines(text, name):
    """Instance lines of one subcircuit, continuations joined, in lower case, by instance name."""
    found, inside = {}, False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == name.lower()
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            found[words[0]] = line
    if not found:
        raise BenchError(f"subcircuit {name} holds no instances")
    return found


def devices(library, top, instance, connections, kind):
    """Every instance of subcircuit kind below instance of top, with its top-level nodes.

    connections maps the ports of top to the nets of the deck. Nets inside an
    instance are named as ngspice names them (instance path joined by dots).
    """
    if top not in library:
        raise BenchError(f"subcircuit {top} is not defined")
    ports = library[top]["ports"]
    if len(connections) != len(ports):
        raise BenchError(f"{instance} connects {len(connections)} nodes to {top}, "
                         f"which has {len(ports)} ports")
    mapping = dict(zip(ports, connections))
    result = {}
    for name, nodes, child in library[top]["instances"]:
        path = f"{instance}.{name}"
        resolved = [mapping.get(node, node if node in ("0", "gnd") else f"{instance}.{node}")
                    for node in nodes]
        if child == kind:
            result[path] = resolved
        elif child in library:
            result.update(devices(library, child, path, resolved, kind))
    return result


def units(library, top, instance, kind, name="nx"):
    """A numeric instance parameter, 1 if absent, of every instance of kind below instance of top.

    The paths are those that devices gives.
    """
    if top not in library:
        raise BenchError(f"subcircuit {top} is not defined")
    result = {}
    for child_name, _, child in library[top]["instances"]:
        path = f"{instance}.{child_name}"
        if child == kind:
            value = library[top].get("parameters", {}).get(child_name, {}).get(name.lower(), "1")
            try:
                count = float(value)
            except ValueError:
                raise BenchError(f"{name} of {path} is {value}, not a number") from None
            if not count >= 1:
                raise BenchError(f"{name} of {path} is {value}, not a number of units")
            result[path] = count
        elif child in library:
            result.update(units(library, child, path, kind, name))
    return result


def read(paths):
    texts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BenchError(f"netlist {path} is missing")
        texts.append(path.read_text())
    return subcircuits(*texts)
