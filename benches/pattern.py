#!/usr/bin/env python3
"""Stimulus for the textor-latch benches.

Each bench gets tests/cases/<bench>.inc (the pin drivers and the charge-pump
current for the deck) and tests/cases/<bench>.json (the pair ends and what the
checker must see there).  Run `python3 benches/pattern.py` to write them all.

The charge-pump current is planned with a model of the loop filter and of the
hold network, so that VC sits at the wanted level in every phase although the
hold capacitors take charge from it when they start tracking.  The deck runs it
open loop, so what reaches the samples is checked from v(vc) itself.
"""

import json
import math
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# loop-filter model
C_SHUNT = 10e-12
R_SERIES = 10e3
C_SERIES = 100e-12

# hold network as seen from VC
C_HOLD = 2e-12
C_BOTTOM = 0.03e-12     # mim bottom-plate parasitic
# The kit's MIM corner scales both by cap_cpara (0.9 to 1.1), which moves the charge a
# capacitor draws from VC by 10 %. The plan is made at 1.0 and at CAP_STEP, and the deck
# interpolates with the corner's cap_cpara.
CAP_STEP = 1.1
K_TOP = 0.87            # top-plate divider C/(C + Cp + Cin)
# Share of a top plate's offset whose charge comes back through VC when its capacitor
# starts tracking again, fitted to the held differences of the typical function run.
TOP_RETURN = 0.85

# pin timing
EDGE = 100e-12
T_RAMP = 1e-6
STEP = 5e-9             # charge-pump planning step
TRANSITION = 1e-9       # charge-pump current edges, short against every step
T_NONOVERLAP = 1e-9     # track start after its edge, a little later than the sequencer's
PHASE_START = 3e-9      # the charge pump moves VC to the new phase's level from here
EDGE_GUARD = 1.5e-9     # no charge-pump change this close after a PHI edge, where the samples are taken
T_DECIDE = 2e-9         # window end after the decision edge
T_WAKE = 25e-9          # AWAKE after PD falls, typical


class LoopFilter:
    """Shunt C1 in parallel with R in series with C2, plus whatever hold capacitance tracks."""

    def __init__(self, v_start):
        self.v1 = v_start
        self.v2 = v_start
        self.c_track = 0.0

    def _coefficients(self, h):
        c1 = C_SHUNT + self.c_track
        c2 = C_SERIES
        tau = R_SERIES * c1 * c2 / (c1 + c2)
        decay = math.exp(-h / tau)
        return c1, c2, decay

    def step(self, current, h):
        c1, c2, decay = self._coefficients(h)
        mean = (c1 * self.v1 + c2 * self.v2) / (c1 + c2)
        diff = self.v1 - self.v2
        # constant current into node 1: the mean ramps, the difference relaxes to I R c2/(c1+c2)
        mean += current * h / (c1 + c2)
        diff_inf = current * R_SERIES * c2 / (c1 + c2)
        diff = diff_inf + (diff - diff_inf) * decay
        self.v1 = mean + diff * c2 / (c1 + c2)
        self.v2 = mean - diff * c1 / (c1 + c2)

    def current_to_reach(self, target, h):
        """The constant current that brings v1 exactly to target after h (the model is linear in it)."""
        probe = LoopFilter(0.0)
        probe.c_track = self.c_track
        probe.v1, probe.v2 = self.v1, self.v2
        probe.step(0.0, h)
        at_zero = probe.v1
        probe.v1, probe.v2 = self.v1, self.v2
        probe.step(1e-3, h)
        slope = (probe.v1 - at_zero) / 1e-3
        return (target - at_zero) / slope

    def share(self, charge):
        """Charge taken from node 1 at once (a capacitor starting to track)."""
        self.v1 -= charge / (C_SHUNT + self.c_track)


class HoldCapacitor:
    def __init__(self, bottom):
        self.bottom = bottom
        self.top_offset = 0.0    # top plate minus VCM
        self.tracking = False

    def charge_to_track(self, vc, scale=1.0):
        return scale * (C_HOLD * (vc + self.top_offset - self.bottom) + C_BOTTOM * (vc - self.bottom))


class Sequencer:
    """The validity and window rules of the macro, event by event."""

    def __init__(self):
        self.phi = 0
        self.freeze = False
        self.awake = True
        self.valid_s = False
        self.valid_r = False
        self.window = False
        self.ready = False


