Design failures
===============

Each failure met while the blocks were built, with its cause and the fix that is in
the design now. Figures are from schematic simulations of the block named.

Latches
-------

SR latch loading gave the StrongARM a memory
   A NAND SR latch placed directly on the StrongARM outputs loaded each output
   according to the state it held, so the StrongARM favoured its last decision by 3 to
   10 mV, and -0.3, -1 and -3 mV were decided wrongly after a positive decision. Moving
   the input device of the NAND to the bottom of its stack reversed the memory, which
   then favoured a toggle. Fix: each StrongARM output drives only an inverter, whose
   load does not depend on the held state, and a NOR latch follows. The residual memory
   is 0.024 mV at the StrongARM input.

NAND latch fought the losing output's dip
   Both StrongARM outputs fall to about 0.5 to 0.6 V before they separate. The NAND
   pull-ups half turned on and fought, and the latch node moved 218 ps after the
   StrongARM output crossed 50 % at typical. Fix: input inverters whose switching point
   sits below the dip, and Q and QB taken from copies of the latch gates, so Q is at
   most three stages from the StrongARM output.

Slow falling DOUT through inverters after the latch
   Q buffered by inverters after the latch nodes took four stages, with a series PMOS
   pull-up, on a falling edge and was about 150 ps slower than a rising one at
   slow_cold. Fix: the copied output gates above, with the late input next to the
   output.

Test input changed too late before the latch clock
   With 160 fF on each latch input, a 100 mV step applied 5 ns before the clock left
   0.2 mV unsettled (a 0.8 ns time constant), which looked like latch memory. Fix in the
   block test: the inputs change right after the clock falls.

Sampler
-------

Top-plate switch feedthrough reached VC
   A top-plate switch of 4 um NMOS and 20 um PMOS put 0.8 mV on VC when it opened,
   because its unequal gate feedthrough crossed C_S while S_SB was still closed. Fix:
   equal 14 um devices, whose feedthrough cancels.

Bottom-plate switch injection at the low end of VC
   At the fast corner and VC = 0.35 V only the NMOS of the 20 um bottom switch
   conducts, and it released 0.75 mV of channel charge into VC when it opened. Fix:
   half-size dummy devices on VC, driven in antiphase, which absorb the charge (0.14 mV
   left).

Bias and VCM
------------

A scaled VCM replica remembered the last pair
   The first replica was a quarter-scale copy of a preamplifier half. Its output
   impedance is its load (20 kOhm), so the top-plate charge of a capacitor that starts
   tracking after a 400 mV pair moved VCM with a 140 ns time constant and left 2.4 mV
   of error at the next sample. Fix: a full-size replica (80 uA, 5 kOhm) with 2 pF of
   decoupling, which leaves 0.10 mV. The active power budget carries the extra current.

A large bias reservoir slowed the wake-up
   A reservoir of 2.4 to 4.7 pF on the bias diode, meant to restore VBN by charge
   sharing at release, made the tail current's final approach slow, because its time
   constant is the reservoir over the diode's gm. Fix: 390 fF, which settles the tail
   to 1 % within 20 ns at the fast corner.

Wake timer too long
   The first wake timer gave 32 ns at typical, which would have passed 35 ns at the
   slow corner. Fix: the timing resistor cut to 32 kOhm (23.7 ns at typical, 30.8 ns
   at slow).

Sequencer
---------

Internal nets named like the ports
   The sequencer's internal nets pd and awake were the same nodes as its ports PD and
   AWAKE, because ngspice ignores case. A latch hung on the PD pin and a NOR gate drove
   against the bias block's AWAKE output. Ideal sources in the block test hid it. Fix:
   the internal nets are named power_down and running.

Slow non-overlap checks
   The first switch interlock checked each control through a delay cell and a NOR with a
   weak stacked pull-up, which gave 0.8 to 0.9 ns of non-overlap at typical, and a NOR3
   in the ST request gave 1.4 ns at slow. Fix: a plain inverter on each control output
   as the check, a NOR2 pull-up twice as wide, the delay cell only for the top-then-bottom
   order, and the ST request built from a NAND3 and a NOR2.

Diode-detector power-on reset released early
   A power-on reset built as a diode detector with a keeper latch released while it was
   still in subthreshold at a low supply. Fix: an RC power-on reset (a long PMOS into a
   MIM capacitor and a skewed inverter), which draws nothing once released. It is shown
   on 1 us ramps only.

