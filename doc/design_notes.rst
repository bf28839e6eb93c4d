.. ===========================================================================
.. design_notes.rst        Design failures met and how each was fixed
.. ===========================================================================

Design notes
============

Each note gives what failed, the cause and the fix. Figures are from
schematic runs of the named bench at the typical corner unless the note says
otherwise.

1. Device tables
----------------

**HBT sweep failed at the slow corner.** With a fixed VBE window up to 1.10 V
at 125 C, the self-heating network received a NaN and gmin stepping hit a
singular matrix. The thermal nodes started from a poor guess. The sweep now
sets ``.nodeset`` on every thermal node and moves the VBE window with
temperature, so the hot table ends at 5 mA per Nx less one row.

**No 1 GHz point in the AC sweep.** A stop frequency of 3 THz spread the
points so that none fell on 1 GHz, where gm is read. The sweep stops at 1 THz.

**Model gate capacitance is not trusted.** The PSP model's own ``cgg`` output
reads 3.9 fF for a 10u/0.13u lv NMOS where an AC run gives 16 fF. The tables
take fT from the AC run only.

2. Channel and transmitter
--------------------------

**Sub-eyes with the aggressor are smaller than planned.** The locked rows put
the crosstalk only 10.5 dB below the through path at 5 GHz, and the FFE lifts
the aggressor's high frequencies. With the aggressor's PRBS7 at its worst
shift and phase the pad sub-eyes are 17.8 mV (upper) and 24.5 mV (lower),
against the plan's 36 to 61 mV. No change to the channel is allowed, so the
sub-eye row at the limiting-amplifier input is at risk at the slow corner.

**First vector fit failed.** The delay taken from the phase slope at 20 to 30
GHz was longer than the true signal front and left a non-causal residual.
The delay is now the impulse response's front less 30 ps.

**Port reflections could not be fitted.** With the delay removed, far-end
reflections become non-causal and near-end responses carry cable echoes every
55 MHz. Reflections are time-gated at each port to about 2.5 ns. The dropped
echoes are below -34 dB.

**Fit missed the skin-effect bend below 1 GHz.** Points are log-spaced below
1 GHz, with 8 real and 45 complex poles and passivity enforced to 100 GHz.

**The channel is slow in ngspice's default solver.** It took about 57 s per
simulated nanosecond, against 5 s for 14 ns with KLU. The channel decks use
KLU. The lane runs its channel in a separate KLU run (see section 5).

**ngspice reads a garbled number such as ``1.0e+x`` as 1.0.** The channel
file check validates every value.

3. Front end and bias
---------------------

**Buffer cascode near the VCE limit at slow.** With its base 0.4 V below vcc
at typical, the drop grew to 0.70 V at slow and the off-side cascode reached
1.398 V at +-500 mV. The bias resistor now drops 0.32 V at typical, 0.50 V at
slow, giving 1.19 V at worst.

**Buffer gain too low.** R_E = 34 ohm gave 1.87, because the HBT's own
emitter resistance and base resistance over beta add about 10 ohm. R_E is
31.5 ohm, for a gain of 2.00 at 1 GHz.

**Emitter bypass over-peaked.** A 300 fF bypass sized for a 2 x 40 fF load
peaked 4 dB at 30 GHz on the real threshold stage, whose follower inputs
bootstrap their own capacitance. It is 157 fF.

**vcm off at slow.** The first resistor drop left vcm 115 mV low at slow. The
sink's drain-voltage error and VBE were refitted from the simulated corners.

**Singular-matrix warnings.** Two kit resistors in series under a bypassed
node, an rppd feeding the capped ib line, and an ideal current into the diode
reference through an rppd each left a node that ngspice had to recover. The
resistors are in parallel, the diode sits directly on ib, and benches put
1 Gohm across the reference source.

**DC sweep failed at slow.** A sweep from -0.6 V failed in the vcm follower.
Sweeps start from zero in two halves.

4. Threshold stage
------------------

**Narrow-width effect in the DAC.** A 3.31u unit sink gave 5.5 % more current
per micron than the 10u reference, so the followers ran at 4.43 mA. The unit
is 3.14u.

