"""The front end's terms that the model takes, read one way for every bench that extracts them:
run64 (conv64, cal64) and model_extract (model_cal, model_temp). Each bench puts these pieces in
its own deck, so that they run in its own ngspice session on its own mismatch draw (kit notes,
ngspice), and reads them back with the functions below.

  Q_inj       the top plates' net injection per transfer. lt_phases clocked from the clock pin
              (CLOCK_PERIOD, 1 us), lt_comp powered and deciding on vint, C_I reset once, and
              vbe1 and vbe2 held on ground by two switches (HOLD_BOTTOM) so that no bottom plate
              moves whatever the bits: each transfer with C_I held then changes x = vint - vcm
              only by the offsets and Q_inj. injection_steps() picks x before and after each
              held transfer (the first transfer after the reset left out: the OTA is still
              settling the reset switch's own charge as it starts), injection() solves the
              transfer equation (model.charge_balance.conserve, the model's one equation) for
              Q_inj with the part's extracted ratios, C_p, A0 and offsets.
  comparator  its offset by bisection (COMPARATOR_PROBE, comparator_search): a second lt_comp
              whose inp is vcm_s and whose inn is vcm_s + vcin, on its own supply (off until the
              search, so that it costs the operating points nothing), clocked once per decision;
              CMP_STEPS decisions halve a +-CMP_SPAN window to its resolution (cmp_resolution).
              Under mismatch this instance draws its own offset, not that of the instance in the
              loop; the offset only moves where the residue lies, not the estimate from count and
              residue (architecture, letherm_afe's notes).
  capacitors  C_V, C_A, C_I and C_p of the extracted integ_core at the corner's capacitor corner
              (layout/parasitics.py's reading).
  gbw         A0 and the unity-gain frequency from an ac table of the OTA's gain.
"""

import re
import sys
from pathlib import Path

import numpy as np

import lt_bench as lb

sys.path.insert(0, str(lb.ROOT))
sys.path.insert(0, str(lb.ROOT / "layout"))
from model import charge_balance as cb  # noqa: E402
import parasitics  # noqa: E402

CLOCK_PERIOD = 1e-6  # s, the clock pin's period in every run that reads Q_inj (converter.T_PHASE's clock)
K_INJ = 2  # held transfers averaged for Q_inj in each run (sigma of one at reltol 1e-4: 9 uV on C_V)

# Two switches that hold vbe1 and vbe2 on ground while the node xon is high (1 Ohm against Q1's
# 1 uA: 1 uV), open otherwise (1e12 Ohm, under 1 pA against Q1's 1 uA).
HOLD_BOTTOM = """vxon xon 0 dc 0
sx1 vbe1 0 xon 0 lt_xsw
sx2 vbe2 0 xon 0 lt_xsw
.model lt_xsw sw vt=0.5 vh=0.1 ron=1 roff=1e12
"""

# The comparator's offset: inn - inp at which its bit flips, by a successive approximation of
# CMP_STEPS decisions within +-CMP_SPAN, in one transient: 40 mV / 2^11 = 19.5 uV, the flip within
# +-9.8 uV of the printed middle. Decision k at the rise of vck at CMP_T0 + k CMP_PERIOD; while vck
# is still high and the latch holds the bit, a window of CMP_WINDOW moves acc (inn - inp) by
# +-CMP_SPAN / 2^(k+1), up for a high bit, as the bisection moves its middle; after the last window
# acc holds the middle of the last interval. vck is low (the latch reset) for half of each period.
CMP_SPAN = 0.02  # V
CMP_STEPS = 11
CMP_T0 = 5e-9  # s, the first rise of vck
CMP_PERIOD = 40e-9  # s: 20 ns high, where the latch regenerates within a few ns at 10 uV of overdrive
CMP_WINDOW = (8e-9, 18e-9)  # s after each rise: acc moves here
CMP_C = 1e-9  # F, acc's capacitor (the B source's current is C dV / dt)
EDGE = 0.1e-9  # s, the window's edges


def cmp_end():
    """The end of the search's last window (s): the transient that holds the search must run past it."""
    return CMP_T0 + (CMP_STEPS - 1) * CMP_PERIOD + CMP_WINDOW[1]


def cmp_resolution():
    """The width of the search's last interval (V): the flip lies within it, the printed middle
    within half of it."""
    return 2 * CMP_SPAN / 2.0 ** CMP_STEPS


