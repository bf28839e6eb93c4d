#!/usr/bin/env python3
# ===========================================================================
# link.py                  Lane bench on transistors
# ===========================================================================

import argparse
import dataclasses
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import cmos_tree, filter_trim, measure, netlist, spice  # noqa: E402
from homshift import offsets as comparator_offsets  # noqa: E402
from homshift.spice import BenchError  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))

import logic as logic_bench  # noqa: E402
from homshift import blocks as model_blocks  # noqa: E402
from homshift import model_bench, monitor, sources  # noqa: E402
from model import taps, transmitter  # noqa: E402
from model.link import Blocks, Link  # noqa: E402

# ---------------------------------------------------------------------------
# Run settings
# ---------------------------------------------------------------------------

UNIT        = 100e-12        # 10 Gb/s
STEP        = 1e-12          # output interval of the transient
MAX_STEP    = 4e-12          # largest internal time step
LANES       = 8
BITS        = 200            # bits sent in the lane run
PREAMBLE    = 2 * transmitter.PRBS_PERIOD  # bits sent ahead of them, in the channel run alone
WORDS       = 17             # 8-bit words compared at the converter outputs
FIRST_BIT   = 8              # bits whose intersymbol interference reaches back before the start
PIPELINE    = 3.5e-9          # wait from a bit's arrival at the pads to the first word sampled
MAX_LATENCY = 64             # bits searched for each lane's offset
RESET_START = 20e-12         # reset rises after the operating point, which it would saturate
RESET_AFTER = 0.7e-9         # earliest release of the divider reset
RESET_EDGE  = 20e-12
CLOCK_SWING = 0.8            # open-circuit volts peak to peak per side
CLOCK_EDGE  = 25e-12 / 0.6   # linear edge whose 20 to 80 % time is 25 ps
TX_START    = 0.2e-9
FIRST_ARRIVAL = 1e-9         # bit 0 at the pads
WORD_FIRST  = FIRST_ARRIVAL  # earliest rise of the word clock
MONITOR_BELOW = 0.15         # sampler inputs below vcc in its start values, mid-swing
WAVE_STEP   = 5e-12          # resampling step of the pad sources
PAD_SOURCE  = 50.0           # ohm behind each pad source, the channel's port impedance
IREF        = 50e-6
CODE_SOURCE = 1e3            # ohms behind each static code level
ENERGY_CORNER = "typical"    # the energy row's only corner

# Output q carries bit LANE_POSITION[q] of each group of eight, earliest first,
# as the logic's last 1:2 stage takes them. The CML 1:2 stages split even and
# odd bits first, so each position is its output's number with the three bits
# reversed.
LANE_POSITION = (0, 4, 2, 6, 1, 5, 3, 7)

LEVELS = ["lane/cml_flipflop.sp", "lane/cml_demux.sp", "lane/lane.sp"]
CHANNEL = ROOT / "channel" / "channel.sp"


# ---------------------------------------------------------------------------
# Codes and sources
# ---------------------------------------------------------------------------

def code_levels(code, vdd):
    """Static levels of sign and b6..b0 for a code."""
    magnitude = abs(code)
    bits = [(magnitude >> bit) & 1 for bit in range(6, -1, -1)]
    return [vdd if code < 0 else 0.0] + [vdd * bit for bit in bits]


def pwl(name, plus, minus, points):
    pairs = " ".join(f"{time:.4e} {value:.5f}" for time, value in points)
    return f"{name} {plus} {minus} pwl({pairs})\n"


def clock_points(delay, stop, sign, common_mode):
    """Clock with linear edges that starts at its common mode.

    The positive side crosses upward at delay plus whole periods.
    """
    high = common_mode + sign * CLOCK_SWING / 2
    low = common_mode - sign * CLOCK_SWING / 2
    crossing = delay % (2 * UNIT) + UNIT
    points = [(0.0, common_mode), (crossing, common_mode), (crossing + CLOCK_EDGE / 2, low)]
    level = low
    while crossing < stop:
        crossing += UNIT
        other = high if level == low else low
        points += [(crossing - CLOCK_EDGE / 2, level), (crossing + CLOCK_EDGE / 2, other)]
        level = other
    return points


def wave_file(wave, side, common_mode):
    """Write one pad's channel output for an XSPICE filesource and return its name.

    A PWL source sets a breakpoint at each of its points, and ngspice cuts the
    time step to a tenth of their spacing after every breakpoint, which doubled
    the lane's time points. The filesource interpolates the same points
    without breakpoints.
    """
    name = f"pad_{side}.txt"

    # The operating point sets every HBT's temperature, and the thermal time
    # constant is about 5 ns. The pads start balanced, at the stream's mean,
    # so the stages start near their average temperature rather than at one
    # level, and the stream follows from its second point on.
    lines = [f"0 {common_mode:.6f}"] + [f"{time:.5e} {common_mode + value:.6f}"
                                        for time, value in wave[f"pad_{side}"] if time > 0]
    (Path(wave["folder"]) / name).write_text("\n".join(lines) + "\n")
    return name


def held(node):
    """Whether a node belongs to the bias cell or its lines, which the operating point holds.

    With the latches and flip-flops on its lines, the bandgap's operating point
    fails under gmin and source stepping even from nodesets. Its nodes are
    held at the solution of a smaller deck through the transient's initial
    point instead, and released at time zero.
    """
    parts = node.split(".")
    return "xbias" in parts[:-1] or parts[-1] in ("ib", "idac", "vcm", "iref")


def reset_release(clock_delay):
    """Start of the divider reset's falling edge, midway between two clock crossings.

    A reset synchroniser on the chip releases reset a clock-to-Q after a clock
    edge. A release that fell on a crossing stopped the slow corner's
    transient on a time step too small.
    """
    crossing = clock_delay % (2 * UNIT) + UNIT
    crossing += math.ceil((RESET_AFTER - crossing) / UNIT) * UNIT
    return crossing + (UNIT - RESET_EDGE) / 2


def word_clock_rise(clock_delay, path_delay):
    """First rise of the word clock at or after WORD_FIRST, in a fixed phase to the 5 GHz source.

    The even flip-flops decide on the source's rising crossings (clock_delay
    plus whole periods) moved on by the clock path's delay. The word clock
    rises so that each sampler stops tracking half a decision later, in the
    middle of the held bit.
    """
    period = 2 * UNIT
    rise = clock_delay + path_delay + UNIT - monitor.SAMPLER_DELAY
    return rise + math.ceil((WORD_FIRST - rise) / period) * period


