#!/usr/bin/env python3
# ===========================================================================
# merge_parallel.py        Parallel MOS units of an extraction, merged
# ===========================================================================

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SIZE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Junction figures of one unit. A merged device carries their mean, so the
# m units hold the same total area and perimeter as the units drawn.
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    """An extracted netlist that this tool cannot read."""


def number(text):
    found = SIZE.match(text)
    if not found or found.group(2).lower() not in SCALE:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def parse_mos(line):
    """Name, nets (d g s b), model and parameters of a MOS line, or None for another line."""
    tokens = line.split()
    if not tokens or tokens[0][0].upper() != "X" or len(tokens) < 6 or tokens[5] not in MOS:
        return None
    parameters = OrderedDict()
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{token!r} in {tokens[0]} is not a parameter")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{tokens[0]} has no {key}")
    return tokens[0], tokens[1:5], tokens[5], parameters


def key_of(nets, model, parameters):
    """Devices with one key are in parallel: same model, gate, bulk, channel ends and size.

    Drain and source are taken as a pair, because a unit may be drawn either
    way round.
    """
    drain, gate, source, bulk = nets
    size = tuple(sorted((name, value) for name, value in parameters.items()
                        if name not in JUNCTION and name != "m"))
    return model, gate, bulk, tuple(sorted((drain, source))), size


def oriented(nets, parameters):
    """Junction figures with the drain on the pair's first net."""
    drain, _, source, _ = nets
    figures = {name: number(parameters[name]) for name in JUNCTION if name in parameters}
    if drain > source:
        figures = {SWAPPED[name]: value for name, value in figures.items()}
    return figures


def merge(lines):
    """The netlist's lines with every set of parallel MOS units written as one device of m units."""
    groups = OrderedDict()
    output = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read; the extraction writes none")
        device = parse_mos(line)
        if device is None:
            output.append(line)
            continue
        name, nets, model, parameters = device
        key = key_of(nets, model, parameters)
        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "model": model, "parameters": parameters,
                           "units": 0.0, "junction": {}, "count": 0}
            output.append(key)
        group = groups[key]
        units = number(parameters.get("m", "1"))
        group["units"] += units
        group["count"] += 1
        for figure, value in oriented(nets, parameters).items():
            group["junction"][figure] = group["junction"].get(figure, 0.0) + value * units
    text = []
    for item in output:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        drain, gate, source, bulk = group["nets"]
        if drain > source:
            drain, source = source, drain
        parameters = OrderedDict((name, value) for name, value in group["parameters"].items()
                                 if name not in JUNCTION and name != "m")
        for figure, total in group["junction"].items():
            parameters[figure] = f"{total / group['units']:.9g}"
        units = group["units"]
        parameters["m"] = f"{units:.0f}" if units == int(units) else f"{units:.6g}"
        fields = " ".join(f"{name}={value}" for name, value in parameters.items())
        text.append(f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} {fields}")
    return text, sum(group["count"] for group in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description="merge parallel MOS units of an extraction")
    parser.add_argument("source")
    parser.add_argument("target")
    options = parser.parse_args()
    source = Path(options.source)
    if not source.is_file() or source.stat().st_size == 0:
        sys.exit(f"error: {source} is missing or empty")
    try:
        lines, units, devices = merge(source.read_text().splitlines())
    except NetlistError as error:
        sys.exit(f"error: {source}: {error}")
    if units == 0:
        sys.exit(f"error: {source} holds no MOS device")
    header = (f"* {source.name} with parallel MOS units merged by tools/merge_parallel.py: "
              f"{units} units into {devices} devices; every capacitor kept")
    Path(options.target).write_text("\n".join([header] + lines) + "\n")
    print(header[2:])


if __name__ == "__main__":
    main()
