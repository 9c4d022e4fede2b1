#!/usr/bin/env python3
"""Datasheet plots from simulations: python3 doc/plots.py [decision readout wake], from the project root.

Needs build/layout (make layout). Runs the model, noise and wake benches through signoff sim
under build/plots, more core runs in the model bench's folders, and writes doc/*.png.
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


PLOTS = {"decision": decision_plot, "readout": readout_plot, "wake": wake_plot}


def main():
    names = sys.argv[1:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        sys.exit(f"plots: unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    if not (ROOT / "build" / "layout").is_dir():
        sys.exit("plots: no build/layout; run make layout first")
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names:
        PLOTS[name]()


if __name__ == "__main__":
    main()
