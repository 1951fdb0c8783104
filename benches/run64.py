"""conv64 and cal64: a 64-cycle run of the whole front end on transistors, with
the logic in Verilator through d_cosim (N = 64, WAIT = 4), against the model.

  python3 benches/run64.py conv    conv64: count_err, estimate_err_mv
  python3 benches/run64.py cal     cal64: offset_err_mv

One ngspice session holds the operating point (VBE, dVBE at the ports, the
OTA's offset and the vcm_s buffer's) and the 64-cycle transient, so both share
one mismatch draw. The model then runs the same 64 cycles from the same first
bit and state (vint after the reset) with those values, and its count and
residue are the prediction. Switch charge injection and the OTA's finite gain
are not extracted yet (design review O5). The bench checks that the transfers
counted (phi2 pulses between two resets) equal N and that the logic's count
equals the bits it sampled; a mismatch is an error, not a figure.

Sample instants (architecture, "Timing"): vint after the reset is read at the
rise of cycle 1's phi2; vint after the N-th transfer at the rise of the next
phi1 (before its delayed reset); bit k in the middle of phi2 of cycle k, when
the comparator's latch holds it.
"""

import sys

import numpy as np

import lt_bench as lb

sys.path.insert(0, str(lb.ROOT))
from model import charge_balance as cb  # noqa: E402

N = 64
WAIT = 4
CELLS = ("integ_core", "lt_bias", "lt_bjt", "lt_comp", "lt_phases")
PERIOD = 1e-6
C_V, C_A, C_I = 2.0, 22.0, 16.0  # unit counts of lt_caps: the first cut takes the drawn ratio

DECK = """* Letherm {mode}64: whole front end on transistors, logic by d_cosim
.include {header}
.include {netlist}
{afe}
.include {logic}
vdd vdd 0 {vdd}
* the clock pin: 1 MHz through 1 kOhm, 20 ns edges, CLK high = phi1; it starts high, so the
* operating point is phi1 with C_I under reset (started low, the OTA rails there and the
* first reset throws vcm, whose slow recovery then shifts every transfer)
vclk clks 0 pulse({vdd} 0 {t_fall} 20n 20n 480n 1u)
rclk clks clk_in 1k
vrst rst_n 0 pwl(0 0 {t_rst} 0 {t_rst2} {vdd})
vtc test_conv 0 {test_conv}
xafe vdd 0 clk_in cal rst_int bs phi1 phi2 vint vcm vcm_s vbe1 vbe2 vbp letherm_afe
xlog clks rst_n bs test_conv cal rst_int d_valid dc_valid hb
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 letherm_logic
.save v(vint) v(vcm) v(vcm_s) v(xafe.xcore.vg) v(phi1) v(phi2) v(bs) v(cal) v(xafe.rs) v(d_valid) v(dc_valid) v(hb) v(vbe1) v(vbe2)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10)
+ v(dc0) v(dc1) v(dc2) v(dc3) v(dc4) v(dc5) v(dc6) v(dc7) v(dc8) v(dc9) v(dc10)
.control
set num_threads=1
op
echo vbe_value: $&v(vbe1)
echo vbe2_value: $&v(vbe2)
echo vcm_value: $&v(vcm)
echo vcms_value: $&v(vcm_s)
echo vint_value: $&v(vint)
echo vg_value: $&v(xafe.xcore.vg)
tran 2n {t_stop} 0 5n
set wr_singlescale
set wr_vecnames
wrdata {table} v(vint) v(vcm) v(phi1) v(phi2) v(bs) v(cal) v(xafe.rs) v(d_valid) v(dc_valid) v(hb)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10)
+ v(dc0) v(dc1) v(dc2) v(dc3) v(dc4) v(dc5) v(dc6) v(dc7) v(dc8) v(dc9) v(dc10)
.endc
.end
"""


def integrator(op):
    """The model's integrator, with the offsets read at the operating point of the same session
    (same mismatch draw): the OTA's (vg - vcm with C_I under reset) and the vcm_s buffer's
    (vcm_s - vcm), which the top plates see every cycle; the comparator's reference is vcm_s.
    Switch charge injection is not extracted yet (design review O5): it stays in the difference."""
    return cb.Integrator(c_v=C_V, c_a=C_A, c_i=C_I, v_os=op["vg"] - op["vcm"],
                         vcm_s_err=op["vcms"] - op["vcm"], v_cmp=op["vcms"] - op["vcm"])


OP_VALUES = ["vbe", "vbe2", "vcm", "vcms", "vint", "vg"]


def word(table, prefix, when, vdd):
    """An 11-bit word from the logic's bridged outputs, read at time when."""
    return sum(int(lb.at(table["time"], table[f"v({prefix}{i})"], when) > vdd / 2) << i for i in range(11))


