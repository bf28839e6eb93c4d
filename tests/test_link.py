# ===========================================================================
# test_link.py             Tests of the lane bench's own calculations
# ===========================================================================

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import link  # noqa: E402
from homshift import measure, monitor, netlist  # noqa: E402
from homshift.spice import BenchError  # noqa: E402
from model.link import Blocks, Link  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_code_levels_sign_and_magnitude():
    assert link.code_levels(38, 1.2) == [0.0, 0.0, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0]
    assert link.code_levels(-38, 1.2) == [1.2, 0.0, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0]
    assert link.code_levels(1, 1.0)[-1] == 1.0 and link.code_levels(64, 1.0)[1] == 1.0


def test_clock_points_cross_at_the_delay_each_period():
    points = link.clock_points(30e-12, 2e-9, +1, 2.0)
    time, value = np.array(points).T
    rising = measure.crossings(time, value, 2.0, +1)
    falling = measure.crossings(time, value, 2.0, -1)
    assert np.allclose(rising[:3], [230e-12, 430e-12, 630e-12], atol=1e-15)
    assert np.allclose(falling[:3], [330e-12, 530e-12, 730e-12], atol=1e-15)
    assert value[0] == 2.0 and value.max() == pytest.approx(2.4)


def test_clock_points_negative_side_is_the_complement():
    plus = np.array(link.clock_points(30e-12, 1e-9, +1, 2.0))
    minus = np.array(link.clock_points(30e-12, 1e-9, -1, 2.0))
    assert np.allclose(plus[:, 0], minus[:, 0])
    assert np.allclose(plus[:, 1] + minus[:, 1], 4.0)


# ---------------------------------------------------------------------------
# Model settings handed to the lane
# ---------------------------------------------------------------------------

def test_aggressor_polarity_matches_the_shifted_symbols():
    for seed in (1, 2, 3, 7):
        sign = link.aggressor_polarity(seed)
        chosen = link.transmitter.setting(seed)
        victim, aggressor = link.transmitter.lane_bits(seed, 300)
        shifted = link.transmitter.precode(victim)[chosen.aggressor_shift:]
        coded = link.transmitter.precode(aggressor)[:shifted.size]
        assert np.array_equal(coded, shifted if sign > 0 else 1 - shifted)


def test_lane_blocks_carry_the_lane_runs_aggressor():
    sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
    from make_model_blocks import two_pole_blocks
    plain = two_pole_blocks()
    for seed in (1, 2):
        chosen = link.transmitter.setting(seed)
        moved = link.lane_blocks(plain, seed)
        assert moved.aggressor_shift == (127 - chosen.aggressor_shift) % 127
        assert moved.aggressor_polarity == link.aggressor_polarity(seed)
        assert moved.aggressor_phase_ui == chosen.aggressor_phase
        assert moved.step_upper_v == plain.step_upper_v and moved.taps == plain.taps


def test_aggressor_polarity_refuses_unrelated_streams(monkeypatch):
    def scrambled(seed, count):
        return np.zeros(count, dtype=np.uint8), np.arange(count, dtype=np.uint8) % 3 == 0
    monkeypatch.setattr(link.transmitter, "lane_bits", scrambled)
    with pytest.raises(BenchError):
        link.aggressor_polarity(1)


class Stand:
    def __init__(self, **values):
        self.__dict__.update(values)


def test_source_offset_known_answer_and_signs():
    fit = Stand(cursor_time=300e-12)
    codes = {"upper": 24, "lower": -26}
    link_model = Stand(eye_middle=lambda chosen: 340e-12 if chosen == codes else None)
    blocks = Stand(amplifier_delay_s=25e-12, clock_delay_s=18e-12)
    assert link.source_offset(link_model, blocks, fit, codes) == pytest.approx(47e-12)
    # a longer clock path moves the source earlier, a longer data path later
    later_clock = Stand(amplifier_delay_s=25e-12, clock_delay_s=36e-12)
    assert link.source_offset(link_model, later_clock, fit, codes) == pytest.approx(29e-12)
    later_data = Stand(amplifier_delay_s=50e-12, clock_delay_s=18e-12)
    assert link.source_offset(link_model, later_data, fit, codes) == pytest.approx(72e-12)


