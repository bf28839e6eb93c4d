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
                                 (low-pass)                                      even path alignment latch │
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

The figures below come from the `signoff run` of `.ci/run` on a clean clone
of 2b7d9a3 (seed 1). The threshold stage is its drawn layout, extracted
(capacitance only), in every bench; the other blocks are transistor
schematics with estimated wire loads; the bench column says where a figure
comes from the model. The lane's bit counts are bits compared in one
transient run, which proves no error rate. A rate or width from the model is
an estimate with the noise and jitter stated below. The status column says
whether each row is met, missed or pending in that run.

| Figure | Limit | Typical | Slow | Fast | Cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| Channel insertion loss at 5 GHz | 15 to 15.5 dB | 15.205 dB |  |  |  | `channel` (model) | met |
| Far-end crosstalk at 5 GHz | -26 to -25.5 dB | -25.752 dB |  |  |  | `channel` (model) | met |
| Lane bits in error / bits compared | 0 / 127 or more | 0 / 136 | 0 / 136 | 0 / 136 | 0 / 136 | `lane` | met, extracted stage |
| Codes trained on the model at the lane's aggressor, and used (upper, lower, ladder) | equal | 26, -27, 14 (used 26, -27, 14) | 34, -35, 5 (used 34, -35, 5) | 20, -20, 25 (used 20, -20, 25) | 25, -25, 9 (used 25, -25, 9) | `lane` (model and logic) | equal at every corner |
| Smaller sub-eye at the limiting-amplifier input | 40 mV or more at slow | 98.4 mV | 125.2 mV | 75.4 mV | 83.2 mV | `lane` | met, extracted stage |
| Model's sub-eyes at the limiting-amplifier input (upper, lower) |  | 106.4, 106.8 mV | 134.9, 134.9 mV | 79.3, 80.4 mV | 88.4, 89.0 mV | `lane` (model) |  |
| Model against transistors, worst sub-eye height | 20 % or less | 8.54 % | 7.77 % | 6.63 % | 6.91 % | `lane` | met, extracted stage |
| Latch clock from each eye centre (upper, lower) | within 0.05 UI | -0.0090, 0.0210 UI | 0.0292, 0.0392 UI | -0.0115, 0.0085 UI | -0.0166, 0.0134 UI | `lane` | met |
| Largest HBT collector-emitter voltage in the lane | 1.4 V or less | 1.266 V | 1.191 V | 1.371 V | 1.351 V | `lane` | met |
| Largest collector current per emitter unit in the lane (own row) | 3.5 mA or less | 2.54 mA | 1.91 mA | 3.41 mA | 2.60 mA | `lane` | met |
| Monitor samples in the lane differing from the held bit / compared, both samplers on the word clock (own rows) | 0 / 6 or more | 0 / 6 | 0 / 6 | 0 / 6 | 0 / 6 | `lane` | met, extracted stage |
| Energy, lane and CMOS 1:2 tree | 45 pJ/bit or less at typical (30 stretch) | 39.24 pJ/bit |  |  |  | `lane` | met; stretch missed |
| Ladder band after the trim, pads to buffer output (own row) | 1.8525 to 2.0475 GHz | 1.912 GHz (code 14) | 1.873 GHz (code 5) | 1.937 GHz (code 25) | 1.932 GHz (code 9) | `filter` (replica and logic) | met, extracted stage |
| Deserialiser latency, decision to counter |  | 2.99 words | 3.08 words | 2.93 words | 3.06 words | `model` (transistor block runs) |  |
| Skip to spare after a code change, SKIP_WORDS (6) less settling plus latency rounded up plus one word (own row) | 0 words or more | 1 (needs 5) | 1 (needs 5) | 1 (needs 5) | 1 (needs 5) | `model` (block runs and RTL) | met, extracted stage |
| Sub-eye width at 1e-12 | 0.25 UI or more | 0.274 UI | 0.300 UI | 0.235 UI | 0.254 UI | `model` (estimate) | missed at fast (pending) |
| Codes trained at the worst aggressor setting (upper, lower) |  | 27, -26 | 33, -33 | 20, -19 | 25, -24 | `model` (model and logic) |  |
| Training time, reset release to done | 300 us or less | 49.4 us | 57.5 us | 45.3 us | 49.8 us | `model` (model and logic) | met |
| Mark density after training (upper, lower) | 24 to 26 %, 74 to 76 % | 24.34, 74.71 % | 24.39, 74.73 % | 24.37, 74.80 % | 24.39, 74.80 % | `model` (model and logic) | met |
| log10 BER at 12.5 Gb/s with -20 dB crosstalk (stretch) | -12 or less | -0.34 | -0.01 | -0.25 | -0.22 | `model` (estimate) | missed (stretch) |
| Threshold step at the pads | 1.15 to 1.5 mV | 1.318 mV | 1.346 mV | 1.307 mV | 1.286 mV | `threshold` | met |
| Threshold range at the pads | +-140 mV or more | +169.2 / -169.2 mV | +173.2 / -173.2 mV | +167.4 / -167.4 mV | +164.6 / -164.6 mV | `threshold` | met |
| Code steps whose threshold does not rise | 0 | 0 | 0 | 0 | 0 | `threshold` | met |
| Follower current spread over all codes | 1 % or less | 0.015 % | 0.019 % | 0.011 % | 0.019 % | `threshold` | met |
| Pads below vcc (own row) | 1.2 to 1.4 V | 1.296 V | 1.243 V | 1.321 V | 1.335 V | `threshold` | met |
| Threshold-stage bandwidth into 40 fF a side, in place of the limiting amplifier, least over all 255 codes / spread | 10 GHz or more / 8 % or less at slow |  | 16.46 GHz / 2.51 % |  |  | `tstage` | met, extracted stage |
| Threshold-stage flatness / spread between codes, 0.1 to 5 GHz (own rows) | 1.5 dB / 0.5 dB or less at slow and fast |  | 1.00 / 0.13 dB | 0.11 / 0.15 dB |  | `tstage` | met, extracted stage |
| Threshold settling after a code change, second stage held on the same idac (own row) | 6.4 ns or less | 3.14 ns | 4.98 ns | 2.00 ns | 3.68 ns | `codestep` | met, extracted stage |
| Held stage's departure while the other stage steps, in its own steps (own row) | 0.5 or less | 0.22 | 0.28 | 0.20 | 0.30 | `codestep` | met, extracted stage |
| Longest time both switches of a DAC bit are off in a code change (own row) | 0 ns | 0 ns | 0 ns | 0 ns | 0 ns | `codestep` | met, extracted stage |
| V_ref after start-up, worst of the cell and its offset copies (own row) | 1 % or less | 8.6e-08 % | 1.3e-07 % | 2.1e-07 % | 9.5e-08 % | `startup` | met |
| Threshold-stage largest HBT VCE at +-500 mV input (own row) | 1.4 V or less |  | 1.176 V |  | 1.329 V | `stress` | met |
| CMOS tree bits in error / bits compared, in the logic's order | 0 / 256 or more | 0 / 288 | 0 / 288 | 0 / 288 | 0 / 288 | `cmos_tree` | met |
| CML latch tail VDS / largest HBT VCE, clock parked (own rows) | 0.45 V or more / 1.4 V or less |  |  |  | 1.114 V / 1.166 V | `latch_cold` | met |
| Logic bench failed checks | 0 | 0 |  |  |  | `logic` (RTL on the typical model) | met |
| Logic outputs unknown after reset | 0 | 0 |  |  |  | `reset` (RTL) | met |
| Monitor-sampler decisions differing from the held bit / compared, 16 word-clock phases (own rows) | 0 / 16 or more | 0 / 29 | 0 / 30 | 0 / 29 | 0 / 28 | `monitor` | met |
| Drawn stage alone: DRC, LVS, least bandwidth over codes 0, +-64, +-127 into 40 fF a side (own row, `signoff/threshold_stage.toml`) | 0 errors, match, 10 GHz or more | 23.6 GHz | 16.5 GHz | 33.5 GHz |  | `stage_bandwidth` | SIGNOFF PASS, extracted |
| Residual threshold after trim, mismatch samples | 4 mV or less |  |  |  |  | `mismatch` (outside CI) | pending; samples 1 to 7 of a `signoff sim` run of an earlier drawing gave 0.14 to 1.24 mV, sample 8 stalled |
| Logic through the stock flow: violations, setup and hold slack, derate | 0, 0 ns, 0 ns, 5 % |  |  |  |  | `flow` | pending, flow not built |