def comparator_probe(vdd):
    """The deck's lines for the comparator's offset: a second lt_comp, inp = vcm_s and inn = vcm_s
    + v(acc), on its own supply vddc (0 V but in the transient that holds the search), clocked by
    vck; acc is charged by a B source through the windows (see CMP_STEPS)."""
    ck, w = [(0.0, 0.0)], [(0.0, 0.0)]
    for k in range(CMP_STEPS):
        rise = CMP_T0 + k * CMP_PERIOD
        ck += [(rise, 0.0), (rise + 1e-9, vdd), (rise + CMP_PERIOD / 2, vdd), (rise + CMP_PERIOD / 2 + 1e-9, 0.0)]
        a, b = rise + CMP_WINDOW[0], rise + CMP_WINDOW[1]
        height = CMP_C * CMP_SPAN / 2.0 ** (k + 1) / (b - a - EDGE)  # A: the trapezoid's area is C * step
        w += [(a, 0.0), (a + EDGE, height), (b - EDGE, height), (b, 0.0)]

    def pwl(points):
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)

    return "\n".join([
        "* the comparator's offset (afe_terms): a second lt_comp, inp = vcm_s, inn = vcm_s + v(acc), on vddc,",
        "* a successive approximation in one transient: acc moves after each decision by +-span/2^(k+1)",
        "ecin cin vcm_s acc 0 1",
        f"cacc acc 0 {CMP_C:g}",
        "racc acc 0 1e12",
        f"bacc 0 acc i = (v(cq) > {vdd / 2:g} ? 1 : -1) * v(wacc)",
        f"vwacc wacc 0 pwl({pwl(w)})",
        f"vck ck 0 pwl({pwl(ck)})",
        "vddc vddc 0 dc 0",
        "xcq vddc 0 vcm_s cin ck cq lt_comp",
    ]) + "\n"


def comparator_result(tag):
    """ngspice control lines after the transient that held the search: acc at its end, echoed as
    'cmp_os_{tag}_value: V'."""
    return "\n".join(["let cmp_os = v(acc)[length(v(acc)) - 1]", f"echo cmp_os_{tag}_value: $&cmp_os"])


def read_comparator(log, tag):
    """The offset that the search left under tag; an offset at the window's edge means the flip
    lies outside it, which is an error."""
    value = lb.read_values(log, [f"cmp_os_{tag}"])[f"cmp_os_{tag}"]
    if abs(value) > CMP_SPAN - cmp_resolution():
        raise lb.BenchError(f"the comparator's offset search ended at its limit ({value*1e3:.3f} mV at {tag}): "
                            f"the offset lies outside +-{CMP_SPAN*1e3:g} mV")
    return value


# x is read in phi1, READ_AFTER after each phi2 fall: past the settling of t2's opening (the loop's
# tau is some 8 ns) and 100 ns before the next clock fall. 1 ns before phi2's rise, where these runs
# read it first, x is already moving by 1 to 20 mV as t1 opens and t2 closes (build/m_dev, tt at
# -40, 25 and 85 C), so a reading there depended on where the time steps fell.
READ_AFTER = 0.4e-6


def injection_steps(table, vdd, k=K_INJ, ref="v(vcm)", rs="v(xafe.rs)"):
    """The (x, x_next) pairs of k held transfers, x = vint - ref, from an injection run: after
    the end of the last reset of C_I (rs falling), x READ_AFTER after each phi2 fall, one cycle
    apart, so that each pair spans one whole cycle (t1 opening, t2 closing, the transfer, t2
    opening, t1 closing); the first transfer after the reset is left out (the OTA is still settling
    the reset switch's own charge as it starts). The bottom plates must be on ground (v(vbe1),
    v(vbe2) under 2 mV after 0.5 us), and the run must reach the last reading; either failing is an
    error."""
    t = table["time"]
    half = vdd / 2
    for name in ("v(vbe1)", "v(vbe2)"):
        worst = float(np.max(np.abs(table[name][t > 0.5e-6])))
        if worst > 2e-3:
            raise lb.BenchError(f"injection run: {name} reached {worst*1e3:.2f} mV where the switch holds it on ground")
    ends = lb.crossings(t, table[rs], half, rising=False)
    if not len(ends):
        raise lb.BenchError("injection run: C_I's reset never ends (no fall of rs) in the transient")
    falls = lb.crossings(t, table["v(phi2)"], half, rising=False)
    falls = falls[falls > ends[-1]]
    reads = falls + READ_AFTER
    reads = reads[reads <= t[-1]]
    if len(reads) < k + 1:
        raise lb.BenchError(f"injection run: {len(reads)} readings after the last reset's end at {ends[-1]*1e6:.3f} us "
                            f"(phi2 falls + {READ_AFTER*1e9:g} ns within the run), where {k + 1} are needed")
    x = lb.at(t, table["v(vint)"] - table[ref], reads[:k + 1])
    return list(zip(x[:-1], x[1:]))


def scalar(value, name):
    """One lane's value of a part's parameter (the injection is solved one temperature at a time)."""
    array = np.atleast_1d(np.asarray(value, dtype=float))
    if array.size != 1:
        raise lb.BenchError(f"injection: the part's {name} holds {array.size} lanes where one temperature is solved")
    return float(array[0])


def injection(part, steps):
    """Q_inj (unit capacitors times V) of each held transfer: the transfer equation
    (model.charge_balance.conserve) with no bottom plate moving is linear in Q_inj,
    x_next = x_next(Q = 0) - Q / D, so Q = (x_next(0) - x_next) / (x_next(0) - x_next(1)).
    part: a one-lane model.converter.Part (ratios, C_p, A0, the OTA's and vcm_s's offsets)."""
    a0, vcms, v_os = (scalar(getattr(part, name), name) for name in ("a0", "vcms", "v_os"))

    def after(x, q):
        return cb.conserve(x, 0.0, part.c_v, part.c_a, part.c_i, part.c_p, a0, vcms, v_os, q)

    out = []
    for x, x_next in steps:
        free = after(x, 0.0)
        out.append((free - x_next) / (free - after(x, 1.0)))
    return out