Long NMOS delay devices leaked
   In this kit the NMOS leakage rises with channel length (3.7 nA/um at 0.13 um and
   22 nA/um at 1 um, at fast and 105 C), so delay cells with long NMOS raised the
   power-down current. Fix: delay cells made of stacked minimum-length NMOS.

Stale sensor sample decided after a dropped window
   The sensor valid flag was set at every PHI rise, so after a window dropped at PHI
   fall (a missed CMP) the next PHI rise armed a window on the sample that C_S had held
   through the whole phase, and READY flagged it (the function bench counted one extra
   decision). Fix: the flag is clocked by the request that closes C_S, so it is set only
   when C_S really starts tracking, and an armed window clears it.

Valid flag set by the close that ends a freeze
   With one delay cell as the data of the new sensor valid flag, the close request that
   ends a freeze arrived 0.3 ns after the hold fell and clocked in a one, so the void
   pairs after two wake-ups were flagged. Fix: three delay cells, which leave at least
   0.34 ns of margin at every corner.

Complement skew raised the kickback spikes
   Each switch complement led its control by 90 to 168 ps with the real 50 fF of sampler
   load on it, so the gate feedthrough of the bottom-plate switches and their dummies
   did not cancel, and VC saw spikes of about 1.35 mV at every bottom-switch edge at
   typical (1.66 mV at fast). Fix: matched drivers, with the control through a split
   inverter and the complement through an always-on pass gate into identical output
   stages. The skew is within 22 ps and the peak is 0.46 to 0.49 mV at typical.

Unequal load from the decision detector
   The decision was detected by a skewed NAND of the StrongARM outputs, which loads one
   output through the top of a stack and the other through its bottom. The latch
   design had already shown that unequal loads give the StrongARM a memory of several
   millivolts. Fix: an identical inverter on each output, with its trip point below the
   common-mode dip, followed by a NOR2.

Interlock over 1 ns at the slow corners
   With the plain inverter checks, the function run of the first full circuit gave
   break-before-make gaps of 1.03 to 1.06 ns at slow and slow_cold, over the 1 ns limit.
   The stacked pull-up of the NOR2 that closes ST and the long-channel PMOS of the
   inverters that read the controls back were the slow stages. Fix: that NOR2 with
   2.4 um pull-ups, and a wider short-channel inverter (tl_seq_inv_fast) for each
   read-back and control driver on the interlock path; the largest gap is 0.979 ns at
   slow in the CI run of 25bfea1 (extracted leaves).

Flag master flipped at the reset release
   The flags were first cleared through a NAND in the master's loop. The reset input
   rising at the release kicked that loop, and in a transient with 5 ns steps the master
   came out set, so the decision bench started armed. Fix: the master is cleared by an
   NMOS pull-down, and its gate falling at the release pushes the master further low. The
   reset also shuts the input pass gate (Flag reset fought its input gate in a sleep).

Flag reset fought its input gate in a sleep
   The flags are cleared by an NMOS pull-down on the master node. valid_r takes VDD as
   data on phase2_n, so in a sleep entered with the phase high its open input pass gate
   fought the pull-down for the whole sleep, and the macro drew 181.7 uA at the fast
   corner and 105 C (123 uA at typical). The power-down bench then entered its sleep
   only in a reference phase, where that gate is shut. Fix: a NOR of the clock and the
   reset drives the input gate of every flag, and the power-down bench also enters
   sleeps in a sensor phase, with READY high and with a window armed. Its worst entry
   reads 0.783 uA (signoff run of 746e197, extracted core).

Benches
-------

Transient limited to 50 ps steps
   A `.tran 50p` line also caps ngspice's largest step at 50 ps, and the function bench
   had not finished 19 us after 15 minutes. Fix: a 1 ns print step with a 10 ns largest
   step, which lets the step follow the activity. The function bench then took 65 s
   at typical with the default integration (about 100 s of wall time a corner in the
   last sign-off run, with gear at reltol=1e-4).

Charge-pump step planned inside the sampling edge
   The stimulus generator merged planning points that were closer than the current's
   edges, and one merge moved the start of a phase's charge-pump step 0.5 ns ahead of
   the PHI edge. VC had moved by several millivolts when the capacitor was sampled, and
   the held differences missed their nominal values by up to 6 mV. Fix: no charge-pump
   change between 1 ns before and 1.5 ns after any PHI edge, and each phase's step
   starts 3 ns after its edge.

