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

**The first peaking network at Nx=2.** The 3 pF bypass and the 0.41 kohm and
0.39 pF rsil network, with the pair and cascode at Nx=2, lifted the stage
1.85 dB at slow from 0.1 to 5 GHz (``tstage``, five codes), over the 1.5 dB
flatness row. The tails' drain capacitance across 178 ohm added a rise above
3 GHz. The degeneration went to 120 ohm, which moves that rise out of band.

**rsil peaking too strong at fast.** 250 ohm of rsil and 0.5 pF across 120
ohm gave the model 0.31 UI at slow but 0.26 at fast (0.26 and 0.29 UI with
350 ohm), because rsil shrinks with the degeneration at fast and more lift
passes the aggressor there. 330 ohm of rppd, which barely moves, lifts
1.3 dB at slow and 0.5 dB at fast: 0.31 UI at both.

**Stress deck at fast.** The stress bench's operating point fails at fast in
the bias cell (NaN HBT temperature in the bandgap) at codes +-127, with the
earlier stage as well. The fast collector currents came from the ``tstage``
deck, the buffer driving the stage to +-609 mV. The stress rows are at slow
and cold, where it converges.

**Collector currents not found.** ngspice writes a saved ``@q...[ic]`` as
``i(@q...[ic])``, so the first read found none. The stress bench saves one
name and reads the other.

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


8. Bias with a bandgap and replica loops
----------------------------------------

``bias`` now holds an HBT bandgap and two replica loops, started and biased
by ``iref``. The bandgap is a current-mode core of two diode-connected HBTs
(1 to 8) with rppd resistors, so every HBT in it sits at a VCE of one VBE, and
an hv PMOS-input amplifier whose tail comes from ``iref`` closes its loop. A
start-up device driven from ``iref`` pulls the core on. V_ref is 1.195 to
1.213 V over the four corners.

The ``ib`` loop forces 0.2 V, tapped from V_ref, across a 2 kohm rsil, and
half of that current feeds the 10u/1u reference diode. The ``ib`` line is
therefore 50 uA at typical and follows 1/rsil, so every tail that drives an
rsil load drops a fixed share of V_ref. The DAC's own line ``idac`` comes
from a quarter-size replica of the input buffer's half-circuit pair (Nx = 1
at 0.75 mA, four of the buffer's 31.5 ohm rsil in series a side, a 1.5 mA
tail from ``ib``), driven by 38.6 mV made from ``ib`` through rsil. Its
collector difference leaves through a folded PMOS into a 12-unit diode, so
the pad step is the drive times R_shift over 24 R_L, and r_e, the HBT's own
emitter resistance and VBE cancel. The threshold stage's DAC sinks and its
cascode stack run from ``idac``, and the output cascodes' base drop, 0.45 V
nominal, comes from the loops.

The figures below come from ``signoff sim`` runs of the threshold, code-step,
start-up and stress benches on the schematic, one corner a run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Follower spread (%)
     - Settling (ns)
     - V_ref (V)
     - Largest VCE at full input (V)
   * - typical
     - 1.318
     - +-169.2
     - 0.013
     -
     -
     -
   * - slow
     - 1.347
     - +-173.2
     - 0.015
     - 3.81
     - 1.2133
     - 1.211
   * - fast
     - 1.307
     - +-167.4
     - 0.010
     -
     -
     -
   * - cold
     - 1.286
     - +-164.6
     - 0.018
     - 3.03
     - 1.2058
     - 1.359

With ``iref`` at 45 and 55 uA the step at typical moved by -0.25 % and
+0.24 % (``make step_vs_iref``, outside CI). In the start-up runs V_ref came
within 1 % 1.07 us (slow) and 1.34 us (cold) after the supplies started to
rise, and 0.41 and 0.15 us after ``iref`` when it arrived 1 us late. The
bias cell draws 4.15 mA at typical against 3 mA planned (block bench
``benches/blocks/bias.py``, schematic, outside CI), and the level shifters
about 1 mA a stage more.

**Step followed rsil.** The plain mirror gave 1.815 mV at slow and 0.978 mV
at fast. The replica loop gives 1.286 to 1.347 mV.

**Bandgap slope.** With R2/R1 = 9.5, V_ref was 1.175 V at -40 C and 1.286 V
at 125 C, because VBE at 10 uA falls only 1.1 mV/K. R2/R1 = 6 gives 1.195 to
1.213 V.

**Replica saturated.** A 20u/1u PMOS mirror needed 2.3 V of VSG, which
saturated the replica pair and left ``idac`` at zero. 80u/0.5u needs 1.2 V
and leaves 0.66 to 0.75 V of VCE. At cold the folding device left its sink
at 0.17 V, and half-density devices raised it to 0.27 V.