def test_lane_position_is_an_arrangement_of_bit_reversed_outputs():
    assert sorted(link.LANE_POSITION) == list(range(link.LANES))
    for output, position in enumerate(link.LANE_POSITION):
        assert position == int(f"{output:03b}"[::-1], 2)


# ---------------------------------------------------------------------------
# Clock offset at the latch inputs
# ---------------------------------------------------------------------------

def latch_clock(crossing, stop=3e-9):
    """5 GHz latch clock crossing zero at crossing plus whole UI, both edges."""
    time = np.arange(0.0, stop, 0.5e-12)
    return {"time": time, "v(cp)": 0.2 * np.sin(np.pi * (time - crossing) / link.UNIT),
            "v(cn)": np.zeros_like(time)}


def test_clock_offsets_known_answer_sign_and_order():
    nodes = {"c5p": "cp", "c5n": "cn"}
    vectors = latch_clock(1.037e-9)

    # a clock 20 ps after the upper eye's centre is late (+0.2 UI), 30 ps before the lower's early
    centres = [1.017e-9 + 12 * link.UNIT, 1.067e-9 + 3 * link.UNIT]
    offsets = link.clock_offsets(vectors, nodes, centres, 0.3e-9)
    assert offsets == pytest.approx([0.2, -0.3], abs=1e-4)
    offsets = link.clock_offsets(vectors, nodes, centres[::-1], 0.3e-9)
    assert offsets == pytest.approx([-0.3, 0.2], abs=1e-4)
    assert measure.worst(offsets) == pytest.approx(-0.3, abs=1e-4)


def test_clock_offsets_of_a_clock_without_crossings_fail():
    vectors = latch_clock(1.037e-9)
    vectors["v(cp)"] = np.full_like(vectors["time"], 0.2)
    with pytest.raises(BenchError):
        link.clock_offsets(vectors, {"c5p": "cp", "c5n": "cn"}, [1e-9], 0.3e-9)


# ---------------------------------------------------------------------------
# Where wrong decisions arise
# ---------------------------------------------------------------------------

UNIT = link.UNIT
FIRST_CENTRE = 1.2e-9
LATCH_DELAY = 10e-12
DECIDE_NODES = {net: net for net in ("tup", "tun", "tlp", "tln", "lup", "lun", "llp", "lln",
                                     "uep", "uen", "uop", "uon", "lep", "len", "lop", "lon",
                                     "c5p", "c5n")}
LEVELS_AT_AMPLIFIER = {"upper": {0: -0.30, 1: -0.05, 2: 0.05},
                       "lower": {0: -0.05, 1: 0.05, 2: 0.30}}