Latch decision stepped over at wake-up
   With ngspice's default trapezoidal step control, the StrongARM fired by AWAKE (an
   internal edge with no breakpoint) was crossed in a single 1 ns step, and the
   regeneration was resolved by numerical error: two of three first decisions after
   wake-up came out wrong on 1 mV, in both directions. Gear integration with trtol=1
   resolved the regeneration, but stopped with a timestep too small during the supply
   ramp of one offset mismatch sample (seed 12). Fix: gear integration with
   reltol=1e-4 for every bench, which decides that wake-up correctly, agrees within
   0.1 ns with the trtol=1 run and runs the seed 12 sample through.

Timestep too small at the bias input
   With gear and reltol=1e-4, the decision bench at the fast corner and vc = 0.575 V
   stopped with a timestep too small at the IBIAS node 1 ns after a decision edge. A
   1 TOhm shunt on every node moved the failure to the function bench and was taken out.
   The node was fed by an ideal current source alone, its reservoir was a kit MIM, whose
   model puts 55 mOhm in series with the plate (a 20 fs pole), and a transmission gate
   with microvolts across it joined the mirror gate line to it. Each single change (a gate
   capacitor for the MIM, the pin's 1 pF, 10 MOhm of source resistance, a resistor for the
   gate) let one run through and stopped another at the same node: the wake bench at the
   fast corner, the function bench at slow_cold and the power-down bench at the fast
   corner and 105 C, each near a decision edge or the power-on release. Fix: the mirror
   gate line stays on the diode, power-down switches the tails by their enable devices,
   the reservoir is a gate capacitor, and the benches feed IBIAS through 10 MOhm of source
   resistance and the pin's 1 pF. With the switched gate line, the wake bench at the fast
   corner also decided one first decision after wake-up wrongly on the extracted blocks,
   because VBN was still recharging when AWAKE fired; with the gate line kept on, every
   first decision is right.

Newton stalls after the flag repair
   With the flag repair, 7 of the macro configuration's whole-circuit runs stopped with a
   timestep too small (decision at slow and vc = 0.575 V, wake at fast, alternating at
   typical, fast and slow_cold, reset at typical), at a latch firing, at wake-ups and at
   the reset release. Each had run through on the circuit before. Tried one at a time,
   abstol, gmin, maxord=2, reltol=3e-5 and vntol=1e-7 each left one of these runs or of
   the eight reset runs (four corners, with and without the planted order-latch fault)
   stopped, and chgtol=1e-16 took 2.5 times the CPU time of the wake run. A 1 TOhm shunt
   on every node ran all seven through. The whole configuration then stopped once, in the
   reset bench of the planted fault at slow_cold, and the shunt with chgtol=1e-16 ran all
   eight reset runs through. Fix: board.inc sets rshunt=1e12 for every whole-circuit bench, and
   the reset bench sets it with chgtol=1e-16. The droop bench has none, because it
   measures leakage. The shunt adds about 1 pA/V on each node. The crossing runs then
   stopped once, in the wake bench at fast_hot_low_supply 15 ns after a release, and the
   wake deck sets vntol=1e-7 as the function and alternating decks do.

Decision pattern timed one polarity
   The first decision pattern repeated two pairs. DOUT may hold a 1 from power-up, so the
   first pair times nothing, and the second timed only a falling DOUT. Fix: three pairs,
   whose last two time a falling and a rising DOUT.

Function bench over its run time
   The first function pattern had 17 pairs (19 us) and took 3.3 minutes at typical.
   Fix: 13 pairs that keep every case the pattern must hold (both signs from 1 mV to
   400 mV, the recovery pairs, a missed CMP and a PD pulse).

Wake bench with a free CMP throughout
   A free 50 MHz CMP over the whole 24 us wake pattern had not finished after 8 minutes.
   Fix: the free CMP runs through every sleep and its release, and each other pair gets
   a single CMP pulse on the same 20 ns grid. The run time is still over its budget
   (signoff/pending).

Offset referred to the planned held difference
   With no mismatch the offset search gave -2.56 mV, because the first tracking of both
   capacitors after power-on moves VC away from the planned difference by a fixed
   amount. Fix: each step measures VC at the two PHI edges, and the offset is referred
   to the difference really held (-0.18 mV with no mismatch). The first version of the
   search also read a .meas result as a vector inside the control loop, which ngspice
   does not keep. Fix: the read time is passed with .csparam and measured in the loop.

