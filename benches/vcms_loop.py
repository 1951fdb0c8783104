"""vcms_loop: the loop gain of the vcm_s buffer in lt_bias (design review FC5), with its
real load, in each phase (ac).

    python3 benches/vcms_loop.py        (run by signoff: signoff sim signoff/letherm.toml vcms_loop)

The buffer is a unity-gain follower: a PMOS pair whose - input (MI2's gate) is tied to
its own output vcm_s inside lt_bias, so the loop is closed on one net inside the cell.
The load is the cell's real one: integ_core (t1, the top-plate capacitance of C_V and
C_A, their bottom-plate switches on lt_bjt's vbe1 and vbe2), lt_comp's input (inp =
vcm_s, clk = phi1) and the buffer's own 0.5 pF, in three static configurations:
  phi1_conv  t1, v1, a1 on: top plates sampling, C_V and C_A bottoms on vbe1 (conversion)
  phi1_cal   t1, v0, a2 on: C_V bottom on VSS, C_A on vbe2 (calibration, bs = 0)
  phi2       t2, v0, a2 on: t1 open, vcm_s carries only its own node (lightest load)
rs is on in all three, so the OTA (which the buffer does not drive) has a dc path.

The figure is the loop gain T at the loop's one feedback input, MI2's gate, by
Middlebrook's double injection (voltage, then current, at a break of that gate from
vcm_s): T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(out side)/v(gate side) with a series
voltage source, Ti = i(out side)/i(gate side) with a shunt current source. It is exact
for a linear network whatever the impedances on either side of the break; the voltage
injection alone is not (MI2's gate capacitance, ~0.7 to 2.8 pF to the tail, is of the
order of the load). The break needs a copy of lt_bias with MI2's gate on a port of its
own: this script makes it from the very netlist that signoff supplies ($SIGNOFF_NETLIST),
by moving the gate of the one MOS device whose gate is vcm_s (an error if there is not
exactly one, or if its drain is not vcm_s), and the bench checks that the copy and the
cell have the same operating point (vcm_s within 1 uV).

Why not H = v(vcm_s)/v(vcm) with an ac source on the + input (vcm) and T = H/(1 - H),
the closed-loop reading that integ_loop uses: it equals the loop gain only when the
amplifier answers its two inputs alike, out = A (v+ - v-). In this five-transistor
follower the + input's signal passes the mirror (MI1 -> ML1 -> ML2, its pole at da) and,
above the tail pole (1 pF on the tail), the - input's does not, so H/(1 - H) is the loop
gain of another loop (the closed-loop poles are the same, the margins are not). With the
top plates open it read 60.3 to 61.4 deg where the double injection read 68.8 to 73.7 deg
on the first cut (8-unit tail, W = 32 pair, schematic core); with the 24-unit tail, the
W = 128 pair and the extracted core it reads 61.1 / 60.7 / 62.3 deg against 63.0 / 66.3 /
60.5 deg at tt / ss_cold / ff_hot: lower at two corners, higher at the third, so it is no
bound either way. It is printed beside, as pm_h_deg.

Known case, in the same run: a behavioural loop with a one-pole transconductor
(gm R = 100, pole 100 kHz), an output resistance Ro = 5 kOhm into CL = 1 pF, and a
capacitive input Cg = 1 pF at the feedback input, whose loop gain is known in closed
form, T = gm R/(1 + s R C) / (1 + s Ro (CL + Cg)) (phase margin 61.8 deg). The double
injection on its split copy and H/(1 - H) on its unsplit copy (this amplifier answers
both inputs alike) must both read that margin within 0.5 deg, or the bench fails.

Prints (every figure with a sign is its magnitude):
  pm_deg            the row's figure: the worst phase margin of T over the configurations
  pm_h_deg          the worst margin that H/(1 - H) reads (lower here, see above)
  pm_<c>_deg, pm_h_<c>_deg, ugf_<c>_mhz, gain_<c>_db   per configuration
  tau_ns            closed-loop time constant 1/(2 pi f_-3dB) of H, worst of the phi1 loads
                    (the architecture asks tau <= 50 ns into 1.2 pF)
  zout_kohm         the follower's closed-loop output resistance at 1 kHz (vcm held),
                    worst configuration: it sets how far vcm_s moves while vbe1 recovers
                    under the top plates (bench vcms_kick)
  check_mb_err_deg, check_h_err_deg   the known case's errors (each at most 0.5 deg, or the bench fails)
  check_tv_err_deg  the known case read by the voltage injection alone (not exact: Cg loads Ro),
                    printed to show that the check tells a right reading from a wrong one
"""

