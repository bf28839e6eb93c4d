# ===========================================================================
# blocks.py                Block runs that set the link model
# ===========================================================================

import importlib
import math
from pathlib import Path

import numpy as np

from homshift import filter_trim, latency, sources, spice, threshold
from homshift.measure import crossings
from homshift.sources import CLOCK_EDGE, CLOCK_REST, CLOCK_START, pwl
from homshift.spice import BenchError
from model import eye, taps
from model.link import LOGIC_REGISTER_WORDS, BlockError, Blocks
from model.transmitter import UNIT_INTERVAL

ROOT = Path(__file__).resolve().parents[1]
LEVELS = [ROOT / "lane" / "cml_flipflop.sp"]

IREF          = 50e-6
BALANCED      = (0, 0)         # stage codes that leave both limiting amplifiers at balance
ISO_CODES     = (-32, 0, 32)   # near the trained codes, where the stage is linear from the mean
FLIP_FLOP_PIN = "30f"          # two flip-flop data inputs, 15 fF a side each
LOW_BAND      = 1e8            # self-heating moves the gain below 100 MHz
PAD_BAND      = (2e9, 5e9)     # where the pads' capacitance is read
RESET_END     = 0.3e-9
TIMING_STOP   = 2.0e-9
SETTLED       = 0.8e-9         # crossings before this are not measured
PATTERN_SWING = 0.2            # V open circuit a side at the pads
PATTERN_UI    = 2              # pad pattern holds each level two UI

# A bench clock source of good quality, stated rather than measured
SOURCE_JITTER = 0.1e-12

CODE_NAMES = ["sign", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

def supplies(env):
    return "\n".join([
        f"vvcc vcc 0 {env['vcc']}",
        f"vvdd vdd 0 {env['vdd']}",
        f"iref vcc iref {IREF}",
        "* 1 Gohm beside the reference: the first iteration is singular without it",
        "rref vcc iref 1g",
    ]) + "\n"


def code_sources(prefix, code, vdd):
    levels = threshold.code_levels(code, vdd)
    return "\n".join(f"v{prefix}{name} {prefix}{name} 0 dc {levels[name]}"
                     for name in CODE_NAMES) + "\n"


def code_pins(prefix):
    return " ".join(f"{prefix}{name}" for name in CODE_NAMES)


def stage_chain(codes, vdd, filter_code):
    """Pads, termination, bias, buffer and both threshold stages."""
    return "\n".join([
        code_sources("u", codes[0], vdd) + code_sources("l", codes[1], vdd)
        + filter_trim.code_sources(filter_code, vdd),
        "xpadp padp vcc 0 rx_pad",
        "xpadn padn vcc 0 rx_pad",
        "xterm padp padn vcm termination",
        "xbias iref ib idac vcm vcc 0 bias",
        f"xbuf  padp padn bufp bufn {filter_trim.code_pins()} vcc 0 ib input_buffer",
        f"xtsu  bufp bufn tup tun {code_pins('u')} vcc vdd 0 ib idac threshold_stage",
        f"xtsl  bufp bufn tlp tln {code_pins('l')} vcc vdd 0 ib idac threshold_stage",
    ]) + "\n"


def front_chain(codes, vdd, filter_code):
    """Pads, termination, bias, buffer, both threshold stages and limiting amplifiers."""
    return stage_chain(codes, vdd, filter_code) + "\n".join([
        "xlau  tup tun lup lun vcc 0 ib limiting_amp",
        "xlal  tlp tln llp lln vcc 0 ib limiting_amp",
    ]) + "\n"


def pin_loads():
    nets = ("lup", "lun", "llp", "lln")
    return "\n".join(f"c{net} {net} 0 {FLIP_FLOP_PIN}" for net in nets) + "\n"


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set filetype=binary"] + lines
                     + ["quit", ".endc", ".end", ""])


