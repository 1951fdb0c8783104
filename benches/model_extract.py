"""The model's parameters, extracted in one ngspice session (one corner, one mismatch draw) from
the front end's blocks: lt_bias, lt_bjt, the extracted integ_core, lt_comp and lt_phases; and the
comparator's offset in a short deck of its own (afe_terms.comparator_deck). model_cal and model_temp
each run this extraction themselves (benches share no results and write no cache).

The deck joins the blocks as letherm_afe does. The core's switch enables come through selector
switches either from ideal static sources (the operating points and ac: phi1 with C_I under reset,
the OTA a follower) or from lt_phases (the transients), which with the loop's comparator xcmp sits
on its own supply vddx, off but in the transients, so that the operating points do not carry its
flip-flops. Hooks, idle at dc: a series source vstep between lt_bias's vcm and the OTA's + input vp
(0 V; it carries the ac probe and the slew step), and the two switches that hold vbe1 and vbe2 on
ground (afe_terms.HOLD_BOTTOM). Analyses, in order:

  op at each of OP_TEMPS (-40 to 85 C, seven points), at the supplies that the bench asks for
      (model_temp: 1.80, 1.62, 1.98 V), C_I under reset: VBE = v(vbe1), dVBE = v(vbe2) - v(vbe1);
      the OTA's offset vg - vp; vcm_s - vp; vcm_s itself (the comparator's common mode).
  ac at -40, 25 and 85 C (the corner's supply), same state: the OTA's gain
      A(f) = v(vint)/(v(vp) - v(vg)), A0 at 10 Hz and GBW, the frequency where |A| = 1.
  tran, slew, at -40, 25 and 85 C (signoff's reltol), in the first phi1 (the OTA a follower under
      reset): a 0.3 V step up, then down, on vp; SR = the fastest slope of vint, the slower
      direction. A transient of its own: in the injection run the step left vcm (behind its
      2.9 us filter) recovering through the held cycle, 7 uV of x, 55 uV of Q_inj/C_V at tt.
  tran, injection, at -40, 25 and 85 C at afe_terms.INJ_RELTOL, as run64 reads Q_inj (afe_terms):
      lt_phases driven from the clock pin at 1 us through 1 kOhm with 20 ns edges, the comparator
      powered, vbe1 and vbe2 on ground, C_I reset in the operating point's phi1 (rst_int falling
      15 ns after the first clock fall, as letherm_ctrl times it); the reset's phi2 and K_INJ held
      cycles, x read in each phi2: Q_inj from the transfer equation with this part's extracted
      terms at that temperature.
Then, in the comparator's own deck, at -40, 25 and 85 C with inp at vcm_s's level of the sweep:
  the offset by afe_terms' successive approximation (resolution afe_terms.cmp_resolution()).
The capacitor ratios and the wiring on vg and top come from the extracted netlist (layout/
parasitics.py's reading), at the corner's capacitor corner (read from signoff's header).
part_at() gives every term at any temperature from -40 to 85 C: VBE, dVBE and the offsets on a
cubic spline through OP_TEMPS, the others between -40, 25 and 85 C.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

import lt_bench as lb
import afe_terms as at
from afe_terms import cap_corner, capacitors, gbw  # noqa: F401 (the extraction's readers, by their old names)

sys.path.insert(0, str(lb.ROOT))
from model import converter  # noqa: E402
from model.converter import Part  # noqa: E402

TEMPS = list(range(-40, 90, 5))  # -40 .. 85 C by 5: the model's temperatures
# The operating points' temperatures. VBE, dVBE and the two offsets are smooth in temperature: a
# cubic spline through these seven points gave every value of the 5 C sweep within 0.9 uV (VBE;
# dVBE 0.1 uV, the offsets 0.04 uV) over eleven sweeps (tt nominal at three supplies and ten
# stressed draws, build/before_model_temp_tt and build/mcal_stress_tt at 540ab77), where the ops'
# own scatter at reltol 1e-5 is about 1 uV. 0.9 uV of VBE is 0.0005 C.
OP_TEMPS = (-40, -20, 0, 25, 45, 65, 85)
SUPPLIES = (1.80, 1.62, 1.98)
AC_TEMPS = (-40, 25, 85)  # A0, GBW, SR, Q_inj and the comparator's offset are read at these
# One held cycle a temperature: its transient (the reset's phi1 and phi2, then one cycle) costs some
# 1700 time points of the front end at afe_terms.INJ_RELTOL, the bench's largest cost. run64 averages four.
K_INJ = 1
# The clock falls at 0.5 us (the reset's phi1 ends), and every 1 us after; the last reading lies
# READ_AFTER after phi2's rise, some 35 to 60 ns after the clock's K_INJ-th fall after the first.
# The run stops 20 ns before the clock's next rise, so it holds no edge after the last reading.
INJ_STOP = (K_INJ + 1) * at.CLOCK_PERIOD - 20e-9
ENABLES = ("t1", "t2", "v1", "v0", "a1", "a2", "rs")
PHASE_PINS = " ".join(f"p_{name} p_{name}b" for name in ENABLES)

DECK = """* Letherm model parameters: the front end's blocks, joined as letherm_afe joins them
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vcm vcm_s lt_bias
xbjt vdd 0 vbp vbe1 vbe2 lt_bjt
* vstep: 0 V at dc, the ac probe and the slew step on the OTA's + input
vstep vp vcm dc 0 ac 1 pulse(0 0 0 1n 1n 1 2)
xcore vdd 0 vbp vp vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb integ_core
* the phases and the loop's comparator as letherm_afe joins them, on vddx (0 V but in the
* transients); the clock pin at 1 MHz through 1 kOhm with 20 ns edges, high first (phi1, C_I under
* reset); rst_int as letherm_ctrl drives it: high through the first phi1, low from 15 ns after the
* first fall
vddx vddx 0 dc 0
vclk clks 0 pulse({vdd} 0 0.5u 20n 20n 480n 1u)
rclk clks clk_in 1k
vrst rst_int 0 pwl(0 {vdd} 0.515u {vdd} 0.516u 0)
vcal cal 0 dc 0
xcmp vddx 0 vcm_s vint phi1 bs lt_comp
xph vddx 0 clk_in cal rst_int bs phi1 phi2 {phase_pins} lt_phases
{hold_bottom}
{enables}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* reltol 1e-5 for the offsets; itl1 and itl2 at ngspice's defaults (signoff's header raises itl1 to
* 5000 for the flip-flops of lt_phases, which the operating points hold unpowered), and noopiter: an
* operating point of this deck from ngspice's zero start fails Newton's first run and is found by
* gmin stepping, so the Newton run is skipped (the same VBE to 1e-10 V in a quarter of the time with
* itl1 = 100 against 5000, build/mx2; the same figures in two thirds of that with noopiter,
* build/model_t1)
option reltol=1e-5 itl1=100 itl2=50 noopiter
{dc_sweeps}
{ac_runs}
* Two transients at each temperature, the enables from lt_phases, its supply and the comparator's
* on, vbe1 and vbe2 on ground: the slew step in the first phi1 (the OTA a follower under reset), at
* signoff's reltol; then the reset's phi2 and the held cycles at afe_terms.INJ_RELTOL. (Unpowered,
* lt_phases made each transient some 7 times slower, build/m_prof.)
alter vselb dc=0
alter vselp dc=1
alter vddx dc={vdd}
alter vxon dc=1
{inj_runs}
.endc
.end
"""

# The enables' levels while C_I is under reset in phi1: top plates on vcm_s, C_V on vbe1, C_A on vbe1.
STATIC = {"t1": 1, "t2": 0, "v1": 1, "v0": 0, "a1": 1, "a2": 0, "rs": 1}


def enable_sources():
    """Each enable and its complement: a static level from 0 to 1 (l_NAME) times the supply, so
    that the enables follow vdd in the supply sweeps, on node be_NAME; and the selector switches
    that join the core's enable pin NAME to be_NAME (selb high) or to lt_phases' p_NAME (selp
    high). 1 Ohm closed, 1e12 Ohm open."""
    lines = ["vselb selb 0 dc 1", "vselp selp 0 dc 0", ".model lt_sel sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    for name, level in STATIC.items():
        for pin, value in ((name, level), (name + "b", 1 - level)):
            lines.append(f"vl_{pin} l_{pin} 0 dc {value}")
            lines.append(f"b_{pin} be_{pin} 0 v = v(vdd) * v(l_{pin})")
            lines.append(f"sb_{pin} {pin} be_{pin} selb 0 lt_sel")
            lines.append(f"sp_{pin} {pin} p_{pin} selp 0 lt_sel")
    return "\n".join(lines)


SWEEP_NAMES = ("vbe", "dvbe", "v_os", "vcms", "vcm_s")


def dc_sweeps(vdd, supplies):
    """An operating point at each of OP_TEMPS and each supply (option temp, then op), echoed as
    'sweep_value: supply temp VBE dVBE v_os vcms vcm_s', the differences formed in ngspice at full
    precision; then the corner's supply again. Not 'dc temp': its sweeps gave dVBE that jumps
    between neighbouring temperatures and, from a second sweep on, dVBE at 25 C's value at -40 C
    (build/mx3, ss_cold sample 2), where an op at each temperature agrees with a deck at that
    .temp to the last digit."""
    lines = []
    for supply in supplies:
        lines.append(f"alter vdd dc={supply:g}")
        for temp in OP_TEMPS:
            lines += [f"option temp={temp}", "op",
                      "let sw1 = v(vbe1)", "let sw2 = v(vbe2) - v(vbe1)", "let sw3 = v(xcore.vg) - v(vp)",
                      "let sw4 = v(vcm_s) - v(vp)", "let sw5 = v(vcm_s)",
                      f"echo sweep_value: {supply:.2f} {temp} $&sw1 $&sw2 $&sw3 $&sw4 $&sw5"]
    lines.append(f"alter vdd dc={vdd:g}")
    return "\n".join(lines)


def read_sweeps(log, supplies):
    """{supply: {name: array over OP_TEMPS}} from the 'sweep_value:' lines; a point missing, twice
    or unreadable is an error."""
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
        for temp in OP_TEMPS:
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


INJ_NAMES = ["time", "v(vint)", "v(vp)"] + at.injection_names()
SLEW_RELTOL = 1e-4  # signoff's, as run64's slew run takes it
FLAT = "[ 0 0 0 1n 1n 1 2 ]"  # vstep's pulse with no step


def inj_runs(folder):
    """At each of AC_TEMPS the slew's transient (slew_TAG.txt) and the injection's (inj_TAG.txt)."""
    lines = []
    for temp in AC_TEMPS:
        tag = temp_tag(temp)
        lines += [f"option temp={temp}", f"option reltol={SLEW_RELTOL:g}", at.slew_lines("vstep", 0),
                  f"tran 1n {at.SLEW_END:g} 0 20n", f"wrdata {folder / f'slew_{tag}.txt'} v(vint)",
                  f"alter @vstep[pulse] = {FLAT}", f"option reltol={at.INJ_RELTOL:g}",
                  f"tran 2n {INJ_STOP:g} 0 20n", f"wrdata {folder / f'inj_{tag}.txt'} {' '.join(INJ_NAMES[1:])}"]
    return "\n".join(lines)


def bare_part(out, supply, temp):
    """A one-lane Part at temp (one of AC_TEMPS, which OP_TEMPS hold) and supply with what the
    injection's solve takes (ratios, C_p, A0, the OTA's and vcm_s's offsets) and no injection yet."""
    i = OP_TEMPS.index(temp)
    j = AC_TEMPS.index(temp)
    sweep = out[supply]
    return Part(vbe=sweep["vbe"][i:i + 1], dvbe=sweep["dvbe"][i:i + 1], v_os=sweep["v_os"][i:i + 1],
                vcms=sweep["vcms"][i:i + 1], cmp_os=0.0, a0=out["a0"][j:j + 1], gbw=out["gbw"][j:j + 1],
                sr=out["sr"][j], q_inj=0.0, temp_c=float(temp), **at.in_units(out["caps"]))