**Level shifters.** At 12 uA a micron of switch width with a fast hv
pull-down, a 63 to 64 step took 7.2 ns at slow. Both switches of a bit were
off together, so the cascode node collapsed and kicked ``idac`` by 19 mV,
which settled over about 10 ns. A weak-PMOS inverter in front of each
pull-down now delays each turn-off by about 1 ns, and the steps settle in
2.2 and 3.8 ns at slow. Source currents of 6 and 9 uA a micron gave 11.3 and
6.1 ns.

**Output cascode at cold.** With the base drop held at 0.5 V at every corner
the output cascode reached 1.405 V at cold with +-500 mV at the input. At
0.45 V it reaches 1.351 V, and the input devices 1.359 V.

**Operating point of larger decks.** With the latches and flip-flops on its
lines, the bandgap's operating point fails under gmin and source stepping
even from nodesets, and KLU stops with an out-of-memory error on nodes that
float in DC. The latch bench, the model's clock deck and the lane therefore
hold the bias cell's nodes at a solution of a smaller deck through the
transient's initial point (``.ic``), release them at time zero, and put a
1 Tohm shunt on every node. The bias cell alone and the front end converge
without it. A bias cell whose operating point solves in any deck would be
better, and was not found. Removing the replica's rsil emitter resistors
for ideal ones made it converge, so the resistor model under stepping is
part of the cause.


9. Training logic
-----------------

The logic (``rtl/``, top ``homshift_logic``) runs on the 156.25 MHz word
clock. Its last 1:2 stage takes the first half-word on the falling edge and
loads the 64-bit word on the rising edge, in time order with bit 0 the
earliest, so line ``d[i]`` lands at positions r(i) and r(i) + 32, where r is
the five-bit reversal. A self-synchronising PRBS7 checker marks a word as
errored when any bit breaks x^7 + x^6 + 1 against the seven before it, or
when the word holds a run of more than seven equal bits, which an all-zero or
stuck stream always does. Counters sum errored words and monitor marks (one
sample a word) over a window that opens a fixed number of words after each
code change. That skip (``SKIP_WORDS``) is counted from the code register to
the counter register, and the bench sets it from the model as the DAC
settling plus the latency, rounded up, plus one word.

Training starts at reset release. Bracketing runs both comparators side by
side. Each makes two sign-first successive-approximation searches of eight
256-word steps for the codes where its mark density leaves the plateau (upper
12.5 and 37.5 %, lower 62.5 and 87.5 %). A search that ends at code 127 or
-127 sets that comparator's rail flag and ``fail``. Centring then takes each
threshold in turn from the mean of its two bracket codes, the other held at
its own. A start code with errors is left by walking outward, alternating
sides, to the nearest clean code. From there the scan steps up and then down,
64 words a code, to the first errored code on each side, and the threshold
is set to the mean of the two outermost clean codes. A walk or scan that
reaches a rail sets the rail flag and ``fail``. Bracketing and each
threshold's centring have their own word-count time-outs, which set their
flag and ``fail``. After ``done`` or ``fail`` the counters run 4096-word
windows at the final codes, so the registers give the mark densities after
training.

Reset is asserted asynchronously and released on the word clock through two
flip-flops, because the word clock comes from dividers that are themselves
held in reset. Every other flip-flop is reset from the synchronised reset.

The parameters of ``homshift_logic`` are listed below.

.. list-table::
   :header-rows: 1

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
     - words allowed for bracketing (16 steps take 4208 at a skip of 6)
   * - CENTRE_TIMEOUT
     - 32768
     - words allowed for each threshold's centring, above a walk and a scan
       from rail to rail

The register port is synchronous. A write takes effect on the rising edge,
and ``rdata`` holds the addressed register one word after ``addr``.
Addresses 0xA to 0xF read zero and ignore writes. The registers are listed
below.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Contents
   * - 0x0
     - CONTROL
     - read and write
     - bit 0 start (writing 1 restarts training, reads 0), bit 1 manual
       (codes from MANUAL_UPPER and MANUAL_LOWER, training stopped; clearing
       it starts training), bit 2 loopback (checker on the PRBS7 generator)
   * - 0x1
     - MANUAL_UPPER
     - read and write
     - bits 7:0, upper code in sign and magnitude (minus zero is driven as
       plus zero)
   * - 0x2
     - MANUAL_LOWER
     - read and write
     - bits 7:0, lower code
   * - 0x3
     - STATUS
     - read
     - bit 0 done, 1 busy, 2 fail, 3 upper rail, 4 lower rail, 5 bracketing
       time-out, 6 centring time-out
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