At every corner the lane's eight outputs came in the order that the logic
takes (section 3), and the lane ran on exactly the threshold and ladder
codes that the logic, built with its own default skip, trained on the model
at the lane run's own aggressor setting. Both monitor samplers read their
comparator's even flip-flop on the word clock in the lane, three samples
each at every corner, and every sample matched the held bit. The model's
noise at the limiting-amplifier input was 0.66 to 0.86 mV rms and its jitter
0.106 to 0.141 ps rms, of which 0.1 ps is the stated jitter of the bench's clock
source. The lane's power follows the `ib` line, which carries a fixed share
of V_ref over rsil, so it is 0.65 of typical at slow and 1.5 times typical
at fast. The lane's own transient and operating point took 237 to 375 CPU
seconds a corner, and the threshold bench 121 to 181, with four
simulations at once. The whole CI run took 112.4 CPU minutes against the
budget of 200, and 29 minutes of wall time on 8 cores. The two
stretch rows are printed and gate nothing. Rows not met, and rows and parts
not built yet, stand in `signoff/pending` with their reasons.

The sub-eye width at fast fell below its row when the stage was redrawn with
its level shifters beside their switches, from 0.265 UI on the previous
drawing to 0.235 UI, while the schematic stage gives 0.275 UI (`model` at
fast, `signoff sim`). Its cause is not found yet (design notes, section 12),
and the row stands in `signoff/pending`. The width at cold fell to
0.254 UI in the same change.