def build(name, phases, cmp_times, pd_intervals, free_cmp=None, v_start=0.575,
          relative=False, t_end=None, notes="", tick=50e-9):
    """phases: list of (t_start, phi_level, vc_target); PHI switches at each t_start.

    cmp_times: rises of single CMP pulses (10 ns wide).  free_cmp: list of (t_from, t_to, period)
    bursts of a free-running CMP, 5 ns high, PHI edges being placed on its falls by the caller.
    pd_intervals: (t_rise, t_fall) of PD.
    """
    events = []
    for index, (t, level, _target) in enumerate(phases):
        events.append((t, 1, "phi", level, index))
    cmp_rises = sorted(cmp_times)
    free_rises = set()
    for t_from, t_to, period in free_cmp or []:
        t = t_from
        while t < t_to:
            free_rises.add(t)
            t += period
    cmp_rises = sorted(set(cmp_rises) | free_rises)
    for t in cmp_rises:
        events.append((t, 2, "cmp", 1, None))
    for rise, fall in pd_intervals:
        events.append((rise, 0, "pd", 1, None))
        events.append((fall, 0, "pd", 0, None))
        events.append((fall + T_WAKE, 3, "awake", 1, None))
    events.sort(key=lambda item: (item[0], item[1]))

    sequencer = Sequencer()
    sensor = HoldCapacitor(0.0)
    reference = HoldCapacitor(0.0)
    plant_events = []       # (time, kind, capacitor) for the charge-pump plan
    pairs = []
    pending_pair = None
    pd = False
    phase_of = {}

    def track(cap, t):
        plant_events.append((t, "track", cap))

    def hold(cap, t):
        plant_events.append((t, "hold", cap))

    def decide(t, by):
        nonlocal pending_pair
        sequencer.window = False
        sequencer.ready = True
        plant_events.append((t + T_DECIDE, "unshort", None))
        if pending_pair is not None:
            pending_pair["decided_by"] = by
            pending_pair["t_due"] = t + 200e-9
        if not sequencer.freeze:
            sequencer.valid_s = True
        track(sensor, t + T_DECIDE + T_NONOVERLAP)

    for t, _order, kind, value, index in events:
        if kind == "pd" and value == 1:
            pd = True
            sequencer.freeze = True
            sequencer.awake = False
            sequencer.valid_s = sequencer.valid_r = False
            sequencer.ready = False
            hold(sensor, t)
            hold(reference, t)
        elif kind == "pd" and value == 0:
            pd = False
        elif kind == "awake":
            sequencer.awake = True
            decided = sequencer.window
            if decided:
                decide(t, "awake")
            t_free = t + (T_DECIDE + 1e-9 if decided else 0.0)
            sequencer.freeze = False
            level = current_phi_level(phases, t)
            if level != sequencer.phi:
                hold(sensor if level == 0 else reference, t_free)
            if level == 1 and not decided or level == 0:
                track(sensor if level == 1 else reference, t_free + 2 * T_NONOVERLAP)
            sequencer.phi = level
        elif kind == "phi":
            phase_of[index] = t
            if sequencer.freeze:
                continue
            sequencer.phi = value
            if value == 1:
                hold(reference, t)
                pair = {"t_fall": phases[index - 1][0] if index > 0 else None, "t_rise": t,
                        "armed": sequencer.valid_s and sequencer.valid_r}
                if pair["armed"]:
                    sequencer.window = True
                    sequencer.valid_s = False
                    sequencer.ready = False
                    plant_events.append((t + 2 * T_NONOVERLAP, "short", None))
                    pending_pair = pair
                else:
                    sequencer.valid_s = True
                    track(sensor, t + 2 * T_NONOVERLAP)
                    pending_pair = None
                pairs.append(pair)
            else:
                hold(sensor, t)
                if sequencer.window:
                    sequencer.window = False
                    plant_events.append((t, "unshort", None))
                    if pending_pair is not None:
                        pending_pair["decided_by"] = None
                sequencer.valid_r = True
                track(reference, t + 2 * T_NONOVERLAP)
        elif kind == "cmp":
            if sequencer.window and sequencer.awake and not sequencer.freeze and not pd:
                decide(t, "cmp")

    for pair in pairs:
        pair.setdefault("decided_by", None)
    listed = [p for p in pairs if p["t_fall"] is not None]
    for pair, following in zip(listed, listed[1:] + [None]):
        pair["t_next"] = following["t_rise"] if following else t_end or phases[-1][0] + 1e-6

    t_end = t_end or phases[-1][0] + 1e-6
    current = plan_current(phases, plant_events, sensor, reference, v_start, t_end, tick)
    current_cap = plan_current(phases, plant_events, sensor, reference, v_start, t_end, tick, scale=CAP_STEP)
    cmp_pulses = [(t, t + (CMP_HIGH if t in free_rises else 10e-9)) for t in cmp_rises]
    return {
        "name": name,
        "notes": notes,
        "t_end": t_end,
        "v_start": v_start,
        "relative": relative,
        "phases": phases,
        "cmp": cmp_pulses,
        "pd": pd_intervals,
        "pairs": [p for p in pairs if p["t_fall"] is not None],
        "current": current,
        "terms": [("(cap_cpara-1)", current_cap, CAP_STEP - 1.0)],
    }


def current_phi_level(phases, t):
    level = 0
    for start, phase_level, _target in phases:
        if start <= t:
            level = phase_level
    return level


def target_at(phases, t, v_start):
    """The wanted VC: each phase's level from just after its opening edge."""
    value = v_start
    for start, _level, target in phases:
        if start + PHASE_START <= t:
            value = target
    return value