**Input device over the VCE limit at cold.** The pair device that a full
input and code turn off reached 1.43 V, because its collector floated up with
no current in its cascode. The cascode base moved from vcc - 0.4 V to
vcc - 0.5 V, giving 1.335 V.

**Threshold bench slow.** Every code change makes ngspice fall back to gmin
stepping, about 700 Newton iterations. One nested sweep and level shifters
without state cut it by a third. The bench takes about 7 minutes a corner.

**Level shifters.** Cross-coupled level shifters were replaced by hv pull-downs
on 5 uA hv PMOS sources, which hold no state.

**Sweep window at slow.** The step at the stage input grows 1.49 times with
rsil, so no crossing was found. Both benches sweep 0.5 to 1.7 times the
design threshold.

5. CMOS deserialiser
--------------------

**Converter delay followed the data pattern by +-70 ps.** The hv PMOS mirror
recovered slowly after turning off. A 25 uA bleed on each side keeps the
mirrors on, leaving +-3 ps.

**Converter pair near saturation at 125 C.** The hv PMOS diodes drop 1.2 to
1.35 V and forward-biased the base-collector junction by up to 0.5 V. A
0.23 V rppd shift after the followers gives a least pair VCE of 0.32 V.

**One clock converter could not serve both edges.** The flip-flops and the
dividers both clock on rising edges, so the tree bench has a second clock
converter with swapped inputs for the dividers.

**Retiming and first-stage samples late.** A 1u clock converter output stage
into the 50 fF clock spine put the retiming sample 0.10 UI late, and the
dividers' clock-to-Q put the first 1:2 stage 0.145 UI late (0.20 at cold).
The output stage is 3u/6u, the flip-flop's q driver has two more stages and
the divider's one fewer, and the second divider takes qb in one stage.

**Bench too slow.** Seeded jitter on the source edges tripled the time
steps. All sources share edge times and the seed sets the PRBS phase. The
bench compares 288 bits.

6. Lane bench
-------------

**Bring-up on behavioural blocks.** The lane bench was first closed on
behavioural stand-ins of every leaf. It gave 1 error in 200 bits, in the first
word, whose bits were sent while the channel still carried the start-up. Words
holding any of the first bits sent (8 in the transistor lane) are left out of
the count.

**Clock offset at start.** A clock source that starts at a rail charges its
coupling capacitor to that rail, and the offset lasts for the capacitor's
time constant of a microsecond. Every clock and data source starts at its
common mode, and the lane bench now drives the clock and the pads at their
inputs' common modes without coupling capacitors.

**ngspice output interpolation.** ``.options interp`` with a maximum step
above the output step wrote values of tens of volts past 3.8 ns. The lane
writes the solver's own time points.

**The lane had no operating point.** ngspice's gmin and source stepping both
failed on the whole lane, after about 8 minutes, though the front end alone
converged. At the first iteration the 50 uA reference current drives the
bias line, which has no DC path until its diode device conducts, to an
absurd voltage, and every HBT on it reports a NaN temperature that no
stepping clears. The threshold stages' level shifters and the converters'
CMOS nets do the same. A power-up transient was no way out, because the bias
line carries tens of picofarads fed by 50 uA and settles in microseconds. The
lane bench now solves the bias cell, the input buffer, the clock buffer, both
threshold stages and one converter alone at the same corner and codes, and
sets their node voltages as nodesets on every instance in the lane. The
lane's operating point then converges by dynamic gmin stepping.

**Divider reset drove the clock converter's followers over 1.4 V.** The
reset sink pulls the slave latch's low side about 0.8 V below vcc (1.2 V at
slow), and the clock converter took its input from those slave outputs. Its
input follower reached 1.59 V collector-emitter just after reset at typical.
The divider's qbp/qbn outputs are now the master latch's load nodes, which the
reset does not reach, and the converted clock then also rises mid-bit of the
converter outputs instead of a quarter bit off.

