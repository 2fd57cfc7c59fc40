"""Datasheet plots, each from the simulation that it runs here (make datasheet).

usage: datasheet.py OUTDIR [--jobs N] [--only NAME ...]
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from appvelt.margins import read_curves  # noqa: E402

RUNS = ROOT / "build" / "datasheet"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def simulate(config, bench, corner, at, name, samples=None, jobs=1, rows_may_fail=False):
    out = RUNS / name
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(jobs), "--out", str(out)]
    for item in at:
        command += ["--at", item]
    if samples is not None:
        command += ["--samples", str(samples)]
    print("+", " ".join(command), flush=True)
    # signoff sim exits non-zero when a row fails; a run that a plot reads is checked by its own figures
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL)
    if result.returncode and not rows_may_fail:
        raise RuntimeError(f"{bench} at {corner}: signoff sim exited with {result.returncode}")
    folders = sorted(p for p in (out / "spec" / bench).iterdir() if p.is_dir())
    if not folders:
        raise RuntimeError(f"{bench} at {corner}: no run folder under {out}")
    return folders


def figures(folder):
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print("wrote", path)


def butterfly(axes, first, second, label, style):
    axes.plot(first[:, 0], first[:, 1], style, label=label)
    axes.plot(second[:, 1], second[:, 0], style)


# hold butterfly and write-mode curves of the probe cell
def margins(outdir, jobs):
    hold = simulate("signoff/appvelt.toml", "hold", "ss_cold", ["vdd=0.9"], "hold", samples=0)[0]
    write = simulate("signoff/appvelt.toml", "wm", "ss_cold", ["vdd=0.9"], "wm_nominal", samples=0)[0]
    first, second, vdd = read_curves(hold / "hold_curves.txt")
    low, high, _ = read_curves(write / "wm_curves.txt")
    hm = figures(hold)["hm_mv"]
    wm = figures(write)["wm_mv"]

    figure, axes = plt.subplots(figsize=(4.6, 4.2))
    butterfly(axes, first, second, f"hold, margin {hm:.0f} mV", "b-")
    butterfly(axes, low, high, f"write mode, margin {wm:.0f} mV", "r-")
    axes.set_xlim(-0.02, vdd + 0.02)
    axes.set_ylim(-0.02, vdd + 0.02)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("Probe cell, ss, 0 °C, 0.9 V (schematic)", fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    save(figure, outdir / "margins_ss_cold.png")


# write-margin spread: schematic samples against the model
def histogram(outdir, jobs):
    samples = simulate("signoff/appvelt.toml", "wm", "ss_cold", ["vdd=0.9"], "wm_samples", jobs=jobs,
                       rows_may_fail=True)
    values = [figures(folder) for folder in samples]
    margin = np.array([v["wm_mv"] for v in values if "wm_mv" in v])
    missing = len(samples) - len(margin)
    if len(samples) != 200 or missing > 10:
        raise RuntimeError(f"wm: {missing} of {len(samples)} samples gave no wm_mv")
    model = figures(simulate("signoff/appvelt.toml", "model", "ss_cold", ["vdd=0.9"], "model")[0])
    mean, sigma = model["wm_mean_mv"], model["wm_sigma_mv"]

    figure, axes = plt.subplots(figsize=(5.2, 3.4))
    label = f"schematic, {len(margin)} samples" + (f" ({missing} without a wordline, not shown)" if missing else "")
    axes.hist(margin, bins=24, density=True, color="0.7", label=label)
    grid = np.linspace(min(margin.min(), mean - 5 * sigma), max(margin.max(), mean + 5 * sigma), 300)
    axes.plot(grid, np.exp(-0.5 * ((grid - mean) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi)), "r-",
              label=f"model, mean {mean:.0f}, sigma {sigma:.1f} mV")
    axes.axvline(mean - 4 * sigma, color="r", linestyle="--", label=f"model mean - 4 sigma, {mean - 4 * sigma:.0f} mV")
    axes.set_xlabel("write margin (mV)")
    axes.set_ylabel("density (1/mV)")
    axes.set_title(f"ss, 0 °C, 0.9 V: schematic mean {margin.mean():.1f}, sigma {margin.std(ddof=1):.1f} mV "
                   f"(shown samples)", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, outdir / "wm_histogram_ss_cold.png")


# negative bitline on the extracted column
def assist(outdir, jobs):
    run = simulate("signoff/column.toml", "assist", "tt", ["vdd=0.9"], "assist", samples=0)[0]
    data = np.loadtxt(run / "assist_wave.txt", ndmin=2)
    time = data[:, 0] * 1e9
    names = ["WBL", "WBLB", "NEG", "BST", "WWL0"]
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    for column, name in enumerate(names):
        axes.plot(time, data[:, 2 * column + 1], label=name)
    axes.axhline(0, color="k", linewidth=0.5)
    axes.set_xlim(20, 236)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Four boosted writes, tt, 27 °C, 0.9 V (extracted column)", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="upper center")
    save(figure, outdir / "nbl_transient.png")


# wake-up after power-down, first read
def wake(outdir, jobs):
    run = simulate("signoff/appvelt.toml", "wake", "ss_cold", ["vdd=0.9", "pd_phase_ns=0"], "wake", samples=0)[0]
    data = np.loadtxt(run / "wake_wave.txt", ndmin=2)
    time = data[:, 0] * 1e9
    names = ["PD", "SLEEP", "ISO", "VDDP", "READY", "RDY", "Q0"]
    figure, axes = plt.subplots(len(names), 1, sharex=True, figsize=(6.0, 5.2))
    for column, name in enumerate(names):
        axes[column].plot(time, data[:, 2 * column + 1], "b-")
        axes[column].set_ylabel(name, rotation=0, ha="right", fontsize=8)
        axes[column].set_ylim(-0.1, 1.0)
        axes[column].tick_params(labelsize=7)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title("Power-down and wake-up, ss, 0 °C, 0.9 V (schematic periphery, extracted column)", fontsize=9)
    save(figure, outdir / "wake_ss_cold.png")


PLOTS = {"margins": margins, "histogram": histogram, "assist": assist, "wake": wake}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--only", nargs="*", choices=sorted(PLOTS), default=sorted(PLOTS))
    args = parser.parse_args()
    args.outdir.mkdir(parents=True, exist_ok=True)
    for name in args.only:
        PLOTS[name](args.outdir, args.jobs)


if __name__ == "__main__":
    main()
