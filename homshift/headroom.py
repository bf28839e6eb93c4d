# ===========================================================================
# headroom.py              HBT terminals and their voltage headroom
# ===========================================================================

import numpy as np

from homshift.spice import BenchError


def subckt_body(text, name):
    """Port names and device lines of one .subckt, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    ports = None
    body = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word.lower() for word in words[2:]]
            continue
        if ports is not None:
            if words[0].lower() == ".ends":
                return ports, body
            body.append(words)
    raise BenchError(f"subckt {name} not found or not closed")


def hbts(text, name, instance, connections):
    """Each npn13G2 of a subckt as (device, collector, base, emitter) bench node names."""
    ports, body = subckt_body(text, name)
    if len(connections) != len(ports):
        raise BenchError(f"{name} has {len(ports)} ports, the bench gives {len(connections)}")
    mapping = dict(zip(ports, [node.lower() for node in connections]))

    def node(local):
        local = local.lower()
        return mapping.get(local, f"{instance}.{local}".lower())

    found = []
    for words in body:
        if words[0][0].lower() == "x" and len(words) > 5 and words[5].lower() == "npn13g2":
            found.append((words[0].lower(), node(words[1]), node(words[2]), node(words[3])))
    if not found:
        raise BenchError(f"{name} holds no npn13G2")
    return found


def worst(values):
    """Largest value of a mapping and its key; an empty mapping is an error."""
    if not values:
        raise BenchError("nothing to take the worst of")
    key = max(values, key=lambda item: values[item])
    return key, values[key]


def headroom(vectors, devices, select=None):
    """Largest VCE and VCB of each HBT over the selected points of a sweep."""
    table = {}
    for device, collector, base, emitter in devices:
        voltages = []
        for node in (collector, base, emitter):
            key = f"v({node})"
            if node == "0":
                voltages.append(0.0)
            elif key in vectors:
                voltages.append(np.real(vectors[key]))
            elif node in vectors:
                voltages.append(np.real(vectors[node]))
            else:
                raise BenchError(f"node {node} of {device} is not in the raw file")
        vc, vb, ve = (np.broadcast_to(value, np.shape(voltages[0]) or (1,)) for value in voltages)
        mask = np.ones(vc.shape, dtype=bool) if select is None else np.asarray(select)
        if not mask.any():
            raise BenchError("no sweep point selected for the headroom check")
        table[device] = (float((vc - ve)[mask].max()), float((vc - vb)[mask].max()))
    return table
