# ============================================================================
# hold.py    hold model of one critail row
# ============================================================================
"""Hold operating point of a row from its block currents.

In hold each row's virtual ground VG rises until what its cells send into
it is carried away again:

    n1 I1(VG) + n0 I0(VG) = I_MG(HS, VG) + I_jVG(VG)

I1 and I0 are the channel currents that a cell storing 1 or 0 sends into
VG, I_MG the tail's channel current and I_jVG the junction leakage of the
row's VG diffusions (the cells' and the tail's drain) to the substrate. All
of them are physical: the block runs take gmin's share out of every
junction. The row's supply current is what its cells draw from vdda and
the bitlines at that VG; per bit the column periphery adds its own share.
Before the
balance is reached VG charges its capacitance C(VG) with the difference, so
the time to reach a voltage v is

    t(v) = integral from 0 to v of C(u) / (I_in(u) - I_out(u)) du.

A code retains when VG, rising from 0, balances below the lowest VG at which
a cell of either state stops being bistable; otherwise the row is lost.
"""
import math

import numpy as np

CODES = 16
TOP_CODE = 15
MARGIN_CODES = 2
CELLS = 16
ROWS = 16
# the checkerboard: half the cells of every row in each state
ONES = CELLS // 2
ZEROS = CELLS - ONES
# the settling time is the time to this share of the settled VG
SETTLED_SHARE = 0.95