def plan_current(phases, plant_events, sensor, reference, v_start, t_end, tick, scale=1.0):
    """Deadbeat plan: in every step the current that lands VC on the phase's level.

    Between changes the steps are tick long. The holding current after a large step decays
    with the series branch (R C2 = 1 us), so large steps want short ticks; in lock a long
    tick saves the simulator the breakpoints.
    """
    loop = LoopFilter(v_start)
    sensor.bottom = reference.bottom = v_start
    sensor.top_offset = reference.top_offset = 0.0
    sensor.tracking = reference.tracking = False
    shorted = False

    # fine steps after every change, coarse ones while VC only creeps
    busy = [time for time, _kind, _cap in plant_events] + [start + PHASE_START for start, _l, _t in phases]
    grid = {0.0, round(t_end, 13)}
    for time in busy:
        grid.add(round(time, 13))
        grid.add(round(time + STEP, 13))
    t = 0.0
    while t < t_end:
        grid.add(round(t, 13))
        t += tick
    # keep the current still around every sampling edge, and every step longer than its edges
    edges = [start for start, _l, _t in phases]
    grid = [point for point in sorted(grid)
            if not any(edge - TRANSITION <= point < edge + EDGE_GUARD for edge in edges)]
    merged = []
    for point in grid:
        if not merged or point - merged[-1] > 2 * TRANSITION:
            merged.append(point)
    grid = merged
    grid = [g for g in grid if g <= t_end]
    pending = sorted(plant_events, key=lambda item: item[0])

    points = []
    for t0, t1 in zip(grid, grid[1:]):
        while pending and pending[0][0] <= t0 + 1e-15:
            _time, kind, cap = pending.pop(0)
            if kind == "track" and not cap.tracking:
                cap.top_offset *= TOP_RETURN
                loop.share(cap.charge_to_track(loop.v1, scale))
                cap.tracking = True
                loop.c_track += scale * (C_HOLD + C_BOTTOM)
            elif kind == "hold" and cap.tracking:
                cap.tracking = False
                cap.bottom = loop.v1
                cap.top_offset = 0.0
                loop.c_track -= scale * (C_HOLD + C_BOTTOM)
            elif kind == "short" and not shorted:
                shorted = True
                mean = (sensor.bottom + reference.bottom) / 2
                for held in (sensor, reference):
                    held.top_offset += K_TOP * (mean - held.bottom)
                    held.bottom = mean
            elif kind == "unshort":
                shorted = False
        target = target_at(phases, t1, v_start)
        current = loop.current_to_reach(target, t1 - t0)
        loop.step(current, t1 - t0)
        points.append((t0, t1, current))
    return points


def pwl_linear(base, terms):
    """Plans on one grid as a PWL: base plus, for each (parameter, plan, step), parameter
    times the change from base to that plan over its step."""
    rows = [("0", "0")]
    for index, (t0, _t1, i0) in enumerate(base):
        value = f"{i0:.9e}"
        for parameter, plan, step in terms:
            value += f"+{parameter}*({(plan[index][2] - i0) / step:.9e})"
        rows.append((f"{max(t0 - TRANSITION / 2, 1e-12):.12g}", None))
        rows.append((f"{t0 + TRANSITION / 2:.12g}", f"{{{value}}}"))
    rows.append((f"{base[-1][1]:.12g}", None))
    lines, last = [], "0"
    for time, value in rows:
        if value is None:
            value = last
        lines.append(f"{time} {value}")
        last = value
    return lines


def pin_rows(levels, t_end, vdd="vdd"):
    """(time, 0/1) changes into a PWL with 100 ps edges in units of the supply."""
    rows = ["0 0"]
    state = 0
    for t, level in levels:
        if level == state:
            continue
        rows.append(f"{t:.12g} {{{state}*{vdd}}}")
        rows.append(f"{t + EDGE:.12g} {{{level}*{vdd}}}")
        state = level
    rows.append(f"{t_end:.12g} {{{state}*{vdd}}}")
    return rows


