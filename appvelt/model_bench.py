"""Command bench of the margin model, run by signoff once a corner with SIGNOFF_HEADER and SIGNOFF_NETLIST set."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from appvelt import wm_post
from appvelt.margins import read_curves, write_margin
from appvelt.model import Cell, Device, DrainLevels, read_delay, stack_current, statistics, threshold_sigma

ROOT = Path(__file__).resolve().parent.parent

SAMPLES = 1000
SEED = 1
MISMATCH_SEED = 7
MISMATCH_COPIES = 200

# the flip level runs draw the kit's mismatch at seeds above the wm bench's samples, so no schematic
# sample is reused
LEVEL_RUNS = 16
LEVEL_SEED = 1001

# the probe's devices in the order of the model's draw, the written half-cell first
PROBE = (("xp1", "XPU"), ("xp1", "XPD"), ("xp1", "XPG"), ("xp2", "XPU"), ("xp2", "XPD"), ("xp2", "XPG"))
DRAWN = {"XPU": "pull_up", "XPD": "pull_down", "XPG": "pass_gate"}

# drain levels of the written pass gate's tables
LEVEL_STEP = 0.01
LEVEL_SIGMAS = 5

# the threshold is taken at the median copy's current at this share of vdd, a few decades above
# the gmin floor at ss_cold, where the 0.15 um nfet carries only 70 pA at half of vdd
REFERENCE_GATE = 0.7

# gate and node steps of the device tables
STEP = 0.01
GATE_MARGIN = 0.3
BITLINE_LEVELS = 12
ROWS = 16

SIMULATION_MINUTES = 10


def subcircuits(text):
    """Device lines of each subcircuit of a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            circuits[name] = {}
        elif keyword == ".ends":
            name = None
        elif name and words[0][0] in "Xx" and not line.startswith("*"):
            circuits[name][words[0].upper()] = words
    return circuits


def device_line(circuits, circuit, device, name, drain, gate, source, body):
    """One of the netlist's own devices, with its model and sizes, placed between new nodes."""
    try:
        words = circuits[circuit][device]
    except KeyError:
        raise ValueError(f"the netlist has no {device} in {circuit}") from None
    if len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
        raise ValueError(f"{circuit}.{device} is no kit transistor: {' '.join(words)}")
    return " ".join([name, drain, gate, source, body] + words[5:])


def kind(circuits, circuit, device):
    return "pfet" if "pfet" in circuits[circuit][device][5] else "nfet"


def header_text(seed=None):
    """The run's header, with the kit's mismatch switched on at seed unless seed is None."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if seed is not None:
        if ".param MC_MM_SWITCH=0" not in text or not re.search(r"\.option seed=\d*", text):
            raise ValueError("the header has no mismatch switch or seed to set")
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        text = re.sub(r"\.option seed=\d*", f".option seed={seed}", text)
    return text


def run(deck, folder, name, may_fail=()):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=SIMULATION_MINUTES * 60)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)
              and not any(re.search(rf"\b{measure}\b", line) for measure in may_fail)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {path}; see {folder / (name + '.log')}")
    return log


def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise RuntimeError(f"the measure {name} did not run")
    return float(match.group(1))


# write of the probe cell

def threshold_echo(circuits, circuit, device, instance, label):
    """A control line that prints the kit's threshold shift (delvto) of one device instance."""
    try:
        model = circuits[circuit][device][5].lower()
    except (KeyError, IndexError):
        raise ValueError(f"the netlist has no {device} in {circuit}") from None
    return f'echo "delvto {label} $&@m.{instance}.m{model}[delvto]"'


def delvto_values(log, labels):
    values = dict(re.findall(r"^delvto (\S+) ([-+0-9.eE]+)\s*$", log, re.MULTILINE))
    missing = [label for label in labels if label not in values]
    if missing:
        raise RuntimeError(f"the run printed no threshold shift for {', '.join(missing)}")
    return np.array([float(values[label]) for label in labels])


