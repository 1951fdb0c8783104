"""The clock pin's source, in one place: every bench that makes the sensor's clock takes it from here
(run64, clk_bits), and the plain decks (clk_sweep.sp, vcms_kick.sp) write the same source in the same
form with .param lines, so that `signoff sim ... --at duty=0.45 --at freq=1.04meg` sets them.

The source is a trapezoid at the source node clks, CLK high = phi1, driven into the pin clk_in
through rclk (datasheet: 0.5 to 5 kOhm, edges 10 to 100 ns, duty and frequency below):

  period T = 1/freq    the source's period
  duty                 the source's high time over T, between its 50 % crossings
  tedge                each edge's 0 to 100 % time (linear)
  rclk                 the series resistance into the pin

It starts high, so that a bench's operating point is phi1 with C_I under reset. Cycle k (k >= 1)
rises at k T + tedge/2 and falls at k T + duty T + tedge/2 (50 % crossings); cycle 0 is the start's
phi1, whose fall begins at duty T. At 1 MHz, 50 % and 20 ns this is the clock that conv64, cal64,
clk_sweep and vcms_kick have always had.

Solver settings that rest on it (design review BR7): `pwl(edge_step)` writes the same waveform as a
PWL with a breakpoint every edge_step across each edge, so that ngspice steps finely while the pin
moves through the Schmitt input's thresholds and takes its largest step elsewhere; `pulse()` writes
it as ngspice's pulse, which has breakpoints at its four corners only.

The decks' form (DECK_PARAMS and DECK_SOURCE below, which tests/test_clock.py finds in each deck):
  .param rclk=1k tedge=20n duty=0.5 freq=1meg
  vclk clks 0 pulse({vdd} 0 {duty/freq} {tedge} {tedge} {(1-duty)/freq-tedge} {1/freq})
  rclk clks clk_in {rclk}
"""

import math
import os
import re
from dataclasses import dataclass

# The datasheet's clock range (the duty cycle and the frequency tolerance of design review BR4). The
# rows that the duty and the frequency bite take them at the frequency's top, where the phases are
# shortest: clk_sweep (runs, glitches, shortest phase) and clk_bits at 45 % and 55 %, vcms_kick (the
# vcm_s buffer's residue) at 45 %. The tolerance is +-4 %: at 55 % and 1.05 MHz (+-5 %) phi2 came out
# 399.85 ns at ss_cold with 5 kOhm and 100 ns edges, under clk_phase's 400 ns (phi2 loses some 29 ns to
# the two non-overlaps and the Schmitt input's thresholds); at 1.04 MHz the source's low time is
# 432.7 ns.
RCLK_RANGE = (500.0, 5e3)
TEDGE_RANGE = (10e-9, 100e-9)
DUTY_RANGE = (0.45, 0.55)
FREQ_NOMINAL = 1e6
FREQ_TOLERANCE = 0.04  # +-4 %
FREQ_RANGE = (FREQ_NOMINAL * (1 - FREQ_TOLERANCE), FREQ_NOMINAL * (1 + FREQ_TOLERANCE))