The logic bench (``benches/logic.py``) runs the RTL in Icarus 13 under
cocotb 2.1.0 against the bit-by-bit model, one word of the model for each
word clock period, and drives both half-words on ``d`` 1 ns after the edges
that start them. Its model is built from block runs at the typical corner.
A trained code must lie within one code of the model's sub-eye centre. Each
case line prints its number of failed checks, and ``failures`` is their sum.
The cases are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - What must happen
   * - training_typical
     - 20 noise seeds, each trained within one code of the model's centre,
       and no errored word in the 4096-word window after training (seed 1)
   * - transmitter_off
     - swing 0 ends in ``fail`` with a rail flag
   * - stuck_upper_0, stuck_lower_1
     - ``fail`` with that comparator's rail flag
   * - reset_mid_training
     - reset 6000 words into training clears done, fail and the codes, and
       training then ends within one code
   * - monitor_phase
     - monitor phases 0, 21, 42 and 63 train within one code
   * - narrow_subeye
     - swing cut until the smaller sub-eye is 8 codes high, trained within
       one code
   * - timeout
     - a bracketing time-out of 1000 words fails with its flag at 1000 words
   * - registers
     - manual codes, minus zero, unused addresses, all-zero words counted as
       errors, loopback without errors, start

The results of the CI run are in the README. On the model's test block
figures (an ideal two-pole front end, ``tests/cases/model_blocks.json``) and
with 5 ns of settling entered by hand, every case passed.

The reset bench (``benches/reset.py``) holds every input unknown, the clock
included, until ``rst_n`` falls, then drives them, runs 200 words after
release and counts output bits that are not 0 or 1. It printed
``unknown_outputs = 0``. Its own test was one change made by hand to a copy
of the RTL, the word register left without reset, which gave 64.

**Icarus took 5.2 ms a word.** Loops in ``always_comb`` blocks of the 1:2
stage and the checker, and a PRBS7 generator that recomputed 64 bits every
word, were evaluated bit by bit, and the first bench needed about 9 ms a
word in all. Generate loops of continuous assignments, vector expressions in
the checker and a generator that advances only in loopback brought Icarus to
0.11 ms a word. The bench now takes about 0.6 ms a word, half of it in the
model.

**read_slang makes no latch.** With a case default removed from an
``always_comb``, Yosys built a combinational loop rather than a latch cell.
The synthesis test therefore runs ``check -assert`` after synthesis and
again after mapping, besides failing on any latch cell.

**Mapped flip-flops looked undriven.** ``check -assert`` after ``dfflibmap``
and ``abc`` reported every flip-flop output as undriven until the Liberty
file was read as a cell library first.

**Latency counted twice.** The model delayed the bits on ``d`` by the whole
3.5 words from a code change to the counter, and the logic added its word
register and counter register again. With the measured settling of 0.43
words at typical the skip came to 5 words, one short of that path, and the
logic bench on the typical corner's model (``signoff sim``, schematic block
figures) trained every seed of the training case up to 4.05 codes off the
model's centre, 26 failed checks in all. With 5 ns of settling entered by
hand the skip had been 6 and every case passed. The model now delays the
bits on ``d`` by 3.5 words less the logic's two registers.


10. Link model
--------------

The link model carries one lane at one corner, bit by bit. Its block figures
come from short runs that the model bench makes at the corner being judged,
through the corner's own header and netlist, and no figure is typed in from an
earlier run. Three decks and the bias's code-step bench make them.

* The front-end deck drives the pads from 50 ohm a side through the pads,
  termination, bias, buffer, both threshold stages at code 0 and both limiting
  amplifiers, each loaded with 30 fF a side for its two flip-flop data pins.
  Its AC run gives the response from the pads to the limiting-amplifier
  input, the termination and the pad capacitance, and the limiting
  amplifier's gain. Its two noise runs give the noise at the limiting
  amplifier's output and at the clock buffer's output. Its transient of a
  pad pattern of two ones and two zeros gives the delay from the pads to the
  latch input and through the limiting amplifier.
* The threshold deck holds the pads balanced, the mean of a data stream, at
  codes -32, 0 and +32, and takes each stage's output there and its gain from
  the pads at 100 MHz. Each threshold is the pad difference at which that
  output reaches zero at that gain, and a line through the three gives each
  comparator's step and its threshold at code 0.
* The amplifier deck ramps the pads down through code 0's threshold in 1 ns,
  once after holding both limiting amplifiers high and once from balanced
  pads, and the difference between the two inputs at which each output falls
  is the amplifier's thermal shift.
* The clock deck drives the 5 GHz clock through 50 ohm with 25 ps edges into
  the clock buffer, loaded by the lane's four flip-flops, two alignment
  latches and first divider, and gives the delay from the source's crossing
  to the latch clock's crossing and the clock's slope there.
* The code-step bench gives the DAC settling after a 63 to 64 and a -1 to 0
  step, and the model takes the longer.

The latency of 3.5 words is not measured. It follows from the lane's
structure: 12.4 ns through the 1:2 tree, then the word register and the
counter register.

The upper comparator decides bit n as::

    d[n] = v(t_c + nT + tau_n) + e_n > theta_0 + (2 D - 1) theta_A / G + Delta * c

