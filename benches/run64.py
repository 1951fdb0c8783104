"""conv64 and cal64: a 64-cycle run of the whole front end on transistors, with
the logic in Verilator through d_cosim (N = 64, WAIT = 4), against the model.

  python3 benches/run64.py conv    conv64: count_err, estimate_err_mv
  python3 benches/run64.py cal     cal64: offset_err_mv

The model is model.converter.run, the one that model_temp and model_cal judge the temperature
rows with (design review of the built sensor, BR2), with noise off and every term from this
session's own extraction. One ngspice session holds, on one netlist and so one mismatch draw
(kit notes, ngspice), the short extractions and then the 64-cycle transient (at signoff's
reltol). Every operating point of the session goes straight to gmin stepping (noopiter): Newton
from ngspice's start fails on this deck after signoff's itl1 = 5000 iterations anyway, and the
cells' states are held through it (lt_bench.ic_holds in the op and ac, .ic in the transients).
The op and ac took 45 s of CPU before, 1.7 s after, with the same values (build/optest, conv64
at tt). The extractions:
  op     (reltol 1e-5) VBE and dVBE at the ports; the OTA's offset (vg - vcm with C_I under
         reset, the clock starting high) and the vcm_s buffer's (vcm_s - vcm), with the cells'
         .ic states held by switches (lt_bench.ic_holds);
  ac     (reltol 1e-5) the OTA's gain in its configuration at that operating point,
         v(vint)/(v(vcm) - v(vg)), driven by an ac probe current into vcm that is 0 A at dc
         and so idle in the transients: A0 at 10 Hz and GBW where it falls through 1
         (afe_terms.gbw);
  slew   a 0.3 V step up and down on vcm, forced through a switch (open, 1e12 Ohm, but in this
         run) in the first phi1, the OTA a follower under reset, in a transient of its own;
         SR the slower direction;
  tran   the top-plate switches' net injection Q_inj (afe_terms): a short conversion with
         lt_phases clocked from the pin and the comparator deciding, in which two switches
         (open in the 64-cycle run: 1e12 Ohm, under 1 pA) hold vbe1 and vbe2 on ground, so
         that no bottom plate moves and each held cycle changes x only by the offsets and
         Q_inj, at afe_terms.INJ_RELTOL; afe_terms.injection solves the transfer equation
         (model.charge_balance.conserve) for Q_inj over K held cycles, with this part's
         extracted ratios, C_p, A0 and offsets, and the cycles must agree (INJ_SPREAD);
  comparator  afe_terms' successive approximation on lt_comp alone in a deck of its own
         (afe_terms.comparator_deck), inp at this session's vcm_s, to 19.5 uV;
  caps   C_V, C_A, C_I and C_p of the extracted integ_core at the corner's capacitor corner
         (afe_terms.capacitors, layout/parasitics.py's reading).
Nothing is taken from the measured run itself (design review of the first cut, FC2; design
review O5) but bit 1, the decision before the run's reset that no model of a single run can
know: the model then runs the same 64 cycles from that bit, starting at x0 = the OTA's offset as
model.converter.run does, and its count and residue are the prediction. Each extracted term is
printed. The bench checks that the transfers counted (phi2 pulses between two resets) equal N
and that the logic's count equals the bits it sampled; a mismatch is an error, not a figure.
conv64's estimate from count and residue and cal64's offset from calibration use the same
extracted ratios for the transistors' figures and the model's.

CODE (conv64): the logic starts in test mode with D_c = DC_LOAD, hb = HB_LOAD
and TRIM on its pins (as TRIM16 = 16 TRIM), so the conversion is D1; its CODE comes with
VALID 3L + 8 = 26 cycles after its count (letherm_ctrl's header), and the transient
runs on to read it. The bench fails if the logic's CODE differs from
model.calibration's CODE of the logic's own count (a logic error, not a
figure), and prints code, model_code (the same arithmetic on the model's
count) and code_err = |code - model_code|.

Sample instants (architecture, "Timing"): vint after the reset is read at the
rise of cycle 1's phi2; vint after the N-th transfer at the rise of the next
phi1 (before its delayed reset); bit k in the middle of phi2 of cycle k, when
the comparator's latch holds it. The measurement (measure, afe_terms.injection_steps)
is tested against synthetic waveforms in tests/test_run64_measure.py.
"""

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