Noise bench
   alterparam with two parameters on one line changed only the first, so the compare
   state ran with S_X open. Fix: one alterparam a line. At slow_cold the operating point
   of a track state failed silently because the held plates have no DC path and almost
   no leakage at -40 C, and ngspice went on with stale vectors. Fix then: a 100 TOhm
   shunt on every node in that deck, and a check of each state's operating point that prints
   an error and no figure when it is off. A 1 GOhm DC path for VC left VC 4 mV low from
   leakage, so the path was 100 MOhm (noiseless). The compare state's floating top
   plates take their operating point from noiseless 10 MOhm resistors to VCM, because
   10 GOhm let leakage pull them 0.13 V away. ngspice's per-device noise totals are
   wrong for the kit's OSDI devices, so only the named noise sources were added up when
   the figure was broken down.

Noise bench on the extracted blocks
   With the extracted sampler, the operating point of a track state failed again at
   slow_cold, and ngspice fell back to a transient one with VC at 33 mV, which the check
   of the bottom plate against VC did not see. A 1 TOhm shunt solved slow_cold but not
   typical, and it left the held bottom plate far from VC, whose open switch leaked VC
   away by up to 120 mV through its dc path. Fix: noiseless 10 GOhm resistors hold each
   held plate where a sample leaves it, the shunt is gone, VC's dc path is 10 MOhm
   against the switches' gate leakage, and the check also compares VC with its setting.

Power-on reset
--------------

RC reset followed slow supply ramps
   The RC power-on reset charged its timer through a weak PMOS, so on a slow ramp the
   timer followed the supply and the reset never asserted. An RC estimate put the
   failure at a 1 ms ramp at the fast corner and 105 C. Fix: a supply detector holds the
   timer empty until vdd clears a diode and a pmos threshold, and the released reset
   cuts the detector and latches the timer full.

Detector loop oscillated at the release
   The detector is switched off by the released reset, and the first version fed that
   back to the timer's discharge path, which made a negative feedback loop with a delay.
   At the release on a 100 us ramp the loop ran into a fast oscillation and the
   transient stopped with a timestep too small. A PMOS gated by the reset, which latched
   the timer full, stopped the oscillation but came up in its released state at the
   crossings with ff transistors at 105 C and at 27 C with slow passives: the reset
   output started low, the latch held the timer at the supply, and the reset never
   asserted on the 100 us and 1 ms ramps. Fix: the timer is read by a Schmitt trigger,
   which has one state while the timer is empty, and the release is one fast edge that
   turns the discharge path off before the detector can act on it.

Floating node under the detector switch
   The detector branch was first cut by an NMOS under the diode. Once it opened, the
   node between them floated on leakage, and a kickback run at slow_cold stopped with a
   timestep too small at the release, near the end of the supply ramp. Fix: the branch
   is opened by a PMOS above the resistor, so the resistor ties the cut node to the
   diode.

Detector pull-down drew current after the release
   Once the detector branch was opened above its resistor, det_ref sat at ground after
   the release, the detector PMOS stayed fully on, and the always-on weak pull-down on
   supply_ok drew 6 uA against it from then on, which the power-down bench showed.
   Fix: the pull-down is gated by the reset, so it is off once the reset is released;
   the power-down current is 0.72 uA at the fast corner and 105 C in the CI run of
   25bfea1 (extracted leaves).

High-resistance poly stalled the transient
   The first detector resistor was an rhigh, and its transient stopped with a timestep
   too small at the first release under gear integration. The same resistor in rppd
   runs through. Fix: rppd, 100 kOhm.

Gear integration flipped a flag at the release
   On the 1 us ramp at typical, with the default truncation tolerance and 5 ns steps,
   the master latch of a valid flag came out set after the reset released, although a
   run with 0.2 ns steps leaves it clear. The step had crossed the release edge. Fix in
   the reset bench: trtol=1, which gives the 0.2 ns result with 5 ns steps allowed.

Droop
-----

