"""gm/ID and delay tables of nfet_01v8 and pfet_01v8 at the macro's corners.

Run as ``python3 -m appvelt.tables``. Each corner is one ngspice run that
sweeps an nfet_01v8 and a pfet_01v8 of 1 um width and times an inverter
chain at fan-out 4. Results go to build/tables/ as CSV files and a summary.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
COMBINED = PDK / "libs.tech" / "combined"

CORNERS = {
    "tt": ("tt", 1.0, 27, "typical"),
    "ss_cold": ("ss", 0.9, 0, "high"),
    "ss_cold_0v8": ("ss", 0.8, 0, "high"),
    "ff_hot": ("ff", 1.1, 70, "low"),
    "sf_cold": ("sf", 0.9, 0, "typical"),
    "fs_hot": ("fs", 1.1, 70, "typical"),
}

LENGTHS = (0.15, 0.3)

# inverter of the tables: pfet 0.84 um, nfet 0.42 um, minimum length
INVERTER = (0.84, 0.42)


def model_header(process, rescap):
    rc = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high",
          "low": "res_low__cap_low"}[rescap]
    lines = [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
        ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{ {'typical': 'nom'}.get(rescap, rescap)}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{ {'typical': 'nom'}.get(rescap, rescap)}.spice",
        f".include {COMBINED}/continuous/models_global.spice",
        f".include {COMBINED}/continuous/models_fet.spice",
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/rescap/{rc}.spice",
    ]
    return "\n".join(lines)


def device(name, kind, d, g, s, b, w, l):
    area = w * 0.29
    perimeter = 2 * (w + 0.29)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={w} l={l} "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.3f} ps={perimeter:.3f}")


def deck(corner, folder):
    process, vdd, temp, rescap = CORNERS[corner]
    wp, wn = INVERTER
    lines = [f"* tables at {corner}", model_header(process, rescap),
             f".temp {temp}", f"vdd vdd 0 {vdd}", "vgn gn 0 0", f"vgp gp 0 {vdd}"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"vdn{index} dn{index} 0 {vdd / 2}")
        lines.append(f"vdp{index} dp{index} 0 {vdd / 2}")
        lines.append(device(f"n{index}", "nfet", f"dn{index}", "gn", "0", "0", 1.0, length))
        lines.append(device(f"p{index}", "pfet", f"dp{index}", "gp", "vdd", "vdd", 1.0, length))

    # fan-out-of-4 chain: stage 2 is timed, the others give it real edges and load
    nodes = ["in", "s1", "s2", "s3", "s4"]
    stage = 0
    for position, copies in enumerate((1, 4, 16, 16)):
        for _ in range(copies):
            lines.append(device(f"ip{stage}", "pfet", nodes[position + 1], nodes[position], "vdd", "vdd", wp, 0.15))
            lines.append(device(f"in{stage}", "nfet", nodes[position + 1], nodes[position], "0", "0", wn, 0.15))
            stage += 1
    lines.append(f"vin in 0 pulse(0 {vdd} 1n 50p 50p 10n 20n)")

    half = vdd / 2
    lines += [".control", "set num_threads=1",
              f"dc vgn 0 {vdd} 0.01",
              f"wrdata {folder}/{corner}_nfet.txt " + " ".join(f"i(vdn{i})" for i in range(len(LENGTHS))),
              f"dc vgp {vdd} 0 -0.01",
              f"wrdata {folder}/{corner}_pfet.txt " + " ".join(f"i(vdp{i})" for i in range(len(LENGTHS))),
              "tran 2p 22n",
              f"meas tran tf trig v(s1) val={half} rise=1 targ v(s2) val={half} fall=1",
              f"meas tran tr trig v(s1) val={half} fall=1 targ v(s2) val={half} rise=1",
              f"echo \"fo4 $&tr $&tf\" > {folder}/{corner}_fo4.txt",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise ValueError(f"{path}: sweep is empty or truncated")
    vgs = data[:, 0]
    currents = np.abs(data[:, 1::2])
    return vgs, currents


def gm_over_id(vgs, current):
    gm = np.gradient(current, vgs)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.abs(gm) / current


def run_corner(corner, folder):
    path = folder / f"{corner}.sp"
    path.write_text(deck(corner, folder))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    process, vdd, temp, _ = CORNERS[corner]
    rows = []
    for kind in ("nfet", "pfet"):
        vgs, currents = read_sweep(folder / f"{corner}_{kind}.txt")
        overdrive = np.abs(vgs) if kind == "nfet" else vdd - vgs
        for index, length in enumerate(LENGTHS):
            current = currents[:, index]
            ratio = gm_over_id(overdrive, current)
            for v, i, r in zip(overdrive, current, ratio):
                rows.append((kind, length, v, i * 1e6, r))
    fields = (folder / f"{corner}_fo4.txt").read_text().split()
    if len(fields) != 3:
        raise RuntimeError(f"fan-out-4 measure missing at {corner}")
    rise, fall = float(fields[1]) * 1e9, float(fields[2]) * 1e9
    return rows, rise, fall


def summary_line(corner, rows, rise, fall):
    _, vdd, _, _ = CORNERS[corner]
    parts = [f"{corner:12s} fo4 rise {rise:6.3f} ns fall {fall:6.3f} ns"]
    for kind in ("nfet", "pfet"):
        select = [r for r in rows if r[0] == kind and r[1] == 0.15]
        on = min(select, key=lambda r: abs(r[2] - vdd))[3]
        off = min(select, key=lambda r: abs(r[2]))[3]
        strong = [r for r in select if r[2] > 0.1 and r[4] >= 10]
        at10 = max(strong, key=lambda r: r[2])[2] if strong else float("nan")
        parts.append(f"{kind} ion {on:7.1f} uA/um ioff {off * 1e3:8.4f} nA/um gm/id 10 up to |vgs| {at10:.2f} V")
    return "  ".join(parts)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/tables")
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()
    lines = []
    for corner in CORNERS:
        rows, rise, fall = run_corner(corner, folder)
        with open(folder / f"gmid_{corner}.csv", "w") as out:
            out.write("device,l_um,vgs_v,id_ua_per_um,gm_over_id_per_v\n")
            for kind, length, v, i, r in rows:
                out.write(f"{kind},{length},{v:.3f},{i:.6g},{r:.4g}\n")
        lines.append(summary_line(corner, rows, rise, fall))
        with open(folder / "delay.csv", "a" if len(lines) > 1 else "w") as out:
            if len(lines) == 1:
                out.write("corner,fo4_rise_ns,fo4_fall_ns\n")
            out.write(f"{corner},{rise:.4f},{fall:.4f}\n")
    text = "\n".join(lines) + "\n"
    (folder / "summary.txt").write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv)
