"""Hold and write margins of a cell from the transfer curves of its two half-cells.

Both measurements follow the maximum-square method of Hu et al., "Static Noise
Margin of Ultrathin-Body SOI Subthreshold SRAM Cells: An Assessment Based on
Analytical Solutions of Poisson's Equation" (section II.B). The butterfly is
drawn in the plane of the two storage nodes and rotated by 45 degrees, so the
diagonal of every square between the curves lies on a line of the new frame.
"""

import numpy as np

ROOT2 = np.sqrt(2.0)

# a sweep must start and end within this share of vdd from the rails
SPAN_TOLERANCE = 0.01

# a written node below ground rises a little where the pull-down conducts backwards,
# and any slope under 1 keeps the curve single-valued in the rotated frame
MAXIMUM_RISE = 0.5

MINIMUM_POINTS = 20

# the wm bench traces its curves with a ramp whose time steps bunch to fractions of a millivolt,
# where the output's sub-millivolt ripple would read as a rise, so every curve is resampled first
RESAMPLE_POINTS = 501

GRID_POINTS = 4001

GRID_PAD = 0.01


def _curve(curve, vdd, name):
    data = np.asarray(curve, dtype=float)
    if data.ndim != 2 or data.shape[1] != 2:
        raise ValueError(f"{name}: expected an array of (vin, vout) pairs, got shape {data.shape}")
    if data.shape[0] < MINIMUM_POINTS:
        raise ValueError(f"{name}: {data.shape[0]} points, at least {MINIMUM_POINTS} are needed")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{name}: the sweep holds NaN or infinite values")

    vin, vout = data[:, 0], data[:, 1]
    if vin[0] > vin[-1]:
        vin, vout = vin[::-1], vout[::-1]
    if np.any(np.diff(vin) <= 0):
        raise ValueError(f"{name}: the input voltage is not monotonic")
    if vin[0] > SPAN_TOLERANCE * vdd or vin[-1] < (1 - SPAN_TOLERANCE) * vdd:
        raise ValueError(f"{name}: the sweep runs from {vin[0]:.4g} to {vin[-1]:.4g} V, not 0 to {vdd:.4g} V")
    uniform = np.linspace(vin[0], vin[-1], RESAMPLE_POINTS)
    vin, vout = uniform, np.interp(uniform, vin, vout)
    if np.any(np.diff(vout) > MAXIMUM_RISE * np.diff(vin)):
        raise ValueError(f"{name}: the output rises along the sweep, so it is no inverter curve")
    if vout.min() < -0.5 * vdd or vout.max() > 1.5 * vdd:
        raise ValueError(f"{name}: the output leaves the range -vdd/2 to 1.5 vdd")
    return vin, vout


def _supply(curve1, curve2, vdd):
    if vdd is None:
        vdd = max(np.max(np.asarray(curve1, dtype=float)[:, 0]),
                  np.max(np.asarray(curve2, dtype=float)[:, 0]))
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply of {vdd} V")
    return vdd


def _along_diagonal(u, v, s_grid):
    # u and v must move in opposite directions, so s is monotonic along the curve
    s = (v - u) / ROOT2
    t = (u + v) / ROOT2
    if s[0] > s[-1]:
        s, t = s[::-1], t[::-1]
    if np.any(np.diff(s) <= 0):
        raise ValueError("a curve folds back in the rotated frame")
    return np.interp(s_grid, s, t)


def _rotated_gap(curve_u, curve_v, vdd):
    """Gap along the diagonal between the two curves, against the offset s.

    curve_u gives u = f(v) and curve_v gives v = g(u), in the plane (u, v) of
    the two storage nodes. Each curve is extended flat beyond the sweep, so
    the stable points near the corners lie inside the grid.
    """
    vin_u, vout_u = curve_u
    vin_v, vout_v = curve_v
    reach = 2 * vdd

    u1 = np.concatenate(([vout_u[0]], vout_u, [vout_u[-1]]))
    v1 = np.concatenate(([vin_u[0] - reach], vin_u, [vin_u[-1] + reach]))
    u2 = np.concatenate(([vin_v[0] - reach], vin_v, [vin_v[-1] + reach]))
    v2 = np.concatenate(([vout_v[0]], vout_v, [vout_v[-1]]))

    # the grid spans what either curve reaches, so a crossing on one curve's extension is kept
    pad = GRID_PAD * vdd
    s_low = min(vin_u[0] - vout_u[0], vout_v[-1] - vin_v[-1]) / ROOT2 - pad
    s_high = max(vin_u[-1] - vout_u[-1], vout_v[0] - vin_v[0]) / ROOT2 + pad
    s_grid = np.linspace(s_low, s_high, GRID_POINTS)
    gap = _along_diagonal(u1, v1, s_grid) - _along_diagonal(u2, v2, s_grid)

    # offsets at which both curves lie on their swept parts, not on the extensions
    s_first = (vin_u - vout_u) / ROOT2
    s_second = (vout_v - vin_v) / ROOT2
    swept = ((s_grid >= max(s_first.min(), s_second.min()))
             & (s_grid <= min(s_first.max(), s_second.max())))
    return s_grid, gap, swept