def cap_corner(header):
    """The capacitor corner (nom, high, low) of signoff's header: its parameters_cap_* include."""
    found = re.findall(r"parameters_cap_(\w+)\.spice", Path(header).read_text())
    if len(found) != 1:
        raise lb.BenchError(f"{header}: {len(found)} capacitor corners in the header where one is expected")
    return found[0]


def capacitors(netlist, corner):
    """C_V, C_A, C_I (F) with their wiring, and the other capacitance on vg and top (C_p), from the
    extracted integ_core in signoff's netlist and the kit's unit at the capacitor corner."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt integ_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise lb.BenchError(f"{netlist}: no .subckt integ_core in signoff's netlist")
    try:
        caps = parasitics.capacitor_lines(match.group(0).splitlines(), netlist)
    except ValueError as error:
        raise lb.BenchError(str(error)) from None
    if not caps:
        raise lb.BenchError(f"{netlist}: integ_core has no capacitor lines: is it the extracted netlist (parasitics = \"c\")?")
    cu = parasitics.kit_cu(corner)
    c_v, c_a, c_i = (parasitics.array_capacitors(caps, cu)[name] for name in ("C_V", "C_A", "C_I"))
    # Everything else on vg and top; top and vg are one node in phi2, so their coupling is left out.
    counted = {tuple(sorted(pair)) for _, pairs in parasitics.ARRAY.values() for pair in pairs}
    c_p = sum(v for pair, v in caps.items() if pair not in counted and ({"vg", "top"} & set(pair)) and pair != ("top", "vg"))
    return dict(cu=cu, c_v=c_v, c_a=c_a, c_i=c_i, c_p=c_p)


def in_units(caps):
    """The capacitors in unit capacitors, as model.converter.Part takes them."""
    cu = caps["cu"]
    return dict(c_v=caps["c_v"] / cu, c_a=caps["c_a"] / cu, c_i=caps["c_i"] / cu, c_p=caps["c_p"] / cu, cu=cu)


def gbw(freq, gain):
    """A0 (at the first point) and the frequency where |A| falls through 1 (log interpolation)."""
    below = np.nonzero(gain < 1.0)[0]
    if not len(below) or below[0] == 0:
        raise lb.BenchError(f"the OTA's gain does not fall through 1 between {freq[0]:g} and {freq[-1]:g} Hz")
    i = below[0]
    f0, f1, g0, g1 = np.log(freq[i - 1]), np.log(freq[i]), np.log(gain[i - 1]), np.log(gain[i])
    return float(gain[0]), float(np.exp(f0 + (0 - g0) * (f1 - f0) / (g1 - g0)))


SLEW_STEP = 0.3  # V, on the follower's input: some 11 ns of slewing at 28 V/us
SLEW_UP, SLEW_DOWN = 20e-9, 61e-9  # s, the step's rise and fall (1 ns edges)


def slew_pulse(low):
    """The pulse of the step source, resting at low (a number, or a shell variable such as $vcm0
    once set_high has set sr_hiv): up at SLEW_UP, back at SLEW_DOWN."""
    return f"[ {low} $sr_hiv {SLEW_UP:g} 1n 1n {SLEW_DOWN - SLEW_UP - 1e-9:g} 1 ]"


def slew_lines(source, low):
    """ngspice control lines that give the source named source its step from low (see slew_pulse)."""
    return "\n".join([f"let sr_hi = {low} + {SLEW_STEP:g}", 'set sr_hiv = "$&sr_hi"',
                       f"alter @{source}[pulse] = {slew_pulse(low)}"])


def slew_rate(table, where):
    """The slew rate (V/s) from a transient that holds the step: the steepest slope of vint
    between two of the simulator's points, up after SLEW_UP and down after SLEW_DOWN (each within
    40 ns), the slower direction. A step that vint does not follow by 0.2 V is an error."""
    t, v = table["time"], table["v(vint)"]
    dt = np.diff(t)
    keep = dt > 0  # a point written twice (at a breakpoint) has no slope
    slopes = np.diff(v)[keep] / dt[keep]
    mid = t[:-1][keep]
    v = np.append(v[:-1][keep], v[-1])
    out = []
    for start, sign in ((SLEW_UP, 1.0), (SLEW_DOWN, -1.0)):
        inside = (mid >= start) & (mid < start + 40e-9)
        if not np.any(inside):
            raise lb.BenchError(f"{where}: no points of the slew step after {start*1e9:g} ns")
        span = v[1:][inside]
        if np.ptp(span) < 0.2:
            raise lb.BenchError(f"{where}: vint moved {np.ptp(span)*1e3:.1f} mV for the {SLEW_STEP:g} V step")
        out.append(float(np.max(sign * slopes[inside])))
    return min(out)
