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

ORDER sets the comparison order of each pair. With ORDER high the crossed join pair K
takes TS to the positive preamplifier input and TR to the negative one, and the output
crossing in tl_srlatch swaps the latch outputs back, so DOUT keeps its meaning and the
comparator's own offset enters with the sign of the order. Readings taken in both orders
cancel that offset.

```
          S_SB      C_S      S_ST           J_S
 VC ──┬───o/o── BS ─||─ TS ──o/o── VCM  TS ──o/o──┬─ INN ─┐
      │          │                          P_S ─ VCM    ├─ preamp ─ StrongARM ─ SR latch ─ DOUT
      │         S_X (shorts BS and BR in the window)     │  (rppd)    (CLKL)
      └───o/o── BR ─||─ TR ──o/o── VCM  TR ──o/o──┬─ INP ─┘
          S_RB      C_R      S_RT           J_R  P_R ─ VCM

 IBIAS ──> tl_bias: bias diode and reservoir, VCM replica, wake timer ──> IBIAS to the tail, VCM, AWAKE
 PHI, CMP, PD, ORDER ──> tl_seq: power-on reset, freeze, valid flags, order latch, window, non-overlap
                     ──> switches, EN, CLKL, SWAP, READY
```

The sampler, the preamplifier, the StrongARM latch and the SR latch are drawn in Magic and
simulated from their extracted layouts (capacitance only). The bias, the sequencer and the
top level are schematics with estimated wire loads.

## Results

Figures from `signoff run` as `.ci/run` runs it, in a fresh clone of 5bb002a on this
machine (extracted sampler, preamplifier, StrongARM and SR latch, schematic bias and
sequencer). The datasheet, doc/datasheet.rst, has every row with its source, the model,
the readout and the alternating order.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| decision time at 1 mV | at most 2 ns | 1.060 ns | slow, vc = 0.35 V |
| decision time at 1 mV, ORDER toggling each pair | at most 2 ns | 1.066 ns | slow |
| wrong decisions, ORDER toggling each pair | 0 | 0 | every corner |
| kickback at VC in lock | at most 1 mV | 0.527 mV | slow_cold, vc = 0.35 V |
| wake-up | at most 50 ns | 40.1 ns | slow_cold |
| input-referred noise (.noise estimate) | at most 0.5 mV | 0.367 mV | slow |
| power-down current, fast, 105 C | at most 2 uA | 0.783 uA | fast, sleep entered in a reference phase |
| active power | at most 1.0 mW | 0.314 mW | typical |
| offset sigma, ORDER low (stretch) | at most 3 mV | 1.61 mV | typical, 30 samples |
| residual offset sigma, mean of both orders | at most 0.3 mV | 0.138 mV | typical, 30 samples |
| droop over a 1.4 us reference phase | at most 0.1 mV | 0.115 mV, unmet | fast, 105 C, vc = 0.35 V |

The power-down row is from `signoff run` on the tree of 746e197 (extracted core), the worst of the four sleeps
of the power-down bench at the fast corner and 105 C: 0.783 uA entered in a reference phase
with PHI and CMP running, 0.768 and 0.771 uA entered in a sensor phase with READY high and
PHI and CMP held low and then high, and 0.766 uA entered 2 ns after the PHI rise that arms
a window.

## Status

The block configurations of the four drawn leaves end at `SIGNOFF PASS`. The macro's
configuration ends at `SIGNOFF OPEN`: the droop over the longest reference phase rose past
its row when the crossed join pair added its junctions to the held top plates, and it
stands on the pending list with the project's other open items
([signoff/pending](signoff/pending)). Every other row is met, and the six planted faults
are caught. The run of 5bb002a took 85.9 CPU-minutes of user time and 15.5 minutes of wall
time on 8 cores.

## Commands

The main job, the function bench at the typical corner, prints every pair's held difference,
the decision and the rows it serves:

    make function

The tests (the measurement code's unit tests, the four layouts, then `signoff run` on every
configuration in signoff/, then the open items):

    make check

