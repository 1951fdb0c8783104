"""clk_sweep's post script: reads the table that benches/clk_sweep.sp wrote in $SIGNOFF_DIR and
prints whether lt_phases made clean phases from the clock pin's edge (design review FC4).

  python3 benches/clk_sweep.py            (signoff runs it after each run of the deck)
  python3 benches/clk_sweep.py TABLE VDD  (by hand, on a table that the deck wrote)

Cycle k is the source clock's period [k T, (k + 1) T): its phi1 follows the rise at k T, its phi2
the fall at k T + H. T and H (the source's period and high time, 50 % to 50 %) are read from the
source node clks itself, so the deck's freq and duty need no copy here (benches/clock.py). Everything
is counted inside these windows, so a glitch cannot shift the count of the cycles after it. Figures:
  bad_runs           runs (of RUNS below) without one reset of 100 ns or more in their first cycle and
                     in the next run's, any reset in their other cycles, a number of phi2 pulses between their reset and the next other
                     than their length, or a cycle whose enables break lt_phases' truth table
  glitches           on-pulses under 100 ns of a phase or a switch (X high, Xb low), runts (a quarter
                     of vdd crossed, half not), and overlaps of t1 with t2, v1 with v0, a1 with a2, from
                     the first CLK fall on (before it, the simulator's start settles the latches)
  min_phase_ns       shortest phi1 or phi2
  nonoverlap_min_ns, nonoverlap_max_ns   phiX's fall to the other phase's early enable tY's rise
  early_min_ns, early_max_ns             tX's fall (phiXe) to phiX's fall
  p1d_min_ns         phi1's rise to rs's rise in the reset cycles (P1D, past the comparator's decision)
A table that is missing, short or garbled, or sources that do not follow RUNS, end the script with
an error and a non-zero exit: never a figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lt_bench as lb  # noqa: E402

PERIOD = 1e-6  # the nominal period; measure() reads the run's own from clks
# (first cycle, length, cal) of each run, as the deck's sources make them; the reset of cycle 15 ends run 4.
RUNS = ((1, 2, 1), (3, 5, 0), (8, 3, 1), (11, 4, 0))
LAST_RESET = 15
SHORTEST = 100e-9  # a legitimate phase or enable lasts about 400 ns or more
ENABLES = ("t1", "t1b", "t2", "t2b", "v1", "v1b", "v0", "v0b", "a1", "a1b", "a2", "a2b", "rs", "rsb")
NAMES = ["time", "v(clks)", "v(clk_in)", "v(phi1)", "v(phi2)", "v(bs)", "v(cal)", "v(rst_int)"] + [f"v(xafe.{e})" for e in ENABLES]


def pulses(t, v, level):
    """(rise, fall) pairs of v above level; a pulse still high at the end has fall = inf."""
    rises, falls = lb.crossings(t, v, level), lb.crossings(t, v, level, rising=False)
    if v[0] > level:
        rises = np.concatenate(([t[0]], rises))
    out = []
    for r in rises:
        later = falls[falls > r]
        out.append((r, later[0] if len(later) else np.inf))
    return out


def runts(t, v, vdd):
    """Excursions that cross a quarter of vdd from a rail and turn back before half of vdd (an excursion
    that the end of the run cuts is not one)."""
    count = 0
    for lo, hi, up in ((vdd / 4, vdd / 2, True), (3 * vdd / 4, vdd / 2, False)):
        above = v > lo if up else v < lo
        edges = np.nonzero(above[1:] & ~above[:-1])[0]
        ends = np.nonzero(~above[1:] & above[:-1])[0]
        for e in edges:
            later = ends[ends > e]
            if not len(later):
                continue  # an edge cut by the end of the run is no runt
            seg = v[e:later[0] + 2]
            if (up and seg.max() < hi) or (not up and seg.min() > hi):
                count += 1
    return count


def source_clock(t, clks, vdd):
    """The source's period T and high time H (50 % crossings), from its rises and falls; a source
    that is not one steady square wave is an error."""
    rises, falls = lb.crossings(t, clks, vdd / 2), lb.crossings(t, clks, vdd / 2, rising=False)
    if len(rises) < 3 or len(falls) < 3:
        raise lb.BenchError(f"the source clock clks has {len(rises)} rises and {len(falls)} falls: no clock to read")
    periods = np.diff(rises)
    period = float(np.median(periods))
    highs = np.array([f - r for r in rises for f in falls[falls > r][:1]])
    high = float(np.median(highs))
    if np.ptp(periods) > 1e-3 * period or np.ptp(highs) > 1e-3 * period or not 0 < high < period:
        raise lb.BenchError(f"the source clock is not steady: periods {periods.min()*1e9:.2f} to {periods.max()*1e9:.2f} ns, "
                            f"high {highs.min()*1e9:.2f} to {highs.max()*1e9:.2f} ns")
    # cycle k rises at k T (+ tedge/2): the first rise is cycle 1's
    if abs(rises[0] - period) > 0.2 * period:
        raise lb.BenchError(f"the source clock's first rise is at {rises[0]*1e6:.3f} us, where cycle 1 rises one period ({period*1e6:.3f} us) in")
    return period, high


def measure(table, vdd):
    t = table["time"]
    half = vdd / 2
    period, high = source_clock(t, table["v(clks)"], vdd)
    if t[-1] < (LAST_RESET + 0.3) * period:
        raise lb.BenchError(f"the transient ends at {t[-1]*1e6:.3f} us, before the reset of cycle {LAST_RESET} that closes the last run")
    sig = {e: table[f"v(xafe.{e})"] for e in ENABLES} | {"phi1": table["v(phi1)"], "phi2": table["v(phi2)"]}
    # The sources must follow RUNS: rst_int high at the rise of each run's first cycle, low elsewhere; cal as the run's.
    starts = {first for first, _, _ in RUNS} | {LAST_RESET}
    for k in range(1, LAST_RESET + 1):
        rst = lb.at(t, table["v(rst_int)"], k * period) > half
        if rst != (k in starts):
            raise lb.BenchError(f"rst_int is {'high' if rst else 'low'} at the rise of cycle {k}: the deck's sources do not follow the runs {RUNS}")
    for first, length, cal in RUNS:
        got = lb.at(t, table["v(cal)"], first * period) > half
        if got != bool(cal):
            raise lb.BenchError(f"cal is {int(got)} at the rise of cycle {first}, where run {RUNS.index((first, length, cal)) + 1} has cal = {cal}")

    # Glitches are counted from the first CLK fall on: before it is the operating point's phase 1 (cycle 0),
    # where the latches released from their start values settle; that is the simulator's start, not a clock edge.
    first_fall = np.searchsorted(t, high)
    tg, sg = t[first_fall:], {name: v[first_fall:] for name, v in sig.items()}
    glitches = 0
    for name, v in sg.items():
        # A switch is on while X is high or Xb is low: an on-pulse under 100 ns is a glitch. Short off-gaps are
        # by design (v1 and v0 wait for P1D in phi1 after B2 has ended), so they are not counted.
        on = vdd - v if name.endswith("b") else v
        glitches += sum(1 for r, f in pulses(tg, on, half) if f - r < SHORTEST and r > tg[0])  # one cut by the window is no glitch
        glitches += runts(tg, v, vdd)
    for a, b in (("t1", "t2"), ("v1", "v0"), ("a1", "a2")):
        both = (sg[a] > half) & (sg[b] > half)
        glitches += int(np.sum(both[1:] & ~both[:-1])) + int(both[0])

    p1, p2, rs = (pulses(t, sig[n], half) for n in ("phi1", "phi2", "rs"))
    def within(events, k, phase):
        lo = k * period + (0 if phase == 1 else high)
        return [e for e in events if lo <= e[0] < lo + (high if phase == 1 else period - high)]

    bad = 0
    for first, length, cal in RUNS:
        problems = []
        for k in range(first, first + length + 1):
            resets = within(rs, k, 1) + within(rs, k, 2)
            if k in (first, first + length):
                if len(resets) != 1 or resets[0][1] - resets[0][0] < SHORTEST:
                    problems.append(f"cycle {k} has {len(resets)} resets where one of at least {SHORTEST*1e9:.0f} ns is due")
            elif resets:
                problems.append(f"{len(resets)} resets in cycle {k}, in mid-run")
        start = within(rs, first, 1)
        end = within(rs, first + length, 1)
        if len(start) == 1 and len(end) == 1:
            count = sum(1 for r, _ in p2 if start[0][0] < r < end[0][0])
            if count != length:
                problems.append(f"{count} phi2 pulses between its resets")
        for k in range(first, first + length):
            one, two = within(p1, k, 1), within(p2, k, 2)
            if len(one) != 1 or len(two) != 1:
                problems.append(f"cycle {k} has {len(one)} phi1 and {len(two)} phi2 pulses")
                continue
            if not (np.isfinite(one[0][1]) and np.isfinite(two[0][1])):
                problems.append(f"cycle {k}'s phases do not end")
                continue
            mid1, mid2 = (one[0][0] + one[0][1]) / 2, (two[0][0] + two[0][1]) / 2
            bit = lb.at(t, table["v(bs)"], mid1) > half
            if (lb.at(t, table["v(bs)"], mid2) > half) != bit:
                problems.append(f"bs moved within cycle {k}")
            k_gate = cal and not bit
            want = {mid1: {"v1": bit, "v0": not bit, "a1": not cal, "a2": bool(cal)},
                    mid2: {"v1": k_gate, "v0": not k_gate, "a1": (not cal) and bit, "a2": bool(cal) or not bit}}
            for when, table_row in want.items():
                for name, level in table_row.items():
                    on = lb.at(t, sig[name], when) > half
                    off_b = lb.at(t, sig[name + "b"], when) < half
                    if on != bool(level) or off_b != bool(level):
                        problems.append(f"cycle {k}: {name} = {int(on)}, {name}b = {int(not off_b)} in phi{1 if when == mid1 else 2}, where the truth table gives {int(bool(level))} (cal {cal}, bs {int(bit)})")
        if problems:
            bad += 1
            print(f"clk_sweep: run of cycles {first}-{first + length - 1} (cal {cal}): " + "; ".join(problems[:4]), file=sys.stderr)

    # Timing, over the cycles of the runs (the operating point's cycle 0 left out).
    t1r, t1f = (lb.crossings(t, sig["t1"], half, r) for r in (True, False))
    t2r, t2f = (lb.crossings(t, sig["t2"], half, r) for r in (True, False))
    widths, gaps, early, p1d = [], [], [], []
    for k in range(1, LAST_RESET):
        for phase, events, own_f, other_r in ((1, p1, t1f, t2r), (2, p2, t2f, t1r)):
            got = within(events, k, phase)
            if len(got) != 1 or not np.isfinite(got[0][1]):
                continue
            rise, fall = got[0]
            widths.append(fall - rise)
            nxt, prev = other_r[other_r > fall], own_f[own_f < fall]
            if len(nxt):
                gaps.append(nxt[0] - fall)
            if len(prev):
                early.append(fall - prev[-1])
        if k in {first for first, _, _ in RUNS}:
            one, res = within(p1, k, 1), within(rs, k, 1)
            if len(one) == 1 and len(res) == 1:
                p1d.append(res[0][0] - one[0][0])
    if not widths or not gaps or not early or not p1d:
        raise lb.BenchError("no complete phase to time in the run: the phases are missing or broken")
    return dict(bad_runs=bad, glitches=glitches, min_phase_ns=min(widths) * 1e9,
                nonoverlap_min_ns=min(gaps) * 1e9, nonoverlap_max_ns=max(gaps) * 1e9,
                early_min_ns=min(early) * 1e9, early_max_ns=max(early) * 1e9, p1d_min_ns=min(p1d) * 1e9)


def main():
    try:
        if len(sys.argv) == 3:
            path, vdd = Path(sys.argv[1]), float(sys.argv[2])
        elif len(sys.argv) == 1:
            for key in ("SIGNOFF_DIR", "SIGNOFF_VDD"):
                if not os.environ.get(key):
                    raise lb.BenchError(f"{key} is not set: run this through signoff, or give TABLE and VDD")
            path, vdd = Path(os.environ["SIGNOFF_DIR"]) / "clk_sweep.txt", float(os.environ["SIGNOFF_VDD"])
        else:
            raise lb.BenchError("give no argument (under signoff) or TABLE VDD")
        got = measure(lb.read_table(path, NAMES), vdd)
    except (lb.BenchError, ValueError) as error:
        lb.fail("clk_sweep", str(error))
    for name, value in got.items():
        lb.figure(name, value)


if __name__ == "__main__":
    main()