def vectors_of(path, names):
    vectors = spice.read_raw(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BenchError(f"{Path(path).name} lacks {', '.join(missing)}")
    return vectors


# ---------------------------------------------------------------------------
# Sources in time
# ---------------------------------------------------------------------------

def clock_points(sign, common_mode=0.0):
    """Open-circuit clock of one side, through the end of the timing run."""
    return sources.clock_points(sign, common_mode, TIMING_STOP + 3.5 * UNIT_INTERVAL)


def pattern_points(sign):
    """Pad pattern of PATTERN_UI ones then as many zeros, changing on the clock's falling edges.

    It rests at zero until one pattern length before the first change, so the
    coupling capacitors charged at the operating point see no average offset.
    """
    length = PATTERN_UI * UNIT_INTERVAL
    level = -sign * PATTERN_SWING
    change = CLOCK_START + UNIT_INTERVAL / 2
    points = [(0.0, 0.0), (change - length - CLOCK_EDGE / 2, 0.0),
              (change - length + CLOCK_EDGE / 2, level)]
    while change < TIMING_STOP:
        points += [(change - CLOCK_EDGE / 2, level), (change + CLOCK_EDGE / 2, -level)]
        level = -level
        change += length
    return points


def delays(time, cause, effect, after, limit):
    """Median delay from each zero crossing of cause to the next of effect, both edges."""
    found = []
    for edge in (1, -1):
        causes = crossings(time, cause, 0.0, edge)
        effects = crossings(time, effect, 0.0, edge)
        for start in causes[causes > after]:
            later = effects[(effects > start) & (effects < start + limit)]
            if later.size:
                found.append(later[0] - start)
    if len(found) < 4:
        raise BenchError(f"only {len(found)} crossings could be matched for a delay")
    return float(np.median(found))


def slope_at_crossings(time, signal, after):
    slopes = []
    for edge in (1, -1):
        for instant in crossings(time, signal, 0.0, edge):
            if instant > after:
                at = np.searchsorted(time, instant)
                slopes.append(abs((signal[at] - signal[at - 1]) / (time[at] - time[at - 1])))
    if not slopes:
        raise BenchError("the signal never crosses zero after the start")
    return float(np.median(slopes))


def differential(vectors, plus, minus):
    return np.real(vectors[f"v({plus})"] - vectors[f"v({minus})"])


# ---------------------------------------------------------------------------
# Front end: AC, noise and data-path delay
# ---------------------------------------------------------------------------

def front_deck(env, cells, filter_code, pattern=False, codes=BALANCED):
    """The front end from 50 ohm sources, for AC and noise or for the pad pattern in time.

    The AC and noise deck also holds the clock buffer on its own input
    termination, driving the divider in reset, for the clock's common mode and
    the buffer's noise. The pattern deck leaves them out, because with them
    the transient stalls at the cold corner.
    """
    head = spice.deck_head("homshift model front end", dict(env, netlist=cells))
    body = supplies(env) + "\n".join([
        "* 50 ohm a side, coupled into the pads",
        f"vsp srcp 0 dc 0 ac 0.5 {pwl(pattern_points(+1))}",
        f"vsn srcn 0 dc 0 ac 0.5 180 {pwl(pattern_points(-1))}",
        "rsp srcp sp 50",
        "rsn srcn sn 50",
        "csp sp padp 100n",
        "csn sn padn 100n",
    ]) + "\n" + front_chain(codes, env["vdd"], filter_code) + pin_loads()
    if pattern:
        return head + body + control([
            f"tran 0.5p {TIMING_STOP:.4e} 0 2p",
            "write front_tran.raw v(padp) v(padn) v(tup) v(tun) v(lup) v(lun)",
        ])
    body += "\n".join([
        "* clock buffer on its own input termination",
        "xclk  clkp clkn c5p c5n vcc 0 ib clock_buffer",
        f"vrst  rst 0 dc {env['vdd']}",
        "xdiv1 c5p c5n d1p d1n d1bp d1bn rst vcc 0 ib cml_divider",
    ]) + "\n"
    saves = "v(padp) v(padn) v(bufp) v(bufn) v(tup) v(tun) v(tlp) v(tln) v(lup) v(lun)"
    return head + body + control([
        "op",
        "write front_op.raw all",
        "ac dec 50 10meg 100g",
        f"write front_ac.raw {saves}",
        "noise v(lup,lun) vsp dec 20 1meg 100g",
        "setplot noise2",
        "let front_noise = onoise_total",
        "print front_noise",
        "setplot const",
        "noise v(c5p,c5n) vsp dec 20 1meg 100g",
        "setplot noise4",
        "let clock_noise = onoise_total",
        "print clock_noise",
    ])


def pad_figures(frequency, pads):
    """Differential termination and capacitance per pad from the pad voltage of a 1 V source.

    The source has 100 ohm differential, so the pads' impedance is 100 g / (1 - g).
    """
    impedance = 100.0 * pads / (1.0 - pads)
    admittance = 1.0 / impedance
    low = np.argmin(np.abs(frequency - LOW_BAND))
    termination = 1.0 / admittance[low].real
    band = (frequency >= PAD_BAND[0]) & (frequency <= PAD_BAND[1])
    if band.sum() < 2:
        raise BenchError("the AC run holds too few points to read the pads' capacitance")
    differential = np.mean(admittance[band].imag / (2 * np.pi * frequency[band]))
    if not termination > 0 or not differential > 0:
        raise BenchError(f"the pads read {termination:.4g} ohm and {differential:.4g} F, "
                         "which is not a termination")
    return float(termination), float(2.0 * differential)


def front_end(env, cells, folder, filter_code, codes=BALANCED):
    log = spice.run(front_deck(env, cells, filter_code, codes=codes), folder, "front")
    noise, clock_noise = spice.measures(log, ["front_noise", "clock_noise"]).values()
    vectors = vectors_of(Path(folder) / "front_ac.raw",
                         ["frequency", "v(padp)", "v(padn)", "v(tup)", "v(tun)", "v(tlp)", "v(tln)",
                          "v(lup)", "v(lun)"])
    frequency = np.real(vectors["frequency"])
    pads = vectors["v(padp)"] - vectors["v(padn)"]
    upper = (vectors["v(tup)"] - vectors["v(tun)"]) / pads
    lower = (vectors["v(tlp)"] - vectors["v(tln)"]) / pads
    amplifier = (vectors["v(lup)"] - vectors["v(lun)"]) / (vectors["v(tup)"] - vectors["v(tun)"])
    termination, capacitance = pad_figures(frequency, pads)

    # both comparators see one pulse, the mean of their two responses
    band = frequency >= LOW_BAND
    response = (upper[band] + lower[band]) / 2
    gain = float(abs(amplifier[band][0]))
    if not gain > 1:
        raise BenchError(f"the limiting amplifier's gain of {gain:.3g} is not a gain")
    for name, value in (("front end's", noise), ("clock buffer's", clock_noise)):
        if not value > 0 or not math.isfinite(value):
            raise BenchError(f"the {name} output noise {value!r} is not a noise figure")

    # data path in time: pads to latch input, and through the limiting amplifier
    spice.run(front_deck(env, cells, filter_code, pattern=True, codes=codes), folder, "pattern")
    vectors = vectors_of(Path(folder) / "front_tran.raw",
                         ["time", "v(padp)", "v(padn)", "v(tup)", "v(tun)", "v(lup)", "v(lun)"])
    time = np.real(vectors["time"])
    pads = differential(vectors, "padp", "padn")
    amplifier_in = differential(vectors, "tup", "tun")
    latch_in = differential(vectors, "lup", "lun")
    return {
        "frequency": frequency[band], "response": response, "termination": termination,
        "pad_capacitance": capacitance, "amplifier_gain": gain, "noise": noise / gain,
        "clock_noise": clock_noise,
        "data_delay": delays(time, pads, latch_in, SETTLED, PATTERN_UI * UNIT_INTERVAL),
        "amplifier_delay": delays(time, amplifier_in, latch_in, SETTLED, UNIT_INTERVAL),
    }


# ---------------------------------------------------------------------------
# Thresholds in a data stream
# ---------------------------------------------------------------------------

def threshold_deck(env, cells, filter_code):
    """Operating point at the pads' mean and gain above the thermal corner, at each ISO_CODE.

    Every HBT's temperature follows its dissipation with about 5 ns, so in a
    data stream a threshold stage sits at the temperatures of the stream's
    mean, balanced pads, and not at those of its DC threshold, where its pair
    is balanced instead. The two differ by a few percent of the threshold.
    """
    head = spice.deck_head("homshift model thresholds", dict(env, netlist=cells))
    body = supplies(env) + "* pad difference, its common mode set by the termination\n"
    body += "vd padp padn dc 0 ac 1\n" + front_chain((0, 0), env["vdd"], filter_code) + pin_loads()
    lines = []
    for index, code in enumerate(ISO_CODES):
        for prefix in ("u", "l"):
            levels = threshold.code_levels(code, env["vdd"])
            lines += [f"alter v{prefix}{name} dc={levels[name]}" for name in CODE_NAMES]
        lines += ["op", f"write mean{index}.raw v(tup) v(tun) v(tlp) v(tln)",
                  f"ac lin 1 {LOW_BAND:.4e} {LOW_BAND:.4e}",
                  f"write gain{index}.raw v(padp) v(padn) v(tup) v(tun) v(tlp) v(tln)"]
    return head + body + control(lines)


def stream_threshold(output, gain):
    """Pad difference at which a stage's output, output at the pads' mean, reaches zero.

    gain is the stage's gain from the pads above the thermal corner, at which
    the temperatures hold while the data crosses the threshold.
    """
    gain = complex(gain)
    if not gain.real > 0 or not math.isfinite(gain.real) or not math.isfinite(output):
        raise BenchError(f"a stage output of {output!r} V at a gain of {gain!r} gives no threshold")
    return -float(output) / gain.real


def line_fit(codes, thresholds):
    """Step and code-0 threshold of one comparator, with the code-0 point measured."""
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if 0 not in codes:
        raise BenchError("the threshold runs hold no code 0")
    step = threshold.step_fit(codes, thresholds)
    return step, float(thresholds[list(codes).index(0)])


def thresholds(env, cells, folder, filter_code):
    spice.run(threshold_deck(env, cells, filter_code), folder, "threshold")
    found = {"upper": [], "lower": []}
    for index, _ in enumerate(ISO_CODES):
        mean = vectors_of(Path(folder) / f"mean{index}.raw", ["v(tup)", "v(tun)", "v(tlp)", "v(tln)"])
        gain = vectors_of(Path(folder) / f"gain{index}.raw",
                          ["v(padp)", "v(padn)", "v(tup)", "v(tun)", "v(tlp)", "v(tln)"])
        pads = gain["v(padp)"][0] - gain["v(padn)"][0]
        for side, (plus, minus) in (("upper", ("tup", "tun")), ("lower", ("tlp", "tln"))):
            output = float(np.real(mean[f"v({plus})"][0] - mean[f"v({minus})"][0]))
            stage = (gain[f"v({plus})"][0] - gain[f"v({minus})"][0]) / pads
            found[side].append(stream_threshold(output, stage))
    result = {}
    for side in found:
        result[f"step_{side}"], result[f"offset_{side}"] = line_fit(ISO_CODES, found[side])
    return result


# ---------------------------------------------------------------------------
# Limiting amplifier's thermal offset
# ---------------------------------------------------------------------------

HELD_PAD    = 0.06             # V at the pads, both limiting amplifiers held high
RAMP_PAD    = 0.025            # V at the pads either side of code 0's threshold
RAMP_START  = 50e-12
RAMP_TIME   = 1e-9             # a fifth of the thermal time constant, far above the delays


def amplifier_thermal_deck(env, cells, held, filter_code, codes=BALANCED):
    """The pads ramped down through code 0's threshold, from held high or from balanced."""
    head = spice.deck_head("homshift model amplifier offset", dict(env, netlist=cells))
    start = HELD_PAD if held else 0.0
    ramp = pwl([(0.0, start), (RAMP_START, RAMP_PAD), (RAMP_START + RAMP_TIME, -RAMP_PAD)])
    body = supplies(env) + "* pad difference, its common mode set by the termination\n"
    body += f"vd padp padn dc {start} {ramp}\n" + front_chain(codes, env["vdd"], filter_code)
    body += pin_loads()
    return head + body + control([
        f"tran 1p {RAMP_START + RAMP_TIME:.4e} 0 2p",
        "write ramp.raw v(tup) v(tun) v(tlp) v(tln) v(lup) v(lun) v(llp) v(lln)",
    ])


def input_at_switch(time, amplifier_in, amplifier_out):
    """Limiting-amplifier input when its output first falls through zero."""
    falls = crossings(time, amplifier_out, 0.0, -1)
    if falls.size == 0:
        raise BenchError("the limiting amplifier's output never fell through zero on the ramp")
    return float(np.interp(falls[0], time, amplifier_in))


def amplifier_thermal(env, cells, folder, filter_code, codes=BALANCED):
    """Shift of the limiting amplifier's threshold after its output has been held high.

    Its input pair switches fully, so the side that conducts runs hotter and
    its VBE falls with a time constant of about 5 ns. A ramp after the output
    was held high switches at another input than one from a balanced start,
    and the two ramps share every delay, so the difference is the thermal
    shift alone, less the tenth of it that relaxes during the ramp.
    """
    switched = {}
    for held in (True, False):
        name = "held" if held else "balanced"
        spice.run(amplifier_thermal_deck(env, cells, held, filter_code, codes), folder, name)
        switched[name] = ramp_switches(vectors_of(
            Path(folder) / "ramp.raw",
            ["time", "v(tup)", "v(tun)", "v(tlp)", "v(tln)", "v(lup)", "v(lun)", "v(llp)",
             "v(lln)"]))
    return thermal_shift(switched["held"], switched["balanced"])


def ramp_switches(vectors):
    """Each limiting amplifier's input when its output falls on the ramp, upper first."""
    time = np.real(vectors["time"])
    return [input_at_switch(time, differential(vectors, *inputs), differential(vectors, *outputs))
            for inputs, outputs in ((("tup", "tun"), ("lup", "lun")),
                                    (("tlp", "tln"), ("llp", "lln")))]


def thermal_shift(held, balanced):
    """Mean shift of the amplifiers' switching input from a balanced start to a held one."""
    return float(np.mean([first - second for first, second in zip(held, balanced)]))


# ---------------------------------------------------------------------------
# Clock path: delay and noise
# ---------------------------------------------------------------------------

def bias_guide(folder):
    """The bias cell's node voltages and the clock's input common mode in the front run."""
    values = {name[2:-1]: float(np.real(vector[0]))
              for name, vector in spice.read_raw(Path(folder) / "front_op.raw").items()
              if name.startswith(("v(xbias.", "v(ib)", "v(idac)", "v(vcm)", "v(iref)", "v(clkp)"))
              and "#" not in name}
    if not {"ib", "vcm", "clkp"} <= set(values):
        raise BenchError("the front run's operating point holds no bias or clock input nodes")
    return values


def clock_deck(env, cells, guide):
    head = spice.deck_head("homshift model clock path", dict(env, netlist=cells), LEVELS)
    vcc, vdd = env["vcc"], env["vdd"]
    common_mode = guide.pop("clkp")
    body = supplies(env) + "\n".join([
        "xbias iref ib idac vcm vcc 0 bias",
        "",
        "* 5 GHz clock, 50 ohm a side at the clock buffer's own input common mode",
        f"vckp ckps 0 dc {common_mode + CLOCK_REST:.5f} ac 0.5 "
        f"{pwl(clock_points(+1, common_mode))}",
        f"vckn ckns 0 dc {common_mode - CLOCK_REST:.5f} ac 0.5 180 "
        f"{pwl(clock_points(-1, common_mode))}",
        "rckp ckps clkp 50", "rckn ckns clkn 50",
        "xclk clkp clkn c5p c5n vcc 0 ib clock_buffer",
        "",
        "* flip-flop data at fixed C-levels, so every latch has one operating point",
        f"vdh dh 0 {vcc}", f"vdl dl 0 {vcc - 0.3}",
        "",
        "* the divider is held in reset through the operating point",
        f"vrst rst 0 pwl(0 {vdd} {RESET_END:.3e} {vdd} {RESET_END + 20e-12:.3e} 0)",
        "",
        "* every load of the lane on the 5 GHz clock",
        "xffue dh dl c5p c5n uep uen vcc 0 ib cml_flipflop",
        "xffuo dl dh c5n c5p uop uon vcc 0 ib cml_flipflop",
        "xffle dh dl c5p c5n lep len vcc 0 ib cml_flipflop",
        "xfflo dl dh c5n c5p lop lon vcc 0 ib cml_flipflop",
        "xalu  uep uen c5n c5p uap uan vcc 0 ib cml_latch",
        "xall  lep len c5n c5p lap lan vcc 0 ib cml_latch",
        "xdiv1 c5p c5n d1p d1n d1bp d1bn rst vcc 0 ib cml_divider",
        "",
        "",
        "* With the latches on ib the bandgap's operating point does not solve, even",
        "* from nodesets. Its nodes are held at the front run's solution through the",
        "* transient's initial point instead, and the latches need a shunt on every node.",
        ".option rshunt=1e12 gmin=1e-10",
    ]) + "\n" + "".join(f".ic v({node})={value:.5f}\n" for node, value in sorted(guide.items()))
    return head + body + control([
        f"tran 0.5p {TIMING_STOP:.4e} 0 2p",
        "write clock.raw v(ckps) v(ckns) v(c5p) v(c5n)",
    ])


def clock_path(env, cells, folder, noise):
    """Clock delay and slope at the latch clock pins, and the jitter of the buffer's noise.

    The noise comes from the front run, where the clock buffer drives the
    divider alone, because the latches' balanced operating point does not
    solve. Their load would narrow the noise band, so the jitter errs high.
    """
    spice.run(clock_deck(env, cells, bias_guide(folder)), folder, "clock")
    vectors = vectors_of(Path(folder) / "clock.raw", ["time", "v(ckps)", "v(ckns)", "v(c5p)",
                                                      "v(c5n)"])
    time = np.real(vectors["time"])
    source = differential(vectors, "ckps", "ckns")
    clock = differential(vectors, "c5p", "c5n")
    slope = slope_at_crossings(time, clock, SETTLED)
    return {"clock_delay": delays(time, source, clock, SETTLED, UNIT_INTERVAL),
            "clock_noise": noise, "clock_slope": slope, "clock_jitter": noise / slope}


# ---------------------------------------------------------------------------
# DAC settling
# ---------------------------------------------------------------------------

def settling(env, cells, folder):
    """Longest code-change settling of the DAC, in seconds, from its own transient bench."""
    try:
        module = importlib.import_module("homshift.settling")
    except ModuleNotFoundError as error:
        raise BlockError("the DAC settling figure is missing: homshift.settling (code_settling), "
                         "the code-step transient bench, is not in this tree, so the model "
                         "has no settling time and stops here") from error
    try:
        figures = module.code_settling(dict(env, netlist=cells), [], Path(folder) / "settling")
    except BenchError as error:
        raise BlockError(f"the DAC settling bench gave no figure: {error}") from error
    if not isinstance(figures, dict) or not figures:
        raise BlockError(f"the DAC settling bench returned {figures!r}, not a dict of times")
    times = []
    for name, value in figures.items():
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not number or not math.isfinite(value) or value < 0:
            raise BlockError(f"the DAC settling figure {name} = {value!r} is not a time")
        times.append(float(value))
    return max(times), figures


# ---------------------------------------------------------------------------
# All figures of one corner
# ---------------------------------------------------------------------------

def filter_trim_code(env, cells, folder, train):
    """Replica decisions on transistors and the ladder code that the logic's trim finds on them.

    train runs the logic's trim phase on 32 decisions and returns its code and
    flags. A trim that times out stops the block runs, because the ladder would
    then sit at whatever code reset left.
    """
    folder = Path(folder)
    decided = filter_trim.decisions(env, cells, spice.prepare(folder / "filter"))
    trim = train(decided, folder / "filter_logic")
    if trim["timeout"]:
        raise BlockError("the logic's filter trim timed out on the replica's decisions "
                         + "".join(str(value) for value in decided))
    return {"code": int(trim["code"]), "rail": bool(trim["rail"]), "decisions": tuple(decided)}


def measure_parts(env, cells, folder, train, codes=BALANCED, trim=None):
    """Every block figure of the corner except the DAC settling, at the trimmed ladder code.

    codes are the stage codes at which the limiting amplifiers sit at
    balance, for the runs that need them there. A trim already found on this
    corner's replica may be passed in, and is then not run again.
    """
    folder = spice.prepare(folder)
    if trim is None:
        trim = filter_trim_code(env, cells, folder, train)
    code = trim["code"]
    front = front_end(env, cells, folder, code, codes)
    clock = clock_path(env, cells, folder, front["clock_noise"])
    return {"filter": trim, "front": front, "threshold": thresholds(env, cells, folder, code),
            "amplifier_thermal": amplifier_thermal(env, cells, folder, code, codes),
            "clock": clock,
            "latency": latency.measure(dict(env, netlist=cells), bias_guide(folder),
                                       clock["clock_delay"], folder)}


def latency_words(parts):
    """Words from a decision at the comparator's flip-flop to the logic's counter.

    The path to the CMOS tree's outputs is measured, and the logic's word
    register and counter register add one word each.
    """
    delay = parts["latency"]["latency"]
    if not 0 < delay < math.inf:
        raise BlockError(f"the deserialiser's latency {delay!r} is not a time")
    return delay / (64 * UNIT_INTERVAL) + LOGIC_REGISTER_WORDS


def aggressor_setting(parts):
    """Aggressor setting that narrows a sub-eye most with the front end's noise clearance."""
    front = parts["front"]
    transfer = eye.measured(front["frequency"], front["response"])
    clearance = eye.q_factor(eye.TARGET_BER) * front["noise"] / abs(front["response"][0])
    time, victim, crosstalk = eye.pulses(front["termination"], transfer, front["pad_capacitance"])
    return eye.worst_setting(eye.openings(time, victim, crosstalk, taps.TAPS, clearance=clearance))


def assemble(env, parts, settle, setting):
    front, levels, clock = parts["front"], parts["threshold"], parts["clock"]
    shift, polarity, phase = setting
    return Blocks(
        corner=env["name"], unit_interval_s=UNIT_INTERVAL, taps=tuple(taps.TAPS),
        termination_ohm=front["termination"], pad_capacitance_f=front["pad_capacitance"],
        frequency_hz=tuple(float(value) for value in front["frequency"]),
        response_real=tuple(float(value) for value in front["response"].real),
        response_imag=tuple(float(value) for value in front["response"].imag),
        step_upper_v=levels["step_upper"], offset_upper_v=levels["offset_upper"],
        step_lower_v=levels["step_lower"], offset_lower_v=levels["offset_lower"],
        amplifier_gain=front["amplifier_gain"], amplifier_delay_s=front["amplifier_delay"],
        amplifier_thermal_v=parts["amplifier_thermal"],
        noise_v_rms=front["noise"], clock_jitter_s_rms=clock["clock_jitter"],
        source_jitter_s_rms=SOURCE_JITTER, clock_delay_s=clock["clock_delay"],
        data_delay_s=front["data_delay"], settle_s=settle, latency_words=latency_words(parts),
        filter_code=parts["filter"]["code"], filter_decisions=parts["filter"]["decisions"],
        aggressor_shift=shift, aggressor_polarity=polarity, aggressor_phase_ui=phase)


def measure(env, cells, folder, train, codes=BALANCED, trim=None) -> Blocks:
    """Block figures of the corner; train runs the logic's filter trim on the replica."""
    parts = measure_parts(env, cells, folder, train, codes, trim)
    settle, _ = settling(env, cells, folder)
    return assemble(env, parts, settle, aggressor_setting(parts))