def bench_sources(env, wave, clock_delay, codes, start):
    vcc, vdd = env["vcc"], env["vdd"]
    release = reset_release(clock_delay)
    text = [
        "* supplies",
        f"vvcc vccs 0 {vcc}", "rvcc vccs vcc 0.05",
        f"vvdd vdds 0 {vdd}", "rvdd vdds vdd 0.05",
        "",
        "* reference current, from vcc through a high source impedance",
        f"iref vcc iref {IREF}", "rref vcc iref 1g",
        "",
        "* divider reset",
        f"vrst rsts 0 pwl(0 0 {RESET_START:.3e} {vdd} {release:.4e} {vdd} "
        f"{release + RESET_EDGE:.4e} 0)",
        "rrst rsts rst 1k",
        "",
        "* threshold codes",
    ]
    for prefix, code in (("u", codes["upper"]), ("l", codes["lower"])):
        names = [f"{prefix}sign"] + [f"{prefix}b{bit}" for bit in range(6, -1, -1)]
        for name, level in zip(names, code_levels(code, vdd)):
            text += [f"v{name} {name}s 0 {level}", f"r{name} {name}s {name} {CODE_SOURCE:g}"]
    text += ["", "* ladder trim code"]
    for pin, level in zip(filter_trim.code_pins().split(), filter_trim.code_bits(codes["filter"])):
        text += [f"v{pin} {pin}s 0 {vdd * level}", f"r{pin} {pin}s {pin} {CODE_SOURCE:g}"]
    out = "\n".join(text) + "\n\n* 5 GHz clock through 50 ohm at the buffer's common mode\n"
    out += pwl("vckp", "ckps", "0", clock_points(clock_delay, start["stop"], +1, start["clock_cm"]))
    out += pwl("vckn", "ckns", "0", clock_points(clock_delay, start["stop"], -1, start["clock_cm"]))
    out += "rckp ckps clkp 50\nrckn ckns clkn 50\n"

    # The chip divides its word clock from the 5 GHz clock, so the phase between
    # the two is fixed. Here that phase puts every sample mid-decision (see
    # word_clock_rise), and the monitor bench covers sixteen phases of the word.
    out += "\n* word clock, 32 periods of the 5 GHz source\n"
    out += pwl("vwk", "wks", "0", monitor.word_clock_points(start["word_rise"], vdd, start["stop"]))
    out += f"rwk wks wk {monitor.WORD_SOURCE:g}\n"
    out += "\n* logic input and wire on each monitor output\n"
    out += f"cmonu mu 0 {monitor.LOGIC_LOAD}\ncmonl ml 0 {monitor.LOGIC_LOAD}\n"
    out += "\n* channel output behind its 50 ohm port impedance, at the pads' common mode\n"
    for side in ("p", "n"):
        out += f"apad{side} %vd([pads{side} 0]) pad{side}wave\n"
        out += (f".model pad{side}wave filesource (file=\"{wave_file(wave, side, start['vcm'])}\" "
                "amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false "
                "amplstep=false)\n")
        out += f"rpad{side} pads{side} pad{side} {PAD_SOURCE:g}\n"
    out += "\n* operating-point guesses from the blocks alone, the bias cell's held\n"
    out += "".join(f".{'ic' if held(node) else 'nodeset'} v({node})={value:.5f}\n"
                   for node, value in sorted(start["nodesets"].items()) if "#" not in node)
    return out


CODE_PORTS = " ".join(["usign", "ub6", "ub5", "ub4", "ub3", "ub2", "ub1", "ub0",
                       "lsign", "lb6", "lb5", "lb4", "lb3", "lb2", "lb1", "lb0",
                       filter_trim.code_pins()])
TOPS = {
    "lane":  {"line": f"xrx padp padn clkp clkn iref rst {CODE_PORTS} "
                      "q0 q1 q2 q3 q4 q5 q6 q7 ckout wk mu ml vcc vdd 0 lane",
              "front": "xrx.xfe", "clock": "xrx", "ib": "xrx.ib",
              "ports": ["padp", "padn", "clkp", "clkn", "iref", "rst"] + CODE_PORTS.split()
              + [f"q{lane}" for lane in range(LANES)] + ["ckout", "wk", "mu", "ml", "vcc", "vdd",
                                                         "0"]},
    "lane_front": {"line": f"xrx padp padn clkp clkn iref {CODE_PORTS} "
                           "evp evn odp odn c5p c5n ib wk mu ml vcc vdd 0 lane_front",
                   "front": "xrx", "clock": None, "ib": "ib",
                   "ports": ["padp", "padn", "clkp", "clkn", "iref"] + CODE_PORTS.split()
                   + ["evp", "evn", "odp", "odn", "c5p", "c5n", "ib", "wk", "mu", "ml", "vcc",
                      "vdd", "0"]},
}


def node_names(top):
    front = TOPS[top]["front"]
    clock = TOPS[top]["clock"]
    names = {"ib": TOPS[top]["ib"], "vcm": f"{front}.vcm", "clock_cm": f"{front}.xclk.cm",
             "c5p": f"{clock}.c5p" if clock else "c5p", "c5n": f"{clock}.c5n" if clock else "c5n"}
    for net in ("tup", "tun", "tlp", "tln", "lup", "lun", "llp", "lln",
                "uep", "uen", "uop", "uon", "lep", "len", "lop", "lon"):
        names[net] = f"{front}.{net}"
    return names


def lane_deck(env, cells, wave, clock_delay, codes, start, hbts, top, analysis="tran"):
    nodes = node_names(top)
    head = ["* homshift lane", f".include {env['header']}", f".include {cells}"] + \
        [f".include {ROOT / level}" for level in LEVELS]
    probes = {nodes[net] for net in ("tup", "tun", "tlp", "tln", "lup", "lun", "llp", "lln",
                                     "uep", "uen", "uop", "uon", "lep", "len", "lop", "lon",
                                     "c5p", "c5n")} | {"padp", "padn", "wk", "mu", "ml"}
    if top == "lane":
        probes |= {"ckout"} | {f"q{lane}" for lane in range(LANES)}
    probes |= {node for pins in hbts.values() for node in (pins[0], pins[2]) if node != "0"}
    probes |= set(CODE_PORTS.split()) if top == "lane" else set()
    saves = [f"v({node})" for node in sorted(probes)] + ["i(vvcc)", "i(vvdd)"]
    saves += [collector_current(path) for path in sorted(hbts)]
    body = bench_sources(env, wave, clock_delay, codes, start)
    body += TOPS[top]["line"] + "\n"

    if analysis == "op":
        run = [f"tran {STEP:.3e} {2 * STEP:.3e}", "write lane.raw all"]
    else:
        run = [f"save {' '.join(saves[index:index + 100])}" for index in range(0, len(saves), 100)]
        run += [f"tran {STEP:.3e} {start['stop']:.4e} 0 {MAX_STEP:.3e}",
               "write lane.raw", "rusage totiter traniter tranpoints trantime"]
    # KLU cuts the lane's operating point about fourfold and its transient
    # about 1.7 times against the default solver. It needs a shunt on every
    # node, because the bias cell's compensation nodes float in DC.
    control = "\n".join([".options klu rshunt=1e12", ".control", "set num_threads=1",
                          "set filetype=binary"] + run + ["quit", ".endc", ".end"])
    return "\n".join(head) + "\n\n" + body + "\n" + control + "\n"