**Clock phase from zero crossings was far off.** The first lane bench took
the eye centre at each latch input as half a UI from the mean phase of its
zero crossings, and the full run then sampled 0.25 UI from it. A second
version took the pads' best sample from the FFE fit's cursor time and added
the delays from the pads to the latch inputs and from the clock source to the
latch clock, both measured on the transistors. At typical that sampled 15 ps
before the best decision time, and 59 of 136 bits were wrong, because the
upper sub-eye at the limiting amplifier's input was open over only 8 to 16 ps
with the aggressor on. Each shifted sub-eye crosses zero away from the symbol
boundary, so crossings give no centre. The eye centre at each latch input is
now the middle of the longest run of sampling times, 2 ps apart, whose
decisions all match the symbols sent, measured in a short run of the front
end with the channel's data, and the clock is set on the middle of the two
comparators' centres.

**Lane run time.** The channel's output, resampled every 2 ps, made every
point a PWL breakpoint, and the lane took 0.43 ps steps on average, about
150 s of CPU per simulated ns. Resampled every 10 ps, which keeps the
interpolation error near 1 % at 5 GHz, the steps average 1.6 ps and the lane
runs at about 55 s per ns. KLU instead of the default solver saved about
30 % on the lane but needed true gmin stepping for the operating point, and
is not used.

**Channel in the lane deck.** The channel in the default solver costs about a
minute per nanosecond, and KLU stopped the lane with a time step too small.
The channel and both transmitters run first, into an open far end, and the
pads are driven from that voltage behind the channel's 50 ohm port impedance.

**Bits in error at typical.** Three lane runs at typical, each on the
transistors with 136 bits compared where they got that far, differed only in
the clock phase: 43 errors in 64 bits with the phase from zero crossings, 59
in 136 with the phase from the cursor time and the block delays, and 3 in 136
with the phase from the measured eye centres. With the aggressor on, the
upper sub-eye at the limiting-amplifier input is open over about 6 ps in the
short front-end run, and the lower comparator misses about 2 bits in 36 at
every sampling phase. The cause is the pad sub-eyes of 18 and 25 mV with the
aggressor at its worst, which the first-cut receiver, having no
equalisation, does not widen. The row stays open with its best figure.

7. Front-end filter and threshold codes
---------------------------------------

**Where the first lane's wrong bits were decided.** The first-cut lane was
run again at typical before anything was changed (lane bench, schematic,
seed 1, 136 bits compared) and gave the same 3 wrong bits. Each was traced
back from the converter outputs. All three (bits 26, 46 and 153, and bits 9
and 173 outside the compared words) were decided wrong at the lower
comparator's flip-flops, and the XOR and the 1:2 stages added none. The upper
comparator made no wrong decision in 182. At the limiting-amplifier input the
lower sub-eye was open by 29.8 mV, but its centre sat 37.7 mV above the lower
threshold (the upper one sat 14.3 mV above its own), so level-0 samples after
a falling pattern lay above the threshold even at the eye centre. The cause
was the threshold position, not the latch or the clock. The codes were the
channel model's pad centres over the design step, and the levels that the
front end delivers differ from them. The lane's codes now come from the
sub-eye centres measured at the limiting-amplifier inputs.

**Short centring window.** A first centring run of 48 bits (lane bench at
typical, schematic, first ladder) put the two sub-eye centres at codes +37
and -9 instead of near a mirror pair. Over those bits the middle level at the
pads sat at +17 mV, because the cable's slow tail moves the levels with the
running balance of the precoded pattern, and a window shorter than a PRBS7
period does not average it out. The centring run now covers every bit that
the lane compares. Over that window the middle level at the pads still sits
at about +6 mV (levels -88, +6 and +98 mV, same run), so the codes end up
unequal (+30 and -17 at typical in the CI run of the built ladder).

**Alignment on a closed sub-eye.** The same run read the lower sub-eye as
-176 mV and moved its code to +16. The symbols were aligned to the waveform
by the comparator's own decisions, and a threshold outside the sub-eye gives
the same decision at every alignment. The limiting-amplifier input is linear
in the pad voltage, so the sub-eyes there are now aligned by correlation with
the symbols' levels.

**The model's worst aggressor setting was misread.** ``pad_levels`` took the
worst phase from the shift axis and the worst shift from the phase axis, and
failed once the worst shift passed 99. Both indices are now read from their
own axes.

