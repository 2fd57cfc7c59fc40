"""Figures of the whole-macro checkerboard run, read from the waveforms it wrote.

Run as ``python3 -m appvelt.checkerboard [FOLDER]`` after the bench; FOLDER
defaults to $SIGNOFF_DIR. Prints errors, t_access_ns, the peak wordline of the
idle port and the gap from the last address edge to the wordline enable.
"""

import os
import sys
from pathlib import Path

import numpy as np

from appvelt import patterns

SAMPLE_NS = 45.0
COLUMNS = 1 + 16 + 16 + 16 + 4 + 4


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the bench wrote no waveforms")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * COLUMNS:
        raise ValueError(f"{path}: expected {2 * COLUMNS} columns, found {data.shape}")
    time = data[:, 0] * 1e9
    values = data[:, 1::2]
    if not np.all(np.isfinite(values)) or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: non-finite values or time not increasing")
    return time, values


def split(values):
    names = {}
    index = 0
    for name, count in (("clk", 1), ("q", 16), ("wwl", 16), ("rwl", 16), ("aq", 4), ("wwle", 1),
                        ("rwle", 1), ("vddp", 1), ("vdd", 1)):
        names[name] = values[:, index:index + count]
        index += count
    return names


def crossings(time, signal, level):
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges]), above[edges + 1]


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def figures(time, values, accesses):
    if time[-1] < patterns.rise_ns(accesses[-1].cycle) + SAMPLE_NS:
        raise ValueError("waveforms end before the last access was sampled")
    waves = split(values)
    vdd = float(np.median(waves["vdd"][:, 0]))
    half = vdd / 2
    errors = 0
    access_ns = 0.0
    wwl_in_reads = 0.0
    rwl_in_writes = 0.0
    gap_ns = np.inf
    missed = 0
    for access in accesses:
        rise = patterns.rise_ns(access.cycle)
        window = (time >= rise) & (time < rise + patterns.PERIOD_NS)
        if access.write:
            rwl_in_writes = max(rwl_in_writes, float(waves["rwl"][window].max()))
            enable = waves["wwle"][:, 0]
        else:
            wwl_in_reads = max(wwl_in_reads, float(waves["wwl"][window].max()))
            enable = waves["rwle"][:, 0]
            for bit in range(patterns.BITS):
                expected = (access.word >> bit) & 1
                level = value_at(time, waves["q"][:, bit], rise + SAMPLE_NS)
                if (level > half) != bool(expected) or 0.1 * vdd < level < 0.9 * vdd:
                    errors += 1
                    continue
                edges, _ = crossings(time[window], waves["q"][window, bit], half)
                edges = edges[edges < rise + SAMPLE_NS]
                if edges.size:
                    access_ns = max(access_ns, float(edges[-1] - rise))

        last_address = rise
        for bit in range(4):
            edges, _ = crossings(time[window], waves["aq"][window, bit], half)
            edges = edges[edges < rise + patterns.HIGH_NS]
            if edges.size:
                last_address = max(last_address, float(edges[-1]))
        enables, rising = crossings(time[window], enable[window], half)
        enables = enables[rising]
        if enables.size:
            gap_ns = min(gap_ns, float(enables[0] - last_address))
        else:
            missed += 1

    vddp = float(np.median(waves["vddp"][:, 0]))
    return {
        "errors": errors,
        "t_access_ns": access_ns,
        "wwl_read_peak_mv": wwl_in_reads * 1e3,
        "rwl_write_peak_mv": rwl_in_writes * 1e3,
        "wwl_read_peak_pct": 100 * wwl_in_reads / vddp,
        "rwl_write_peak_pct": 100 * rwl_in_writes / vddp,
        "aq_gap_ns": gap_ns if np.isfinite(gap_ns) else 0.0,
        "missed_enables": missed,
    }


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"])
    time, values = load(folder / "checkerboard.dat")
    for name, value in figures(time, values, patterns.checkerboard()).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