def decision_run(threshold_miss=None, latch_miss=None, count=120):
    """A lane front end whose comparators decide every symbol of a duobinary stream.

    threshold_miss puts one lower-comparator symbol on the wrong side at the
    amplifier input, and latch_miss flips one upper flip-flop decision.
    """
    from model.transmitter import prbs7
    bits = prbs7(count + 1)
    symbols = (bits[1:] + bits[:-1]).astype(int)
    time = np.arange(0.0, FIRST_CENTRE + (count - link.FIRST_BIT + 2) * UNIT, 1e-12)
    index = np.clip(np.floor((time - FIRST_CENTRE) / UNIT + 0.5).astype(int) + link.FIRST_BIT,
                    0, count - 1)
    vectors = {"time": time}
    for name, (amp, latch, even, odd, level) in {
            "upper": (("tup", "tun"), ("lup", "lun"), ("uep", "uen"), ("uop", "uon"), 2),
            "lower": (("tlp", "tln"), ("llp", "lln"), ("lep", "len"), ("lop", "lon"), 1)}.items():
        values = np.array([LEVELS_AT_AMPLIFIER[name][symbol] for symbol in symbols])
        if name == "lower" and threshold_miss is not None:
            values[threshold_miss] = 0.02 if symbols[threshold_miss] == 0 else -0.02
        amp_wave = values[index]
        vectors[f"v({amp[0]})"], vectors[f"v({amp[1]})"] = amp_wave, np.zeros_like(time)
        latch_wave = np.interp(time - LATCH_DELAY, time, amp_wave)
        vectors[f"v({latch[0]})"], vectors[f"v({latch[1]})"] = latch_wave, np.zeros_like(time)

        # each flip-flop holds the latch input's sign from its edge for two UI
        decided = np.where(values > 0, 0.3, -0.3)
        if name == "upper" and latch_miss is not None:
            decided[latch_miss] = -decided[latch_miss]
        for parity, pair in ((0, even), (1, odd)):
            held = (np.floor((time - FIRST_CENTRE - LATCH_DELAY - parity * UNIT) / (2 * UNIT))
                    * 2 + parity).astype(int) + link.FIRST_BIT
            vectors[f"v({pair[0]})"] = np.where(held >= 0, decided[np.clip(held, 0, count - 1)], 0)
            vectors[f"v({pair[1]})"] = np.zeros_like(time)

    # clock rising at even symbols' latch centres, falling at odd ones'
    phase = (time - FIRST_CENTRE - LATCH_DELAY) / UNIT
    vectors["v(c5p)"] = np.sin(np.pi * phase) * 0.2
    vectors["v(c5n)"] = np.zeros_like(time)
    wave = {"symbols": symbols, "times": FIRST_CENTRE - 30e-12 + UNIT * (np.arange(count)
                                                                         - link.FIRST_BIT)}
    return vectors, wave


def decide(vectors, wave):
    return link.decisions(vectors, DECIDE_NODES, wave, FIRST_CENTRE,
                          link.eye_centres(vectors, DECIDE_NODES, wave),
                          link.sub_eyes(vectors, DECIDE_NODES, wave))


def test_decisions_clean_run_has_no_wrong_symbol():
    vectors, wave = decision_run()
    found = decide(vectors, wave)
    for name in ("upper", "lower"):
        assert found[name]["wrong"] == []
        assert found[name]["decisions"] > 90


def test_decisions_put_each_miss_down_to_its_cause():
    vectors, wave = decision_run(threshold_miss=40, latch_miss=57)
    found = decide(vectors, wave)
    assert found["lower"]["wrong"] == [40]
    assert found["lower"]["threshold"] == 1 and found["lower"]["latch"] == 0
    assert found["upper"]["wrong"] == [57]
    assert found["upper"]["latch"] == 1 and found["upper"]["threshold"] == 0


def test_lane_nodesets_rename_the_front_end_inside_the_lane():
    front = {"xrx.bufp": 3.2, "xrx.xbias.xqf.t": 7.4, "evp": 3.1, "ib": 0.9, "padp": 2.0,
             "usign": 0.0, "vcc": 3.3}
    named = link.lane_nodesets(front)
    assert named == {"xrx.xfe.bufp": 3.2, "xrx.xfe.xbias.xqf.t": 7.4, "xrx.evp": 3.1,
                     "xrx.ib": 0.9, "padp": 2.0, "usign": 0.0, "vcc": 3.3}
    assert set(link.FRONT_PORTS) <= set(link.TOPS["lane_front"]["ports"])


# ---------------------------------------------------------------------------
# Monitor samplers in the lane
# ---------------------------------------------------------------------------

MONITOR_NODES = link.node_names("lane")
MONITOR_STEP = 1e-12