def measure(table, vdd, mode):
    """The run's bits, counts and vint samples from the transient."""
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
        if nxt is None or len(after) < N:
            continue
        pulses = int(np.sum((phi2_up > start) & (phi2_up < nxt)))
        if pulses <= 1:
            continue  # resets back to back (the wait): no run in between
        chosen = (start, nxt, pulses)
        break
    if chosen is None:
        raise lb.BenchError(f"no complete {mode} run between two resets in the transient")
    start, nxt, pulses = chosen
    if pulses != N:
        raise lb.BenchError(f"{pulses} phi2 pulses between the resets at {start*1e6:.3f} us and {nxt*1e6:.3f} us, where the logic counts N = {N} transfers")
    rises = phi2_up[(phi2_up > start) & (phi2_up < nxt)]
    falls = np.array([phi2_down[phi2_down > r][0] for r in rises])
    bits = [int(v > half) for v in lb.at(t, table["v(bs)"], (rises + falls) / 2)]
    x_reset = float(lb.at(t, table["v(vint)"] - table["v(vcm)"], rises[0] - 1e-9))
    end = phi1_up[phi1_up > falls[-1]][0]
    x_end = float(lb.at(t, table["v(vint)"] - table["v(vcm)"], end - 1e-9))
    next_bit = int(lb.at(t, table["v(bs)"], end + 200e-9) > half)
    # The logic's own count, read after its valid pulse for this run.
    valid = lb.crossings(t, table["v(dc_valid)" if mode == "cal" else "v(d_valid)"], half)
    valid = valid[valid > falls[-1]]
    if not len(valid):
        raise lb.BenchError(f"the logic gave no {'dc' if mode == 'cal' else 'd'}_valid pulse after the run ending at {falls[-1]*1e6:.3f} us")
    logic_count = word(table, "dc" if mode == "cal" else "d", valid[0] + 100e-9, vdd)
    return dict(bits=bits, x_reset=x_reset, x_end=x_end, next_bit=next_bit, logic_count=logic_count, start=start)


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in ("conv", "cal"):
        lb.fail("run64", f"the mode must be 'conv' or 'cal', not {' '.join(sys.argv[1:])!r}")
    bench = f"{mode}64"
    try:
        env = lb.settings()
        vdd, folder = env["VDD"], env["DIR"]
        t_clk = 1e-6
        t_stop = t_clk + (N + 4 + (0 if mode == "conv" else WAIT + 2)) * PERIOD + 0.9e-6
        deck = folder / f"{bench}.sp"
        deck.write_text(DECK.format(
            mode=mode, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
            afe=lb.level_text("spice/letherm_afe.spice"), logic=lb.project_file("spice/letherm_logic.spice"),
            vdd=vdd, t_fall=f"{t_clk - 0.5e-6:g}", t_rst=f"{t_clk + 0.7e-6:g}", t_rst2=f"{t_clk + 0.72e-6:g}",
            test_conv=vdd if mode == "conv" else 0, t_stop=f"{t_stop:g}", table=folder / f"{bench}.txt"))
        log = lb.ngspice(deck, folder / f"{bench}.log")
        op = lb.read_values(log, OP_VALUES)
        vbe, dvbe = op["vbe"], op["vbe2"] - op["vbe"]
        # The operating point is phi1 with C_I under reset: the OTA follows vcm, so vint = vg.
        if abs(op["vint"] - op["vg"]) > 1e-3:
            raise lb.BenchError(f"at the operating point vint = {op['vint']:.4f} V and vg = {op['vg']:.4f} V differ: "
                                "C_I is not under reset there, so the offsets cannot be read")
        names = ["time", "v(vint)", "v(vcm)", "v(phi1)", "v(phi2)", "v(bs)", "v(cal)", "v(xafe.rs)", "v(d_valid)", "v(dc_valid)"]
        names += [f"v(d{i})" for i in range(11)] + [f"v(dc{i})" for i in range(11)]
        got = measure(lb.read_table(folder / f"{bench}.txt", names), vdd, mode)
    except lb.BenchError as error:
        lb.fail(bench, str(error))

    bits = got["bits"]
    d_tr = bits.count(0)
    if got["logic_count"] != d_tr:
        lb.fail(bench, f"the logic counted {got['logic_count']} where the sampled bits hold {d_tr} zeros")
    v_res_tr = got["x_reset"] - got["x_end"]
    model_mode = cb.CONVERSION if mode == "conv" else cb.CALIBRATION
    integ = integrator(op)
    model = cb.run(N, vbe, dvbe, integ, mode=model_mode, x0=got["x_reset"], first_bit=bits[0])

    lb.figure("ota_os_mv", integ.v_os * 1e3)
    lb.figure("vcm_s_os_mv", integ.vcm_s_err * 1e3)
    lb.figure("vbe_mv", vbe * 1e3)
    lb.figure("dvbe_mv", dvbe * 1e3)
    lb.figure("count", d_tr)
    lb.figure("model_count", model.d)
    lb.figure("vres_mv", v_res_tr * 1e3)
    lb.figure("model_vres_mv", model.v_res * 1e3)
    if mode == "conv":
        est_tr = cb.estimate(d_tr, N, v_res_tr, vbe, dvbe, C_V, C_A, C_I)
        est_m = cb.estimate(model.d, N, model.v_res, vbe, dvbe, C_V, C_A, C_I)
        lb.figure("count_err", abs(d_tr - model.d))
        lb.figure("estimate_mv", est_tr * 1e3)
        lb.figure("estimate_err_mv", abs(est_tr - est_m) * 1e3)
    else:
        os_tr = cb.offset_from_calibration(d_tr, N, v_res_tr, vbe, C_V, C_I)
        os_m = cb.offset_from_calibration(model.d, N, model.v_res, vbe, C_V, C_I)
        lb.figure("offset_mv", os_tr * 1e3)
        lb.figure("model_offset_mv", os_m * 1e3)
        lb.figure("offset_err_mv", abs(os_tr - os_m) * 1e3)


if __name__ == "__main__":
    main()
