.. ===========================================================================
.. design_notes.rst        Design failures met and how each was fixed
.. ===========================================================================

Design notes
============

Each note gives what failed, the cause and the fix. Figures are from
schematic runs of the named bench at the typical corner unless the note says
otherwise. How each block works is described in the datasheet, and the
current figures are in the results of the readme (section 2).

1. Device tables
----------------

**HBT sweep failed at the slow corner.** With a fixed VBE window up to 1.10 V
at 125 C, the self-heating network received a NaN and gmin stepping hit a
singular matrix, because the thermal nodes started from a poor guess. The
sweep sets ``.nodeset`` on every thermal node and moves the VBE window with
temperature, so the hot table ends at 5 mA per Nx less one row.

**No 1 GHz point in the AC sweep.** A stop frequency of 3 THz spread the
points so that none fell on 1 GHz, where gm is read. The sweep stops at 1 THz.

**Model gate capacitance not trusted.** The PSP model's ``cgg`` output reads
3.9 fF for a 10u/0.13u lv NMOS where an AC run gives 16 fF. The tables take
fT from the AC run only.

2. Channel and transmitter
--------------------------

**Sub-eyes with the aggressor smaller than planned.** The locked rows put the
crosstalk only 10.5 dB below the through path at 5 GHz, and the FFE lifts the
aggressor's high frequencies. At its worst shift and phase the pad sub-eyes
are 17.8 mV (upper) and 24.5 mV (lower), against the plan's 36 to 61 mV. The
channel may not change, so the sub-eye row is at risk at the slow corner.

**First vector fit failed.** The delay taken from the phase slope at 20 to
30 GHz was longer than the true signal front and left a non-causal residual.
The delay is now the impulse response's front less 30 ps.

**Port reflections could not be fitted.** With the delay removed, far-end
reflections become non-causal and near-end responses carry cable echoes every
55 MHz. Reflections are time-gated at each port to about 2.5 ns, and the
dropped echoes are below -34 dB.

**Fit missed the skin-effect bend below 1 GHz.** Points are log-spaced below
1 GHz, with 8 real and 45 complex poles and passivity enforced to 100 GHz.

**Channel slow in ngspice's default solver.** It took about 57 s per
simulated nanosecond, against 5 s for 14 ns with KLU. The channel decks use
KLU, and the lane runs its channel in a separate run (section 6).

**Garbled numbers read as 1.0.** ngspice reads a value such as ``1.0e+x`` as
1.0. The channel file check validates every value.

3. Front end and bias
---------------------

**Buffer cascode near the VCE limit at slow.** With its base 0.4 V below vcc
at typical, the drop grew to 0.70 V at slow and the off-side cascode reached
1.398 V at +-500 mV. The bias resistor now drops 0.32 V at typical and
0.50 V at slow, giving 1.19 V at worst.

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

**Output cascode over the VCE limit at cold.** With the base drop held at
0.5 V at every corner by the replica loops, the output cascode reached
1.405 V at cold with +-500 mV at the input. At 0.45 V it reaches 1.351 V, and
the input devices 1.359 V.

**Threshold bench slow.** With cross-coupled level shifters every code change
made ngspice fall back to gmin stepping, about 700 Newton iterations. One
nested sweep and level shifters that hold no state (hv pull-downs on hv PMOS
sources) cut the time by a third.

**Sweep window at slow.** The step at the stage input grows 1.49 times with
rsil, so no crossing was found. Both benches sweep 0.5 to 1.7 times the
design threshold.

**Slow code settling.** With the first cut's 5 uA pull-ups the code-step
bench found the threshold still 3.2 mV (typical) and 3.4 mV (slow) from its
final value 30 ns after a 63 to 64 step, gave no figure, and the model bench
stopped there. Each source now gives 12 uA per micron of switch gate.

**Both switches of a bit off together.** At 12 uA a micron with a fast hv
pull-down, a 63 to 64 step took 7.2 ns at slow, because the cascode node
collapsed while both switches were off and kicked ``idac`` by 19 mV for about
10 ns. A weak-PMOS inverter ahead of each pull-down delays every turn-off by
about 1 ns, and the steps settle in 2.2 and 3.8 ns at slow. Sources of 6 and
9 uA a micron gave 11.3 and 6.1 ns.

**Dip in the stage's response.** The sub-eye width was met at fast alone.
AC runs of the stage at codes 0, +-64 and +-127 (``signoff sim``, typical and
slow) fell at code 0 to 0.885 of the 100 MHz value at 3 GHz (typical) and
0.908 at 2 GHz (slow). The 80 ohm shift resistor and its 1 pF bypass divide
against 48 to 176 fF at F, which grows with every switch on there. A 15 pF
collector-feed bypass left the response as it was.

