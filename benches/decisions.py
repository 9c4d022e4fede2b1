#!/usr/bin/env python3
"""Decisions of a textor-latch transient against the pattern that drove it.

Usage: decisions.py BENCH [WAVEFORM]

Reads the waveform that the deck wrote with wrdata (default $SIGNOFF_DIR/BENCH.dat)
and tests/cases/BENCH.json from benches/pattern.py, and prints the bench's figures
as name = number.  Any missing file, column or event is an error (exit status 2).
"""

import json
import math
import os
import sys
from bisect import bisect_left
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("v(vdd)", "v(phi)", "v(cmp)", "v(pd)", "v(vc)", "v(dout)", "v(ready)")
SWITCHES = ("st", "sb", "rt", "rb", "x", "j", "p")
ORDER_COLUMNS = ("v(order)", "v(xdut.j)", "v(xdut.k)", "v(xdut.swap)")
SAMPLE_COLUMNS = ("v(xdut.st)", "v(xdut.rt)")
DOUT_SETTLED = 0.9       # dout has settled once it is this share of the way to its new level
SUPPLY_UP = 0.9          # crossings are counted once vdd is above this share of its end value
DOUT_SETTLE = 20e-12     # dout is read this long after a ready rise
LINKED = 20e-9           # a switch edge this soon after its interlock edge was released by it

# break-before-make pairs of the sampler switches: (edge that follows, edges that it waits for)
NONOVERLAPS = (
    (("st", True), (("rb", False), ("x", False), ("p", True))),
    (("rt", True), (("sb", False), ("x", False))),
    (("x", True), (("sb", False), ("rb", False))),
    (("j", True), (("p", False),)),
    (("p", True), (("j", False),)),
    (("sb", False), (("st", False),)),
    (("rb", False), (("rt", False),)),
)


class WaveformError(Exception):
    pass


class Waveform:
    def __init__(self, path, columns=COLUMNS):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise WaveformError(f"cannot read {path}: {error}")
        lines = [line.split() for line in text.splitlines() if line.strip()]
        if not lines:
            raise WaveformError(f"{path} is empty")
        header = lines[0]
        if not header or header[0] != "time":
            raise WaveformError(f"{path} has no wrdata header with vector names")
        self.index = {name: column for column, name in enumerate(header)}
        missing = [name for name in columns if name not in self.index]
        if missing:
            raise WaveformError(f"{path} lacks {', '.join(missing)}")
        rows = []
        for number, fields in enumerate(lines[1:], start=2):
            if len(fields) != len(header):
                raise WaveformError(f"{path} line {number}: {len(fields)} fields, {len(header)} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path} line {number}: not a number")
            if not all(math.isfinite(value) for value in values):
                raise WaveformError(f"{path} line {number}: not a finite number")
            rows.append(values)
        if len(rows) < 2:
            raise WaveformError(f"{path} holds fewer than two samples")
        self.time = [row[0] for row in rows]
        if any(b < a for a, b in zip(self.time, self.time[1:])):
            raise WaveformError(f"{path}: time runs backwards")
        self.data = {name: [row[self.index[name]] for row in rows] for name in columns}
        self.vdd_end = self.data["v(vdd)"][-1]
        if self.vdd_end <= 0:
            raise WaveformError(f"{path}: vdd never came up")

    def value(self, name, t):
        times = self.time
        if t <= times[0]:
            return self.data[name][0]
        if t >= times[-1]:
            return self.data[name][-1]
        i = bisect_left(times, t)
        t0, t1 = times[i - 1], times[i]
        v0, v1 = self.data[name][i - 1], self.data[name][i]
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1

    def peak(self, name, t0, t1):
        """Highest sample of a signal from t0 to t1, its values at both ends included."""
        values = [v for t, v in zip(self.time, self.data[name]) if t0 <= t <= t1]
        return max(values + [self.value(name, t0), self.value(name, t1)])

    def crossings(self, name, rising, share=0.5):
        """Times where the signal crosses a share of vdd in the given direction, with vdd up."""
        values = self.data[name]
        supply = self.data["v(vdd)"]
        found = []
        for i in range(1, len(values)):
            if supply[i] < SUPPLY_UP * self.vdd_end:
                continue
            level = supply[i] * share
            before, after = values[i - 1] - level, values[i] - level
            if rising and before < 0 <= after or not rising and before >= 0 > after:
                t0, t1 = self.time[i - 1], self.time[i]
                part = before / (before - after) if after != before else 0.0
                found.append(t0 + part * (t1 - t0))
        return found

    def level(self, name, t):
        return 1 if self.value(name, t) > self.value("v(vdd)", t) / 2 else 0


def load_pattern(bench):
    path = ROOT / "tests" / "cases" / f"{bench}.json"
    try:
        pattern = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}")
    if not pattern.get("pairs"):
        raise WaveformError(f"{path} lists no pairs")
    return pattern