import afe_terms as at
import clock
import lt_bench as lb

sys.path.insert(0, str(lb.ROOT))
from model import calibration as cal  # noqa: E402
from model import charge_balance as cb  # noqa: E402
from model import converter as mc  # noqa: E402

N = 64
WAIT = 4
CELLS = ("integ_core", "lt_bias", "lt_bjt", "lt_comp", "lt_phases")
K_INJ = 4  # held cycles averaged for Q_inj
# A held cycle at afe_terms.INJ_RELTOL reads Q_inj/C_V within 10 uV of a reltol 1e-6 reference
# (afe_terms); cycles that moved the same bottom-plate switches and spread past this disagree, which
# is an error (afe_terms.agree).
INJ_SPREAD = 0.1e-3  # V
# The logic's test-mode loads and trim (conv64 and cal64 alike; only conv64 reads CODE): a
# calibration count 3 below mid-scale with a positive residue, as an offset of some 20 to 30 mV
# gives at N = 64, and a small trim, so that CODE sits well inside 0 ... 1023.
DC_LOAD, HB_LOAD, TRIM = 29, 1, 5
COUNT_BITS = 7  # the cosim wrapper carries 7-bit counts (rtl/letherm_cosim.sv)
CODE_BITS = 10
CODE_LATENCY = 3 * (N.bit_length() - 1) + 8  # cycles from D1's d_valid to its CODE: 3L + 8 (three passes), N = 2^L
# The op and the ac run at reltol 1e-5: the offsets they read go into the prediction whole. The
# injection run runs at afe_terms.INJ_RELTOL (2e-5: at signoff's 1e-4 its held cycles read Q_inj/C_V
# up to 0.2 mV off, afe_terms), the slew's transient and the 64-cycle run at signoff's reltol
# ([spice] options, 1e-4); clock.CHOSEN's options (none beside signoff's today) follow the latter,
# so that they can never override the injection run's tolerance.
EXTRACT_RELTOL = 1e-5
# The transients' solver settings and the clock's source (benches/clock.py, design review BR7):
# clock.CHOSEN holds the largest step, the clock's breakpoints and the tolerances that bench clk_bits
# checks over the datasheet's clock range against a 1 ns, reltol 1e-5 run. The clock itself is the
# nominal one (1 MHz, 50 %, 20 ns edges through 1 kOhm) unless signoff's --at sets rclk, tedge, duty
# or freq (clock.from_env).
SOLVER = clock.CHOSEN
TMAX = f"{SOLVER.tmax:g}"