**Sub-eye width, first attempt.** A 3 pF shift bypass (``signoff sim``)
leaves a 4 % dip between 1 and 2 GHz, and the model bench gave 0.184 UI at
typical and 0.061 at slow. A larger bypass slows a code change, 3.81, 4.86,
5.37 and 6.35 ns at slow with 1, 3, 4 and 6 pF against 6.4 ns. Cascodes in
two fingers ran the model's pad-pattern transient over 12 minutes against
17 s and were dropped.

**Sub-eye width, second attempt.** A series rsil and cap_cmim network across
the degeneration, with the 3 pF bypass, lifts the pair above 0.5 GHz. The
model bench gave 0.224 and 0.101 UI (typical, slow) with 2.5 kohm and 80 fF,
0.191, 0.211 and 0.201 UI at slow with 0.7 kohm and 0.13, 0.26 and 0.40 pF,
and at typical, slow, fast and cold 0.264, 0.151, 0.295 and 0.215 UI with
1.2 kohm and 165 fF, and 0.334, 0.291, 0.265 and 0.305 with 0.41 kohm, 0.39 pF.

**Lane stopped with the second attempt.** With 0.41 kohm and 0.39 pF the
stage sat 1.1 dB above its 100 MHz gain from 2 to 5 GHz at slow, and the
``tstage`` (29.5 GHz, 0.97 %), code-step (4.57 ns) and stress benches met
their rows. The whole lane at slow stopped 0.8 ns in, on a time step too
small at the divider's reset edge, and ran on with that edge at 0.75 ns. The
stage went back to 1 pF, and the reset is now released between clock edges.

**Logic bench missed with the second attempt.** On the model of that stage
the logic bench at typical trained one of its 20 seeds 1.07 codes from the
model's centre, against the case's 1 code.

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

**Stage bench's operating point at fast.** With the bandgap's new start-up
the ``tstage`` deck's DC sweeps at fast lost their operating point in the
bias cell on a NaN in an HBT temperature (CI run of 1de2386, schematic). A
1 Tohm shunt on every node gives each node a path to ground, and the fast
corner's flatness and code spread then read 0.477 and 0.103 dB.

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
steps. All sources share edge times and the seed sets the PRBS phase.

**Tree outputs out of the logic's order.** Each cmos_demux gives its
earlier bit on q1, and the tree wired q0 to the lower-numbered net, so each
lane's groups of eight reached the logic reversed within the half-word (a
short latency run, ``signoff sim``, typical and slow). The tree bench matched
outputs in any order and fed the converters in natural order. Each demux now
drives the lower-numbered net from q1, and the bench counts in the logic's order.

**Tree bench stopped at fast in the lane's order.** Fed in the lane's order,
the tree bench at fast stopped 31 ns in on a time step too small in a
converter's HBT (CI run of 1de2386, schematic). The run had no largest
step. A 20 ps largest step carries it through, 0 of 288 bits in error.

6. Lane bench
-------------

**Error in the first word.** Closed on behavioural stand-ins of every leaf,
the lane gave 1 error in 200 bits, in a word sent while the channel still
carried the start-up. Words holding any of the first bits sent (8 in the
transistor lane) are left out of the count.

**Clock offset at start.** A clock source that starts at a rail charges its
coupling capacitor to that rail for a microsecond. Every source starts at its
common mode, and the clock and the pads are driven at their inputs' common
modes without coupling capacitors.

**ngspice output interpolation.** ``.options interp`` with a maximum step
above the output step wrote values of tens of volts past 3.8 ns. The lane
writes the solver's own time points.

**No operating point for the lane.** Gmin and source stepping both failed
after about 8 minutes, though the front end alone converged. The 50 uA
reference drives the bias line, with no DC path until its diode conducts, to
an absurd voltage, and every HBT on it reports a NaN temperature. The bench
solves the analog blocks alone at the same corner and codes and sets their
voltages as nodesets, and the lane then converges by dynamic gmin stepping.

**Divider reset drove the clock converter over 1.4 V.** The reset pulls the
slave latch's low side 0.8 V below vcc (1.2 V at slow), and the converter's
input follower on those outputs reached 1.59 V just after reset. The
divider's qbp/qbn outputs are now the master latch's load nodes, which the
reset does not reach, and the converted clock rises mid-bit of the data.

**Clock phase far off.** Three runs at typical differed only in the phase:
43 errors in 64 bits half a UI from the mean zero crossing, 59 in 136 from
the FFE fit's cursor time plus the measured delays, 3 in 136 at the measured
eye centres. A shifted sub-eye crosses zero away from the symbol boundary.
The eye centre is the middle of the longest run of 2 ps sampling times whose
decisions all match, from a short front-end run with the channel's data.

