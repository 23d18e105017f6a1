# ============================================================================
# stimulus.py    pin waveforms for the macro benches
# ============================================================================
"""Cycle lists turned into PWL sources behind a source resistance."""
from dataclasses import dataclass

PERIOD_NS = 20.0
EDGE_NS = 0.15
# inputs change this long after the rising edge, well inside the high half
SETUP_DELAY_NS = 1.0
SOURCE_OHMS = 1000
DOUT_LOAD_FF = 10
WIDTH = 16
ADDRESS_BITS = 4
CODE_BITS = 4


@dataclass
class Cycle:
    """One clock cycle: 'write', 'read' or 'idle', with its row and data."""
    kind: str
    row: int = 0
    word: int = 0


class Waveform:
    """A logic level against time, written as a PWL with finite edges."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time_ns, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time_ns < last_time + EDGE_NS:
            raise ValueError(f"edge at {time_ns} ns overlaps the one before")
        self.points.append((time_ns, last_level))
        self.points.append((time_ns + EDGE_NS, level))

    def pwl(self, vdd, ramp_ns=None, scale=1.0):
        """PWL text; with RAMP_NS the level rises from 0 with the supplies."""
        points = list(self.points)
        if ramp_ns:
            if len(points) > 1 and points[1][0] <= ramp_ns:
                raise ValueError("a pin moves while the supplies ramp up")
            points[0] = (ramp_ns, points[0][1])
            points.insert(0, (0.0, 0))
        return " ".join(f"{time:.15g}n {level * vdd * scale:.6g}" for time, level in points)


class Schedule:
    """The macro's input pins over a run of cycles, starting with clk high."""

    def __init__(self, hold=0, code=15, start=None):
        start = start or Cycle("idle")
        self.pins = {"clk": Waveform(1), "hold": Waveform(hold), "we": Waveform(0),
                     "re": Waveform(0)}
        for bit in range(ADDRESS_BITS):
            self.pins[f"a{bit}"] = Waveform((start.row >> bit) & 1)
        for bit in range(WIDTH):
            self.pins[f"din{bit}"] = Waveform((start.word >> bit) & 1)
        for bit in range(CODE_BITS):
            self.pins[f"code{bit}"] = Waveform((code >> bit) & 1)
        self.time_ns = 0.0
        self.reads = []

    def wait(self, time_ns):
        """Keep the clock stopped high for TIME_NS."""
        self.time_ns += time_ns

    def set_hold(self, level):
        """Change hold while clk is high, as the pin rules require."""
        self.pins["hold"].set(self.time_ns + SETUP_DELAY_NS, level)

    def cycle(self, cycle):
        """One cycle from a rising edge: inputs settle, clk falls, clk rises."""
        start = self.time_ns
        change = start + SETUP_DELAY_NS
        self.pins["we"].set(change, int(cycle.kind == "write"))
        self.pins["re"].set(change, int(cycle.kind == "read"))
        if cycle.kind in ("write", "read"):
            for bit in range(ADDRESS_BITS):
                self.pins[f"a{bit}"].set(change, (cycle.row >> bit) & 1)
        if cycle.kind == "write":
            for bit in range(WIDTH):
                self.pins[f"din{bit}"].set(change, (cycle.word >> bit) & 1)
        self.pins["clk"].set(start + PERIOD_NS / 2, 0)
        self.pins["clk"].set(start + PERIOD_NS, 1)
        if cycle.kind == "read":
            # dout is sampled just before the latch closes at the rising edge
            self.reads.append((cycle.row, start + PERIOD_NS - 0.5))
        self.time_ns = start + PERIOD_NS

    def sources(self, vdd, ramp_ns=None):
        """SPICE lines: every pin driven through the source resistance.

        The drivers are Norton sources, a PWL current into the pin with the
        source resistance to ground, because a voltage source's branch current
        must converge to abstol, and at the 1e-18 A of the hold runs the
        current into a gate never did ('timestep too small' on vre#branch).
        """
        lines = []
        for name, wave in self.pins.items():
            lines.append(f"i{name} 0 {name} pwl({wave.pwl(vdd, ramp_ns, 1 / SOURCE_OHMS)})")
            lines.append(f"r{name} {name} 0 {SOURCE_OHMS}")
        return lines


def dut_lines(instance="xdut"):
    """The macro instance, its supplies and the dout loads."""
    din = " ".join(f"din{bit}" for bit in range(WIDTH))
    dout = " ".join(f"dout{bit}" for bit in range(WIDTH))
    lines = [f"{instance} clk a0 a1 a2 a3 we re {din} {dout} hold code0 code1 code2 code3 "
             "vdda vdd 0 critail",
             "vvdda vdda 0 {vdd}", "vvdd vdd 0 {vdd}"]
    lines += [f"cdout{bit} dout{bit} 0 {DOUT_LOAD_FF}f" for bit in range(WIDTH)]
    return lines


def cell_node(row, column, node, instance="xdut", flat=False):
    """Hierarchical name of a cell's storage node Q or QB.

    FLAT names it as in a drawn column, whose extraction is one flat
    subcircuit with the cells' nets named xbitROW_NODE.
    """
    return f"{instance}.xarr.xcol{column}.xbit{row}{'_' if flat else '.'}{node}"
