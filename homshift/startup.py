# ===========================================================================
# startup.py               Bandgap start-up decks and measurements
# ===========================================================================

import re

import numpy as np

from homshift import spice
from homshift.spice import BenchError

RAMP        = 1e-6           # supplies from zero
STOP        = 6e-6           # end of every start-up run
# With 2 ns steps the cell's run with late iref stopped at the crossed
# corner slow_bcs on a time step too small in xqs, every node smooth.
STEP_TIME   = 1e-9           # largest time step
WINDOW      = 0.5e-6         # end window judged against the DC value
TOLERANCE   = 1.0            # percent of the DC value
IREF        = 50e-6
IREF_GUESS  = 1.0            # volts, first guess for the reference device
CELL        = "bias"

# Cases, each (name, iref start, iref rise): with the supplies, and 1 us
# after the supplies have settled.
CASES       = [("with_supplies", 0.0, RAMP), ("late_iref", 2e-6, 0.2e-6)]

# Copies of the cell, each (name, device, change, amount). An offset is a
# source in series with the device's gate, a mirror error scales the
# device's multiplier. xpa2 is the error amplifier's second input, xna2 the
# output side of its load mirror and xpc2 the nb branch source.
OFFSET      = 10e-3
MIRROR      = 0.02
COPIES      = [("nominal",       None,   None,     0.0),
               ("offset_up",     "xpa2", "offset", OFFSET),
               ("offset_down",   "xpa2", "offset", -OFFSET),
               ("load_up",       "xna2", "mirror", MIRROR),
               ("load_down",     "xna2", "mirror", -MIRROR),
               ("branch_up",     "xpc2", "mirror", MIRROR),
               ("branch_down",   "xpc2", "mirror", -MIRROR)]

# A copy's own DC V_ref must lie this close to the nominal cell's. The
# offsets move it by about 8 %, and a copy that solved to the resting core
# would sit 40 % or more short, which no start-up run can be judged against.
DC_SPREAD   = 15.0

# Devices whose drain currents are the ib and idac lines
IB_DEVICE   = "@n.xbias.xmib.nsg13_hv_nmos[ids]"
IDAC_DEVICE = "@n.xbias.xmdac.nsg13_hv_nmos[ids]"

DECK = """\
{head}
{cells}
{supplies}
Iref   vcc  iref {iref}
Riref  vcc  iref 1g
{guess}Xbias  iref ib idac vcm vcc 0 {cell}

.control
set num_threads=1
set filetype=binary
{analysis}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Copies of the cell
# ---------------------------------------------------------------------------

def subckt(netlist, name=CELL):
    """Logical lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    start = [i for i, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise BenchError(f"the netlist holds {len(start)} subcircuits named {name}, not one")
    for end in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.IGNORECASE):
            return lines[start[0]:end + 1]
    raise BenchError(f"subcircuit {name} has no .ends")