**Bits in error at typical with the aggressor.** At the measured eye centres
3 of 136 bits stayed wrong. The upper sub-eye at the limiting-amplifier input
was open over about 6 ps and the lower comparator missed about 2 bits in 36
at every phase, because the pad sub-eyes with the aggressor were 18 and
25 mV. The low-pass of section 7 followed.

**Lane run time.** The channel's output resampled every 2 ps made every point
a breakpoint, and the lane took 0.43 ps steps, about 150 CPU s per simulated
ns. At 10 ps (near 1 % interpolation error at 5 GHz) the steps average
1.6 ps and the lane runs at about 55 s per ns.

**Channel in the lane deck.** The channel cost about a minute per nanosecond
in the default solver, and KLU stopped the lane with a time step too small.
The channel and both transmitters run first into an open far end, and the
pads are driven from that voltage behind the channel's 50 ohm.

7. Front-end filter and threshold codes
---------------------------------------

**Codes off the sub-eye centres.** A rerun of the first lane at typical (seed
1, 136 bits) gave the same 3 wrong bits, all decided at the lower
comparator's flip-flops. Its sub-eye at the limiting-amplifier input was open
by 29.8 mV, with the centre 37.7 mV above the threshold (14.3 mV for the
upper). The codes were the channel model's pad centres over the design step.
They came next from the centres measured at the limiting-amplifier inputs.

**Short centring window.** A 48-bit centring run (first ladder) put the
centres at codes +37 and -9, because the cable's slow tail moves the levels
with the pattern's running balance. The run now covers every compared bit.
The middle level still sits at about +6 mV (levels -88, +6 and +98 mV), so
the codes are unequal (+30 and -17 at typical in the CI run of the built
ladder).

**Alignment on a closed sub-eye.** The same run read the lower sub-eye as
-176 mV and moved its code to +16, because a threshold outside the sub-eye
gives the same decision at every alignment. The limiting-amplifier input is
linear in the pad voltage, so the sub-eyes there are aligned by correlation
with the symbols' levels.

**The model's worst aggressor setting misread.** ``pad_levels`` took the
worst phase from the shift axis and the worst shift from the phase axis, and
failed once the worst shift passed 99. Each index is read from its own axis.

**First ladder lost the operating point.** The first rppd and cap_cmim
ladder (about 0.8 and 1.1 kohm) moved its band 0.67 to 1.26 times typical,
because the stage inputs set its output pole. Its CI run gave 3 wrong bits
of 136 at slow (sub-eyes -6.1 and -3.4 mV) and stopped at fast and cold on
the operating point, the followers' bases on 1.9 kohm. A ladder of about 220
and 320 ohm with larger capacitors moves 0.75 to 1.27 times.

**Whole lane's operating point at cold.** With the built ladder it still
failed from the blocks' start values. It converged, after about 10 CPU
minutes of gmin stepping, from the front end's own operating point solved
first at the same codes, which the lane bench now uses.

**Slow corner closed.** Behind the transistor front end's AC response the
model gave 11.6 and 15.4 mV, 0.07 and 0.11 UI at slow with the first ladder,
and 15.2 and 18.9 mV, 0.11 and 0.15 UI with the built one (pad-referred).
The CI run of the built ladder gave 2 wrong bits of 136 at slow, with
sub-eyes of 8.0 and 6.2 mV. The slow band is 0.75 of typical. A pole trim or
a front end whose band moves less is needed.

**Slow band still short after the flat stage.** The ladder's band follows
the passives (0.75 of typical at slow). With the flat stage the model bench
gave 0.334, 0.311, 0.305 and 0.295 UI (typical, slow, fast, cold), but once
the model kept the pulse ahead of the cursor (section 10) it gave 0.294,
0.261, 0.265 and 0.255 UI (``signoff sim``, schematic), under the 0.28 UI
at slow that leaves room for the extraction. Both sections now carry a
five-bit cap_cmim bank whose code the logic sets after reset from an RC
replica (datasheet, section 5), which gave 0.300, 0.285 and 0.294 UI at
slow, fast and cold (model bench, ``signoff sim``, schematic).

**Bank switch across the pair floated.** A switch between the two sides of
a unit had no DC path when on, so its nodes drifted to 0.32 V at cold on
gate leakage and the bank's step came out 9 % larger than the replica's. Each
unit now switches its lower plate to vss, as the replica's unit does.

**Replica comparator late at cold.** With its threshold at vdd / 2 and a 2u
pair, the StrongARM latch had not resolved when run fell 0.3 ns after the
strobe, and read codes 6 to 8 as 0 with the ramp above the threshold. The
threshold is now 2 vdd / 3 and the pair and tail 4u, and the logic holds
run high through the edge that reads the decision, so the discharge never
races the latch.