where v is the pad-referred sample of the victim's precoded PRBS7 through the
FFE taps, the channel, the measured termination and pad capacitance and the
measured front-end response, plus that of the aggressor at a fixed shift,
polarity and phase. tau_n and e_n are Gaussian with the jitter and the noise
below, and theta_0 and Delta are the measured threshold at code 0 and step of
the sign-magnitude code c. theta_A is the limiting amplifier's thermal shift,
G the front end's gain at 100 MHz and D the comparator's share of ones (1/4
for the upper, 3/4 for the lower). The lower comparator is alike, and the decoded bit
is the XOR of the two. The sampling instant t_c is where the smaller of the
victim's two sub-eyes is tallest, and the aggressor takes the setting that
narrows a sub-eye most. A code presented during word k acts from bit 64k, and
until the measured settling time has passed only the magnitude bits common
to the old and the new code are on (a 63 to 64 step shows code 0). Decoded
bits reach the logic's input 96 bits after their decision, the 3.5 words to
the counter less the logic's own word and counter registers, and the monitor
shows the decision of bit 64(k-1) plus monitor_phase.

The noise is the limiting amplifier's output noise over its gain, referred to
the pads through the front end's gain at 100 MHz. The jitter is the clock
buffer's output noise over the clock's slope at the latch clock crossing,
added in quadrature to a stated source jitter of 0.1 ps rms. The sub-eye
width at 1e-12 is the worst-case opening of the statistical eye (every fixed
aggressor shift, polarity and phase) with the threshold held Q times the noise
clear of both levels, less Q times the jitter on each side, with Q = 7.03. A
closed eye prints 0. The source phase for the lane is the eye middle at the
limiting-amplifier input, the mean of the middles of the instants at which
each sub-eye is open at its comparator's code, plus the limiting amplifier's
delay less the clock path's delay, taken after the start of an even symbol at
the transmitter and modulo 200 ps. The 12.5 Gb/s estimate refits the taps for duobinary by least
squares at 80 ps, scales the aggressor's pulse by 1.94 (the channel's -25.75
dB at 5 GHz raised to -20 dB), and takes the Gaussian tail beyond half the
worst sub-eye height at the pad-referred noise, without the jitter.

The model bench printed the figures below in ``signoff sim`` runs on the
schematic, one a corner, before the logic's training was added to it.

=====================================  ============  ============  ============  ============
Figure                                 Typical       Slow          Fast          Cold
=====================================  ============  ============  ============  ============
Sub-eye width at 1e-12 (UI)            0.144         0             0.255         0.075
Width before the jitter (UI)           0.160         0             0.270         0.090
Sub-eyes at the pads (mV)              8.8, 12.3     10.5, 14.9    7.2, 10.0     7.9, 11.4
Sub-eyes at the amplifier input (mV)   32.5, 36.7    9.2, 14.5     48.1, 51.9    17.9, 21.8
Front-end gain at 100 MHz              1.85          1.78          1.86          1.67
Termination (ohm)                      99.7          147.3         68.7          89.8
Pad capacitance (fF)                   205           209           202           206
Noise at the amplifier input (mV rms)  0.61          0.67          0.55          0.53
Jitter, clock path and total (ps rms)  0.05, 0.11    0.10, 0.14    0.03, 0.11    0.04, 0.11
Clock delay (ps)                       17.7          24.7          13.4          20.0
Data delay, pads to latch (ps)         79.0          93.8          68.3          87.5
Limiting amplifier delay (ps)          10.8          17.2          7.2           10.7
Limiting amplifier gain (dB)           23.2          20.8          24.9          23.1
Source phase for the lane (ps)         128.0         137.5         120.8         131.7
Step (mV)                              1.315         1.343         1.304         1.283
Threshold at code 0 (mV)               -0.002        -0.002        -0.002        -0.004
DAC settling (words)                   0.43          0.59          0.32          0.47
Centre codes, upper and lower          +24.9, -26.4  +26.3, -29.2  +22.5, -23.4  +23.1, -24.9
log10 BER at 12.5 Gb/s, -20 dB         -0.04         -0.02         -0.69         0.00
Bench CPU time (s)                     147           173           184           244
=====================================  ============  ============  ============  ============

A Link built from each corner's block figures and run at its own centre codes
decoded 127712 bits after its latency without an error at every corner (seed
1). That count proves no low error rate.

**Limiting amplifier read as a loss.** With the threshold stages at codes
+45 and -45 in the AC run, each limiting amplifier's input sat about 120 mV
off balance, so it was saturated at the operating point and the run read a
gain of 0.009. The AC and noise runs hold both stages at code 0.

**One deck for the whole front end and clock.** The lane's front end with the
clock buffer and every latch in one deck needed 106 s of gmin stepping at
slow and failed its operating point at typical, on a NaN in an HBT
temperature of the bias cell. The data path's delays now come from the
front-end deck's own transient, and the clock path has a deck of its own.