def write_case(case, folder=CASES):
    name = case["name"]
    t_end = case["t_end"]
    phi_levels = [(t, level) for t, level, _target in case["phases"]]
    cmp_levels = []
    for rise, fall in case["cmp"]:
        cmp_levels += [(rise, 1), (fall, 0)]
    pd_levels = []
    for rise, fall in case["pd"]:
        pd_levels += [(rise, 1), (fall, 0)]

    lines = [f"* generated by benches/pattern.py ({name}); edit the generator, not this file"]
    if case["notes"]:
        lines.append(f"* {case['notes']}")
    lines.append(f".param tstop={t_end:.12g} t_ramp={case.get('t_ramp', T_RAMP):.12g}")
    for key, value in case.get("params", {}).items():
        lines.append(f".param {key}={value:.12g}")

    def source(element, node, rows):
        lines.append(f"{element} {node} 0 pwl(")
        for row in rows:
            lines.append(f"+ {row}")
        lines.append("+ )")

    source("vphi_drive", "phi_drive", pin_rows(phi_levels, t_end))
    source("vcmp_drive", "cmp_drive", pin_rows(cmp_levels, t_end))
    source("vpd_drive", "pd_drive", pin_rows(pd_levels, t_end))
    source("vorder_drive", "order_drive", pin_rows(case.get("order", []), t_end))

    current_rows = pwl_linear(case["current"], case["terms"])
    lines.append("* charge pump into the loop filter and its twin")
    for element, node in (("icp", "vc"), ("icp_twin", "vc_twin")):
        lines.append(f"{element} 0 {node} pwl(")
        for row in current_rows:
            lines.append(f"+ {row}")
        lines.append("+ )")
    start = "{vc}" if case["relative"] else f"{case['v_start']:.6g}"
    lines.append(f".ic v(vc)={start} v(lf_mid)={start} v(vc_twin)={start} v(lf_mid_twin)={start}")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.inc").write_text("\n".join(lines) + "\n")
    expect = {
        "generator": "benches/pattern.py",
        "bench": name,
        "t_end": t_end,
        "pairs": [
            {"t_fall": p["t_fall"], "t_rise": p["t_rise"], "t_next": p["t_next"], "t_due": p.get("t_due"),
             "decides": p["decided_by"] is not None, "by": p["decided_by"],
             "nominal_mv": 1e3 * p.get("nominal", 0.0), **{key: p[key] for key in ("order", "timed") if key in p}}
            for p in case["pairs"]
        ],
        "pd": case["pd"],
    }
    expect.update(case.get("extra", {}))
    (folder / f"{name}.json").write_text(json.dumps(expect, indent=1) + "\n")


def pairs_to_phases(t_first, pairs, high=450e-9, low=550e-9, v_start=0.575):
    """Sensor phase (PHI high) then reference phase (PHI low) for each (vs, vr)."""
    phases = [(t_first, 1, v_start)]
    t = t_first + high
    for vs, vr in pairs:
        phases[-1] = (phases[-1][0], 1, vs)
        phases.append((t, 0, vr))
        t += low
        phases.append((t, 1, vs))
        t += high
    return phases, t


def attach_nominal(case, phases):
    for pair in case["pairs"]:
        vs = vr = None
        for start, level, target in phases:
            if start < pair["t_fall"] and level == 1:
                vs = target
            if start == pair["t_fall"]:
                vr = target
        if vs is not None and vr is not None:
            pair["nominal"] = vs - vr
    return case


def function_case():
    # (vs, vr) pairs
    plan = [
        (0.505, 0.500),      # warm-up, the first pair after power-on
        (0.600, 0.500),      # +100 mV
        (0.5495, 0.5505),    # -1 mV after +100 mV
        (0.400, 0.500),      # -100 mV
        (0.4505, 0.4495),    # +1 mV after -100 mV
        (0.750, 0.350),      # +400 mV, out of lock
        (0.5495, 0.5505),    # -1 mV after +400 mV
        (0.350, 0.750),      # -400 mV, out of lock
        (0.5505, 0.5495),    # +1 mV after -400 mV
        (0.700, 0.690),      # +10 mV, its CMP is missed
        (0.690, 0.700),      # -10 mV, sensor sample stale, no decision
        (0.800, 0.790),      # +10 mV, PD pulse inside its reference phase
        (0.360, 0.370),      # -10 mV, the first pair decided after the PD pulse
    ]
    t_first = T_RAMP + 0.5e-6
    phases, t_last = pairs_to_phases(t_first, plan)
    cmp_times = []
    missed = {10}
    for index, (start, level, _target) in enumerate(phases):
        pair_index = index // 2
        if level == 1 and index > 0 and pair_index not in missed:
            # the large pairs are decided late, so the pair after them tracks for the least time
            delay = 8e-9 if pair_index % 2 else 40e-9
            cmp_times.append(start + delay)
    # PD pulse inside the reference phase of the +10 mV pair at 0.8 V
    fall = phases[2 * 11 + 1][0]
    pd_intervals = [(fall + 150e-9, fall + 250e-9)]
    case = build("function", phases, cmp_times, pd_intervals, v_start=0.5,
                 t_end=t_last + 100e-9,
                 notes="pairs of both signs from 1 mV to 400 mV, a missed CMP and a PD pulse")
    case["extra"] = {"switches": True}
    return attach_nominal(case, phases)


def decision_case():
    # DOUT may already hold a 1 from power-up, so the first pair times nothing; the next two
    # time a falling and a rising DOUT
    plan = [(+0.5e-3, -0.5e-3), (-0.5e-3, +0.5e-3), (+0.5e-3, -0.5e-3)]
    t_first = T_RAMP + 0.5e-6
    phases, t_last = pairs_to_phases(t_first, plan, low=450e-9, v_start=0.0)
    cmp_times = [start + 20e-9 for index, (start, level, _t) in enumerate(phases) if level == 1 and index > 0]
    case = build("decision", phases, cmp_times, [], v_start=0.0, relative=True, t_end=t_last + 50e-9,
                 notes="alternating +1 and -1 mV pairs around the corner's vc", tick=200e-9)
    case["extra"] = {"timing": True}
    return attach_nominal(case, phases)