`doc/channel_loss.png` shows the channel's loss and crosstalk.
`doc/lane_eye.png` shows the eyes at the limiting-amplifier inputs of the
lane at slow in the CI run of 154df9d (`tools/plot_lane_eye.py`, run outside
CI on that run's waveforms), and `doc/lane_eye_unfiltered.png` those of the
first cut without the low-pass at typical (a `signoff sim` run of the first
cut). `doc/model_bathtub.png` is the model's estimated error rate of both
sub-eyes against the sampling instant at typical, from the block figures of
the CI run of 154df9d, with the aggressor at its worst setting and the noise
but not the jitter (`tools/plot_bathtub.py`, run outside CI), and
`doc/training_trace.png` both codes while the logic trains on that model
(seed 1, `tools/plot_training.py`, run outside CI).

## 3. Operation

The HBT path runs from `vcc` (3.3 V) and the CMOS from `vdd` (1.2 V), both
5 % either way, from -40 to 125 C. Once the bias has settled, every HBT is
kept at or below 1.4 V collector-emitter, so tails and current sinks on `vcc`
are sg13_hv devices and followers whose collectors would sit too high are fed
through a bypassed rsil resistor. While the supplies and the reference
current come up, the input buffer's pair can briefly exceed this, with its
bases held by the termination.

The lane's ports are listed below.

| Port | Direction | Meaning |
|---|---|---|
| padp, padn | in | differential data from the channel, 200 fF per pad |
| clkp, clkn | in | 5 GHz half-rate clock, terminated in 50 ohm per side inside `clock_buffer` |
| iref | in | 50 uA reference current from `vcc` |
| rst | in | divider reset, 1.2 V CMOS, active high, with the clock running |
| usign, ub6..ub0 | in | upper threshold code, 1.2 V CMOS, sign and magnitude |
| lsign, lb6..lb0 | in | lower threshold code, 1.2 V CMOS, sign and magnitude |
| f4..f0 | in | ladder bank code from the logic's filter trim, 1.2 V CMOS |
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
carrying 50 uA at typical in `bias`, and every tail is a multiple of that
device. `bias` holds an HBT bandgap (V_ref 1.195 to 1.213 V over the corners)
started and biased by `iref`. Its `ib` loop forces a fixed share of V_ref
across an rsil replica, so every CML swing is a fixed share of V_ref. Its
`idac` line, which sets the threshold DAC's unit, comes from a replica of the
input buffer's half-circuit driven by a voltage taken from V_ref, so the
threshold step follows resistor ratios alone.

A threshold code is `sign` plus `b6..b0`, from -127 to +127. A positive code
raises the threshold by 1.32 mV a step at the pads (2.64 mV at the threshold
stage's input, behind the buffer's gain of 2). The upper comparator is
trimmed into the upper sub-eye and the lower one into the lower sub-eye.

The input buffer ends in a two-section rppd and cap_cmim low-pass, 1.95 GHz at
-3 dB at typical, because the aggressor's far-end crosstalk rises above the
through path past 13 GHz while the duobinary target needs little above
5 GHz. Each section carries a five-bit cap_cmim bank, and after reset the
logic sets its code by a successive-approximation search on an RC replica
of the ladder (`filter_replica`), so the band stays within a few percent of
typical at every corner (datasheet, section 5). The bench transmitter's taps
are fixed at (0.03, 0.61, -0.36). They were fitted once by
`tools/fit_taps.py`, behind the transistor front end's AC response at the
fast corner on the untrimmed ladder (code 14), for the widest worst-case
sub-eye with the aggressor, and they serve every corner.

The lane bench takes its codes and clock phase from the model and the logic
(`benches/link.py`). The logic first trims the ladder on the replica's
decisions, measured on transistors at the corner, and short block runs at
that code give the model's figures, the deserialiser's latency among them.
The logic then trains both threshold codes on that model in Icarus, with
the aggressor at the shift, polarity and phase that the lane run sends, as a
lane in the field trains with its neighbour running. The transistors then
run on exactly those codes and that ladder code, and the lane prints the
trained codes beside the codes read back from its code pins. The channel run sends two PRBS7 periods ahead of the lane's bits
into the pads' measured load, so the lane sees the channel's tail in its
steady state, and the pads start balanced, so every HBT starts near the
temperature of the stream's mean. The clock source's phase comes from the
model at the trained codes: the middle of the instants at which its two
sub-eyes are open, plus the limiting amplifier's delay, less the clock
path's delay. Nothing in these calculations is tuned to the lane's result.
The model bench also trains at the aggressor setting that narrows a sub-eye
most and prints that width and those codes, which show the margin against
an unlucky neighbour.

The eight converter outputs carry each group of eight bits in the order below,
which the logic's last 1:2 stage takes as given after the divider reset. The
lane bench fails every output that carries another position.

| Output | q0 | q1 | q2 | q3 | q4 | q5 | q6 | q7 |
|---|---|---|---|---|---|---|---|---|
| Bit of the group, earliest first | 0 | 4 | 2 | 6 | 1 | 5 | 3 | 7 |

The training logic (`rtl/`, top `homshift_logic`) runs on the 156.25 MHz
word clock. Its ports are listed below, and its registers and training
sequence are described in section 3 of the datasheet (`doc/datasheet.rst`).

| Port | Direction | Meaning |
|---|---|---|
| clk, rst_n | in | word clock, reset asserted low and released on the clock |
| d[31:0] | in | 32 streams at 312.5 Mb/s; d[i] carries word positions r(i) and r(i) + 32, r the five-bit reversal |
| monitor_upper, monitor_lower | in | each comparator's held half-rate decision, sampled once a word |
| filter_high | in | the ladder replica's comparator, 1 while its RC is short |
| filter_run | out | charges the ladder replica during a trim trial |
| filter_code[4:0] | out | ladder bank code, to the input buffer and the replica |
| code_upper[7:0], code_lower[7:0] | out | threshold codes, sign in bit 7 and magnitude in bits 6:0 |
| word[63:0] | out | decoded word, bit 0 the earliest |
| done, fail | out | training ended well, or reached a rail or a time-out |
| addr[3:0], wdata[15:0], write, rdata[15:0] | in, out | synchronous register port |

## 4. Running it

Two commands on a machine with the kit under `$PDK_ROOT`, ngspice, Icarus
Verilog, Yosys and `signoff` installed each install the pinned Python
packages and then run. The first runs the main job, the lane bench through
`signoff` at the typical corner, and the second passes the tests:

```
make lane
make test
```

Every bench first builds the threshold stage's layout into `build/gds/`
(`make layout`: the kit's PCells through its `klayout` module, the wiring
with gdstk) and takes Magic's extraction of it through `signoff extract`,
with the DAC's parallel units merged into devices of m units
(`make extract`). `make layout` then runs `tools/metal_connectivity.py` on
the GDS, which stops the build when vss or vcc lies on more than one piece of
metal, with the Metal1 of every substrate tie counted as vss. LVS cannot see
such a break, because it joins every net that taps the substrate, and
`signoff/pending` says so in a `tool:` row. `make check`
runs the tests and then `signoff run` whole on every configuration in
`signoff/`, four simulations at once, as CI does. `make model`,
`make threshold` and `make tstage` run those benches alone at the typical
corner, `make monitor` the monitor sampler's bench at every corner, and
`make logic` and `make reset` the logic's benches. `make mismatch` runs the
mismatch bench's eight samples, which CI leaves out (`signoff/pending`), and
`make layout_png` redraws the layout picture from the built GDS.

`signoff` is a tool that the project needs. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. A last line of
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with
its reason, and `make check` prints that list first. The Python packages are
pinned in `requirements.txt`. Every package that the project names is served
by PyPI.