Held difference droops at the fast corner and 105 C
   While C_S holds a reference phase, its bottom plate floats, and the PMOS drain
   junctions of S_SB and S_X push about 0.6 nA into it at the fast corner and 105 C.
   The bottom plate then moves by several mV/us, the top plate follows it away from VCM,
   and the top-plate switches start to leak the held charge. The held difference
   droops by about 0.03 mV after a 1 us reference phase, 0.3 mV after 3 us and 1.1 mV
   after 10 us (droop bench, vc = 0.575 V, extracted sampler). No fix in this design: the
   pin timing states the longest reference phase. The first attempt below shows that the
   top plate's own switches carry most of the droop, with the bottom plate held or not.

Three attempts at a longer reference phase
   The plan's lowest PHI frequency of 1 kHz holds each reference phase for 500 us. Held to
   0.1 mV, that allows 0.4 pA of net leakage on a 2 pF plate, while the switches on one top
   plate leak a few hundred pA at the fast corner and 105 C. Each attempt ran the droop
   bench once by hand with the reference phase set to 10 us (fast corner, 105 C,
   vc = 0.575 V) against the same bench unchanged:

   1. C_S's bottom plate kept on VC through the reference phase, its switch opening at the
      PHI rise with C_R's, so that no bottom plate floats and the top plate stays within
      the held difference of VCM: 1.10 mV against 1.13 mV (extracted sampler). The droop
      comes from the top plate, not from the floating bottom plate.
   2. A 3 um NMOS junction (drain and source on the plate, gate on VSS) on each top plate
      against the PMOS junctions of S_ST and J_S: 0.80 mV against 0.87 mV (schematic
      sampler). The same device with its source on VSS leaked through its channel and gave
      35 mV.
   3. Twice the hold capacitance, eight units a capacitor: 0.38 mV against 0.87 mV
      (schematic sampler), still about 19 mV over 500 us by extrapolation, at twice the
      area and kickback charge.

   None of them reaches a 500 us phase, and the 1.4 us limit of the pin timing stays. An
   order that alternates which capacitor is held longer would turn the droop into an error
   of alternating sign, which the bang-bang loop averages out. That belongs to the later
   work on the alternating order.

Droop bench operating point and step
   A 100 MOhm path that set the VC operating point let the switch leakage at 105 C move
   VC by about 190 mV. A 100 ns charge pulse for a 400 mV step pushed VC above VDD,
   forward-biased the switch junctions and corrupted the held charge. Fix: 1 MOhm for the
   operating point and a current step as slow as a charge pump's (300 ns for 1 mV,
   10 us for 400 mV). A deck parameter is not a vector in the control section, and a
   vector made before a tran is gone after it: the hold time comes in by .csparam, and
   the figures that outlive a tran are kept as variables.

Stimulus
--------

Recovery pairs held 60 % more than planned
   The pairs after +400 and -400 mV held -1.62 and +1.61 mV instead of 1 mV. The
   stimulus plan took the whole top-plate offset left by a window as charge drawn from
   VC when the capacitor tracks again, and the error scaled with the size of the pair
   before. Replaying the plan's current through the model against the function run at
   typical gave the share that really returns through VC. Fix: 0.85 of the offset,
   fitted on the extracted sampler.

Recovery pair off at slow_cold from the MIM corner
   With the fitted return share, the function run at slow_cold decided one recovery pair
   wrongly: it held 0.33 mV instead of 1 mV, because the plan took the hold capacitors at
   their nominal value while the corner scales them by cap_cpara. Fix: the plan is made at
   cap_cpara 1.0 and 1.1, and the deck interpolates with the corner's value.

Layout
------

Generator tie rings and pads
   The kit's MOS generator, with poly contacts on one side only, placed the tie ring too
   close to the far gate end (pSD.i, pSD.j), left 0.08 um between gate pads on Metal1
   (M1.b), and left pads below the minimum area (M1.d). Fix in the sampler: both contact
   rows drawn and bridged by a Metal1 bar. In the StrongARM an output landing arm left a
   notch against its gate column (M1.b), fixed by starting the arm at the column edge.

Via grid on small pads
   Via cuts drawn in the top cell sat off centre on the 0.21 um gate pads of the
   preamplifier (V1.c, V1.c1, M1.d), because Magic places cuts on a fixed grid. Fix:
   the generator's own gate vias are kept and only via2 is drawn in the top cell.

Metal2 area and spacing
   The preamplifier's gate pads were below the Metal2 area rule and its tail gate row
   sat 0.105 um from the source and drain strips (M2.d, M2.b). Fix: source and drain
   vias shortened to 90 % of the strip and the gate pads joined in Metal2. The sampler's
   0.5 um park device had its gate via 0.12 um from its drain via, fixed with hand-drawn
   source and drain vias.