DECK = """* Letherm {mode}64: whole front end on transistors, logic by d_cosim
.include {header}
.include {netlist}
{afe}
.include {logic}
vdd vdd 0 {vdd}
* the clock pin (benches/clock.py: {clock_about}), CLK high = phi1; it starts high, so the
* operating point is phi1 with C_I under reset (started low, the OTA rails there and the
* first reset throws vcm, whose slow recovery then shifts every transfer)
{clock}
vrst rst_n 0 pwl(0 0 {t_rst} 0 {t_rst2} {vdd})
vtc test_conv 0 {test_conv}
* the logic's pins for TRIM, D_c and hb in test mode, tied to 0 or to hi (vdd)
vhi hi 0 {vdd}
xafe vdd 0 clk_in cal rst_int bs phi1 phi2 vint vcm vcm_s vbe1 vbe2 vbp letherm_afe
* the logic is clocked from the pin, as lt_phases is (in a chip both hang on clk_in)
xlog clk_in rst_n bs test_conv
+ {trim_pins}
+ {dc_load_pins}
+ {hb_load_pin} cal rst_int d_valid dc_valid hb
+ d0 d1 d2 d3 d4 d5 d6 dc0 dc1 dc2 dc3 dc4 dc5 dc6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid letherm_logic
* Extraction hooks, idle in the 64-cycle run: an ac probe current into vcm (0 A at dc) for
* the OTA's gain; two switches that hold vbe1 and vbe2 on ground for the injection run
* (open: 1e12 Ohm, under 1 pA against Q1's 1 uA); a switch that forces vcm to the slew step
* (open but in the slew run).
iprb 0 vcm dc 0 ac 1
{hold_bottom}vsr vsr 0 dc 0 pulse(0 0 0 1n 1n 1 2)
vsron sron 0 dc 0
ssr vcm vsr sron 0 lt_xsw
* The cells' .ic states (lt_phases' flip-flops, lt_comp's latch) held through the op and the ac,
* which keep .nodeset hints only until gmin stepping drops them; open (1e12 Ohm) in the
* transients, whose operating points hold the same nodes by .ic.
vhold_on hold_on 0 dc 1
{holds}.save v(vint) v(vcm) v(vcm_s) v(xafe.xcore.vg) v(phi1) v(phi2) v(bs) v(cal) v(xafe.rs) v(d_valid) v(dc_valid) v(hb) v(vbe1) v(vbe2)
+ v(xafe.t1) v(xafe.t2) v(xafe.v1) v(xafe.v0) v(xafe.a1) v(xafe.a2)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
+ v(dc0) v(dc1) v(dc2) v(dc3) v(dc4) v(dc5) v(dc6)
+ v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol={extract_reltol} noopiter
op
echo vbe_value: $&v(vbe1)
echo vbe2_value: $&v(vbe2)
echo vcm_value: $&v(vcm)
echo vcms_value: $&v(vcm_s)
echo vint_value: $&v(vint)
echo vg_value: $&v(xafe.xcore.vg)
set vcm0 = "$&v(vcm)"
ac dec 10 10 1e9
let again = mag(v(vint)/(v(vcm) - v(xafe.xcore.vg)))
wrdata {ac_table} again
alter vhold_on dc=0
alter vxon dc=1
alter vtc dc={vdd}
option reltol={run_reltol}
alter vsron dc=1
{slew}
tran 2n {t_slew} 0 {tmax}
wrdata {slew_table} v(vint)
alter vsron dc=0
option reltol={inj_reltol}
tran 2n {t_inj} 0 {tmax}
wrdata {inj_table} {inj_names}
option reltol={run_reltol}
{solver_options}
alter vxon dc=0
alter vtc dc={test_conv}
tran 2n {t_stop} 0 {tmax}
wrdata {table} v(vint) v(vcm) v(phi1) v(phi2) v(bs) v(cal) v(xafe.rs) v(d_valid) v(dc_valid) v(hb)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
+ v(dc0) v(dc1) v(dc2) v(dc3) v(dc4) v(dc5) v(dc6)
+ v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
"""


def injection_steps(table, vdd, k=K_INJ):
    """The held cycles of the injection run (afe_terms.injection_steps on this deck's nodes)."""
    return at.injection_steps(table, vdd, k, ref="v(vcm)", prefix="xafe.", with_patterns=True)


def header_reltol(header):
    """The reltol of signoff's header (its .option line), which the 64-cycle run keeps; ngspice's
    default where the header sets none."""
    found = re.findall(r"(?im)^\s*\.options?\b.*?\breltol\s*=\s*([-+0-9.eE]+)", Path(header).read_text())
    return float(found[-1]) if found else 1e-3


OP_VALUES = ["vbe", "vbe2", "vcm", "vcms", "vint", "vg"]


def word(table, prefix, when, vdd, bits=COUNT_BITS):
    """A word from the logic's bridged outputs (LSB first), read at time when."""
    return sum(int(lb.at(table["time"], table[f"v({prefix}{i})"], when) > vdd / 2) << i for i in range(bits))


