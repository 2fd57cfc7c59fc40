"""Margin and read-delay model of the 8T cell from the I-V tables of its own devices.

Each half-cell's output is found from the current balance at its storage node,
as in "Static Noise Margin of Ultrathin-Body SOI Subthreshold SRAM Cells: An
Assessment Based on Analytical Solutions of Poisson's Equation" (section II.B):

    I_PU(V_in + dV_PU, V_out) + I_PG(V_WL - dV_PG, V_out) + I_PD(V_in - dV_PD, V_out) = 0

with every current taken into the storage node, and each device's threshold
shift dV entered as a shift of its gate. The curves go through the hold and
write measurements of appvelt.margins. Read delay is the time for the read
stack to discharge the read bitline capacitance from VDDP to the sense trip:

    t_read = C_RBL * integral from V_trip to VDDP of dV / I_stack(V)
"""

import numpy as np
from scipy.interpolate import RectBivariateSpline

from appvelt.margins import hold_margin, write_margin

BISECTIONS = 48

CURVE_POINTS = 201

FIT_DECADES = 2


class Device:
    """Current into one node of a device, from a table over its gate and that node."""

    def __init__(self, gate, node, current, name="device"):
        gate = np.asarray(gate, dtype=float)
        node = np.asarray(node, dtype=float)
        current = np.asarray(current, dtype=float)
        if gate.ndim != 1 or node.ndim != 1 or len(gate) < 4 or len(node) < 4:
            raise ValueError(f"{name}: the table needs at least 4 gate and 4 node points")
        if current.shape != (len(gate), len(node)):
            raise ValueError(f"{name}: table of shape {current.shape}, expected {(len(gate), len(node))}")
        if np.any(np.diff(gate) <= 0) or np.any(np.diff(node) <= 0):
            raise ValueError(f"{name}: the gate and node axes must rise")
        if not np.all(np.isfinite(current)):
            raise ValueError(f"{name}: the table holds NaN or infinite currents")
        self.name = name
        self.gate = gate
        self.node = node
        self.spline = RectBivariateSpline(gate, node, current, kx=3, ky=3)

    def __call__(self, gate, node):
        # clipped to the table, because a spline extrapolates wildly
        gate = np.clip(gate, self.gate[0], self.gate[-1])
        node = np.clip(node, self.node[0], self.node[-1])
        return self.spline.ev(gate, node)


class DrainLevels:
    """One device tabled with its drain at several levels, taken at a level between them by linear interpolation."""

    def __init__(self, levels, devices):
        levels = np.asarray(levels, dtype=float)
        if levels.ndim != 1 or len(levels) < 2 or len(devices) != len(levels):
            raise ValueError("a device needs tables at two or more drain levels, one a level")
        if np.any(np.diff(levels) <= 0):
            raise ValueError("the drain levels must rise")
        self.levels = levels
        self.devices = list(devices)
        self.node = np.array([max(device.node[0] for device in devices), min(device.node[-1] for device in devices)])

    def at(self, level):
        """The device with its drain at level; an array of levels gives one a row of the sample axis."""
        level = np.asarray(level, dtype=float)
        if np.any(level < self.levels[0] - 1e-9) or np.any(level > self.levels[-1] + 1e-9):
            raise ValueError(f"a drain level of {level.min():.4f} to {level.max():.4f} V lies outside the tables "
                             f"from {self.levels[0]:.4f} to {self.levels[-1]:.4f} V")
        index = np.clip(np.searchsorted(self.levels, level, side="right") - 1, 0, len(self.levels) - 2)
        weight = (level - self.levels[index]) / (self.levels[index + 1] - self.levels[index])
        return AtLevel(self, index, weight)


class AtLevel:
    def __init__(self, levels, index, weight):
        self.devices = levels.devices
        self.node = levels.node
        self.index = index if index.ndim == 0 else index[:, None]
        self.weight = weight if weight.ndim == 0 else weight[:, None]

    def __call__(self, gate, node):
        gate, node = np.broadcast_arrays(np.asarray(gate, dtype=float), np.asarray(node, dtype=float))
        index = np.broadcast_to(self.index, gate.shape)
        weight = np.broadcast_to(self.weight, gate.shape)
        current = np.empty(gate.shape)
        for below in np.unique(index):
            rows = index == below
            lower = self.devices[below](gate[rows], node[rows])
            upper = self.devices[below + 1](gate[rows], node[rows])
            current[rows] = lower + weight[rows] * (upper - lower)
        return current


