#!/usr/bin/env python3
# ===========================================================================
# device_tables.py         Sizing tables of the kit devices per corner
# ===========================================================================

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import spice  # noqa: E402

LIMITS = ROOT / "signoff" / "homshift.limits.toml"
TABLES = ROOT / "tables"
RUNS = Path("/tmp/tables")
SCRIPT = "tools/device_tables.py"

# ---------------------------------------------------------------------------
# Sweep plan
# ---------------------------------------------------------------------------

MOS = {
    "sg13_lv_nmos": {"family": "lv", "polarity": +1, "lengths": (0.13, 0.25, 0.5, 1.0), "vds": 0.6,
                     "supply": "vdd", "step": 0.01},
    "sg13_lv_pmos": {"family": "lv", "polarity": -1, "lengths": (0.13, 0.25, 0.5, 1.0), "vds": 0.6,
                     "supply": "vdd", "step": 0.01},
    "sg13_hv_nmos": {"family": "hv", "polarity": +1, "lengths": (0.45, 0.6, 1.0, 2.0), "vds": 1.0,
                     "supply": "vcc", "step": 0.02},
    "sg13_hv_pmos": {"family": "hv", "polarity": -1, "lengths": (0.45, 0.6, 1.0, 2.0), "vds": 1.0,
                     "supply": "vcc", "step": 0.02},
}
MOS_WIDTH = 10.0
MOS_FREQUENCY = 1e6
DENSITIES = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500)

NPN = "npn13G2"
NX = (1, 2, 4, 8)
VCE = 1.0
VBE_STEP = 0.005
NPN_FREQUENCIES = (1e7, 1e12, 10)
GM_FREQUENCY = 1e9
COLLECTOR_GRID = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0)

# VBE window at 27 C, moved with temperature at fixed current. A fixed window
# drives the hot corner into thermal runaway through the self-heating network.
VBE_WINDOW = (0.65, 1.06)
VBE_DRIFT = (-1.7e-3, -1.2e-3)

# The npn13G2 model scales with Nx alone. Its subcircuit also carries le=0.96u
# we=0.12u, which enter no equation, so densities use the drawn emitter window.
EMITTER_LENGTH = 0.9
EMITTER_WIDTH = 0.07
EMITTER_AREA = EMITTER_LENGTH * EMITTER_WIDTH

H21_GAIN = 10.0
DEVICES = tuple(MOS) + (NPN,)


class ExtractionError(spice.BenchError):
    """A sweep gave no usable figure."""


# ---------------------------------------------------------------------------
# Corners and model sections
# ---------------------------------------------------------------------------

def load_corners(path=LIMITS):
    """Corners of the locked limits, by name."""
    path = Path(path)
    if not path.is_file():
        raise spice.BenchError(f"{path} is missing")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = {
                "name": entry["name"],
                "process": entry["process"],
                "temp": float(entry["temp"]),
                "vdd": float(entry["vdd"]),
                "vcc": float(entry["params"]["vcc"]),
                "res": entry.get("res", "typ"),
                "cap": entry.get("cap", "typ"),
                "hbt": entry.get("hbt", "typ"),
            }
        except KeyError as error:
            raise spice.BenchError(f"corner {entry.get('name', '?')} in {path} lacks {error}") from None
    if not corners:
        raise spice.BenchError(f"{path} defines no corner")
    return corners


def model_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / spice.KIT / "libs.tech" / "ngspice" / "models"


def sections(device, corner):
    """(library file, section) pairs that a device's sweep loads."""
    if device == NPN:
        return [("cornerHBT.lib", f"hbt_{corner['hbt']}")]
    family = MOS[device]["family"]
    return [(f"cornerMOS{family}.lib", f"mos_{corner['process']}")]