**Replica comparator skewed by its SR latch.** Driven directly, the held SR
gates loaded one latch output about 2 fF more, and a ramp 10 to 13 mV above
the threshold still decided 0. Equal inverters now sit between the latch and
a NOR SR latch.

**Bank switches cost the aggressor's band.** 0.4u switches a unit cost the
ladder 0.9 dB of loss at 14 GHz, where the aggressor sits, against the
ladder without a bank (typical, code 14). 0.8u switches cost 0.4 dB.

**A large pre tap lost in the lane.** Taps fitted without a bound, (0.18,
0.48, -0.34), ranked better in the model at every corner (35.0 and 38.4 mV at
typical). The lane at typical (seed 1, 136 bits) made no error, but its
sub-eyes were 27.4 and 16.6 mV against 40.3 and 31.7 mV with (0.04, 0.60,
-0.36). The cause is not found, and the fit keeps the pre tap within 0.04.

**Lane run time with the low-pass.** In the CI run of the built ladder the
lane's transient took 1561 to 1951 CPU seconds a corner (7.8 to 9.7 a bit
time) and its other runs 474 to 631 more, and the whole run 218.2 CPU
minutes against 200. KLU and a file source followed (section 11).

**CI printed no CPU time.** The first report read 0.0 minutes, because the
shell's ``times`` builtin ran in a pipe, a subshell with no children of its
own. It now writes to a file from the shell itself.

8. Bias with a bandgap and replica loops
----------------------------------------

**Step followed rsil.** A plain mirror for the DAC gave 1.815 mV at slow and
0.978 mV at fast. The replica of the buffer's half-circuit gives 1.286 to
1.347 mV (``signoff sim`` of the threshold bench, one corner a run).

**Bandgap slope.** With R2/R1 = 9.5, V_ref was 1.175 V at -40 C and 1.286 V
at 125 C, because VBE at 10 uA falls only 1.1 mV/K. R2/R1 = 6 gives 1.195 to
1.213 V.

**Replica saturated.** A 20u/1u PMOS mirror needed 2.3 V of VSG, which
saturated the replica pair and left ``idac`` at zero. 80u/0.5u needs 1.2 V
and leaves 0.66 to 0.75 V of VCE. At cold the folding device left its sink
at 0.17 V, and half-density devices raised it to 0.27 V.

**Operating point of larger decks.** With latches on its lines the bandgap
failed under gmin and source stepping even from nodesets, and KLU ran out of
memory on nodes that float in DC. The latch bench, the model's clock deck and
the lane hold the bias nodes at a smaller deck's solution as the transient's
initial point and put 1 Tohm on every node. Ideal replica emitter resistors
made it converge, so the rsil model under stepping is part of the cause.

**Start-up stalled with an amplifier offset.** Copies of the cell with
+10 mV on the amplifier's second input or +2 % on a mirror stayed 39 to 50 %
short at typical, fast and cold (start-up bench). The release at 15 uA of
branch current left the core's drive at 17 nV to 0.1 mV. A comparator now
holds the second stage on until the core's own node passes a diode at 0.5 uA,
a drive of 19 to 30 mV, with a start current from the iref mirror.

**Start-up without iref.** A start current straight from vcc drove the core
to 2.4 V with iref absent, and the slow late-iref run stopped on a time step
too small. The start current comes from the iref mirror, so it is zero
without iref. The copies' DC solves start with 1 V at iref, and the start-up
runs take 1 ns steps, after slow_bcs stopped in the release diode at 2 ns.

9. Training logic
-----------------

**Icarus took 5.2 ms a word.** Loops in ``always_comb`` blocks of the 1:2
stage and the checker, and a PRBS7 generator that recomputed 64 bits every
word, were evaluated bit by bit. Generate loops of continuous assignments,
vector expressions in the checker and a generator that advances only in
loopback brought Icarus to 0.11 ms a word.

**read_slang makes no latch.** With a case default removed from an
``always_comb``, Yosys built a combinational loop rather than a latch cell.
The synthesis test runs ``check -assert`` after synthesis and again after
mapping, besides failing on any latch cell.

**Mapped flip-flops looked undriven.** ``check -assert`` after ``dfflibmap``
and ``abc`` reported every flip-flop output as undriven until the Liberty
file was read as a cell library first.

**Latency counted twice.** The model delayed the bits on ``d`` by the whole
3.5 words to the counter, and the logic added its two registers again. The
skip came to 5 words, one short, and the logic bench (``signoff sim``)
trained every seed up to 4.05 codes off, 26 failed checks. The model now
delays the bits by 3.5 words less the logic's two registers.