Identical cell placed on itself
   Magic does not place a cell exactly on an identical one, and the second band-limit
   capacitor of the preamplifier was silently missing. Fix: the box is moved to each
   device's place before it is generated.

Labels on generator cells
   VBN and EN were labelled on the gate bars inside the device cells, which LVS does not
   see as top-cell ports. Fix: Metal2 runs drawn in the top cell carry the labels.

Pair dummies kept by LVS
   The preamplifier's end dummies have source and drain on the tail and the gate on VSS,
   so LVS does not drop them as shorted. Fix: the dummy is written in the schematic.

Missing EXTBlock
   Magic writes rppd without the EXTBlock layer that the kit's rule decks need. Fix: the
   preamplifier script adds 111/0 over the resistor bodies and ends with KLayout.

Supply short through the tie rings
   After the sampler's switch rows moved, its bottom VSS strap landed on the VDD tie
   rings. Fix: the strap runs below the rings.

Wiring asymmetry gave offset
   The first StrongARM drawing passed DRC and LVS, but the extracted latch decided a
   +1 mV cycle wrongly at slow_cold: 1.3 mV of offset against 0.001 mV in the schematic,
   from 0.3 to 0.4 fF of unequal input coupling and pair drain capacitance, at 7 to 14 mV
   per fF. Fix: an interdigitated pair that is point-symmetric with its straps, input
   buses between VSS shields, and shielded output cross wires, which leave 0.02 to
   0.05 mV. The first sampler drawing coupled 17.9 fF between the two top plates, which
   turned the charge that S_SB injects into 0.045 to 0.065 mV of held error. Fix: each
   capacitor's units chained diagonally and grounded TopMetal1 between the rows, which
   leave 2.4 fF.

Model bench
-----------

No PSP models in the command's folder
   The first run of the model bench stopped with every sg13_lv device unknown: a command
   bench gets the corner's header and netlist, but ngspice in its folder loads no OSDI
   models. Fix: the bench copies the kit's .spiceinit into its folder and sets PDK.

Latch delays that followed the step size
   The StrongARM deck with a 5 ps print step took 24 s, because ngspice caps the largest
   step at the print step. With 50 ps steps the delay at 1 mV came out 4 % short, with
   100 ps 5 %. Fix: steps of at most 20 ps, within 1 % of the 5 ps run in 8 s, and the same
   20 ps in the core run, held there by breakpoints from just before its firing edge only.

Core pair read after a large pair
   The first core deck decided a 10 mV pair to set DOUT and then a 1 mV pair of the other
   sign. The second pair held -0.69 mV: C_S, tracking again after the large pair, drew
   charge from the loop filter, which was still returning it when C_R was sampled. Fix:
   one pair from a settled start, with DOUT set to the other side by an initial condition
   on the SR latch, and the model compared at the held difference that the run really had
   (0.99 to 1.05 mV over the corners).

Accumulator
-----------

Missed decisions not counted
   The first accumulator testbench took a READY rise as a decision only when a clk rise
   had seen READY low before it, so a decision that the clock missed counted as none. Run
   with 80 MHz clocks, it passed although READY was low for only 10.4 ns. Fix: a READY
   rise whose low time began out of reset and met no clk rise is a failure, and the same
   run now reports two missed decisions.

Run time
--------

Free CMP outside the measured window
   The active-power and power-down patterns ran a free 50 MHz CMP from the first pair,
   although their rows read only two pairs and the sleep. Fix: the free CMP starts 100 ns
   before the measured window, and the earlier pairs get one pulse each on the same grid.
   The figures are unchanged (0.314 mW, 0.720 uA), and the runs took 174 s and 157 s of
   CPU time on a lightly loaded machine.

Alternating order
-----------------

Coupled inputs of the output crossing
   The first drawn crossing ran the IN_SET and IN_RESET lines 0.3 um apart for about
   21 um twice, 7.1 fF of coupling, and the SR latch row read 0.3032 ns against 0.3 ns at
   slow_cold. Fix: the lines are 0.8 um apart (3.1 fF, 0.3001 ns), and the crossing gates
   are 2.5 um nmos and 1.5 um pmos, the least delay of a slow_cold sweep of 1 to 6 um and
   0.5 to 2 um, which gives 0.2969 ns. The sweep is flat there within about 2 ps, so the
   row keeps 3 ps of margin on the extraction, and the schematic misses it (0.303 ns at
   slow, 0.311 ns at slow_cold).

