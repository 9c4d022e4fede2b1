Design review
=============

The plan of textor-latch was reviewed before design work by reading only. Each line
below is a fault that was shown with a concrete case, the fix now in the design, and
the bench or run that covers it with what that run showed. The results are from the
sign-off run named in the README, with the sampler, preamplifier and both latches
extracted from their layouts and the bias and sequencer as schematics, at the typical,
slow, slow_cold and fast corners unless a line says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A -1 mV pair after a +100 mV pair read as 1, because the unbalanced preamplifier
       pushed about 2.5 mV through its Cgs and Cgd onto the floating sensor top plate
       when S_ST opened (up to 10 mV after an out-of-lock pair).
     - serious
     - The preamplifier gates are parked at VCM by P_S and P_R outside the compare
       window and joined to the top plates by J_S and J_R only inside it.
     - function bench: -1 mV after +100 mV and after +400 mV, and the mirrored pairs.
       No error at any corner.
   * - R2
     - PD held for 1 us with PHI running dropped the armed window at the PHI fall
       inside PD, and wake-up took about 1010 ns.
     - serious
     - PHI edges are ignored from PD rise until the first decision after AWAKE. The
       window and the held charge are kept.
     - wake bench: 1 us sleeps with PHI and CMP running. Every first decision right,
       no error over the pattern, at every corner.
   * - R3
     - With a free 50 MHz CMP, an edge just inside the wake gate was ignored and the
       next came 20 ns later, about 52 ns in all at the slow corner.
     - serious
     - AWAKE itself decides an armed window, so the wake-up time is the gate plus the
       decision time at any CMP phase.
     - wake bench: releases at two CMP phases. Wake-up within 39.9 ns (slow_cold).
   * - R4
     - With a late CMP, C_S tracked for less than a nanosecond before its sample, and a
       missing CMP could stall the macro.
     - serious
     - The window ends at the decision and C_S tracks from there. A window still armed
       at PHI fall is dropped, and the next complete pair decides.
     - function bench: one CMP pulse a pair, CMP 40 ns after PHI rise, a missed CMP.
       No error at any corner.
   * - R5
     - VCM rose to VDD in power-down, and a capacitor retracking at release sampled
       against a moving VCM (14.5 mV of error, flagged valid).
     - serious
     - A sample is valid only if its capacitor started tracking at the PHI edge that
       opened its phase and PD stayed low until its sampling edge. PD opens every
       sampling switch and switches off the replica load, so VCM floats.
     - function bench: a PD pulse inside a reference phase, and the wake bench. No
       error at any corner.
   * - R6
     - With no power-up state, the sequencer could come up with a window armed and
       flag a decision on undefined charge.
     - serious
     - A power-on reset in tl_seq clears the window, the valid flags and READY.
     - every whole-circuit bench starts with a VDD ramp of 1 us, and the function bench
       counts any READY rise from the time the supply is at 90 % as an extra decision. No
       error at any corner. The reset bench of R17 ramps 1 us, 100 us and 1 ms.
   * - R7
     - The noise budget left out the floating top plates, 2kT(1/C + 1/C_in), and
       referred the compare state over the preamplifier gain alone, missing the
       top-plate divider.
     - serious
     - C is 2 pF, the input devices are 20 um2 each, the term is budgeted, and every
       noise state is referred to the held difference.
     - noise bench: 0.368 mV at worst (slow), an estimate.
   * - R8
     - A 10 um2 input device gave 2.0 mV of pair offset through the divider, most of the
       3 mV stretch.
     - moderate
     - Input devices of 20 um2. The offset budget includes k, the latch and the loads.
     - offset bench on the core, 30 samples at typical: sigma 1.89 mV.
   * - R9
     - Gate leakage of 0.63 nA at ff and 105 C on a held top plate droops it by
       0.3 mV/us, and C_S holds a phase longer than C_R.
     - serious
     - The gate parking of R1 keeps the preamplifier gates off the held plates.
     - the droop bench of R18: junction leakage at the switches, not the preamplifier
       gates, limits the reference phase to 1.4 us at the fast corner and 105 C, so a
       1 kHz hold there was not run; the lowest PHI frequency is on the pending list.
   * - R10
     - At fast and VC = 0.35 V only the NMOS of S_SB conducts, and its injection is
       0.3 to 0.4 mV at VC.
     - minor
     - The kickback budget carries 0.30 mV for switch injection. The worst edge sums to
       0.5 mV against 1 mV.
     - kickback bench at vc = 0.35 and 0.8 V: 0.528 mV at worst (slow_cold, vc = 0.35 V).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A decision made by AWAKE 20 ns before a PHI fall let C_S track for 20 ns, and the
       rule read as if that sample were valid, leaving about 13 mV of error flagged by
       READY.
     - serious
     - C_S tracking that starts after a wake-up decision is invalid. The valid flags are
       held clear until the freeze ends, so only the next PHI rise starts a valid sample.
     - wake bench: a release whose decision lands 20 ns before a PHI fall, and the pairs
       after it, counted by the row wake_errors. No error at any corner.
   * - R12
     - READY could rise again after a sleep entered with READY high, and flag the old
       decision a second time.
     - serious
     - PD clears READY, and only a new decision sets it.
     - wake bench: a sleep entered with READY high and no window armed, counted by the
       row wake_errors. No error at any corner.
   * - R13
     - The tracking budget left out the loop filter. With 25 kOhm of switch the slow mode
       is 119 ns, and after a 400 mV pair the next 1 mV decision could reverse.
     - serious
     - The series resistance of the tracking path, VCM source included, is about
       11 kOhm at slow_cold (bottom switch 5.0 kOhm at worst over VC, top switch
       1.1 kOhm, VCM replica 5 kOhm).
     - function bench: +400 mV recovery pairs with 450 ns sensor phases and CMP 40 ns
       after PHI rise. No error at any corner.
   * - R14
     - A sleep far longer than the droop limit, entered with a window armed, ends in a
       decision on leaked charge.
     - serious
     - A sleep longer than the droop limit may start only with no window armed and READY
       high. That is a rule at the macro's pins.
     - the long-sleep case in the crossing runs, at the fast corner and 105 C.
   * - R15
     - The accumulator had no defined clock or READY handshake.
     - moderate
     - The accumulator steps once on each READY rise, on a 200 MHz clock of its own with
       READY and DOUT synchronised into it (R21).
     - accumulator testbench (row logic_bench_failures): every decision one step with a
       free 50 MHz CMP, with one CMP pulse a pair and across wake-ups. 0 failures.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The decision run at the fast corner and vc = 0.575 V stopped with a timestep too
       small at the IBIAS node, right after a decision edge. The node was fed by an ideal
       current source alone, its reservoir was a kit MIM with 55 mOhm in series in its
       model, and a transmission gate with microvolts across it joined the mirror gate
       line to it. Removing any one of them let that run through and stopped another at
       the same node.
     - serious
     - The mirror gate line stays on the bias diode, and power-down switches the tails off
       by their enable devices, so nothing is switched at the node and no charge is
       shared at release. The reservoir is a gate capacitor. The benches feed IBIAS from a
       source with 10 MOhm of output resistance and the pin's 1 pF.
     - decision bench: all twelve runs finish. The worst is 1.060 ns (slow, vc = 0.35 V), and every whole-circuit run finishes at every corner.
   * - R17
     - The RC power-on reset follows the supply on slow ramps, so on a 1 ms ramp at the
       fast corner and 105 C it never asserts, and flags that come up set stay set.
     - serious
     - A supply detector (a diode, a pmos threshold and a 100 kOhm rppd) holds the reset
       timer empty until vdd clears a diode and a pmos threshold, at any ramp rate. A
       Schmitt trigger reads the timer, and the released reset opens the detector branch,
       so it draws no current afterwards.
     - reset bench (row reset_errors): 1 us, 100 us and 1 ms ramps with every sequencer
       flag pulled toward its unsafe state by 10 nA. No flag left set at any corner, and none at the crossings.
   * - R18
     - No lowest PHI frequency was derived. Junction leakage at the fast corner and
       105 C lets the floating bottom plate of a held capacitor drift by several mV/us,
       its top plate follows, and the top-plate switches then leak the held charge.
     - serious
     - The longest reference phase (PHI low) is derived from the droop at the fast
       corner and 105 C and stated in the pin timing, with the droop limit of a sleep
       with a window armed. A sleep longer than that limit may start only with no window
       armed and READY high.
     - droop bench (rows droop_phase and droop_sleep), and the longest-phase and
       long-sleep cases in the crossing runs. 0.115 mV over a 1.4 us reference phase, which misses
       the row, and 0.014 mV over a 20 us armed sleep, at the fast corner and 105 C, in the
       run on the tree of 746e197.
   * - R19
     - The recovery pairs after +400 and -400 mV held -1.62 and +1.61 mV instead of
       1 mV, because the stimulus plan took the whole top-plate offset left by a window
       as charge drawn from VC when the capacitor tracks again.
     - moderate
     - The plan returns a fitted share (0.85) of the top-plate offset through VC, and
       scales the hold capacitors with the kit's MIM corner.
     - function bench at typical. The recovery pairs hold -1.021, +1.026, -1.023 and +1.000 mV.
   * - R20
     - CI used about 237 CPU-minutes, 150 of them in an offset search of eight
       whole-circuit transients a sample.
     - serious
     - The offset search runs on the core alone, and the whole-circuit patterns repeat no
       pair that a row does not need (decision three pairs, kickback four, power three).
       .ci/run prints its user time.
     - the CI runs. 100.5 CPU-minutes of user time and 16.8 minutes of wall time on 8
       cores, 117.3 CPU-minutes in a second run of the same benches, 113.3 CPU-minutes in a
       third run with a shorter droop bench, and 104.5 CPU-minutes in the run of 9da343e,
       which adds the model, logic and flow benches and two faults, with the free CMP of
       the power patterns cut to their measured windows.

