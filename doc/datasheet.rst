.. ===========================================================================
.. datasheet.rst           Datasheet of the receiver slice
.. ===========================================================================

Homshift datasheet
==================

Homshift is a 10 Gb/s duobinary receiver slice in IHP SG13G2. Its data path
is npn13G2 HBT current-mode logic on 3.3 V (``vcc``), its deserialiser is
sg13_lv CMOS on 1.2 V (``vdd``), and its bias and DAC devices on ``vcc`` are
sg13_hv. Two comparators slice the upper and lower sub-eyes at half rate, an
XOR decodes the precoded stream, and CML and CMOS 1:2 stages deliver 32
streams at 312.5 Mb/s to the training logic, which forms 64-bit words on a
156.25 MHz clock and trains both thresholds.

The threshold stage sets the design apart. Each threshold is moved by
splitting an emitter follower's constant current between the follower's
emitter and the far end of a series rsil shift resistor that a cap_cmim
bypasses. A 7-bit current DAC with a sign switch steers the split. The DC
drop across the resistor follows the code, while the follower's current, and
with it the stage's bandwidth, stays the same at every code.

Every measured figure names its run. "CI run of 154df9d" (or of db7006b
or 96d36f8, earlier versions) means the ``signoff run`` of that commit on the
schematic (transistor blocks with estimated wire loads, seed 1). From the CI
run of ffe59e5 on, the threshold stage is its drawn layout, extracted with
capacitance only, in every bench, and each figure says whether it is
schematic or extracted. A ``signoff sim`` run is one bench at one corner,
made while designing. Sizes and design values are taken from the netlists
and are not measurements.

1. Bias
-------

CML swings and the threshold step are voltages across rsil resistors, which
move from 0.68 to 1.49 times nominal over the corners. Every current that
``bias`` delivers is therefore V_ref over a replica of the resistor that
turns it into a voltage.

A current-mode HBT bandgap gives V_ref of about 1.2 V. Its core holds two
diode-connected npn13G2 at an emitter ratio of 1 to 8 with rppd resistors
(R1 5.3 kohm, R2 32 kohm, R2/R1 = 6), so every HBT in it sits at a VCE of one
VBE. An hv PMOS-input error amplifier closes the loop through a second stage
that sets the branch current, about 33 uA at typical, and V_ref is that
current into 36 kohm of rppd. The reference current ``iref`` biases the two
error amplifiers and starts the core, and nothing else follows it. The
start-up is described at the end of this section.

The ``ib`` loop forces 0.2 V, tapped from V_ref, across 2 kohm of rsil, and
half of that current (50 uA at typical) flows into a 10u/1u sg13_hv NMOS
diode whose gate is the ``ib`` line. Every tail in the slice is a multiple of
that device (10u x I / 50 uA at l = 1u), so it carries I at typical and
scales with 1/rsil at the other corners. A tail into an rsil load then drops
a fixed share of V_ref, and every CML swing follows V_ref rather than the
sheet resistance.

The ``idac`` line sets the threshold DAC's unit. It comes from a replica of
the input buffer's half-circuit pair at a quarter of its size: Nx = 1 HBTs at
0.75 mA, four of the buffer's 31.5 ohm rsil emitter resistors in series on
each side, and a 1.5 mA tail from ``ib``. The bases differ by dV = 38.6 mV,
dropped by 200 uA from ``ib`` in rsil. The collector difference,
dV / (4 (R_E + r_e + RE)), leaves through a folded PMOS into a diode of
twelve DAC units (16.5 uA a unit at typical). The pad-referred step is then
dV R_shift / (24 R_L), with R_L the buffer's load, so r_e, the HBT's own
emitter resistance RE and VBE cancel and the step follows resistor ratios
and V_ref alone.

``vcm`` is the pad common mode, about 1.3 V below ``vcc``. An Nx = 2 HBT
follower at 1 mA drives it, with 5 pF at the termination's centre tap. The
follower's base drop is 520 uA from the bandgap current into rsil and rppd
in parallel, and the rsil share rises with temperature against the
follower's VBE slope. The link is AC coupled on the board. A transmitter can
be DC coupled only if its common mode lies within 0.1 V of ``vcm``.

