# ===========================================================================
# startup.py               Bandgap start-up decks and measurements
# ===========================================================================

import numpy as np

from homshift import spice
from homshift.spice import BenchError

RAMP        = 1e-6           # supplies from zero
STOP        = 6e-6           # end of every start-up run
STEP_TIME   = 2e-9           # largest time step
WINDOW      = 0.5e-6         # end window judged against the DC value
TOLERANCE   = 1.0            # percent of the DC value
IREF        = 50e-6

# Cases, each (name, iref start, iref rise): with the supplies, and 1 us
# after the supplies have settled.
CASES       = [("with_supplies", 0.0, RAMP), ("late_iref", 2e-6, 0.2e-6)]

DECK = """\
{head}
{supplies}
Iref   vcc  iref {iref}
Riref  vcc  iref 1g
Xbias  iref ib idac vcm vcc 0 bias

.control
set num_threads=1
set filetype=binary
{analysis}
write {raw} v(xbias.vref) v(ib) v(idac) v(vcm) v(vcc)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deck(env, case, raw):
    """Start-up transient of one case, or with case None the DC operating point."""
    if case is None:
        supplies = f"Vcc    vcc  0 {env['vcc']}\nVdd    vdd  0 {env['vdd']}"
        iref = f"dc {IREF:.4g}"
        analysis = "op"
    else:
        _, start, rise = case
        supplies = (f"Vcc    vcc  0 pwl(0 0 {RAMP:.4g} {env['vcc']})\n"
                    f"Vdd    vdd  0 pwl(0 0 {RAMP:.4g} {env['vdd']})")
        iref = f"pwl(0 0 {start:.4g} 0 {start + rise:.4g} {IREF:.4g})"
        analysis = f"tran {STEP_TIME:.4g} {STOP:.4g} 0 {STEP_TIME:.4g}"
    title = "bandgap operating point" if case is None else f"bandgap start-up, {case[0]}"
    return DECK.format(head=spice.deck_head(title, env), supplies=supplies, iref=iref,
                       analysis=analysis, raw=raw)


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


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def start_up(env, folder):
    """DC V_ref and, for each case, its end error (percent) and time within tolerance (s).

    vref_error_pct is the worse end error of the cases.
    """
    spice.run(deck(env, None, "bandgap_op.raw"), folder, name="bandgap_op")
    operating = spice.read_named(folder / "bandgap_op.raw", ["v(xbias.vref)"])
    reference = float(np.real(operating["v(xbias.vref)"][0]))
    figures = {"vref_v": reference}
    for case in CASES:
        name = case[0]
        raw = f"startup_{name}.raw"
        spice.run(deck(env, case, raw), folder, name=f"startup_{name}")
        vectors = spice.read_named(folder / raw, ["time", "v(xbias.vref)"])
        time = np.real(vectors["time"])
        vref = np.real(vectors["v(xbias.vref)"])
        error = end_error_pct(time, vref, reference)
        figures[f"{name}_error_pct"] = error
        # a start-up that misses is judged on its error alone
        if error <= TOLERANCE:
            figures[f"{name}_within_s"] = time_within(time, vref, reference) - case[1]
    figures["vref_error_pct"] = max(figures[f"{case[0]}_error_pct"] for case in CASES)
    return figures