Interlock through a stack of three
   With K added, the NOR that closes P took j_late and k_late through the sequencer's
   small three-input NOR, and the longest interlock delay read 1.26 ns at slow_cold in the
   function run (schematic) against 1 ns. Fix: that NOR is drawn out with 3.6 um pmos, as
   the NOR that closes ST, which gives 0.87 ns.

Newton stall at the bias input
   The alternating deck at the fast corner (schematic) stopped with a timestep too small
   at the IBIAS node 373 ns into the supply ramp, and a whole-circuit run with a free
   50 MHz CMP, PD sleeps off its grid and 200 mV pairs (extracted core, fast) stopped there
   at a wake-up. Neither gmin, abstol, itl4 nor maxord moved the stop by a picosecond, so
   Newton failed at one operating point whatever the step. A 1 TOhm shunt, a tenfold
   tighter vntol, a smaller pad resistance or removing any one gate from the node each ran
   it through, and the node held 0.33 V with no edge near the stop. The same vntol set for
   every bench stopped the 100 us ramp of the reset bench at the fast corner at the PHI
   node. The function deck at the fast corner (extracted core) then stopped at the same
   node 5.5 us into its pattern. Fix: the alternating deck, which carries the free CMP,
   the off-grid sleep and the 200 mV pairs at every corner, and the function deck set
   vntol=1e-7, and no other deck does. At slow_cold (schematic, the
   pattern before the 200 mV pairs were added) its four figures and the wake-up time
   agreed with the run without it within 0.02 %.

Order latch shorted to its pin
   The first order latch in tl_seq drove an internal net named order, which SPICE reads as
   the same node as the port ORDER, because names are not case-sensitive. SWAP followed
   the pin 0.2 ns after it moved, and in the alternating deck at typical the armed window
   of a sleep switched from J to K when ORDER changed inside the sleep. DOUT stayed right,
   because the join and the crossing moved together. Fix: the latch drives order_q and
   order_qn, and the deck's checker compares the join that closed and the crossing's
   level with ORDER at each pair end.

Crossings read at the wrong level
   The first change to the decision checker let one crossing's interpolation share
   overwrite the level that the following samples were compared against. The function
   run at typical then counted 16 READY rises and 6 errors on a clean waveform. Fix: the
   share has a name of its own, and a test reads a ramp at 50 % and 90 % twice.

Warm-up pair after a large move of VC
   In the first alternating pattern the first 1 mV pair at 0.8 V, right after 450 mV of
   VC movement, held -0.63 mV against its nominal +1 mV, and the pair that followed lost
   its timed DOUT edge. Fix: the first pair at 0.8 V is a +10 mV warm-up, and warm-ups are
   not timed.

Kickback read after a move of VC
   Measured from the first pairs at 0.8 V, VC against its twin read 1.77 mV at typical,
   because the twin's own charge from the planned move relaxes through the loop filter
   over microseconds. A +10 mV warm-up at 0.35 V then read 0.84 mV for the same reason.
   Fix: the kickback figure is taken over the stretch at 0.35 V, where the deck starts
   in lock, from the end of a 1 mV warm-up pair as in the kickback pattern (0.53 mV at
   typical, schematic).

Offset search took a low DOUT for a failed measure
   The offset deck started each measure at -1 and read any value below zero as a measure
   that failed. At the slow corner DOUT settles a few nV below zero, and `make mismatch`
   lost 22 of its 30 slow samples. Fix: only a value below -0.5 V counts as failed.

Random pattern
--------------

A non-finite sample read as a value
   The decision checker turned every field of a waveform line into a float, so nan and
   inf passed as numbers and a garbled line could end in a pass. Fix: a line with a value
   that is not finite is an error (exit 2), with tests for nan, inf and a missing column.

Bias stop moved by the stimulus plan
   The random pattern planned with a 200 ns charge-pump step, instead of the default, stopped at
   typical with a timestep too small at IBIAS 22 ns after the first PD release, at AWAKE,
   on the circuit of 67f456f. Its held differences agreed with the committed plan within
   0.01 mV, so the committed pattern keeps the default step. The bias-line repair is not
   on main yet.