The ports of ``bias`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - iref
     - in
     - reference current of 50 uA, flowing into the pin from ``vcc``
   * - ib
     - out
     - bias line, the gate of a 10u/1u sg13_hv NMOS carrying 50 uA at
       typical
   * - idac
     - out
     - DAC line, the gate of twelve DAC units of 16.5 uA each at typical
   * - vcm
     - out
     - pad common mode, about ``vcc`` - 1.3 V
   * - vcc, vss
     - supply
     - 3.3 V and ground

The lines that ``bias`` drives, and what each follows, are given below. The
netlist carries an estimated wire load on each (150 fF on ``ib`` and
``idac``, 30 fF on ``vcm``), and 2 pF of cap_cmim holds ``ib`` and ``idac``
against the drain kick-back of their loads.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Line
     - Loads
     - Follows
   * - ib
     - every tail and current sink on ``vcc`` and the cascode base drops
     - 1/rsil, a fixed share of V_ref into every rsil load
   * - idac
     - the DAC unit sinks and DAC cascode bias of both threshold stages
     - 1/(R_E + r_e + RE) of the input buffer
   * - vcm
     - the centre tap of the termination
     - ``vcc``

The figures below were measured on the schematic in the runs named.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Run
   * - V_ref
     - 1.2133 V slow, 1.2058 V cold
     - start-up bench, ``signoff sim``
   * - V_ref within 1 % after the supplies start to rise, cell and copies
     - 0.82 to 1.13 us over the corners
     - start-up bench, ``signoff sim``
   * - V_ref within 1 % after ``iref`` arriving 1 us late, cell and copies
     - 0.37 to 0.64 us over the corners
     - start-up bench, ``signoff sim``
   * - V_ref error at the end of the start-up runs, worst of cell and copies
     - 8.6e-8 % typical, 1.3e-7 % slow, 2.1e-7 % fast, 9.5e-8 % cold
     - CI run of db7006b
   * - Pad step with ``iref`` at 45 and 55 uA
     - -0.25 % and +0.24 % at typical
     - ``make step_vs_iref``, outside CI
   * - Pads below ``vcc``
     - 1.296, 1.243, 1.321, 1.335 V (typical, slow, fast, cold)
     - CI run of db7006b, threshold bench
   * - Supply current of the cell
     - 4.15 mA at typical
     - block bench of the cell, outside CI

A comparator holds the amplifier's second stage on, with 40 uA taken from
the ``iref`` mirror, until the core's own node passes the base-emitter
voltage of a diode fed with 0.5 uA. At that point the core's own drive is 19
to 30 mV over the corners (a deck of the core alone, schematic, outside CI),
well above the amplifier's offset, and without ``iref`` there is no
start current. Copies of the cell with +-10 mV on the amplifier's input or
+-2 % on either of its mirrors start at every corner (start-up bench,
``signoff sim``, schematic).

2. Threshold stage
------------------

Each side of the stage begins with an Nx = 2 emitter follower that carries
2 I0 = 4.2 mA at typical. Its collector is fed through 71 ohm of rsil
bypassed by 1 pF of cap_cmim, which drops 0.3 V at that constant current,
because with its collector on ``vcc`` the follower would see 1.55 V
collector-emitter at -40 C. An 80 ohm rsil shift resistor runs from the
follower's emitter E to the node F that drives the output pair, and a
cap_cmim across it carries the signal past it. The bypass has its bottom
plate on E, so its plate capacitance loads the follower rather than the pair.

The DAC sinks the follower's whole current, part at E and part at F. Each
side has 254 unit sinks of I_u = 16.5 uA at typical, a fixed half of 127
units and binary bits of 64 down to 1 unit. On the P side the fixed half goes
to F for positive codes, and bit k goes to F when b_k differs from the sign,
so F carries 127 + \|code\| units for positive codes and 127 - \|code\| for
negative ones. The N side takes the complement. F then sits
R_shift (I0 +- alpha) below E, the follower carries 2 I0 at every code, and
the threshold moves by 2 R_shift I_u = 2.64 mV a code at the stage input,
1.32 mV at the pads behind the buffer's gain of 2. R_shift I0 is 168 mV, so
the 127 codes either way span +-168 mV at the pads.

The unit sinks are 3.14u/1u sg13_hv NMOS, the same device as the bias cell's
DAC diode, so no width effect enters the ratio. Each sits under an hv
cascode at the unit density (3.14u/0.5u at 5 uA/um), whose gate comes from a
stack that copies the DAC diode, so every sink's drain sits at the ``idac``
voltage whether its current goes to E or to F. The switches are hv NMOS at
l = 0.45u, sized for about 100 uA/um.

The code arrives on ``vdd`` as ``sign`` and ``b6..b0``. The XOR of each bit
with the sign is formed at 1.2 V by transmission gates, and only its result
crosses to ``vcc``. Each level shifter is an hv NMOS pull-down on an hv PMOS
source of 12 uA per micron of the switch gate that it drives. It holds no
state, so a code change flips no latch and a DC sweep over the codes
converges without gmin stepping. Each pull-down has its own inverter with a
weak PMOS, so a rail starts to fall about 1 ns after its partner starts to
rise. The new switch is then on before the old one turns off, because with
both off the cascode node collapses and kicks ``idac``.

F drives an npn13G2 output pair with split tails of 1.5 mA each from ``ib``
and an rsil degeneration between the emitters, which keeps the degeneration
out of the DC path. The pair drives 133 ohm rsil loads through an npn13G2
cascode, whose bases sit about 0.5 V below ``vcc`` at typical (250 uA from
``ib`` and the base currents in 1.8 kohm of rsil). That drop scales with
``ib``, so it holds over the corners. The shift sits ahead of the pair, so
the pair's gain sets neither the pad step nor the range.

The shift bypass, the degeneration and a series network across it set the
stage's in-band response, and the values that set it are listed below. The
bypass is 3 pF because the capacitance at F moves from 53 to 181 fF with the
code, and a 1 pF bypass let the stage droop 10 % near 3 GHz as that load
changed (``tstage``, ``signoff sim``, schematic). The network across the degeneration lifts the pair's gain above
about 1.5 GHz against the front end's low-pass. It is rppd, whose value
barely moves over the corners while the rsil degeneration does, so the lift
is largest at slow (1.3 dB), where the band is narrowest, and least at fast
(0.5 dB), where more lift would pass the aggressor's crosstalk (flatness of
the ``tstage`` bench, CI run of db7006b, schematic).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Value
     - Design
   * - Shift bypass, each side (cap_cmim)
     - 3 pF
   * - Degeneration, emitter to emitter (rsil)
     - 120 ohm
   * - Network across the degeneration (rppd, cap_cmim, rppd)
     - 165 ohm, 0.5 pF, 165 ohm
   * - Output pair and cascode, Nx
     - 2
   * - Gain, stage input to output, by design
     - 1.45, 2 x 133 / (120 + 2 (17 + 14))

The figures below come from the CI run of 2b7d9a3 (extracted stage, seed 1),
with the input buffer's ladder at the code that its trim finds at each
corner. The schematic gave the same DC figures, 23.41 GHz and 2.22 % of
bandwidth, 1.303 / 0.108 dB at slow and 0.477 / 0.094 dB at fast (CI run of
154df9d), and 3.78 ns of settling at slow with the line delay stages
(``codestep``, ``signoff sim``).
The threshold bench sweeps all 255 codes from the pads. The ``tstage`` bench
drives the stage from the input buffer into 40 fF a side, in place of the
limiting amplifier, over all 255 codes at slow and over codes 0, +-64 and
+-127 at fast, and gives the least -3 dB bandwidth, its
spread, the largest departure of the gain from its 100 MHz value over 0.1
to 5 GHz (flatness) and the largest spread between those codes at one
frequency. The code-step bench carries both stages on one idac, times a 63
to 64 and a -1 to 0 step of one to within half a step, and gives the other
stage's largest departure at code -27 and the longest time that both
switches of any DAC bit sit below the hv nmos threshold. The stress bench puts +-500 mV on the input at codes 0 and
+-127.

.. list-table::
   :header-rows: 1
   :widths: 32 14 14 14 14 12

   * - Figure
     - Typical
     - Slow
     - Fast
     - Cold
     - Bench
   * - Step at the pads
     - 1.318 mV
     - 1.346 mV
     - 1.307 mV
     - 1.286 mV
     - threshold
   * - Range at the pads
     - +-169.2 mV
     - +-173.2 mV
     - +-167.4 mV
     - +-164.6 mV
     - threshold
   * - Code steps whose threshold does not rise
     - 0
     - 0
     - 0
     - 0
     - threshold
   * - -3 dB bandwidth into 40 fF a side, least over all codes / spread
     -
     - 16.46 GHz / 2.51 %
     -
     -
     - tstage
   * - Flatness / spread between codes, 0.1 to 5 GHz
     -
     - 1.001 / 0.133 dB
     - 0.114 / 0.146 dB
     -
     - tstage
   * - Settling after a code change (6.4 ns row)
     - 3.14 ns
     - 4.98 ns
     - 2.00 ns
     - 3.68 ns
     - codestep
   * - Held stage's departure, in its own steps (0.5 row)
     - 0.22
     - 0.28
     - 0.20
     - 0.30
     - codestep
   * - Longest time both switches of a bit are off (0 ns row)
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
     - codestep
   * - Largest HBT collector-emitter voltage
     -
     - 1.176 V
     -
     - 1.329 V
     - stress

Layout
~~~~~~

The stage is drawn by ``layout/threshold_stage.py``. The kit's devices come
from its PCells through the ``klayout`` module, and the wiring, placement and
port texts are drawn with gdstk. ``make extract`` takes Magic's
capacitance-only extraction of it through signoff. The stage occupies
212 x 355 um (75,273 um2) and passes DRC in the kit's deck and LVS
(``signoff run`` of the analog configuration).

The two followers with their collector feeds, shift resistors and bypass
capacitors are mirrored about the centre line, and the input pair and its
cascodes stand side by side on it. The DAC lies below. Its 508 sink units are
interleaved in one array of 32 columns and 16 rows, each mirror unit under
its cascode unit, with dummy columns and rows on vss at its edges and the
cascode bias stack beside the first row pair. The array is not one common
centroid. The fixed sinks of the two sides have their centroids within 0.02
of a column of the centre line, and bit 6's P and N units share one centroid.
Bits 5, 3, 2 and 1 are mirrored 0.5 column either side of the centre, bit 4
1.5 columns, and bit 0 2.5 columns and half a row off.

Each bit's two pairs of switches sit in one row between the array and the E
and F buses, with that bit's hv pull-downs at either end and its hv pmos
sources directly below, so each hv rail runs 4 to 18 um and carries 5 to
30 fF of wiring. The 1.2 V code logic lies along the bottom edge, away from E
and F, and its lines run the long way to the shifters (37 to 112 fF each),
each behind a delay stage and a driver sized for it. The E and F buses run
on TopMetal1 along the 155 um switch row, and each switch's drains rise to
its bus from a pad beside it.

The table below gives the wide wires with their largest current at the fast
corner (-40 C, ff, bcs), from an operating point of the schematic, against
the 1 mA/um of Metal1, the 2 mA/um of Metal2 to Metal5 and the 15 mA/um of
TopMetal1 and TopMetal2.

.. list-table::
   :header-rows: 1
   :widths: 34 26 16 24

   * - Wire
     - Drawn
     - Current at fast
     - Density
   * - Core ground return under the tails
     - Metal2 and Metal3, 6.2 um each
     - 8.7 mA
     - 0.7 mA/um
   * - Ground drops, core to DAC
     - Metal4, two of 6 um
     - 8.7 mA
     - 1.45 mA/um
   * - Switch-row tie strap
     - Metal4, 6.4 um
     - 7 mA
     - 1.1 mA/um
   * - Edge straps
     - Metal4, 8 um
     - 6.3 mA
     - 0.8 mA/um
   * - DAC main ground rail
     - Metal3 and Metal4, 6 um
     - 17.3 mA
     - 1.4 mA/um
   * - Follower collector
     - Metal1 and Metal2, 6 um
     - 6.3 mA
     - 0.52 mA/um on Metal1
   * - Output collector to load
     - Metal1 and Metal2, 3.7 um
     - 4.4 mA
     - 0.6 mA/um
   * - E and F buses
     - TopMetal1, 1.64 um
     - 6.3 mA
     - 3.8 mA/um
   * - E and F links to the core
     - Metal5, 4 um
     - 6.3 mA
     - 1.6 mA/um
   * - Switch drain pads
     - Metal3, 1.8 um
     - 3.1 mA
     - 1.7 mA/um
   * - vcc rail
     - TopMetal2, 6 um
     - 19 mA
     - 3.2 mA/um

``make layout`` runs a metal-only connectivity check of vss and vcc on every
build, because LVS joins every net that taps the substrate and would match a
ground broken in metal. The picture below is drawn from the built GDS by
``doc/plot_layout.py``.

.. image:: threshold_stage_layout.png
   :width: 60 %

Every bench simulates the extracted stage with its parallel DAC units merged
into devices of m units (``tools/merge_parallel.py``), which keeps every
extracted capacitor. The DC figures above do not move with a
capacitance-only extraction. The configuration ``signoff/threshold_stage.toml``
checks DRC, LVS and the extracted stage's least bandwidth over codes 0,
+-64 and +-127 into 40 fF a side at typical, slow and fast on the block
alone.

Mismatch
~~~~~~~~

The ``mismatch`` bench (``make mismatch``, outside CI) draws eight samples
of the kit's mismatch models at typical. Each sample sweeps the pads at code 0 to find where the stage and
the limiting amplifier outputs cross zero, and the even flip-flops' master
latches on their own, referred to the pads through the amplifier's gain.
It then runs every block bench with the stages at the codes that balance the
amplifiers, trains the logic on the model that carries the summed offsets,
and prints the raw offset and the residual, the trained threshold's distance
from the sub-eye centre at the model's sampling instant, referred to the
pads.

3. Training sequence
--------------------

The training logic (top ``homshift_logic``) runs on the 156.25 MHz word
clock, 6.4 ns a word. Its ports are listed in the readme (section 3). Reset
is asserted asynchronously and released on the word clock through two
flip-flops, because the word clock comes from dividers that are themselves
held in reset. The last 1:2 stage takes the first half-word on the falling
edge and loads the word on the rising edge, bit 0 the earliest.

Training starts at reset release or on a write of ``start`` with the trim
of the input buffer's ladder bank, because the sub-eyes follow the band it
sets. The bank code ``filter_code[4:0]`` is found by successive
approximation, MSB first from code 16, on an RC replica of the ladder that
carries a copy of the bank. Each trial raises ``filter_run`` and reads
``filter_high`` ``FILTER_CHARGE_WORDS`` + 1 edges later, where it holds the
comparator's decision from the strobe ``FILTER_CHARGE_WORDS`` words after
the rise. ``filter_run`` stays high through that reading edge, so the replica
is never discharged while its comparator resolves. A decision of 1 (replica
above its threshold, so the RC is short) keeps the bit. The code moves one
word after ``filter_run`` falls, and the next charge waits at least
``FILTER_DISCHARGE_WORDS`` words and for ``filter_high`` to read 0. On a monotonic table of decisions the search ends
on the largest code decided 1. A result of 0 or 31 sets the filter rail
flag, and training goes on, because the lane can still work with its band
off target. A trim that lasts ``FILTER_TIMEOUT`` words stops with the filter
time-out flag and ``fail``, and no bracketing follows. A manual bank code in
FILTER reaches ``filter_code`` one word after its write and skips the search.

Bracketing then takes both comparators side by side. Each comparator makes two successive-
approximation searches, sign first and then magnitude bits 6 to 0, one step
a window of 256 words, for the codes at which its mark density leaves its
plateau on the high and on the low side. The targets are 12.5 and 37.5 %
for the upper comparator and 62.5 and 87.5 % for the lower (32, 96, 160 and
224 marks in 256 words), with one monitor sample a word. Marks fall as the
code rises, so a positive search keeps a bit while the count is above the
target and a negative one while it is not. A search whose magnitude ends at
127 sets that comparator's rail flag and ``fail``.

Each threshold is then centred in turn, the upper first, while the other is
held at its code. The scan starts from the mean of the threshold's two
bracket codes. If that code counts errors, the scan walks outward,
alternating sides (+1, -1, +2, -2 and so on), to the nearest clean code.
From there it steps up one code a window of 64 words until a code counts an
error, then down from below its starting point until a code counts an
error, and the threshold is set to the mean of the two outermost clean
codes. A walk or scan that would pass code +-127 sets the rail flag and
``fail``. Both means are rounded to the nearest code, and a tie rounds away
from zero, so mirrored sub-eyes train to mirrored codes. An error count
that is unknown in simulation counts as an error.

Every window starts with the counters cleared and ``SKIP_WORDS`` words
skipped, 6 by default, counted from the code change to the counter. The skip
must cover the DAC's settling and the latency from a code change to the
counter, rounded up, plus one word. The latency is measured on transistors at
each corner, from a decision at a comparator's flip-flop through the CML and
CMOS 1:2 stages, with the logic's word and counter registers added as two
whole words, and the code registers add none. Every bench builds the logic
with the default, and the model bench prints the skip that its corner needs
beside it (row ``skip_spare``). With the latency at 2.93 to 3.08 words and
the drawn stage settling within one word, every corner needed 5 in the CI run
of 2b7d9a3 (extracted stage).

``code_upper``, ``code_lower`` and ``filter_code`` come straight from
flip-flops. Each threshold code is converted to sign and magnitude ahead of
its register, and the bank code's register is loaded with the next search
code, so a code reaches the pins on the edge that makes it, without a
glitch. The PRBS7 checker is self-synchronising. A word counts as errored
when any bit breaks x^7 + x^6 + 1 against the seven before it, or when the
word holds a run of more than seven equal bits, which PRBS7 never holds, so
an all-zero or stuck stream never passes.

Bracketing and each threshold's centring have their own word-count
time-outs, and either sets its flag and ``fail``. ``done`` rises when the
lower threshold is centred. After ``done`` or ``fail`` the counters run
windows of 4096 words at the final codes, so the registers read the error
count and the mark densities after training. Setting ``manual`` stops
training and puts MANUAL_UPPER and MANUAL_LOWER on the codes, and clearing
it starts training again.

The parameters of ``homshift_logic`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Parameter
     - Default
     - Meaning
   * - SKIP_WORDS
     - 6
     - words skipped after a code change, up to the counter
   * - BRACKET_WORDS
     - 256
     - words a bracketing step
   * - CENTRE_WORDS
     - 64
     - words a centring code
   * - MONITOR_WORDS
     - 4096
     - words a window after training and in manual mode
   * - BRACKET_TIMEOUT
     - 8192
     - words allowed for bracketing
   * - CENTRE_TIMEOUT
     - 32768
     - words allowed for each threshold's centring
   * - FILTER_CHARGE_WORDS
     - 2
     - words of charge to the strobe that decides a trial
   * - FILTER_DISCHARGE_WORDS
     - 2
     - least words ``filter_run`` is low between trials
   * - FILTER_TIMEOUT
     - 256
     - words allowed for the filter trim