CMP_PERIOD = 20e-9
CMP_HIGH = 5e-9


def free_running(t_first, pairs, v_start, t_free):
    """Phases launched on falls of a 50 MHz CMP, 460 ns high and 540 ns low.

    CMP runs free from the first grid rise after t_free. Before it, each PHI rise gets one
    pulse 15 ns later, on the same grid, so every pair is decided.
    """
    phases, t_last = pairs_to_phases(t_first, pairs, high=460e-9, low=540e-9, v_start=v_start)
    grid_start = t_first - CMP_HIGH
    first = grid_start + math.ceil((t_free - grid_start) / CMP_PERIOD) * CMP_PERIOD
    singles = [start + 15e-9 for index, (start, level, _t) in enumerate(phases)
               if level == 1 and index > 0 and start + 15e-9 < first]
    return phases, t_last, singles, [(first, t_last + 100e-9, CMP_PERIOD)]


def kickback_case():
    # in lock: +1 mV and -1 mV pairs around the corner's vc, one warm-up pair first
    plan = [(+0.5e-3, -0.5e-3), (-0.5e-3, +0.5e-3)] * 2
    t_first = T_RAMP + 0.5e-6
    phases, t_last = pairs_to_phases(t_first, plan, low=450e-9, v_start=0.0)
    cmp_times = [start + 20e-9 for index, (start, level, _t) in enumerate(phases) if level == 1 and index > 0]
    case = build("kickback", phases, cmp_times, [], v_start=0.0, relative=True, t_end=t_last,
                 notes="pairs in lock at the corner's vc, the last three measured against the twin", tick=200e-9)
    case["params"] = {"t_measure_from": phases[2][0] - 10e-9, "t_measure_to": t_last}
    return attach_nominal(case, phases)


def wake_case():
    """Sleeps with a window armed, released at two CMP phases, both polarities, and the special cases.

    CMP runs free into every sleep, across the PHI edges inside it and through its release, and
    gives one pulse a pair elsewhere, 15 ns after the PHI rise, on the same 20 ns grid.
    """
    held = 1e-3
    plan = [(0.55, 0.55 - held), (0.55 - held, 0.55)] * 5 + [(0.55, 0.55 - held)]
    t_first = T_RAMP + 0.5e-6 + CMP_HIGH
    phases, t_last = pairs_to_phases(t_first, plan, high=460e-9, low=540e-9, v_start=0.55)
    rises = [start for start, level, _t in phases if level == 1]
    grid_start = t_first - CMP_HIGH
    pd_intervals, armed, bursts = [], [], []

    def burst(t_from, t_to):
        first = grid_start + math.ceil((t_from - grid_start) / CMP_PERIOD) * CMP_PERIOD
        bursts.append((first, t_to, CMP_PERIOD))

    # PD 5 ns after an armed pair end (a -1 mV pair), 1 us long, released 2 ns after a CMP rise
    pair_end = rises[2]
    release = pair_end + 1e-6 + 15e-9 + 2e-9
    pd_intervals.append((pair_end + 5e-9, release))
    armed.append((pair_end, release))

    # a +1 mV pair whose wake-up decision lands 20 ns before a PHI fall, which is 18 ns after a
    # CMP rise, the other phase; the sample that C_S starts then is void, and the pair after a
    # wake-up is void too, so sleeps are three pairs apart
    pair_end = rises[5]
    release = pair_end + 1e-6 + 460e-9 - T_WAKE - T_DECIDE - 20e-9
    pd_intervals.append((pair_end + 5e-9, release))
    armed.append((pair_end, release))

    # a sleep entered with READY high and no window armed
    pd_intervals.append((rises[8] + 200e-9, rises[8] + 1.2e-6))

    # CMP runs free into each sleep, across the PHI edges inside it and through its release;
    # between those it rests, because every edge costs the simulator and PD gates it anyway
    for rise, fall in pd_intervals:
        burst(rise - 40e-9, rise + 60e-9)
        for edge in (start for start, _level, _t in phases if rise < start < fall):
            burst(edge - 40e-9, edge + 40e-9)
        burst(fall - 60e-9, fall + 60e-9)
    singles = [rise + 15e-9 for rise in rises[1:]]
    singles = [t for t in singles if not any(t_from - 20e-9 <= t <= t_to + 20e-9 for t_from, t_to, _p in bursts)]
    case = build("wake", phases, singles, pd_intervals, free_cmp=bursts, v_start=0.55,
                 t_end=t_last + 50e-9, notes="sleeps of 1 us with PHI and CMP running")
    case = attach_nominal(case, phases)
    nominal = {pair["t_rise"]: pair["nominal"] for pair in case["pairs"]}
    case["extra"] = {"wake": [{"t_release": release, "held_mv": nominal[pair_end] * 1e3, "limit": 200e-9}
                              for pair_end, release in armed]}
    return case


