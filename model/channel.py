# ===========================================================================
# channel.py               Coupled board and cable channel model
# ===========================================================================
#
# Each lane's differential pair is carried by its odd mode alone. A lane is
# one single-ended line of 50 ohm referenced to 50 ohm per side, so its S21
# is the differential insertion loss into 100 ohm, and the coupling between
# the victim and the aggressor line is the coupling between the two pairs.
# Mode conversion and the common mode of each pair are not modelled.

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq

LIGHT = 299792458.0
Z_REF = 50.0

# Port order of the four-port channel
PORTS = ("vin", "vout", "ain", "aout")
VIN, VOUT, AIN, AOUT = range(4)

# ---------------------------------------------------------------------------
# Physical parameters
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Section:
    """One uniform section of a victim and an aggressor line, per metre."""
    name:          str
    length:        float    # m
    impedance:     float    # ohm, each line alone
    permittivity:  float    # effective, at the reference frequency
    tan_delta:     float    # effective, at the reference frequency
    r_dc:          float    # ohm/m
    r_skin:        float    # ohm/m at 1 GHz, signal and return
    k_inductive:   float    # L12 / L11
    k_capacitive:  float    # -C12 / C11 (Maxwell)


# Coupled microstrip on a glass-epoxy laminate. Its inhomogeneous dielectric
# gives kL > kC, which is what makes far-end crosstalk.
TRACE = Section(name="trace", length=0.12, impedance=50.0, permittivity=3.4,
                tan_delta=0.020, r_dc=5.0, r_skin=85.0,
                k_inductive=0.06, k_capacitive=0.036)

# Shielded twinax, foamed dielectric, one shield per lane so no coupling
CABLE = Section(name="cable", length=1.5, impedance=50.0, permittivity=1.6,
                tan_delta=0.0005, r_dc=1.2, r_skin=27.0,
                k_inductive=0.0, k_capacitive=0.0)

# kC follows kL in this ratio while the coupling is fitted
COUPLING_RATIO = TRACE.k_capacitive / TRACE.k_inductive

REFERENCE_FREQUENCY = 1e9       # Hz, where permittivity and tan_delta hold
DEBYE_LOW = 2 * math.pi * 1e4   # rad/s, Djordjevic-Sarkar band
DEBYE_HIGH = 2 * math.pi * 1e12

# Figures the fit aims at, inside the specification's channel rows
LOSS_AIM_DB = 15.2
FEXT_AIM_DB = -25.75
AIM_FREQUENCY = 5e9

# Frequency grid (DC point included)
FREQUENCY_STEP = 25e6
FREQUENCY_MAX = 40e9


def frequencies(step=FREQUENCY_STEP, top=FREQUENCY_MAX):
    return np.arange(0.0, top + step / 2, step)


# ---------------------------------------------------------------------------
# Per-unit-length impedance and admittance
# ---------------------------------------------------------------------------


def skin_impedance(section, frequency):
    """Causal internal impedance: Rdc at DC, (1+j) R_skin sqrt(f/1GHz) above."""
    corner = 1e9 * (section.r_dc / (math.sqrt(2.0) * section.r_skin)) ** 2
    return section.r_dc * np.sqrt(1.0 + 1j * frequency / corner)


def permittivity(section, frequency):
    """Djordjevic-Sarkar wideband Debye permittivity, e' - j e''."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    omega_ref = 2 * np.pi * REFERENCE_FREQUENCY
    shape = lambda w: np.log10((DEBYE_HIGH + 1j * w) / (DEBYE_LOW + 1j * w))
    strength = -section.permittivity * section.tan_delta / shape(omega_ref).imag
    infinite = section.permittivity - strength * shape(omega_ref).real
    return infinite + strength * shape(omega)


def modes(section, frequency):
    """Series Z and shunt Y per metre of the even and odd mode of the line pair."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    delay = math.sqrt(section.permittivity) / LIGHT
    inductance = section.impedance * delay
    capacitance = delay / section.impedance
    internal = skin_impedance(section, frequency)
    dielectric = permittivity(section, frequency) / section.permittivity

    result = {}
    for mode, sign in (("even", 1.0), ("odd", -1.0)):
        series = internal + 1j * omega * inductance * (1 + sign * section.k_inductive)
        shunt = 1j * omega * capacitance * (1 - sign * section.k_capacitive) * dielectric
        result[mode] = (series, shunt)
    return result


# ---------------------------------------------------------------------------
# Section and channel S-parameters
# ---------------------------------------------------------------------------


def sinhc(x):
    """sinh(x)/x, safe at x = 0."""
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, x)
    return np.where(small, 1.0 + x * x / 6.0, np.sinh(safe) / safe)