The register port is synchronous. A write takes effect on the rising edge of
``clk``, and ``rdata`` holds the addressed register one word after ``addr``.
Addresses 0xB to 0xF read zero and ignore writes. Codes are in sign and
magnitude, sign in bit 7, and a manual minus zero is driven as plus zero.
The registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 9 18 10 63

   * - Address
     - Name
     - Access
     - Contents
   * - 0x0
     - CONTROL
     - read, write
     - bit 0 start (writing 1 restarts training, reads 0), bit 1 manual,
       bit 2 loopback (checker on the PRBS7 generator)
   * - 0x1
     - MANUAL_UPPER
     - read, write
     - bits 7:0, upper code used in manual mode
   * - 0x2
     - MANUAL_LOWER
     - read, write
     - bits 7:0, lower code used in manual mode
   * - 0x3
     - STATUS
     - read
     - bit 0 done, 1 busy, 2 fail, 3 upper rail, 4 lower rail, 5 bracketing
       time-out, 6 centring time-out, 7 filter time-out
   * - 0x4
     - CODE_UPPER
     - read
     - bits 7:0, the code on ``code_upper``
   * - 0x5
     - CODE_LOWER
     - read
     - bits 7:0, the code on ``code_lower``
   * - 0x6
     - ERRORS
     - read
     - errored words in the last finished window
   * - 0x7
     - MARKS_UPPER
     - read
     - upper monitor marks in the last finished window
   * - 0x8
     - MARKS_LOWER
     - read
     - lower monitor marks in the last finished window
   * - 0x9
     - TRAINING_WORDS
     - read
     - words from reset release or start to ``done`` or ``fail``, held at
       65535 if longer
   * - 0xA
     - FILTER
     - read, write
     - write: bits 4:0 manual bank code, bit 5 manual enable. Read: bits
       4:0 the code on ``filter_code``, 5 manual enable, 6 filter rail, 7
       filter time-out