class HoldModel:
    """Hold of the array at one corner, from the block runs of model/blocks.py."""

    def __init__(self, name, vdd, hs, cells, tail, periphery, capacitance, snm):
        self.name = name
        self.vdd = vdd
        self.hs = np.asarray(hs)
        if len(self.hs) != CODES or len(tail["channel"]) != CODES:
            raise ValueError("the generator and the tail need one HS for every code")
        self.vg = np.asarray(cells["vg"])
        if not np.allclose(self.vg, tail["vg"]):
            raise ValueError("the cell and tail runs must share their VG points")
        self.cell = {state: cells[state] for state in (1, 0)}
        self.tail = tail
        self.periphery = periphery
        self.cap_vg, self.cap = capacitance
        # the fits for the trim and its window carry no SNM curve
        self.snm_curve = snm
        held = self.cell[1]["held"] & self.cell[0]["held"]
        if not held[0]:
            raise ValueError(f"{name}: a cell does not hold its state with VG at 0")
        # the row is lost once VG passes the first point where a state is gone
        self.vg_lost = self.vg[np.argmin(held)] if not held.all() else self.vg[-1]
        # the row is easiest to hold where its cells send the least into VG
        # beside their own junctions; the tail must carry that much at the edge
        below = self.vg <= self.vg_lost
        sent = (ONES * (self.cell[1]["into_vg"] - self.cell[1]["junction_vg"])
                + ZEROS * (self.cell[0]["into_vg"] - self.cell[0]["junction_vg"]))
        self.vg_edge = self.vg[below][np.argmin(sent[below])]

    # ------------------------------------------------------------ currents
    def _at(self, values, vg):
        return np.interp(vg, self.vg, values)

    def current_in(self, vg):
        """I1 and I0 summed over the row's cells (A)."""
        return (ONES * self._at(self.cell[1]["into_vg"], vg)
                + ZEROS * self._at(self.cell[0]["into_vg"], vg))

    def current_out(self, code, vg):
        """I_MG plus I_jVG (A)."""
        junction = (ONES * self._at(self.cell[1]["junction_vg"], vg)
                    + ZEROS * self._at(self.cell[0]["junction_vg"], vg)
                    + self._at(self.tail["junction"][code], vg))
        return self._at(self.tail["channel"][code], vg) + junction

    def net(self, code, vg):
        return self.current_in(vg) - self.current_out(code, vg)

    def capacitance(self, vg):
        """C(VG) of one row (F)."""
        return (ONES * np.interp(vg, self.cap_vg, self.cap[1])
                + ZEROS * np.interp(vg, self.cap_vg, self.cap[0])
                + np.interp(vg, self.cap_vg, self.cap["tail"]))

    # ------------------------------------------------------------ operating point
    def settled_vg(self, code):
        """VG where the row first balances on its way up from 0, or None when it passes vg_lost.

        Near vg_lost a cell's own crossover current can lift what it sends
        into VG again, so the balance is the first root, not any root.
        """
        grid = self.vg[self.vg <= self.vg_lost]
        net = self.net(code, grid)
        if net[0] <= 0:
            return 0.0
        if np.all(net > 0):
            return None
        first = int(np.argmax(net <= 0))
        low, high = grid[first - 1], grid[first]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.net(code, middle) > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def retains(self, code, hold_s=math.inf):
        """True when the row still holds its data after HOLD_S seconds at CODE."""
        if self.settled_vg(code) is not None:
            return True
        return hold_s < self.time_to(code, self.vg_lost)

    def leakage_per_bit(self, code):
        """Supply current per bit in hold (A), or None when the code loses the data."""
        vg = self.settled_vg(code)
        if vg is None:
            return None
        row = (ONES * self._at(self.cell[1]["supply"], vg)
               + ZEROS * self._at(self.cell[0]["supply"], vg))
        return (ROWS * row + CELLS * self.periphery) / (ROWS * CELLS)

    def snm(self, code):
        """Nominal hold SNM (V) at the settled VG, or None when the code loses the data."""
        if self.snm_curve is None:
            raise ValueError(f"{self.name}: the model was fitted without its SNM curve")
        vg = self.settled_vg(code)
        if vg is None:
            return None
        supplies, margins = self.snm_curve
        return float(np.interp(self.vdd - vg, supplies, margins))

    # ------------------------------------------------------------ time
    def time_to(self, code, vg, points=4000):
        """Seconds from hold entry (VG at 0) until VG reaches VG; inf if it never does."""
        if vg <= 0:
            return 0.0
        grid = np.linspace(0.0, vg, points)
        net = self.net(code, grid)
        if np.any(net <= 0):
            return math.inf
        integrand = self.capacitance(grid) / net
        return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid)))

    def settling_s(self, code):
        """Time from hold entry to SETTLED_SHARE of the settled VG (s)."""
        vg = self.settled_vg(code)
        if vg is None:
            return None
        return self.time_to(code, SETTLED_SHARE * vg)

    def vg_after(self, code, seconds, points=400):
        """VG (V) at SECONDS after hold entry, from t(v) inverted."""
        end = self.settled_vg(code)
        top = self.vg_lost if end is None else 0.999 * end
        levels = np.linspace(0.0, top, points)
        times = np.array([self.time_to(code, level, 400) for level in levels])
        if seconds >= times[-1]:
            return top
        return float(np.interp(seconds, times, levels))

    # ------------------------------------------------------------ trim
    def lowest_retaining(self):
        """Lowest code reached stepping down from 15 before the first that fails."""
        lowest = None
        for code in range(TOP_CODE, -1, -1):
            if not self.retains(code):
                break
            lowest = code
        return lowest

    def trimmed_code(self):
        lowest = self.lowest_retaining()
        return None if lowest is None else min(lowest + MARGIN_CODES, TOP_CODE)


def edge_hs(model, tail_edge):
    """HS (V) below which the row passes vg_lost: the retention edge.

    TAIL_EDGE is (hs, channel, junction) of the tail with VG held at the
    model's vg_edge (model/blocks.py tail_at).
    """
    hs, channel, junction = (np.asarray(a) for a in tail_edge)
    vg = model.vg_edge
    cells_in = model.current_in(vg)
    cells_junction = (ONES * model._at(model.cell[1]["junction_vg"], vg)
                      + ZEROS * model._at(model.cell[0]["junction_vg"], vg))
    carried = channel + junction + cells_junction
    if carried[0] >= cells_in:
        return 0.0
    if carried[-1] < cells_in:
        return None
    # the tail's current rises monotonically with HS: interpolate in its log
    above = int(np.argmax(carried >= cells_in))
    low, high = carried[above - 1], carried[above]
    share = (math.log(cells_in) - math.log(low)) / (math.log(high) - math.log(low))
    return float(hs[above - 1] + share * (hs[above] - hs[above - 1]))
