#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's parameters, the core at 1 mV, and the
readout error in each comparison order.

Runs from the project root as a sign-off command bench, in $SIGNOFF_DIR, with the corner's
header and netlist. Prints figures as `name = number`.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT / "model"))

import textor_latch as model  # noqa: E402

# StrongARM input overdrives of the latch deck, in the order of its cycles
LATCH_OVERDRIVES = (1e-3, 3e-3, 10e-3, 30e-3)
HELD = 1e-3
LOOP_DECISIONS = 40000
LOOP_SEED = 1


class BenchError(Exception):
    pass


def set_params(text, values):
    """Deck text with the named .param defaults replaced; every name must be there."""
    missing = set(values)
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in values.items():
                line, count = re.subn(rf"(?<![\w]){name}=\S+", f"{name}={value}", line)
                if count:
                    missing.discard(name)
        lines.append(line)
    if missing:
        raise BenchError(f"no .param {', '.join(sorted(missing))} to set")
    return "\n".join(lines) + "\n"


def figures(log):
    """`name = number` lines of an ngspice log."""
    found = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found


def simulate(workdir, deck, name, **params):
    text = (DECKS / deck).read_text()
    if params:
        text = set_params(text, params)
    (workdir / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")
    return figures(log)


def need(values, run, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{run}: no {', '.join(missing)} in its log")
    return [values[name] for name in names]


def cell_lines(netlist, cell):
    """Words of each instance line inside the subcircuit cell."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            yield words


def hold_units(netlist):
    """cap_cmim lines between ts and bs in the sampler's netlist, the units of C_S."""
    units = []
    for words in cell_lines(netlist, "tl_sampler"):
        if "cap_cmim" in words and {words[1].lower(), words[2].lower()} == {"ts", "bs"}:
            units.append(f"xunit{len(units)} ts bs cap_cmim " + " ".join(words[words.index("cap_cmim") + 1:]))
    if not units:
        raise BenchError("no C_S units between ts and bs in the sampler's netlist")
    return units


def input_device(netlist, cell, gate):
    """Total width and the length (um) of the devices of cell whose gate is on net gate."""
    width = 0.0
    lengths = set()
    for words in cell_lines(netlist, cell):
        if len(words) > 5 and words[5] == "sg13_lv_nmos" and words[2] == gate:
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            width += si(sizes["w"]) * 1e6
            lengths.add(round(si(sizes["l"]) * 1e6, 4))
    if width == 0 or len(lengths) != 1:
        raise BenchError(f"{cell}: no single input device on {gate}")
    return width, lengths.pop()


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"unreadable size {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def order_lines(noise_sigma, offset_sigma):
    """`name = number` lines of the readout error in each ORDER sequence (model.order_figures)."""
    figures = model.order_figures(noise_sigma, offset_sigma)
    return [f"order_{name} = {value:.4g}" for name, value in figures.items()]


def prepare():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; the bench runs under signoff")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", workdir / ".spiceinit")
    for source, target in ((os.environ["SIGNOFF_HEADER"], "header.spice"),
                           (os.environ["SIGNOFF_NETLIST"], "cells.spice")):
        if Path(source).resolve() != (workdir / target).resolve():
            shutil.copy(source, workdir / target)
    return workdir


def main():
    workdir = prepare()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    netlist = (workdir / "cells.spice").read_text()
    v_swing = vdd / 2

    # preamplifier gain, output common mode and output noise
    gain, vocm, out_noise_uv = need(simulate(workdir, "preamp.sp", "preamp"),
                                    "preamp", "gain", "vocm", "out_noise_uv")

    # hold capacitor and top-plate divider
    (workdir / "hold.inc").write_text("\n".join(hold_units(netlist)) + "\n")
    (c_hold_pf,) = need(simulate(workdir, "capacitor.sp", "capacitor"), "capacitor", "c_hold_pf")
    held = {}
    top = {}
    for sign in (1, -1):
        values = simulate(workdir, "divider.sp", f"divider_{'pos' if sign > 0 else 'neg'}", sign=sign)
        held[sign], top[sign] = need(values, "divider", "held_mv", "top_mv")
    if held[1] <= 0 or held[-1] >= 0:
        raise BenchError("divider: a held difference came out with the wrong sign")
    divider = (top[1] - top[-1]) / (held[1] - held[-1])
    c_top_pf = c_hold_pf * (1 / divider - 1)

    # latch regeneration, worse polarity at each overdrive
    values = simulate(workdir, "latch.sp", "latch", vocm=f"{vocm:.6g}")
    (missed,) = need(values, "latch", "missed")
    if missed != 0:
        raise BenchError(f"latch: {missed:.0f} cycles decided the wrong way")
    delays = need(values, "latch", *[f"delay{index}" for index in range(1, 9)])
    worse = [max(delays[2 * index], delays[2 * index + 1]) for index in range(len(LATCH_OVERDRIVES))]
    regeneration = model.fit_regeneration(LATCH_OVERDRIVES, worse, v_swing=v_swing)

    # the core at 1 mV, both signs
    chain = {}
    for sign in (1, -1):
        values = simulate(workdir, "chain.sp", f"chain_{'pos' if sign > 0 else 'neg'}", sign=sign)
        chain[sign] = need(values, "chain", "held_mv", "delay_ns")
    sign = max(chain, key=lambda key: chain[key][1])
    chain_held_mv, chain_ns = chain[sign]

    # the model at the held difference of the slower core run
    model_ns = 1e9 * model.decision_time(abs(chain_held_mv) * 1e-3, regeneration.t_fixed,
                                        regeneration.tau, gain, divider, v_swing)
    model_1mv_ns = 1e9 * model.decision_time(HELD, regeneration.t_fixed, regeneration.tau,
                                             gain, divider, v_swing)
    error_pct = 100 * abs(model_ns - chain_ns) / chain_ns

    # offset and noise from the same parameters
    preamp_w, preamp_l = input_device(netlist, "tl_preamp", "INP")
    strongarm_w, strongarm_l = input_device(netlist, "tl_strongarm", "INP")
    offset = model.offset_sigma(model.AVT_LV_NMOS_MV_UM, preamp_w, preamp_l,
                                strongarm_w, strongarm_l, gain, divider)
    noise = model.input_noise(temperature, out_noise_uv * 1e-6, gain, divider,
                              c_hold=c_hold_pf * 1e-12, c_top=c_top_pf * 1e-12)

    # bang-bang readout with the corner's noise estimate, and its Gaussian fit
    readout = model.Readout()
    loop = model.run_loop(readout, LOOP_DECISIONS, noise.total, seed=LOOP_SEED)
    fit = model.fit_gaussian(loop.curve.difference_mv, loop.curve.mean, loop.curve.count)
    system_sigma_ppm = model.volts_to_ppm(fit.sigma * 1e-3, readout.kvco, readout.f_vco)

    print(f"gain = {gain:.4g}")
    print(f"vocm = {vocm:.4g}")
    print(f"divider = {divider:.4g}")
    print(f"c_hold_pf = {c_hold_pf:.4g}")
    print(f"c_top_pf = {c_top_pf:.4g}")
    print(f"t_fixed_ns = {regeneration.t_fixed * 1e9:.4g}")
    print(f"tau_ps = {regeneration.tau * 1e12:.4g}")
    for overdrive, delay in zip(LATCH_OVERDRIVES, worse):
        print(f"latch_{overdrive * 1e3:g}mv_ns = {delay * 1e9:.4g}")
    print(f"chain_held_mv = {chain_held_mv:.4g}")
    print(f"chain_t_ns = {chain_ns:.4g}")
    print(f"model_t_ns = {model_ns:.4g}")
    print(f"model_t_1mv_ns = {model_1mv_ns:.4g}")
    print(f"decision_error_pct = {error_pct:.3g}")
    print(f"offset_sigma_mv = {offset.total * 1e3:.4g}")
    print(f"noise_mv = {noise.total * 1e3:.4g}")
    print(f"preamp_noise_mv = {noise.preamp * 1e3:.4g}")
    print(f"system_sigma_mv = {fit.sigma:.4g}")
    print(f"system_sigma_ppm = {system_sigma_ppm:.4g}")

    # the comparison order, from a 3 sigma offset with the corner's noise
    for line in order_lines(noise.total, offset.total):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