A window of W words takes W + 7 words from one code change to the next at
the default skip. The time budget below is calculated from the default
parameters, not measured. A sub-eye of N clean codes takes N + 2 centring
windows when the scan starts inside it.

.. list-table::
   :header-rows: 1
   :widths: 58 18 24

   * - Phase
     - Words
     - Time
   * - Filter trim, 5 trials of 5 words and 1 word to start
     - 26
     - 0.17 us
   * - Bracketing, 16 steps of 263 words
     - 4208
     - 26.9 us
   * - Centring, one code
     - 71
     - 0.45 us
   * - Centring a 45-code sub-eye
     - 3337
     - 21.4 us
   * - Training with two 45-code sub-eyes
     - 10908
     - 69.8 us
   * - Training whose scans cover all 255 codes of each threshold
     - 40444
     - 258.8 us
   * - Filter time-out
     - 256
     - 1.6 us
   * - Bracketing time-out
     - 8192
     - 52.4 us
   * - Centring time-out, each threshold
     - 32768
     - 209.7 us

In the CI run of 154df9d the model bench trained the RTL on the model built
from each corner's schematic block runs. Training took 52.5, 59.7, 45.4 and
50.8 us from reset release to ``done`` at typical, slow, fast and cold, and
the mark densities after training were 24.29 to 24.41 % (upper) and 74.73 to
74.83 % (lower).