def pins(value, bits):
    """Nodes for a word on the logic's input pins, LSB first: hi for a 1, 0 for a 0 (two's
    complement for a negative value)."""
    return " ".join("hi" if (value >> i) & 1 else "0" for i in range(bits))


def read_code(table, vdd, after):
    """CODE as the logic publishes it: the word at VALID's first rise after time after (the
    measured run's start), read 100 ns on. No such rise is an error."""
    rises = lb.crossings(table["time"], table["v(valid)"], vdd / 2)
    rises = rises[rises > after]
    if not len(rises):
        raise lb.BenchError(f"the logic's VALID did not rise after {after*1e6:.3f} us: no CODE in the transient")
    return word(table, "code", rises[0] + 100e-9, vdd, bits=CODE_BITS)


def first_after(times, when, what):
    """The first of times after when; its absence is an error, not an index fault."""
    later = times[times > when]
    if not len(later):
        raise lb.BenchError(f"no {what} after {when*1e6:.3f} us in the transient")
    return later[0]


def measure(table, vdd, mode, n=N):
    """The run's bits, counts and vint samples from the transient (n transfers a run)."""
    t = table["time"]
    half = vdd / 2
    phi1_up = lb.crossings(t, table["v(phi1)"], half)
    phi2_up = lb.crossings(t, table["v(phi2)"], half)
    phi2_down = lb.crossings(t, table["v(phi2)"], half, rising=False)
    resets = lb.crossings(t, table["v(xafe.rs)"], half)
    # The measured run starts at the reset after which N transfers follow before the next reset.
    # In calibration it is the run with cal high; in conversion the first run after the start.
    chosen = None
    for k, start in enumerate(resets):
        cal_high = lb.at(t, table["v(cal)"], start + 100e-9) > half
        if cal_high != (mode == "cal"):
            continue
        after = phi2_up[phi2_up > start]
        nxt = resets[k + 1] if k + 1 < len(resets) else None
        if nxt is None or len(after) < n:
            continue
        pulses = int(np.sum((phi2_up > start) & (phi2_up < nxt)))
        if pulses <= 1:
            continue  # resets back to back (the wait): no run in between
        chosen = (start, nxt, pulses)
        break
    if chosen is None:
        raise lb.BenchError(f"no complete {mode} run between two resets in the transient")
    start, nxt, pulses = chosen
    if pulses != n:
        raise lb.BenchError(f"{pulses} phi2 pulses between the resets at {start*1e6:.3f} us and {nxt*1e6:.3f} us, where the logic counts N = {n} transfers")
    rises = phi2_up[(phi2_up > start) & (phi2_up < nxt)]
    falls = np.array([first_after(phi2_down, r, "phi2 fall") for r in rises])
    bits = [int(v > half) for v in lb.at(t, table["v(bs)"], (rises + falls) / 2)]
    x_reset = float(lb.at(t, table["v(vint)"] - table["v(vcm)"], rises[0] - 1e-9))
    end = first_after(phi1_up, falls[-1], "phi1 rise")
    x_end = float(lb.at(t, table["v(vint)"] - table["v(vcm)"], end - 1e-9))
    next_bit = int(lb.at(t, table["v(bs)"], end + 200e-9) > half)
    # The logic's own count, read after its valid pulse for this run.
    valid = lb.crossings(t, table["v(dc_valid)" if mode == "cal" else "v(d_valid)"], half)
    valid = valid[valid > falls[-1]]
    if not len(valid):
        raise lb.BenchError(f"the logic gave no {'dc' if mode == 'cal' else 'd'}_valid pulse after the run ending at {falls[-1]*1e6:.3f} us")
    logic_count = word(table, "dc" if mode == "cal" else "d", valid[0] + 100e-9, vdd)
    return dict(bits=bits, x_reset=x_reset, x_end=x_end, next_bit=next_bit, logic_count=logic_count, start=start)