def check_sections(pairs, folder=None):
    """Fail unless every library file holds its section."""
    folder = Path(folder) if folder else model_folder()
    for name, section in pairs:
        path = folder / name
        if not path.is_file():
            raise spice.BenchError(f"model library {path} is missing")
        found = re.findall(r"^\s*\.lib\s+(\S+)\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE)
        if section.lower() not in (item.lower() for item in found):
            raise spice.BenchError(f"{path} has no section {section}")


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def ft_gm_cgg(frequency, drain, gate):
    """fT = gm / (2 pi Cgg) from the drain and gate currents of a quasi-static AC point."""
    frequency = float(frequency)
    drain, gate = complex(drain), complex(gate)
    if not frequency > 0 or not all(math.isfinite(part) for part in (drain.real, drain.imag, gate.real, gate.imag)):
        raise ExtractionError(f"AC point is not finite: f={frequency}, id={drain}, ig={gate}")
    if gate.imag == 0 or drain.real == 0:
        raise ExtractionError(f"AC point has no gate capacitance or no transconductance: id={drain}, ig={gate}")
    return frequency * abs(drain.real) / abs(gate.imag)


def ft_from_h21(frequencies, collector, base, gain=H21_GAIN):
    """fT as f x |h21| where |h21| falls through gain, a decade below fT."""
    frequencies = np.asarray(frequencies, dtype=float)
    h21 = np.abs(np.asarray(collector, dtype=complex) / np.asarray(base, dtype=complex))
    if frequencies.ndim != 1 or frequencies.size < 2 or frequencies.size != h21.size:
        raise ExtractionError("h21 sweep needs matching frequency and current vectors of two points or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(h21))):
        raise ExtractionError("h21 sweep holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0):
        raise ExtractionError("h21 sweep frequencies do not rise")
    if h21[0] < 3 * gain:
        raise ExtractionError(f"|h21| is {h21[0]:.3g} at {frequencies[0]:.3g} Hz, too low to read fT a decade below it")
    below = np.nonzero(h21 < gain)[0]
    if below.size == 0:
        raise ExtractionError(f"|h21| stays above {gain:g} up to {frequencies[-1]:.3g} Hz")
    upper = below[0]
    lower = upper - 1
    slope = (math.log(h21[upper]) - math.log(h21[lower])) / (math.log(frequencies[upper]) - math.log(frequencies[lower]))
    crossing = math.exp(math.log(frequencies[lower]) + (math.log(gain) - math.log(h21[lower])) / slope)
    return gain * crossing


def peak(currents, values):
    """Current and value at the top of values(currents), by a parabola in log current."""
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=float)
    if currents.size < 3 or currents.size != values.size or np.any(currents <= 0):
        raise ExtractionError("a peak needs three positive currents or more")
    top = int(np.argmax(values))
    if top == 0 or top == values.size - 1:
        raise ExtractionError(f"the sweep ends at its largest value (current {currents[top]:.3g} A); no peak inside it")
    x = np.log(currents[top - 1:top + 2])
    a, b, c = np.polyfit(x, values[top - 1:top + 2], 2)
    if a >= 0:
        return currents[top], values[top]
    vertex = -b / (2 * a)
    return math.exp(vertex), c - b * b / (4 * a)


def interpolate_log(x_targets, x, columns):
    """Columns read at x_targets by linear interpolation in log x; targets outside x are dropped."""
    x = np.asarray(x, dtype=float)
    if np.any(x <= 0) or np.any(np.diff(x) <= 0):
        raise ExtractionError("interpolation needs a rising positive axis")
    rows = []
    for target in x_targets:
        if target < x[0] or target > x[-1]:
            continue
        rows.append([target] + [float(np.interp(math.log(target), np.log(x), np.asarray(column, dtype=float)))
                                for column in columns])
    return rows


def parse_rows(log, tag, width):
    """Numeric rows that a deck echoed under tag; every field must be a number."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 1:
            raise ExtractionError(f"garbled {tag} line in the ngspice log: {line.strip()!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ExtractionError(f"garbled {tag} line in the ngspice log: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ExtractionError(f"{tag} line holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ExtractionError(f"the ngspice log holds no {tag} line")
    return np.array(rows)


def read_wrdata(path, vectors):
    """Frequency and complex vectors of an ngspice wrdata file (single scale, names on)."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"AC data {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ExtractionError(f"AC data {path} is empty or cut short")
    header = lines[0].split()
    if header[:1] != ["frequency"] or len(header) != 1 + 2 * vectors:
        raise ExtractionError(f"AC data {path} has an unexpected header: {lines[0].strip()!r}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ExtractionError(f"AC data {path} holds a line that is not numeric") from None
    if table.ndim != 2 or table.shape[1] != 1 + 2 * vectors or not np.all(np.isfinite(table)):
        raise ExtractionError(f"AC data {path} is garbled")
    frequency = table[:, 0]
    return frequency, [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(vectors)]


# ---------------------------------------------------------------------------
# MOS sweep
# ---------------------------------------------------------------------------

def mos_deck(device, corner):
    plan = MOS[device]
    sign = plan["polarity"]
    top = corner[plan["supply"]]
    steps = int(round(top / plan["step"]))
    lines = [f"* {device} {corner['name']} VGS sweep"]
    lines += [f".lib {name} {section}" for name, section in sections(device, corner)]
    lines += [f".temp {corner['temp']:g}", ""]
    for index, length in enumerate(plan["lengths"]):
        lines += [f"vd{index} d{index} 0 dc {sign * plan['vds']:g}",
                  f"vg{index} g{index} 0 dc 0 ac 1",
                  f"xm{index} d{index} g{index} 0 0 {device} w={MOS_WIDTH:g}u l={length:g}u ng=1 m=1"]
    lines += ["", ".control", "set num_threads=1"]
    for step in range(steps + 1):
        vgs = step * plan["step"]
        lines += [f"alter vg{index} dc = {sign * vgs:.4f}" for index in range(len(plan["lengths"]))]
        lines.append("op")
        for index in range(len(plan["lengths"])):
            instance = f"@n.xm{index}.n{device}"
            lines += [f"let vdss{index} = {instance}[vdss]",
                      f"echo DC {index} {vgs:.4f} $&vd{index}#branch $&vdss{index}"]
        lines.append(f"ac lin 1 {MOS_FREQUENCY:g} {MOS_FREQUENCY:g}")
        for index in range(len(plan["lengths"])):
            lines += [f"let idr{index} = real(vd{index}#branch)", f"let idi{index} = imag(vd{index}#branch)",
                      f"let igr{index} = real(vg{index}#branch)", f"let igi{index} = imag(vg{index}#branch)",
                      f"echo AC {index} {vgs:.4f} $&idr{index} $&idi{index} $&igr{index} $&igi{index}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def mos_table(device, corner, log):
    """Rows of one MOS device at the density grid, for each length."""
    plan = MOS[device]
    dc = parse_rows(log, "DC", 4)
    ac = parse_rows(log, "AC", 6)
    rows = []
    for index, length in enumerate(plan["lengths"]):
        points = dc[dc[:, 0] == index]
        small = ac[ac[:, 0] == index]
        if len(points) != len(small) or len(points) < 10 or not np.array_equal(points[:, 1], small[:, 1]):
            raise ExtractionError(f"{device} l={length}u: DC and AC points of the sweep do not match")
        vgs = points[:, 1]
        current = np.abs(points[:, 2])
        vdsat = np.abs(points[:, 3])
        gm = np.array([abs(row[2]) for row in small])
        ft = np.array([ft_gm_cgg(MOS_FREQUENCY, row[2] + 1j * row[3], row[4] + 1j * row[5]) for row in small])

        # Rising part of the transfer curve only
        falling = np.nonzero(np.diff(current) <= 0)[0]
        start = int(falling[-1]) + 1 if falling.size else 0
        if start > len(current) // 2:
            raise ExtractionError(f"{device} l={length}u: drain current does not rise with VGS")
        keep = slice(start, None)
        density = current / MOS_WIDTH * 1e6
        table = interpolate_log(DENSITIES, density[keep],
                                [vgs[keep], gm[keep] / current[keep], ft[keep] / 1e9, vdsat[keep],
                                 2 * current[keep] / gm[keep]])
        if len(table) < 3:
            raise ExtractionError(f"{device} l={length}u: the sweep covers fewer than three grid densities")
        for target, gate, gm_id, ft_ghz, saturation, overdrive in table:
            rows.append([length, MOS_WIDTH, plan["vds"], target, target * MOS_WIDTH, gate, gm_id, ft_ghz,
                         saturation, overdrive])
    return rows


MOS_COLUMNS = ["l_um", "w_um", "vds_v", "id_per_w_ua_um", "id_ua", "vgs_v", "gm_id_per_v", "ft_ghz",
               "vdsat_v", "two_id_over_gm_v"]


# ---------------------------------------------------------------------------
# HBT sweep
# ---------------------------------------------------------------------------

def npn_points(temp):
    start, stop = (edge + drift * (temp - 27) for edge, drift in zip(VBE_WINDOW, VBE_DRIFT))
    start = round(start / VBE_STEP) * VBE_STEP
    count = int(round((stop - start) / VBE_STEP))
    return [start + k * VBE_STEP for k in range(count + 1)]


def npn_deck(corner):
    start, stop, per_decade = NPN_FREQUENCIES
    points = npn_points(corner["temp"])
    lines = [f"* {NPN} {corner['name']} VBE sweep"]
    lines += [f".lib {name} {section}" for name, section in sections(NPN, corner)]
    lines += [f".temp {corner['temp']:g}", ""]
    for index, nx in enumerate(NX):
        lines += [f"vc{index} c{index} 0 dc {VCE:g}",
                  f"vb{index} b{index} 0 dc {points[0]:.4f} ac 1",
                  f"xq{index} c{index} b{index} 0 0 {NPN} Nx={nx}"]
    # Thermal nodes start at no rise. From the default guess the hot corner's first
    # Newton step feeds NaN into the self-heating network and gmin stepping meets
    # singular matrices.
    lines.append(".nodeset " + " ".join(f"v(xq{index}.t)=0" for index in range(len(NX))))
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    vectors = " ".join(f"vc{index}#branch vb{index}#branch" for index in range(len(NX)))
    for step, vbe in enumerate(points):
        lines += [f"alter vb{index} dc = {vbe:.4f}" for index in range(len(NX))]
        lines.append("op")
        lines += [f"echo DC {index} {vbe:.4f} $&vc{index}#branch $&vb{index}#branch" for index in range(len(NX))]
        lines.append(f"ac dec {per_decade} {start:g} {stop:g}")
        lines.append(f"wrdata ac{step:03d}.txt {vectors}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def npn_table(folder, log, temp):
    """Rows of npn13G2 at the collector current grid and at peak fT, for each Nx."""
    dc = parse_rows(log, "DC", 4)
    points = npn_points(temp)
    sweeps = [read_wrdata(Path(folder) / f"ac{step:03d}.txt", 2 * len(NX)) for step in range(len(points))]
    frequency = sweeps[0][0]
    at_gm = int(np.argmin(np.abs(np.log(frequency / GM_FREQUENCY))))
    if abs(frequency[at_gm] / GM_FREQUENCY - 1) > 1e-3:
        raise ExtractionError(f"the AC sweep has no point at {GM_FREQUENCY:g} Hz")

    rows, peaks = [], []
    for index, nx in enumerate(NX):
        bias = dc[dc[:, 0] == index]
        if len(bias) != len(points):
            raise ExtractionError(f"Nx={nx}: {len(bias)} DC points, not {len(points)}")
        vbe = bias[:, 1]
        collector = -bias[:, 2]
        base = -bias[:, 3]
        gm, ft, valid = [], [], []
        for step, (freq, currents) in enumerate(sweeps):
            if not np.array_equal(freq, frequency):
                raise ExtractionError(f"AC sweep {step} has a different frequency grid")
            ic, ib = -currents[2 * index], -currents[2 * index + 1]
            gm.append(ic[at_gm].real)
            try:
                ft.append(ft_from_h21(freq, ic, ib))
                valid.append(True)
            except ExtractionError:
                ft.append(float("nan"))
                valid.append(False)
        gm, ft, valid = np.array(gm), np.array(ft), np.array(valid)

        # Useful range: from where fT reads cleanly to where beta collapses
        usable = valid & (collector > 0)
        first = int(np.argmax(usable))
        last = first
        while last + 1 < len(usable) and usable[last + 1]:
            last += 1
        span = slice(first, last + 1)
        if last - first < 10 or np.any(np.diff(collector[span]) <= 0):
            raise ExtractionError(f"Nx={nx}: fewer than ten usable points or a falling collector current")
        ic_peak, ft_peak = peak(collector[span], ft[span])
        vbe_peak = float(np.interp(math.log(ic_peak), np.log(collector[span]), vbe[span]))
        gm_peak = float(np.interp(math.log(ic_peak), np.log(collector[span]), gm[span]))
        area = nx * EMITTER_AREA

        grid = [value * nx * 1e-3 for value in COLLECTOR_GRID if value * nx * 1e-3 <= 2 * ic_peak]
        table = interpolate_log(grid, collector[span], [vbe[span], gm[span], ft[span], base[span]])
        if len(table) < 5:
            raise ExtractionError(f"Nx={nx}: the sweep covers fewer than five grid currents")
        for current, base_voltage, transconductance, transit, base_current in table:
            rows.append([nx, area, VCE, base_voltage, current * 1e3, current * 1e3 / area,
                         transconductance * 1e3, transit / 1e9, current / base_current, 0])
        base_peak = float(np.exp(np.interp(math.log(ic_peak), np.log(collector[span]), np.log(base[span]))))
        rows.append([nx, area, VCE, vbe_peak, ic_peak * 1e3, ic_peak * 1e3 / area, gm_peak * 1e3,
                     ft_peak / 1e9, ic_peak / base_peak, 1])
        peaks.append((nx, ic_peak, ft_peak, vbe_peak))
    return rows, peaks


NPN_COLUMNS = ["nx", "emitter_area_um2", "vce_v", "vbe_v", "ic_ma", "jc_ma_um2", "gm_ms", "ft_ghz", "beta",
               "peak_ft"]


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def check_rows(rows, columns, what):
    if not rows:
        raise ExtractionError(f"{what}: no rows")
    for row in rows:
        if len(row) != len(columns) or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                               for value in row):
            raise ExtractionError(f"{what}: row {row} is not all numbers")


def write_table(path, header, columns, rows):
    check_rows(rows, columns, path.name)
    text = [f"# {line}" for line in header]
    text.append(",".join(columns))
    for row in rows:
        text.append(",".join(f"{value:.6g}" for value in row))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


def header_lines(device, corner, command):
    used = ", ".join(f"{name} {section}" for name, section in sections(device, corner))
    lines = [
        "Generated file, do not edit.",
        f"Made by {SCRIPT} with: {command}",
        f"Corner {corner['name']}: process {corner['process']}, {corner['temp']:g} C, vdd {corner['vdd']:g} V, "
        f"vcc {corner['vcc']:g} V, res {corner['res']}, cap {corner['cap']}, hbt {corner['hbt']}",
        f"Model sections: {used}, no others loaded (kit {spice.KIT}, schematic level, ngspice)",
    ]
    if device == NPN:
        start, stop, per_decade = NPN_FREQUENCIES
        points = npn_points(corner["temp"])
        lines += [
            f"Bias: VCE {VCE:g} V, VBE swept {points[0]:.3f} to {points[-1]:.3f} V in {VBE_STEP * 1e3:g} mV steps, "
            "rows read at fixed collector currents and at peak fT (peak_ft = 1)",
            f"Emitter area {EMITTER_WIDTH:g} um x {EMITTER_LENGTH:g} um x Nx = {EMITTER_AREA:g} um2 x Nx; the model "
            "scales with Nx only, and its subcircuit defaults le=0.96u we=0.12u enter no equation",
            f"fT is f x |h21| where |h21| = {H21_GAIN:g} on an AC sweep of {start:g} to {stop:g} Hz "
            f"({per_decade} a decade), collector on AC ground; gm is Re(y21) at {GM_FREQUENCY:g} Hz, "
            "above the self-heating pole; self-heating on (selft=1)",
        ]
    else:
        plan = MOS[device]
        lines += [
            f"Bias: |VDS| {plan['vds']:g} V, |VGS| swept 0 to {plan['supply']} ({corner[plan['supply']]:g} V) "
            f"in {plan['step'] * 1e3:g} mV steps, "
            f"source and bulk grounded, w={MOS_WIDTH:g}u ng=1, rows read at fixed ID/W",
            f"fT is gm / (2 pi Cgg) = f x Re(id) / Im(ig) at {MOS_FREQUENCY:g} Hz, drain on AC ground; "
            "vdsat_v is the model's vdss, two_id_over_gm_v the square-law estimate",
        ]
        if plan["polarity"] < 0:
            lines.append("PMOS voltages and currents are given as magnitudes")
    return lines


def sweep(device, corner, command):
    """Run one device at one corner and write its table."""
    check_sections(sections(device, corner))
    folder = RUNS / f"{device}_{corner['name']}"
    name = f"{device}_{corner['name']}"
    if device == NPN:
        for stale in folder.glob("ac*.txt"):
            stale.unlink()
        log = spice.run(npn_deck(corner), folder, "sweep")
        rows, peaks = npn_table(folder, log, corner["temp"])
        columns = NPN_COLUMNS
    else:
        log = spice.run(mos_deck(device, corner), folder, "sweep")
        rows, peaks = mos_table(device, corner, log), []
        columns = MOS_COLUMNS
    path = TABLES / f"{name}.csv"
    write_table(path, header_lines(device, corner, command), columns, rows)
    for nx, ic_peak, ft_peak, vbe_peak in peaks:
        print(f"{name}.nx{nx}.ic_peak_ma = {ic_peak * 1e3:.4g}")
        print(f"{name}.nx{nx}.ft_peak_ghz = {ft_peak / 1e9:.4g}")
        print(f"{name}.nx{nx}.vbe_peak_v = {vbe_peak:.4g}")
    print(f"{name}.rows = {len(rows)}")
    return path


# ---------------------------------------------------------------------------
# Summary of the written tables
# ---------------------------------------------------------------------------

def read_table(path):
    """Columns of a written table by name; comment lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise spice.BenchError(f"table {path} is missing; run {SCRIPT} first")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 2:
        raise ExtractionError(f"table {path} has no rows")
    names = lines[0].split(",")
    try:
        data = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise ExtractionError(f"table {path} holds a field that is not a number") from None
    if data.shape[1] != len(names):
        raise ExtractionError(f"table {path} is garbled")
    return {name: data[:, k] for k, name in enumerate(names)}


def summary(corners):
    """Headline figures of every table, as name = number lines."""
    for corner in corners:
        npn = read_table(TABLES / f"{NPN}_{corner}.csv")
        for nx in NX:
            at = (npn["nx"] == nx) & (npn["peak_ft"] == 1)
            if at.sum() != 1:
                raise ExtractionError(f"{NPN}_{corner}: no single peak-fT row for Nx={nx}")
            for column in ("ic_ma", "ft_ghz", "vbe_v", "jc_ma_um2"):
                print(f"{NPN}.{corner}.nx{nx}.peak_{column} = {npn[column][at][0]:.4g}")
        hv = read_table(TABLES / f"sg13_hv_nmos_{corner}.csv")
        at = (hv["l_um"] == 1.0) & (hv["id_ua"] == 50.0)
        if at.sum() != 1:
            raise ExtractionError(f"sg13_hv_nmos_{corner}: no row at l=1u, 50 uA")
        for column in ("vgs_v", "vdsat_v", "two_id_over_gm_v"):
            print(f"sg13_hv_nmos.{corner}.w10_l1_50ua.{column} = {hv[column][at][0]:.4g}")
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            table = read_table(TABLES / f"{device}_{corner}.csv")
            for density in (1, 10, 50, 100):
                at = (table["l_um"] == 0.13) & (table["id_per_w_ua_um"] == density)
                if at.sum() != 1:
                    raise ExtractionError(f"{device}_{corner}: no row at l=0.13u, {density} uA/um")
                for column in ("gm_id_per_v", "ft_ghz", "vgs_v"):
                    print(f"{device}.{corner}.l013_{density}ua_um.{column} = {table[column][at][0]:.4g}")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the kit devices and write sizing tables.")
    parser.add_argument("--device", choices=DEVICES, action="append", help="device to sweep (all if not given)")
    parser.add_argument("--corner", action="append", help="corner of the limits to sweep (all if not given)")
    parser.add_argument("--summary", action="store_true", help="print the headline figures of the written tables")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3", SCRIPT] + list(sys.argv[1:] if argv is None else argv))

    try:
        corners = load_corners()
        chosen = arguments.corner or list(corners)
        unknown = [name for name in chosen if name not in corners]
        if unknown:
            raise spice.BenchError(f"no corner {', '.join(unknown)} in {LIMITS}")
        if arguments.summary:
            summary(chosen)
            return 0
        for corner in chosen:
            for device in arguments.device or DEVICES:
                sweep(device, corners[corner], command)
    except spice.BenchError as error:
        spice.fail(str(error))
    except OSError as error:
        spice.fail(f"cannot run the sweep: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
