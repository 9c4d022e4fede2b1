#!/usr/bin/env python3
"""Datasheet plots: python3 doc/plots.py [decision readout wake order], from the project root.

decision, readout and wake need build/layout (make layout). They run the model, noise and
wake benches through signoff sim under build/plots, more core runs in the model bench's
folders. order runs the model alone. Each writes doc/*.png.
"""

import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import special  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import textor_latch as model  # noqa: E402

# the model bench runs the extra core decks, so they are run as it runs its own
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

CONFIG = "signoff/textor_latch.toml"
OUT = ROOT / "build" / "plots"
CORNERS = ("typical", "slow")
HELD_MV = (0.3, 1.0, 3.0, 10.0, 30.0)

# inputs of the order plot, near the noise and the offset sigma at typical
ORDER_NOISE_MV = 0.37
ORDER_OFFSET_SIGMA_MV = 1.9


def signoff_sim(bench, corner):
    """Runs one bench at one corner and returns its printed figures and its run folder."""
    out = OUT / f"{bench}_{corner}"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plots: signoff sim {bench} at {corner} failed\n{result.stdout}{result.stderr}")
    line = next((line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}:")), None)
    if line is None:
        sys.exit(f"plots: no figures from {bench} at {corner}\n{result.stdout}")
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    return figures, out / "spec" / bench / corner


def core_delay(folder, held_mv, sign):
    """CLK to DOUT of the core at one held difference, in ns, run in the model bench's folder."""
    name = f"plot_{held_mv:g}_{'pos' if sign > 0 else 'neg'}"
    try:
        values = model_bench.simulate(folder, "chain.sp", name, dheld=f"{held_mv}m", sign=sign)
        held, delay = model_bench.need(values, name, "held_mv", "delay_ns")
    except model_bench.BenchError as error:
        sys.exit(f"plots: core run in {folder}: {error}")
    return abs(held), delay


def decision_plot():
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red")):
        figures, folder = signoff_sim("model", corner)
        vdd = {"typical": 1.2, "slow": 1.08}[corner]
        held = []
        delay = []
        for held_mv in HELD_MV:
            runs = [core_delay(folder, held_mv, sign) for sign in (1, -1)]
            slower = max(runs, key=lambda run: run[1])
            held.append(slower[0])
            delay.append(slower[1])
        curve = np.geomspace(0.2, 50, 100)
        predicted = 1e9 * model.decision_time(curve * 1e-3, figures["t_fixed_ns"] * 1e-9,
                                              figures["tau_ps"] * 1e-12, figures["gain"],
                                              figures["divider"], vdd / 2)
        axes.semilogx(curve, predicted, color=colour, label=f"model, {corner}")
        axes.semilogx(held, delay, "o", color=colour, label=f"core transistors, {corner}")
    axes.set_xlabel("held difference at VC (mV)")
    axes.set_ylabel("CLK to DOUT (ns)")
    axes.set_title("Decision time against overdrive, worse polarity")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "decision_overdrive.png", dpi=100)


