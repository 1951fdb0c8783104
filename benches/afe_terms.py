"""The front end's terms that the model takes, read one way for every bench that extracts them:
run64 (conv64, cal64) and model_extract (model_cal, model_temp). Each bench puts the pieces below
in its own decks and reads them back with the functions below.

  Q_inj       the top plates' net injection per cycle. lt_phases clocked from the clock pin
              (CLOCK_PERIOD, 1 us), lt_comp powered and deciding on vint, C_I reset in the first
              phi1, and vbe1 and vbe2 held on ground by two switches (HOLD_BOTTOM) so that no
              bottom plate moves whatever the bits: each cycle then changes x = vint - vcm only by
              the offsets and Q_inj. x is read in phi2, READ_AFTER after each phi2 rise, where the
              model's state is (x after the transfer): the first reading in the phi2 that ends the
              reset (rs opens as it starts, so the reset switch's own charge is in that reading,
              not in a held cycle), each held cycle from one reading to the next (a phi2 -> phi1
              edge and a phi1 -> phi2 edge). injection_steps() picks the readings and checks the
              run (phases, settling), injection() solves the transfer equation
              (model.charge_balance.conserve, the model's one equation) for Q_inj with the part's
              extracted ratios, C_p, A0 and offsets, and refuses a value past Q_CV_MAX. The
              transient that holds the held cycles runs at INJ_RELTOL (see there).
  comparator  its offset by a successive approximation of CMP_STEPS decisions (to cmp_resolution()),
              on lt_comp alone in a deck of its own (comparator_deck): inp on a source at vcm_s's
              level in the bench's own operating point, inn = inp + v(acc). It is a second
              instance, as it always was (the loop's comparator cannot be probed without opening
              the loop), so under mismatch it draws its own offset; the offset only moves where
              the residue lies, not the estimate from count and residue (architecture,
              letherm_afe's notes). In a deck of its own it costs some 0.3 s a temperature where,
              in the front end's deck, each decision cost the whole front end's 100 time points.
  slew        the OTA's slew rate from a 0.3 V step on its + input in phi1 under reset (the OTA a
              follower): slew_lines(), slew_rate().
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

# The transient that holds the held cycles runs at reltol 2e-5. One held cycle's Q_inj/C_V, at
# tt on two stressed draws (build/mcal_stress_tt at 540ab77, samples 1 and 5) at -40, 25 and 85 C,
# against the same transient at reltol 1e-6 and a 1 ns largest step (which reltol 1e-7 and a 0.2 ns
# step confirm within 1.4 uV at -40 C), in build/dbg/exp:
#   reltol 1e-4 (signoff's)     -53 to +216 uV    some 240 time points a clock edge
#   1e-4, chgtol 3e-15 / 5e-15  -11 to +250 uV
#   1e-5, trtol 20              -22 to +20 uV      some 450
#   2e-5                        -10 to +10 uV      some 500
#   1e-5                        -9 to +8 uV        some 640
# At 1e-4, x jumps by 10 to 30 uV at each phi2 -> phi1 edge, where vg is left floating as t2 opens
# while the loop's comparator kicks vint (moving the ground node to vcm's level did not help).
# At 1e-4 with a 20 ns largest step a flip-flop of lt_phases (cal_d) also flipped at a slow
# internal edge in two draws at -40 C, so that C_A's bottom plate floated for half a phase
# (design failures, "Q_inj at -40 C"); injection_steps checks every phase of the held cycles.
INJ_RELTOL = 2e-5

# Two switches that hold vbe1 and vbe2 on ground while the node xon is high (1 Ohm against Q1's
# 1 uA: 1 uV), open otherwise (1e12 Ohm, under 1 pA against Q1's 1 uA).
HOLD_BOTTOM = """vxon xon 0 dc 0
sx1 vbe1 0 xon 0 lt_xsw
sx2 vbe2 0 xon 0 lt_xsw
.model lt_xsw sw vt=0.5 vh=0.1 ron=1 roff=1e12
"""

# ---- the comparator's offset ----

# inn - inp at which the bit flips, by a successive approximation of CMP_STEPS decisions within
# +-CMP_SPAN, in one transient: 40 mV / 2^11 = 19.5 uV, the flip within +-9.8 uV of the printed
# middle. Decision k at the rise of vck at CMP_T0 + k CMP_PERIOD; while vck is still high and the
# latch holds the bit, a window of CMP_WINDOW moves acc (inn - inp) by +-CMP_SPAN / 2^(k+1), up for
# a high bit, as the bisection moves its middle; after the last window acc holds the middle of the
# last interval. vck is low (the latch reset) for half of each period.
CMP_SPAN = 0.02  # V
CMP_STEPS = 11
CMP_T0 = 5e-9  # s, the first rise of vck
CMP_PERIOD = 40e-9  # s: 20 ns high, where the latch regenerates within a few ns at 10 uV of overdrive
CMP_WINDOW = (8e-9, 18e-9)  # s after each rise: acc moves here
CMP_C = 1e-9  # F, acc's capacitor (the B source's current is C dV / dt)
EDGE = 0.1e-9  # s, the window's edges
# The search's own deck holds lt_comp alone: reltol 1e-5 costs nothing there, and the last
# decisions are taken at 10 to 20 uV of overdrive.
CMP_RELTOL = 1e-5


def cmp_end():
    """The end of the search's last window (s): the transient that holds the search must run past it."""
    return CMP_T0 + (CMP_STEPS - 1) * CMP_PERIOD + CMP_WINDOW[1]


