#-------------------------------------------------------------------------------
# column.py  local bitline discharge model of the column read
#-------------------------------------------------------------------------------
from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

# Units: ns, V, uA and fF, so that uA / fF is V/ns and uA ns is fC.
EDGE_START     = 0.02        # share of VDD where the wordline edge starts
MAX_STEP_NS    = 0.002
SEARCH_STEP_NS = 0.01        # moves the weakest cell by less than 1e-4 against 0.002 ns
DROP_LEVEL     = 0.4         # share of VDD a read must reach before the keeper turns on
EVALUATION_NS  = 20.0        # half of a 25 MHz cycle


class MeasureError(Exception):
    pass


#-------------------------------------------------------------------------------
# Measurement
#-------------------------------------------------------------------------------
def crossing(time, values, level, direction, after=None, what="waveform"):
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) - level
    start = 0 if after is None else int(np.searchsorted(time, after))
    for k in range(max(start, 1), len(time)):
        before, now = above[k - 1], above[k]
        if (direction > 0 and before < 0 <= now) or (direction < 0 and before > 0 >= now):
            share = before / (before - now)
            return float(time[k - 1] + share * (time[k] - time[k - 1]))
    edge = "rise" if direction > 0 else "fall"
    since = time[min(start, len(time) - 1)]
    raise MeasureError(f"{what} does not {edge} through {level:g} V between {since:g} and {time[-1]:g} ns")


def read_delay(time, rwl, lbl, vdd):
    wordline = crossing(time, rwl, vdd / 2, +1, what="wordline")
    return crossing(time, lbl, vdd / 2, -1, after=wordline, what="LBL") - wordline


def error_pct(model, transistors):
    return 100.0 * (model - transistors) / transistors