def start_values(env, cells, folder, codes, top):
    """Operating-point guesses for the lane from its analog blocks alone.

    The bias cell's follower, the threshold stages, the converters and the
    monitor samplers each start their operating point with a NaN in the HBT
    temperature at the first iteration, which stops the whole lane's
    operating point. Their node voltages, solved alone, guide it.
    """
    vcc, vdd = env["vcc"], env["vdd"]
    lines = ["* homshift lane start values",
             f".include {env['header']}", f".include {cells}",
             f"vvcc vcc 0 {vcc}", f"vvdd vdd 0 {vdd}",
             f"iref vcc iref {IREF}", "rref vcc iref 1g",
             "xbias iref ib idac vcm vcc 0 bias",
             filter_trim.code_sources(codes["filter"], vdd).rstrip(),
             f"xbuf vcm vcm bufp bufn {filter_trim.code_pins()} vcc 0 ib input_buffer",
             "xclk clkp clkn c5p c5n vcc 0 ib clock_buffer",
             f"vsp sp 0 {vcc}", f"vsn sn 0 {vcc - 0.3}",
             "xcon sp sn 0 q out vcc vdd 0 ib cml_to_cmos"]
    for prefix, code in (("u", codes["upper"]), ("l", codes["lower"])):
        names = [f"{prefix}sign"] + [f"{prefix}b{bit}" for bit in range(6, -1, -1)]
        lines += [f"v{name} {name} 0 {level}" for name, level in zip(names, code_levels(code, vdd))]
        lines.append(f"xts{prefix} bufp bufn t{prefix}p t{prefix}n {' '.join(names)} "
                     f"vcc vdd 0 ib idac threshold_stage")
    lines += [".control", "set num_threads=1", "op", "set filetype=binary", "write start.raw all",
              "quit", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "start")
    values = {name[2:-1]: float(vector[0]) for name, vector in
              spice.read_raw(Path(folder) / "start.raw").items() if name.startswith("v(")}
    for name in ("ib", "idac", "vcm", "clkp"):
        if name not in values:
            raise BenchError(f"the start run gave no value for {name}")

    # map each block's nodes onto its instances in the lane
    nodes = node_names(top)
    front = nodes["vcm"].rsplit(".", 1)[0]
    converters = [f"{TOPS[top]['clock']}.xcon{lane}" for lane in range(LANES)] + \
        [f"{TOPS[top]['clock']}.xconck"] if TOPS[top]["clock"] else []
    targets = {"xbias": [f"{front}.xbias"], "xbuf": [f"{front}.xbuf"],
               "xclk": [f"{front}.xclk"], "xtsu": [f"{front}.xtsu"],
               "xtsl": [f"{front}.xtsl"], "xcon": converters}
    nodesets = {nodes["ib"]: values["ib"], nodes["vcm"]: values["vcm"], "iref": values["iref"],
                f"{front}.idac": values["idac"],
                f"{front}.bufp": values["bufp"], f"{front}.bufn": values["bufn"]}
    for name, value in values.items():
        block, _, inner = name.partition(".")
        for path in targets.get(block, []) if inner else []:
            nodesets[f"{path}.{inner}"] = value
    for inner, value in sampler_start(env, cells, folder, values["ib"]).items():
        for path in (f"{front}.xmonu", f"{front}.xmonl"):
            nodesets[f"{path}.{inner}"] = value
    return {"ib": values["ib"], "vcm": values["vcm"], "clock_cm": values["clkp"],
            "nodesets": nodesets}


def sampler_start(env, cells, folder, ib):
    """Inner node voltages of a monitor sampler alone, which guide both samplers in the lane.

    Its bias line is a source at the bias cell's own value, because with the
    sampler on it the bias cell's operating point fails. Both inputs sit at
    the middle of a flip-flop's swing with the word clock low. With one input
    high, the sampler alone found no operating point from zero.
    """
    vcc, vdd = env["vcc"], env["vdd"]
    lines = ["* homshift lane start values of a monitor sampler",
             f".include {env['header']}", f".include {cells}",
             f"vvcc vcc 0 {vcc}", f"vvdd vdd 0 {vdd}", f"vib ib 0 {ib:.5f}",
             f"vmd md 0 {vcc - MONITOR_BELOW}", "vwk wk 0 0",
             "xmon md md wk q vcc vdd 0 ib monitor_sampler",
             ".control", "set num_threads=1", "op", "set filetype=binary",
             "write sampler_start.raw all", "quit", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "sampler_start")
    values = {name[7:-1]: float(vector[0]) for name, vector in
              spice.read_raw(Path(folder) / "sampler_start.raw").items()
              if name.startswith("v(xmon.") and "#" not in name}
    if not values:
        raise BenchError("the sampler's start run gave no inner node")
    return values


def front_operating_point(env, cells, wave, codes, folder):
    """Every node voltage of the front end's operating point at the given codes.

    It is the initial point of a short transient, so that the bias cell's
    nodes are held (see held).

    From its blocks' start values alone the whole lane's operating point fails
    at the fast and cold corners, where the input buffer's ladder feeds the
    threshold-stage followers. The front end alone converges, and its solution
    then guides both the clock-phase run and the whole lane.
    """
    start = start_values(env, cells, folder, codes, "lane_front")
    deck = lane_deck(env, cells, wave, 0.0, codes, dict(start, stop=0.0, word_rise=WORD_FIRST),
                     {}, "lane_front", "op")
    spice.run(deck, folder, "front_op")
    raw = Path(folder) / "front_op.raw"
    (Path(folder) / "lane.raw").rename(raw)
    values = {name[2:-1]: float(np.real(vector[0])) for name, vector in spice.read_raw(raw).items()
              if name.startswith("v(")}
    for name in ("padp", "xrx.bufp", "xrx.tup", "c5p", "evp"):
        if name not in values:
            raise BenchError(f"the front end's operating point gave no value for {name}")
    return values


FRONT_PORTS = {"evp", "evn", "odp", "odn", "c5p", "c5n", "ib"}
BACK_PORTS = ["evp", "evn", "odp", "odn", "c5p", "c5n", "ib", "rst"] + \
    [f"q{lane}" for lane in range(LANES)] + ["ckout", "vcc", "vdd", "vss"]