def section_abcd(section, frequency):
    """4x4 chain matrix, ports (victim, aggressor) near then far, per frequency."""
    count = len(frequency)
    modal = {}
    for mode, (series, shunt) in modes(section, frequency).items():
        gamma_length = np.sqrt(series * shunt) * section.length
        kernel = sinhc(gamma_length)
        modal[mode] = (np.cosh(gamma_length), series * section.length * kernel,
                       shunt * section.length * kernel)

    # even = (v + a)/sqrt2, odd = (v - a)/sqrt2, and the transform is its own inverse
    transform = np.array([[1.0, 1.0], [1.0, -1.0]]) / math.sqrt(2.0)
    chain = np.zeros((count, 4, 4), dtype=complex)
    blocks = {(0, 0): 0, (0, 2): 1, (2, 0): 2, (2, 2): 0}
    for (row, column), term in blocks.items():
        diagonal = np.zeros((count, 2, 2), dtype=complex)
        diagonal[:, 0, 0] = modal["even"][term]
        diagonal[:, 1, 1] = modal["odd"][term]
        chain[:, row:row + 2, column:column + 2] = transform @ diagonal @ transform
    return chain


def abcd_to_s(chain, impedance=Z_REF):
    """S of a 2N-port from its chain matrix, first N ports near, last N far."""
    half = chain.shape[1] // 2
    a = chain[:, :half, :half]
    b = chain[:, :half, half:] / impedance
    c = chain[:, half:, :half] * impedance
    d = chain[:, half:, half:]
    p = np.linalg.inv(a + b + c + d)
    q = a - b + c - d
    r = a + b - c - d
    u = a - b - c + d
    s = np.zeros_like(chain)
    s[:, :half, :half] = r @ p
    s[:, :half, half:] = (u - r @ p @ q) / 2
    s[:, half:, :half] = 2 * p
    s[:, half:, half:] = -p @ q
    return s


def section_network(section, frequency):
    s = abcd_to_s(section_abcd(section, frequency))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s,
                        z0=Z_REF, name=section.name)


def channel_network(sections=(TRACE, CABLE), frequency=None):
    """Four-port channel, ports in PORTS order."""
    frequency = frequencies() if frequency is None else np.asarray(frequency, dtype=float)
    networks = [section_network(section, frequency) for section in sections]
    total = networks[0]
    for network in networks[1:]:
        total = skrf.network.cascade(total, network)

    # near/far by line to vin, vout, ain, aout
    total.renumber([0, 1, 2, 3], [0, 2, 1, 3])
    total.name = "channel"
    return total


def figures_db(network, frequency=AIM_FREQUENCY):
    """Insertion loss (positive dB) and FEXT (dB) at one frequency."""
    loss = -20 * np.log10(np.abs(interpolate(network, VOUT, VIN, frequency)))
    fext = 20 * np.log10(np.abs(interpolate(network, VOUT, AIN, frequency)))
    return float(loss), float(fext)


def interpolate(network, row, column, frequency):
    f = network.f
    s = network.s[:, row, column]
    return np.interp(frequency, f, s.real) + 1j * np.interp(frequency, f, s.imag)


# ---------------------------------------------------------------------------
# Fit of cable length and trace coupling
# ---------------------------------------------------------------------------


def fitted_sections(steps=6):
    """Cable length for the loss aim, then trace coupling for the FEXT aim, repeated."""
    grid = np.array([AIM_FREQUENCY])
    trace, cable = TRACE, CABLE

    def loss_error(length):
        network = channel_network((trace, replace(cable, length=length)), grid)
        return figures_db(network)[0] - LOSS_AIM_DB

    def fext_error(k_inductive):
        coupled = replace(trace, k_inductive=k_inductive,
                          k_capacitive=COUPLING_RATIO * k_inductive)
        network = channel_network((coupled, cable), grid)
        return figures_db(network)[1] - FEXT_AIM_DB

    for _ in range(steps):
        cable = replace(cable, length=brentq(loss_error, 0.2, 5.0, xtol=1e-7))
        k_inductive = brentq(fext_error, 1e-3, 0.4, xtol=1e-9)
        trace = replace(trace, k_inductive=k_inductive,
                        k_capacitive=COUPLING_RATIO * k_inductive)
    return trace, cable


# ---------------------------------------------------------------------------
# SPICE view
# ---------------------------------------------------------------------------
#
# The fitted core carries the channel with the delay TD taken out of every
# path that crosses it; a lossless 50 ohm line of TD behind vout and aout puts
# it back. The reflections seen at a port are time-gated to their first few
# nanoseconds before the fit, which drops the late echoes of the cable's far
# end (below -34 dB). Reflections at the far-end ports keep their own timing
# inside the core, so the SPICE view returns them 2 TD late; they are below
# -30 dB and only meet a mismatched pad.