TABLE_NAMES = (["time", "v(vint)", "v(vcm)", "v(phi1)", "v(phi2)", "v(bs)", "v(cal)", "v(xafe.rs)", "v(d_valid)", "v(dc_valid)"]
               + [f"v(d{i})" for i in range(COUNT_BITS)] + [f"v(dc{i})" for i in range(COUNT_BITS)]
               + ["v(valid)"] + [f"v(code{i})" for i in range(CODE_BITS)])
INJ_NAMES = ["time", "v(vint)", "v(vcm)"] + at.injection_names("xafe.")
SLEW_NAMES = ["time", "v(vint)"]


def header_temp(header):
    """The temperature (C) of signoff's header (its .temp line)."""
    found = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", Path(header).read_text())
    if not found:
        raise lb.BenchError(f"{header}: no .temp line in signoff's header")
    return float(found[-1])


def deck_includes(deck):
    """signoff's header and netlist, as the deck's first two .include lines name them."""
    found = re.findall(r"(?im)^\.include\s+(\S+)", Path(deck).read_text())
    if len(found) < 2:
        raise lb.BenchError(f"{deck}: the header's and the netlist's .include lines are missing")
    return found[0], found[1]


def read_session(folder, bench, vdd, mode):
    """What one finished session left in folder: the operating point's values, the measured run
    (measure), the injection run's held transfers, and the model's Part with every extracted
    term (model.converter.Part, one lane). Also used by docs/plots.py on a finished run's folder."""
    folder = Path(folder)
    log = (folder / f"{bench}.log").read_text(errors="replace")
    op = lb.read_values(log, OP_VALUES)
    # The operating point is phi1 with C_I under reset: the OTA follows vcm, so vint = vg.
    if abs(op["vint"] - op["vg"]) > 1e-3:
        raise lb.BenchError(f"at the operating point vint = {op['vint']:.4f} V and vg = {op['vg']:.4f} V differ: "
                            "C_I is not under reset there, so the offsets cannot be read")
    header, netlist = deck_includes(folder / f"{bench}.sp")
    caps = at.capacitors(netlist, at.cap_corner(header))
    ac = lb.read_table(folder / f"{bench}_ac.txt", ["frequency", "again"])
    a0, f_u = at.gbw(ac["frequency"], ac["again"])
    cmp_log = folder / f"{bench}_cmp.log"
    if not cmp_log.is_file():
        raise lb.BenchError(f"{cmp_log} was not written: the comparator's search did not run")
    cmp_os = at.read_comparator(cmp_log.read_text(errors="replace"), "run")
    slew = at.slew_rate(lb.read_table(folder / f"{bench}_slew.txt", SLEW_NAMES), "the slew's transient")
    bare = mc.Part(vbe=op["vbe"], dvbe=op["vbe2"] - op["vbe"], v_os=op["vg"] - op["vcm"], vcms=op["vcms"] - op["vcm"],
                   cmp_os=cmp_os, a0=a0, gbw=f_u, sr=slew, q_inj=0.0, temp_c=header_temp(header), **at.in_units(caps))
    try:
        steps, patterns = injection_steps(lb.read_table(folder / f"{bench}_inj.txt", INJ_NAMES), vdd)
        q_each = at.injection(bare, steps)
        q_inj = at.agree(q_each, bare.c_v, INJ_SPREAD, "the injection run", patterns)
    except lb.BenchError as error:
        raise lb.BenchError(f"Q_inj ({folder / f'{bench}_inj.txt'}): {error}") from None
    part = dataclasses.replace(bare, q_inj=q_inj)
    table = lb.read_table(folder / f"{bench}.txt", TABLE_NAMES)
    got = measure(table, vdd, mode)
    if mode == "conv":
        got["code"] = read_code(table, vdd, got["start"])
    return dict(op=op, got=got, q_each=q_each, part=part, caps=caps)