def test_word_clock_rise_falls_mid_decision():
    for clock_delay, path_delay in ((30e-12, 50e-12), (190e-12, 80e-12), (0.0, 0.0)):
        rise = link.word_clock_rise(clock_delay, path_delay)
        edge = rise + monitor.SAMPLER_DELAY - link.UNIT - clock_delay - path_delay
        assert edge / (2 * link.UNIT) == pytest.approx(round(edge / (2 * link.UNIT)), abs=1e-9)
        assert link.WORD_FIRST <= rise < link.WORD_FIRST + 2 * link.UNIT
    assert link.word_clock_rise(30e-12, 50e-12) == pytest.approx(1.145e-9, abs=1e-15)


def monitor_run(rise, upper_q, lower_q, upper_held, lower_held, stop=20e-9):
    """Word clock from rise, each q at its bits after each falling edge, held outputs of +-0.3 V.

    A held list gives the flip-flop's bit in each word, changing 1 ns before
    the word clock's rise.
    """
    time = np.arange(0.0, stop, MONITOR_STEP)
    clock_time, clock_value = np.array(monitor.word_clock_points(rise, 1.2, stop)).T
    vectors = {"time": time, "v(wk)": np.interp(time, clock_time, clock_value)}
    for output, bits in (("mu", upper_q), ("ml", lower_q)):
        q = np.zeros_like(time)
        for index, bit in enumerate(bits):
            q = np.where(time >= rise + index * monitor.WORD + monitor.WORD / 2 + 0.2e-9,
                         1.2 * bit, q)
        vectors[f"v({output})"] = q
    for (plus, minus), bits in (((MONITOR_NODES["uep"], MONITOR_NODES["uen"]), upper_held),
                                ((MONITOR_NODES["lep"], MONITOR_NODES["len"]), lower_held)):
        held = np.full(time.size, 0.3 if bits[0] else -0.3)
        for index, bit in enumerate(bits[1:], start=1):
            held = np.where(time >= rise + index * monitor.WORD - 1e-9, 0.3 if bit else -0.3, held)
        vectors[f"v({plus})"] = 1.0 + held / 2
        vectors[f"v({minus})"] = 1.0 - held / 2
    return vectors


def test_monitor_samples_known_answer():
    vectors = monitor_run(1.145e-9, [1, 0, 1], [0, 0, 1], [1, 0, 1], [0, 0, 1])
    found = link.monitor_samples(vectors, MONITOR_NODES, 1.2)
    for name, bits in (("upper", [1, 0, 1]), ("lower", [0, 0, 1])):
        assert found[name]["differing"] == 0 and found[name]["decisions"] == 3
        samples = found[name]["samples"]
        assert [item["bit"] for item in samples] == bits
        assert [item["held_bit"] for item in samples] == bits
        assert [item["instant"] for item in samples] == pytest.approx(
            [1.145e-9 + monitor.SAMPLER_DELAY + index * monitor.WORD for index in range(3)],
            abs=2e-12)
        assert not any(item["ambiguous"] for item in samples)


def test_monitor_samples_count_each_sampler_in_both_orders():
    vectors = monitor_run(1.145e-9, [1, 1, 1], [0, 0, 1], [1, 0, 1], [0, 0, 1])
    found = link.monitor_samples(vectors, MONITOR_NODES, 1.2)
    assert (found["upper"]["differing"], found["lower"]["differing"]) == (1, 0)
    assert [item["held_bit"] for item in found["upper"]["samples"]] == [1, 0, 1]
    vectors = monitor_run(1.145e-9, [1, 0, 1], [1, 0, 0], [1, 0, 1], [0, 0, 1])
    found = link.monitor_samples(vectors, MONITOR_NODES, 1.2)
    assert (found["upper"]["differing"], found["lower"]["differing"]) == (0, 2)