def extract(env, folder, supplies):
    """Run the session and the comparator's deck and return every parameter; each is printed by
    the bench that asked. supplies: the supplies of the temperature sweeps; the corner's own must
    be one of them."""
    folder = Path(folder)
    vdd = env["VDD"]
    if not any(abs(s - vdd) < 1e-6 for s in supplies):
        raise lb.BenchError(f"the corner's supply {vdd} V is not among the sweeps' {supplies}")
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    for cell in ("lt_bias", "lt_bjt", "integ_core", "lt_comp", "lt_phases"):
        if not re.search(rf"^\.subckt\s+{cell}\b", text, re.M | re.I):
            raise lb.BenchError(f"{env['SIGNOFF_NETLIST']}: no .subckt {cell}: the bench's cell list in signoff's configuration must hold it")
    deck = folder / "model_params.sp"
    deck.write_text(DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=vdd, phase_pins=PHASE_PINS,
        hold_bottom=at.HOLD_BOTTOM, enables=enable_sources(), dc_sweeps=dc_sweeps(vdd, supplies),
        ac_runs=ac_runs(folder), inj_runs=inj_runs(folder)))
    log = lb.ngspice(deck, folder / "model_params.log")
    out = {"temps": np.array(OP_TEMPS, float)}
    out.update(read_sweeps(log, supplies))
    a0, f_u = [], []
    for t_ac in AC_TEMPS:
        table = lb.read_table(folder / f"ac_{t_ac}.txt", ["frequency", "again"])
        a, f = gbw(table["frequency"], table["again"])
        a0.append(a)
        f_u.append(f)
    out["a0"], out["gbw"] = np.array(a0), np.array(f_u)
    tables = {temp: lb.read_table(folder / f"inj_{temp_tag(temp)}.txt", INJ_NAMES) for temp in AC_TEMPS}
    out["sr"] = np.array([at.slew_rate(lb.read_table(folder / f"slew_{temp_tag(t)}.txt", ["time", "v(vint)"]),
                                       f"the slew's transient at {t} C") for t in AC_TEMPS])
    out["caps"] = capacitors(env["SIGNOFF_NETLIST"], cap_corner(env["SIGNOFF_HEADER"]))
    # Q_inj at each of AC_TEMPS at the corner's supply, in unit capacitors times V: the offsets of
    # that state come from that supply's sweep at that temperature.
    supply = min(supplies, key=lambda s: abs(s - vdd))
    q_inj = []
    for temp in AC_TEMPS:
        try:
            steps = at.injection_steps(tables[temp], vdd, K_INJ, ref="v(vp)")
            q_inj.append(float(np.mean(at.injection(bare_part(out, supply, temp), steps))))
        except lb.BenchError as error:
            raise lb.BenchError(f"Q_inj at {temp} C ({folder / f'inj_{temp_tag(temp)}.txt'}): {error}") from None
    out["q_inj"] = np.array(q_inj)
    # The comparator's offset at each of AC_TEMPS, its inp at that temperature's vcm_s.
    sweep = out[supply]
    runs = [(temp_tag(t), t, float(sweep["vcm_s"][OP_TEMPS.index(t)])) for t in AC_TEMPS]
    offsets = at.comparator_offsets(env, folder, runs, "model_cmp")
    out["cmp_os"] = np.array([offsets[temp_tag(t)] for t in AC_TEMPS])
    out["cmp_os_res"] = at.cmp_resolution()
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


