.. ===========================================================================
.. design_review.rst        Faults found in the plan and what covers them
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was read before any design work by readers who had only the
specification and the plan, and who reported only faults that they could show
with a failing case. Each fault was fixed in the plan and no limit was eased.
The table below gives each fault with the test or run that now covers it, or
the bench and row that will cover it once its part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A threshold-stage follower with its collector on vcc sees 1.55 V
       collector-emitter at -40 C, above the 1.4 V rating, whatever the
       supply.
     - blocks hbt_vce
     - The follower's collector is fed through an rsil resistor bypassed by
       cap_cmim that drops 0.3 V at its constant current.
     - Lane ``vce_max_v`` (row hbt_vce) at every corner, and bench
       ``stress`` at slow and cold with codes 0 and +-127 and +-500 mV at
       the input, which prints every HBT's VCE and VBC (the project's own
       row stage_hbt_vce), both on the extracted stage in CI.
   * - 2
     - A range of +-140 mV over 127 codes needs a 1.10 mV step, below the
       1.15 mV bound, and the rail then sits inside the upper sub-eye.
     - blocks threshold_step
     - One set of numbers: 1.32 mV step, +-168 mV range, R I0 = 168 mV,
       0 to 336 mV drop per side.
     - Bench ``threshold``, all 255 codes at every corner, with the tail and
       DAC sink VDS at +-127 (printed at every corner).
   * - 3
     - At the cold corner the buffer gain falls to 1.70 because r_e and the
       HBT's own emitter resistance do not track rsil, so the pad step rises
       to 1.55 mV.
     - blocks threshold_step at cold
     - The DAC reference follows the buffer's emitter branch (changed again
       by case B below).
     - Bench ``threshold`` at every corner, step with 5 % margin to each bound,
       on the extracted stage in CI (a capacitance-only extraction leaves
       every DC figure as on the schematic).
   * - 4
     - Pad levels were overestimated. Taps summing to 1 leave a DC gain of
       0.3 to 0.4, so the sub-eye with the aggressor is 36 to 61 mV.
     - degrades subeye_height
     - Levels rebuilt from the taps, the crosstalk and the termination
       spread. 800 mVppd is into a matched 100 ohm load.
     - Bench ``channel`` prints the pad levels and sub-eyes alone and with the
       aggressor's PRBS7 at its worst shift and phase. The lane prints
       ``subeye_mv`` at the limiting-amplifier input.
   * - 5
     - The first CMOS 1:2 stage samples 150 to 430 ps from mid-bit at slow,
       because its clock passes a CMOS divider and the data do not.
     - blocks cmos_tree_errors at slow
     - Each converter output is retimed by a CMOS flip-flop on the converted
       clock, and the dividers run from the opposite edge.
     - Bench ``cmos_tree`` from the converters, printing each stage's sampling
       offset and the bits compared.
   * - 6
     - A scan settle of 2 words is shorter than the 3.5-word path from a code
       change to the error count.
     - blocks residual_threshold
     - Counters cleared and 5 words skipped after every code change.
     - Logic bench (``benches/logic.py``) on the model, which delays its
       decisions by the lane's latency and the DAC's measured settling; the
       skip is that settling plus the latency plus one word.
   * - 7
     - An early-stopping search stops in a density tail, and a missing signal
       ends near the offset with ``done`` raised.
     - blocks logic_bench, residual_threshold, prbs_errors at slow
     - Two searches per comparator find both plateau edges. Centring starts
       at their mean and a start code with errors is no edge. A run of more
       than 7 equal bits counts as an error.
     - Logic bench cases with the transmitter off, a narrow sub-eye, a
       stuck comparator, reset in the middle of training and a bracketing
       time-out.
   * - 8
     - The latch stack row was summed wrongly.
     - cosmetic
     - Row rewritten with the 0.15 V output common mode, leaving 0.98 V for
       the tail.
     - Bench ``latch_cold`` prints the tail VDS, the clock-pair VBC and every
       HBT's VCE at the cold corner, held by the project's own rows
       latch_tail_headroom and latch_hbt_vce.
   * - 9
     - The clock phase handed to the lane ignored the clock path, so every
       sample landed 0.15 to 0.22 UI late.
     - degrades margin
     - The clock path's and the data path's delays are measured at each
       corner and the source phase is the eye centre less the clock delay.
     - The model bench prints both delays and the source phase at every
       corner, and the project's own row clock_offset holds the lane's
       ``clock_offset_ui`` within 0.05 UI at every corner.