def solve_node(balance, low, high, shape):
    """Node voltage at which balance (falling with the node voltage) is zero, by bisection."""
    low = np.full(shape, float(low))
    high = np.full(shape, float(high))
    at_low = balance(low)
    at_high = balance(high)
    if np.any(at_low < 0) or np.any(at_high > 0):
        raise ValueError("the current balance has no zero inside the table's node range")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        above = balance(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


def transfer_curve(pull_up, pull_down, pass_gate, vdd, wordline, shifts=(0.0, 0.0, 0.0), points=CURVE_POINTS):
    """Half-cell output against its input; shifts are the threshold shifts of pull-up, pull-down and pass gate.

    Scalar shifts give one (vin, vout) curve of shape (points, 2). Arrays of
    shifts give one output row a sample, of shape (samples, points), with vin.
    """
    shift_up, shift_down, shift_pass = (np.asarray(shift, dtype=float)[..., None] for shift in shifts)
    vin = np.linspace(0.0, vdd, points)
    shape = np.broadcast_shapes(vin.shape, shift_up.shape, shift_down.shape, shift_pass.shape)
    gate_up = np.broadcast_to(vin + shift_up, shape)
    gate_down = np.broadcast_to(vin - shift_down, shape)
    gate_pass = np.broadcast_to(wordline - shift_pass, shape)

    def balance(vout):
        return pull_up(gate_up, vout) + pull_down(gate_down, vout) + pass_gate(gate_pass, vout)

    low = max(pull_up.node[0], pull_down.node[0], pass_gate.node[0])
    high = min(pull_up.node[-1], pull_down.node[-1], pass_gate.node[-1])
    vout = solve_node(balance, low, high, shape)
    if vout.ndim == 1:
        return np.column_stack((vin, vout))
    return vin, vout


def stack_current(access, driver, bitline, rwl, q, shift_access=0.0, shift_driver=0.0):
    """Read stack current out of the read bitline, one column a bitline level (access holds a Device a level)."""
    shift_access = np.atleast_1d(np.asarray(shift_access, dtype=float))
    shift_driver = np.atleast_1d(np.asarray(shift_driver, dtype=float))
    shape = np.broadcast_shapes(shift_access.shape, shift_driver.shape)
    gate_access = np.broadcast_to(rwl - shift_access, shape)
    gate_driver = np.broadcast_to(q - shift_driver, shape)
    currents = []
    for level, device in zip(bitline, access):
        def balance(node, device=device):
            return device(gate_access, node) + driver(gate_driver, node)
        node = solve_node(balance, max(device.node[0], driver.node[0]), min(level, device.node[-1]), shape)
        currents.append(device(gate_access, node))
    return np.stack(currents, axis=-1)


def read_delay(bitline, current, capacitance, trip, precharge):
    """Discharge time of capacitance from precharge to trip by the stack current given at the bitline levels."""
    bitline = np.asarray(bitline, dtype=float)
    current = np.asarray(current, dtype=float)
    if not bitline[0] <= trip < precharge <= bitline[-1] + 1e-9:
        raise ValueError(f"the bitline table {bitline[0]:.3f} to {bitline[-1]:.3f} V does not span "
                         f"the trip at {trip:.3f} V and the precharge at {precharge:.3f} V")
    if np.any(current <= 0):
        raise ValueError("the read stack carries no current at some bitline level")
    levels = np.linspace(trip, precharge, 401)
    return capacitance * np.trapezoid(1.0 / np.interp(levels, bitline, current), levels)


def threshold_sigma(gate, currents, reference_gate):
    """Sigma of the constant-current threshold over the copies (columns) of one device.

    The current is that of the median copy at reference_gate, and each copy's
    threshold is the gate voltage at which it carries that current.
    """
    gate = np.asarray(gate, dtype=float)
    magnitude = np.abs(np.asarray(currents, dtype=float))
    if magnitude.ndim != 2 or magnitude.shape[0] != len(gate) or magnitude.shape[1] < 10:
        raise ValueError(f"expected a sweep of at least 10 copies over {len(gate)} gate points, got {magnitude.shape}")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ValueError("the mismatch sweep holds zero, NaN or infinite currents")
    level = np.log(np.median([np.interp(reference_gate, gate, copy) for copy in magnitude.T]))
    thresholds = []
    for copy in np.log(magnitude.T):
        # only the part well above the leakage floor, where the current must rise with the gate
        above = copy > level - FIT_DECADES * np.log(10)
        rising, swept = copy[above], gate[above]
        if len(rising) < 2 or np.any(np.diff(rising) <= 0) or not rising[0] < level < rising[-1]:
            raise ValueError("a copy's current does not rise with the gate through the level")
        thresholds.append(np.interp(level, rising, swept))
    return float(np.std(thresholds, ddof=1))


class Cell:
    """The half-cell's devices at one corner and the write and hold conditions.

    devices["pass_write_low"] is a DrainLevels of the written pass gate. The
    low bitline's level at the flip is bitline = (intercept, slopes, residual):
    the slopes, of shape (2, 3) like one sample's shifts, are per sigma of each
    device's shift, and the residual is the sigma of what the shifts leave.
    """

    def __init__(self, devices, vdd, vddp, sigmas, bitline):
        self.devices = devices
        self.vdd = vdd
        self.vddp = vddp
        self.sigmas = sigmas
        self.bitline = bitline

    def write_curves(self, level, low=(0.0, 0.0, 0.0), high=(0.0, 0.0, 0.0)):
        device = self.devices
        curve_low = transfer_curve(device["pull_up"], device["pull_down"], device["pass_write_low"].at(level),
                                   self.vdd, self.vddp, low)
        curve_high = transfer_curve(device["pull_up"], device["pull_down"], device["pass_write_high"],
                                    self.vdd, self.vddp, high)
        return curve_low, curve_high

    def hold_curves(self, first=(0.0, 0.0, 0.0), second=(0.0, 0.0, 0.0)):
        device = self.devices
        return tuple(transfer_curve(device["pull_up"], device["pull_down"], device["pass_hold"],
                                    self.vdd, 0.0, shifts) for shifts in (first, second))

    def draw(self, samples, seed):
        """Threshold shifts of both half-cells, (samples, 2, 3) in the order pull-up, pull-down, pass gate,
        and the low bitline's level at the flip, one a sample."""
        rng = np.random.default_rng(seed)
        sigma = np.array([self.sigmas["pull_up"], self.sigmas["pull_down"], self.sigmas["pass_gate"]])
        drawn = rng.standard_normal((samples, 2, 3))
        intercept, slopes, residual = self.bitline
        levels = intercept + np.sum(drawn * slopes, axis=(1, 2)) + residual * rng.standard_normal(samples)
        return drawn * sigma, levels

    def margins(self, samples, seed):
        shifts, levels = self.draw(samples, seed)
        device = self.devices
        first, second = shifts[:, 0, :].T, shifts[:, 1, :].T
        vin, low = transfer_curve(device["pull_up"], device["pull_down"], device["pass_write_low"].at(levels),
                                  self.vdd, self.vddp, first)
        _, high = transfer_curve(device["pull_up"], device["pull_down"], device["pass_write_high"],
                                 self.vdd, self.vddp, second)
        _, hold_first = transfer_curve(device["pull_up"], device["pull_down"], device["pass_hold"],
                                       self.vdd, 0.0, first)
        _, hold_second = transfer_curve(device["pull_up"], device["pull_down"], device["pass_hold"],
                                        self.vdd, 0.0, second)

        def pair(a, b):
            return np.column_stack((vin, a)), np.column_stack((vin, b))

        write = np.array([write_margin(*pair(a, b), self.vdd) for a, b in zip(low, high)])
        hold = np.array([hold_margin(*pair(a, b), self.vdd) for a, b in zip(hold_first, hold_second)])
        return write, hold


def statistics(values):
    values = np.asarray(values, dtype=float)
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma, mean - 4 * sigma