The logic bench runs the RTL in Icarus under cocotb against the link model
built from block runs at the typical corner, one model word each word-clock
period. A trained code must lie within one code of the model's sub-eye
centre. Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - What must happen
   * - training_typical
     - 20 noise seeds, each trained within one code, and no errored word in
       the window after training (seed 1)
   * - transmitter_off
     - swing 0 ends in ``fail`` with a rail flag
   * - stuck_upper_0, stuck_lower_1
     - ``fail`` with that comparator's rail flag
   * - reset_mid_training
     - reset 6000 words into training clears ``done``, ``fail`` and the
       codes, and training then ends within one code
   * - monitor_phase
     - monitor phases 0, 21, 42 and 63 train within one code
   * - narrow_subeye
     - swing cut until the smaller sub-eye is 8 codes high, trained within
       one code
   * - timeout
     - a bracketing time-out of 1000 words fails with its flag 1000 words
       after the trim
   * - timeout_centre
     - a centring time-out of 400 words fails with its flag and no other,
       400 +- 4 words after centring began
   * - registers
     - manual codes, minus zero, unused addresses, all-zero words counted as
       errors, loopback without errors, start
   * - filter
     - Every job's trim makes the search's trials on the replica's table,
       keeps the timing above and ends on the search's code. A comparator
       stuck at 1 fails on the filter time-out with no bracketing. A table
       of zeros gives code 0 with the rail flag, and both thresholds still
       train. A manual code in FILTER reaches ``filter_code`` a word after
       its write, a start then skips the search, and clearing it gives the trimmed code back.

