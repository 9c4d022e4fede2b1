#!/usr/bin/env python3
"""READY and DOUT delays of the whole circuit, for the accumulator bench.

Usage: ready_timing.py [-o OUTPUT] RUN.dat...

Each run is a wrdata waveform of a whole-circuit transient named BENCH_CORNER.dat
(function_typical.dat, wake_slow_cold.dat).  The delays are written as SystemVerilog
localparams, in ns, to tests/cases/ready_timing.svh unless another output is named.
A missing or garbled run, or a delay that no run shows, is an error (exit status 2).
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from decisions import Waveform, WaveformError  # noqa: E402

OUTPUT = ROOT / "tests" / "cases" / "ready_timing.svh"
SETTLED = 0.1            # dout has settled once it is within this share of vdd from its rail
ARM_LINK = 10e-9         # a ready fall this soon after a phi or pd rise was caused by it
WAKE_LINK = 200e-9       # a ready rise this soon after a pd release, with no phi rise between, is a wake-up

DELAYS = (
    ("cmp_to_dout", "CMP rise to DOUT settled"),
    ("dout_to_ready", "DOUT settled to READY rise"),
    ("phi_to_ready_fall", "PHI rise to READY fall"),
    ("pd_to_ready", "PD release to READY rise"),
    ("pd_to_ready_fall", "PD rise to READY fall"),
)


def settle_crossings(wave, rising):
    """Times where dout passes the settled level of the given direction, with vdd up."""
    values = wave.data["v(dout)"]
    supply = wave.data["v(vdd)"]
    found = []
    for i in range(1, len(values)):
        if supply[i] < 0.9 * wave.vdd_end:
            continue
        level = supply[i] * ((1 - SETTLED) if rising else SETTLED)
        before, after = values[i - 1] - level, values[i] - level
        if rising and before < 0 <= after or not rising and before >= 0 > after:
            t0, t1 = wave.time[i - 1], wave.time[i]
            found.append(t0 + before / (before - after) * (t1 - t0) if after != before else t1)
    return found


def last_before(times, t, after=float("-inf")):
    return next((x for x in reversed(times) if after < x < t), None)


def first_after(times, t, before=float("inf")):
    return next((x for x in times if t < x < before), None)


def measure(wave):
    """Every delay found in one run, in seconds, by name."""
    phi_rises = wave.crossings("v(phi)", True)
    cmp_rises = wave.crossings("v(cmp)", True)
    pd_rises = wave.crossings("v(pd)", True)
    pd_falls = wave.crossings("v(pd)", False)
    ready_rises = wave.crossings("v(ready)", True)
    ready_falls = wave.crossings("v(ready)", False)
    dout_edges = sorted(wave.crossings("v(dout)", True) + wave.crossings("v(dout)", False))
    settles = sorted(settle_crossings(wave, True) + settle_crossings(wave, False))
    found = {name: [] for name, _ in DELAYS}

    # decisions
    for rise in ready_rises:
        release = last_before(pd_falls, rise, rise - WAKE_LINK)
        woke = release is not None and last_before(phi_rises, rise, release) is None
        if woke:
            edge = release
            found["pd_to_ready"].append(rise - release)
        else:
            phi = last_before(phi_rises, rise)
            edge = first_after(cmp_rises, phi, rise) if phi is not None else None
            if edge is None:
                raise WaveformError(f"ready rise at {rise * 1e9:.2f} ns has no cmp rise or pd release before it")
        change = last_before(dout_edges, rise, edge)
        if change is None:
            continue
        settle = first_after(settles, change, rise)
        if settle is None:
            raise WaveformError(f"dout moved at {change * 1e9:.2f} ns but had not settled when ready rose")
        found["dout_to_ready"].append(rise - settle)
        if not woke:
            found["cmp_to_dout"].append(settle - edge)

    # window arming and power-down
    for fall in ready_falls:
        phi = last_before(phi_rises, fall, fall - ARM_LINK)
        pd = last_before(pd_rises, fall, fall - ARM_LINK)
        if pd is not None and (phi is None or pd > phi):
            found["pd_to_ready_fall"].append(fall - pd)
        elif phi is not None:
            found["phi_to_ready_fall"].append(fall - phi)
    return found


def corner_of(path):
    stem = Path(path).stem
    bench, _, corner = stem.partition("_")
    if not bench or not corner:
        raise WaveformError(f"{path}: name is not BENCH_CORNER.dat")
    return corner


def collect(paths):
    """Delays by corner and name, merged over the runs of each corner."""
    corners = {}
    for path in paths:
        corner = corner_of(path)
        for name, values in measure(Waveform(path)).items():
            corners.setdefault(corner, {key: [] for key, _ in DELAYS})[name] += values
    for name, label in DELAYS:
        if not any(delays[name] for delays in corners.values()):
            raise WaveformError(f"no run shows a {label} delay")
    return corners


def render(paths, corners):
    runs = ", ".join(Path(path).stem for path in paths)
    lines = [f"// generated by rtl/bench/ready_timing.py from the whole-circuit runs {runs}; do not edit", ""]

    lines.append("// delay                        corner        count   min (ns)   max (ns)")
    for name, label in DELAYS:
        for corner, delays in corners.items():
            values = delays[name]
            if values:
                lines.append(f"// {label:<28} {corner:<12} {len(values):>6} {min(values) * 1e9:>10.3f} {max(values) * 1e9:>10.3f}")
            else:
                lines.append(f"// {label:<28} {corner:<12} {0:>6} {'none':>10} {'none':>10}")
    lines.append("")

    lines.append("// over every corner")
    for name, _ in DELAYS:
        values = [value for delays in corners.values() for value in delays[name]]
        lines.append(f"localparam real {name.upper()}_MIN_NS = {min(values) * 1e9:.3f};")
        lines.append(f"localparam real {name.upper()}_MAX_NS = {max(values) * 1e9:.3f};")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="ready_timing.py")
    parser.add_argument("-o", "--output", default=str(OUTPUT))
    parser.add_argument("runs", nargs="+")
    options = parser.parse_args(argv)
    try:
        text = render(options.runs, collect(options.runs))
    except WaveformError as error:
        print(f"ready_timing: {error}", file=sys.stderr)
        return 2
    Path(options.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