DECK_PARAMS = ".param rclk=1k tedge=20n duty=0.5 freq=1meg"
DECK_SOURCE = ("vclk clks 0 pulse({vdd} 0 {duty/freq} {tedge} {tedge} {(1-duty)/freq-tedge} {1/freq})\n"
               "rclk clks clk_in {rclk}")

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text, what="value"):
    """A SPICE number (1k, 20n, 1.05meg, 0.45) as a float; anything else is an error naming it."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*\s*", str(text).lower())
    if not match:
        raise ValueError(f"{what} = {text!r} is not a number")
    return float(match.group(1)) * _SUFFIX.get(match.group(2) or "", 1.0)


@dataclass(frozen=True)
class Clock:
    freq: float = FREQ_NOMINAL
    duty: float = 0.5
    tedge: float = 20e-9
    rclk: float = 1e3

    def __post_init__(self):
        for name in ("freq", "duty", "tedge", "rclk"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"clock: {name} = {value!r} must be a positive number")
        if not 0 < self.duty < 1:
            raise ValueError(f"clock: duty = {self.duty} must lie between 0 and 1")
        if self.tedge >= min(self.duty, 1 - self.duty) * self.period:
            raise ValueError(f"clock: tedge = {self.tedge:g} s does not fit in a phase of {min(self.duty, 1 - self.duty) * self.period:g} s")

    @property
    def period(self):
        return 1.0 / self.freq

    @property
    def high(self):
        """The source's high time (50 % to 50 %)."""
        return self.duty * self.period

    def rise(self, k):
        """50 % crossing of cycle k's rise (k >= 1)."""
        return k * self.period + self.tedge / 2

    def fall(self, k):
        """50 % crossing of cycle k's fall (k >= 0; cycle 0 is the start's phi1)."""
        return k * self.period + self.high + self.tedge / 2

    def corners(self, t_stop):
        """(time, level) corners of the trapezoid, level 1 = high, from 0 to t_stop."""
        points = [(0.0, 1)]
        k = 0
        while True:
            start = k * self.period + self.high  # the fall begins
            if start >= t_stop:
                break
            points += [(start, 1), (start + self.tedge, 0)]
            start = (k + 1) * self.period  # the rise begins
            if start >= t_stop:
                break
            points += [(start, 0), (start + self.tedge, 1)]
            k += 1
        return points

    def pulse(self, vdd):
        """The source as ngspice's pulse (breakpoints at its corners only)."""
        return (f"vclk clks 0 pulse({vdd} 0 {self.high:.12g} {self.tedge:.12g} {self.tedge:.12g} "
                f"{(1 - self.duty) * self.period - self.tedge:.12g} {self.period:.12g})\n"
                f"rclk clks clk_in {self.rclk:.12g}")

    def pwl_points(self, t_stop, edge_step):
        """(time, level) of the same waveform with a point every edge_step (or closer) across each edge."""
        if not (edge_step > 0):
            raise ValueError(f"clock: edge_step = {edge_step!r} must be a positive time")
        out = []
        corners = self.corners(t_stop)
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            out.append((t0, v0))
            if v0 != v1:  # an edge: split it
                n = max(1, math.ceil((t1 - t0) / edge_step - 1e-9))
                out += [(t0 + (t1 - t0) * i / n, v0 + (v1 - v0) * i / n) for i in range(1, n)]
        out.append(corners[-1])
        if out[-1][0] < t_stop:
            out.append((t_stop, out[-1][1]))
        return out

    def pwl(self, vdd, t_stop, edge_step):
        """The source as a PWL with breakpoints every edge_step across each edge: ngspice cuts its step
        at each breakpoint (to a tenth of the distance to the next), so the step stays under about
        edge_step/2 while the pin moves, whatever the rest of the circuit lets it take."""
        pairs = [f"{t:.12g} {v * vdd:.6g}" for t, v in self.pwl_points(t_stop, edge_step)]
        lines = ["vclk clks 0 pwl(" + " ".join(pairs[:8])]
        lines += ["+ " + " ".join(pairs[i:i + 8]) for i in range(8, len(pairs), 8)]
        lines[-1] += ")"
        return "\n".join(lines) + f"\nrclk clks clk_in {self.rclk:.12g}"


def from_env(env=None, **defaults):
    """The clock that signoff's --at sets for a command bench (SIGNOFF_RCLK, SIGNOFF_TEDGE,
    SIGNOFF_DUTY, SIGNOFF_FREQ), the nominal one where a variable is not set."""
    env = os.environ if env is None else env
    values = dict(freq=FREQ_NOMINAL, duty=0.5, tedge=20e-9, rclk=1e3) | defaults
    for name in values:
        text = env.get(f"SIGNOFF_{name.upper()}")
        if text not in (None, ""):
            values[name] = spice_number(text, f"SIGNOFF_{name.upper()}")
    return Clock(**values)


@dataclass(frozen=True)
class Solver:
    """Transient settings of a run that holds lt_phases and lt_comp (design review BR7):
    tmax      ngspice's largest time step
    edge_step None: the clock as a pulse (breakpoints at its corners); a time: the clock as a PWL with
              a breakpoint every edge_step across each edge (Clock.pwl)
    chgtol    ngspice's charge tolerance, None for signoff's (ngspice's default, 1e-14 C)
    reltol    None for signoff's ([spice] options)"""
    tmax: float = 20e-9
    edge_step: float = None
    chgtol: float = None
    reltol: float = None

    def source(self, clock, vdd, t_stop):
        """The clock's source lines for these settings."""
        return clock.pulse(vdd) if self.edge_step is None else clock.pwl(vdd, t_stop, self.edge_step)

    def options(self):
        """The .control option line for these settings ('' where signoff's hold)."""
        words = [f"{name}={value:g}" for name, value in (("chgtol", self.chgtol), ("reltol", self.reltol)) if value is not None]
        return ("option " + " ".join(words)) if words else ""


# The settings before design review BR7 (conv64 at ff_hot with 3.3 kOhm and 80 ns edges miscounted).
TODAY = Solver(tmax=20e-9)
# The reference of bench clk_bits: a 1 ns largest step and reltol 1e-5 (design review BR7).
REFERENCE = Solver(tmax=1e-9, reltol=1e-5)
# The settings of the 64-cycle runs and of clk_bits' first run (design review BR7): the clock as a
# PWL with a breakpoint every 2 ns across each edge, so that no step while the pin moves through the
# Schmitt input's thresholds exceeds about 1 ns (the reference's largest step), and a 20 ns largest
# step elsewhere; reltol and chgtol stay signoff's.
CHOSEN = Solver(tmax=20e-9, edge_step=2e-9)