**Bandgap operating point beside the latches.** With the bias cell's bandgap
and replica loops, the clock deck's operating point failed at typical even
from nodesets of the front run's solution, with the clock balanced or held
high, while the bias and clock buffer alone solved in under a second. The
clock deck now skips the operating point. The bias cell's nodes are held at
the front run's solution as the transient's initial conditions. The clock
buffer's noise is taken in the front run, where it drives only the divider,
so the latches' load is missing from its noise band and the jitter errs high.

**Pad pattern stalled at cold.** With the clock buffer and the divider in
the front-end deck, the pad pattern's transient had not finished after 10
minutes at the cold corner, while the front end alone took 35 s. The pattern
now runs in a deck of its own without them.

**Slow threshold sweeps at cold.** Each DC point took about a second at the
cold corner, so sweeping the full +-0.3 V in 4 mV steps took 102 s. Each
code's sweep now covers nine points around its design threshold, which
gives the same step to four figures at typical.

**Coupled pattern with an offset.** A pad pattern that started at one level
charged the coupling capacitors at the operating point and shifted the pads
by 0.2 V, so no crossing was found. The pattern rests at zero until one
pattern length before its first change.

**Settling with the first level shifters.** With the first cut's level
shifters the code-step bench found the threshold still 3.2 mV (typical) and
3.4 mV (slow) from its final value 30 ns after a 63 to 64 step and gave no
figure, so the model stopped there. With the faster level shifters the
threshold settles in 2.7 ns at typical and 3.8 ns at slow.

**Dip in the threshold stage.** The sub-eye width was met at fast alone
(0.144 UI at typical, 0 at slow and 0.075 at cold in the last whole CI run
before this change). AC runs of the stage alone at codes 0, +-64 and +-127,
driven from the input buffer as the ``tstage`` bench drives it and loaded by
a limiting amplifier with 30 fF a side (``signoff sim``, typical and slow,
schematic), split its response node by node. At code 0 it fell to 0.885 of
its 100 MHz value at 3 GHz at typical and to 0.908 at 2 GHz at slow. The
table below gives each part at typical.

==================================  =======  =======
Part, ratio to 100 MHz              3 GHz    5 GHz
==================================  =======  =======
Follower, E over the input          0.956    0.941
Shift resistor, F over E            0.904    0.917
Pair and cascode, output over F     1.024    1.056
Stage, output over input            0.885    0.911
==================================  =======  =======

The dip is the divider of the 80 ohm shift resistor and its 1 pF bypass
against about 110 fF at F. That capacitance is 48 fF with no switch on at F
and 176 fF with all 254 units there, because each switch that is on hangs
its cascodes' drains on F. The followers droop into the same DAC capacitance
on E, and the tails' capacitance lifts the pair above 3 GHz. A 15 pF
collector-feed bypass cut the followers' collector swing tenfold and left
the response as it was. The cascode base network and self-heating were not
varied on their own.

Two attempts at the width followed, each on the schematic through
``signoff sim``. The first raised the bypass to 3 pF, which leaves a 4 %
dip between 1 and 2 GHz at typical. A larger one slows a code change, and
the code-step bench at slow gave 3.81, 4.86, 5.37 and 6.35 ns with 1, 3, 4
and 6 pF against 6.4 ns. Cascodes in two fingers ran the model's
pad-pattern transient for over 12 minutes at typical against 17 s, and were
dropped. With the 3 pF bypass alone the model gave 0.184 UI at typical and
0.061 at slow. The second added a series rsil and cap_cmim network across
the degeneration, which lifts the pair's gain above about 0.5 GHz. The
table below gives the model's sub-eye width with each network (model bench,
3 pF bypass).

==============================  =======  =======  =======  =======
Network                         Typical  Slow     Fast     Cold
==============================  =======  =======  =======  =======
None                            0.184    0.061    not run  not run
2.5 kohm, 80 fF                 0.224    0.101    not run  not run
1.2 kohm, 165 fF                0.264    0.151    0.295    0.215
0.7 kohm, 0.26 pF               not run  0.211    not run  not run
0.7 kohm, 0.13 pF               not run  0.191    not run  not run
0.7 kohm, 0.40 pF               not run  0.201    not run  not run
0.41 kohm, 0.39 pF              0.334    0.291    0.265    0.305
==============================  =======  =======  =======  =======

With the last network the stage sat 1.0 dB (typical) and 1.1 dB (slow)
above its 100 MHz gain from 2 to 5 GHz, the front end passed 1.89 GHz at
slow, ``tstage`` at slow gave 29.5 GHz least with 0.97 % spread over all 255
codes, the code-step bench 4.57 ns at slow and the stress bench 1.211 V at
slow and 1.359 V at cold. The whole lane at slow then stopped 0.8 ns into its
transient on a time step too small, in the lower limiting amplifier, at the
divider's reset edge. It stopped there with the peaking network alone and
with the bypass alone as well, and with the gear method or a tighter
truncation tolerance. The same deck with the reset edge moved from 0.8 to
0.75 ns ran past 1.5 ns, where it was cut, so the stop sits at that
breakpoint rather than in the stage, and it is not mended yet. The logic bench at typical trained one of its 20
seeds 1.07 codes from the model's centre against the case's 1 code. The
stage was therefore returned to its 1 pF bypass without peaking, and the
width row stays open with both attempts recorded.