def copy_cell(netlist, copy):
    """Subcircuit text of one copy of the cell, named after the copy."""
    name, device, change, amount = copy
    lines = subckt(netlist)
    lines[0] = re.sub(rf"^(\.subckt\s+){CELL}\b", rf"\g<1>{CELL}_{name}", lines[0],
                      flags=re.IGNORECASE)
    lines[-1] = f".ends {CELL}_{name}"
    if change is None:
        return "\n".join(lines)

    rows = [i for i, line in enumerate(lines) if line.lower().split()[:1] == [device]]
    if len(rows) != 1:
        raise BenchError(f"the cell holds {len(rows)} devices named {device}, not one")
    tokens = lines[rows[0]].split()
    if change == "offset":
        gate = tokens[2]
        tokens[2] = f"{gate}_offset"
        lines[rows[0]] = " ".join(tokens)
        lines.insert(-1, f"Voffset {gate}_offset {gate} dc {amount:.6g}")
    elif change == "mirror":
        found = [i for i, token in enumerate(tokens) if token.lower().startswith("m=")]
        if len(found) > 1:
            raise BenchError(f"{device} has more than one multiplier")
        if found:
            value = float(tokens[found[0]][2:])
            tokens[found[0]] = f"m={value * (1 + amount):.6g}"
        else:
            tokens.append(f"m={1 + amount:.6g}")
        lines[rows[0]] = " ".join(tokens)
    else:
        raise BenchError(f"unknown change {change}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deck(env, case, raw, copy=COPIES[0], netlist=None):
    """Start-up transient of one case, or with case None the DC operating point."""
    if case is None:
        supplies = f"Vcc    vcc  0 {env['vcc']}\nVdd    vdd  0 {env['vdd']}"
        iref = f"dc {IREF:.4g}"
        # Left alone, the first iteration drives iref, which has no DC path
        # until its diode device conducts, to kilovolts, and a copy's
        # operating point then failed at cold.
        guess = f".nodeset v(iref)={IREF_GUESS}\n"
        analysis = (f"op\nlet ib_current = {IB_DEVICE}\nlet idac_current = {IDAC_DEVICE}\n"
                    f"write {raw} v(xbias.vref) ib_current idac_current")
    else:
        _, start, rise = case
        guess = ""
        supplies = (f"Vcc    vcc  0 pwl(0 0 {RAMP:.4g} {env['vcc']})\n"
                    f"Vdd    vdd  0 pwl(0 0 {RAMP:.4g} {env['vdd']})")
        iref = f"pwl(0 0 {start:.4g} 0 {start + rise:.4g} {IREF:.4g})"
        analysis = (f"tran {STEP_TIME:.4g} {STOP:.4g} 0 {STEP_TIME:.4g}\n"
                    f"write {raw} v(xbias.vref) v(ib) v(idac) v(vcm) v(vcc)")
    if copy[0] == "nominal":
        cells, cell = "", CELL
    else:
        if netlist is None:
            netlist = env["netlist"].read_text()
        cells, cell = copy_cell(netlist, copy) + "\n", f"{CELL}_{copy[0]}"
    what = "operating point" if case is None else f"start-up, {case[0]}"
    title = f"bandgap {what}, {copy[0]}"
    return DECK.format(head=spice.deck_head(title, env), cells=cells, supplies=supplies,
                       iref=iref, guess=guess, cell=cell, analysis=analysis)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def check_wave(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 3 or time.size != wave.size:
        raise BenchError("a start-up wave needs matching time and value vectors")
    if not np.all(np.isfinite(wave)):
        raise BenchError("the start-up wave holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the time axis does not rise")
    return time, wave


def end_error_pct(time, wave, reference, window=WINDOW):
    """Largest distance from the reference over the end window, in percent of it."""
    time, wave = check_wave(time, wave)
    if not reference > 0:
        raise BenchError("the DC reference voltage is not positive")
    if time[-1] - time[0] <= window:
        raise BenchError("the run is shorter than its end window")
    end = time >= time[-1] - window
    return float(100.0 * np.max(np.abs(wave[end] - reference)) / reference)


def time_within(time, wave, reference, tolerance=TOLERANCE):
    """First time after which the wave stays within tolerance percent of the reference."""
    time, wave = check_wave(time, wave)
    if not reference > 0:
        raise BenchError("the DC reference voltage is not positive")
    outside = np.nonzero(np.abs(wave - reference) > tolerance / 100.0 * reference)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise BenchError(f"the wave ends outside {tolerance} % of {reference:.4g} V")
    return float(time[outside[-1] + 1])


def dc_shift_pct(value, nominal, limit=DC_SPREAD):
    """Signed distance of a copy's DC V_ref from the nominal cell's, in percent of it."""
    if not (np.isfinite(value) and nominal > 0):
        raise BenchError("a DC V_ref is missing or not positive")
    shift = 100.0 * (value - nominal) / nominal
    if abs(shift) > limit:
        raise BenchError(f"a copy's DC V_ref sits {shift:.1f} % from the cell's, so its "
                         "operating point is not the running core")
    return float(shift)


def worst(errors):
    """Name and value of the largest error of a dict of errors."""
    if not errors:
        raise BenchError("no start-up error to judge")
    values = {name: float(value) for name, value in errors.items()}
    if not all(np.isfinite(value) and value >= 0 for value in values.values()):
        raise BenchError("a start-up error is negative or not finite")
    name = max(values, key=values.get)
    return name, values[name]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def operating_point(env, folder, copy, netlist):
    name = f"bandgap_op_{copy[0]}"
    spice.run(deck(env, None, f"{name}.raw", copy, netlist), folder, name=name)
    vectors = spice.read_named(folder / f"{name}.raw",
                               ["v(xbias.vref)", "ib_current", "idac_current"])
    return {key: float(np.real(vectors[vector][0])) for key, vector in
            (("vref", "v(xbias.vref)"), ("ib", "ib_current"), ("idac", "idac_current"))}


def start_up(env, folder):
    """DC figures of the cell and, for each copy and case, the end error (percent)
    and the time within tolerance (s).

    vref_error_pct is the worst end error over every copy and case.
    """
    netlist = env["netlist"].read_text()
    nominal = operating_point(env, folder, COPIES[0], netlist)
    figures = {"vref_v": nominal["vref"], "ib_a": nominal["ib"], "idac_a": nominal["idac"]}
    errors = {}
    for copy in COPIES:
        if copy[0] == "nominal":
            reference, prefix = nominal["vref"], ""
        else:
            reference = operating_point(env, folder, copy, netlist)["vref"]
            prefix = f"{copy[0]}_"
            figures[f"{prefix}vref_v"] = reference
            figures[f"{prefix}dc_shift_pct"] = dc_shift_pct(reference, nominal["vref"])
        for case in CASES:
            name = f"{prefix}{case[0]}"
            raw = f"startup_{copy[0]}_{case[0]}.raw"
            spice.run(deck(env, case, raw, copy, netlist), folder,
                      name=f"startup_{copy[0]}_{case[0]}")
            vectors = spice.read_named(folder / raw, ["time", "v(xbias.vref)"])
            time = np.real(vectors["time"])
            vref = np.real(vectors["v(xbias.vref)"])
            error = end_error_pct(time, vref, reference)
            figures[f"{name}_error_pct"] = errors[name] = error
            # a start-up that misses is judged on its error alone
            if error <= TOLERANCE:
                figures[f"{name}_within_s"] = time_within(time, vref, reference) - case[1]
    figures["worst_case"], figures["vref_error_pct"] = worst(errors)
    return figures
