# textor-latch

textor-latch is a sampled comparator macro on IHP SG13G2 for the bang-bang readout of a
fractional-N PLL that serves as a dielectric sensor. The loop alternates a sensor VCO and a
reference VCO at up to 1 MHz. The macro holds the loop-filter control voltage VC at the end
of each phase on two 2 pF MIM capacitors and decides after each phase pair whether the
sensor sample is the higher one, in 2 ns on a 1 mV held difference. The system it serves is
described in "A CMOS Fractional-N PLL-Based Microwave Chemical Sensor With 1.5% Permittivity
Accuracy" (IEEE Trans. Microwave Theory and Techniques, 2013), Section II-B, whose sample-and-hold
comparator (Section IV-D) this macro replaces.

The capacitors are sampled on their bottom plates against VCM, the preamplifier's own input
common mode, so the input range does not depend on VC. The preamplifier gates are parked at
VCM outside the compare window and joined to the top plates only inside it, and the latch
clock is gated to the window, in which both capacitors are off VC. So no held plate sees the
preamplifier when a capacitor is sampled, and the latch's kickback never reaches the loop
filter.

```
          S_SB      C_S      S_ST           J_S
 VC ──┬───o/o── BS ─||─ TS ──o/o── VCM  TS ──o/o──┬─ INN ─┐
      │          │                          P_S ─ VCM    ├─ preamp ─ StrongARM ─ SR latch ─ DOUT
      │         S_X (shorts BS and BR in the window)     │  (rppd)    (CLKL)
      └───o/o── BR ─||─ TR ──o/o── VCM  TR ──o/o──┬─ INP ─┘
          S_RB      C_R      S_RT           J_R  P_R ─ VCM

 IBIAS ──> tl_bias: bias diode and reservoir, VCM replica, wake timer ──> IBIAS to the tail, VCM, AWAKE
 PHI, CMP, PD ──> tl_seq: power-on reset, freeze, valid flags, window, non-overlap ──> switches, EN, CLKL, READY
```

The sampler, the preamplifier, the StrongARM latch and the SR latch are drawn in Magic and
simulated from their extracted layouts (capacitance only). The bias, the sequencer and the
top level are schematics with estimated wire loads.

## Results

Every figure below is from `signoff run` as `.ci/run` runs it in a fresh clone, on commit
25bfea1. The sampler, preamplifier, StrongARM and SR latch are simulated from their
extracted layouts (capacitance only) and the bias, the sequencer and the top level from
their schematics with estimated wire loads. signoff labels such rows "met on the schematic"
because part of the circuit is a schematic. The corners are typical (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, 105 C), slow_cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C).

| Row | Limit | Figure | Where (worst) | Source |
|---|---|---|---|---|
| function, typical: wrong, missing or extra decisions | 0 | 0 | typical | extracted core |
| function, typical: decisions flagged by READY | at least 8 | 10 | typical | extracted core |
| function: wrong, missing or extra decisions | 0 | 0 | every corner | extracted core |
| function: decisions flagged by READY | at least 8 | 10 | every corner | extracted core |
| decision time at 1 mV, CMP to DOUT | at most 2 ns | 0.816 ns | slow, vc = 0.35 V | extracted core |
| input-referred noise | at most 0.5 mV | 0.368 mV (.noise estimate) | slow | extracted core |
| kickback at VC in lock | at most 1 mV | 0.528 mV | slow_cold, vc = 0.35 V | extracted core |
| wake-up, PD release to the first correct decision | at most 50 ns | 39.9 ns | slow_cold | extracted core |
| wrong first decisions after wake-up | 0 | 0 | every corner | extracted core |
| power-down supply current | at most 2 uA | 0.72 uA | fast, 105 C | extracted core |
| active power, CMP 50 MHz, PHI 1 MHz | at most 1.0 mW | 0.314 mW | typical | extracted core |
| untrimmed offset sigma (stretch) | at most 3 mV | 1.89 mV | typical, 30 samples | extracted core, bias schematic |
| model decision time against the transistors | at most 20 % | not built | | |
| accumulator bench, reset test and flow rows | as locked | not built | | |

Project rows:

