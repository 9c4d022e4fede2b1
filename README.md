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

 IBIAS ──> tl_bias: switched mirror, fast start, VCM replica, wake timer ──> VBN, VCM, AWAKE
 PHI, CMP, PD ──> tl_seq: power-on reset, freeze, valid flags, window, non-overlap ──> switches, EN, CLKL, READY
```

## Results

Every figure below is from a schematic simulation with estimated wire loads; nothing has
been laid out yet. The run that made each figure is named in the last column.

| Row | Limit | Figure | Where (worst) | Source |
|---|---|---|---|---|
| function, typical: wrong, missing or extra decisions | 0 | 0 | typical | schematic |
| function, typical: decisions flagged by READY | at least 8 | 10 | typical | schematic |
| function: wrong, missing or extra decisions | 0 | 0 | every corner | schematic |
| function: decisions flagged by READY | at least 8 | 10 | every corner | schematic |
| decision time at 1 mV, CMP to DOUT | at most 2 ns | 0.86 ns, 11 of 12 runs (open) | slow, vc = 0.35 V | schematic |
| input-referred noise | at most 0.5 mV | 0.387 mV (.noise estimate) | slow | schematic |
| kickback at VC in lock | at most 1 mV | 0.68 mV | fast, vc = 0.35 V | schematic |
| wake-up, PD release to the first correct decision | at most 50 ns | 39.9 ns | slow_cold | schematic |
| wrong first decisions after wake-up | 0 | 0 | every corner | schematic |
| wake pattern: wrong, missing or extra decisions (project row) | 0 | 0 | every corner | schematic |
| power-down supply current | at most 2 uA | 0.65 uA | fast, 105 C | schematic |
| active power, CMP 50 MHz, PHI 1 MHz | at most 1.0 mW | 0.314 mW | typical | schematic |
| untrimmed offset sigma (stretch) | at most 3 mV | 1.44 mV | typical, 30 samples | schematic |
| model decision time against the transistors | at most 20 % | not built | | |
| accumulator bench, reset test and flow rows | as locked | not built | | |

The figures are from `signoff run signoff/textor_latch.toml` as `.ci/run` runs it, on
commit 53ba423. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 105 C),
slow_cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C). The decision time is 0.51 ns
at typical. Its run at the fast corner and vc = 0.575 V stops with a timestep too small in
ngspice, so that row stays open until it converges.

The rows that are not met yet, and every part of the specification not built yet, are listed
with their reasons in [signoff/pending](signoff/pending).

## Commands

The main job, the function bench at the typical corner, prints every pair's held difference,
the decision and the rows it serves:

    make function

The tests (the measurement code's unit tests, then `signoff run` on every configuration in
signoff/, then the open items):

    make check

One bench at one corner while designing: `make bench BENCH=wake CORNER=slow_cold`.

The project needs the `signoff` command, the project's sign-off tool, installed on the
machine together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. The design ends at `SIGNOFF OPEN` today,
which is not a sign-off: every failing item is on the pending list.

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

PHI may run from 1 kHz to 1 MHz with both phases at least 450 ns long. CMP needs at least 4 ns
high and 8 ns low. A free-running CMP of 12.5 to 50 MHz with PHI launched on a CMP fall, or a
single CMP pulse a pair, both work. A sleep longer than the droop limit must start with no
window armed and READY high.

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
sampling switch, turns the bias, preamplifier and VCM replica off, clears READY and freezes
the sequencer's phase. An armed window and the held charge survive PD, and once the bias is
back (AWAKE, about 25 ns after PD falls) the armed window is decided at once. A power-on
reset clears the window, the valid flags and READY.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level textor_latch |
| benches/ | ngspice decks, one a row, the stimulus generator and the decision checker |
| tests/ | unit tests of the measurement code, generated stimulus in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures met |

The stimulus in tests/cases is written by `python3 benches/pattern.py` (`make stimulus`), and
a test checks that the committed files equal its output.