def back_operating_point(env, cells, guesses, folder):
    """Node voltages of the lane behind its front end, under their names in the whole lane.

    The CML 1:2 stages and the converters run alone, their inputs, clock and
    bias line held by sources at the front end's solution in guesses, and the
    reset low. Without their guesses the whole lane's operating point,
    samplers in, failed under gmin and source stepping.
    """
    text = (ROOT / "lane" / "lane.sp").read_text()
    stages = [line for name, line in netlist.instance_lines(text, "lane").items() if name != "xfe"]
    vcc, vdd = env["vcc"], env["vdd"]
    held = {"evp": "xrx.evp", "evn": "xrx.evn", "odp": "xrx.odp", "odn": "xrx.odn",
            "c5p": "xrx.c5p", "c5n": "xrx.c5n", "ib": "xrx.ib"}
    for name in held.values():
        if name not in guesses:
            raise BenchError(f"the front end's operating point gave no value for {name}")
    lines = ["* homshift lane behind its front end", f".include {env['header']}",
             f".include {cells}"] + [f".include {ROOT / level}" for level in LEVELS
                                     if level != "lane/lane.sp"]
    lines += [f".subckt lane_back {' '.join(BACK_PORTS)}"] + stages + [".ends lane_back"]
    lines += [f"vvcc vcc 0 {vcc}", f"vvdd vdd 0 {vdd}", "vrst rst 0 0"]
    lines += [f"v{port} {port} 0 {guesses[name]:.5f}" for port, name in held.items()]
    lines.append(f"xrx {' '.join(BACK_PORTS[:-1])} 0 lane_back")
    lines += [f".nodeset v({node})={value:.5f}" for node, value in sorted(guesses.items())
              if node.startswith("xrx.xcon")]
    lines += [".options klu rshunt=1e12", ".control", "set num_threads=1", "op",
              "set filetype=binary", "write back_op.raw all", "quit", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "back_op")
    values = {name[2:-1]: float(np.real(vector[0])) for name, vector in
              spice.read_raw(Path(folder) / "back_op.raw").items()
              if name.startswith("v(xrx.") and "#" not in name}
    if not values:
        raise BenchError("the operating point behind the front end gave no inner node")
    return values


def lane_nodesets(front):
    """The front end's node voltages under their names in the whole lane.

    Inside the lane the front end is instance xfe of xrx, and the nets that
    leave it are the lane's own inner nets. Sources, pads, clock and code pins
    keep their names.
    """
    named = {}
    for name, value in front.items():
        if name.startswith("xrx."):
            named["xrx.xfe." + name[4:]] = value
        elif name in FRONT_PORTS:
            named["xrx." + name] = value
        else:
            named[name] = value
    return named


# ---------------------------------------------------------------------------
# Transmitted data
# ---------------------------------------------------------------------------

def transmission(seed, bits, folder, blocks):
    """Channel output, decoded bits, duobinary symbols and pad sampling times of a run.

    Both transmitters and the channel run first, with no common mode, into
    a far end loaded by the pads as the block runs measure them (half the
    termination beside the pad capacitance, each side). They send PREAMBLE
    bits ahead of the lane's own, because the channel's tail holds a symbol
    for hundreds of UI, and a stream begun from a held level leaves the pads
    20 mV off at bit 8 and 5 mV off at bit 160 while that level dies away.
    The lane deck then drives each pad behind 50 ohm from v + 50 i of that
    load, which gives the loaded voltage again, from the bit after the
    preamble on, moved earlier so that bit arrives at FIRST_ARRIVAL.

    The channel's output is not 50 ohm below about 300 MHz (53 ohm at DC,
    S22 up to -22 dB), where the PRBS7's low harmonics lie, so its
    open-circuit voltage behind 50 ohm put a pattern-dependent error on pads
    whose termination is far from 100 ohm (0.6 mV rms at slow, seed 1, in a
    passive copy of the decks outside CI). The pad points are 5 ps apart,
    because the load's current carries the edges' high frequencies and the
    file source interpolates linearly.
    """
    fit = transmitter.fixed_fit(taps.TAPS)
    count = PREAMBLE + bits
    sent, times = transmitter.sent_bits(seed, count, TX_START, fit.cursor_time)
    shift = times[PREAMBLE] - FIRST_ARRIVAL
    stop = times[-1] + 4e-9
    deck = "\n".join([
        "* homshift lane channel",
        f".include {CHANNEL}",
        sources.lane_sources(seed, count, fit.taps, TX_START, ("txp", "txn"),
                                 ("agp", "agn"), common_mode=0.0),
        "xchp txp farp agp aop 0 channel", "xchn txn farn agn aon 0 channel",
        pad_loads(blocks), "raop aop 0 50", "raon aon 0 50",
        ".options klu",
        ".control", "set num_threads=1", "set filetype=binary",
        "save v(farp) v(farn) i(vloadp) i(vloadn)",
        f"tran {STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
        "write channel.raw", "quit", ".endc", ".end", ""])
    spice.run(deck, folder, "channel")
    vectors = spice.read_raw(Path(folder) / "channel.raw")
    grid = np.arange(shift, stop, WAVE_STEP)
    wave = {f"pad_{side}": list(zip(grid - shift, np.interp(
                grid, vectors["time"],
                vectors[f"v(far{side})"] + PAD_SOURCE * vectors[f"i(vload{side})"])))
            for side in ("p", "n")}

    victim, _ = transmitter.lane_bits(seed, count)
    coded = transmitter.precode(victim)
    symbols = coded + np.concatenate([[0], coded[:-1]])
    wave.update(sent=np.asarray(sent[PREAMBLE:], dtype=np.uint8),
                times=np.asarray(times[PREAMBLE:]) - shift, symbols=symbols[PREAMBLE:], fit=fit,
                folder=folder)
    return wave


def pad_loads(blocks):
    """Each pad as the block runs measure it: half the termination beside its capacitance."""
    half = blocks.termination_ohm / 2
    return "\n".join(f"vload{side} far{side} load{side} 0\n"
                     f"rload{side} load{side} 0 {half:.4f}\n"
                     f"cload{side} load{side} 0 {blocks.pad_capacitance_f:.4e}"
                     for side in ("p", "n"))


# ---------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------

def hbt_terminals(cells, top):
    library = netlist.read([cells] + [ROOT / level for level in LEVELS])
    found = netlist.devices(library, top, "xrx", TOPS[top]["ports"], "npn13g2")
    if not found:
        raise BenchError(f"the {top} holds no npn13G2")
    return found


def hbt_units(cells, top):
    """Emitter units (Nx) of every npn13G2 of the top, by the paths of hbt_terminals."""
    library = netlist.read([cells] + [ROOT / level for level in LEVELS])
    return netlist.units(library, top, "xrx", "npn13g2", "nx")