**Latency run stopped at cold.** The transistor run that measures the
deserialiser's latency (about 3 words at every corner) stopped 40 ps in at
cold on a time step too small in an XOR's HBT, with a 10 ps largest step, so
the model bench gave no figure there (``signoff sim``). A 2 ps step and a
1 Tohm shunt on every node carry it through.

**Centring time-out case fell in the wrong scan.** A 1000-word centring
time-out fired 1911 words into centring, in the lower threshold's scan,
because the upper one centres in about 910 words at typical. The logic
bench's case uses 400 words.

**Skip built per corner.** The benches built the logic with a skip computed
per corner, 9 words at slow, while the chip carries the RTL's 6, so the lane
ran on codes from a logic that is never made. Every bench now builds the
RTL's default, read from its source, and the model bench prints the skip
that its corner needs in a row of its own (``model``, ``signoff sim``).

**DAC codes through gates.** The sign-magnitude conversion and the bank-code
multiplexer sat between the registers and the DAC pins, so a code change
could turn a DAC bit off for a whole settling. Both now sit ahead of their
registers, so every pin comes from a flip-flop with no word added, and a
synthesis test checks each pin's driver.

10. Link model
--------------

**Limiting amplifier read as a loss.** With the threshold stages at codes
+45 and -45 in the AC run, each amplifier's input sat about 120 mV off
balance and saturated, and the run read a gain of 0.009. The AC and noise
runs hold both stages at code 0.

**One deck for the whole front end and clock.** The front end with the clock
buffer and every latch needed 106 s of gmin stepping at slow and failed its
operating point at typical, on a NaN in an HBT temperature of the bias cell.
The data path's delays come from the front end alone, and the clock path has
its own deck, which skips the operating point (section 8).

**Pad pattern stalled at cold.** With the clock buffer and the divider in the
front-end deck, the pad pattern's transient had not finished after 10
minutes at cold, while the front end alone took 35 s. The pattern runs in a
deck of its own.

**Slow threshold sweeps at cold.** Each DC point took about a second, so
sweeping +-0.3 V in 4 mV steps took 102 s. Each code's sweep covers nine
points around its design threshold, which gives the same step to four
figures at typical.

**Coupled pattern with an offset.** A pad pattern that started at one level
charged the coupling capacitors and shifted the pads by 0.2 V, so no crossing
was found. The pattern rests at zero until one pattern length before its
first change.

**DC thresholds against a data stream.** DC sweeps put the lower sub-eye
centre 3.1 codes further out than the lane found it at slow. Each npn13G2
follows its dissipation within about 5 ns, and in a stream the pair sits at
the temperatures of the stream's mean. The model takes the thresholds at
balanced pads and the gain at 100 MHz (1.388 mV a step at slow, 1.343 in DC).

**Limiting amplifier's thermal shift.** The lane's amplifiers switched at
about +3 mV (upper) and -4 mV (lower) at typical and slow, because the side
that conducts more runs hotter. The amplifier deck measures the shift after
holding the output high (-3.84 mV at slow), and the model puts (2 d - 1)
times it on each threshold. The ramp lets a tenth relax, so it errs low.

**Amplifier ramp too short.** A ramp of +8 to -8 mV at the pads ended before
the held amplifier switched with the second width attempt at typical
(``signoff sim``), and the logic bench stopped on the missing crossing. The
shift there was -6.4 mV. The ramp spans +-25 mV in the same 1 ns.

**The model left out the pulse ahead of the cursor.** Front-end runs at
slow (schematic, seed 1) gave sub-eyes of 21.5 and 29.8 mV to a model that
said 30.5 and 24.1. The model folded the pulse from the cursor on, used the
inverse of the lane's victim pattern, which swaps the sub-eyes, and gave
both at one instant. It now keeps 4 UI ahead of the cursor, takes the lane's
own victim state and gives each sub-eye at its own best instant.

**Worst-setting training failed with the precursor.** With the pulse ahead
of the cursor the worst aggressor setting left a 7.7 mV lower sub-eye at slow
on the earlier stage (8.17 mV on transistors), and training on the model
failed at slow and cold (model bench, ``signoff sim``). On the flat stage it
trains at every corner.

**Sub-eye read short on a coarse grid.** Forty phases a UI read a 25.7 mV
sub-eye 1.45 mV short on the same waveform. The measurement scans 100
phases, 1 ps apart.

11. Lane on the trained codes
-----------------------------