def predict(session, mode):
    """The model's run (model.converter.run, noise off, with the x trace) from the measured run's
    bit 1: one lane."""
    return mc.run(session["part"], N, mc.CONVERSION if mode == "conv" else mc.CALIBRATION,
                  session["got"]["bits"][0], None, noise=False, trace=True)


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in ("conv", "cal"):
        lb.fail("run64", f"the mode must be 'conv' or 'cal', not {' '.join(sys.argv[1:])!r}")
    bench = f"{mode}64"
    try:
        env = lb.settings()
        vdd, folder = env["VDD"], env["DIR"]
        clk = clock.from_env()
        t_clk = clk.period  # cycle 1 rises one period in (benches/clock.py)
        # The stop comes 0.38 us after the run's valid pulse (conv64 at tt: d_valid at 69.52 us;
        # cal64 at tt, sample 1: dc_valid at 72.52 us, the calibration's wait being longer), and in
        # conv64 0.38 us after VALID, CODE_LATENCY cycles after d_valid
        t_stop = t_clk + (N + 4 + (CODE_LATENCY if mode == "conv" else WAIT - 1)) * clk.period + 0.9e-6
        # The injection run's length as before: its held cycles are read from the reset's phi2 at
        # 0.53 us (C_I is reset once in it, in the start's phi1), but the logic (d_cosim) keeps its
        # state into the 64-cycle transient, whose sequence then depends on where this run stops:
        # stopped after the four held cycles (4.98 us), the 64-cycle run of conv64 and cal64 at tt
        # began without its wait's resets and found no run between two resets (build/final_tt at
        # 7e22726).
        t_inj = t_clk + (WAIT + K_INJ + 2) * clk.period
        deck = folder / f"{bench}.sp"
        afe = lb.level_text("spice/letherm_afe.spice")
        deck.write_text(DECK.format(
            mode=mode, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
            afe=afe, logic=lb.project_file("spice/letherm_logic.spice"),
            vdd=vdd, t_rst=f"{t_clk + 0.7 * clk.period:g}", t_rst2=f"{t_clk + 0.7 * clk.period + 20e-9:g}",
            clock=SOLVER.source(clk, vdd, max(t_stop, t_inj)), solver_options=SOLVER.options(),
            clock_about=f"{clk.freq / 1e6:g} MHz, {clk.duty * 100:g} % duty, {clk.tedge * 1e9:g} ns edges through {clk.rclk:g} Ohm",
            test_conv=vdd if mode == "conv" else 0, t_stop=f"{t_stop:g}", table=folder / f"{bench}.txt",
            t_inj=f"{t_inj:g}", inj_table=folder / f"{bench}_inj.txt",
            hold_bottom=at.HOLD_BOTTOM, ac_table=folder / f"{bench}_ac.txt", slew=at.slew_lines("vsr", "$vcm0"),
            t_slew=f"{at.SLEW_END:g}", slew_table=folder / f"{bench}_slew.txt", inj_reltol=f"{at.INJ_RELTOL:g}",
            inj_names=" ".join(INJ_NAMES[1:]),
            holds=lb.ic_holds(Path(env["SIGNOFF_NETLIST"]).read_text(), afe, "xafe", "hold_on"),
            tmax=TMAX, extract_reltol=EXTRACT_RELTOL, run_reltol=header_reltol(env["SIGNOFF_HEADER"]),
            trim_pins=pins(16 * TRIM, 16), dc_load_pins=pins(DC_LOAD, 7), hb_load_pin=pins(HB_LOAD, 1)))
        log = lb.ngspice(deck, folder / f"{bench}.log")
        # the comparator's offset in its own deck, inp at this session's vcm_s
        vcms = lb.read_values(log, ["vcms"])["vcms"]
        at.comparator_offsets(env, folder, [("run", header_temp(env["SIGNOFF_HEADER"]), vcms)], f"{bench}_cmp")
        session = read_session(folder, bench, vdd, mode)
    except lb.BenchError as error:
        lb.fail(bench, str(error))

    got, op, part, q_each = session["got"], session["op"], session["part"], session["q_each"]
    bits = got["bits"]
    d_tr = bits.count(0)
    if got["logic_count"] != d_tr:
        lb.fail(bench, f"the logic counted {got['logic_count']} where the sampled bits hold {d_tr} zeros")
    v_res_tr = got["x_reset"] - got["x_end"]
    vbe, dvbe = op["vbe"], op["vbe2"] - op["vbe"]
    run = predict(session, mode)
    model_d, model_v_res = int(run.d[0]), float(run.v_res[0])
    c_v, c_a, c_i = part.c_v, part.c_a, part.c_i  # extracted, in unit capacitors

    lb.figure("ota_os_mv", float(part.v_os) * 1e3)
    lb.figure("vcm_s_os_mv", float(part.vcms) * 1e3)
    lb.figure("a0_db", 20 * np.log10(float(part.a0)))
    lb.figure("gbw_mhz", float(part.gbw) / 1e6)
    lb.figure("sr_v_per_us", float(part.sr) / 1e6)
    lb.figure("cmp_os_mv", float(part.cmp_os) * 1e3)
    lb.figure("cmp_os_res_mv", at.cmp_resolution() * 1e3)
    lb.figure("q_inj_cv_mv", float(part.q_inj) / c_v * 1e3)  # Q_inj / C_V, the architecture's term
    lb.figure("q_inj_spread_cv_mv", float(np.ptp(q_each)) / c_v * 1e3)  # max - min over the K held cycles
    lb.figure("c_a_over_c_v", c_a / c_v)
    lb.figure("c_i_over_c_v", c_i / c_v)
    lb.figure("c_p_ff", part.c_p * part.cu * 1e15)
    lb.figure("tau_ns", float(part.tau) * 1e9)
    lb.figure("vbe_mv", vbe * 1e3)
    lb.figure("dvbe_mv", dvbe * 1e3)
    lb.figure("x_reset_mv", got["x_reset"] * 1e3)
    lb.figure("model_x0_mv", float(run.x[0][0]) * 1e3)
    lb.figure("count", d_tr)
    lb.figure("model_count", model_d)
    lb.figure("vres_mv", v_res_tr * 1e3)
    lb.figure("model_vres_mv", model_v_res * 1e3)
    if mode == "conv":
        # CODE: the logic's against the model's arithmetic on the logic's own count (D1 = d_tr).
        code_logic = cal.code(d_tr, got["next_bit"], cal.correction16(DC_LOAD, HB_LOAD, d_tr, N), 16 * TRIM, N)
        if got["code"] != code_logic:
            lb.fail(bench, f"the logic's CODE is {got['code']} where model.calibration gives {code_logic} for its count {d_tr}")
        model_code = cal.code(model_d, int(run.next_bit[0]), cal.correction16(DC_LOAD, HB_LOAD, model_d, N), 16 * TRIM, N)
        est_tr = cb.estimate(d_tr, N, v_res_tr, vbe, dvbe, c_v, c_a, c_i)
        est_m = cb.estimate(model_d, N, model_v_res, vbe, dvbe, c_v, c_a, c_i)
        lb.figure("count_err", abs(d_tr - model_d))
        lb.figure("estimate_mv", est_tr * 1e3)
        lb.figure("estimate_err_mv", abs(est_tr - est_m) * 1e3)
        lb.figure("code", got["code"])
        lb.figure("model_code", model_code)
        lb.figure("code_err", abs(got["code"] - model_code))
    else:
        os_tr = cb.offset_from_calibration(d_tr, N, v_res_tr, vbe, c_v, c_i)
        os_m = cb.offset_from_calibration(model_d, N, model_v_res, vbe, c_v, c_i)
        lb.figure("offset_mv", os_tr * 1e3)
        lb.figure("model_offset_mv", os_m * 1e3)
        lb.figure("offset_err_mv", abs(os_tr - os_m) * 1e3)


if __name__ == "__main__":
    main()
