Crossing runs
=============

textor-latch is signed off in CI at four corners: typical (tt, 1.2 V, 27 C), slow (ss,
1.08 V, 105 C, res, cap and hbt wcs), slow_cold (ss, 1.08 V, -40 C, wcs) and fast (ff,
1.32 V, -40 C, bcs). The supply range of 1.08 to 1.32 V and the temperature range of -40 to
105 C also allow combinations that none of these corners reaches. The shortest testbench of
each block is run once at those crossings, outside CI, by ``make crossings``, which runs
``signoff run -j 2 signoff/crossings/textor_latch_crossings.toml`` and copies the table to
build/crossings/table.md. The configuration sits outside signoff/ so that CI does not pick
it up. It includes no locked limits file, so signoff passes its lock item with a note that
its limits are its own. Every limit is that of the same row in the block configurations or
in the locked specification.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD
     - Temperature
     - res, cap, hbt
   * - fast_hot_low_supply
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - fast_hot
     - ff
     - 1.32 V
     - 105 C
     - bcs
   * - slow_mos_fast_passives
     - ss
     - 1.08 V
     - 27 C
     - bcs
   * - fast_mos_slow_passives
     - ff
     - 1.32 V
     - 27 C
     - wcs
   * - IBIAS 8 uA and 12 uA
     - tt
     - 1.2 V
     - 27 C
     - typical

Slow MOS at -40 C is the slow_cold corner of CI and is not repeated. The crossings of
passives against transistors are run at 27 C, since no block was found whose passives call
for another temperature. IBIAS is stepped through the deck parameter ``i_bias`` in the
testbenches that take the bias current; the sampler, StrongARM and SR latch testbenches take
none. The longest-phase and long-sleep cases of the pin timing run at fast_hot.

Results
-------

The sampler, preamplifier, StrongARM and SR latch are simulated from their extracted layouts
(capacitance only), in their own testbenches and inside the whole circuit; tl_bias and
tl_seq are schematics with estimated wire loads. The figures are from
``signoff run -j 4 signoff/crossings/textor_latch_crossings.toml`` on the tree of commit
f4ca28f, the command that ``make crossings`` runs with four cores in place of two, with gear
integration at trtol=1 (below). It ended SIGNOFF PASS and took 24.4 CPU-minutes of user
time and 6.4 minutes of wall time.

The run before it, on 746e197 (the same circuit, with the wake deck at the default vntol),
ended SIGNOFF FAIL: the wake testbench at fast_hot_low_supply stopped with a timestep too
small 15 ns after a release, so wake_time, wake_first_errors and wake_errors were not
measured there. Every other row was met. Design failures (Newton
stalls after the flag repair) has the cause and the fix.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - fast_hot_low_supply
     - fast_hot
     - slow_mos_fast_passives
     - fast_mos_slow_passives
     - IBIAS 8 uA / 12 uA
   * - sampler_held_error (at most 0.1 mV)
     - 0.036
     - 0.028
     - 0.012
     - 0.013
     -
   * - preamp_gain (at least 3.5)
     - 4.06
     - 4.27
     - 4.54
     - 5.74
     - 4.70 / 5.52
   * - strongarm_decision_time (at most 1.1 ns)
     - 0.504
     - 0.369
     - 0.750
     - 0.322
     -
   * - srlatch_delay (at most 0.3 ns)
     - 0.185
     - 0.136
     - 0.294
     - 0.136
     -
   * - reset_errors, three ramps (0)
     - 0
     - 0
     - 0
     - 0
     - 0 / 0
   * - wake_time (at most 50 ns)
     - 23.6
     - 21.5
     - 29.1
     - 29.3
     - 27.8 / 27.8
   * - wake_first_errors (0)
     - 0
     - 0
     - 0
     - 0
     - 0 / 0
   * - wake_errors (0)
     - 0
     - 0
     - 0
     - 0
     - 0 / 0
   * - longphase_errors, 1.4 us reference phases (0)
     -
     - 0
     -
     -
     -
   * - longsleep_errors, a 22 us sleep (0)
     -
     - 0
     -
     -
     -

On the slow supply ramps the power-on reset releases at about 0.22 V at fast_hot (1 ms
ramp) and clears every flag that the testbench pulls toward its unsafe state.

Integration
-----------

The first crossing run, on commit a46786d with gear integration at the default truncation
tolerance, ended SIGNOFF FAIL with two misses of the wake testbench, both from the
integration and not from the circuit.

Armed window dropped after a release at fast_hot_low_supply
   The sleep whose wake-up decision is due 20 ns before a PHI fall ended with no decision:
   10 ns after PD fell, and before AWAKE rose, the window latch flipped although none of
   its inputs moved by more than a few mV. The same deck run with steps of at most 1 ns, or
   with trtol=1, keeps the window armed through the release, so the flip came from gear
   integration taking 10 ns steps at the moment the preamplifier and the replica are
   enabled.

Extra decision after a wake-up at fast_hot
   The pair after the first wake-up, whose sensor sample must be void, was flagged by READY.
   The same deck run with trtol=1 gave no error over the whole wake pattern, a wake-up of
   21.4 ns and every first decision right, so this miss also came from the integration
   and not from the valid-flag timing.

The crossing configuration therefore runs every testbench with trtol=1, which took about
80 % more CPU time in the wake testbench and is affordable outside CI. The run above has
no miss. The CI corners keep the default tolerance, under which their wake runs show no
error.