**Trained codes and the model's phase missed.** The first lane run on them
alone (``signoff sim``, typical, seed 1, 136 bits) had 6 wrong bits. The codes
29 and -24 left the lower threshold 18.5 mV off centre, and the clock crossed
0.133 and 0.173 UI early. The codes came from a model that counted the
logic's registers twice (section 9). The lane moved the codes onto the
transistors' centres, and the next run gave no wrong bit.

**Stream begun from a held level.** The lane's sub-eyes were 20 to 57 %
smaller than the model's and 4 to 12 codes higher, because the transmitters
held their first level from time zero and the channel's tail holds it for
hundreds of UI (20 mV at bit 8). The pad file also ran 10 ps late. The
channel run now sends two PRBS7 periods first, and the lane takes the stream
after them at its exact times.

**Temperatures at the operating point.** The operating point held the pads at
the first sample's 98 mV, so every HBT started at that level's temperature.
With self-heating off (a copy of the centring deck, outside CI) the lane and
the linear model differed by 0.7 mV rms, against 1.4 mV rms and offsets of
1.0 and 4.2 mV with it on. Balanced pads give 0.8 mV rms and offsets of -1.4
and +2.0 mV, the stages' steady thermal shifts.

**Model's phase at the tallest instant.** The model clocked where the smaller
sub-eye is tallest, which put the latch clock 0.11 to 0.28 UI early in the
two whole CI runs before the steady stream. The middles of the two sub-eyes
lie 5.0 and 8.5 ps later at typical. The model now gives their mean, and the
lane on the trained codes then had no wrong bit of 136 (``signoff sim``).

**Trained codes alone at slow.** The same run at slow missed 2 bits of 136.
The trained codes 24 and -31 left the lower threshold 12.0 mV under its centre
(-26.14) in a 25.7 mV sub-eye. At the worst aggressor setting the upper sub-
eye is under 4 mV at the pads and its errors ended the lower scan. Trained at
the lane's own setting, the upper code ran to its rail, so the lane keeps its
centring run (design review, section 4, case 18).

**Training at the lane's own aggressor railed at slow.** With the earlier
stage, training at the lane run's own setting ran the upper code to its rail
at slow (model bench, ``signoff sim``, schematic, seed 1, 0 UI of modelled
width), so that lane had no codes. The flat stage opened the slow eye, and
the lane now runs on the codes trained at its own setting alone.

**Clock buffer over the emitter's current rating.** The lane's new row on
collector current per emitter unit read 6.05 mA in the clock buffer's
Nx = 1 output followers and 4.15 mA in its Nx = 2 pair at typical, and 7.1,
5.4 and 5.0 mA at fast with the divider's followers (lane bench, ``signoff
sim``, schematic), against 3.5 mA. The clock pair and followers went to
Nx = 4 and the divider's followers to Nx = 2.

**Bare Nx = 4 clock followers stressed the latches.** Their smaller emitter
resistance raised the clock's C-levels by 0.1 V and sharpened its first
edge, which drove the latches' Nx = 1 devices to 3.7 mA a unit at fast
(lane bench, ``signoff sim``). A 10 ohm rsil ballast behind each follower
holds the latches near their earlier stress, and the lane at fast then read
3.40 mA a unit at most.

**Model agreement, three attempts.** The small-signal front end gave 38.4 to
56.6 % (last whole CI run before the steady stream). The steady stream gave
20.0 % at typical (``signoff sim``). Balanced pads, thresholds and amplifier
shift as a stream sees them and the clock at the eye middle left the heights
as they were and the centres within 1.3 codes. The CI run of 96d36f8 gave
8.8, 22.7, 8.5 and 20.5 % at typical, slow, fast and cold.

**Replayed pads off at low frequency.** Driven from the channel's
open-circuit voltage behind 50 ohm, the slow corner's pads sat 0.69 mV rms
from a run with the channel's SPICE view in the deck, and the sub-eyes moved
about 2 mV in opposite directions. The channel's output is 53 ohm at DC and
reflects at up to -22 dB below 300 MHz. The channel run now ends in the pad
load and replays v + 50 i, 0.08 mV rms from the full run.

**Agreement at slow.** The model's front end applied to the lane's own pads
gave the transistors' upper sub-eye within 2 % (13.86 against 14.02 mV at the
pads), and the model's own pads gave 17.16 mV. The cause first given, the
lane's drive from the channel view against the model's full solution into
147 ohm, accounts for at most 0.7 % (design review, section 4, case 24). The
cause is not found.

**Lane run time with KLU and a file source.** A copy of the lane deck cut to
4 ns took 880 and 231 CPU s (operating point, transient) in the default
solver and 224 and 135 in KLU. PWL pads with a point every 10 ps cut the step
after each breakpoint, and an XSPICE filesource took 83 s (2.1 a bit time).
Both solvers need true gmin stepping. The CMOS tree's power run took 162 s,
and 135 s with KLU at the same currents, so its decks use KLU.