2. Second reading
-----------------

A second reading of the plan found three more cases. Each was checked
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - The monitor sampler reads the 10 Gb/s limiting-amplifier output on the
       word clock, whose phase moves by more than a bit over corners. The
       density searches then end between levels and centring fails on a
       good eye.
     - blocks training
     - Each monitor sampler reads a half-rate flip-flop's held output, so any
       word-clock phase reads a decision taken at the eye centre.
     - Logic bench case with the model's monitor phase at 0, 21, 42 and 63
       bits of the word. The monitor sampler cell is not built yet and is
       listed as pending.
   * - B
     - A DAC reference forced across a replica of the HBT and its emitter
       resistor gives (V_ref - VBE) / R_E, so the step changes about
       twofold from cold to hot.
     - blocks threshold_step
     - V_ref is forced across an rsil replica of the emitter resistor alone
       (replaced by the fix of case 15).
     - Bench ``threshold`` at every corner.
   * - C
     - No block drives the termination's centre tap, and a DC-coupled
       driver at 0.6 V common mode would pull the pads to where the buffer
       loses its bias.
     - blocks every row
     - ``bias`` drives ``vcm`` from an HBT follower about 1.3 V below vcc.
       The link is AC coupled on the board, or DC coupled only from a
       transmitter whose common mode is within 0.1 V of ``vcm``. The benches
       let the termination set the pads at ``vcm``.
     - The project's own row pad_common_mode on the ``threshold`` bench at
       every corner, and the lane, whose pads sit at ``vcm``.

3. Review of the first lane
---------------------------

The first transistor lane was read in the same way, from its netlists, a
clean CI run and that run's waveforms at the typical and slow corners. The
plan was changed where the lane showed it wrong, and the changed plan was read
once more by a reader who had no part in it (cases 14 to 17). The table gives
each case with what covers it now or the bench and row that will.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The front end passes the aggressor at full bandwidth. Far-end
       crosstalk is 10.5 dB below the through path at 5 GHz and above it past
       13 GHz, so the pad sub-eyes with the aggressor fall to 18.5 and 25.4 mV
       and the opening to 0.06 to 0.10 UI. The lane missed 3 of 136 bits at
       typical.
     - blocks prbs_errors_typical, subeye_height, subeye_width
     - A low-pass of 1.95 GHz at -3 dB from rppd and cap_cmim in
       ``input_buffer``, with the taps refitted behind the transistor front
       end at the fast corner.
     - The model bench at every corner, which prints the sub-eyes at the
       pads and at the limiting-amplifier input and the width at 1e-12, and
       the lane at every corner.
   * - 11
     - The threshold stage's output cascodes reach 1.53 V collector-emitter
       at slow, because their base drop (250 uA into 2 kohm rsil) grows to
       0.75 V at 125 C.
     - blocks hbt_vce
     - Base drops come from the replica loops, so they hold over the corners.
     - Lane ``vce_max_v`` at every corner (row hbt_vce), and bench
       ``stress`` at slow and cold with +-500 mV at the input and codes 0
       and +-127, held by the project's own row stage_hbt_vce.
   * - 12
     - The lane's codes were the channel model's pad centres over the design
       step, so the front end's offset and step put the thresholds off
       centre. The lower threshold sat 38 mV below its sub-eye centre at the
       limiting-amplifier input, and all three wrong bits at typical were
       decided there.
     - degrades prbs_errors
     - The logic trains the codes on the model built from the same corner's
       block runs, at the aggressor setting that narrows a sub-eye most.
       At the lane's own setting the model's centres lie within 1.3 codes
       of the transistors', but the trained codes miss them by up to 5
       codes at slow, so a front-end run moves the trained codes onto the
       sub-eye centres that it measures at the limiting-amplifier inputs.
       Case 18 replaces this move.
     - The lane prints the trained codes, the model's centres, the centres
       measured at the trained codes and the codes used, and puts each
       wrong decision down to threshold, sampling phase or latch. Row
       model_agreement is listed as pending.
   * - 13
     - The clock phase came from the lane's own transistor eye, which is
       closed at slow (-0.232 UI from the eye centre at slow, -0.113 UI at
       fast).
     - blocks prbs_errors at slow
     - Phase from the model's eye middle at the lane's codes less the
       measured clock-path delay.
     - The project's own row clock_offset on the lane's
       ``clock_offset_ui`` at every corner, met in the CI run of 96d36f8
       (0.002 to 0.047 UI), with the clock at the model's phase and no
       transistor run to move it.
   * - 14
     - rppd and cap_cmim still move the filter poles 0.80 to 1.23 times, and
       taps fitted at typical leave 0.18 UI at fast.
     - blocks subeye_width at fast
     - Taps fitted at the fast corner, where the band is widest. The built
       ladder moves its band 0.75 to 1.27 times, the rsil load adding to the
       spread of rppd and cap_cmim, and the slow corner is then closed.
     - The model bench at every corner (row subeye_width, listed as pending
       at typical, slow and cold). A trimmed pole is the plan's fallback.
   * - 15
     - A DAC reference of V_ref across R_E alone leaves the step following
       (R_E + r_e + RE) / R_E, about 1.46 mV at fast.
     - blocks threshold_step, threshold_range at cold and fast
     - A replica of the buffer's half-circuit driven by a fraction of V_ref
       sets the DAC unit, so the step is that voltage times R_shift / R_L.
       This replaces the fix of case B.
     - Bench ``threshold`` at every corner on the extracted stage in CI, and
       the step with ``iref`` at +-10 % (``make step_vs_iref``, outside CI,
       schematic). The step under mismatch is printed by bench
       ``mismatch`` for each sample, and spreads with the DAC reference
       (design notes, section 12).
   * - 16
     - Level shifters that pull each DAC switch up with 5 uA settle bit 6 in
       about 30 ns, so a 5-word skip counts words at the old threshold.
     - degrades residual_threshold
     - Every bit settles within one word, and the logic's skip is the
       measured settling plus the latency plus one word.
     - Bench ``codestep`` at slow and cold (the project's own row
       code_settling), and the logic bench with the model's settling.
   * - 17
     - The CPU plan did not close. The lane alone took 11 to 17 CPU minutes
       a corner before its other runs, and DRC, LVS and extraction were not
       counted, so CI would pass 120 minutes on a 2-core machine.
     - blocks every landing on a 2-core machine
     - The whole CI within 200 CPU minutes, with the lane near 2 CPU seconds
       a bit.
     - ``.ci/run`` printing its CPU minutes, and the lane printing
       ``cpu_s_per_bit``.