def pdcurrent_case():
    """Three sleeps, each measured late in it.

    The internal phase freezes at its level when PD rises, so the sequencer sleeps in the
    low-phase state after the first entry and in the high-phase state after the other two:
    - in a reference phase, 100 ns after a PHI fall, with PHI and CMP running (measured from
      1 to 3 us into the sleep);
    - in a sensor phase, 200 ns after the PHI rise of a decided pair, so READY is high and no
      window is armed, with PHI and CMP held low for 2 us and then high for 2 us;
    - 2 ns after the PHI rise that arms the window of a 1 mV pair, with PHI held high and
      CMP low for 3 us; AWAKE decides that pair at the release.
    """
    high, low = 460e-9, 540e-9
    t_first = T_RAMP + 0.5e-6 + CMP_HIGH
    grid_start = t_first - CMP_HIGH
    phases = []
    t = t_first

    def phase(level, target, length):
        nonlocal t
        phases.append((t, level, target))
        t += length

    def pair(vs, vr):
        phase(1, vs, high)
        phase(0, vr, low)

    # a decided pair, then the reference-phase sleep in the next pair's reference phase
    pair(0.55, 0.549)
    pair(0.549, 0.55)
    reference_sleep = (phases[3][0] + 100e-9, phases[3][0] + 3.15e-6)
    while t < reference_sleep[1]:
        pair(0.55, 0.55)

    # after the release a void pair, then a decided one whose sensor phase the sleep freezes
    pair(0.549, 0.55)
    phase(1, 0.549, 200e-9 + 260e-9)
    sensor_sleep_rise = phases[-1][0] + 200e-9
    phase(0, 0.549, 2e-6)
    pins_high = t
    phase(1, 0.549, 2e-6 + high)
    sensor_sleep = (sensor_sleep_rise, pins_high + 2.1e-6)

    # a void pair, then the pair whose window the sleep keeps
    phase(0, 0.55, low)
    pair(0.55, 0.549)
    armed_rise = t
    armed_sleep = (armed_rise + 2e-9, armed_rise + 3.002e-6)
    phase(1, 0.55, 3.002e-6 + 150e-9)
    t_end = t - 1e-9

    sleeps = [reference_sleep, sensor_sleep, armed_sleep]
    free_from = grid_start + math.ceil((reference_sleep[0] - 100e-9 - grid_start) / CMP_PERIOD) * CMP_PERIOD
    free_cmp = [(free_from, reference_sleep[1], CMP_PERIOD)]
    rises = [start for index, (start, level, _t) in enumerate(phases) if level == 1 and index > 0]
    singles = [rise + 15e-9 for rise in rises
               if not free_from - 20e-9 <= rise <= reference_sleep[1]
               and not any(rise_pd - 20e-9 <= rise <= fall_pd for rise_pd, fall_pd in sleeps)]
    case = build("pdcurrent", phases, singles, sleeps, free_cmp=free_cmp, v_start=0.55, t_end=t_end,
                 notes="power-down entered in a reference phase, in a sensor phase with READY high and "
                       "with a window armed", tick=200e-9)
    case["cmp"] = sorted(case["cmp"] + [(pins_high, pins_high + 2e-6)])
    case["params"] = {
        "t_reference_from": reference_sleep[0] + 1e-6, "t_reference_to": reference_sleep[0] + 3e-6,
        "t_pins_low_from": pins_high - 510e-9, "t_pins_low_to": pins_high - 10e-9,
        "t_pins_high_from": pins_high + 1.49e-6, "t_pins_high_to": pins_high + 1.99e-6,
        "t_armed_from": armed_sleep[1] - 510e-9, "t_armed_to": armed_sleep[1] - 10e-9,
    }
    return attach_nominal(case, phases)


def power_case():
    plan = [(0.55, 0.549), (0.549, 0.55), (0.55, 0.549)]
    t_first = T_RAMP + 0.5e-6 + CMP_HIGH
    # CMP runs free from 100 ns before the two measured pairs
    phases = pairs_to_phases(t_first, plan, high=460e-9, low=540e-9, v_start=0.55)[0]
    phases, t_last, singles, free_cmp = free_running(t_first, plan, 0.55, t_free=phases[2][0] - 100e-9)
    case = build("power", phases, singles, [], free_cmp=free_cmp, v_start=0.55, t_end=t_last,
                 notes="a free 50 MHz CMP and a 1 MHz PHI", tick=200e-9)
    case["params"] = {"t_measure_from": phases[2][0], "t_measure_to": phases[6][0]}
    return attach_nominal(case, phases)


LONGEST_PHASE = 1.4e-6     # longest reference phase of the pin timing
SLEEP_LIMIT = 20e-6        # longest sleep with a window armed