**DC thresholds against a data stream.** The model took each threshold from
DC sweeps, and at slow it put the lower comparator's sub-eye centre 3.1
codes further out than the transistor lane found it. Each npn13G2 follows
its dissipation with a thermal time constant of about 5 ns (the kit's rth
times cth). In a DC sweep the threshold stage's pair is balanced at the
crossing, while in a stream it sits at the temperatures of the stream's
mean, with its pair unbalanced by the threshold. The model now takes the
thresholds at balanced pads and the gain at 100 MHz, above the thermal
corner. At slow that gives a step of 1.388 mV against 1.343 mV in DC.

**Limiting amplifier's thermal shift.** The lane's limiting amplifiers
switched at about +3 mV (upper) and -4 mV (lower) at their inputs at
typical and slow, read at each output crossing from the lane's waveforms.
Their pairs switch fully, the upper comparator decides 1 a quarter of the
time and the lower three quarters, so the side that conducts more runs
hotter and the threshold moves towards the rarer level. The amplifier deck
measures the shift after holding the output high (-3.84 mV at slow), and the
model puts (2 d - 1) times it on each threshold, with d the comparator's
share of ones. The ramp lets about a tenth of the shift relax, so the
figure errs low.

**Amplifier ramp too short.** The first ramp ran the pads from +8 to -8 mV,
and with the peaking stage of the second width attempt the held amplifier at
typical had not switched when it ended, so the logic bench stopped on the
missing crossing (``signoff sim``, schematic). Its shift there proved to be
-6.4 mV at its input. The ramp now spans +-25 mV at the pads in the same
1 ns, and the two ramps still share every delay.

11. Lane on the trained codes
-----------------------------

The lane bench measures the model's block figures at its corner and trains
the logic on that model in Icarus, at the aggressor setting that narrows a
sub-eye most. A front-end run on the transistors starts from the trained
codes and moves each code onto the sub-eye centre that it measures at the
limiting-amplifier input. The clock source's phase comes from the model at
the lane run's own aggressor setting: its eye middle at the moved codes, plus
the limiting amplifier's delay, less the clock path's delay. The lane prints
the trained codes, the model's centres, the transistors' centres and both
comparators' clock offsets, so the model's error is in every run.

**Trained codes and the model's phase missed.** The first lane run on the
trained codes and the model's phase alone (``signoff sim``, typical,
schematic, seed 1, 136 bits) had 6 wrong bits. Three were decided at the
upper comparator's latch, and at the lower comparator one at the threshold,
two at the sampling phase and two at the latch. The trained codes were 29 and
-24, the lower threshold sat 18.5 mV from its sub-eye centre at the
limiting-amplifier input, and the latch clock crossed 0.133 and 0.173 UI
before the two eye centres. The model gave 48.1 and 42.7 mV of sub-eye at the
limiting-amplifier inputs where the transistors gave 40.1 and 30.6 mV (39.4 %
apart). The model's front end is the small-signal AC response from the pads
to the limiting-amplifier input, and the transistor front end compresses
the outer levels and moves the middle one, which a linear model cannot show.
The codes then trained were also taken on a model that counted the logic's
two registers twice (section 9). The lane therefore moves from the trained
codes and phase onto the transistors' own centres. With that, the next run
(same settings) gave no wrong bit in 136, codes 30 and -17, the clock 0.046
and 0.056 UI from the eye centres, and 38.4 % between the model's and the
transistors' sub-eye heights. The model's phase had put the latch clock
0.138 and 0.218 UI early. A large-signal front end in the model is the next
attempt at the agreement row, and until then the clock_offset row and the
model_agreement row stay open.

**Stream begun from a held level.** The transistors' sub-eyes at the
limiting-amplifier inputs were 20 to 57 % smaller than the model's, and their
centres lay 4 to 12 codes above the model's at every corner. The same
front-end response applied to the lane's own pad waveform gave the
transistors' sub-eyes within 6 %, so the pads differed, not the front end.
The transmitters held their first level from time zero, and the channel's
tail holds a symbol for hundreds of UI, 20 mV of a held level at bit 8 and
5 mV at bit 160. The lane's pads therefore sat 17 mV above the model's over
the first 20 bits and 5 mV above it at the end. The pad file also ran 10 ps
behind the symbol times that the bench aligns on. The channel run now sends
two PRBS7 periods ahead of the lane's bits, the lane takes the stream from
the bit after them with its exact times, and at typical (``signoff sim``,
schematic, seed 1) the pads' sub-eyes after the front-end response came
within 6 % of the model's with symmetric centres.

