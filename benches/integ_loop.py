"""integ_loop: the integrator core in its three feedback configurations (ac): the OTA's
gain at 10 Hz in the loop (A0, read as below) and the loop's phase margin, with the bias as
in use.

    python3 benches/integ_loop.py     (run by signoff: signoff sim signoff/letherm.toml integ_loop)

The loop (OTA -> vint -> C_I -> vg -> the OTA's - input) is closed inside integ_core, on
the net vg. The loop gain T is read where the loop enters the OTA, at the gates of its
input device on vg, by Middlebrook's double injection on a copy of integ_core in which
those gates are moved to a port of their own (benches/loopgain.py): the copy is made from
the very netlist that signoff supplies, schematic or extracted; the gates moved are the
lt_ota instance's inn on the schematic, and every MOS whose gate is vg in an extracted
netlist (the input pair's fingers). The first cut read T = H/(1 - H), H = v(vg)/v(vcm) with
the + input driven, which holds only for an OTA with out = A (v+ - v-): the input pair's
mirror and its tail answer the two inputs differently near the crossover, and on the
drawn core at ff_hot that reading gave 59.8 deg in reset where the double injection gives
50.4 deg (design failures, "The integrator's loop read from the closed loop"). It is
printed beside, as pm_h_deg, and the bench checks its own injection on a known loop
(loopgain.KNOWN, closed form) in the same session.

The OTA's gain in the configuration is read as A0 = v(vint)/(v(vcm) - v(vg)) at 10 Hz,
with the + input driven (vcm carries 1 V ac) and the loop closed. vg then follows vcm, so
both inputs move together and A0 includes the OTA's common-mode response: it is not the
OTA's differential gain (the output's response to the - input with the + input held).

Configurations (static enables, en = vdd closes):
  phi2  (transfer, bs = 0, C_A bottom on vbe2): t2, v0, a2 on; beta ~0.35.
  hold  (phi1: only C_I around the OTA; top plates sampling): t1, v1, a1 on; beta ~0.85.
  reset (rs on, top plates sampling): rs, t1, v1, a1 on; beta = 1.
In phi2 and hold vg has no dc path, so the reset switch is held barely on, as a ~30 MOhm
leak (its gate from a replica nfet_01v8_lvt carrying 1 nA: R = n kT/q / 1 nA at every
corner); it sets vint = vg = vcm + V_os at dc and its pole with C_I (~10 kHz) lies three
decades below the crossover.
Bias as in use (design review of the first cut, FC1): vbp, the quiet vcm and vcm_s from
lt_bias, vbe1 and vbe2 from lt_bjt on that vbp; the OTA's + input is lt_bias's vcm followed
by an ideal source that carries the ac drive. vint carries 50 fF for the comparator's input
and its wire.

Prints gain_db (worst A0 of the three, dB) and pm_deg (worst phase margin of T), and per
configuration gain_<c>_db, pm_<c>_deg, ugf_<c>_mhz, pm_h_<c>_deg (the closed-loop reading);
pm_h_deg; iu_ua, the unit current I_u of this corner (a unit pfet copy of vbp);
check_mb_err_deg, the known case's error (at most loopgain.CHECK_DEG, or the bench fails).
"""

import sys

import numpy as np

import lt_bench as lb
import loopgain as lg

BENCH = "integ_loop"
BIAS_CELLS = ("lt_bias", "lt_bjt")
CONFIGS = {  # t1 t2 v1 v0 a1 a2 rs (rs 0: the leak)
    "phi2": (0, 1, 0, 1, 0, 1, 0),
    "hold": (1, 0, 1, 0, 1, 0, 0),
    "reset": (1, 0, 1, 0, 1, 0, 1),
}