def _crossings(gap):
    sign = np.sign(gap)
    # a sample exactly on zero takes the sign of the one before it
    for index in range(1, len(sign)):
        if sign[index] == 0:
            sign[index] = sign[index - 1]
    return np.flatnonzero(sign[1:] * sign[:-1] < 0) + 1, sign


def hold_margin(curve1, curve2, vdd=None):
    """Side in volts of the largest square in the smaller butterfly lobe.

    curve1 and curve2 are arrays of (vin, vout) over a sweep of 0 to vdd, one
    for each half-cell. A cell with a single stable point gives 0, because its
    lost lobe holds no square.
    """
    vdd = _supply(curve1, curve2, vdd)
    first = _curve(curve1, vdd, "curve1")
    second = _curve(curve2, vdd, "curve2")
    s_grid, gap, _ = _rotated_gap(first, second, vdd)
    edges, sign = _crossings(gap)

    lobes = {1.0: 0.0, -1.0: 0.0}
    for start, stop in zip(edges[:-1], edges[1:]):
        lobe_sign = sign[start]
        lobes[lobe_sign] = max(lobes[lobe_sign], np.max(np.abs(gap[start:stop])))
    # a cell with one stable point has lost a lobe, and the lost lobe holds no square
    return min(lobes.values()) / ROOT2


def write_margin(curve_low, curve_high, vdd=None):
    """Signed write margin in volts from the write-mode curves.

    curve_low is the half-cell whose bitline is driven low, so its output is
    being written to 0. curve_high is the other half-cell. With one crossing
    left, the result is the side of the smallest square between the curves on
    the old state's side of the diagonal (positive). If the old state
    survives, it is minus the side of the largest square in its lobe.
    """
    vdd = _supply(curve_low, curve_high, vdd)
    low = _curve(curve_low, vdd, "curve_low")
    high = _curve(curve_high, vdd, "curve_high")

    # u is the written node, so the new state sits at u = 0, v = vdd (largest s)
    s_grid, gap, swept = _rotated_gap(low, high, vdd)
    edges, sign = _crossings(gap)
    if not len(edges):
        raise ValueError("the write-mode curves never cross")

    if s_grid[edges[-1]] < 0:
        # only the old state is left; its lobe is open toward the new state, so the
        # square is bounded by the swept curves and never by the flat extensions
        lobe = swept & (np.arange(len(s_grid)) >= edges[-1])
        if not np.any(lobe):
            raise ValueError("the old state's lobe lies outside the swept curves")
        return -float(np.max(np.abs(gap[lobe]))) / ROOT2

    new_state = edges[-1]
    new_sign = sign[new_state - 1]
    old_side = gap[:new_state]
    old_lobe = sign[:new_state] == -new_sign
    if np.any(old_lobe):
        return -float(np.max(np.abs(old_side[old_lobe]))) / ROOT2

    # the narrowest point of the channel on the old state's side of the diagonal u = v
    channel = np.abs(old_side[s_grid[:new_state] <= 0])
    return float(np.min(channel)) / ROOT2


def read_curves(path):
    """The two curves and the supply that a bench wrote with wrdata (input, out1, input, out2, input, vdd)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise ValueError(f"{path}: expected 6 columns from wrdata, found {data.shape[1]}")
    vin = data[:, 0]
    vdd = float(np.median(data[:, 5]))
    return np.column_stack((vin, data[:, 1])), np.column_stack((vin, data[:, 3])), vdd