def cmp_resolution():
    """The width of the search's last interval (V): the flip lies within it, the printed middle
    within half of it."""
    return 2 * CMP_SPAN / 2.0 ** CMP_STEPS


def comparator_probe(vdd):
    """The search's lines: inn = inp + v(acc) for an lt_comp whose inp is node inp, clocked by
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
        "ecin cin inp acc 0 1",
        f"cacc acc 0 {CMP_C:g}",
        "racc acc 0 1e12",
        f"bacc 0 acc i = (v(cq) > {vdd / 2:g} ? 1 : -1) * v(wacc)",
        f"vwacc wacc 0 pwl({pwl(w)})",
        f"vck ck 0 pwl({pwl(ck)})",
    ]) + "\n"


COMPARATOR_DECK = """* Letherm: the comparator's offset (afe_terms), lt_comp alone: inp on a source at vcm_s's level
* in the bench's own operating point, inn = inp + v(acc), a successive approximation in one transient
* (acc moves after each decision by +-span/2^(k+1))
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vinp inp 0 dc {first}
{probe}xcq vdd 0 inp cin ck cq lt_comp
.control
set num_threads=1
option reltol={reltol}
{runs}
.endc
.end
"""


def comparator_deck(header, netlist, vdd, runs):
    """The search's deck: runs is a list of (tag, temperature in C, inp's level in V), one
    transient each, whose result is echoed as 'cmp_os_TAG_value: V'. netlist must hold lt_comp."""
    if not runs:
        raise lb.BenchError("comparator_deck: no search asked for")
    if not re.search(r"^\.subckt\s+lt_comp\b", Path(netlist).read_text(), re.M | re.I):
        raise lb.BenchError(f"{netlist}: no .subckt lt_comp for the comparator's offset")
    lines = []
    for tag, temp, level in runs:
        if not (np.isfinite(level) and 0.0 < level < vdd):
            raise lb.BenchError(f"comparator_deck: inp's level {level!r} V at {tag} lies outside 0 .. {vdd} V")
        lines += [f"option temp={temp:g}", f"alter vinp dc={level:.9g}", f"tran 0.5n {cmp_end() + 5e-9:g} 0 5n",
                  "let cmp_os = v(acc)[length(v(acc)) - 1]", f"echo cmp_os_{tag}_value: $&cmp_os"]
    return COMPARATOR_DECK.format(header=header, netlist=netlist, vdd=vdd, first=f"{runs[0][2]:.9g}",
                                  probe=comparator_probe(vdd), reltol=f"{CMP_RELTOL:g}", runs="\n".join(lines))


def read_comparator(log, tag):
    """The offset that the search left under tag; an offset at the window's edge means the flip
    lies outside it, which is an error."""
    value = lb.read_values(log, [f"cmp_os_{tag}"])[f"cmp_os_{tag}"]
    if abs(value) > CMP_SPAN - cmp_resolution():
        raise lb.BenchError(f"the comparator's offset search ended at its limit ({value*1e3:.3f} mV at {tag}): "
                            f"the offset lies outside +-{CMP_SPAN*1e3:g} mV")
    return value


def comparator_offsets(env, folder, runs, name="cmp"):
    """Run the search's deck (comparator_deck) in folder as NAME.sp and return {tag: offset}."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(comparator_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["VDD"], runs))
    log = lb.ngspice(deck, Path(folder) / f"{name}.log")
    return {tag: read_comparator(log, tag) for tag, _, _ in runs}