**A low-pass ahead of the threshold stages.** The plan asked for two poles
near 3 to 4 GHz from rppd and cap_cmim. A ladder of two rppd and cap_cmim
sections behind the buffer's loads was sized on the kit at the four corners,
with both threshold stages as its load, which put about 12 fF a side on the
ladder's output node (16 fF at slow). The first ladder, at about 0.8 and
1.1 kohm, split its poles to about 2 and 12 GHz (2.0 GHz at -3 dB at typical)
and moved its -3 dB point from 0.67 (slow) to 1.26 (fast) times typical,
because the threshold-stage inputs set most of its output pole. It carried the
lane at typical without error, but the lane's operating point then failed at
the fast corner (front end alone) and at the cold corner (whole lane), where
it had converged before. The followers' bases hung on 1.9 kohm, and neither
gmin stepping, source stepping, the transient operating point with ramped
supplies nor more iterations found a solution. A ladder of about 220 and
320 ohm with larger capacitors keeps the same shape (poles near 2 and 13 GHz,
1.95 GHz at -3 dB at typical) and moves it from 0.75 (slow) to 1.27 (fast)
times typical, because the fixed capacitors now outweigh the HBT inputs. The
lane's operating point with it converges at every corner once the front end's
own operating point guides it (below). The stage's own bandwidth, measured
from its input, is unchanged (``tstage`` at slow, 33 codes: 32.4 GHz least,
0.5 % spread, in the CI run of the built ladder).

**The whole lane's operating point.** With the built ladder the whole lane's
operating point still failed at the cold corner from the blocks' start
values. It converged, after about 10 CPU minutes of gmin stepping, once every
node of the front end's own operating point, solved first at the same codes,
was given as a start value. The front end's operating point converges from
the blocks' start values at every corner. The lane bench now solves it first
and uses it for the clock-phase run and the whole lane.

**The channel model behind ideal two-pole filters.** ``tools/fit_taps.py
--ideal`` gives the pad-referred sub-eyes below, the narrowest over every
aggressor shift, polarity and phase (0.02 UI steps), with the threshold held
3 mV clear of both levels. With the plan's taps the model reproduces the
plan's figures within 1.5 mV and 0.02 UI. Taps fitted for the widest opening
rather than by least squares take a positive pre tap of 0.17 to 0.26 and
gain about 0.1 UI in the model.

.. list-table::
   :header-rows: 1

   * - Front end
     - Taps
     - Alone
     - With the aggressor, upper and lower
   * - 100 ohm, no filter
     - -0.006, 0.681, -0.313
     - 64.5 mV
     - 21.2 and 26.0 mV, 0.07 and 0.09 UI
   * - 68 ohm, 3.6 GHz
     - -0.01, 0.62, -0.37 (plan)
     - 48.0 mV
     - 30.3 and 31.3 mV, 0.28 and 0.29 UI
   * - 100 ohm, 3.2 GHz
     - -0.01, 0.62, -0.37 (plan)
     - 55.3 mV
     - 35.1 and 35.2 mV, 0.34 and 0.34 UI
   * - 149 ohm, 2.6 GHz
     - -0.01, 0.62, -0.37 (plan)
     - 51.1 mV
     - 31.7 and 34.1 mV, 0.32 and 0.37 UI
   * - 149 ohm, 2.3 GHz
     - -0.01, 0.62, -0.37 (plan)
     - 39.9 mV
     - 22.9 and 25.6 mV, 0.26 and 0.31 UI
   * - 100 ohm, 3.2 GHz
     - 0.17, 0.48, -0.35 (fitted at 68 ohm, 3.6 GHz)
     - 59.2 mV
     - 39.8 and 39.3 mV, 0.43 and 0.44 UI

