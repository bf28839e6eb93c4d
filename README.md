# Homshift

Homshift is a 10 Gb/s duobinary receiver slice in IHP SG13G2 for
accelerator-to-accelerator links across a board and a short cable. The data
path is npn13G2 HBT current-mode logic on a 3.3 V supply, the deserialiser is
sg13_lv CMOS on 1.2 V, and sg13_hv devices serve wherever bias or DAC cells
touch 3.3 V. Two comparators slice the upper and lower sub-eyes of the
duobinary signal at half rate, their decisions are decoded by XOR, and CML and
CMOS 1:2 stages bring the data down to 32 streams at 312.5 Mb/s for the logic.

The technique that sets this design apart is the threshold stage. Each
threshold is moved by splitting a constant emitter-follower current between
the follower's emitter and the far end of a series rsil resistor that a
cap_cmim bypasses. A 7-bit current DAC with a sign switch steers the split, so
the DC shift follows the code while the follower's current, and with it the
stage's bandwidth, does not move with the code.

## 1. Block diagram

```
 pads ─ rx_pad ─┬─ termination ─ input_buffer ─┬─ threshold_stage (upper) ─ limiting_amp ─ 2 cml_flipflop ─┐
 (200 fF each)     (100 ohm rsil, vcm)         └─ threshold_stage (lower) ─ limiting_amp ─ 2 cml_flipflop ─┤
                                                                                 even path alignment latch │
                                                                                        2 cml_xor, 5 Gb/s ─┤
 clk 5 GHz ─ clock_buffer ─┬─ flip-flops                                                                   │
 (50 ohm)                  └─ cml_divider ─ cml_divider ── 2 cml_demux (2.5 Gb/s) ─ 4 cml_demux (1.25 Gb/s)
                                                                 8 cml_to_cmos with retiming flip-flops
                                                        cmos_demux tree with cmos_divider ─ 32 streams, 312.5 Mb/s
```

Each leaf block is one subcircuit under `cells/`, with the reason for each
device's size beside it, sized from the gm/ID and fT tables in `tables/`
(summarised in `doc/device_tables.rst`). The flip-flop, the CML 1:2 stage, the
CMOS tree and the lane are levels above the leaves, under `lane/`.

## 2. Results

RESULTS

## 3. Operation

The HBT path runs from `vcc` (3.3 V) and the CMOS from `vdd` (1.2 V), both
5 % either way, from -40 to 125 C. Every HBT is kept at or below 1.4 V
collector-emitter, so tails and current sinks on `vcc` are sg13_hv devices
and followers whose collectors would sit too high are fed through a bypassed
rsil resistor.

The lane's ports are listed below.

| Port | Direction | Meaning |
|---|---|---|
| padp, padn | in | differential data from the channel, 200 fF per pad |
| clkp, clkn | in | 5 GHz half-rate clock, terminated in 50 ohm per side inside `clock_buffer` |
| iref | in | 50 uA reference current from `vcc` |
| rst | in | divider reset, 1.2 V CMOS, active high, with the clock running |
| usign, ub6..ub0 | in | upper threshold code, 1.2 V CMOS, sign and magnitude |
| lsign, lb6..lb0 | in | lower threshold code, 1.2 V CMOS, sign and magnitude |
| q0..q7 | out | eight retimed 1.25 Gb/s CMOS streams |
| ckout | out | converted 1.25 GHz CMOS clock; q0..q7 change after its rising edge |
| vcc, vdd, vss | supply | 3.3 V, 1.2 V, ground |

The pads sit at `vcm`, which `bias` sets about 1.3 V below `vcc` and drives
from a follower. The link is AC coupled on the board, so no DC current flows
through the termination. A transmitter can also be DC coupled if its common
mode equals `vcm` within 0.1 V. A transmitter at a lower common mode must not
be DC coupled, because the pads would then pull the input buffer out of its
bias. The lane bench drives the pads at `vcm` from the channel's open-circuit
voltage behind 50 ohm.

Each `ib` port is one bias line, the gate voltage of a 10u/1u sg13_hv NMOS
carrying 50 uA in `bias`, and every tail is a multiple of that device. In this
first cut `bias` is a plain mirror of the reference current, so CML swings and
the threshold step follow rsil over the corners until the bandgap and its
replica loops are built.

A threshold code is `sign` plus `b6..b0`, from -127 to +127. A positive code
raises the threshold by 1.32 mV a step at the pads (2.64 mV at the threshold
stage's input, behind the buffer's gain of 2). The upper comparator is
trimmed into the upper sub-eye and the lower one into the lower sub-eye.

Until the training logic exists, the lane bench sets both codes and the clock
phase by a calculation stated in `benches/link.py`. Each code is the centre of
its sub-eye at the pads, taken from the channel model's pulse response with
the aggressor's PRBS7 at its worst shift and phase, divided by the design
step of 1.32 mV and rounded. The clock source's phase is set so that the
latch clock crosses where the pads' best sample, from the fitted FFE's cursor
time, reaches the latch inputs. The two delays in that sum are measured on
the transistors at the same corner: from the pads to the limiting
amplifiers' outputs for a square wave across each threshold, and from the
clock source to the latch clock with the lane's twelve clock loads. Nothing
in either calculation is tuned to the lane's result.

## 4. Running it

Two commands on a machine with the kit under `$PDK_ROOT`, ngspice and
`signoff` installed set the project up and run the main job, which holds
every test and the whole sign-off run, the lane included:

```
make setup
make check
```

`make test` runs the tests alone and `make lane` the lane bench alone at the
typical corner. `signoff` is a tool that the project needs. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. A last line of
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with
its reason, and `make check` prints that list first. The Python packages are
pinned in `requirements.txt`. Every package that the project names is served
by PyPI.