import re
import sys

import loopgain as lg
import lt_bench as lb

BENCH = "vcms_loop"
CONFIGS = {  # t1 v1 a1 t2 v0 a2 ck
    "phi1_conv": (1, 1, 1, 0, 0, 0, 1),
    "phi1_cal": (1, 0, 0, 0, 1, 1, 1),
    "phi2": (0, 0, 0, 1, 1, 1, 0),
}
KNOWN = lg.KNOWN
CHECK_DEG = lg.CHECK_DEG


def split_copy(netlist_text):
    """lt_bias_split: a copy of lt_bias whose feedback device (the MOS whose gate is vcm_s)
    has its gate on an extra port vfb, so that the loop can be broken there."""
    head = lg.subckt_lines(netlist_text, "lt_bias")[0].split()
    if "vcm_s" not in [p.lower() for p in head[2:] if "=" not in p]:
        raise lb.BenchError(f"lt_bias has no port vcm_s (ports: {' '.join(head[2:])})")

    def feedback_gate(words):
        if not (lg.is_mos(words) and words[2].lower() == "vcm_s"):
            return None
        if words[1].lower() != "vcm_s":
            raise lb.BenchError(f"lt_bias: the device whose gate is vcm_s ({words[0]}) has its drain on {words[1]}, "
                                "not on vcm_s: it is not the follower's feedback device")
        return 2

    text, moved = lg.split_copy(netlist_text, "lt_bias", "vfb", feedback_gate)
    if len(moved) != 1:
        raise lb.BenchError(f"lt_bias has {len(moved)} MOS devices with their gate on vcm_s, where the follower has one "
                            f"(found: {moved})")
    return text


DECK = """* vcms_loop: loop gain of the vcm_s buffer with its real load
.include {header}
.include {netlist}
{split}
vdd vdd 0 {vdd}
* configuration controls (0/1), each enable scaled to vdd, complement = vdd - enable
{enables}brs rs 0 v = v(vdd)
brsb rsb 0 v = 0
* the buffer's load: lt_bjt on the buffer's own vbp, integ_core, lt_comp (inp = vcm_s, inn = vint)
.subckt vcms_load vdd vbp vcm vcm_s t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb ck
xbjt vdd 0 vbp vbe1 vbe2 lt_bjt
xcore vdd 0 vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb integ_core
xcmp vdd 0 vcm_s vint ck q lt_comp
.ends vcms_load
* copy H: the cell as it is; vcm (the + input) driven by an ideal source at its operating point
xbh vdd 0 hvbp hvbn hvcm hvcms lt_bias
rdrv hvcm hvcmd 1e15
vdrv hvcmd 0 dc 0.55 ac 1
xlh vdd hvbp hvcm hvcms t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb ck vcms_load
* copy Z: the cell as it is, vcm held at its operating point, 1 A ac into vcm_s (output impedance)
xbz vdd 0 zvbp zvbn zvcm zvcms lt_bias
rdz zvcm zvcmd 1e15
vdz zvcmd 0 dc 0.55
iz 0 zvcms dc 0 ac 1
xlz vdd zvbp zvcm zvcms t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb ck vcms_load
* copy V: split at MI2's gate (gate side vb, output side va), series voltage injection
xbv vdd 0 vvbp vvbn vvcm va vb lt_bias_split
vinj vb va dc 0 ac 1
xlv vdd vvbp vvcm va t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb ck vcms_load
* copy I: split at MI2's gate, shunt current injection on the gate side, vsen reads the output side's share
xbi vdd 0 ivbp ivbn ivcm ia ib lt_bias_split
vsen ib ia dc 0
iinj 0 ib dc 0 ac 1
xli vdd ivbp ivcm ia t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb ck vcms_load
* known case: a one-pole transconductor (gm R, R C), a buffer with Ro into CL, Cg at the feedback input
{known_amp}
* unsplit, symmetric amplifier, + input driven: H/(1 - H)
xkh kp kho kho known_amp
ckgh kho 0 {cg}
vkp kp 0 dc 0 ac 1
* split for the double injection
xkv 0 kvb kva known_amp
ckgv kvb 0 {cg}
vkinj kvb kva dc 0 ac 1
xki 0 kib kia known_amp
ckgi kib 0 {cg}
vksen kib kia dc 0
ikinj 0 kib dc 0 ac 1
.control
set num_threads=1
{runs}
.endc
.end
"""