The reset bench holds every input unknown, the clock included, until
``rst_n`` falls, then drives them, runs 200 words after release and counts
output bits that are not 0 or 1. In the CI run of db7006b the logic bench
gave no failed check and the reset bench no unknown output.

4. Link model
-------------

The link model carries one lane at one corner, bit by bit. Its block figures
come from short runs that the model and lane benches make at the corner
being judged, through that corner's header and netlist, and none is typed in
from an earlier run. The runs and what each gives are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Run
     - Deck
     - Figures
   * - Filter trim
     - the ladder's replica stepped through all 32 codes on the logic's
       timing, then the logic's trim in Icarus on its decisions
     - the ladder code at which every run below is made
   * - Front end
     - pads, termination, bias, buffer, both stages at code 0 and both
       limiting amplifiers, each loaded with 30 fF a side, in AC and noise
     - response from the pads to the limiting-amplifier input,
       termination, pad capacitance, amplifier gain, noise at the
       amplifier's and the clock buffer's outputs
   * - Pad pattern
     - the front end with two ones and two zeros at the pads
     - delay from the pads to the latch input and through the limiting
       amplifier
   * - Threshold
     - the front end with balanced pads at codes -32, 0 and +32
     - each comparator's step and threshold at code 0, at the gain at
       100 MHz
   * - Amplifier
     - the pads ramped through code 0's threshold, once after holding both
       amplifiers high and once from balance
     - the limiting amplifier's thermal shift
   * - Clock
     - the 5 GHz clock through 50 ohm with 25 ps edges into the clock
       buffer, loaded by the lane's latches and first divider
     - delay to the latch clock's crossing and the clock's slope there
   * - Code step
     - both threshold paths on one idac, one at a 63 to 64 and a -1 to 0
       step, the other held at -27
     - DAC settling, the longer of the two
   * - Latency
     - ideal decisions into the lane's own flip-flops, XORs and CML 1:2
       stages, then the converters and the CMOS 1:2 tree
     - delay from a decision to the tree's 312.5 Mb/s outputs, and the
       order of those outputs