DECK = """* integ_loop: the integrator core's loop gain in its three feedback configurations
.include {header}
.include {netlist}
{split}
{known_amp}
vdd vdd 0 {vdd}
* bias and VBE references as in use: vbp, vcm and vcm_s from lt_bias, vbe1 and vbe2 from lt_bjt
xbias vdd 0 vbp vbn vcm_q vcm_s lt_bias
xbjt vdd 0 vbp vbe1 vbe2 lt_bjt
* the OTA's + input: lt_bias's quiet vcm, followed by an ideal source that carries the ac drive
ecm vcm_f 0 vcm_q 0 1
vcm vcm vcm_f dc 0 ac 0
* unit pfet copy of vbp (the interface's W=2 L=2 unit, drain at 0.6 V, own supply): prints I_u
vddp vddp 0 {vdd}
xmu pu vbp vddp vddp sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vpu pu 0 0.6
* reset-switch leak gate: replica of the rs NMOS (Wn = 1, L = 0.15) at 1 nA, source on vcm's level
erep srep 0 vcm_q 0 1
irep vdd glk 1n
xmrep glk glk srep 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* enables: each a 0/1 source scaled to vdd, complement = vdd - en; rs: 1 closes it, 0 selects the leak gate
{enables}vcrs crs 0 0
brs rs 0 v = v(crs) > 0.5 ? v(vdd) : v(glk)
brsb rsb 0 v = v(crs) > 0.5 ? 0 : v(vdd)
* the core, its input gates on their own port x; the double injection between vg (y) and x
xdut vdd 0 vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb ny nx integ_core_split
vinj nj ny dc 0 ac 0
vam nj nx dc 0
iinj 0 nj dc 0 ac 0
ccomp vint 0 50f
* the known case, split the same way: its input Cg on x, its output y fed back through the injection
xk 0 kx ky known_amp
ckg kx 0 {cg}
vkinj kn ky dc 0 ac 0
vkam kn kx dc 0
ikinj 0 kn dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

RUN = """* ---- {name}
{enables}op
let vint_op = v(vint)
echo "{name}_vint_value: $&vint_op"
let iu_ua = i(vpu)*1e6
echo "{name}_iu_value: $&iu_ua"
alter vinj ac=1
alter vkinj ac=1
ac dec 40 10 2e9
{write_v}alter vinj ac=0
alter vkinj ac=0
alter iinj ac=1
alter ikinj ac=1
ac dec 40 10 2e9
{write_i}alter iinj ac=0
alter ikinj ac=0
alter vcm ac=1
ac dec 40 10 2e9
{write_h}alter vcm ac=0
"""


def run_text(name, folder, config):
    """One configuration's runs: the voltage injection, the current injection (the known case's
    alongside), and the + input's drive, each written to its own file."""
    t1, t2, v1, v0, a1, a2, rs = config
    return RUN.format(
        name=name, enables=lg.set_enables(t1=t1, t2=t2, v1=v1, v0=v0, a1=a1, a2=a2, rs=rs),
        write_v=lg.wrdata_complex(folder / f"{name}_v.txt", tv="-v(ny)/v(nj)", ktv="-v(ky)/v(kn)"),
        write_i=lg.wrdata_complex(folder / f"{name}_i.txt", ti="i(vinj)/i(vam)", kti="i(vkinj)/i(vkam)"),
        write_h=lg.wrdata_complex(folder / f"{name}_h.txt", h="v(ny)/v(vcm)", a="v(vint)/(v(vcm) - v(nx))"))


def select_vg_gates(words):
    """The words that put the OTA's input on vg: the lt_ota instance's inn (schematic) or the
    gate of a MOS (extracted); a MOS with a gate on vg that is not a PMOS of the pair is an error."""
    if words[0][:1].lower() == "x" and words[-1].lower() == "lt_ota" and len(words) == 8:
        return 4 if words[4].lower() == "vg" else None  # lt_ota: VDD VSS inp inn out vbp
    if lg.is_mos(words) and words[2].lower() == "vg":
        if "pfet" not in words[5].lower():
            raise lb.BenchError(f"integ_core: {words[0]} ({words[5]}) has its gate on vg and is not the OTA's PMOS input pair")
        return 2
    return None