def collector_current(path):
    """Save name of an npn13G2's collector current; the raw file holds it as i(name).

    The kit's npn13G2 subcircuit holds its VBIC device as qnpn13g2, so the
    device of an instance path sits at q.path.qnpn13g2.
    """
    return f"@q.{path}.qnpn13g2[ic]"


vector = spice.finite_vector


def pin_levels(vectors, pins, vdd):
    """Logic levels of code pins, each held through the whole run."""
    levels = []
    for pin in pins:
        values = vector(vectors, f"v({pin})")
        high, low = values.max() > vdd / 2, values.min() > vdd / 2
        if high != low:
            raise BenchError(f"code pin {pin} changed during the run")
        levels.append(int(high))
    return levels


def applied_code(vectors, prefix, vdd):
    """Code on one comparator's sign and b6..b0 pins, read from the run."""
    pins = [f"{prefix}sign"] + [f"{prefix}b{bit}" for bit in range(6, -1, -1)]
    levels = pin_levels(vectors, pins, vdd)
    magnitude = int("".join(str(level) for level in levels[1:]), 2)
    return -magnitude if levels[0] else magnitude


def applied_filter_code(vectors, vdd):
    """Ladder code on f4..f0, read from the run."""
    levels = pin_levels(vectors, filter_trim.code_pins().split(), vdd)
    return int("".join(str(level) for level in levels), 2)


def differential(vectors, first, second):
    return vector(vectors, f"v({first})") - vector(vectors, f"v({second})")


def crossing_times(time, signal, start):
    late = time > start
    return np.concatenate([measure.crossings(time[late], signal[late], 0.0, edge)
                           for edge in (1, -1)])


def eye_centres(vectors, nodes, wave):
    """Best decision time of symbol FIRST_BIT at each comparator's latch input.

    It is the middle of the longest run of sampling times, 2 ps apart, whose
    decisions match the symbols sent. Crossings give no centre here, because
    each shifted sub-eye crosses zero away from the symbol boundary.
    """
    time = vector(vectors, "time")
    symbols = wave["symbols"][FIRST_BIT:]
    keep = wave["times"][FIRST_BIT:] + 1e-9 < time[-1]
    centres = []
    for (a, b), level in ((("lup", "lun"), 2), (("llp", "lln"), 1)):
        signal = differential(vectors, nodes[a], nodes[b])
        first, _ = measure.symbol_alignment(time, signal, symbols[keep], wave["times"][FIRST_BIT],
                                            UNIT, level, 250, steps=50)
        centres.append(first)
    return centres


def clock_offsets(vectors, nodes, centres, start):
    """Offset of the latch clock from each comparator's eye centre at its latch input, in UI."""
    time = vector(vectors, "time")
    clock = crossing_times(time, differential(vectors, nodes["c5p"], nodes["c5n"]), start)
    phase = measure.phase(clock, UNIT)
    return [measure.wrap(phase - centre, UNIT) / UNIT for centre in centres]


def sub_eyes(vectors, nodes, wave):
    """Upper and lower sub-eyes at the limiting-amplifier inputs.

    Each is aligned on its waveform's correlation with the symbols, because its
    threshold may lie outside the sub-eye, and gives its height, centre, best
    phase and the time of symbol FIRST_BIT.
    """
    time = vector(vectors, "time")
    symbols = wave["symbols"][FIRST_BIT:]
    first_guess = wave["times"][FIRST_BIT]
    keep = wave["times"][FIRST_BIT:] + 2e-9 < time[-1]
    eyes = {}
    for name, (a, b), upper in (("upper", ("tup", "tun"), True), ("lower", ("tlp", "tln"), False)):
        signal = differential(vectors, nodes[a], nodes[b])
        first, _ = measure.level_alignment(time, signal, symbols[keep], first_guess, UNIT, 80)
        eyes[name] = dict(measure.sub_eye_levels(time, signal, symbols[keep], first, UNIT, upper),
                          first=first)
    return eyes


def decisions(vectors, nodes, wave, start, latch_centres, input_eyes):
    """Where each comparator's wrong decisions arise, from its flip-flops back.

    Every latch-clock edge after start is matched to the symbol whose eye centre
    at the latch input lies nearest. A flip-flop output read one UI after its edge
    that differs from the symbol is a wrong decision. It is put down to the
    threshold where the limiting-amplifier input is on the wrong side even at
    its own eye centre, to the sampling phase where only the latch input at the
    clock edge is, and to the latch where the latch input was right.
    latch_centres and input_eyes are eye_centres and sub_eyes of the same run.
    Returns counts per comparator and the indices of the wrong symbols.
    """
    time = vector(vectors, "time")
    clock = differential(vectors, nodes["c5p"], nodes["c5n"])
    symbols = wave["symbols"]
    result = {}
    for index, (name, latch_in, amp_in, level, outputs) in enumerate((
            ("upper", ("lup", "lun"), ("tup", "tun"), 2, {1: ("uep", "uen"), -1: ("uop", "uon")}),
            ("lower", ("llp", "lln"), ("tlp", "tln"), 1, {1: ("lep", "len"), -1: ("lop", "lon")}))):
        at_latch = differential(vectors, *[nodes[net] for net in latch_in])
        at_amp = differential(vectors, *[nodes[net] for net in amp_in])
        centre = latch_centres[index]
        amp_centre = input_eyes[name]["first"] + input_eyes[name]["phase"]
        counts = {"threshold": 0, "phase": 0, "latch": 0, "decisions": 0}
        wrong = []
        for edge, pair in outputs.items():
            output = differential(vectors, *[nodes[net] for net in pair])
            for crossing in measure.crossings(time, clock, 0.0, edge):
                symbol = FIRST_BIT + int(round((crossing - centre) / UNIT))
                if crossing < start or symbol >= symbols.size or crossing + UNIT > time[-1]:
                    continue
                wanted = symbols[symbol] >= level
                counts["decisions"] += 1
                if (np.interp(crossing + UNIT, time, output) > 0) == wanted:
                    continue
                wrong.append(symbol)
                amp_at_centre = np.interp(amp_centre + (symbol - FIRST_BIT) * UNIT, time, at_amp)
                if (amp_at_centre > 0) != wanted:
                    counts["threshold"] += 1
                elif (np.interp(crossing, time, at_latch) > 0) != wanted:
                    counts["phase"] += 1
                else:
                    counts["latch"] += 1
        result[name] = dict(counts, wrong=sorted(wrong))
    return result