# The loop gain by double injection (Middlebrook) on the split copies and H/(1 - H) on the
# unsplit one, as ngspice vectors named with the prefix p: {p}tm, {p}th, in dB and degrees.
LOOP = """let {p}h = v({h_out})/v({h_in})
let {p}th = {p}h/(1 - {p}h)
let {p}tv = -v({va})/v({vb})
let {p}iy = i({sen})
let {p}ti = {p}iy/(1 - {p}iy)
let {p}tm = ({p}tv*{p}ti - 1)/({p}tv + {p}ti + 2)
let {p}tmdb = db({p}tm)
let {p}tmph = 180/pi*cph({p}tm)
let {p}thdb = db({p}th)
let {p}thph = 180/pi*cph({p}th)
"""
BUFFER_LOOP = LOOP.format(p="", h_out="hvcms", h_in="hvcm", va="va", vb="vb", sen="vsen")
KNOWN_LOOP = LOOP.format(p="k", h_out="kho", h_in="kp", va="kva", vb="kvb", sen="vksen")

RUN = """* ---- configuration {name}
{enables}alter rdrv = 1e15
alter rdz = 1e15
op
let vq = v(hvcm)
let vqz = v(zvcm)
alter vdrv dc = $&vq
alter vdz dc = $&vqz
alter rdrv = 1e-3
alter rdz = 1e-3
op
let dsv = ((v(va) - v(vvcm)) - (v(hvcms) - v(hvcm)))*1e6
let dsi = ((v(ia) - v(ivcm)) - (v(hvcms) - v(hvcm)))*1e6
echo "{name}_split_uv_value: $&dsv"
echo "{name}_split2_uv_value: $&dsi"
echo "{name}_vcm_value: $&v(hvcm)"
ac dec 40 1k 2g
{loop}let hdb = db(h)
let zo = mag(v(zvcms))
meas ac {name}_fm when tmdb=0 fall=1
meas ac {name}_phm find tmph when tmdb=0 fall=1
meas ac {name}_gm find tmdb at=1e3
meas ac {name}_fh when thdb=0 fall=1
meas ac {name}_phh find thph when thdb=0 fall=1
meas ac {name}_f3 when hdb=-3.0103 fall=1
meas ac {name}_zo find zo at=1e3
let fmv = {name}_fm
let phmv = {name}_phm
let gmv = {name}_gm
let fhv = {name}_fh
let phhv = {name}_phh
let f3v = {name}_f3
let zov = {name}_zo
echo "{name}_ugf_value: $&fmv"
echo "{name}_ph_value: $&phmv"
echo "{name}_gain_value: $&gmv"
echo "{name}_ugf_h_value: $&fhv"
echo "{name}_ph_h_value: $&phhv"
echo "{name}_f3_value: $&f3v"
echo "{name}_zout_value: $&zov"
"""

KNOWN_RUN = """* ---- known case (the last ac plot holds it too)
let s = j(2*pi*real(frequency))
let tk = {gm}*{r}/(1 + s*{r}*{c})/(1 + s*{ro}*({cl} + {cg}))
{loop}let ktvdb = db(ktv)
let ktvph = 180/pi*cph(ktv)
let tkdb = db(tk)
let tkph = 180/pi*cph(tk)
meas ac k_ft when tkdb=0 fall=1
meas ac k_pt find tkph when tkdb=0 fall=1
meas ac k_fm when ktmdb=0 fall=1
meas ac k_pm find ktmph when ktmdb=0 fall=1
meas ac k_fv when ktvdb=0 fall=1
meas ac k_pv find ktvph when ktvdb=0 fall=1
meas ac k_fh when kthdb=0 fall=1
meas ac k_ph find kthph when kthdb=0 fall=1
let kptv = k_pt
let kpmv = k_pm
let kphv = k_ph
let kpvv = k_pv
echo "known_tv_ph_value: $&kpvv"
echo "known_true_ph_value: $&kptv"
echo "known_mb_ph_value: $&kpmv"
echo "known_h_ph_value: $&kphv"
"""


