"""The model's parameters, extracted in one ngspice session (one corner, one mismatch draw) from
the front end's blocks: lt_bias, lt_bjt, the extracted integ_core and lt_comp. model_cal and
model_temp each run this extraction themselves (benches share no results and write no cache).

The deck joins the blocks as letherm_afe does, with the phase generator replaced by ideal enable
sources: the model needs the blocks' analog parameters, and the phases' own timing has its rows
(clk_sweep). Two hooks, idle at dc: a series source vstep between lt_bias's vcm and the OTA's +
input (0 V; it carries the ac probe and the slew step), and a second comparator instance xcq whose
inn is vcm_s plus a search voltage, for the comparator's offset. Analyses, in order:

  op at each temperature, -40..85 C by 5, at the supplies that the bench asks for (model_temp:
      1.80, 1.62, 1.98 V), C_I under reset (phi1, the OTA a follower):
      VBE = v(vbe1), dVBE = v(vbe2) - v(vbe1); the OTA's offset vg - vcm; vcm_s - vcm.
  ac at -40, 25 and 85 C (1.80 V), same state: the OTA's gain A(f) = v(vint)/(v(vp) - v(vg)),
      A0 at 10 Hz and GBW, the frequency where |A| = 1.
  tran, slew (the corner's temperature): a 0.3 V step up, then down, on the follower's input;
      SR = the fastest slope of vint, the slower direction.
  tran, injection (the corner's temperature): three cycles of ideal enables in which no bottom
      plate moves (C_V on VSS, C_A on vbe1) and only the top plates switch; the transfer
      equation solved for Q_inj (model.charge_balance, Integrator.injection) over cycles 2 and 3, the last read at the run's end.
  tran, comparator: a binary search of 12 decisions for the inn - inp that flips xcq's bit.
The capacitor ratios and the wiring on vg and top come from the extracted netlist (layout/
parasitics.py's reading), at the corner's capacitor corner (read from signoff's header).
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

import lt_bench as lb

sys.path.insert(0, str(lb.ROOT))
sys.path.insert(0, str(lb.ROOT / "layout"))
from model import charge_balance as cb  # noqa: E402
from model import converter  # noqa: E402
from model.converter import Part  # noqa: E402
import parasitics  # noqa: E402

TEMPS = list(range(-40, 90, 5))  # -40 .. 85 C by 5
SUPPLIES = (1.80, 1.62, 1.98)
AC_TEMPS = (-40, 25, 85)
# The comparator's offset only moves where the residue lies (architecture, letherm_afe's notes) and
# the half step's decision: 0.31 mV is 0.4 % of a calibration step ((C_V/C_I) VBE, some 85 mV).
SEARCH_STEPS = 6
SEARCH_SPAN = 0.02  # V, the comparator offset searched within +-20 mV (0.63 mV steps, +-0.31 mV)
# The injection run's cycle: 0.5 us, half the clock's. The switches' edges and the top node's charge
# are those of a 1 us cycle; the phases, 236 ns of t2 against 486 ns, still leave 30 taus of the
# loop (tau 8 ns) after each edge, and the run costs half (build/model_s2t).
PERIOD = 0.5e-6
INJ_CYCLES = 3  # the reset's cycle and two held transfers (15 s of CPU for four cycles, build/model_s2t)

# Ideal enables, one cycle of the injection run (phi1 first), times in ns: phi1e opens t1 4 ns before
# phi1 ends, t2 closes 10 ns after it (the non-overlap that clk_sweep measures, 8.7 to 9.6 ns), and
# opens 4 ns before phi2 ends.
T1_OFF, T2_ON, T2_OFF, T1_ON = 245.0, 259.0, 495.0, 509.0

DECK = """* Letherm model parameters: blocks of the front end, ideal enables
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vcm vcm_s lt_bias
xbjt vdd 0 vbp vbe1 vbe2 lt_bjt
* vstep: 0 V at dc, the ac probe and the slew step on the OTA's + input
vstep vp vcm dc 0 ac 1 pulse(0 0 0 1n 1n 1 2)
xcore vdd 0 vbp vp vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb integ_core
* the comparator's offset: a second instance with inn = vcm_s + vcin, clocked by vck
vcin cin vcm_s dc 0
vck ck 0 pulse(0 {vdd} 20n 1n 1n 1 2)
* its own supply, off until the search: its latch made every temperature's operating point slower
* to find (27 s against 12 s for 78 points, build/mx3)
vddc vddc 0 dc 0
xcq vddc 0 vcm_s cin ck cq lt_comp
{enables}
.control
set wr_singlescale
set wr_vecnames
* reltol 1e-5 for the offsets; itl1 and itl2 at ngspice's defaults (signoff's header raises itl1 to
* 5000 for the flip-flops of lt_phases, which this deck does not hold), and noopiter: an operating
* point of this deck from ngspice's zero start fails Newton's first run and is found by gmin
* stepping, so the Newton run is skipped (the same VBE to 1e-10 V in a quarter of the time with
* itl1 = 100 against 5000, build/mx2; the same figures in two thirds of that with noopiter,
* build/model_t1)
option reltol=1e-5 itl1=100 itl2=50 noopiter
{dc_sweeps}
{ac_runs}
option temp={temp}
* the transients at reltol 1e-4 (signoff's): the offsets come from the op and the sweeps above
option reltol=1e-4
alter @vstep[pulse] = [ 0 0.3 20n 1n 1n 80n 1 ]
tran 0.5n 180n 0 0.5n
let sr = maximum(deriv(v(vint)))
echo sr_up_value: $&sr
let sr = maximum(-1 * deriv(v(vint)))
echo sr_down_value: $&sr
alter @vstep[pulse] = [ 0 0 0 1n 1n 1 2 ]
{inj_alters}
tran 2n {t_inj} 0 20n
wrdata {inj_table} v(vint) v(vp) v(t2)
* the comparator's search: its bounds live in shell variables, since each tran opens a new plot
alter vddc dc={vdd}
set lo = -{span}
set hi = {span}
repeat {steps}
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  alter vcin dc = $midv
  tran 1n 80n 0 5n
  let q = v(cq)[length(v(cq)) - 1]
  if q > {half}
    set lo = $midv
  else
    set hi = $midv
  end
end
let cmp_os = ($lo + $hi) / 2
echo cmp_os_value: $&cmp_os
.endc
.end
"""

# The enables' levels while C_I is under reset in phi1: top plates on vcm_s, C_V on vbe1, C_A on vbe1.
STATIC = {"t1": 1, "t2": 0, "v1": 1, "v0": 0, "a1": 1, "a2": 0, "rs": 1}


def enable_sources():
    """Each enable and its complement: a level from 0 to 1 (a pwl source, l_NAME) times the supply,
    so that the enables follow vdd in the supply sweeps; the injection run's waveforms replace the
    static levels through alter (inj_alters)."""
    lines = []
    for name, level in STATIC.items():
        for pin, value in ((name, level), (name + "b", 1 - level)):
            lines.append(f"vl_{pin} l_{pin} 0 pwl(0 {value})")
            lines.append(f"b_{pin} {pin} 0 v = v(vdd) * v(l_{pin})")
    return "\n".join(lines)


def injection_waves(cycles=INJ_CYCLES):
    """pwl points (s, level 0 to 1) of each enable in the injection run: C_I reset in cycle 1's phi1; C_V's
    bottom on VSS and C_A's on vbe1 throughout, so that no bottom plate moves; t1 and t2 as in
    every cycle."""
    ns, vdd = 1e-9, 1.0
    t1, t2, rs = [(0.0, vdd)], [(0.0, 0.0)], [(0.0, vdd)]
    for k in range(cycles):
        base = k * PERIOD * 1e9
        t1 += [((base + T1_OFF) * ns, vdd), ((base + T1_OFF + 1) * ns, 0.0),
               ((base + T1_ON) * ns, 0.0), ((base + T1_ON + 1) * ns, vdd)]
        t2 += [((base + T2_ON) * ns, 0.0), ((base + T2_ON + 1) * ns, vdd),
               ((base + T2_OFF) * ns, vdd), ((base + T2_OFF + 1) * ns, 0.0)]
    rs += [((T1_OFF + 2) * ns, vdd), ((T1_OFF + 3) * ns, 0.0)]  # opens after t1, before t2 closes
    waves = {"t1": t1, "t2": t2, "rs": rs, "v1": [(0.0, 0.0)], "v0": [(0.0, vdd)], "a1": [(0.0, vdd)], "a2": [(0.0, 0.0)]}
    out = {}
    for name, points in waves.items():
        out[name] = points
        out[name + "b"] = [(t, vdd - v) for t, v in points]
    return out


def pwl_alters(waves):
    """alter lines that give each enable source its pwl."""
    lines = []
    for name, points in waves.items():
        flat = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines.append(f"alter @vl_{name}[pwl] = [ {flat} ]")
    return "\n".join(lines)


SWEEP_NAMES = ("vbe", "dvbe", "v_os", "vcms")


def dc_sweeps(vdd, supplies):
    """An operating point at each temperature and supply (option temp, then op), echoed as
    'sweep_value: supply temp VBE dVBE v_os vcms', the differences formed in ngspice at full
    precision; then the corner's supply again. Not 'dc temp': its sweeps gave dVBE that jumps
    between neighbouring temperatures and, from a second sweep on, dVBE at 25 C's value at -40 C
    (build/mx3, ss_cold sample 2), where an op at each temperature agrees with a deck at that
    .temp to the last digit."""
    lines = []
    for supply in supplies:
        lines.append(f"alter vdd dc={supply:g}")
        for temp in TEMPS:
            lines += [f"option temp={temp}", "op",
                      "let sw1 = v(vbe1)", "let sw2 = v(vbe2) - v(vbe1)", "let sw3 = v(xcore.vg) - v(vp)",
                      "let sw4 = v(vcm_s) - v(vp)",
                      f"echo sweep_value: {supply:.2f} {temp} $&sw1 $&sw2 $&sw3 $&sw4"]
    lines.append(f"alter vdd dc={vdd:g}")
    return "\n".join(lines)


def read_sweeps(log, supplies):
    """{supply: {name: array over TEMPS}} from the 'sweep_value:' lines; a point missing, twice or
    unreadable is an error."""
    found = {}
    for line in log.splitlines():
        if line.startswith("sweep_value:"):
            words = line.split()[1:]
            try:
                supply, temp, *values = (float(w) for w in words)
            except ValueError:
                raise lb.BenchError(f"an unreadable sweep line: {line!r}") from None
            if len(values) != len(SWEEP_NAMES):
                raise lb.BenchError(f"a sweep line without its {len(SWEEP_NAMES)} values: {line!r}")
            key = (round(supply, 2), round(temp))
            if key in found:
                raise lb.BenchError(f"the sweep point {key} appears twice in the log")
            found[key] = values
    out = {}
    for supply in supplies:
        rows = []
        for temp in TEMPS:
            if (round(supply, 2), temp) not in found:
                raise lb.BenchError(f"the log lacks the operating point at {supply:.2f} V and {temp} C")
            rows.append(found[(round(supply, 2), temp)])
        rows = np.array(rows)
        out[round(supply, 2)] = {name: rows[:, i] for i, name in enumerate(SWEEP_NAMES)}
    return out


def ac_runs(folder):
    lines = []
    for temp in AC_TEMPS:
        lines += [f"option temp={temp}", "ac dec 20 10 1e9",
                  "let again = mag(v(vint)/(v(vp) - v(xcore.vg)))",
                  f"wrdata {folder / f'ac_{temp}.txt'} again"]
    return "\n".join(lines)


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


def gbw(freq, gain):
    """A0 (at the first point) and the frequency where |A| falls through 1 (log interpolation)."""
    below = np.nonzero(gain < 1.0)[0]
    if not len(below) or below[0] == 0:
        raise lb.BenchError(f"the OTA's gain does not fall through 1 between {freq[0]:g} and {freq[-1]:g} Hz")
    i = below[0]
    f0, f1, g0, g1 = np.log(freq[i - 1]), np.log(freq[i]), np.log(gain[i - 1]), np.log(gain[i])
    return float(gain[0]), float(np.exp(f0 + (0 - g0) * (f1 - f0) / (g1 - g0)))


def injection(table, integ, vdd, cycles=INJ_CYCLES):
    """Q_inj (in the integrator's capacitance unit times V) of the held transfers 2 .. cycles,
    each from x = vint - vp 1 ns before its t2 closes to 1 ns before the next closes (for the
    last, 1 ns before the run's end, where the next t2 would close). The first transfer is left out: the OTA is
    still settling the reset switch's own injection when it starts."""
    t = table["time"]
    rises = lb.crossings(t, table["v(t2)"], vdd / 2)
    if len(rises) < cycles:
        raise lb.BenchError(f"injection run: {len(rises)} t2 pulses where {cycles} are due")
    x = lb.at(t, table["v(vint)"] - table["v(vp)"], np.append(rises[:cycles], t[-1]) - 1e-9)
    return [integ.injection(x[k], x[k + 1]) for k in range(1, cycles)]


def extract(env, folder, supplies):
    """Run the session and return every parameter; each is printed by the bench that asked.
    supplies: the supplies of the temperature sweeps; the corner's own must be one of them."""
    folder = Path(folder)
    vdd = env["VDD"]
    if not any(abs(s - vdd) < 1e-6 for s in supplies):
        raise lb.BenchError(f"the corner's supply {vdd} V is not among the sweeps' {supplies}")
    temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
    deck = folder / "model_params.sp"
    deck.write_text(DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=vdd, enables=enable_sources(),
        dc_sweeps=dc_sweeps(vdd, supplies), ac_runs=ac_runs(folder), temp=f"{temp:g}",
        inj_alters=pwl_alters(injection_waves()), t_inj=f"{INJ_CYCLES * PERIOD + T2_ON * 1e-9:g}",
        inj_table=folder / "inj.txt", span=SEARCH_SPAN, steps=SEARCH_STEPS, half=vdd / 2))
    log = lb.ngspice(deck, folder / "model_params.log")
    values = lb.read_values(log, ["sr_up", "sr_down", "cmp_os"])
    out = {"temps": np.array(TEMPS, float)}
    out.update(read_sweeps(log, supplies))
    a0, f_u = [], []
    for t_ac in AC_TEMPS:
        table = lb.read_table(folder / f"ac_{t_ac}.txt", ["frequency", "again"])
        a, f = gbw(table["frequency"], table["again"])
        a0.append(a)
        f_u.append(f)
    out["a0"], out["gbw"] = np.array(a0), np.array(f_u)
    out["sr"] = min(values["sr_up"], values["sr_down"])
    out["cmp_os"] = values["cmp_os"]
    if abs(out["cmp_os"]) > SEARCH_SPAN * (1 - 2.0 ** -SEARCH_STEPS):
        raise lb.BenchError(f"the comparator's offset search ended at its limit ({out['cmp_os']*1e3:.2f} mV): the offset lies outside +-{SEARCH_SPAN*1e3:g} mV")
    caps = capacitors(env["SIGNOFF_NETLIST"], cap_corner(env["SIGNOFF_HEADER"]))
    out["caps"] = caps
    # Q_inj at the corner's temperature and supply, in unit capacitors times V: the offsets of
    # that state come from that supply's sweep at that temperature.
    i = int(np.argmin(np.abs(np.array(TEMPS) - temp)))
    supply = min(supplies, key=lambda s: abs(s - vdd))
    unit = caps["cu"]
    bare = cb.Integrator(c_v=caps["c_v"] / unit, c_a=caps["c_a"] / unit, c_i=caps["c_i"] / unit, c_p=caps["c_p"] / unit,
                         a0=float(np.interp(temp, AC_TEMPS, out["a0"])), v_os=float(out[supply]["v_os"][i]),
                         vcm_s_err=float(out[supply]["vcms"][i]))
    q = injection(lb.read_table(folder / "inj.txt", ["time", "v(vint)", "v(vp)", "v(t2)"]), bare, vdd)
    out["q_inj"] = float(np.mean(q))  # unit capacitors times V
    out["q_inj_spread"] = float(np.std(q))
    return out


def noise_rng(bench):
    """The model's kT/C noise generator: seeded by signoff's sample seed (0 for nominal devices)
    and the bench's own number, so a run repeats and two benches draw apart."""
    return np.random.default_rng([int(os.environ.get("SIGNOFF_SEED", "0") or 0), bench])


def temp_tag(temp):
    """A temperature in a figure's name: m40 for -40 C."""
    return f"m{-temp}" if temp < 0 else f"{temp}"


def worst(*groups):
    """The largest magnitude over every value of every group (a figure with a sign is printed as
    its worst magnitude); an empty group or a value that is not finite is an error."""
    values = [np.atleast_1d(np.asarray(g, dtype=float)) for g in groups]
    if not values or any(v.size == 0 for v in values):
        raise lb.BenchError("worst: nothing to judge")
    flat = np.concatenate(values)
    if not np.all(np.isfinite(flat)):
        raise lb.BenchError("worst: a value that is not a finite number")
    return float(np.max(np.abs(flat)))


def between(temps_known, values, temps):
    """A parameter extracted at three temperatures, at the others: linear in its logarithm
    between them. A parabola through the three overshot: A0 at ss_cold sample 2 (114, 80.7 and
    78.1 dB at -40, 25 and 85 C, in the reset configuration) went below zero near 60 C."""
    return np.exp(np.interp(temps, temps_known, np.log(values)))


def part_at(params, supply, temps):
    """The model's Part at the given temperatures (one lane each) and supply, from one extraction:
    VBE, dVBE and the offsets interpolated on the 5 C sweep, A0 and GBW between -40, 25 and
    85 C (between()); the slew rate, the comparator's offset and Q_inj as extracted (at the
    corner's temperature)."""
    if supply not in params:
        raise lb.BenchError(f"no temperature sweep at {supply} V in this extraction")
    temps = np.atleast_1d(np.asarray(temps, dtype=float))
    known = params["temps"]
    if temps.min() < known[0] or temps.max() > known[-1]:
        raise lb.BenchError(f"temperatures {temps.min()} to {temps.max()} C lie outside the sweep's {known[0]} to {known[-1]} C")
    sweep = params[supply]
    caps = params["caps"]
    cu = caps["cu"]
    return Part(vbe=np.interp(temps, known, sweep["vbe"]), dvbe=np.interp(temps, known, sweep["dvbe"]),
                v_os=np.interp(temps, known, sweep["v_os"]), vcms=np.interp(temps, known, sweep["vcms"]),
                cmp_os=params["cmp_os"], a0=between(AC_TEMPS, params["a0"], temps),
                gbw=between(AC_TEMPS, params["gbw"], temps), sr=params["sr"], q_inj=params["q_inj"],
                c_v=caps["c_v"] / cu, c_a=caps["c_a"] / cu, c_i=caps["c_i"] / cu, c_p=caps["c_p"] / cu, cu=cu,
                temp_c=temps)


def print_parameters(params, supply):
    """Every extracted parameter, as figures (the bench's log of what the model took)."""
    sweep = params[supply]
    for temp in (-40, 25, 85):
        i = int(np.argmin(np.abs(params["temps"] - temp)))
        tag = temp_tag(temp)
        lb.figure(f"vbe_{tag}c_mv", sweep["vbe"][i] * 1e3)
        lb.figure(f"dvbe_{tag}c_mv", sweep["dvbe"][i] * 1e3)
        lb.figure(f"ota_os_{tag}c_mv", sweep["v_os"][i] * 1e3)
        lb.figure(f"vcms_os_{tag}c_mv", sweep["vcms"][i] * 1e3)
    for temp, a0, f_u in zip(AC_TEMPS, params["a0"], params["gbw"]):
        tag = temp_tag(temp)
        lb.figure(f"a0_{tag}c_db", 20 * np.log10(a0))
        lb.figure(f"gbw_{tag}c_mhz", f_u / 1e6)
    caps = params["caps"]
    lb.figure("sr_v_per_us", params["sr"] / 1e6)
    lb.figure("cmp_os_mv", params["cmp_os"] * 1e3)
    lb.figure("q_inj_cv_mv", params["q_inj"] / (caps["c_v"] / caps["cu"]) * 1e3)
    lb.figure("q_inj_spread_cv_mv", params["q_inj_spread"] / (caps["c_v"] / caps["cu"]) * 1e3)
    lb.figure("c_a_over_c_v", caps["c_a"] / caps["c_v"])
    lb.figure("c_i_over_c_v", caps["c_i"] / caps["c_v"])
    lb.figure("c_v_ff", caps["c_v"] * 1e15)
    lb.figure("c_p_ff", caps["c_p"] * 1e15)
    part = part_at(params, supply, [25.0])
    lb.figure("beta", part.beta)
    lb.figure("tau_ns", float(part.tau[0]) * 1e9)
    lb.figure("ktc_uv", float(converter.ktc_sigma(part)[0]) * 1e6)