**Temperatures at the operating point.** With the stream joined at its
first sample, the operating point held the pads at that sample's 98 mV, and
every HBT started at the temperatures of that one level. A run of the front
end with self-heating off in every npn13G2 (a copy of the centring deck at
typical, outside CI) left 0.7 mV rms between the transistors and the linear
model and no offset, against 1.4 mV rms and offsets of 1.0 and 4.2 mV with
it on.
The pads now start balanced, the stream's mean, which gave 0.8 mV rms and
offsets of -1.4 and +2.0 mV, the steady thermal shifts of the two stages
that section 10 describes.

**Model's phase at the tallest instant.** The model put the clock where the
smaller sub-eye is tallest, while the clock_offset row measures the clock
against the middle of each eye at its latch input. At the trained codes the
model's sub-eyes are open from -8 to +18 ps and from -11 to +28 ps about
that instant at typical, so their middles lie 5.0 and 8.5 ps later. The
model now gives the mean of the two middles. With the stream, the balanced
start and the middle, the lane on the trained codes and the model's phase
alone gave no wrong bit of 136 at typical (``signoff sim``, schematic, seed
1), the clock 0.006 and 0.026 UI from the two eye centres, and 8.8 % between
the model's and the transistors' sub-eye heights.

**Trained codes alone at slow.** The same flow at slow missed 2 bits of 136
at the lower comparator's sampling phase. The codes trained on the model
were 24 and -31, where the transistors' centres were 25.86 and -26.14, so
the lower threshold sat 12.0 mV under its sub-eye centre at the
limiting-amplifier input, in a sub-eye of 25.7 mV, and its eye centre at the
latch input lay 0.10 UI after the clock. At the worst aggressor setting the
model's slow upper sub-eye is under 4 mV at the pads, its comparator's
errors end the lower comparator's scan, and the scan stopped at -25 on one
side of a plateau that reaches -21. Trained at the lane run's own aggressor
setting instead, the logic started the scan 4.7 codes from the lower
centre, found no clean upper code and ran the upper code to its rail. The
lane therefore keeps the centring run on the transistors, and the clock now
follows the model's eye middle at the centred codes without a second run.

**Model agreement, three attempts.** The row asks the model's sub-eye heights
at the limiting-amplifier inputs to lie within 20 % of the transistors'.
The first attempt, the small-signal front end of section 10, gave 38.4 to
56.6 % in the last whole CI run before this work. The second put the lane's
stream in its steady state (above), which gave 20.0 % at typical in a
``signoff sim`` run. The third started the pads balanced and took the
thresholds and the limiting amplifier's shift as a stream sees them and the
clock at the eye middle, which left the heights as they were and brought
the centres within 1.3 codes of the transistors' at the lane's aggressor
setting (26.10 and -25.29 against 25.85 and -26.15 at slow). The CI run of
96d36f8 (schematic, seed 1) then gave 8.8 % at typical, 22.7 % at slow,
8.5 % at fast and 20.5 % at cold. At
slow the model's front-end response applied to the lane's own pad waveform
gave the transistors' sub-eyes within 2 % (13.86 against 14.02 mV
pad-referred, upper), while the model's own pads gave 17.16 mV. The slow
corner's termination reads 147 ohm, and the model computes the pads from
the channel's full scattering matrix into that load, while the lane drives
them from the channel view's open-circuit voltage behind 50 ohm. The row
stays open at slow and cold with these three attempts recorded.

**Lane run time with KLU and a file source.** A copy of the lane deck at
typical from the last whole CI run, cut to 4 ns, was run four ways (outside CI, schematic). The
default solver took 880 CPU seconds for the operating point and 231 for the
transient, KLU 224 and 135. Device evaluation then takes nine tenths of the
time, so the solver is no longer the limit. The pads were driven by PWL
sources with a point every 10 ps, and ngspice cuts the time step to a tenth
of the breakpoint spacing after every breakpoint. An XSPICE filesource
interpolates the same points without breakpoints, and with it the transient
took 1247 time points instead of 2349 and 83 CPU seconds, 2.1 a bit time.
Skipping the first plain Newton solve, which always ends on a NaN in an HBT's
temperature, saved another 46 s of the operating point, but with the bias
cell's loops the lane runs KLU with a 1 Tohm shunt on every node and without
that skip (section 8). A largest step of
6 ps instead of 4 ps saved only 18 % more and was not taken. Source stepping
in place of gmin stepping failed on the same NaN. The earlier finding that
KLU needed true gmin stepping no longer holds against the default solver,
which needs it too.

**CMOS tree power run.** The lane's run of the CMOS tree for its 1.2 V
power took 162 s at typical with the default solver. With KLU a copy of it
took 135 s and gave the same supply currents to seven figures, so the tree's
decks now use KLU.