| Row | Limit | Figure | Where (worst) | Source |
|---|---|---|---|---|
| wake pattern: wrong, missing or extra decisions | 0 | 0 | every corner | extracted core |
| sampler switches: longest interlock delay | at most 1 ns | 0.979 ns | slow | extracted core |
| sampler switches: shortest interlock delay | at least 0.2 ns | 0.287 ns | fast | extracted core |
| flags left set after power-up, 1 us, 100 us and 1 ms ramps | 0 | 0 | every corner | schematic (tl_seq, tl_bias) |
| droop of 1 mV over a 1.4 us reference phase | at most 0.1 mV | 0.084 mV | fast, 105 C, vc = 0.35 V | extracted sampler and preamplifier |
| drift of 1 mV over a 20 us sleep with a window armed | at most 0.1 mV | 0.009 mV | fast, 105 C, vc = 0.8 V | extracted sampler and preamplifier |
| sampler alone: held-difference error | at most 0.1 mV | 0.024 mV | slow | extracted (tl_sampler) |
| preamplifier alone: gain | at least 3.5 | 4.38 | slow | extracted (tl_preamp) |
| StrongARM alone: decision time at 1 mV | at most 1.1 ns | 0.631 ns | slow_cold | extracted (tl_strongarm) |
| SR latch alone: propagation delay | at most 0.3 ns | 0.230 ns | slow_cold | extracted (tl_srlatch) |

The four drawn blocks end at `SIGNOFF PASS` (drc, lvs, pex and their row). CI took 100.5
CPU-minutes of user time and 16.8 minutes of wall time on 8 cores in that run, 117.3
CPU-minutes and 17.0 minutes in the run of f49ed68, which changed only documents and the
pending list, and 113.3 CPU-minutes and 16.3 minutes in the run of 456ce63, whose droop
bench no longer runs the two 22 us pairs that no row reads. Both later runs gave the same
figures. The spread is the machine's, and the margin to the 120 CPU-minutes that CI may take
is small. The crossings
of the corners, which are not part of CI, are on the Crossing runs page in doc/, with two
misses of the wake run that come from the integration and are on the pending list.

The rows that are not met yet, and every part of the specification not built yet, are listed
with their reasons in [signoff/pending](signoff/pending).

## Commands

The main job, the function bench at the typical corner, prints every pair's held difference,
the decision and the rows it serves:

    make function

The tests (the measurement code's unit tests, the four layouts, then `signoff run` on every
configuration in signoff/, then the open items):

    make check