def monitor_samples(vectors, nodes, vdd):
    """Each monitor sample beside the bit that its flip-flop held at that instant, with counts.

    Each sampler reads its comparator's even flip-flop. A sample within the
    ambiguity window of a crossing of the held output is listed but not
    compared.
    """
    time = vector(vectors, "time")
    clock = vector(vectors, "v(wk)")
    found = {}
    for name, output, (plus, minus) in (("upper", "mu", ("uep", "uen")),
                                        ("lower", "ml", ("lep", "len"))):
        held = differential(vectors, nodes[plus], nodes[minus])
        decided = monitor.sampler_decisions(time, clock, vector(vectors, f"v({output})"), vdd)
        bits, ambiguous = monitor.held_bits(time, held, [item["instant"] for item in decided])
        samples = [dict(item, held_bit=int(bit), ambiguous=bool(unclear))
                   for item, bit, unclear in zip(decided, bits, ambiguous)]
        found[name] = dict(monitor.compare(time, held, decided), samples=samples)
    return found


def figures(vectors, wave, env, hbts, units, nodes, start_time):
    """Every figure of the lane run; a missing vector or one that is not finite stops it."""
    time = vector(vectors, "time")
    terminals = {node for pins in hbts.values() for node in (pins[0], pins[2]) if node != "0"}
    currents = {path: f"i({collector_current(path)})" for path in hbts}
    for name in ([f"v(q{lane})" for lane in range(LANES)]
                 + ["v(ckout)", "v(wk)", "v(mu)", "v(ml)", "i(vvcc)", "i(vvdd)"]
                 + [f"v({node})" for node in sorted(terminals)] + sorted(currents.values())):
        vector(vectors, name)

    # bits at the converter outputs
    outputs = [vector(vectors, f"v(q{lane})") for lane in range(LANES)]
    received = measure.words(time, outputs, vector(vectors, "v(ckout)"), env["vdd"],
                             start_time + PIPELINE)
    if received.shape[1] < WORDS:
        raise BenchError(f"only {received.shape[1]} words reached the outputs, not {WORDS}")
    comparison = measure.compare(received[:, :WORDS], wave["sent"], MAX_LATENCY, FIRST_BIT,
                                 order=LANE_POSITION)

    eyes = sub_eyes(vectors, nodes, wave)
    centres = eye_centres(vectors, nodes, wave)
    offsets = clock_offsets(vectors, nodes, centres, start_time)
    decided = decisions(vectors, nodes, wave, start_time, centres, eyes)
    sampled = monitor_samples(vectors, nodes, env["vdd"])

    # HBT stress and supply power
    pairs = {name: (f"v({pins[0]})", f"v({pins[2]})" if pins[2] != "0" else "0")
             for name, pins in hbts.items()}
    vce, device = measure.largest_difference(vectors, pairs, 0.0)
    current, carrier = measure.largest_current_per_unit(vectors, currents, units, 0.0)
    power = (measure.average_power(time, vector(vectors, "i(vvcc)"), env["vcc"], start_time,
                                   time[-1])
             + measure.average_power(time, vector(vectors, "i(vvdd)"), env["vdd"], start_time,
                                     time[-1]))
    return {
        "errors": comparison["errors"], "bits": comparison["bits"],
        "lane_order": comparison["offsets"], "consistent": comparison["consistent"],
        "in_order": comparison["in_order"], "eyes": eyes, "clock_offsets_ui": offsets,
        "decisions": decided, "monitor": sampled, "vce_max_v": vce, "vce_device": device,
        "power_w": power,
        "ic_max_a_per_unit": current, "ic_device": carrier,
        "codes": {"upper": applied_code(vectors, "u", env["vdd"]),
                  "lower": applied_code(vectors, "l", env["vdd"]),
                  "filter": applied_filter_code(vectors, env["vdd"])},
    }


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def simulate(env, cells, wave, clock_delay, codes, start, hbts, folder, name, top):
    deck = lane_deck(env, cells, wave, clock_delay, codes, start, hbts, top)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    raw = Path(folder) / f"{name}.raw"
    (Path(folder) / "lane.raw").rename(raw)
    return spice.read_raw(raw), cpu


def aggressor_polarity(seed, bits=2 * transmitter.PRBS_PERIOD):
    """Sign of the aggressor's precoded symbols against the victim's, shifted.

    Both lanes send the same PRBS7, the aggressor shift bits ahead, and each is
    precoded from zero, so the aggressor's symbols are the victim's shifted,
    either as they are or inverted.
    """
    chosen = transmitter.setting(seed)
    victim, aggressor = transmitter.lane_bits(seed, bits + chosen.aggressor_shift)
    shifted = transmitter.precode(victim)[chosen.aggressor_shift:]
    coded = transmitter.precode(aggressor)[:shifted.size]
    if np.array_equal(coded, shifted):
        return 1
    if np.array_equal(coded, 1 - shifted):
        return -1
    raise BenchError("the aggressor's symbols are not the victim's, shifted")


def lane_blocks(blocks, seed):
    """The block figures with the lane run's own victim and its aggressor's shift, polarity and phase.

    The victim's start state sets whether its precoded period is that of
    state 0x7F or its inverse, and an inverse swaps the two sub-eyes.
    """
    chosen = transmitter.setting(seed)
    return dataclasses.replace(
        blocks, aggressor_shift=(-chosen.aggressor_shift) % transmitter.PRBS_PERIOD,
        aggressor_polarity=aggressor_polarity(seed), aggressor_phase_ui=chosen.aggressor_phase,
        victim_state=chosen.state)


def source_offset(link, blocks, fit, codes):
    """Clock source's crossing after a bit's cursor time at the pads, in seconds.

    It is the model's eye middle behind the front end at the given codes,
    moved on by the amplifier's delay to the latch input and back by the
    clock path's delay from the source to the latch, measured from the same
    symbol's cursor time at the pads.
    """
    return link.eye_middle(codes) + blocks.amplifier_delay_s - blocks.clock_delay_s \
        - fit.cursor_time


TRAINING_FLAGS = ("done", "fail", "rail_upper", "rail_lower", "timeout_bracket",
                  "timeout_centre", "filter_rail", "filter_timeout")