4. Review of the trained lane
-----------------------------

The lane trained on the model was read in the same way, from its netlists,
the kit's passive models, the benches, the model and the logic, and a clean
CI run of the landed version. Figures marked calculation come from the
kit's model values and the netlists, not from simulation. The table gives
each case with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The lane does not run on the codes that the logic trained. A
       front-end run on the transistors moves them onto the transistors'
       own sub-eye centres, by up to 5 codes (slow: trained 24 and -31,
       used 26 and -26), and the PRBS rows are met on the moved codes. The
       trained codes alone miss 2 of 136 bits at slow, and the pending list
       does not say so.
     - the PRBS rows do not show what they claim
     - The logic trains on the model at the aggressor setting that the lane
       sends, as a lane in the field trains with its neighbour running, and
       the lane runs on those codes alone. Until that holds at every
       corner, the deviation stands in the pending list under the PRBS
       rows.
     - The lane bench prints the trained and the used codes and
       ``codes_as_trained`` at every corner.
   * - 19
     - The front end's band follows the passives. At slow it is 0.75 of
       typical (1.46 GHz), of which cap_cmim gives 0.92, rppd 0.95 and the
       rsil load 0.90 (calculation). Taps fitted at fast leave the slow
       corner with 0 UI of modelled width and a 24.9 mV sub-eye. The
       trimmed pole of the plan was not built.
     - blocks subeye_width and subeye_height at slow
     - The threshold stage's droop first (case 21). With the flat stage the
       model's slow width was 0.260 UI (model bench, CI run of db7006b),
       under the 0.28 UI that leaves room for the extraction, so both
       ladder sections got a five-bit cap_cmim bank whose code the logic
       sets after reset from an RC replica timed on the word clock
       (datasheet, section 5).
     - The filter bench's band at the trimmed code (own row, within 5 % of
       typical at every corner) and the model bench's ``subeye_width_ui``
       at every corner.
   * - 20
     - The gain from the pads to the limiting-amplifier input is 1.78 at
       slow, where the pad sub-eye is 14.0 mV, so 40 mV needs 2.86. The
       buffer cannot give more without shrinking the pad-referred range
       (164.6 mV at cold against 140 mV).
     - blocks subeye_height
     - Less degeneration in the threshold stage's pair, from 178 ohm to
       120 ohm, with a 330 ohm rppd and 0.5 pF network across it. The shift
       sits ahead of the pair, so the pad step, the range and the power
       stay.
     - The lane's ``subeye_mv`` at slow, and the threshold bench's step and
       range.
   * - 21
     - The threshold stage droops 5 to 15 % from 1 to 5 GHz, because the
       80 ohm shift resistor and its 1 pF bypass work against 48 to 176 fF
       at F, which moves with the code. A 3 pF bypass with 0.41 kohm and
       0.39 pF across the degeneration gave 0.334, 0.291, 0.265 and
       0.305 UI in the model and was removed, because the whole lane then
       stopped at slow on the divider reset's breakpoint, which a 50 ps
       move of that edge cleared.
     - blocks subeye_width
     - A 3 pF bypass, and the network across the degeneration in rppd,
       whose value barely moves over the corners, so the lift is largest at
       slow. The lane bench releases the reset midway between clock edges
       on a 20 ps edge.
     - Own rows from the ``tstage`` bench on the stage's in-band response
       over codes 0, +-64 and +-127 at slow and fast, and the lane at slow
       running to its end with the divider reset released midway between
       clock edges.
   * - 22
     - The bandgap's start-up releases at 15 uA of branch current, when the
       core's diodes carry nanoamperes and the loop's drive is 0.1 mV
       (typical) or 1 uV (cold), below the amplifier's offset. A copy of
       the cell with +10 mV in series with the amplifier's second input did
       not start from ramped supplies, leaving V_ref 44.6 % short at
       typical and 39.0 % at cold (slow started, and so did every corner
       at -10 mV). No bench had offsets, and the operating points at the
       crossed corners failed in this amplifier's device.
     - degrades every bias-dependent row
     - A comparator holds the amplifier's second stage on, with 40 uA from
       the iref mirror, until the core's own node passes a diode at
       0.5 uA.
     - The start-up bench with +-10 mV on the amplifier's input and +-2 %
       on each of its two mirrors, both signs, at every corner (row
       bandgap_startup).
   * - 23
     - The threshold stage's pair and cascode (Nx = 1) carry both tails on
       every far-level symbol, 3.0 mA at typical and 4.4 mA at fast,
       against 3.5 mA for one emitter unit.
     - reliability at fast
     - Nx = 2 for the pair and the cascode, with their base capacitance
       counted at F. The new row found the clock buffer's followers at
       6.05 mA a unit at typical (lane bench, ``signoff sim``, schematic),
       and its pair and followers went to Nx = 4 and the divider's
       followers to Nx = 2.
     - An own row on the lane's largest collector current per emitter unit
       at every corner.
   * - 24
     - The stated cause of the agreement miss at slow does not hold. The
       channel's output return loss is 42 to 49 dB, so driving the pads
       from the channel's open-circuit voltage behind 50 ohm differs from
       the full solution into 147 ohm by at most 0.7 % (calculation with
       the project's channel model). With the aggressor at other shifts
       and phases the gap was 26.5 % at typical and 45.7 % at slow, one
       modelled sub-eye taller and the other shorter than the transistors'.
       Part of it is that the lane takes each sub-eye at its own best phase
       and the model both at one instant (at slow, 12.3 mV against 20.1 mV
       for the model's own lower sub-eye, 0.07 UI apart).
     - model_agreement at slow and cold
     - Front-end runs at slow with the channel's SPICE view in the deck
       located it. The model left out the pulse ahead of the cursor and
       used the inverse of the lane's victim pattern, which swaps the two
       sub-eyes, and the lane's replayed pads ignored the channel's 53 ohm
       output below 300 MHz. All three are mended, and both sides give
       each sub-eye at its own best instant.
     - The agreement row, comparing each sub-eye at the same instant in the
       model and on the transistors, and a front-end run at slow with the
       channel's SPICE view in the deck.
   * - 25
     - Eight deliberate errors in the measurement code passed every test:
       the sampling edge, the sign of the clock offset, twice the energy,
       ngspice's exit status 0 after an error, the larger sub-eye taken for
       the smaller, twice the jitter, the noise not divided by the gain and
       the source jitter dropped. One test checks only Python's ``min``.
     - the rows rest on untested code
     - Tests with known answers that catch each of these.
     - The project's tests, with each of the eight errors caught by a
       named test.
   * - 26
     - The training logic's mean rounds down, which puts the centred codes
       half a code low. An unknown error count reads as clean in
       simulation, and the centring time-out is never exercised. The
       latency of 3.5 words is typed in, where the plan measures it.
     - degrades residual_threshold
     - Round to the nearest code (a tie away from zero), count an unknown
       as an error, a bench case for each time-out, and the latency
       measured on transistors at every corner (2.93 to 3.08 words in the
       CI run of db7006b, schematic).
     - Logic bench cases for rounding to the nearest code, an unknown error
       count and the centring time-out, and the latency measured on the
       transistors.

5. Review of the drawn stage
----------------------------

The lane with the threshold stage drawn and extracted was read in the same
way: the cells, the layout script and its GDS, the extraction and its merge,
the logic taken through the stock flow up to global route, the benches and
tests with eight planted errors, and a clean CI run. The table gives cases
27 to 30, 36 and 37 with the test or run that now covers each. Cases 31 to 35
(the DAC reference's and the filter replica's matching, the mismatch bench in
CI, the logic's timing and writes during training, one model arithmetic)
are open, and the benches and rows named for them are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The drawn stage settles in 26.7 ns at slow and 17.3 ns at cold after
       a 63 to 64 step. The level shifters sit at the far edge, so each hv
       rail carries 30 to 66 fF from a source sized for its switch gates,
       both switches of a bit are off for several ns, and the cascode node
       collapses and kicks idac. The second stage on the same idac, which
       the bench leaves out, moves about two steps.
     - blocks code_settling, degrades residual_threshold
     - Each bit's pull-downs and sources beside its switches, the 1.2 V
       lines run the long way, and a delay stage on each line so that a
       rail falls only after its partner has risen (design notes, section
       12).
     - The codestep bench on the extracted stage at every corner, with both
       stages on one idac: rows code_settling, held_threshold (the held
       stage within half a step) and switch_both_off (no pair off
       together).
   * - 28
     - Every bench trains with a skip computed per corner (9 at slow), not
       the RTL's 6, and the codes reach the DAC through a combinational
       conversion, so a glitch can turn a bit off for a whole settling.
     - degrades residual_threshold, the PRBS rows do not show what they
       claim
     - Every bench builds the RTL's default, read from its source, and the
       codes leave the logic from flip-flops.
     - The model bench's skip_spare row at every corner, the logic and lane
       benches on the default, and a synthesis test of the DAC pins'
       drivers.
   * - 29
     - The core's ground return carries about 3 mA/um at fast against
       2 mA/um, and with its link and label deleted LVS still matches,
       because the substrate ties join the grounds.
     - reliability, a broken ground would pass sign-off
     - The return widened and strapped on Metal2 to Metal4, with each wide
       wire's current at fast and density beside it, and a metal-only
       connectivity check of vss and vcc in ``make layout``. The
       substrate join stands in ``signoff/pending`` as a tool row.
     - ``tools/metal_connectivity.py`` in every layout build, its own tests,
       and a test that cuts the core's ground drops in a copy of the built
       GDS.
   * - 30
     - The layout script is 1605 lines, with a second helper set, an array
       generator and a channel router, drawn through KLayout's API.
     - against the specification's short script
     - One helper set, the kit's PCells for the devices and gdstk for the
       wiring, the array and its wiring from coordinate tables in plain
       loops. The script is 960 lines, not yet the few hundred asked for.
     - DRC and LVS in the analog configuration, and the layout fault.
   * - 36
     - The threshold bench's nested DC sweep took 8 to 19 minutes of wall
       time a corner on a shared machine and passed its 40-minute guard at
       cold.
     - CI red under load
     - Five codes in DC, then one transient that walks all 255 codes on
       three pad points each.
     - The bench's own printed CPU time (121 to 181 s a corner in the CI
       run of 2b7d9a3, 1 s over three minutes at cold) and the CI's
       printed total.
   * - 37
     - The documents bounded every HBT at 1.4 V without the power-up case,
       and gave the stage bandwidth without its 40 fF load.
     - documents overstate margins
     - Both statements narrowed.
     - The documents.
