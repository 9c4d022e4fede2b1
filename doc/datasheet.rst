textor-latch
============

textor-latch is a sampled comparator macro on IHP SG13G2 for the bang-bang readout of a
fractional-N PLL that serves as a dielectric sensor. The PLL alternates a sensor VCO and a
reference VCO, and after each phase pair the macro decides whether the loop-filter control
voltage VC held at the end of the sensor phase is above the one held at the end of the
reference phase. It decides a 1 mV held difference in at most 1.07 ns over the corners and
both comparison orders. The system is the one of "A CMOS Fractional-N PLL-Based Microwave Chemical Sensor With 1.5%
Permittivity Accuracy" (IEEE Trans. Microwave Theory and Techniques, 2013), Section II-B,
whose sample-and-hold comparator (Section IV-D) the macro replaces. A SystemVerilog
accumulator steps the reference divider word on each decision.

Design
------

Two 2 pF MIM capacitors hold VC. Each is sampled on its bottom plate while its top plate is
held at VCM, the preamplifier's own input common mode, so the input range does not depend on
VC and the sampling instant belongs to a switch at a fixed voltage. At the end of a pair the
bottom plates are shorted, and the held difference appears between the top plates around
VCM, scaled by the top-plate divider k = C/(C + C_p + C_in). The preamplifier gates are
parked at VCM outside the compare window and joined to the top plates only inside it, and
the latch clock is gated to the window, in which both capacitors are off VC. A held plate
therefore never sees the preamplifier while the other capacitor samples, and the latch's
kickback never reaches the loop filter.

The signal path is a resistively loaded NMOS preamplifier (rppd loads, a gain of 4.4 to 6.1
over the corners), a StrongARM latch and an SR latch that drives DOUT. A bias block mirrors
IBIAS into the preamplifier tail, makes VCM with a replica of one preamplifier half and
times the wake-up. A sequencer with a power-on reset turns PHI, CMP and PD into the switch
phases, the latch clock and READY.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Content
     - View in the results
   * - tl_sampler
     - C_S and C_R (4 cap_cmim units each, common-centroid), nine transmission gates
     - extracted layout
   * - tl_preamp
     - NMOS pair, rppd loads, mirrored tail with enable, MIM band limit
     - extracted layout
   * - tl_strongarm
     - StrongARM latch with NMOS input pair
     - extracted layout
   * - tl_srlatch
     - NOR latch with input inverters and output gates
     - extracted layout
   * - tl_bias
     - IBIAS diode, VCM replica, wake timer
     - schematic with wire loads
   * - tl_seq
     - power-on reset, window and valid flags, non-overlap, latch clock gate
     - schematic with wire loads
   * - tl_accumulator
     - divider word, SystemVerilog, placed and routed by the stock flow
     - RTL and routed layout

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VC
     - analog in
     - loop-filter control voltage, 0.35 to 0.8 V
   * - PHI
     - digital in
     - phase clock, high while the sensor VCO is in the loop
   * - CMP
     - digital in
     - compare clock, whose first rise 8 to 40 ns after a PHI rise takes the decision
   * - PD
     - digital in
     - power-down, active high
   * - IBIAS
     - analog in
     - 10 uA into the pin
   * - DOUT
     - digital out
     - 1 when VC held in the sensor phase is above VC held in the reference phase
   * - READY
     - digital out
     - high while DOUT holds the decision of the last complete pair
   * - ORDER
     - digital in
     - comparison order of the next pair, taken at its PHI rise; 0 joins the reference
       sample to the positive preamplifier input, 1 swaps the inputs and the latch outputs

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
   * - VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - VC
     - 0.35 V
     -
     - 0.8 V
   * - IBIAS
     - 8 uA
     - 10 uA
     - 12 uA
   * - VC source
     - loop filter: 10 pF shunt, in parallel with 10 kOhm in series with 100 pF
     -
     -
   * - DOUT and READY load
     - one standard-cell input and 10 fF
     -
     -
   * - Input edges
     - 100 ps through 1 kOhm
     -
     -
   * - IBIAS source
     - 10 MOhm output resistance, 1 pF at the pin
     -
     -