**Crossed corners.** In runs outside CI (``signoff sim``, private
configuration, seed 1) the lane's operating point at slow_bcs and the stress
bench's at hot_fast, slow_bcs and fast_wcs stopped on a time step too small
in the bias amplifier device (xqa). The model's width missed at all three
(0.082, 0.153, 0.105 UI), and the clock at hot_fast sat 0.052 UI from one
eye centre, outside the project's 0.05 UI row.

**Crossed corners, the cause.** xqa is only the first HBT of each deck. With
ideal bias lines the stress deck failed the same way on the stage's first
HBT, because the cold start leaves a NaN in an HBT temperature that no
stepping clears. The stress sweeps now start from the end of a power-up run,
which gave 1.201 and 1.196 V of largest VCE at hot_fast and slow_bcs.

**Crossed corners not mended.** At fast_wcs the stress sweep still loses its
20 mV point on an off follower's internal base at -40 C, and the lane at
slow_bcs fails its operating point on singular matrices in the lane's HBTs.
A 1 Tohm shunt on every node cleared fast_wcs but moved the cold figure by
8 mV, so it was not kept.

**Crossed corners, the stress sweep.** At fast_wcs the 10 mV DC sweep lost
its 20 mV point although each point alone converges, and ngspice's last
fallback, a transient from time zero, took the ramped supplies at zero and
returned the unpowered circuit as converged. The sweeps now step 1 mV from
supplies that do not ramp, and a point off vcc or off its input stops the
bench. fast_wcs gives 1.347 V, slow and cold 1.176 and 1.329 V as before.

**Crossed corners, the lane.** On the cells before the ladder trim the lane
at slow_bcs converged by true gmin stepping after dynamic gmin stepping met
singular matrices in the dividers and demultiplexers, and at all three
crossings it decoded 136 bits without error (``signoff sim``, private
configuration, schematic, seed 1).

**Width at fast_wcs.** On the untrimmed ladder the model gave 0.2445 UI
against 0.25 UI at fast_wcs, with the front end 0.3 dB lower at 2.5 GHz and
0.6 dB lower at 5 GHz than at cold. The ladder's trim set code 10 and
1.933 GHz there and gave 0.2845 UI, with 0.2822 and 0.2923 UI at slow_bcs
and hot_fast. The lane at fast_wcs then decoded 136 bits without error with
a 90.5 mV sub-eye (filter, model and lane benches, ``signoff sim``, private
configuration, schematic, seed 1).

**Converter pair near its VCE rating at fast_wcs.** Every converter pair
peaked at 1.397 to 1.3997 V on data edges (1.371 V at fast), with the off
collector one ff hv PMOS diode drop below vcc and the wcs rppd shift lowering
the emitters. The row is met and the cell is not changed.

12. Drawn threshold stage and mismatch
--------------------------------------

**Sign drivers that drove nothing.** Drawing the DAC showed that the sign's
staggered drivers (nl and nlb) were connected to nothing, and its level
shifters took ns and nsb, so a sign change turned one switch off as the
other turned on. The pull-downs now take nl and nlb, as the schematic's
comment says. Code settling on the schematic fell from 4.75 to 2.64 ns at
slow and from 3.53 to 1.97 ns at cold (``codestep``, ``signoff sim``).

**Extraction too slow to simulate.** Magic writes each DAC unit as a device,
1,522 of them, and the stage bench's DC sweep took 15 s a code against 2 s on
the schematic. Parallel units with equal terminals and sizes are merged into
one device of m units (``tools/merge_parallel.py``), every capacitor kept, and
signoff checks the merged netlist against the schematic and its own extraction.

**Level-shifter rails coupled.** On the extracted stage a 63 to 64 step did
not settle in 30 ns at slow. Each drawn rail carries 2.5 times the load its
source was sized for, and neighbours at 0.3 um shared 50 fF, so both bit-6
switches were off for 2 ns and kicked the cascode bias. The rails now lie
1.2 um apart (13 fF), which gives 26.7 ns at slow and 17.3 ns at cold
(``codestep``, extracted), still over 6.4 ns and in the pending list.

**What the extraction moved.** At slow the least bandwidth fell from 23.41 to
19.17 GHz and the flatness from 1.30 to 1.12 dB (``tstage``, CI run of
154df9d on the schematic against ``signoff sim`` on the extracted stage),
because the DAC's k, F and E nodes carry 65 to 240 fF of wire. The lane's
smaller sub-eye at slow fell from 139.0 to 130.2 mV in the same two runs. The
step and offset do not move, since the extraction holds capacitance alone.