Review of the model, the accumulator and the flow
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The plan gave the accumulator no clock rate. READY is low for as little as about
       9 ns, from the window's arming at a PHI rise to a decision edge 8 ns later, and an
       accumulator clock slower than that misses decisions. The testbench with its four
       clocks moved to 80 MHz missed two decisions (READY low for 10.9 and 11.4 ns).
     - serious
     - The accumulator runs at 200 MHz, and its clock period with the synchroniser's
       setup and hold must stay below READY's shortest low time, as the README states.
       The testbench counts a READY rise that no clk rise saw low as a failure.
     - accumulator testbench (row logic_bench_failures) at clocks near 200 MHz.
   * - R22
     - The plan's reading in about a millisecond depends on the size of one step. With the
       25 fractional bits of the system paper's divider ("A CMOS Fractional-N PLL-Based
       Microwave Chemical Sensor With 1.5% Permittivity Accuracy", Sections II-B and V-A) one step is
       about 0.01 uV at VC, and a bang-bang loop of one step a decision would need millions
       of pairs to cross a sensor shift of a few mV.
     - moderate
     - The 16-bit word is mapped onto the divider so that one step is about a fifth of the
       system noise (12 fractional bits give 0.081 mV at VC, 4.9 ppm, with a 25 MHz
       reference and 600 MHz/V). A shift of 10 MHz (16.7 mV) then takes about 205
       decisions, 0.2 ms at a 1 MHz PHI, and the dither spans the whole transition.
     - model tests of the closed loop (one step a decision, dither about the balance word)
       and the datasheet's readout section.