def write_deck(netlist, seed=None):
    """benches/wm.sp with the project's cells from the netlist and its other levels written in.

    The kit's threshold shift of each probe device is printed after the write.
    With a seed the kit's mismatch is on, and the run ends there, without
    tracing the curves.
    """
    circuits = subcircuits(netlist.read_text())
    defined = set(circuits)
    lines = ["* model: write of the probe cell at the corner", header_text(seed), f".include {netlist}"]
    for line in (ROOT / "benches" / "wm.sp").read_text().splitlines()[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if not match:
            lines.append(line)
            continue
        keep = True
        for own in (ROOT / match.group(1)).read_text().splitlines():
            words = own.split()
            if words and words[0].lower() == ".subckt":
                keep = words[1] not in defined
            if keep:
                lines.append(own)
            if words and words[0].lower() == ".ends":
                keep = True
    ends = [index for index, line in enumerate(lines) if "> wm_transient.txt" in line]
    if len(ends) != 1:
        raise ValueError("benches/wm.sp does not write wm_transient.txt exactly once")
    report = [threshold_echo(circuits, "halfcell", device, f"{half}.{device.lower()}", f"{half}.{device.lower()}")
              for half, device in PROBE]
    if seed is not None:
        report.append("quit")
    lines[ends[0] + 1:ends[0] + 1] = report
    return "\n".join(lines) + "\n"


def write_run(folder, netlist, seed=None):
    # the same measures as the wm bench may miss, when the write runs past the end of the transient
    log = run(write_deck(netlist, seed), folder, "wm", may_fail=("t_wwl_fall", "t_wen_fall"))
    for name in ("t_wrq", "t_bst", "t_wwl_rise"):
        measured(log, name)
    record = wm_post.read_transient(folder / "wm_transient.txt")
    record["delvto"] = delvto_values(log, [f"{half}.{device.lower()}" for half, device in PROBE])
    if seed is None:
        low, high, vdd = read_curves(folder / "wm_curves.txt")
        record["wm_mv"] = write_margin(low, high, vdd) * 1e3
    return record


def flip_runs(folder, netlist):
    """Write runs of the bench with the kit's mismatch on everywhere, for the low bitline at the flip."""
    return [write_run(folder / f"level{index}", netlist, LEVEL_SEED + index) for index in range(LEVEL_RUNS)]


def flip_level_fit(runs, nominal, kit_sigmas, weakening):
    """The flip level's intercept, its slopes (2, 3) per sigma of each probe device, and the residual sigma.

    Each device's kit shift is taken in its own sigmas, with the sign that
    weakens it positive, so the slopes apply to the model's draws alike.
    """
    levels = np.array([record["vbl_flip_mv"] * 1e-3 for record in runs])
    scale = np.array([weakening[DRAWN[device]] / kit_sigmas[DRAWN[device]] for _, device in PROBE])
    drawn = (np.array([record["delvto"] for record in runs]) - nominal) * scale
    terms = np.column_stack((np.ones(len(levels)), drawn))
    if len(levels) < 2 * terms.shape[1]:
        raise ValueError(f"{len(levels)} write runs are too few to fit {terms.shape[1]} terms of the flip level")
    coefficients, *_ = np.linalg.lstsq(terms, levels, rcond=None)
    residual = levels - terms @ coefficients
    spread = float(np.sqrt(np.sum(residual ** 2) / (len(levels) - terms.shape[1])))
    return float(coefficients[0]), coefficients[1:].reshape(2, 3), spread


def drain_levels(nominal, mean, sigma):
    """Drain levels of the written pass gate's tables, on a grid of LEVEL_STEP."""
    low = min(nominal, mean - LEVEL_SIGMAS * sigma)
    high = max(nominal, mean + LEVEL_SIGMAS * sigma)
    first = np.floor(low / LEVEL_STEP)
    last = np.ceil(high / LEVEL_STEP)
    return np.arange(first, max(last, first + 1) + 1) * LEVEL_STEP


# device tables

def table_deck(circuits, vdd, vddp, vbl, drains, folder):
    gate_low, gate_high = -GATE_MARGIN, vdd + GATE_MARGIN
    node_low, node_high = min(vbl, drains[0], 0.0) - 0.05, vdd + 0.05
    levels = np.linspace(0.2 * vddp, vddp, BITLINE_LEVELS)
    lines = ["* model: device tables of the cell at the corner", header_text(),
             f"vgate g 0 0", f"vnode n 0 0", f"vsupply vdd 0 {vdd}", f"vperiphery vddp 0 {vddp}",
             f"vlow bl_low 0 {vbl}"]

    # half-cell devices between the swept gate and storage node
    lines += [device_line(circuits, "halfcell", "XPU", "xpull_up", "n_pu", "g", "vdd", "vdd"),
              "vmpull_up n n_pu 0",
              device_line(circuits, "halfcell", "XPD", "xpull_down", "n_pd", "g", "0", "0"),
              "vmpull_down n n_pd 0",
              device_line(circuits, "halfcell", "XPG", "xpass_write_high", "vddp", "g", "n_pgh", "0"),
              "vmpass_write_high n n_pgh 0",
              device_line(circuits, "halfcell", "XPG", "xpass_hold", "vdd", "g", "n_pgo", "0"),
              "vmpass_hold n n_pgo 0",
              device_line(circuits, "cell8t", "XRD", "xread_driver", "n_rd", "g", "0", "0"),
              "vmread_driver n n_rd 0"]
    for index, drain in enumerate(drains):
        lines += [f"vdrain{index} bl{index} 0 {drain:.6f}",
                  device_line(circuits, "halfcell", "XPG", f"xpass_write_low{index}", f"bl{index}", "g", f"n_pgl{index}", "0"),
                  f"vmpass_write_low{index} n n_pgl{index} 0"]
    for index, level in enumerate(levels):
        lines += [f"vlevel{index} rbl{index} 0 {level:.6f}",
                  device_line(circuits, "cell8t", "XRA", f"xread_access{index}", f"rbl{index}", "g", f"n_ra{index}", "0"),
                  f"vmread_access{index} n n_ra{index} 0"]

    # read bitline with its wire, the read ports of a column and the sense front end
    lines += [f"vbitline rbl 0 dc {0.8 * vddp:.6f} ac 1", "xwires 0 0 0 rbl 0 colwires",
              device_line(circuits, "rsense", "XPC", "xprecharge", "rbl", "vddp", "vddp", "vddp"),
              device_line(circuits, "rsense", "XKP", "xkeeper", "rbl", "so", "vddp", "vddp"),
              device_line(circuits, "rsense", "XSP", "xsense_p", "so", "rbl", "vddp", "vddp"),
              device_line(circuits, "rsense", "XSN", "xsense_n", "so", "rbl", "0", "0")]
    for row in range(ROWS):
        wordline = "vddp" if row == 0 else "0"
        lines += [device_line(circuits, "cell8t", "XRA", f"xrow_access{row}", "rbl", wordline, f"rn{row}", "0"),
                  device_line(circuits, "cell8t", "XRD", f"xrow_driver{row}", f"rn{row}", "vdd", "0", "0")]
    lines += [wires_subcircuit()]

    # the probe's two half-cells as transistors, swept at DC, to compare with the model's own curves
    lines += [f".include {os.environ['SIGNOFF_NETLIST']}", "vcheck check 0 0",
              "xcheck_low check out_low bl_low vddp vdd 0 halfcell",
              "xcheck_high check out_high vddp vddp vdd 0 halfcell"]

    names = ["pull_up", "pull_down", "pass_write_high", "pass_hold", "read_driver"]
    names += [f"pass_write_low{index}" for index in range(len(drains))]
    names += [f"read_access{index}" for index in range(len(levels))]
    probes = " ".join(f"i(vm{name})" for name in names)
    lines += [".control", "save all",
              f"dc vnode {node_low:.4f} {node_high:.4f} {STEP} vgate {gate_low:.4f} {gate_high:.4f} {STEP}",
              f"wrdata {folder}/tables.txt v(g) v(n) {probes}",
              f"dc vcheck 0 {vdd} 0.002",
              f"wrdata {folder}/check_curves.txt v(out_low) v(out_high) v(vdd)",
              f"dc vbitline 0 {vddp:.6f} 0.002",
              f"meas dc trip_v when v(so)={0.5 * vddp:.6f} fall=1",
              "ac lin 1 1meg 1meg",
              "let c_rbl = abs(imag(i(vbitline))) / (2 * pi * 1e6)",
              "echo \"c_rbl = $&c_rbl\"",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names, levels


def wires_subcircuit():
    text = (ROOT / "spice" / "wires.sp").read_text()
    match = re.search(r"^\.subckt colwires.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError("spice/wires.sp has no colwires subcircuit")
    return match.group(0)


def read_tables(path, names):
    """Device objects from the nested sweep: columns gate, node, then one current a device, each after its scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable table ({error})") from None
    columns = 2 * (2 + len(names))
    if data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns, found {data.shape[1]}")
    values = data[:, 1::2]
    gate_values, node_values = values[:, 0], values[:, 1]
    gate = np.unique(np.round(gate_values, 6))
    node = np.unique(np.round(node_values, 6))
    if len(gate) * len(node) != len(values):
        raise ValueError(f"{path}: {len(values)} rows do not form a {len(gate)} by {len(node)} grid")
    order = np.lexsort((node_values, gate_values))
    devices = {}
    for index, name in enumerate(names):
        # the sources sit between the swept node and the device, so the current into the node is -i
        current = -values[order, 2 + index].reshape(len(gate), len(node))
        devices[name] = Device(gate, node, current, name)
    return devices


# mismatch of the kit's devices

def mismatch_deck(circuits, vdd, folder):
    lines = ["* model: mismatch of the cell's devices at the corner", header_text(MISMATCH_SEED),
             "vgate g 0 0", f"vsupply vdd 0 {vdd}"]
    kinds = {"pull_up": ("halfcell", "XPU"), "pull_down": ("halfcell", "XPD"), "pass_gate": ("halfcell", "XPG"),
             "read_access": ("cell8t", "XRA"), "read_driver": ("cell8t", "XRD")}
    probes = []
    for name, (circuit, device) in kinds.items():
        pfet = kind(circuits, circuit, device) == "pfet"
        for copy in range(MISMATCH_COPIES):
            node = f"d_{name}{copy}"
            if pfet:
                lines.append(device_line(circuits, circuit, device, f"x{name}{copy}", node, "g", "vdd", "vdd"))
                lines.append(f"vm{name}{copy} {node} 0 0")
            else:
                lines.append(device_line(circuits, circuit, device, f"x{name}{copy}", node, "g", "0", "0"))
                lines.append(f"vm{name}{copy} vdd {node} 0")
            probes.append(f"i(vm{name}{copy})")
    echoes = [threshold_echo(circuits, *kinds[name], f"x{name}{copy}", f"{name}{copy}")
              for name in DRAWN.values() for copy in range(MISMATCH_COPIES)]
    lines += [".control", f"dc vgate 0 {vdd} 0.005", f"wrdata {folder}/mismatch.txt {' '.join(probes)}",
              *echoes, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(kinds), {name: kind(circuits, *where) for name, where in kinds.items()}


def read_sigmas(path, names, kinds, vdd):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) * MISMATCH_COPIES:
        raise ValueError(f"{path}: expected {2 * len(names) * MISMATCH_COPIES} columns, found {data.shape[1]}")
    gate = data[:, 0]
    currents = data[:, 1::2]
    sigmas = {}
    for index, name in enumerate(names):
        block = currents[:, index * MISMATCH_COPIES:(index + 1) * MISMATCH_COPIES]
        # a pfet turns on as its gate falls, so it is judged at the same overdrive as the nfet
        reference = REFERENCE_GATE * vdd
        if kinds[name] == "pfet":
            sigmas[name] = threshold_sigma(vdd - gate[::-1], block[::-1], reference)
        else:
            sigmas[name] = threshold_sigma(gate, block, reference)
        if not sigmas[name] > 1e-3:
            raise RuntimeError(f"threshold sigma of {sigmas[name] * 1e3:.3g} mV for {name}, so the kit's mismatch was off")
    return sigmas


def kit_sigmas(log):
    """Sigma of the kit's threshold shift (delvto) over the copies of each drawn device."""
    sigmas = {}
    for name in DRAWN.values():
        values = delvto_values(log, [f"{name}{copy}" for copy in range(MISMATCH_COPIES)])
        sigmas[name] = float(np.std(values, ddof=1))
        if not sigmas[name] > 1e-3:
            raise RuntimeError(f"the kit drew a threshold sigma of {sigmas[name] * 1e3:.3g} mV for {name}")
    return sigmas


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    circuits = subcircuits(netlist.read_text())

    write = write_run(folder / "wm", netlist)
    if not write["written"]:
        raise RuntimeError("the nominal probe was not written, so its bitline level is no write level")
    vbl = write["vbl_flip_mv"] * 1e-3
    vddp = write["vddp"]
    runs = flip_runs(folder / "levels", netlist)
    flips = np.array([record["vbl_flip_mv"] * 1e-3 for record in runs])
    drains = drain_levels(vbl, float(np.mean(flips)), float(np.std(flips, ddof=1)))

    deck, names, levels = table_deck(circuits, vdd, vddp, vbl, drains, folder)
    log = run(deck, folder, "tables")
    devices = read_tables(folder / "tables.txt", names)
    devices["pass_write_low"] = DrainLevels(drains, [devices[f"pass_write_low{index}"] for index in range(len(drains))])
    trip = measured(log, "trip_v")
    capacitance = measured(log, "c_rbl")
    if not 0 < capacitance < 1e-12 or not 0 < trip < vddp:
        raise RuntimeError(f"read bitline of {capacitance:.3g} F with its sense trip at {trip:.3g} V")

    deck, kinds, polarity = mismatch_deck(circuits, vdd, folder)
    log = run(deck, folder, "mismatch")
    sigmas = read_sigmas(folder / "mismatch.txt", kinds, polarity, vdd)
    weakening = {name: -1.0 if polarity[name] == "pfet" else 1.0 for name in DRAWN.values()}
    bitline = flip_level_fit(runs, write["delvto"], kit_sigmas(log), weakening)

    cell = Cell(devices, vdd, vddp, sigmas, bitline)
    wm_nominal = write_margin(*cell.write_curves(vbl), vdd) * 1e3
    wm_dc = write_margin(*read_curves(folder / "check_curves.txt")) * 1e3
    write_margins, hold_margins = cell.margins(SAMPLES, SEED)
    wm_mean, wm_sigma, wm_tail = statistics(write_margins * 1e3)
    hm_mean, hm_sigma, hm_tail = statistics(hold_margins * 1e3)

    access = [devices[f"read_access{index}"] for index in range(len(levels))]
    rng = np.random.default_rng(SEED + 1)
    shifts = rng.standard_normal((2, SAMPLES)) * [[sigmas["read_access"]], [sigmas["read_driver"]]]
    currents = stack_current(access, devices["read_driver"], levels, vddp, vdd, *shifts)
    delays = [read_delay(levels, current, capacitance, trip, vddp) * 1e9 for current in currents]
    read_mean, read_sigma, _ = statistics(delays)

    figures = {
        "vbl_flip_mv": vbl * 1e3, "vbl_flip_mean_mv": np.mean(flips) * 1e3,
        "vbl_flip_sigma_mv": np.std(flips, ddof=1) * 1e3, "vbl_flip_residual_mv": bitline[2] * 1e3,
        "vddp_v": vddp, "wm_schematic_nominal_mv": write["wm_mv"], "wm_dc_nominal_mv": wm_dc,
        "wm_nominal_mv": wm_nominal, "wm_mean_mv": wm_mean, "wm_sigma_mv": wm_sigma, "wm_tail_mv": wm_tail,
        "hm_mean_mv": hm_mean, "hm_sigma_mv": hm_sigma, "hm_tail_mv": hm_tail,
        "sigma_pull_up_mv": sigmas["pull_up"] * 1e3, "sigma_pull_down_mv": sigmas["pull_down"] * 1e3,
        "sigma_pass_gate_mv": sigmas["pass_gate"] * 1e3, "sigma_read_access_mv": sigmas["read_access"] * 1e3,
        "sigma_read_driver_mv": sigmas["read_driver"] * 1e3,
        "c_rbl_ff": capacitance * 1e15, "sense_trip_v": trip,
        "read_delay_mean_ns": read_mean, "read_delay_tail_ns": read_mean + 4 * read_sigma,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