# ---- Q_inj ----

# x is read in phi2, READ_AFTER after each phi2 rise: past the transfer's settling (the loop's tau
# is some 8 ns, its slewing some 30 ns) and some 80 ns before the clock's next rise. In phi2 x
# follows any motion of vcm 1.5 times (the top plates on vg), so vcm must be at rest.
READ_AFTER = 0.4e-6
# x may move by at most this in the 100 ns before a reading (a gross check: 3 uV in 100 ns kept up
# through a held cycle is some 0.2 mV of Q_inj/C_V). Nominal runs move it by 0.02 to 0.57 uV
# (model_cal at tt and ff_hot, run64 at tt: 0.25 uV). With the slew step in the same transient,
# vcm recovering behind its 2.9 us filter moved it by 1.0 to 1.7 uV and put Q_inj/C_V 55 uV off
# at tt: the slew step has a transient of its own.
SETTLED = 3e-6  # V
Q_CV_MAX = 5e-3  # V: |Q_inj/C_V| past this is no reading (over mismatch and corners it lies within 1 mV)
# The enables whose states injection_steps checks in every phase that a held cycle spans: in each,
# one switch of each pair on (t1/t2, v1/v0, a1/a2), rs off, and none changing.
PHASE_PAIRS = (("t1", "t2"), ("v1", "v0"), ("a1", "a2"))
# s: a phase's states are checked from this after its rise to this before its fall. t1 opens early,
# before phi1 falls (bottom-plate sampling): 3.6 to 4.2 ns at the corners (clk_early) but 5.1 ns at
# ss, 1.62 V and 85 C, the ss_cold part's 85 C reading (model_temp, build/br5_temp_corners20, six of
# twenty draws refused on it with a 5 ns margin); 15 ns leaves it out and keeps the phase's middle.
PHASE_MARGIN = (100e-9, 15e-9)


def injection_names(prefix=""):
    """The vectors that injection_steps reads, the enables under prefix (xafe. in run64)."""
    enables = [f"v({prefix}{name})" for pair in PHASE_PAIRS for name in pair]
    return ["v(phi1)", "v(phi2)", f"v({prefix}rs)", "v(vbe1)", "v(vbe2)"] + enables