**The transistor front end and the taps.** ``tools/fit_taps.py`` takes the
AC response from the pads to the buffer output of the transistor front end
(schematic, both threshold stages as load) at each corner, and fits the taps
at the fast corner. The model behind that response gives the sub-eyes below
with the committed taps (0.03, 0.61, -0.36) and the built ladder,
pad-referred, from ``tools/fit_taps.py --report``. The first ladder with its
taps (0.04, 0.60, -0.36) gave 31.7 and 34.7 mV, 0.28 and 0.32 UI at typical
and 11.6 and 15.4 mV, 0.07 and 0.11 UI at slow. The slow corner is closed
because its band is 0.75 times typical. A pole trim, or a front end whose
band moves less, is needed there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Termination
     - Alone
     - With the aggressor, upper and lower
   * - typical
     - 100 ohm
     - 50.5 mV
     - 30.2 and 32.9 mV, 0.26 and 0.29 UI
   * - fast
     - 68 ohm
     - 52.2 mV
     - 32.8 and 34.6 mV, 0.29 and 0.30 UI
   * - cold
     - 90 ohm
     - 40.4 mV
     - 22.1 and 25.0 mV, 0.21 and 0.24 UI
   * - slow
     - 149 ohm
     - 35.6 mV
     - 15.2 and 18.9 mV, 0.11 and 0.15 UI

**A large pre tap lost in the lane.** Fitted behind the first ladder without
a bound on the pre tap, the same tool chose (0.18, 0.48, -0.34), which the
model ranks better at every corner (typical 35.0 and 38.4 mV, 0.37 and
0.42 UI). The lane at typical with those taps (lane bench, schematic, seed 1,
136 bits) made no error at the converters, but its sub-eyes at the
limiting-amplifier inputs were 27.4 and 16.6 mV, against 40.3 and 31.7 mV
with (0.04, 0.60, -0.36), and the lower comparator decided one symbol outside
the compared words wrong. The model and the transistors disagree on that
ranking, and the cause is not found yet. The committed fit keeps the pre tap
within 0.04.

**The lane at typical with the first ladder.** With the taps (0.04, 0.60,
-0.36) and the centred codes, the lane at typical (lane bench, schematic,
seed 1) compared 136 bits at the converter outputs with no error. Both
comparators decided all 182 symbols of the run correctly. The sub-eyes at the
limiting-amplifier inputs were 40.3 and 31.7 mV with their centres within
1.8 mV of the thresholds, and the latch clock sat 0.047 and 0.037 UI from the
two comparators' eye centres. The lane order matched the logic's. The CI run
of that version gave the same at typical, and at slow 3 wrong bits in 136
with sub-eyes of -6.1 and -3.4 mV, and it stopped at fast and cold on the
operating point.

**The lane at every corner with the built ladder.** The CI run of the built
ladder with the taps (0.03, 0.61, -0.36) (lane bench at the four corners,
schematic, seed 1, 136 bits each) gave no wrong bit at typical, fast and cold,
and 2 at slow. The sub-eyes at the limiting-amplifier inputs were 39.3 and
30.8 mV at typical, 40.9 and 40.1 mV at fast, 27.2 and 18.9 mV at cold and
8.0 and 6.2 mV at slow, so the slow corner stays closed as the model behind
the AC response predicts. At slow the wrong decisions were put down to the
threshold (2), the sampling phase (1) and the latch (3) over both
comparators, all on that closed sub-eye. The codes came to (30, -17) at
typical, (36, -20) at fast, (27, -15) at cold and (22, -12) at slow, where
the step at the limiting-amplifier inputs was 2.59, 1.80, 2.26 and 3.77 mV a
code. The latch clock sat within 0.055 UI of both eye centres at typical,
0.013 at fast, 0.020 at slow and 0.075 UI at cold. The order of the eight
outputs was the logic's at every corner.

**Lane run time with the low-pass.** In that CI run the lane's own transient
took 1561 to 1951 CPU seconds a corner (7.8 to 9.7 a bit time) and its
centring, operating-point and clock-phase runs 474 to 631 CPU seconds more,
against 911 and 150 for the first cut in its own run at typical. The whole CI
run took 218.2 CPU minutes, over the budget of 200, and the lane is far from
its aim of 2 CPU seconds a bit.

**CI printed no CPU time.** The first CPU report of ``.ci/run`` read 0.0
minutes after a whole run, because the shell's ``times`` builtin ran in a
pipe, that is in a subshell that had no children of its own. It now writes
to a file from the shell itself (218.2 CPU minutes in the CI run of the built
ladder).