The upper comparator decides bit n as::

    d[n] = v(t_c + nT + tau_n) + e_n > theta_0 + (2 D - 1) theta_A / G + Delta * c

where v is the pad-referred sample of the victim's precoded PRBS7 through the
FFE taps, the channel, the measured termination, pad capacitance and front
end, plus the aggressor at a fixed shift, polarity and phase. Each pulse is
kept from 4 UI ahead of its cursor on, and the victim's PRBS7 starts in the
lane run's own state, whose inverse would swap the two sub-eyes. tau_n and e_n
are Gaussian with the jitter and noise below. theta_0 and Delta are the
measured threshold at code 0 and step of the code c, theta_A the amplifier's
thermal shift, G the front end's gain at 100 MHz and D the comparator's share
of ones (1/4 upper, 3/4 lower). The lower comparator is alike, and the
decoded bit is the XOR of the two. A code presented during word k acts from
bit 64k, and until the settling time has passed only the magnitude bits
common to the old and the new code are on.

The noise is the limiting amplifier's output noise over its gain, referred to
the pads. The jitter is the clock buffer's output noise over the clock's
slope, in quadrature with a stated source jitter of 0.1 ps rms. The clock
buffer's noise is taken where it drives only the divider, so the jitter errs
high, and the amplifier ramp lets about a tenth of the thermal shift relax,
so that shift errs low. The sub-eye width at 1e-12 is the narrowest opening
of the statistical eye over every aggressor setting, with the threshold held
Q times the noise clear of both levels and less Q times the jitter on each
side (Q = 7.03). A closed eye gives 0. The 12.5 Gb/s estimate refits the taps
at 80 ps, raises the aggressor to -20 dB at 5 GHz and takes the Gaussian tail
beyond half the worst sub-eye at the pad-referred noise, without jitter.