IBIAS at 8 and 12 uA was run at the crossings only (Crossing runs). Every figure holds with
the IBIAS source of the table, which the benches use. With an ideal current source and no
pin capacitance, whole-circuit transients stopped in ngspice with a timestep too small at
the IBIAS node (Design failures, Timestep too small at the bias input and Newton stall at
the bias input).

Pin timing
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
   * - PHI high (sensor phase)
     - 450 ns
     -
   * - PHI low (reference phase), at 105 C
     - 450 ns
     - 1.4 us
   * - CMP high
     - 4 ns
     -
   * - CMP low
     - 8 ns
     -
   * - CMP rise after PHI rise, taking the decision
     - 8 ns
     - 40 ns
   * - PD with a window armed, at 105 C
     -
     - 20 us
   * - PD with no window armed and READY high
     -
     - none
   * - ORDER change away from a PHI rise that the macro takes
     - 5 ns
     -

CMP may run free from 12.5 to 50 MHz with PHI launched on a CMP fall, or give a single pulse
a pair. C_S holds its sample through the whole reference phase, while C_R is compared right
after its own. At the fast corner and 105 C, the switches on the floating top plate of the
held C_S leak a few hundred pA. A 1 mV held difference then droops by 0.115 mV in a
reference phase of 1.4 us (droop bench of 5bb002a, fast corner, 105 C, vc = 0.35 V), so the
project's droop row of 0.1 mV is not met at 1.4 us and stands on the pending list. PHI must
stay at about 500 kHz or above at 105 C. Three
attempts at a longer phase are recorded in Design failures (Droop). The droop bench run once by hand with the
phase set to 3 us and to 10 us (fast corner, 105 C, vc = 0.575 V, extracted sampler) gave
0.29 mV and 1.1 mV. The junction leakage behind it is about a hundred times smaller at
27 C, but no longer phase is stated because no row covers it.

A sleep with a window armed keeps both capacitors held for the same time, and the held
difference drifts by 0.014 mV in 20 us at the fast corner and 105 C (vc = 0.8 V) in the
droop bench, which drives the sampler, the preamplifier and the bias with ideal switch
controls (signoff run on the tree of 746e197). The whole macro was not run through a 20 us
armed sleep for this figure. The schematic
and the extraction give both sides the same leakage, so leakage mismatch is not in that
figure. A longer sleep may start only with no window armed and READY high, and READY then
stays low until a new complete pair.

Operation
---------

C_S tracks VC through the sensor phase and is sampled when PHI falls. Its top-plate switch
opens first and the bottom-plate switch a non-overlap time later. C_R then tracks through
the reference phase and is sampled when PHI rises. If both samples of the pair are valid,
the window arms: the bottom plates are shorted, the held difference appears between the top
plates, and the first CMP rise fires the latch. READY falls when the window arms and rises
once DOUT holds the new decision. The window ends at the decision, and C_S tracks again.