def along(known, values, temps):
    """A swept value (VBE, dVBE, an offset) at temps: the cubic spline through the sweep's points
    (OP_TEMPS; see there for its error)."""
    return CubicSpline(known, values)(temps)


def part_at(params, supply, temps):
    """The model's Part at the given temperatures (one lane each) and supply, from one extraction:
    VBE, dVBE and the offsets on the spline through the sweep (along()); A0, GBW and the slew
    rate between -40, 25 and 85 C (between()); Q_inj and the comparator's offset, which may take
    either sign, linear between -40, 25 and 85 C."""
    if supply not in params:
        raise lb.BenchError(f"no temperature sweep at {supply} V in this extraction")
    temps = np.atleast_1d(np.asarray(temps, dtype=float))
    known = params["temps"]
    if temps.min() < known[0] or temps.max() > known[-1]:
        raise lb.BenchError(f"temperatures {temps.min()} to {temps.max()} C lie outside the sweep's {known[0]} to {known[-1]} C")
    sweep = params[supply]
    return Part(vbe=along(known, sweep["vbe"], temps), dvbe=along(known, sweep["dvbe"], temps),
                v_os=along(known, sweep["v_os"], temps), vcms=along(known, sweep["vcms"], temps),
                cmp_os=np.interp(temps, AC_TEMPS, params["cmp_os"]), a0=between(AC_TEMPS, params["a0"], temps),
                gbw=between(AC_TEMPS, params["gbw"], temps), sr=between(AC_TEMPS, params["sr"], temps),
                q_inj=np.interp(temps, AC_TEMPS, params["q_inj"]), temp_c=temps, **at.in_units(params["caps"]))