def check_phases(table, vdd, start, stop, prefix=""):
    """Every phase of the clock between start and stop: within it (PHASE_MARGIN from its edges)
    each pair of PHASE_PAIRS has exactly one switch on, rs is off, and no enable changes. A flip-flop
    of lt_phases that changes state between the clock's edges (design failures, "Q_inj at -40 C")
    breaks one of these; that is an error."""
    t = table["time"]
    half = vdd / 2
    phases = []
    for name in ("v(phi1)", "v(phi2)"):
        rises = lb.crossings(t, table[name], half)
        falls = lb.crossings(t, table[name], half, rising=False)
        for r in rises:
            later = falls[falls > r]
            end = later[0] if len(later) else t[-1]
            a, b = max(r, start) + PHASE_MARGIN[0], min(end, stop) - PHASE_MARGIN[1]
            if b > a:
                phases.append((name, a, b))
    if not phases:
        raise lb.BenchError(f"injection run: no phase of phi1 or phi2 between {start*1e6:.3f} and {stop*1e6:.3f} us")
    for name, a, b in phases:
        inside = (t >= a) & (t <= b)
        if not np.any(inside):
            continue
        on = {}
        for pair in PHASE_PAIRS:
            for enable in pair:
                v = table[f"v({prefix}{enable})"][inside]
                high, low = v > half, v <= half
                if not (np.all(high) or np.all(low)):
                    raise lb.BenchError(f"injection run: {prefix}{enable} changes within {name}'s phase "
                                        f"{a*1e6:.3f} .. {b*1e6:.3f} us: lt_phases' state is not held")
                on[enable] = bool(high[0])
            if on[pair[0]] == on[pair[1]]:
                state = "both on" if on[pair[0]] else "both off"
                raise lb.BenchError(f"injection run: {prefix}{pair[0]} and {prefix}{pair[1]} are {state} in {name}'s phase "
                                    f"{a*1e6:.3f} .. {b*1e6:.3f} us")
        if np.any(table[f"v({prefix}rs)"][inside] > half):
            raise lb.BenchError(f"injection run: {prefix}rs is on in {name}'s phase {a*1e6:.3f} .. {b*1e6:.3f} us, after the reset's end")


def injection_steps(table, vdd, k, ref="v(vcm)", prefix="", with_patterns=False):
    """The (x, x_next) pairs of k held cycles, x = vint - ref, from an injection run: READ_AFTER
    after each phi2 rise that follows the last end of C_I's reset (rs, under prefix, falling),
    while phi2 is still high, one cycle apart. Checked, each an error: the bottom plates on ground
    (v(vbe1), v(vbe2) under 2 mV after 0.5 us), k + 1 readings within the run, x settled at each
    (SETTLED), and lt_phases' states in every phase that the held cycles span (check_phases)."""
    t = table["time"]
    half = vdd / 2
    for name in ("v(vbe1)", "v(vbe2)"):
        worst = float(np.max(np.abs(table[name][t > 0.5e-6])))
        if worst > 2e-3:
            raise lb.BenchError(f"injection run: {name} reached {worst*1e3:.2f} mV where the switch holds it on ground")
    ends = lb.crossings(t, table[f"v({prefix}rs)"], half, rising=False)
    if not len(ends):
        raise lb.BenchError("injection run: C_I's reset never ends (no fall of rs) in the transient")
    rises = lb.crossings(t, table["v(phi2)"], half)
    rises = rises[rises > ends[-1]]
    reads = rises + READ_AFTER
    reads = reads[reads <= t[-1]]
    if len(reads) < k + 1:
        raise lb.BenchError(f"injection run: {len(reads)} readings after the last reset's end at {ends[-1]*1e6:.3f} us "
                            f"(phi2 rises + {READ_AFTER*1e9:g} ns within the run), where {k + 1} are needed")
    reads = reads[:k + 1]
    if np.any(lb.at(t, table["v(phi2)"], reads) < half):
        raise lb.BenchError(f"injection run: phi2 has fallen by a reading {READ_AFTER*1e9:g} ns after its rise "
                            f"(phase shorter than the reading's delay)")
    x_of = table["v(vint)"] - table[ref]
    x = lb.at(t, x_of, reads)
    moved = np.abs(x - lb.at(t, x_of, reads - 100e-9))
    if np.any(moved > SETTLED):
        i = int(np.argmax(moved))
        raise lb.BenchError(f"injection run: x moved {moved[i]*1e6:.1f} uV in the 100 ns before its reading at "
                            f"{reads[i]*1e6:.3f} us (at most {SETTLED*1e6:g} uV): the transfer has not settled")
    check_phases(table, vdd, reads[0], reads[-1], prefix)
    steps = list(zip(x[:-1], x[1:]))
    if not with_patterns:
        return steps
    return steps, [bottom_pattern(table, vdd, a, b, prefix) for a, b in zip(reads[:-1], reads[1:])]