def readout_plot():
    figures, _folder = signoff_sim("noise", "typical")
    sigma = figures["vn_rms_mv"] * 1e-3
    # no sensor shift, so the transition sits at the comparator's offset
    readout = model.Readout(shift=0.0)
    balance = round(readout.balance_word)
    words = np.arange(balance - 40, balance + 41, 2)
    curve = model.sweep(readout, words, 200, sigma, seed=1)
    fit = model.fit_gaussian(curve.difference_ppm, curve.mean, curve.count)
    ppm = np.linspace(curve.difference_ppm.min(), curve.difference_ppm.max(), 200)
    fitted = 2 * special.ndtr((ppm - fit.mu) / fit.sigma) - 1

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(curve.difference_ppm, curve.mean, "o", markersize=4, label="model loop, 200 decisions a word")
    axes.plot(ppm, fitted, label=f"Gaussian fit, sigma {fit.sigma:.1f} ppm")
    axes.set_xlabel("divider difference N_S - N_R (ppm of the VCO frequency)")
    axes.set_ylabel("mean comparator output")
    axes.set_title(f"Readout with {figures['vn_rms_mv']:.3f} mV rms noise (noise bench, typical)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "readout_curve.png", dpi=100)
    print(f"readout: noise {figures['vn_rms_mv']:.3f} mV, fitted sigma {fit.sigma:.2f} ppm, "
          f"mu {fit.mu:.2f} ppm")


def wake_plot():
    _figures, folder = signoff_sim("wake", "typical")
    data = np.loadtxt(folder / "wake.dat", skiprows=1)
    case = json.loads((ROOT / "tests" / "cases" / "wake.json").read_text())
    release = case["wake"][0]["t_release"]
    window = (data[:, 0] > release - 60e-9) & (data[:, 0] < release + 60e-9)
    time_ns = (data[window, 0] - release) * 1e9
    figure, axes = plt.subplots(4, 1, figsize=(6, 5), sharex=True)
    for axis, column, name in zip(axes, (4, 3, 7, 6), ("PD", "CMP", "READY", "DOUT")):
        axis.plot(time_ns, data[window, column])
        axis.set_ylabel(name)
        axis.set_ylim(-0.1, 1.4)
        axis.grid(True, alpha=0.3)
    axes[0].set_title("Wake-up with a window armed, typical corner (transistors)")
    axes[-1].set_xlabel("time from PD release (ns)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "wake.png", dpi=100)


def order_plot():
    readout = model.Readout()
    sigma = ORDER_NOISE_MV * 1e-3
    offsets_mv = np.arange(0.0, 8.01, 0.5)
    errors = {name: [] for name in ("fixed", "below", "above", "bursts")}
    for offset_mv in offsets_mv:
        offset = offset_mv * 1e-3
        below, above = model.approach_words(readout, sigma, offset)
        errors["fixed"].append(model.readout_error(readout, "fixed_0", sigma, offset, start_word=below))
        errors["below"].append(model.readout_error(readout, "each_pair", sigma, offset, start_word=below))
        errors["above"].append(model.readout_error(readout, "each_pair", sigma, offset, start_word=above))
        bursts = [model.readout_error(readout, "bursts", sigma, offset, start_word=start)
                  for start in (below, above)]
        errors["bursts"].append(model.larger(*bursts))
    errors = {name: np.array(values) * 1e3 for name, values in errors.items()}
    rule = np.maximum(offsets_mv - 2 * ORDER_NOISE_MV, 0.0)
    ppm_per_mv = model.volts_to_ppm(1e-3, readout.kvco, readout.f_vco)
    three_sigma = 3 * ORDER_OFFSET_SIGMA_MV

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(offsets_mv, errors["fixed"], "o-", markersize=3, color="tab:blue", label="fixed (ORDER low)")
    axes.plot(offsets_mv, errors["below"], "o-", markersize=3, color="tab:red",
              label="each pair, start word below balance")
    axes.plot(offsets_mv, errors["above"], "o--", markersize=3, color="tab:red",
              label="each pair, start word above balance")
    axes.plot(offsets_mv, errors["bursts"], "o-", markersize=3, color="tab:green",
              label="bursts (0 1 1 0), larger of both starts")
    axes.plot(offsets_mv, rule, ":", color="grey", label="plus and minus (offset - 2 sigma)")
    axes.plot(offsets_mv, -rule, ":", color="grey")
    axes.axvline(three_sigma, color="black", linewidth=0.8, alpha=0.5)
    axes.annotate(f"3 sigma of {ORDER_OFFSET_SIGMA_MV} mV", (three_sigma, -7.5), xytext=(3, 0),
                  textcoords="offset points", fontsize=8)
    ppm_axis = axes.secondary_yaxis("right", functions=(lambda mv: mv * ppm_per_mv,
                                                        lambda ppm: ppm / ppm_per_mv))
    ppm_axis.set_ylabel("readout error (ppm)")
    axes.set_xlabel("comparator offset at VC (mV)")
    axes.set_ylabel("readout error at VC (mV)")
    axes.set_title(f"Readout error against offset, {ORDER_NOISE_MV} mV noise (model)")
    axes.set_ylim(-8.5, 8.5)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "readout_order.png", dpi=100)
    print(f"order: bursts within {np.max(np.abs(errors['bursts'])):.3f} mV, each pair up to "
          f"{np.max(np.abs(errors['above'])):.2f} mV, up to {offsets_mv[-1]:g} mV of offset")


PLOTS = {"decision": decision_plot, "readout": readout_plot, "wake": wake_plot, "order": order_plot}
SIMULATED = ("decision", "readout", "wake")


def main():
    names = sys.argv[1:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        sys.exit(f"plots: unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    if any(name in SIMULATED for name in names):
        if not (ROOT / "build" / "layout").is_dir():
            sys.exit("plots: no build/layout; run make layout first")
        OUT.mkdir(parents=True, exist_ok=True)
    for name in names:
        PLOTS[name]()


if __name__ == "__main__":
    main()