**Limiting amplifiers saturated under mismatch.** The first mismatch sample
stopped on a limiting-amplifier gain of 0.117, because the stages' offsets
at code 0 (58 and 26 mV at the stage outputs) held both amplifiers at a
rail. The mismatch bench now finds each path's offset first and runs the
block benches that need the amplifiers at balance at the code nearest it.

**Latency run without an operating point.** On one mismatch sample the CML
latency run found no operating point under KLU, and the sparse solver found
it by gmin stepping. The run is repeated without KLU when KLU fails.

**DAC reference spread under mismatch.** The step moved to 0.88 and 2.06 mV
in two mismatch samples, because idac spreads 15 to 17 % (``tools/idac_spread.py``,
16 and 32 seeds). The kit gives each HBT a 10 % area spread whatever its Nx,
so the replica pair's VBE offsets about 5 mV against its 38.6 mV dV. About
3 % would need a 6 mA replica, so the cell is not changed, and the step rows
are judged without mismatch.

**Monitor sampler, hold and crossing.** In the first cut an idle pair's
emitter floated 0.4 V high, so the hold pair took 150 ps to regenerate; 5 uA
bleeds keep both pairs near their level. A 1u hold sink let the state decay
for 100 ps, and an l = 0.45u sink holds it. An hv cascode above lv clock
switches kept the sampling pair on for 100 ps, so the switch sits at the
emitters.

**Monitor bench cost.** One deck of sixteen copies spent 87 s on its
operating point at slow, and four decks of four copies on one clock buffer
each take about 6 s apiece. A 20 ps largest step stopped the fast corner on a
time step too small at a clock edge, so the bench runs at 10 ps.

**Level shifters at the far edge.** The drawn stage settled in 26.7 ns at
slow, because each hv rail ran 280 to 400 um from shifters at the DAC's far
edge, so a slow rising rail left both switches of a bit off and kicked
idac. Each bit's pull-downs and sources now sit beside its switches (rails
5 to 30 fF), the 1.2 V lines run the long way, and the sources of bits 0 to
4 were doubled for their own junctions (133 uA more from vcc at typical).

**Second stage on the same idac.** With both stages on one idac, the held
one moved 1.29 of its own steps on the schematic at slow, because each rail
fell as soon as its partner began to rise and every cascode node dipped up
to 1 V, kicking idac and the buffer outputs. Each line to a pull-down now
rises through a weak long nmos ahead of a strong driver and falls at once,
so the held stage moves at most 0.30 steps (``codestep``, CI run of 2b7d9a3).

**Ground return over the limit.** The core's return ran about 3 mA/um at
fast on a 1.6 um Metal2 rail, and with its link and label deleted LVS still
matched through the substrate ties. It is now two 6.2 um rails with 6 um
Metal4 drops, and ``make layout`` runs a metal-only check of vss and vcc
that counts every substrate tie as vss and fails on that broken copy.

**Threshold bench passed its guard.** The nested DC sweep took 311 to 1686
CPU s a corner, because every code change was a new operating point reached
by gmin stepping from zero. Five codes are now swept in DC and one transient
walks all 255 on three pad points each, within 3 uV of the sweep. Its start
needed a 1 Gohm shunt on every node at fast and cold, which moved the range
0.05 mV. It takes 121 to 181 CPU s a corner (CI run of 2b7d9a3).

**Monitor samplers in the lane.** With a sampler on each even flip-flop, the
lane's operating point failed, because a lone sampler finds none from zero
with its inputs apart. One sampler solved alone with its inputs together
now guides both, and the CML 1:2 stages and converters are solved alone on
the front end's solution, after which the whole lane converges in 10 s at
typical instead of 4 minutes of gmin stepping (``lane``, ``signoff sim``).

**E and F buses lengthened.** The 155 um switch row put 108 to 126 fF of
bus wiring on E and F, against 62 to 68 fF before, and the follower's
inductive output cut the least bandwidth at slow from 19.18 to 14.08 GHz.
The buses now run on TopMetal1 with each drain stacked straight up, 78 to
94 fF, which gives 23.6, 16.5 and 33.5 GHz at typical, slow and fast
(``stage_bandwidth``, CI run of 2b7d9a3).

**Sub-eye width at fast after the redraw.** The model's width at fast fell
from 0.265 to 0.235 UI, against 0.25, where the schematic stage gives 0.275
UI (``model`` at fast, ``signoff sim``). Edited extractions with E and F
scaled back to the old totals gave 0.235 UI, and with every capacitor on the
signal path, the hv rails or the 1.2 V lines removed 0.255, 0.245 and 0.245
UI. The cause is not found, and the row stands in the pending list.