One bench at one corner while designing: `make bench BENCH=wake CORNER=slow_cold`. The
layouts alone: `make layout`, which writes build/layout/*.gds. The accumulator's testbench
and reset test: `make logic`. Its stock flow: `make flow`. The model's readout loop with its
Gaussian fit: `make loop`. The datasheet plots: `make plots`, and the layout pictures:
`klayout -zz -r doc/layout_png.py` after `make layout`. The crossing runs, which are not
part of CI: `make crossings`. The offset search in both orders over temperature and at the
slow and fast corners, also outside CI: `make drift` and `make mismatch`.

The project needs the `signoff` command, the project's sign-off tool, installed on the
machine together with ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD,
the OpenROAD flow scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`. The
model needs NumPy and SciPy, and the plots Matplotlib, all from PyPI. The last line of
`signoff run` is the verdict, and only `SIGNOFF PASS` is signed off.

## Accumulator

rtl/tl_accumulator.sv keeps the divider word of the readout and steps it once on each rise
of READY, on a clock of its own. It also drives the macro's ORDER pin, which the macro
latches at each PHI rise that it takes and which must not change within 5 ns of one. The
datasheet describes its testbench, reset test and stock flow.

| Port | Direction | Description |
|---|---|---|
| clk | in | accumulator clock, 200 MHz, asynchronous to PHI, CMP and READY |
| rst_n | in | reset, active low, asserted and released at any time in the fixed-0 mode and while PD is high in the others |
| ready | in | READY of the macro, through three synchroniser stages and an edge register |
| dout | in | DOUT of the macro, through two synchroniser stages |
| mode[1:0] | in | order mode, a static setting changed only in reset or while PD is high |
| pd | in | PD of the macro, through two synchroniser stages (the second on the falling clk edge) and an edge register |
| word[15:0] | out | divider word, read by the divider on clk |
| order | out | ORDER of the macro, registered on clk |

| Item | Value |
|---|---|
| Word width | 16 bits (parameter WIDTH) |
| Reset value | mid-scale, 0x8000 (parameter START) |
| Step | one LSB for each READY rise, on the fourth clk rise after it |
| Direction | up when DOUT is 1 (sensor sample higher), down when DOUT is 0 |
| Saturation | the word holds at 0x0000 and at 0xFFFF |
| READY at reset release | the READY stages reset high, so a READY already high is not a decision |
| Clock | its period, with the first stage's setup and hold, below READY's shortest low time (about 9 ns) |
| Mode | 00 ORDER fixed at 0, 01 fixed at 1, 10 and 11 bursts |
| Bursts | ORDER is bit 1 XOR bit 0 of a 2-bit count of PD falls, so the bursts run 0 1 1 0 0 1 1 0 |
| ORDER at reset | 0, with the count at 0, and the count takes every PD fall after the release |
| ORDER after a PD fall | within two clk periods plus 1.8 ns, under 12 ns, so at least 5 ns before AWAKE (about 18 ns at the fast corner) |

The mean of four bursts cancels a linear drift of the offset only when the group starts at
an even count (0 1 1 0 or 1 0 0 1). A reset released while PD is high gives the next burst
the count 1.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level textor_latch |
| layout/ | one Magic script a drawn block |
| benches/ | ngspice decks, one a row, the stimulus generator, the decision checker, and the model bench with its decks in benches/model |
| model/ | the Python model of decision time, offset, noise and the bang-bang readout |
| rtl/ | the accumulator in SystemVerilog, and its testbench and reset test in rtl/bench |
| flow/ | the stock OpenROAD flow of the accumulator: its configuration, constraints and driver |
| tests/ | unit tests of the measurement code and the model, generated stimulus and READY timing in tests/cases, planted faults in tests/faults |
| signoff/ | the configurations, the locked limits, the pending list and the crossing configuration |
| doc/ | the datasheet with its plots and their script, the design review, the design failures met, the crossing results and the layout pictures |

The stimulus in tests/cases is written by `python3 benches/pattern.py` (`make stimulus`), and
a test checks that the committed files equal its output. The charge-pump plan of each case
is made at the kit's typical MIM value and at 1.1 times it, and the deck interpolates with
the corner's MIM scale (the kit's cap_cpara), so the held differences keep their planned
values at every capacitor corner.