def longphase_case():
    """Pairs in lock with the longest reference phase, a CMP pulse 20 ns after each PHI rise."""
    plan = [(0.5755, 0.5745), (0.5745, 0.5755)] * 2
    t_first = T_RAMP + 0.5e-6
    phases, t_last = pairs_to_phases(t_first, plan, high=450e-9, low=LONGEST_PHASE, v_start=0.575)
    cmp_times = [start + 20e-9 for index, (start, level, _t) in enumerate(phases) if level == 1 and index > 0]
    case = build("longphase", phases, cmp_times, [], v_start=0.575, t_end=t_last + 100e-9,
                 notes="1 mV pairs with the longest reference phase")
    return attach_nominal(case, phases)


def longsleep_case():
    """A sleep longer than the armed-sleep limit, entered with READY high and no window armed."""
    plan = [(0.5755, 0.5745), (0.5745, 0.5755)] * 2 + [(0.5755, 0.5745)] * 3
    t_first = T_RAMP + 0.5e-6
    long_low = SLEEP_LIMIT + 5e-6
    phases, t_last = pairs_to_phases(t_first, plan, high=450e-9, low=550e-9, v_start=0.575)
    # the third reference phase is stretched, and the sleep sits inside it
    stretch = long_low - 550e-9
    phases = [(start + (stretch if index > 5 else 0.0), level, target)
              for index, (start, level, target) in enumerate(phases)]
    t_last += stretch
    sleep = (phases[5][0] + 200e-9, phases[5][0] + 200e-9 + SLEEP_LIMIT + 2e-6)
    cmp_times = [start + 20e-9 for index, (start, level, _t) in enumerate(phases) if level == 1 and index > 0]
    case = build("longsleep", phases, cmp_times, [sleep], v_start=0.575, t_end=t_last + 100e-9,
                 notes="a sleep of 22 us inside a reference phase, with READY high and no window armed",
                 tick=500e-9)
    return attach_nominal(case, phases)


def order_at(levels, t):
    level = 0
    for start, value in levels:
        if start <= t:
            level = value
    return level


def alternating_case():
    """ORDER toggling each pair: 1 mV pairs of both signs in both orders at VC 0.35 and 0.8 V,
    in lock on the twin loop filter, then a sleep with a window armed, in which ORDER changes
    before the PHI rise that the sleep hides.

    ORDER changes 200 ns into each reference phase, so a latch that took it at the PHI fall
    would join every pair in the order of the pair before. The first pair at each level is a
    warm-up and is not timed. At 0.8 V it is +10 mV, because its held difference follows the
    move of VC by a few mV. VC is measured against the twin at 0.35 V, where the deck starts
    in lock, from the end of the warm-up pair as in the kickback pattern.
    """
    held = 1e-3
    warm_up = 10e-3
    signs = [-1, +1, +1, -1, +1]          # with the order toggling, each sign is timed in each order
    plan = [(0.35 + held / 2, 0.35 - held / 2)] + [(0.35 + s * held / 2, 0.35 - s * held / 2) for s in signs]
    plan += [(0.8 + warm_up / 2, 0.8 - warm_up / 2)] + [(0.8 + s * held / 2, 0.8 - s * held / 2) for s in signs]
    plan += [(0.8 - held / 2, 0.8 + held / 2), (0.8, 0.8), (0.8, 0.8), (0.8 + held / 2, 0.8 - held / 2)]
    plan += [(0.675, 0.475), (0.475, 0.675), (0.475, 0.675)]
    t_first = T_RAMP + 0.5e-6
    phases, t_last = pairs_to_phases(t_first, plan, high=450e-9, low=450e-9, v_start=0.35)
    rises = [start for index, (start, level, _t) in enumerate(phases) if level == 1 and index > 0]
    falls = [start for start, level, _t in phases if level == 0]
    order = [(fall + 200e-9, (number + 1) % 2) for number, fall in enumerate(falls)]

    # PD 5 ns after the end of the -1 mV pair, across the next PHI fall and rise, released
    # off the CMP grid
    armed_end = rises[12]
    release = armed_end + 1e-6 + 7e-9

    # then +200 and -200 mV pairs with CMP free at 50 MHz, PHI on its falls, and a sleep
    # inside the last reference phase at instants off the CMP grid
    free_from = rises[15] - CMP_HIGH
    sleep = (falls[17] + 101.3e-9, falls[17] + 317.9e-9)
    cmp_times = [rise + 20e-9 for rise in rises if rise < free_from]
    case = build("alternating", phases, cmp_times, [(armed_end + 5e-9, release), sleep],
                 free_cmp=[(free_from, t_last + 50e-9, CMP_PERIOD)], v_start=0.35,
                 t_end=t_last + 50e-9, tick=200e-9,
                 notes="ORDER toggling each pair, 1 mV pairs at 0.35 and 0.8 V, an armed sleep, "
                       "200 mV pairs with a free CMP and a sleep off its grid")
    case["order"] = order
    case = attach_nominal(case, phases)
    for number, pair in enumerate(case["pairs"]):
        pair["order"] = order_at(order, pair["t_rise"])
        pair["timed"] = number not in (0, 6)
    case["params"] = {"t_measure_from": rises[0] - 10e-9, "t_measure_to": rises[5]}
    for pair in case["pairs"]:
        if abs(pair.get("nominal", 0.0)) > 10e-3:
            pair["timed"] = False
    case["extra"] = {"timing": True, "orders": True,
                     "wake": [{"t_release": release, "held_mv": -held * 1e3, "limit": 200e-9}]}
    return case