def judge(wave, pattern):
    """Match every ready rise to a pair end and compare dout with the held difference."""
    ready_rises = wave.crossings("v(ready)", rising=True)
    cmp_rises = wave.crossings("v(cmp)", rising=True)
    dout_edges = sorted(wave.crossings("v(dout)", True) + wave.crossings("v(dout)", False))
    pairs = pattern["pairs"]
    used = set()
    report = []
    wrong = missing = extra = 0
    decision_times = []
    timed_orders = set()
    ready_margins = []
    order_errors = 0
    settled_rises = wave.crossings("v(dout)", True, DOUT_SETTLED) if pattern.get("orders") else []
    settled_falls = wave.crossings("v(dout)", False, 1 - DOUT_SETTLED) if pattern.get("orders") else []
    st_falls = wave.crossings("v(xdut.st)", rising=False) if pattern.get("samples") else []
    rt_falls = wave.crossings("v(xdut.rt)", rising=False) if pattern.get("samples") else []
    sample_errors = 0

    for number, pair in enumerate(pairs):
        t_fall, t_rise = pair["t_fall"], pair["t_rise"]
        rises = [t for t in ready_rises if t_rise <= t < pair["t_next"]]
        used.update(rises)
        held = wave.value("v(vc)", t_fall) - wave.value("v(vc)", t_rise)
        line = f"pair {number}: held {held * 1e3:+.3f} mV"
        on_samples = ""
        if pattern.get("samples") and rises:
            right, on_samples = judge_samples(wave, st_falls, rt_falls, t_rise, rises[0])
            sample_errors += 0 if right else 1
        if not pair["decides"]:
            extra += len(rises)
            report.append(line + (f", {len(rises)} unexpected ready rise(s)" if rises else ", no decision as planned")
                          + on_samples)
            continue
        nominal = pair["nominal_mv"] * 1e-3
        if nominal == 0 or held * nominal <= 0:
            wrong += 1
            report.append(line + f", stimulus missed its nominal {nominal * 1e3:+.3f} mV, cannot judge" + on_samples)
            continue
        if not rises or rises[0] > pair["t_due"]:
            missing += 1
            report.append(line + (f", late decision at {rises[0] * 1e9:.1f} ns" if rises else ", missing decision")
                          + on_samples)
            extra += max(len(rises) - 1, 0)
            continue
        extra += len(rises) - 1
        expected = 1 if held > 0 else 0
        got = wave.level("v(dout)", rises[0] + DOUT_SETTLE)
        if got != expected:
            wrong += 1
        joined = ""
        if pattern.get("orders"):
            joined, swapped = joined_order(wave, t_rise, rises[0])
            if joined != pair["order"] or swapped != pair["order"]:
                order_errors += 1
            joined = f", order {pair['order']}, joined {joined}, crossing {swapped}" + \
                ("" if joined == swapped == pair["order"] else ", WRONG ORDER")
        edge = next((t for t in cmp_rises if t_rise <= t < rises[0]), None)
        delay = None
        if pair.get("by") == "cmp" and pair.get("timed", True) and edge is not None:
            change = next((t for t in dout_edges if edge <= t <= rises[0]), None)
            if change is not None:
                delay = change - edge
                decision_times.append(delay)
                if pattern.get("orders"):
                    timed_orders.add(pair["order"])
                    settled = settled_rises if got else settled_falls
                    settle = next((t for t in settled if change <= t), None)
                    if settle is None:
                        raise WaveformError(f"dout never settles after {change * 1e9:.1f} ns")
                    ready_margins.append(rises[0] - settle)
        report.append(line + f", dout {got}, expected {expected}" + ("" if got == expected else ", WRONG")
                      + joined + (f", decided {delay * 1e9:.3f} ns after cmp" if delay is not None else "")
                      + on_samples)

    stray = [t for t in ready_rises if t not in used]
    extra += len(stray)
    for t in stray:
        report.append(f"ready rose at {t * 1e9:.1f} ns outside any pair end")
    decisions = sum(1 for t in ready_rises if t in used)
    timing_orders = pattern.get("orders") and any(pair.get("timed", True) for pair in pairs)
    if timing_orders and timed_orders != {0, 1}:
        raise WaveformError(f"decisions were timed in order(s) {sorted(timed_orders)} only")
    return {
        "report": report,
        "errors": wrong + missing + extra + order_errors + sample_errors,
        "order_errors": order_errors,
        "sample_errors": sample_errors,
        "ready_margins": ready_margins,
        "wrong": wrong,
        "missing": missing,
        "extra": extra,
        "decisions": decisions,
        "decision_times": decision_times,
    }