def worst(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def agreement(time, rwl, lbls, model_delays, vdd):
    """Transistor and model delay of each length, and the worst error in percent."""
    rows = [(cells, model_delays[cells], read_delay(time, rwl, lbl, vdd)) for cells, lbl in lbls.items()]
    return rows, abs(worst([error_pct(model, transistors) for _, model, transistors in rows]))


#-------------------------------------------------------------------------------
# Parameters
#-------------------------------------------------------------------------------
@dataclass
class Column:
    vdd: float
    rwl_grid: np.ndarray          # V
    lbl_grid: np.ndarray          # V
    cell_table: np.ndarray        # uA, [rwl, lbl], selected stack with its data high
    off_current: np.ndarray       # uA over lbl_grid, unselected stack
    keeper_on: np.ndarray         # uA over lbl_grid, into the LBL with KEN high
    keeper_off: np.ndarray        # uA over lbl_grid, into the LBL with KEN low
    cell_cap: np.ndarray          # fF over lbl_grid, each cell with its wire
    fixed_cap: np.ndarray         # fF over lbl_grid, keeper, merge and the end wire
    share_charge: float           # fC the LBL gives the selected stack at wordline rise, below 0 where the edge couples charge in
    share_ns: float               # time at which half of it has gone
    rwl_time: np.ndarray          # ns
    rwl_volts: np.ndarray         # V, far end of the selected wordline
    keeper_on_ns: float           # KEN rise plus the keeper's enable delay

    def __post_init__(self):
        self.cell_spline = RectBivariateSpline(self.rwl_grid, self.lbl_grid, self.cell_table, kx=3, ky=3)

    def rwl(self, t):
        return np.interp(t, self.rwl_time, self.rwl_volts)

    def cell(self, rwl, lbl):
        return float(self.cell_spline.ev(rwl, lbl))

    def off(self, lbl):
        return float(np.interp(lbl, self.lbl_grid, self.off_current))

    def keeper(self, lbl, enabled):
        return float(np.interp(lbl, self.lbl_grid, self.keeper_on if enabled else self.keeper_off))

    def scaled(self, current):
        """The same column with its selected cell at current (uA) under full wordline and LBL."""
        return replace(self, cell_table=self.cell_table * current / self.cell(self.vdd, self.vdd))

    def capacitance(self, cells, lbl):
        return cells * float(np.interp(lbl, self.lbl_grid, self.cell_cap)) \
            + float(np.interp(lbl, self.lbl_grid, self.fixed_cap))

    def edge_start(self):
        wordline = crossing(self.rwl_time, self.rwl_volts, self.vdd / 2, +1, what="wordline")
        low = np.nonzero((self.rwl_time < wordline) & (self.rwl_volts < EDGE_START * self.vdd))[0]
        if len(low) == 0:
            raise MeasureError("the wordline waveform starts inside its edge")
        return float(self.rwl_time[low[-1]])


#-------------------------------------------------------------------------------
# LBL discharge
#-------------------------------------------------------------------------------
def discharge(column, cells, strength=1.0, selected=True, stop_ns=None, level=None, max_step=MAX_STEP_NS):
    """LBL voltage over time from the start of the wordline edge.

    C(V) dV/dt = -(f I_cell(V_RWL(t), V) + (N - 1) I_off(V) - I_keeper(V, t)),
    with C(V) = N C_cell(V) + C_fixed(V) and the stack's charge taken from the
    LBL at share_ns. A held read (selected=False) has N leaking cells instead.
    Integration ends at stop_ns or where the LBL falls through level.
    """
    start = column.edge_start()
    stop = column.rwl_time[-1] if stop_ns is None else stop_ns
    leaking = cells - 1 if selected else cells

    def slope(t, v, keeping):
        lbl = v[0]
        current = leaking * column.off(lbl) - column.keeper(lbl, keeping)
        if selected:
            current += strength * column.cell(column.rwl(t), lbl)
        return [-current / column.capacitance(cells, lbl)]

    def fallen(t, v, keeping):
        return v[0] - level
    fallen.terminal = True
    fallen.direction = -1

    share_ns = max(column.share_ns, start)
    bounds = sorted({start, stop} | {t for t in (share_ns, column.keeper_on_ns) if start <= t < stop})
    times, volts = [start], [column.vdd]
    for begin, end in zip(bounds[:-1], bounds[1:]):
        v = volts[-1]
        if selected and begin == share_ns:
            v -= column.share_charge / column.capacitance(cells, v)
            times.append(begin)
            volts.append(v)
        keeping = begin >= column.keeper_on_ns
        solution = solve_ivp(slope, (begin, end), [v], args=(keeping,), max_step=max_step,
                             rtol=1e-6, atol=1e-7, events=fallen if level is not None else None)
        if solution.status < 0:
            raise MeasureError(f"integration failed: {solution.message}")
        times.extend(solution.t[1:])
        volts.extend(solution.y[0][1:])
        if solution.status == 1:
            times.append(float(solution.t_events[0][0]))
            volts.append(level)
            break
    return np.array(times), np.array(volts)


def model_delay(column, cells, strength=1.0):
    time, lbl = discharge(column, cells, strength, level=column.vdd / 2)
    wordline = crossing(column.rwl_time, column.rwl_volts, column.vdd / 2, +1, what="wordline")
    return crossing(time, lbl, column.vdd / 2, -1, after=wordline, what="model LBL") - wordline


#-------------------------------------------------------------------------------
# Leakage floor
#-------------------------------------------------------------------------------
def hold_droop_pct(column, cells, evaluation_ns=EVALUATION_NS):
    start = column.edge_start()
    _, lbl = discharge(column, cells, selected=False, stop_ns=start + evaluation_ns)
    return 100.0 * (column.vdd - lbl.min()) / column.vdd


def leakage_margin(column, cells, strength=1.0):
    half = column.vdd / 2
    return strength * column.cell(column.vdd, half) / (cells * column.off(half))


#-------------------------------------------------------------------------------
# Minimum supply
#-------------------------------------------------------------------------------
def weakest_strength(column, cells, low=0.05, high=2.0):
    """Lowest cell current factor whose read reaches DROP_LEVEL before the keeper turns on."""
    level = DROP_LEVEL * column.vdd

    def slack(strength):
        time, lbl = discharge(column, cells, strength, stop_ns=column.keeper_on_ns, level=level,
                              max_step=SEARCH_STEP_NS)
        reached = lbl[-1] <= level + 1e-9
        return column.keeper_on_ns - time[-1] if reached else -1.0 - (lbl[-1] - level)

    if slack(high) < 0:
        return np.inf
    if slack(low) >= 0:
        return low
    return brentq(slack, low, high, xtol=1e-4)


def minimum_supply(supplies, thresholds, strengths):
    """Lowest supply at which each cell and every supply above it read.

    thresholds[k] is the weakest passing strength at supplies[k]; a cell of
    strength f reads where f >= threshold. The edge is interpolated between
    the last failing and the first passing supply.
    """
    order = np.argsort(supplies)
    supplies = np.asarray(supplies, dtype=float)[order]
    thresholds = np.asarray(thresholds, dtype=float)[order]
    result = np.full(len(strengths), np.nan)
    for k, strength in enumerate(strengths):
        passing = strength >= thresholds
        if not passing[-1]:
            continue
        first = len(passing) - np.argmin(passing[::-1]) if not passing.all() else 0
        if first == 0:
            result[k] = supplies[0]
            continue
        low, high = thresholds[first - 1], thresholds[first]
        share = 1.0 if not np.isfinite(low) else (low - strength) / (low - high)
        result[k] = supplies[first - 1] + share * (supplies[first] - supplies[first - 1])
    return result


def draw_normals(draws, seed):
    return np.random.default_rng(seed).standard_normal(draws)


def normal_thresholds(strengths, sigma):
    """Weakest passing strengths as the standard normal draw of a cell of relative sigma."""
    return (np.asarray(strengths, dtype=float) - 1.0) / sigma


def worst_supply(lowest, bottom, top):
    """Vmin of the worst draw, whether it is only the bottom of the sweep, and the draws failing everywhere.

    A draw that fails at every supply lies above the sweep, so the top supply
    stands in for it as a lower bound.
    """
    lowest = np.asarray(lowest, dtype=float)
    if lowest.size == 0:
        raise MeasureError("no draws")
    failing = int(np.isnan(lowest).sum())
    if failing:
        return float(top), False, failing
    vmin = float(lowest.max())
    return vmin, vmin <= bottom + 1e-9, 0


#-------------------------------------------------------------------------------
# Mismatch
#-------------------------------------------------------------------------------
def stack_spread(currents, least):
    """Mean (uA) and relative sigma of the read stack currents of one run."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or len(currents) < least:
        raise MeasureError(f"{currents.size} stack currents, not {least} or more")
    if not np.all(np.isfinite(currents)) or currents.min() <= 0:
        raise MeasureError("a stack current is not a finite positive number")
    mean = float(currents.mean())
    sigma = float(currents.std(ddof=1)) / mean
    if sigma < 1e-9:
        raise MeasureError(f"all {len(currents)} stacks carry {mean:g} uA, so no mismatch was drawn")
    return mean, sigma