The lane bench's clock phase is the model's eye middle at the limiting-
amplifier input, the mean of the middles of the instants at which each
sub-eye is open at its code, plus the limiting amplifier's delay less the
clock path's delay. Decoded bits reach the logic after their decision by
the measured latency less the logic's own two registers.

5. Front-end filter and trim
----------------------------

The input buffer ends in a two-section rppd and cap_cmim ladder that sets the
front end's band, 1.95 GHz at -3 dB at typical. Its passives alone would move
that band from 0.75 (slow) to 1.27 (fast) times typical, so each section
carries a five-bit bank of cap_cmim units whose code the logic sets after
reset. Each unit is a cap_cmim from one side of the ladder to an sg13_lv_nmos
switch to ``vss``. The cap keeps the ladder's DC level near ``vcc`` off the
switch, and two diode-connected 0.15u devices in series give an open switch's
node its DC path. The second section's units are 0.64 of the first's, so
both sections scale together and the response keeps its shape. Code 0 gives
0.61 and code 31 1.42 times the capacitance of the untrimmed ladder (design
values), and one code moves the band by 2.2 % at typical and 3.0 % at slow
(AC runs of the front end at codes 0, 14 and 31, schematic, outside CI).

``filter_replica`` is a 1.2 V cell with a 9.34 kohm resistor, a quarter rsil
and three quarters rppd in short segments, so its resistance follows the
ladder's over the corners, and a copy of ten times one side of the first
section's bank on 542 fF. While ``run`` is low the ramp is held at ``vss``.
When ``run`` rises it charges from ``vdd``, and a StrongARM latch compares it
with 2 vdd / 3 from three equal rppd on every rising edge of ``clk``. An SR
latch behind equal inverters holds the decision on ``high``, which is 1 when
the RC is short and a higher code is needed. The 12.5 ns charge of two word
periods reaches the threshold at about 1.1 RC, so the code that the search
finds puts the ladder's RC, and with it the band, at one value at every
corner. The search and its timing are described in section 3.

The cell's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Meaning
   * - run
     - in
     - 1.2 V CMOS, high while the replica charges
   * - clk
     - in
     - word clock, the comparator strobes on its rising edge
   * - f4..f0
     - in
     - bank code, the same bits as on the input buffer
   * - high
     - out
     - the decision of the last strobe, 1 when the ramp was above 2 vdd / 3
   * - vdd, vss
     - supply
     - 1.2 V and ground

The trimmed codes and bands are given below, from the filter bench in the
CI run of 154df9d (schematic). The bench steps the replica through all 32 codes on transistors, runs
the logic's trim on its decisions and measures the band from the pads to the
buffer's output with both threshold stages on it.

.. list-table::
   :header-rows: 1
   :widths: 16 44 12 14 14

   * - Corner
     - Decisions from code 0
     - Code
     - Band, GHz
     - Against typical
   * - typical
     - 11111111111111100000000000000000
     - 14
     - 1.950
     -
   * - slow
     - 11111100000000000000000000000000
     - 5
     - 1.927
     - -1.2 %
   * - fast
     - 11111111111111111111111111000000
     - 25
     - 1.963
     - +0.6 %
   * - cold
     - 11111111110000000000000000000000
     - 9
     - 1.974
     - +1.2 %

At slow the trim leaves five codes below its own, and at fast six above, as
room for the capacitance that an extraction adds. The comparator's random
offset is not in these figures. By estimate 10 mV of it moves the band by
about 2 %. The transmitter's taps were fitted on the untrimmed ladder at the
fast corner (code 14, 2.45 GHz) and were not refitted after the trim.