def trained_codes(blocks, folder, seed):
    """Codes that the logic trains on the model of this corner's blocks.

    The model's front end was measured at blocks.filter_code, so a training
    that trims the ladder to another code stops the bench.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "blocks.json"
    path.write_text(blocks.to_json() + "\n")
    result = logic_bench.train(path, folder / "training", seed)
    if not result["done"] or result["fail"]:
        flags = ", ".join(f"{flag} {int(result[flag])}" for flag in TRAINING_FLAGS)
        raise BenchError(f"training on the model ended with {flags}, so the lane has no codes")
    if result["filter_code"] != blocks.filter_code:
        raise BenchError(f"training trimmed the ladder to code {result['filter_code']}, but the "
                         f"model's front end was measured at {blocks.filter_code}")
    return {"upper": result["code_upper"], "lower": result["code_lower"],
            "filter": result["filter_code"]}, result


def lane(env, cells, folder):
    seed = int(env["seed"])
    folder = Path(folder)
    blocks = model_blocks.measure(env, cells, folder / "blocks", logic_bench.train_filter)
    wave = transmission(seed, BITS, folder, blocks)
    arrival = wave["times"][FIRST_BIT]

    # The logic trains both codes on the model built from this corner's block
    # runs, with the aggressor at the lane run's own shift, polarity and phase,
    # as a lane in the field trains with its neighbour running. The lane runs
    # on those codes, and the clock source's phase is the model's eye middle
    # at them less the clock path's delay.
    own = lane_blocks(blocks, seed)
    trained, training = trained_codes(own, folder, seed)
    model = Link(own)
    codes = dict(trained)
    offset = source_offset(model, blocks, wave["fit"], codes)
    clock_delay = (arrival + offset) % (2 * UNIT)
    word_rise = word_clock_rise(clock_delay, blocks.clock_delay_s)

    # The whole lane's operating point starts from the front end's own and from the
    # stages behind it, each solved alone.
    front = front_operating_point(env, cells, wave, codes, folder)
    hbts = hbt_terminals(cells, "lane")
    units = hbt_units(cells, "lane")
    start = start_values(env, cells, folder, codes, "lane")
    start["nodesets"].update(lane_nodesets(front))
    start["nodesets"].update(back_operating_point(env, cells, start["nodesets"], folder))
    stop = arrival + PIPELINE + (WORDS + 1.5) * LANES * UNIT
    vectors, cpu = simulate(env, cells, wave, clock_delay, codes,
                            dict(start, stop=stop, word_rise=word_rise), hbts, folder, "lane",
                            "lane")
    result = figures(vectors, wave, env, hbts, units, node_names("lane"), arrival)
    used = result["codes"]

    # model against transistors at the same corner, victim and aggressor, each
    # sub-eye at its own best phase in both
    eyes = result["eyes"]
    predicted = model.sub_eye_heights()
    agreement = measure.agreement_pct(predicted, {name: eyes[name]["height"] for name in eyes})

    # The energy row is judged at typical alone, so the tree's own run for its
    # 1.2 V power is made there alone. That run holds the ten converters
    # again, so their 1.2 V share is counted twice and the energy errs high.
    energy = None
    if env["name"] == ENERGY_CORNER:
        tree_vdd_mw, _ = cmos_tree.tree_power(env, folder)
        energy = measure.energy_per_bit_pj([result["power_w"], tree_vdd_mw * 1e-3], UNIT)
    decided = result["decisions"]
    write_decisions(folder / "decisions.txt", decided)

    checked = {"agreement": agreement, "largest VCE": result["vce_max_v"],
               "largest collector current": result["ic_max_a_per_unit"],
               "lane power": result["power_w"]}
    if energy is not None:
        checked.update({"tree power": tree_vdd_mw, "energy": energy})
    for index, name in enumerate(("upper", "lower")):
        checked.update({f"model's {name} sub-eye": predicted[name],
                        f"{name} sub-eye": eyes[name]["height"],
                        f"{name} sub-eye centre": eyes[name]["centre"],
                        f"{name} clock offset": result["clock_offsets_ui"][index]})
    finite(checked)

    print(f"trained_code_upper = {trained['upper']}")
    print(f"trained_code_lower = {trained['lower']}")
    print(f"model_centre_upper = {training['centre_upper']:.2f}")
    print(f"model_centre_lower = {training['centre_lower']:.2f}")
    print(f"trained_filter_code = {trained['filter']}")
    print(f"code_upper = {used['upper']}")
    print(f"code_lower = {used['lower']}")
    print(f"filter_code = {used['filter']}")
    print(f"codes_as_trained = {int(used == trained)}")
    print(f"training_us = {training['training_us']:.2f}")
    print_skip(training)
    print(f"latency_words = {blocks.latency_words:.4f}")
    print(f"source_offset_ps = {offset * 1e12:.2f}")
    print(f"clock_phase_ps = {clock_delay * 1e12:.2f}")
    print(f"lane_order_consistent = {int(result['consistent'])}")
    print(f"lane_order_as_logic = {int(result['in_order'])}")
    base = min(result["lane_order"])
    print("lane_position = " + "".join(str(offset - base) for offset in result["lane_order"]))
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    for name in ("upper", "lower"):
        for cause in ("threshold", "phase", "latch"):
            print(f"{name}_errors_{cause} = {decided[name][cause]}")
        print(f"{name}_decisions = {decided[name]['decisions']}")
    print_monitor(result["monitor"])
    print(f"subeye_mv = {measure.smaller_sub_eye(eyes) * 1e3:.2f}")
    for name in ("upper", "lower"):
        print(f"subeye_{name}_mv = {eyes[name]['height'] * 1e3:.2f}")
        print(f"model_subeye_{name}_mv = {predicted[name] * 1e3:.2f}")
        print(f"centre_{name}_mv = {eyes[name]['centre'] * 1e3:.2f}")
    print(f"agreement_pct = {agreement:.2f}")
    print(f"clock_offset_upper_ui = {result['clock_offsets_ui'][0]:.4f}")
    print(f"clock_offset_lower_ui = {result['clock_offsets_ui'][1]:.4f}")
    print(f"clock_offset_ui = {measure.worst(result['clock_offsets_ui']):.4f}")
    print(f"vce_max_v = {result['vce_max_v']:.4f}")
    print(f"# largest VCE in {result['vce_device']}, largest collector current per emitter "
          f"unit in {result['ic_device']} (Nx = {units[result['ic_device']]:g})")
    print(f"ic_max_ma_per_unit = {result['ic_max_a_per_unit'] * 1e3:.4f}")
    print(f"lane_power_mw = {result['power_w'] * 1e3:.2f}")
    if energy is not None:
        print(f"tree_vdd_power_mw = {tree_vdd_mw:.2f}")
        print(f"energy_pj_per_bit = {energy:.2f}")
    print(f"cpu_s_per_bit = {cpu / (stop / UNIT):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return result


def print_monitor(sampled):
    """Every monitor sample with the held bit at its instant, then the counts of both samplers."""
    for name in ("upper", "lower"):
        for item in sampled[name]["samples"]:
            notes = [note for note, present in (("ambiguous", item["ambiguous"]),
                                                ("unresolved", not item["resolved"]),
                                                ("not held", not item["held"])) if present]
            print(f"# monitor {name} sample at {item['instant'] * 1e9:.4f} ns reads {item['bit']}, "
                  f"flip-flop held {item['held_bit']}" + "".join(f", {note}" for note in notes))
        print(f"monitor_{name}_differing = {sampled[name]['differing']}")
        print(f"monitor_{name}_samples = {sampled[name]['decisions']}")
    for key, label in (("differing", "differing"), ("decisions", "samples"),
                       ("ambiguous", "ambiguous")):
        print(f"monitor_{label} = {sum(sampled[name][key] for name in ('upper', 'lower'))}")


def model(env, cells, folder):
    """The model's figures at this corner, then the logic trained on that model.

    The logic trains once with the aggressor at the setting that narrows a
    sub-eye most, which sets the model's rows, and once at the lane run's own
    setting, which gives the codes that the lane runs on.
    """
    folder = Path(folder)
    seed = int(env["seed"])
    model_bench.run(env, cells, folder, logic_bench.train_filter)
    worst = Blocks.from_json((folder / "blocks.json").read_text())
    training = logic_bench.train(folder / "blocks.json", folder / "training", seed)

    print_training(training)
    print_skip(training)

    # at the lane run's own aggressor setting
    own = lane_blocks(worst, seed)
    path = folder / "lane_blocks.json"
    path.write_text(own.to_json() + "\n")
    centres = Link(own).centre_codes()
    print(f"# aggressor of the lane run: shift, polarity, phase = ({own.aggressor_shift}, "
          f"{own.aggressor_polarity}, {own.aggressor_phase_ui:.2f})")
    print(f"lane_centre_code_upper = {centres['upper']:.4f}")
    print(f"lane_centre_code_lower = {centres['lower']:.4f}")
    print_training(logic_bench.train(path, folder / "lane_training", seed), "lane_")


def residual_thresholds(blocks, codes):
    """Distance of each comparator's threshold at its code from its sub-eye centre, pads referred.

    The centre is midway between the sub-eye's nearest levels at the model's
    sampling instant, aggressor on.
    """
    levels = Link(blocks).sub_eye_levels()
    residuals = {}
    for side, code in codes.items():
        top, bottom = levels[side]
        residuals[side] = abs(float(blocks.threshold(side, code)) - (top + bottom) / 2)
    return residuals


def mismatch(env, cells, folder):
    """One mismatch sample: raw offsets at code zero, then the codes trained on them.

    The block runs of this sample carry its mismatch in the buffer and both
    threshold stages, and the offset run adds what the limiting amplifiers
    and the flip-flops' master latches add, referred to the pads. The model
    carries the sum, the logic trains on it, and the residual is the trained
    threshold's distance from the sub-eye centre at the model's instant.
    """
    start = model_bench.cpu_seconds()
    folder = Path(folder)
    seed = int(env["seed"])
    trim = model_blocks.filter_trim_code(env, cells, spice.prepare(folder / "blocks"),
                                         logic_bench.train_filter)
    paths = comparator_offsets.measure(env, cells, folder / "offsets", trim["code"])

    # The block runs that switch the limiting amplifiers need them at balance,
    # so each stage sits at the code nearest its own offset's.
    codes = comparator_offsets.balance_codes(paths)
    measured = model_blocks.measure(env, cells, folder / "blocks", logic_bench.train_filter,
                                    (codes["upper"], codes["lower"]), trim)
    carried = dataclasses.replace(measured, **{
        f"offset_{side}_v": getattr(measured, f"offset_{side}_v")
        + paths[side]["latch"] - paths[side]["stage"] for side in paths})
    path = folder / "blocks.json"
    path.write_text(carried.to_json() + "\n")
    training = logic_bench.train(path, folder / "training", seed)
    print_training(training)
    if not training["done"] or training["fail"]:
        raise BenchError("training on this sample's model failed, so it has no trained codes")

    residuals = residual_thresholds(carried, {side: training[f"code_{side}"] for side in paths})
    for side in ("upper", "lower"):
        for stage, value in paths[side].items():
            print(f"offset_{side}_{stage}_mv = {value * 1e3:.3f}")
        print(f"raw_offset_{side}_mv = {paths[side]['latch'] * 1e3:.3f}")
        print(f"step_{side}_mv = {getattr(carried, f'step_{side}_v') * 1e3:.4f}")
        print(f"residual_{side}_mv = {residuals[side] * 1e3:.3f}")
    print(f"balance_code_upper = {codes['upper']}")
    print(f"balance_code_lower = {codes['lower']}")
    raw = max((paths[side]["latch"] for side in paths), key=abs)
    print(f"raw_offset_mv = {abs(raw) * 1e3:.3f}")
    print(f"residual_mv = {max(residuals.values()) * 1e3:.3f}")
    print(f"cpu_s = {model_bench.cpu_seconds() - start:.1f}")


def print_training(training, prefix=""):
    """Flags, codes and figures of one training, each name behind prefix.

    A training that fails prints its flags and no figure, so its rows fail as
    unmeasured while the model's own figures still count.
    """
    for flag in TRAINING_FLAGS:
        print(f"{prefix}training_{flag} = {int(training[flag])}")
    if training["done"] and not training["fail"]:
        print(f"{prefix}code_upper = {training['code_upper']}")
        print(f"{prefix}code_lower = {training['code_lower']}")
        print(f"{prefix}trained_filter_code = {training['filter_code']}")
        print(f"{prefix}training_words = {training['training_words']}")
        print(f"{prefix}training_us = {training['training_us']:.2f}")
        print(f"{prefix}upper_density_pct = {training['upper_density_pct']:.2f}")
        print(f"{prefix}lower_density_pct = {training['lower_density_pct']:.2f}")
        print(f"{prefix}window_errors = {training['window_errors']}")


def print_skip(training):
    """The RTL's skip, the skip that this corner's settling and latency need, and the spare."""
    for name in ("skip_words", "skip_needed_words", "skip_spare_words"):
        print(f"{name} = {training[name]}")


def finite(named):
    """Stops the bench on the first figure that is not a finite number."""
    for name, value in named.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise BenchError(f"the {name} is {value!r}, not a finite number")


def write_decisions(path, decided):
    """The wrong symbols of each comparator, for reading after a run."""
    lines = [f"{name}: " + (" ".join(str(symbol) for symbol in found["wrong"]) or "none")
             for name, found in decided.items()]
    Path(path).write_text("wrong symbols at the comparators' flip-flops\n" + "\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="homshift lane bench")
    parser.add_argument("bench", choices=["lane", "model", "mismatch"])
    options = parser.parse_args()
    env = spice.corner()
    if options.bench == "model":
        model(env, env["netlist"], env["dir"])
    elif options.bench == "mismatch":
        mismatch(env, env["netlist"], env["dir"])
    else:
        lane(env, env["netlist"], env["dir"])


if __name__ == "__main__":
    spice.main(main)