FIT_MAX = 30e9
FIT_REAL_POLES = 8
FIT_COMPLEX_POLES = 45
GATE_STOP = 2.5e-9
GATE_TAPER = 1e-9
GATE_START = -2e-9
DELAY_MARGIN = 30e-12
STATE_CAPACITANCE = 1e-12
PASSIVITY_MAX = 100e9
FAR_PORT = np.array([False, True, False, True])
CROSSING = FAR_PORT[:, None] != FAR_PORT[None, :]


def impulse(response, step=FREQUENCY_STEP):
    """Impulse response of a one-sided spectrum on the channel grid, and its time axis."""
    samples = np.fft.irfft(response, axis=0)
    count = samples.shape[0]
    time = np.arange(count) / (count * step)
    time = np.where(time > time[-1] / 2, time - count / (count * step), time)
    return time, samples


def channel_delay(network):
    """Delay to take out: the through response's front less a margin, in whole ps."""
    time, response = impulse(network.s[:, VOUT, VIN])
    front = time[np.argmax(np.abs(response) > 0.02 * np.max(np.abs(response)))]
    return math.floor((front - DELAY_MARGIN) * 1e12) * 1e-12


def core_response(network, delay):
    """S-parameters of the fitted core: crossing paths advanced by the delay, the rest gated."""
    omega = 2 * np.pi * network.f
    s = network.s.copy()
    s[:, CROSSING] *= np.exp(1j * omega * delay)[:, None]
    time, reflected = impulse(s[:, ~CROSSING])
    window = np.where(time < GATE_STOP, 1.0,
                      np.where(time < GATE_STOP + GATE_TAPER,
                               0.5 * (1 + np.cos(np.pi * (time - GATE_STOP) / GATE_TAPER)), 0.0))
    window = window * (time > GATE_START)
    s[:, ~CROSSING] = np.fft.rfft(reflected * window[:, None], axis=0)
    return s


def fit_grid():
    """Log-spaced below 1 GHz, where skin loss bends fastest, then linear to the fit top."""
    low = np.logspace(6, 9, 31)[:-1]
    return np.concatenate(([0.0], low, np.arange(1e9, FIT_MAX + 1, 50e6)))


def on_grid(response, frequency, grid):
    out = np.empty((len(grid),) + response.shape[1:], dtype=complex)
    for row in range(response.shape[1]):
        for column in range(response.shape[2]):
            out[:, row, column] = (np.interp(grid, frequency, response[:, row, column].real)
                                   + 1j * np.interp(grid, frequency, response[:, row, column].imag))
    return out


def spice_view(sections=None):
    """Vector fit of the delay-free core; returns the fit, the delay and the sections."""
    sections = fitted_sections() if sections is None else sections
    network = channel_network(sections)
    delay = channel_delay(network)
    core = core_response(network, delay)

    # crossing paths are smooth, so they are evaluated exactly on the fit grid
    grid = fit_grid()
    target = on_grid(core, network.f, grid)
    exact = channel_network(sections, grid).s
    target[:, CROSSING] = exact[:, CROSSING] * np.exp(2j * np.pi * grid * delay)[:, None]

    fitted = skrf.Network(frequency=skrf.Frequency.from_f(grid, unit="Hz"), s=target, z0=Z_REF)
    fit = skrf.vectorFitting.VectorFitting(fitted)
    fit.vector_fit(n_poles_real=FIT_REAL_POLES, n_poles_cmplx=FIT_COMPLEX_POLES,
                   init_pole_spacing="lin")
    if not fit.is_passive():
        fit.passivity_enforce(n_samples=400, f_max=PASSIVITY_MAX)
    return fit, delay, sections