Review of the alternating order
-------------------------------

The plan's section on the comparison order was reviewed in the same way before it was
built. R23 to R26 are its faults. R27 onward were shown by the work itself.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - ORDER toggling each pair cannot give the readout curve. Inside a band of about
       plus and minus (offset - 2 sigma) the two orders' decisions alternate whatever the
       difference, so the closed loop stops wherever it entered the band, and an
       open-loop sweep is the mean of two steps 2 Vos apart, which a Gaussian fit reports
       as noise.
     - serious
     - The order is held within each burst. The readout curve is taken once in each
       fixed order, each curve is fitted on its own, and the residual offset is the mean
       of the two centres and sigma the mean of the two widths.
     - model tests with curves of known offset and sigma in both orders, and the model
       bench's each-pair figures at every corner (datasheet, Alternating order).
   * - R24
     - The new rows as first planned (a function, two decision and a kickback run a corner,
       60 offset samples) took CI well past its time.
     - serious
     - One whole-circuit deck a corner carries errors, decision time, kickback and READY
       timing, and the offset search runs both orders on each sample in one run.
     - the CI time in the README.
   * - R25
     - Completion was detected on the StrongARM outputs ahead of the output crossing, so
       DOUT could settle after READY's detector had fired.
     - moderate
     - The detector reads SET_B and RESET_B, after the crossing.
     - alternating_ready_after_dout at every corner.
   * - R26
     - ORDER toggled at every PD fall gives A B A B, and a linear drift of delta a burst
       leaves -delta/2 in the mean of four bursts.
     - minor
     - ORDER is bit 1 XOR bit 0 of a count of PD falls, 0 1 1 0.
     - accumulator testbench in the bursts mode, the planted fault that takes bit 0 alone,
       and the model's bursts figures with a drift.
   * - R27
     - The plan placed the first PHI rise after a wake-up at least 450 ns after PD falls.
       The macro takes a PHI rise at AWAKE itself when PHI is high at the release, about
       18 ns after PD falls at the fast corner, and its order latch clocks on it. An
       accumulator with two rising-edge synchroniser stages moved ORDER up to 15.3 ns
       after the fall, within 5 ns of that rise.
     - moderate
     - The second PD synchroniser stage runs on the falling clk edge, so ORDER moves
       within 12 ns of a PD fall at 200 MHz.
     - accumulator testbench, which fails any ORDER change within 5 ns of a PHI rise that
       its comparator model takes, including rises 0.1 to 2 ns after its wake-up.
   * - R28
     - Groups of four bursts cancel a linear drift only when they start at an even count
       (0 1 1 0). A group of 1 1 0 0 leaves a whole burst's share. A burst must also be
       long enough for the loop to cross twice the offset after each change of order
       (about 140 decisions for 5.7 mV with one step of 0.081 mV).
     - moderate
     - The readout aligns its groups on the count, which a reset clears. The model
       refuses bursts too short for the offset. The README states both.
     - model tests; accumulator testbench in the bursts mode with a reset inside a sleep.
   * - R29
     - The band in which each-pair alternation stalls is not fixed. Inside it the loop
       still creeps toward balance, so where it stops depends on how long the readout
       runs (4.4 mV over 16 000 decisions against the 5.0 mV of the rule at a 5.7 mV
       offset and 0.37 mV of noise). Without noise it stops at the full offset.
     - minor
     - The band is given as a measured figure with its readout length.
     - the model bench's each_pair_band figure at every corner.

Faults found in use
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - A sleep entered with the phase high left valid_r's input gate fighting its reset
       pull-down: 181.7 uA at the fast corner and 105 C.
     - serious
     - The reset also shuts every flag's input gate.
     - pdcurrent bench: sleeps entered in either phase, and with a window armed.