A sample is valid only when its capacitor started tracking at the PHI edge that opened its
phase (C_S right after its pair's window) and PD stayed low until its sampling edge. A
window still armed at PHI fall is dropped, and the next complete pair decides. PD opens every
sampling switch, switches off the preamplifier and the VCM replica by their enable devices,
clears READY and freezes the sequencer's phase. The mirror gate line stays on the bias diode,
whose current keeps flowing from the pin. An armed window and the held charge survive PD,
and once the wake timer has run (AWAKE, about 25 ns after PD falls) the armed window is
decided at once. The first decision after a wake-up is therefore flagged 21 to 40 ns after
the release, whatever the phase of CMP.

A power-on reset clears the window, the valid flags, the order latch and READY. It holds its timer empty
until VDD stands a diode and a PMOS threshold above VSS, so it asserts on any supply ramp
from 1 us to 1 ms, and the released reset cuts its detector so that it draws no current.
A supply dip after power-up is not detected.

.. figure:: wake.png

   Wake-up with a window armed at the typical corner, from the wake bench on the whole
   circuit (extracted core, schematic bias and sequencer). CMP runs free at 50 MHz through
   the sleep. AWAKE decides the armed window about 25 ns after the release, and READY
   flags it 27.5 ns after the release.

Results
-------

Every figure is from ``signoff run`` as .ci/run runs it in a fresh clone, on commit
9da343e, on the whole circuit with the sampler, preamplifier, StrongARM and SR latch
extracted from their layouts (capacitance only) and the bias, the sequencer and the top
level as schematics with estimated wire loads, unless the source column says otherwise.
The model's figures and parameters below are from the model bench of the same run. The corners are typical (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, 105 C), slow_cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C). The
noise figures are estimates from .noise, because ngspice devices are silent in a transient.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
   * - function at typical: wrong, missing or extra decisions
     - 0
     - 0
     - typical
     - extracted core
   * - function at typical: decisions flagged by READY
     - at least 8
     - 10
     - typical
     - extracted core
   * - function: wrong, missing or extra decisions
     - 0
     - 0
     - every corner
     - extracted core
   * - function: decisions flagged by READY
     - at least 8
     - 10
     - every corner
     - extracted core
   * - decision time at 1 mV, CMP to DOUT, VC 0.35 to 0.8 V
     - at most 2 ns
     - 1.060 ns
     - slow, vc = 0.35 V
     - extracted core, run of 5bb002a
   * - input-referred noise
     - at most 0.5 mV
     - 0.368 mV
     - slow
     - extracted core, .noise estimate
   * - kickback at VC in lock
     - at most 1 mV
     - 0.528 mV
     - slow_cold, vc = 0.35 V
     - extracted core
   * - wake-up, PD release to the first correct decision
     - at most 50 ns
     - 39.9 ns
     - slow_cold
     - extracted core
   * - wrong first decisions after wake-up
     - 0
     - 0
     - every corner
     - extracted core
   * - power-down supply current, fast corner at 105 C
     - at most 2 uA
     - 0.783 uA
     - fast, 105 C, sleep entered in a reference phase
     - extracted core, signoff run on the tree of 746e197
   * - active power, CMP 50 MHz, PHI 1 MHz, typical
     - at most 1.0 mW
     - 0.314 mW
     - typical
     - extracted core
   * - untrimmed offset sigma (stretch)
     - at most 3 mV
     - 1.89 mV
     - typical, 30 samples
     - extracted core
   * - model decision time at 1 mV against the transistors
     - at most 20 %
     - 2.25 %
     - fast
     - model against the extracted core
   * - accumulator testbench failures
     - 0
     - 0
     - one run
     - RTL in Icarus
   * - unknown outputs after reset
     - 0
     - 0
     - one run
     - RTL in Icarus
   * - setup slack, slow Liberty corner, 5 % derate
     - at least 0
     - 0.947 ns
     - slow
     - routed accumulator
   * - hold slack, slow Liberty corner, 5 % derate
     - at least 0
     - 0.412 ns
     - slow
     - routed accumulator
   * - setup slack, fast Liberty corner, 5 % derate
     - at least 0
     - 1.576 ns
     - fast
     - routed accumulator
   * - hold slack, fast Liberty corner, 5 % derate
     - at least 0
     - 0.141 ns
     - fast
     - routed accumulator
   * - routing and antenna violations
     - 0
     - 0
     - one run
     - routed accumulator

The power-down bench enters four sleeps at the fast corner and 105 C, and the row takes the
worst. In the run of 746e197 the sleep entered in a reference phase with PHI and CMP running
draws 0.783 uA. Sleeps entered in a sensor phase with READY high draw 0.768 uA with PHI and
CMP held low and 0.771 uA with both held high, and a sleep entered 2 ns after the PHI rise
that arms a window draws 0.766 uA.

.. list-table:: Rows of the project
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
   * - wake pattern: wrong, missing or extra decisions
     - 0
     - 0
     - every corner
     - extracted core
   * - sampler switches: longest interlock delay
     - at most 1 ns
     - 0.979 ns
     - slow
     - extracted core
   * - sampler switches: shortest interlock delay
     - at least 0.2 ns
     - 0.287 ns
     - fast
     - extracted core
   * - flags left set after power-up, 1 us, 100 us and 1 ms ramps
     - 0
     - 0
     - every corner
     - schematic (tl_seq, tl_bias)
   * - droop of 1 mV over a 1.4 us reference phase
     - at most 0.1 mV
     - 0.115 mV, not met
     - fast, 105 C, vc = 0.35 V
     - droop bench, extracted sampler and preamplifier, run of 5bb002a
   * - drift of 1 mV over a 20 us sleep with a window armed
     - at most 0.1 mV
     - 0.014 mV
     - fast, 105 C, vc = 0.8 V
     - droop bench, extracted sampler and preamplifier, signoff run on the tree of 746e197
   * - preamplifier gain at the macro's bias
     - at least 3.5
     - 4.38
     - slow
     - extracted preamplifier, schematic bias
   * - sampler alone: held-difference error
     - at most 0.1 mV
     - 0.024 mV
     - slow
     - extracted (tl_sampler)
   * - preamplifier alone: gain
     - at least 3.5
     - 4.38
     - slow
     - extracted (tl_preamp)
   * - StrongARM alone: decision time at 1 mV
     - at most 1.1 ns
     - 0.631 ns
     - slow_cold
     - extracted (tl_strongarm)
   * - SR latch alone: propagation delay
     - at most 0.3 ns
     - 0.230 ns
     - slow_cold
     - extracted (tl_srlatch)

The offset row is a stretch row: it is printed and gates nothing, and it is met. Two
figures of the plan are not met, and one part is not built. All three stand on the pending
list. The lowest PHI frequency of the plan, 1 kHz, is not held at 105 C, because the droop
limits the reference phase to 1.4 us there. The whole-circuit runs take more than the 2
CPU-minutes a run that the plan allows (about 5 CPU-minutes for the function run at one
corner). The comparison order that alternates each pair is later work. The project's droop
row over a 1.4 us reference phase is not met either (0.115 mV against 0.1 mV) and stands
on the pending list.

Model
-----

model/textor_latch.py describes the macro by a few equations whose parameters the model
bench extracts at each corner from runs of the blocks, with the drawn blocks extracted and
the bias as a schematic.

* Decision time: t_d = t_fixed + tau ln(v_swing / (A k dv)), with dv the held difference,
  A the preamplifier gain, k the top-plate divider and v_swing = VDD/2. t_fixed and tau are
  fitted to the StrongARM and SR latch, driven through the kit buffer and from 5 kOhm and
  150 fF (the preamplifier's output), at 1, 3, 10 and 30 mV of both signs, taking the
  slower sign.
* Top-plate divider: k is the top-plate difference over the held difference of the
  sampler loaded by the preamplifier, at +10 and -10 mV. C is the extracted hold capacitor
  from an ac run, and C_p + C_in = C (1/k - 1).
* Gain: A from a dc sweep of the preamplifier biased by tl_bias and loaded by the StrongARM.
* Offset: sqrt(2) A_vt / sqrt(W L) for the preamplifier pair over k, and for the StrongARM
  pair over A k, root sum of squares, with A_vt = 3.9 mV um for sg13_lv NMOS and the device
  areas read from the netlist.
* Noise: 2kT/C of the hold capacitors, the same for VCM sampled on both, 2kT(1/C + 1/(C_p +
  C_in)) for the floating top plates and the preamplifier's .noise output over A k, root sum
  of squares.

The same run simulates the core (sampler, preamplifier, StrongARM, SR latch, bias and the
kit buffer on the latch clock) at +1 and -1 mV and compares its slower CLK to DOUT delay
with the model at the same held difference. The CLK to DOUT delay of the core leaves out
the sequencer's clock gate, which the decision row includes.

.. list-table:: Model parameters and figures, model bench of the run of 9da343e
   :header-rows: 1

   * - Corner
     - A
     - k
     - C (pF)
     - C_p + C_in (pF)
     - t_fixed (ns)
     - tau (ps)
     - model at 1 mV (ns)
     - core at 1 mV (ns)
     - error
     - offset sigma (mV)
     - noise (mV)
   * - typical
     - 5.14
     - 0.857
     - 2.00
     - 0.334
     - 0.322
     - 34.4
     - 0.491
     - 0.496
     - 1.16 %
     - 1.65
     - 0.216
   * - slow
     - 4.38
     - 0.873
     - 2.20
     - 0.321
     - 0.513
     - 66.9
     - 0.844
     - 0.844
     - 0.16 %
     - 1.69
     - 0.244
   * - slow_cold
     - 6.08
     - 0.819
     - 2.20
     - 0.488
     - 0.427
     - 84.1
     - 0.821
     - 0.823
     - 0.12 %
     - 1.67
     - 0.168
   * - fast
     - 5.97
     - 0.832
     - 1.80
     - 0.365
     - 0.222
     - 18.5
     - 0.312
     - 0.319
     - 2.25 %
     - 1.65
     - 0.188

The error is taken at the held difference that the core run really had (1.03, 1.02, 0.99
and 1.05 mV). The model's offset sigma (1.65 mV at typical) is below the mismatch run's
1.89 mV, which also holds the loads, the switches and the latch's own imbalance. Its noise
(0.22 mV at typical) is below the noise row's 0.34 mV, because the .noise bench refers every
state of the hold network through the real band limit and loading, while the model adds
four terms.

.. figure:: decision_overdrive.png

   Decision time against the held difference: the model with the parameters of the model
   bench, and the core on transistors (extracted blocks) at 0.3, 1, 3, 10 and 30 mV, worse
   polarity, from doc/plots.py.

Readout
-------

In the readout of the system paper the reference divider N_R is stepped until the held
control voltages match. With both VCOs locked to 8 N f_ref, the held difference is
V_S - V_R = (8 f_ref (N_S - N_R) + f_free,R - f_free,S) / Kvco, and at balance the divider
difference gives the sensor's frequency shift. The model runs that loop with one step of
the word a decision, up on DOUT = 1, the comparator's noise drawn from a fixed seed, and
f_ref = 25 MHz, Kvco = 600 MHz/V and a 10 GHz VCO.

One step of the word sets both the resolution and the capture rate. With the word on 12
fractional bits of N_R, one step is 0.081 mV at VC (4.9 ppm), about a quarter of the
comparator's noise, so the loop dithers across the whole transition, and a shift of 10 MHz
(16.7 mV) is crossed in about 205 decisions, 0.2 ms at a 1 MHz PHI. The system paper's
25-bit divider taken one bit a step would need millions of pairs.

The mean comparator output against the divider difference is the Gaussian integral of the
noise. A fit to it (a maximum-likelihood fit of 2 Phi((x - mu)/sigma) - 1, each point
weighted by its decisions) gives the system noise sigma. With the model bench's noise at
each corner, 40 000 decisions of the closed loop from a fixed seed give a fitted sigma of
0.211 mV (12.7 ppm) at typical, 0.240 mV (14.4 ppm) at slow, 0.164 mV (9.8 ppm) at
slow_cold and 0.182 mV (10.9 ppm) at fast, each within 4 % of the noise put in. With the
noise row's figure at typical (0.342 mV, from the noise bench that doc/plots.py runs) and
200 decisions at each of 41 words, the fit gives 20.6 ppm, against the system paper's
measured 15 ppm (Section VI-A), whose comparator alone was 0.2 mV rms (Section IV-E).

.. figure:: readout_curve.png

   Mean comparator output against the divider difference, from the model's open loop with
   the noise bench's figure at typical, and the fitted Gaussian, from doc/plots.py.

Alternating order
-----------------

ORDER sets the comparison order of the next pair and is taken by an order latch in the
sequencer at the PHI rise that ends the pair. With ORDER low TR is joined to the positive
preamplifier input through J. With ORDER high the crossed pair K joins TS to the positive
input and TR to the negative one, and the output crossing in front of the SR latch swaps
the StrongARM outputs back, so DOUT keeps its meaning in both orders. The join pair that
closes and the crossing are both set from the latch before P opens, and neither changes
until the next pair end. The sequencer reads completion after the crossing, so READY waits
for its delay in both orders. The latch is cleared by the power-on reset and holds through
a sleep, because the sequencer's phase is frozen there, and an armed window is decided
after a wake-up in the order it was armed with. ORDER may change every pair, but not within
5 ns of a PHI rise that the macro takes, which includes the rise taken at AWAKE when PHI
is high at the release.

Every offset after the join changes sign with ORDER: the input pair, the rppd loads, the
StrongARM and the SR latch's input inverters. The park switches inject into the
preamplifier gates in either order, so they cancel too. What stays is the mismatch of the
top-plate switches S_ST and S_RT, of J against K, and of the two MIM capacitors, which is a
gain error on the held difference. The residual offset, the mean of the trip points in the
two orders, is the row offset_residual.

Each-pair alternation does not cancel the offset in the closed bang-bang loop. Inside a band
of about plus and minus (offset - 2 sigma) the two orders' decisions alternate whatever the
difference, so the loop stops wherever it entered the band, and an open-loop curve taken with
alternation is the mean of two steps 2 Vos apart. The order is therefore held within a burst
and alternated between bursts. The accumulator drives ORDER from its mode input:

.. list-table::
   :header-rows: 1

   * - mode
     - ORDER
     - Use
   * - 00
     - low
     - the specified behaviour, and every locked row's bench
   * - 01
     - high
     - the second half of a two-order readout curve
   * - 10, 11
     - bit 1 XOR bit 0 of a count of PD falls, 0 1 1 0 0 1 1 0
     - readings averaged in groups of four bursts, starting at an even count, cancel the
       offset and a linear drift

A burst must be long enough for the loop to cross twice the offset after each change of
order (about 140 decisions for 5 mV with one step of 0.081 mV). The readout curve is taken
once in each fixed order, and each curve gets its own Gaussian fit. The residual offset is
the mean of the two centres and the noise sigma the mean of the two widths
(fit_two_orders in the model).

.. figure:: readout_order.png

   Readout error against comparator offset for each order sequence, from the model with
   0.37 mV of noise at VC (doc/plots.py order). Bursts of 1000 decisions, readings over
   the last half of each burst averaged over four bursts, the larger error of a start
   below and a start above balance.

The model bench prints the same figures at each corner with the corner's noise and a
3 sigma offset. At typical (0.21 mV of noise, 5.0 mV offset, a drift of 0.1 mV a burst):

.. list-table::
   :header-rows: 1

   * - Sequence
     - Error, noise
     - Error, no noise
     - Error with drift, noise
   * - fixed order
     - 5.02 mV (301 ppm)
     - 4.99 mV
     - 5.84 mV
   * - each pair
     - -4.30 mV (-258 ppm)
     - 4.99 mV
     - -4.45 mV
   * - bursts 0 1 1 0
     - 0.003 mV (0.2 ppm)
     - -0.016 mV
     - 0.001 mV

The each-pair band over the model's readout of 16 000 decisions is 4.26 mV at typical.

The offset search runs in both orders on each of the 30 fixed-seed samples of the
extracted core (benches/offset.sp). The drift comes from `make drift` (typical process at
-40, 27 and 105 C) and the spread at the slow and fast corners from `make mismatch`, each on
the circuit of c9c9d88, outside CI. Every one of the 90 and 60 runs gave its trip points.
A first `make mismatch` lost 22 of the 30 slow samples, because the deck took a DOUT a few
nV below zero for a failed measure. The deck now reads it as low, and the slow figures
are from the run after that change.

.. list-table::
   :header-rows: 1

   * - Figure
     - ORDER low
     - ORDER high
     - Mean of both
   * - offset sigma, typical, 27 C
     - 1.61 mV
     - 1.69 mV
     - 0.138 mV
   * - offset sigma, typical, -40 C
     - 1.53 mV
     - 1.59 mV
     - 0.102 mV
   * - offset sigma, typical, 105 C
     - 1.76 mV
     - 1.86 mV
     - 0.165 mV
   * - drift sigma over the 30 samples
     - 3.42 uV/K
     - 3.64 uV/K
     - 0.53 uV/K
   * - worst drift of a sample
     - -10.2 uV/K
     - +11.1 uV/K
     - -1.23 uV/K
   * - offset sigma, fast corner
     - 1.64 mV
     - 1.77 mV
     - 0.172 mV
   * - offset sigma, slow corner
     - 1.61 mV
     - 1.67 mV
     - 0.113 mV

The drift is the least-squares slope of each sample's trip points over the three
temperatures. A sample's own offset drifts by up to 11 uV/K, about 1.6 mV over the
temperature range, and the mean of the two orders by at most 1.2 uV/K.

Accumulator
-----------

rtl/tl_accumulator.sv keeps the divider word and steps it once on each rise of READY, up
when DOUT is 1, on a clock of its own. READY passes three synchroniser stages and an edge
register, and DOUT two stages, so DOUT is taken one clock after READY's first stage saw the
rise. DOUT has settled by then, because the macro sets it before READY rises and holds it
while READY is high.

Its ports, clock, reset, word width, saturation and step direction are tabled in the README
(Accumulator).

READY is low from the window's arming at a PHI rise until the decision, at least 8 ns when
the decision edge comes 8 ns after the PHI rise. A 5 ns clock samples every low time at
least once, and the testbench with an 80 MHz clock missed decisions. The wake-up and a free
50 MHz CMP give one READY rise a decision, so each gives one step.

The self-checking testbench in rtl/bench puts four accumulators on clocks near 200 MHz with
drifting phase around a behavioural comparator. The comparator follows the sequencer's
rules and draws its delays from CMP to DOUT, DOUT to READY, PHI to READY and PD to READY at
random within the ranges of the whole-circuit function and wake runs at the typical,
slow_cold and fast corners of the sign-off run of 456ce63, whose circuit is the one
described here (tests/cases/ready_timing.svh, written by rtl/bench/ready_timing.py from
their waveform files). Its held difference follows the word with an offset and Gaussian
noise from a fixed seed. One accumulator runs a free 50 MHz CMP with wake-ups and resets at awkward moments, one a single
CMP pulse a pair with dropped windows, and two are saturated at the ends. The bench checks
that every decision steps the word exactly once, on the right clk edge and in the right
direction, that no decision is missed, that nothing else moves the word, and that the loop
settles near the balance word that the offset sets. The reset test asserts and releases the
reset with READY and DOUT at each level and unknown, and counts any unknown bit of the word.

flow/run.sh places and routes the accumulator with the stock OpenROAD flow scripts for
ihp-sg13g2, repairing at the slow and fast Liberty corners, and reads the routed design
back one corner at a time with a 5 % derate and the wire parasitics scaled by 1.1 and 0.9.
The routed block is 137.7 um square with a 9208 um2 core and 224 cells before fill (22
flip-flops, 5 clock buffers and 39 buffers from timing repair), 33 % of the core. The worst
setup slack at the slow corner (0.947 ns) is on the 2 ns bound from rst_n, not on a path
between registers. flow/run.sh alone took 148 s of user time.

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching
   * - tl_sampler
     - 114 x 98 um
     - C_S and C_R as four 18.22 um units each, common-centroid in a checkerboard with a
       ring of dummy units; bottom-plate switches and their charge dummies mirrored about
       the VC strap; the S and R switches mirrored
   * - tl_preamp
     - 37.1 x 41.8 um
     - input pair as one 18-finger device in ABBAABBA order with end dummies; rppd loads
       side by side with a dummy strip outside each
   * - tl_strongarm
     - 164 um2
     - input pair interdigitated and point-symmetric with its straps, input buses and output
       cross wires between VSS shields
   * - tl_srlatch
     - 154 um2
     - the two halves drawn alike

Each block is one Magic script in layout/ that places the kit's device generators and draws
the wiring.

.. figure:: layout_tl_sampler.png

   tl_sampler

.. figure:: layout_tl_preamp.png

   tl_preamp

.. figure:: layout_tl_strongarm.png

   tl_strongarm

.. figure:: layout_tl_srlatch.png

   tl_srlatch