def view_response(fit, delay, frequency):
    """S of the SPICE view (core plus delay lines) at the given frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.empty((len(frequency), 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            s[:, row, column] = fit.get_model_response(row, column, frequency)
    s[:, CROSSING] *= np.exp(-2j * np.pi * frequency * delay)[:, None]
    return s


def number(value):
    return f"{value:.9e}"


def spice_text(fit, delay, sections, command):
    """Subcircuit channel (vin vout ain aout ref) of a fitted core and two delay lines."""
    ports = ["vin", "vo", "ain", "ao"]
    poles = fit.poles
    lines = [
        "* ===========================================================================",
        "* channel.sp              Board and cable channel, vector-fitted",
        "* ===========================================================================",
        f"* Generated by `{command}` from model/channel.py; edit the model, not this file.",
        "*",
    ]
    for section in sections:
        lines.append(f"* {section.name:<6} length {section.length:.4f} m  Z {section.impedance:g} ohm  "
                     f"eps {section.permittivity:g}  tan_delta {section.tan_delta:g}  "
                     f"kL {section.k_inductive:.5f}  kC {section.k_capacitive:.5f}")
    lines += [
        f"* delay {delay * 1e12:.0f} ps behind vout and aout, {len(poles)} poles",
        "* Each lane is its pair's odd mode, 50 ohm per side; use one instance for",
        "* the P wires and one for the N wires.",
        "",
        ".subckt channel vin vout ain aout ref",
        "",
        "* delay lines",
        f"Tvout vo ref vout ref Z0=50 TD={delay * 1e12:.0f}p rel=10",
        f"Taout ao ref aout ref Z0=50 TD={delay * 1e12:.0f}p rel=10",
    ]
    scale = STATE_CAPACITANCE
    root = math.sqrt(Z_REF)
    lines += ["", "* incident waves, V(a) = a = (V + 50 I) / (2 sqrt(50))"]
    for i, port in enumerate(ports):
        lines += [f"Vsense{i + 1} {port} s{i + 1} DC 0",
                  f"Rport{i + 1} s{i + 1} ref {Z_REF:g}",
                  f"Ga{i + 1} ref a{i + 1} {port} ref {number(1 / (2 * root))}",
                  f"Fa{i + 1} ref a{i + 1} Vsense{i + 1} {number(root / 2)}",
                  f"Ra{i + 1} a{i + 1} ref 1"]

    # reflected waves as Norton currents 2 b / sqrt(50) into each port resistor
    for i, port in enumerate(ports):
        gain = 2 / root
        lines += ["", f"* reflected wave at {port}"]
        for j in range(4):
            index = i * 4 + j
            constant = fit.constant_coeff[index]
            if constant != 0.0:
                lines.append(f"Gd{i + 1}_{j + 1} ref s{i + 1} a{j + 1} ref {number(gain * constant)}")
            for k, pole in enumerate(poles):
                residue = fit.residues[index, k]
                if pole.imag == 0.0:
                    lines.append(f"Gr{k + 1}_{i + 1}_{j + 1} ref s{i + 1} x{k + 1}_{j + 1} ref "
                                 f"{number(gain * residue.real)}")
                else:
                    lines.append(f"Gr{k + 1}r_{i + 1}_{j + 1} ref s{i + 1} x{k + 1}r_{j + 1} ref "
                                 f"{number(gain * residue.real)}")
                    lines.append(f"Gr{k + 1}i_{i + 1}_{j + 1} ref s{i + 1} x{k + 1}i_{j + 1} ref "
                                 f"{number(gain * residue.imag)}")

    # states driven by each incident wave, capacitors scaled to 1 pF
    for j, port in enumerate(ports):
        lines += ["", f"* states of {port}"]
        for k, pole in enumerate(poles):
            if pole.imag == 0.0:
                state = f"x{k + 1}_{j + 1}"
                lines += [f"Cx{k + 1}_{j + 1} {state} ref {scale:g}",
                          f"Gx{k + 1}_{j + 1} ref {state} a{j + 1} ref {number(scale)}",
                          f"Rx{k + 1}_{j + 1} ref {state} {number(-1 / (scale * pole.real))}"]
            else:
                real = f"x{k + 1}r_{j + 1}"
                imaginary = f"x{k + 1}i_{j + 1}"
                lines += [f"Cx{k + 1}r_{j + 1} {real} ref {scale:g}",
                          f"Gx{k + 1}r_{j + 1} ref {real} a{j + 1} ref {number(2 * scale)}",
                          f"Rx{k + 1}r_{j + 1} ref {real} {number(-1 / (scale * pole.real))}",
                          f"Gy{k + 1}r_{j + 1} ref {real} {imaginary} ref {number(scale * pole.imag)}",
                          f"Cx{k + 1}i_{j + 1} {imaginary} ref {scale:g}",
                          f"Gy{k + 1}i_{j + 1} ref {imaginary} {real} ref {number(-scale * pole.imag)}",
                          f"Rx{k + 1}i_{j + 1} ref {imaginary} {number(-1 / (scale * pole.real))}"]
    lines += ["", ".ends channel", ""]
    return "\n".join(lines)


def write_spice(path, command="python3 tools/make_channel.py"):
    fit, delay, sections = spice_view()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(spice_text(fit, delay, sections, command))
    return fit, delay, sections


def at_frequency(frequency, response, target=AIM_FREQUENCY):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1.0:
        from homshift.spice import BenchError
        raise BenchError(f"no point at {target:g} Hz in the AC sweep")
    return response[index]