**Lane at every corner.** In the two whole CI runs before the steady stream
(schematic, seed 1, 136 bits a corner, the same figures in both) the lane
gave no wrong bit at any corner. Its front-end run moved the trained codes by
4 to 12 codes onto the transistors' centres, the model's phase put the latch
clock 0.11 to 0.28 UI early, and the slow corner's smaller sub-eye at the
limiting-amplifier input came to 15.4 mV. The two runs took 205.9 and 199.8
CPU minutes.

In the CI run of 96d36f8, with the steady stream, the stream thresholds and
the eye middle (schematic, seed 1), the lane again gave no wrong bit of 136
at any corner. The model at the lane's aggressor setting put the sub-eye
centres within 1.3 codes of the transistors' at every corner (19.66 and
-19.26 against 20.74 and -20.53 at fast), and the centring run moved the
codes trained at the worst setting by 0 to 5 codes, to (24, -24) at
typical, (26, -26) at slow, (21, -21) at fast and (22, -22) at cold. The
latch clock at the model's eye middle sat 0.002 to 0.047 UI from the eye
centres, so the clock_offset row is met at every corner. The smaller
sub-eye at the limiting-amplifier input came to 40.3, 24.9, 51.2 and 26.1 mV
(typical, slow, fast, cold), the largest HBT VCE to 1.358 V (fast), and the
run took 191.0 CPU minutes, 36 minutes on 8 cores.

**Crossed corners, first runs.** The short benches were run once outside CI
(``signoff sim`` with a private configuration, schematic) at three crossed
corners: fast devices at 125 C and low supplies, slow devices at 125 C with
bcs passives, and fast devices at -40 C with wcs passives. The start-up and
code-step benches met their rows at all three (V_ref within 1e-7 %, settling
2.6 to 3.6 ns). The latch bench met its rows at the first two (tail VDS at
least 1.32 V, HBT VCE at most 1.12 V), the CMOS tree passed 288 bits at the
first, and the threshold-stage bandwidth at the first was 36.7 GHz with a
4.0 % spread. The stress bench had not finished after its 5 minutes at any
of the three, on a machine loaded with a CI run. The latch bench at the
third corner and the CMOS tree and bandwidth benches at the other two were
stopped unfinished to leave that run its cores. Those cases and the
threshold, model and lane benches were run in the second runs below.

**Crossed corners, second runs.** The remaining benches were run once
outside CI on the version of the CI run of 96d36f8 (``signoff sim`` with
the private configuration, schematic, seed 1), with the table below as
their figures. Fast devices at 125 C and low supplies are hot_fast, slow
devices at 125 C with bcs passives slow_bcs, and fast devices at -40 C with
wcs passives fast_wcs.

======================================  ============  ============  ============
Figure                                  hot_fast      slow_bcs      fast_wcs
======================================  ============  ============  ============
Lane bits in error / compared           0 / 136       no run        0 / 136
Smaller sub-eye at the amplifier (mV)   41.0          no run        35.1
Model against transistors (%)           12.9          no run        19.6
Clock from the eye centres (UI)         0.052         no run        0.043
Largest HBT VCE in the lane (V)         1.165         no run        1.369
Sub-eye width at 1e-12 (UI, model)      0.082         0.153         0.105
Training time (us, model and logic)     41.2          46.9          38.5
Threshold step (mV)                     1.324         1.324         1.331
Threshold range (mV)                    +-170.6       +-169.9       +-171.1
Stage bandwidth, least / spread         36.7 / 4.0 %  33.5 / 0.5 %  51.1 / 7.1 %
CMOS tree bits in error / compared      0 / 288       0 / 288       0 / 288
Latch tail VDS / largest VCE (V)        met           met           1.45 / 1.17
======================================  ============  ============  ============

The hot_fast stage bandwidth and CMOS tree and the latch rows of the first
two crossings are those of the first runs above, whose cells this version
keeps, and the threshold rows were met at every crossing. Three cases failed. The whole lane's operating
point at slow_bcs stopped on a time step too small in the bias cell's
amplifier device (xqa), after its front-end runs had passed, so that corner
has no lane figures. The stress bench's operating point stopped on the same
device at all three crossings, once its time-out was raised to let it reach
it. The sub-eye width misses at all three, as it does at the locked corners.
The clock at hot_fast sat 0.052 UI from one eye centre, just outside the
project's own 0.05 UI row. The bias cell's start-up bench reaches V_ref at
every crossing in its transient, so the failures are the operating points
of decks that hold the bias cell, and no mend is made here.

In the run at typical above the lane's own transient and operating point
took 636 CPU seconds for 201 bit times, 384 of them in the transient (1.9 a
bit time), its two front-end runs 227 and the block runs of the model with
the training about 300, 20 CPU minutes for the bench in all.