def bottom_pattern(table, vdd, start, stop, prefix=""):
    """The bottom plates' enables that fall between two readings: which switches a held cycle's
    transfer moved. It follows the cycle's bit (bs = 0 moves the a pair in a conversion, bs = 1 the
    v pair), and the switches' charge and the comparator's kick follow it too."""
    t = table["time"]
    fell = []
    for name in ("v1", "v0", "a1", "a2"):
        falls = lb.crossings(t, table[f"v({prefix}{name})"], vdd / 2, rising=False)
        if np.any((falls > start) & (falls <= stop)):
            fell.append(name)
    return tuple(fell)


def scalar(value, name):
    """One lane's value of a part's parameter (the injection is solved one temperature at a time)."""
    array = np.atleast_1d(np.asarray(value, dtype=float))
    if array.size != 1:
        raise lb.BenchError(f"injection: the part's {name} holds {array.size} lanes where one temperature is solved")
    return float(array[0])


def injection(part, steps):
    """Q_inj (unit capacitors times V) of each held cycle: the transfer equation
    (model.charge_balance.conserve) with no bottom plate moving is linear in Q_inj,
    x_next = x_next(Q = 0) - Q / D, so Q = (x_next(0) - x_next) / (x_next(0) - x_next(1)).
    part: a one-lane model.converter.Part (ratios, C_p, A0, the OTA's and vcm_s's offsets).
    A value past Q_CV_MAX (on C_V) is an error: no such injection is a reading."""
    a0, vcms, v_os = (scalar(getattr(part, name), name) for name in ("a0", "vcms", "v_os"))

    def after(x, q):
        return cb.conserve(x, 0.0, part.c_v, part.c_a, part.c_i, part.c_p, a0, vcms, v_os, q)

    out = []
    for x, x_next in steps:
        free = after(x, 0.0)
        q = (free - x_next) / (free - after(x, 1.0))
        if not abs(q / part.c_v) <= Q_CV_MAX:
            raise lb.BenchError(f"injection: a held cycle from x = {x*1e3:.4f} mV to {x_next*1e3:.4f} mV gives "
                                f"Q_inj/C_V = {q / part.c_v * 1e3:.3f} mV, past +-{Q_CV_MAX*1e3:g} mV: no reading")
        out.append(q)
    return out


def agree(values, c_v, spread, where, patterns=None):
    """Q_inj from several held cycles. Cycles whose transfers moved the same bottom-plate switches
    (patterns, from injection_steps(with_patterns=True); one group if None) must agree: a group whose
    Q_inj/C_V spreads (max - min) past spread (V) is an error. The result is the mean of the groups'
    means, each switch pattern weighed alike, as a conversion near mid-scale and the calibration
    (D_c near N/2) weigh the two bits. Where the held cycles cross a change of the bit, the groups
    differ: by 0.12 mV of Q_inj/C_V in cal64 at tt, sample 2 (build/merge_run64_tt in a check run),
    where the three cycles before the bit's change agreed within 2.4 uV."""
    values = np.asarray(values, dtype=float)
    patterns = [()] * len(values) if patterns is None else list(patterns)
    if len(patterns) != len(values):
        raise lb.BenchError(f"{where}: {len(values)} held cycles but {len(patterns)} switch patterns")
    means = []
    for pattern in sorted(set(patterns)):
        group = values[[p == pattern for p in patterns]]
        width = float(np.ptp(group)) / c_v
        if width > spread:
            raise lb.BenchError(f"{where}: the held cycles' Q_inj/C_V disagree by {width*1e3:.3f} mV "
                                f"(at most {spread*1e3:g} mV) with the same switches moved ({', '.join(pattern) or 'none'}): "
                                f"{', '.join(f'{v / c_v * 1e3:.4f}' for v in group)} mV")
        means.append(float(np.mean(group)))
    return float(np.mean(means))


# ---- the extracted core ----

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


# ---- the slew rate ----

SLEW_STEP = 0.3  # V, on the follower's input: some 11 ns of slewing at 28 V/us
SLEW_UP, SLEW_DOWN = 20e-9, 61e-9  # s, the step's rise and fall (1 ns edges)
SLEW_END = SLEW_DOWN + 60e-9  # s: the step is over and vint back within a few mV by here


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