def test_monitor_samples_of_a_missing_or_garbled_run_fail():
    vectors = monitor_run(1.145e-9, [1, 0, 1], [0, 0, 1], [1, 0, 1], [0, 0, 1])
    for broken in ({key: value for key, value in vectors.items() if key != "v(ml)"},
                   dict(vectors, **{"v(wk)": np.zeros_like(vectors["time"])}),
                   dict(vectors, **{f"v({MONITOR_NODES['uep']})": np.full_like(vectors["time"],
                                                                              np.nan)})):
        with pytest.raises(BenchError):
            link.monitor_samples(broken, MONITOR_NODES, 1.2)


def test_back_operating_point_needs_the_front_ends_values(tmp_path):
    guesses = {name: 3.0 for name in ("xrx.evp", "xrx.evn", "xrx.odp", "xrx.odn", "xrx.c5p",
                                      "xrx.c5n")}
    env = {"header": tmp_path / "header.spice", "vcc": 3.3, "vdd": 1.2}
    with pytest.raises(BenchError, match="xrx.ib"):
        link.back_operating_point(env, tmp_path / "cells.spice", guesses, tmp_path)


def test_back_ports_carry_every_net_that_the_front_end_shares():
    text = (link.ROOT / "lane" / "lane.sp").read_text()
    front = netlist.instance_lines(text, "lane")["xfe"].split()[1:-1]
    lane_ports = set(link.TOPS["lane"]["ports"]) | {"vss"}
    shared = {net for net in front if net not in lane_ports or net in link.BACK_PORTS}
    assert shared - {"vcc", "vdd", "vss"} == set(link.FRONT_PORTS)
    assert {"rst", "ckout", "q7"} <= set(link.BACK_PORTS)


def test_held_nodes_are_the_bias_cell_and_its_lines():
    for node in ("xrx.xfe.xbias.n1a", "xrx.xbias.ncf", "xrx.ib", "xrx.xfe.idac", "xrx.vcm", "iref"):
        assert link.held(node)
    for node in ("xrx.xfe.tup", "xrx.xfe.xtsu.ep", "padp", "xrx.xbiasx", "xrx.xfe.xbuf.lop"):
        assert not link.held(node)


def test_reset_release_falls_midway_between_clock_crossings():
    for delay in (0.0, 37e-12, 150e-12):
        release = link.reset_release(delay)
        middle = release + link.RESET_EDGE / 2
        time, value = np.array(link.clock_points(delay, 2e-9, +1, 0.0)).T
        crossings = np.concatenate([measure.crossings(time, value, 0.0, edge) for edge in (1, -1)])
        nearest = np.min(np.abs(crossings - middle))
        assert release >= link.RESET_AFTER
        assert release < link.RESET_AFTER + link.UNIT
        assert nearest == pytest.approx(link.UNIT / 2, abs=1e-15)


def test_residual_is_zero_at_the_centre_and_grows_by_the_step():
    blocks = Blocks.from_json((CASES / "model_blocks.json").read_text())
    centres = Link(blocks).centre_codes()
    near = {side: round(centre) for side, centre in centres.items()}
    found = link.residual_thresholds(blocks, near)
    for side, code in near.items():
        step = getattr(blocks, f"step_{side}_v")
        assert found[side] == pytest.approx(abs(code - centres[side]) * step, abs=1e-9)
        moved = link.residual_thresholds(blocks, {side: code + 3})[side]
        assert moved == pytest.approx(abs(code + 3 - centres[side]) * step, abs=1e-9)


def test_residual_follows_the_offset_sign():
    blocks = Blocks.from_json((CASES / "model_blocks.json").read_text())
    centre = Link(blocks).centre_codes()["upper"]
    below = math.floor(centre) - 2
    signed = (below - centre) * blocks.step_upper_v
    assert signed < 0
    for shift in (0.01, -0.01):
        moved = dataclasses.replace(blocks, offset_upper_v=blocks.offset_upper_v + shift)
        found = link.residual_thresholds(moved, {"upper": below})["upper"]
        assert found == pytest.approx(abs(signed + shift), abs=1e-9)