def read(path):
    """Frequency and the complex columns (pairs of real and imaginary parts) of a wrdata file."""
    table = lb.read_table(path, ["frequency"])
    with open(path) as handle:
        names = handle.readline().split()
    columns = [table[name.lower()] for name in names[1:]]
    return table["frequency"], [columns[k] + 1j * columns[k + 1] for k in range(0, len(columns), 2)]


def main():
    try:
        env = lb.settings()
        folder = env["DIR"]
        netlist = open(env["SIGNOFF_NETLIST"]).read()
        split, moved = lg.split_copy(netlist, "integ_core", "vgx", select_vg_gates, expose=["vg"])
        # the bias cells, from the leaf sheet's netlist where signoff supplies none (the drawn core's own configuration)
        leaves = lb.project_file("build/xschem/letherm_leaves.spice").read_text()
        for cell in BIAS_CELLS:
            if not lg.defines(netlist, cell):
                split += "\n".join(lg.subckt_lines(leaves, cell)) + "\n"
        if not moved:
            raise lb.BenchError("integ_core: no gate on vg to split (neither an lt_ota instance with inn = vg nor a MOS gate)")
        runs = "".join(run_text(name, folder, config) for name, config in CONFIGS.items())
        deck = folder / f"{BENCH}.sp"
        deck.write_text(DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], split=split,
                                    known_amp=lg.KNOWN_AMP.format(**lg.KNOWN), vdd=env["VDD"], runs=runs, cg=lg.KNOWN["cg"],
                                    enables=lg.static_enables(("t1", "t2", "v1", "v0", "a1", "a2"), ("t1", "t2", "v1", "v0", "a1", "a2"))))
        log = lb.ngspice(deck, folder / f"{BENCH}.log")
        got = lb.read_values(log, [f"{name}_{k}" for name in CONFIGS for k in ("vint", "iu")])
        figures = {}
        for name in CONFIGS:
            freq, (tv, ktv) = read(folder / f"{name}_v.txt")
            _, (ti, kti) = read(folder / f"{name}_i.txt")
            _, (h, a0) = read(folder / f"{name}_h.txt")
            ugf, pm = lg.crossover(freq, lg.double_injection(tv, ti), f"{name} (double injection)")
            _, pm_h = lg.crossover(freq, h / (1 - h), f"{name} (H/(1 - H))")
            figures[name] = dict(gain=20 * np.log10(abs(a0[0])), pm=pm, ugf=ugf, pm_h=pm_h, f0=freq[0])
            if name == "phi2":
                _, known_pm = lg.crossover(freq, lg.double_injection(ktv, kti), "known case")
                _, true_pm = lg.crossover(freq, lg.known_loop_gain(freq, **lg.KNOWN), "known case, closed form")
        if abs(figures["phi2"]["f0"] - 10) > 1e-6:
            raise lb.BenchError(f"the ac sweep starts at {figures['phi2']['f0']} Hz, where A0 is read at 10 Hz")
    except lb.BenchError as error:
        lb.fail(BENCH, str(error))

    err = abs(known_pm - true_pm)
    if err > lg.CHECK_DEG:
        lb.fail(BENCH, f"the known case reads {known_pm:.2f} deg by the double injection where its closed form gives {true_pm:.2f} deg")
    lb.figure("iu_ua", got["phi2_iu"])
    lb.figure("gates_split", len(moved))
    for name, f in figures.items():
        lb.figure(f"vint_op_{name}_v", got[f"{name}_vint"])
        lb.figure(f"gain_{name}_db", f["gain"])
        lb.figure(f"pm_{name}_deg", f["pm"])
        lb.figure(f"ugf_{name}_mhz", f["ugf"] / 1e6)
        lb.figure(f"pm_h_{name}_deg", f["pm_h"])
    lb.figure("check_mb_err_deg", err)
    lb.figure("pm_h_deg", min(f["pm_h"] for f in figures.values()))
    lb.figure("gain_db", min(f["gain"] for f in figures.values()))
    lb.figure("pm_deg", min(f["pm"] for f in figures.values()))


if __name__ == "__main__":
    sys.exit(main())