def judge_samples(wave, st_falls, rt_falls, t_rise, t_ready):
    """Dout after a ready rise against the difference that C_S and C_R really hold.

    C_S holds VC from its last ST opening before the pair end, and C_R from its last RT
    opening before the ready rise. Returns whether dout is right, and the words for the report.
    """
    t_st = next((t for t in reversed(st_falls) if t < t_rise), None)
    t_rt = next((t for t in reversed(rt_falls) if t < t_ready), None)
    if t_st is None or t_rt is None or t_rt <= t_st:
        return False, ", no ST and RT openings before the decision, WRONG ON SAMPLES"
    sampled = wave.value("v(vc)", t_st) - wave.value("v(vc)", t_rt)
    got = wave.level("v(dout)", t_ready + DOUT_SETTLE)
    expected = 1 if sampled > 0 else 0
    right = sampled != 0 and got == expected
    return right, (f", sampled {sampled * 1e3:+.3f} mV from ST at {t_st * 1e9:.2f} ns and RT at {t_rt * 1e9:.2f} ns"
                   f", dout {got}, expected {expected}" + ("" if right else ", WRONG ON SAMPLES"))


def joined_order(wave, t_rise, t_ready):
    """The order that a window used: 0 when J closed, 1 when K closed, and the crossing's level.

    A window that closed both, or neither, gives -1.
    """
    half = wave.value("v(vdd)", t_ready) / 2
    j_closed = wave.peak("v(xdut.j)", t_rise, t_ready) > half
    k_closed = wave.peak("v(xdut.k)", t_rise, t_ready) > half
    joined = 0 if j_closed and not k_closed else 1 if k_closed and not j_closed else -1
    return joined, wave.level("v(xdut.swap)", t_ready)


def wake_figures(wave, pattern):
    """Release of PD to the first ready rise, and whether that first decision is right."""
    pd_falls = wave.crossings("v(pd)", rising=False)
    ready_rises = wave.crossings("v(ready)", rising=True)
    times, first_errors, lines = [], 0, []
    for planned in pattern.get("wake", []):
        fall = next((t for t in pd_falls if abs(t - planned["t_release"]) < 5e-9), None)
        if fall is None:
            raise WaveformError(f"no PD release near {planned['t_release'] * 1e9:.1f} ns")
        first = next((t for t in ready_rises if t > fall), None)
        if first is None or first > fall + planned["limit"]:
            first_errors += 1
            lines.append(f"release at {fall * 1e9:.1f} ns: no decision within {planned['limit'] * 1e9:.0f} ns")
            times.append(planned["limit"])
            continue
        got = wave.level("v(dout)", first + DOUT_SETTLE)
        expected = 1 if planned["held_mv"] > 0 else 0
        if got != expected:
            first_errors += 1
        times.append(first - fall)
        lines.append(f"release at {fall * 1e9:.1f} ns: ready after {(first - fall) * 1e9:.2f} ns, "
                     f"dout {got}, expected {expected}")
    return times, first_errors, lines


def nonoverlaps(wave):
    """Delays from each switch edge to the interlock edge that released it, in seconds."""
    edges = {}
    for name in SWITCHES:
        for rising in (True, False):
            edges[(name, rising)] = wave.crossings(f"v(xdut.{name})", rising)
    delays = []
    for follower, waits in NONOVERLAPS:
        for t in edges[follower]:
            before = [edge for wait in waits for edge in edges[wait] if t - LINKED < edge <= t]
            if before:
                delays.append(t - max(before))
    if not delays:
        raise WaveformError("no switch edge follows an interlock edge")
    return delays


def main(argv):
    if not argv or len(argv) > 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    bench = argv[0]
    if len(argv) == 2:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("decisions: SIGNOFF_DIR is not set and no waveform was named", file=sys.stderr)
            return 2
        path = Path(folder) / f"{bench}.dat"
    try:
        pattern = load_pattern(bench)
        columns = COLUMNS + tuple(f"v(xdut.{name})" for name in SWITCHES) if pattern.get("switches") else COLUMNS
        if pattern.get("orders"):
            columns += ORDER_COLUMNS
        if pattern.get("samples"):
            columns += tuple(name for name in SAMPLE_COLUMNS if name not in columns)
        wave = Waveform(path, columns)
        result = judge(wave, pattern)
        wake = wake_figures(wave, pattern) if pattern.get("wake") else None
        delays = nonoverlaps(wave) if pattern.get("switches") else None
    except WaveformError as error:
        print(f"decisions: {error}", file=sys.stderr)
        return 2

    for line in result["report"]:
        print(line)
    if wake:
        for line in wake[2]:
            print(line)
    print(f"errors = {result['errors']}")
    print(f"decisions = {result['decisions']}")
    if pattern.get("timing"):
        if not result["decision_times"]:
            print("decisions: no decision edge was timed", file=sys.stderr)
            return 2
        print(f"t_decision_ns = {max(result['decision_times']) * 1e9:.4f}")
    if pattern.get("orders"):
        print(f"order_errors = {result['order_errors']}")
        if result["ready_margins"]:
            print(f"t_ready_after_dout_ns = {min(result['ready_margins']) * 1e9:.4f}")
    if pattern.get("samples"):
        print(f"sample_errors = {result['sample_errors']}")
    if delays:
        print(f"t_nonoverlap_min_ns = {min(delays) * 1e9:.4f}")
        print(f"t_nonoverlap_max_ns = {max(delays) * 1e9:.4f}")
    if wake:
        print(f"t_wake_ns = {max(wake[0]) * 1e9:.3f}")
        print(f"first_errors = {wake[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