T_WAKE_LONGEST = 40e-9    # AWAKE after PD falls, slow_cold


def random_case(seed=1):
    """Pairs of 1 to 200 mV of random sign at random levels of VC, phases of 460 ns to 1 us
    on a free 50 MHz CMP, two sleeps off its grid and ORDER changes at random instants.

    Each sleep keeps 30 ns from the PHI edges and 70 ns after its release, so the wake-up
    falls in the same phase at every corner. ORDER keeps 20 ns from every PHI edge, the
    hidden ones too, from each PD rise and from each release until AWAKE, because the order
    latch takes it when a frozen phase jumps high at the wake-up.
    """
    rng = random.Random(seed)
    count = 8
    signs = [1, -1] * (count // 2)
    rng.shuffle(signs)
    levels = []
    for number, sign in enumerate(signs):
        held = round(1e-3 * 200 ** rng.random(), 4)
        # the first tracking after power-on moves the first pair by a few mV
        if number == 0:
            held = max(held, 10e-3)
        centre = round(rng.uniform(0.35 + held / 2, 0.8 - held / 2), 4)
        levels.append((centre + sign * held / 2, centre - sign * held / 2))

    # phases launched on CMP falls
    t_first = T_RAMP + 0.5e-6 + CMP_HIGH
    grid_start = t_first - CMP_HIGH
    steps = 0
    phases = []
    for vs, vr in levels:
        phases.append((t_first + steps * CMP_PERIOD, 1, vs))
        steps += rng.randint(23, 50)
        phases.append((t_first + steps * CMP_PERIOD, 0, vr))
        steps += rng.randint(23, 50)
    phases.append((t_first + steps * CMP_PERIOD, 1, levels[-1][0]))
    t_last = phases[-1][0]
    edges = [start for start, _level, _target in phases]

    def off_grid(t):
        offset = (t - grid_start) % CMP_PERIOD
        return all(abs(offset - edge) > 1e-9 for edge in (0.0, CMP_HIGH, CMP_PERIOD))

    # sleeps after the first pair, at least 2 us apart
    sleeps = []
    while len(sleeps) < 2:
        rise = round(rng.uniform(phases[2][0], t_last - 700e-9), 10)
        fall = round(rise + rng.uniform(150e-9, 500e-9), 10)
        if not (off_grid(rise) and off_grid(fall)):
            continue
        if any(rise - 30e-9 <= edge <= rise + 30e-9 or fall - 30e-9 <= edge <= fall + 70e-9 for edge in edges):
            continue
        if any(rise < other_fall + 2e-6 and other_rise < fall + 2e-6 for other_rise, other_fall in sleeps):
            continue
        sleeps.append((rise, fall))
    sleeps.sort()

    # order changes
    keep_out = [(edge - 20e-9, edge + 20e-9) for edge in edges]
    for rise, fall in sleeps:
        keep_out += [(rise - 20e-9, rise + 20e-9), (fall - 20e-9, fall + T_WAKE_LONGEST + 20e-9)]
    changes = []
    while len(changes) < count + 2:
        t = round(rng.uniform(t_first, t_last), 10)
        if any(start <= t <= end for start, end in keep_out) or any(abs(t - other) < 20e-9 for other in changes):
            continue
        changes.append(t)
    order = [(t, (number + 1) % 2) for number, t in enumerate(sorted(changes))]

    first = grid_start - 5 * CMP_PERIOD
    t_end = t_last + 50e-9
    case = build("random", phases, [], sleeps, free_cmp=[(first, t_end, CMP_PERIOD)], v_start=levels[0][0],
                 t_end=t_end,
                 notes=f"seeded random pattern, random.Random({seed}): {count} pairs of 1 to 200 mV, two sleeps off "
                       "the CMP grid and ORDER changes at random instants")
    case["order"] = order
    case = attach_nominal(case, phases)
    for pair in case["pairs"]:
        pair["order"] = order_at(order, pair["t_rise"])
        pair["timed"] = False
    case["extra"] = {"seed": seed, "orders": True, "samples": True}
    return case


def all_cases():
    return [function_case(), decision_case(), kickback_case(), wake_case(), pdcurrent_case(), power_case(),
            longphase_case(), longsleep_case(), alternating_case(), random_case()]


def main(argv):
    folder = Path(argv[0]) if argv else CASES
    for case in all_cases():
        write_case(case, folder)
        decided = sum(1 for p in case["pairs"] if p["decided_by"])
        print(f"{case['name']}: {len(case['pairs'])} pairs, {decided} decisions expected")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