One bench at one corner while designing: `make bench BENCH=wake CORNER=slow_cold`. The
layouts alone: `make layout`, which writes build/layout/*.gds. The crossing runs, which are
not part of CI: `make crossings`. The layout pictures in doc/: `klayout -zz -r doc/layout_png.py`
after `make layout`.

The project needs the `signoff` command, the project's sign-off tool, installed on the
machine together with ngspice, Magic, Netgen, KLayout and the IHP SG13G2 kit under
`$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. The macro's
configuration ends at `SIGNOFF OPEN` today, which is not a sign-off: every failing item is
on the pending list. The four drawn blocks each end at `SIGNOFF PASS`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 105 C |
| VC | analog in | loop-filter control voltage, 0.35 to 0.8 V |
| PHI | digital in | phase clock, high while the sensor VCO is in the loop |
| CMP | digital in | compare clock; the first rise 8 to 40 ns after a PHI rise takes the decision |
| PD | digital in | power-down, active high |
| IBIAS | analog in | 10 uA into the pin |
| DOUT | digital out | 1 when VC held in the sensor phase is above VC held in the reference phase |
| READY | digital out | high while DOUT holds the decision of the last complete pair |

## Pin timing

| Parameter | Min | Max |
|---|---|---|
| PHI high (sensor phase) | 450 ns | |
| PHI low (reference phase), at 105 C | 450 ns | 1.4 us |
| CMP high | 4 ns | |
| CMP low | 8 ns | |
| CMP rise after PHI rise, taking the decision | 8 ns | 40 ns |
| PD with a window armed, at 105 C | | 20 us |
| PD with no window armed and READY high | | none |

C_S holds its sample through the whole reference phase, while C_R is compared right after
its own. At the fast corner and 105 C, junction leakage lets the floating bottom plate of the
held C_S drift, and its top plate leaks once it has followed the drift away from VCM. A 1 mV
held difference then droops by 0.084 mV at worst in a reference phase of 1.4 us, which holds
PHI at about 500 kHz and above at 105 C. The droop bench run once by hand with the phase set
to 3 us and to 10 us (fast corner, 105 C, vc = 0.575 V, extracted sampler) gave 0.29 mV and
1.1 mV. The junction leakage behind it is about a hundred times smaller at 27 C, from
operating points of the top-plate switch devices, but no longer phase is stated because no
row covers it.

A sleep with a window armed keeps both capacitors held for the same time, and the held
difference drifts by 0.009 mV at worst in 20 us at the fast corner and 105 C. The schematic
and the extraction give both sides the same leakage, so leakage mismatch is not in that
figure. A longer sleep may start only with no window armed and READY high, and READY then
stays low until a new complete pair.

CMP may run free from 12.5 to 50 MHz with PHI launched on a CMP fall, or give a single pulse
a pair.

## Operation

C_S tracks VC through the sensor phase and is sampled when PHI falls. Its top-plate switch
opens first and the bottom-plate switch a non-overlap time later, so the sampling instant
belongs to a switch at the fixed VCM. C_R then tracks through the reference phase and is
sampled when PHI rises. If both samples of the pair are valid, the window arms: S_X shorts the
bottom plates, the held difference appears between the top plates, and the first CMP rise
fires the latch. READY falls when the window arms and rises once DOUT holds the new decision.
The window ends at the decision, and C_S tracks again.

A sample is valid only when its capacitor started tracking at the PHI edge that opened its
phase (C_S right after its pair's window) and PD stayed low until its sampling edge. A
window still armed at PHI fall is dropped, and the next complete pair decides. PD opens every
sampling switch, switches off the preamplifier and the VCM replica by their enable devices,
clears READY and freezes the sequencer's phase. The mirror gate line stays on the bias diode,
whose current keeps flowing from the pin. An armed window and the held charge survive PD,
and once the wake timer has run (AWAKE, about 25 ns after PD falls) the armed window is
decided at once.

A power-on reset clears the window, the valid flags and READY. It holds its timer empty
until vdd stands a diode and a PMOS threshold above VSS, so it asserts on any supply ramp
from 1 us to 1 ms, and the released reset cuts its detector so that it draws no current.
A supply dip after power-up is not detected.

## Layout

| Block | Size | Matching |
|---|---|---|
| tl_sampler | 114 x 98 um | C_S and C_R as four 18.22 um units each, common-centroid in a checkerboard with a ring of dummy units; bottom-plate switches and their charge dummies mirrored about the VC strap; the S and R switches mirrored |
| tl_preamp | 37.1 x 41.8 um | input pair as one 18-finger device in ABBAABBA order with end dummies; rppd loads side by side with a dummy strip outside each |
| tl_strongarm | 164 um2 | input pair interdigitated and point-symmetric with its straps, input buses and output cross wires between VSS shields |
| tl_srlatch | 154 um2 | the two halves drawn alike |

Each block is one Magic script in layout/ that places the kit's device generators and draws
the wiring. Pictures are in doc/layout_*.png.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level textor_latch |
| layout/ | one Magic script a drawn block |
| benches/ | ngspice decks, one a row, the stimulus generator and the decision checker |
| tests/ | unit tests of the measurement code, generated stimulus in tests/cases, planted faults in tests/faults |
| signoff/ | the configurations, the locked limits, the pending list and the crossing configuration |
| doc/ | the design review, the design failures met, the crossing results and the layout pictures |

The stimulus in tests/cases is written by `python3 benches/pattern.py` (`make stimulus`), and
a test checks that the committed files equal its output. The charge-pump plan of each case
is made at the kit's typical MIM value and at 1.1 times it, and the deck interpolates with
the corner's MIM scale (the kit's cap_cpara), so the held differences keep their planned
values at every capacitor corner.