def print_parameters(params, supply):
    """Every extracted parameter, as figures (the bench's log of what the model took): the sweep's
    at -40, 25 and 85 C, and each term read at those three temperatures."""
    sweep = params[supply]
    caps = params["caps"]
    c_v = caps["c_v"] / caps["cu"]
    for temp in AC_TEMPS:
        i = OP_TEMPS.index(temp)
        tag = temp_tag(temp)
        lb.figure(f"vbe_{tag}c_mv", sweep["vbe"][i] * 1e3)
        lb.figure(f"dvbe_{tag}c_mv", sweep["dvbe"][i] * 1e3)
        lb.figure(f"ota_os_{tag}c_mv", sweep["v_os"][i] * 1e3)
        lb.figure(f"vcms_os_{tag}c_mv", sweep["vcms"][i] * 1e3)
    for j, temp in enumerate(AC_TEMPS):
        tag = temp_tag(temp)
        lb.figure(f"a0_{tag}c_db", 20 * np.log10(params["a0"][j]))
        lb.figure(f"gbw_{tag}c_mhz", params["gbw"][j] / 1e6)
        lb.figure(f"sr_{tag}c_v_per_us", params["sr"][j] / 1e6)
        lb.figure(f"cmp_os_{tag}c_mv", params["cmp_os"][j] * 1e3)
        lb.figure(f"q_inj_cv_{tag}c_mv", params["q_inj"][j] / c_v * 1e3)  # Q_inj / C_V, the architecture's term
    lb.figure("cmp_os_res_mv", params["cmp_os_res"] * 1e3)
    lb.figure("c_a_over_c_v", caps["c_a"] / caps["c_v"])
    lb.figure("c_i_over_c_v", caps["c_i"] / caps["c_v"])
    lb.figure("c_v_ff", caps["c_v"] * 1e15)
    lb.figure("c_p_ff", caps["c_p"] * 1e15)
    part = part_at(params, supply, [25.0])
    lb.figure("beta", part.beta)
    lb.figure("tau_ns", float(part.tau[0]) * 1e9)
    lb.figure("ktc_uv", float(converter.ktc_sigma(part)[0]) * 1e6)