def main():
    try:
        env = lb.settings()
        folder = env["DIR"]
        split = split_copy(open(env["SIGNOFF_NETLIST"]).read())
        runs = "".join(RUN.format(name=name, loop=BUFFER_LOOP, enables=lg.set_enables(
            t1=c[0], v1=c[1], a1=c[2], t2=c[3], v0=c[4], a2=c[5], ck=c[6])) for name, c in CONFIGS.items())
        runs += KNOWN_RUN.format(loop=KNOWN_LOOP, **KNOWN)
        deck = folder / f"{BENCH}.sp"
        deck.write_text(DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], split=split,
                                    enables=lg.static_enables(("t1", "v1", "a1", "t2", "v0", "a2", "ck"),
                                                              ("t1", "v1", "a1", "t2", "v0", "a2")),
                                    vdd=env["VDD"], runs=runs, known_amp=lg.KNOWN_AMP.format(**KNOWN), **KNOWN))
        log = lb.ngspice(deck, folder / f"{BENCH}.log")
        names = ["known_true_ph", "known_mb_ph", "known_h_ph", "known_tv_ph"]
        for name in CONFIGS:
            names += [f"{name}_{k}" for k in ("split_uv", "split2_uv", "vcm", "ugf", "ph", "gain",
                                                "ugf_h", "ph_h", "f3", "zout")]
        got = lb.read_values(log, names)
    except lb.BenchError as error:
        lb.fail(BENCH, str(error))

    # The split copies must sit at the cell's own operating point, or they are another circuit.
    for name in CONFIGS:
        for copy in ("split", "split2"):
            diff = abs(got[f"{name}_{copy}_uv"])
            if diff > 1.0:
                lb.fail(BENCH, f"{name}: the split copy of lt_bias has a follower error (vcm_s - vcm) {diff:.2f} uV from the cell's at the "
                               "operating point: the break changed the circuit")
    # The known case: both readings against the closed form.
    err_mb = abs(got["known_mb_ph"] - got["known_true_ph"])
    err_h = abs(got["known_h_ph"] - got["known_true_ph"])
    if err_mb > CHECK_DEG or err_h > CHECK_DEG:
        lb.fail(BENCH, f"the known case reads {got['known_mb_ph'] + 180:.2f} deg (double injection) and "
                       f"{got['known_h_ph'] + 180:.2f} deg (H/(1 - H)) where its closed form gives {got['known_true_ph'] + 180:.2f} deg")

    pm = {name: 180 + got[f"{name}_ph"] for name in CONFIGS}
    pm_h = {name: 180 + got[f"{name}_ph_h"] for name in CONFIGS}
    for name in CONFIGS:
        lb.figure(f"pm_{name}_deg", pm[name])
        lb.figure(f"pm_h_{name}_deg", pm_h[name])
        lb.figure(f"ugf_{name}_mhz", got[f"{name}_ugf"] / 1e6)
        lb.figure(f"gain_{name}_db", got[f"{name}_gain"])
    tau = max(1e9 / (2 * 3.141592653589793 * got[f"{name}_f3"]) for name in CONFIGS if name.startswith("phi1"))
    lb.figure("tau_ns", tau)
    lb.figure("zout_kohm", max(got[f"{name}_zout"] for name in CONFIGS) / 1e3)
    lb.figure("check_mb_err_deg", err_mb)
    lb.figure("check_h_err_deg", err_h)
    # the voltage injection alone, on the same known case: it is not exact, and the check sees it
    lb.figure("check_tv_err_deg", abs(got["known_tv_ph"] - got["known_true_ph"]))
    lb.figure("pm_h_deg", min(pm_h.values()))
    lb.figure("pm_deg", min(pm.values()))


if __name__ == "__main__":
    main()
