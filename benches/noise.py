"""noise: the thermal-noise resolution of one conversion (stretch row noise_resolution,
figure res_c), an estimate from .noise of the front end at one corner.

    python3 benches/noise.py     (run by signoff: signoff sim signoff/letherm.toml noise --corner tt)

The count. Over the N = 1024 cycles of a conversion (architecture, "Principle and signs"),

    (C_I/C_V) V_res = D VREF - N VBE + E,    VREF = VBE + alpha dVBE,    E = sum_k e_k

where e_k is the noise charge that cycle k moves into C_I, over C_V (volts on C_V). The top
node (the C_V and C_A top plates, with its wiring) holds Q1_k when t1 opens at the end of
phi1 and Q2_k when t2 opens at the end of phi2, and C_I receives Q1_k - Q2_k; so
e_k = (Q1_k - Q2_k)/C_V and the count's noise is sigma_D = sigma_E/VREF (V_res is bounded
and read out, so E shows in D). Temperature: sigma_T = sigma_D/|dD/dT|, D = N VBE/VREF at
T0 - 2.5 K and T0 + 2.5 K at this corner (op, same session).

The samples. Each phase lasts about 480 ns, long beside the time constants of the switches
(ns), the OTA in phi2 (tens of ns) and vbe1, vbe2 under their sampling load (about 25 ns),
so each sample is taken from the stationary noise of the switches' static configuration in
its phase (quasi-static). This bench runs .noise in the four conversion configurations
(phi1 and phi2, bs = 1 "-VBE on C_V" and bs = 0 "+alpha dVBE on C_A"; lt_phases' truth
table) on a copy of integ_core, made from signoff's own netlist, in which a 0 V source sits
between the top node and t1 (another between the top node and t2), and reads the top node's
charge as that source's current over j 2 pi f: S_Q(f) = S_I(f)/(2 pi f)^2. The charge that a
switch's own top-side junction (a few fF of 1.3 pF) holds is counted as having left the
node: a slight overestimate.

Correlation. Slow noise (the quiet vcm behind its 2.9 us filter, the bias) is common to
phi1 and phi2 and to successive cycles; white noise is not. For each noise generator s
(one generator of one device: channel, series resistance, gate and shot noise, resistor
thermal noise; flicker left out), with the one-sided densities a_b = sqrt(S_Q) in phi1 and
c_b = sqrt(S_Q) in phi2 of bit b, cycle k's charge is g_b(f) = a_b(f) - c_b(f) exp(j pi f T)
(phi2's sample is T/2 after phi1's). This takes each generator's transfers to the top
node's charge as real and of one sign in both phases and both bits at the low frequencies
where correlation matters: a generator that moves vcm, vbe1 or vbe2 moves the top charge
the same way in phi1 (top on vcm_s, bottoms on vbe1) and phi2 (top on vg, which follows
vcm; bottoms on vbe1 or vbe2). Over one conversion, with the bit sequence bs_k of the
ideal loop at this corner's VBE and dVBE,

    sigma_E^2 = sum_s int_0^inf |A_1(f) g_1s(f) + A_0(f) g_0s(f)|^2 df / C_V^2,
    A_b(f) = sum over the cycles k with bs_k = b of exp(j 2 pi f k T)

A_b is periodic in f (period 1/T = 1 MHz). Below F_FOLD = 8/T the integral is taken on a
grid of 1/(16 N T), 1/(256 N T) within the first period; above it the spectra are smooth over a period, |A_b|^2 averages M_b
(the count of bit b) and the cross terms average to zero, so the rest is
sum_b M_b int (S_Q1b + S_Q2b) df, to F_MAX, plus a tail S(F_MAX) F_MAX for the 1/f^2
fall beyond it (printed as hf_tail_pct). White noise thus gives the sum of independent
samples, noise far below 1/(N T) adds coherently (N^2), and noise common to the two phases
cancels as |1 - exp(j pi f T)|^2. The sign assumption is checked where it matters, on the
slow nodes: an ac drive into vcm, and one into vbp, must move the top node's charge the same
way in phi1 and phi2 of each bit, or the bench fails; how far the two phases cancel is
printed (cancel_<node>_<bit>). Beside res_c: res_white_c, every sample independent, and
res_nocancel_c, every generator's phi1 and phi2 charges taken of opposite sign (the phases
add, the bits add at low frequency): the figure without the sign assumption.

C_V and alpha are measured in the same session: ac at 1 kHz, a drive into vbe1, the top
node's charge with C_V's bottom plate on vbe1 (C_A's on vbe2), then with C_A's on vbe1
(C_V's on VSS): C_V = Q/v(vbe1) less C_A's share from v(vbe2), alpha = C_A/C_V.

KLU: signoff's [spice] options put klu into every header, and under KLU ngspice refuses
.noise ("Noise simulation is not (yet) supported with 'option KLU'", and a write after it
saves the previous plot; kit notes). The deck sets "option sparse" before its first
analysis; the bench fails unless every analysis in the log ran on SPARSE 1.3, the log
holds no error, and each noise run's file holds a noise plot that this bench reads.

Checks in the same session, each a failure when it misses: a known RC (ideal 10 kOhm into
1 pF, sensed the same way) must give sqrt(kT C) within CHECK_KTC_PCT; a replica of R_c
(res_high_po W = 2.85, L = 6.6 driven by 1 uA) must show 4 k T R at its terminal within
CHECK_4KTR_PCT (kit notes: check that poly resistors make noise); every res_high_po of
lt_bias, lt_bjt and integ_core must add a finite, nonzero share to sigma_E; in each run the
generators of each device must add up to the device and the devices to the output.

The circuit: lt_bias and lt_bjt at the corner, integ_core with static enables (ideal
sources), vint loaded by 50 fF for the comparator. The comparator and the phase generator
are left out (their noise moves decisions, not charge). In phi1 and phi2 the OTA's
inverting input vg has no dc path; a noiseless 1 GOhm (a voltage-controlled current source)
from vg to vint gives it one, its corner at about 200 Hz.

Prints (uV and mV are volts on C_V):
  res_c                  the row's figure: rms temperature noise of one conversion (estimate)
  sigma_d_codes          rms count noise; dd_dt_per_k, the count's slope at this corner
  sigma_e_mv             rms of E over one conversion, and its parts (independent groups):
  sigma_vbe_mv           lt_bjt and lt_bias generators in the bs = 1 cycles (-VBE on C_V)
  sigma_dvbe_mv          the same in the bs = 0 cycles (alpha dVBE on C_A)
  sigma_fe_mv            lt_bjt and lt_bias over all cycles (both bits, their cross term)
  sigma_integ_mv         integ_core's generators (switches, OTA, its R_z) over all cycles
  samp_<phase>_<bit>_uv  rms of one sample (Q1 or Q2) in each configuration; ktc_uv, the
                         kT/C reference sqrt(kT (C_V + C_A))/C_V
  res_white_c            res_c with every sample independent
  res_nocancel_c         res_c with no cancellation between the phases (see above)
  res_flicker_c          res_c with the generators' flicker noise added, each 1/f held flat
                         below F_MIN = 1 Hz (so it depends on that limit): not the row's figure
  cancel_<node>_<bit>    |Q1 - Q2|/|Q1| for a 1 kHz drive into vcm or vbp (the phases' cancellation)
  rnoise_<cell>_<r>_uv   each poly resistor's share of sigma_E
  vbe_mv, dvbe_mv, d_count, cv_ff, alpha, temp_c
  check_ktc_err_pct, rc_4ktr_ratio, hf_tail_pct
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import lt_bench as lb

BENCH = "noise"
N = 1024                 # cycles of a conversion
PERIOD = 1e-6            # T, the clock period
F_FOLD = 8 / PERIOD      # below: the bit sequence's own kernel; above: its period mean
OVERSAMPLE = 16          # fine grid 1/(OVERSAMPLE N T) above the first period
OVERSAMPLE_DC = 256      # and 1/(OVERSAMPLE_DC N T), about 4 Hz, within it
F_MIN, F_MAX, PER_DECADE = 1.0, 1e10, 25
SENSE_GAIN = 1e12        # V/A of the current-controlled sources that read the sense sources
DT_K = 2.5               # half the temperature step for dD/dT
CHECK_KTC_PCT = 2.0
CHECK_4KTR_PCT = 10.0
KB = 1.380649e-23
Q_E = 1.602176634e-19
RC_CHECK = dict(r=10e3, c=1e-12)
RC_REPLICA = dict(w=2.85, l=6.6, i=1e-6)
AC_FREQ = 1e3

# conversion configurations: enables t1 t2 v1 v0 a1 a2 (lt_phases' truth table with cal = 0)
CONFIGS = {
    "ph1_vbe": ((1, 0, 1, 0, 1, 0), "q1"),   # phi1, bs = 1: C_V and C_A bottoms on vbe1
    "ph2_vbe": ((0, 1, 0, 1, 1, 0), "q2"),   # phi2, bs = 1: C_V bottom to VSS, C_A stays on vbe1
    "ph1_dvbe": ((1, 0, 0, 1, 1, 0), "q1"),  # phi1, bs = 0: C_V on VSS, C_A on vbe1
    "ph2_dvbe": ((0, 1, 0, 1, 0, 1), "q2"),  # phi2, bs = 0: C_A to vbe2
}
# ac configurations for C_V and C_A (phi1, t1 on)
AC_CONFIGS = {
    "cv": (1, 0, 1, 0, 0, 1),   # C_V bottom on vbe1, C_A bottom on vbe2
    "ca": (1, 0, 0, 1, 1, 0),   # C_A bottom on vbe1, C_V bottom on VSS
}
ENABLES = ("t1", "t2", "v1", "v0", "a1", "a2")
# the nodes whose noise is slow (vcm behind its filter, the bias line vbp) and their ac drives
SLOW_NODES = {"vcm": "iacm", "vbp": "iacb"}
GROUPS = ("xbjt", "xbias", "xdut")   # instance names in the deck below
CHECK_PARTS = ("xrrep", "rk")         # the replica of R_c and the known RC: no part of the circuit

DECK = """* noise: the front end's thermal noise as the top node's charge, static switch configurations
.include {header}
.include {netlist}
{sense}
vdd vdd 0 {vdd}
vnin nin 0 dc 0 ac 1
xbias vdd 0 vbp vbn vcm vcm_s lt_bias
xbjt vdd 0 vbp vbe1 vbe2 lt_bjt
* ac drive into vbe1 (0 A at dc), for C_V and C_A
iac 0 vbe1 dc 0 ac 0
* ac drives into the slow nodes (0 A at dc): the sign check of the phases' charges
iacm 0 vcm dc 0 ac 0
iacb 0 vbp dc 0 ac 0
{enables}vrs rs 0 0
brsb rsb 0 v = v(vdd)
xdut vdd 0 vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb vg q1 q2 integ_core_sense
* noiseless 1 GOhm from vg to vint: vg's dc path in phi1 and phi2 (rs open)
gleak vg vint vg vint 1e-9
ccomp vint 0 50f
* known case: ideal 10 kOhm into 1 pF, the capacitor's charge read as in the core
rk 0 nk1 {rk}
vsk nk1 nk 0
ck nk 0 {ck}
hk qk 0 vsk {gain}
* replica of R_c (res_high_po W = 2.85, L = 6.6) carrying 1 uA: 4 k T R at its terminal
irrep 0 nrrep {irrep}
xrrep nrrep 0 0 sky130_fd_pr__res_high_po W={wrep} L={lrep} mult=1 m=1
.control
set num_threads=1
set filetype=binary
* KLU breaks .noise (kit notes): Sparse 1.3 for every analysis of this deck
option sparse
{runs}
.endc
.end
"""

OP = """option temp={temp}
op
let vbe_x = v(vbe1)
let dvbe_x = v(vbe2) - v(vbe1)
echo "{name}_vbe_value: $&vbe_x"
echo "{name}_dvbe_value: $&dvbe_x"
let rrep_x = v(nrrep)
echo "{name}_rrep_value: $&rrep_x"
"""

AC = """{enables}ac lin 1 1k 1k
let qr = real(v(q1))
let qi = imag(v(q1))
let v1r = real(v(vbe1))
let v1i = imag(v(vbe1))
let v2r = real(v(vbe2))
let v2i = imag(v(vbe2))
echo "{name}_qr_value: $&qr"
echo "{name}_qi_value: $&qi"
echo "{name}_v1r_value: $&v1r"
echo "{name}_v1i_value: $&v1i"
echo "{name}_v2r_value: $&v2r"
echo "{name}_v2i_value: $&v2i"
"""

SIGN = """{enables}ac lin 1 1k 1k
let sr = real(v({out}))
let si = imag(v({out}))
echo "{name}_sr_value: $&sr"
echo "{name}_si_value: $&si"
"""

NOISE = """{enables}noise v({out}) vnin dec {pts} {fmin} {fmax} 1
setplot previous
write {raw}
"""


class Names:
    """Generator and device vectors of one ngspice noise1 plot."""
    MOS = re.compile(r"^onoise\.m\.(?P<path>.+?\.msky130_fd_pr__[a-z0-9_]+)(?:\.(?P<gen>[a-z0-9]+))?$")
    # resistors, bipolars, diodes: onoise_r.<path> inside subcircuits, onoise_<name> at the top
    OTHER = re.compile(r"^onoise_(?:[qrd]\.)?(?P<path>.+?)(?:_(?P<gen>1overf|ib|ic|rb|rc|re|thermal|shot|id))?$")


def parse_generators(vectors):
    """{device path: {generator: density}} from the names of a noise1 plot, and the output
    density. Every generator vector needs its device's total and every device at least one
    generator; a vector that is neither is an error (an unknown naming would else be lost)."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise lb.BenchError("the noise plot lacks frequency or onoise_spectrum")
    totals, gens = {}, {}
    for name, values in vectors.items():
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum") or name.startswith("inoise"):
            continue
        match = Names.MOS.match(name) or Names.OTHER.match(name)
        if not match:
            raise lb.BenchError(f"noise vector {name}: not a device or generator name this bench reads")
        path = match.group("path")
        if match.group("gen"):
            gens.setdefault(path, {})[match.group("gen")] = values
        else:
            totals[path] = values
    for path in gens:
        if path not in totals:
            raise lb.BenchError(f"noise generators of {path} without the device's total")
    for path, total in totals.items():
        if path not in gens:
            raise lb.BenchError(f"noise device {path} without generators")
        got = sum(v ** 2 for v in gens[path].values())
        if not np.allclose(got, total ** 2, rtol=1e-6, atol=1e-12 * max(np.max(total ** 2), 1e-300)):
            raise lb.BenchError(f"the generators of {path} do not add up to its total")
    got = sum(v ** 2 for v in totals.values())
    out = vectors["onoise_spectrum"] ** 2
    if not np.allclose(got, out, rtol=1e-6, atol=1e-12 * np.max(out)):
        raise lb.BenchError("the devices' noise does not add up to the output's")
    return gens


def white(gens):
    """{(device, generator): density} without flicker ('1overf')."""
    return {(path, gen): v for path, g in gens.items() for gen, v in g.items() if gen != "1overf"}


def read_raw(path):
    """The vectors of a binary ngspice raw file (real data), by name."""
    path = Path(path)
    if not path.is_file():
        raise lb.BenchError(f"{path} was not written by the simulation")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise lb.BenchError(f"{path}: not a binary ngspice raw file")
    head = data[:mark].decode(errors="replace")
    try:
        nvar = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
        names = [line.split()[1] for line in head.split("Variables:\n", 1)[1].splitlines() if line.strip()]
    except (AttributeError, IndexError, ValueError):
        raise lb.BenchError(f"{path}: its header is not an ngspice raw header") from None
    if "complex" in re.search(r"Flags:\s*(.*)", head).group(1):
        raise lb.BenchError(f"{path}: complex data where a noise plot is real")
    if len(names) != nvar or len(data) - mark - 8 < 8 * nvar * npts:
        raise lb.BenchError(f"{path}: {len(names)} names and {len(data) - mark - 8} bytes for {nvar} vectors of {npts} points")
    table = np.frombuffer(data[mark + 8:mark + 8 + 8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    if not np.all(np.isfinite(table)):
        raise lb.BenchError(f"{path}: a value that is not a finite number")
    return {name: table[:, i] for i, name in enumerate(names)}


def bit_sequence(u, n=N):
    """The ideal loop's bits for an input u = VBE/VREF: bs = 1 takes -u, bs = 0 takes 1 - u,
    bs = 0 whenever the running balance is below zero (D = count of 0s, |balance| < 1)."""
    if not 0 < u < 1:
        raise lb.BenchError(f"VBE/VREF = {u}: outside (0, 1), no conversion")
    r, bits = 0.0, np.empty(n, dtype=int)
    for k in range(n):
        bits[k] = 0 if r < 0 else 1
        r += (1 - u) if bits[k] == 0 else -u
    return bits


PRODUCTS = ("a1a1", "c1c1", "a1c1", "a0a0", "c0c0", "a0c0", "a1a0", "c1c0", "a1c0", "c1a0")


def products(spec_a, spec_c, keys):
    """The generator sums that the conversion's variance needs, for the generators keys:
    a_b = phi1 density, c_b = phi2 density of bit b (1: 'vbe', 0: 'dvbe'); spec_*[b] maps a
    generator to its charge density (C/sqrt(Hz)); a generator absent from a run is 0 there."""
    def get(spec, b, key):
        return spec[b].get(key, 0.0)
    out = {name: 0.0 for name in PRODUCTS}
    for key in keys:
        a1, c1, a0, c0 = get(spec_a, 1, key), get(spec_c, 1, key), get(spec_a, 0, key), get(spec_c, 0, key)
        out["a1a1"] = out["a1a1"] + a1 * a1
        out["c1c1"] = out["c1c1"] + c1 * c1
        out["a1c1"] = out["a1c1"] + a1 * c1
        out["a0a0"] = out["a0a0"] + a0 * a0
        out["c0c0"] = out["c0c0"] + c0 * c0
        out["a0c0"] = out["a0c0"] + a0 * c0
        out["a1a0"] = out["a1a0"] + a1 * a0
        out["c1c0"] = out["c1c0"] + c1 * c0
        out["a1c0"] = out["a1c0"] + a1 * c0
        out["c1a0"] = out["c1a0"] + c1 * a0
    return out


def conversion_variance(freq, prods, bits, period=PERIOD, f_fold=None, oversample=OVERSAMPLE,
                        oversample_dc=OVERSAMPLE_DC, only=None):
    """The variance of sum_k e_k (the charge over one conversion, C^2) from the generator sums
    prods on the grid freq (one-sided, in C^2/Hz): exact in the bit sequence's kernel below
    f_fold (an even number of periods), the period mean above it, to freq[-1], and a 1/f^2
    tail beyond. only = 1 or 0 keeps one bit's cycles (no cross term). Returns (variance,
    the tail's part)."""
    freq = np.asarray(freq, float)
    if freq.ndim != 1 or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise lb.BenchError("the noise grid is not an increasing frequency axis")
    fs = 1 / period
    f_fold = 8 * fs if f_fold is None else f_fold
    periods = f_fold / fs
    if abs(periods - round(periods)) > 1e-9 or round(periods) % 2:
        raise lb.BenchError(f"f_fold = {f_fold} Hz is not an even number of clock periods")
    if f_fold >= freq[-1]:
        raise lb.BenchError(f"the noise grid ends at {freq[-1]:g} Hz, below the fold at {f_fold:g} Hz")
    missing = [name for name in PRODUCTS if name not in prods]
    if missing:
        raise lb.BenchError(f"generator sums {missing} are missing")
    for name, v in prods.items():
        v = np.broadcast_to(np.asarray(v, float), freq.shape)
        if not np.all(np.isfinite(v)):
            raise lb.BenchError(f"generator sum {name} is not finite")
    p = {name: np.broadcast_to(np.asarray(v, float), freq.shape) for name, v in prods.items()}
    n = len(bits)
    x1 = (np.asarray(bits) == 1).astype(float)
    x0 = 1.0 - x1
    m1, m0 = x1.sum(), x0.sum()
    if only == 1:
        x0, m0 = 0 * x0, 0.0
    elif only == 0:
        x1, m1 = 0 * x1, 0.0
    p_s = dict(p)

    def band(first, last, over):
        """The exact integral over the periods [first, last) of the clock, on a grid of
        1/(over N T): A_b from the fft of the bits' indicators (conjugated: exp(+j 2 pi f k T))."""
        length = over * n
        step = fs / length
        j = np.arange(first * length, last * length + 1)
        fine = j * step
        a1 = np.conj(np.fft.fft(x1, length))[j % length]
        a0 = np.conj(np.fft.fft(x0, length))[j % length]
        phi = np.exp(1j * np.pi * fine * period)
        s = {name: np.interp(fine, freq, v) for name, v in p_s.items()}
        g11 = s["a1a1"] + s["c1c1"] - 2 * s["a1c1"] * phi.real
        g00 = s["a0a0"] + s["c0c0"] - 2 * s["a0c0"] * phi.real
        g10 = s["a1a0"] + s["c1c0"] - s["a1c0"] * np.conj(phi) - s["c1a0"] * phi
        dens = np.abs(a1) ** 2 * g11 + np.abs(a0) ** 2 * g00 + 2 * np.real(a1 * np.conj(a0) * g10)
        return float(np.trapezoid(dens, fine))

    # the first period on a finer grid (spectra may turn within it: the leak's corner, vcm's filter)
    low = band(0, 1, oversample_dc) + band(1, int(round(periods)), oversample)
    # above the fold: each bit's samples as independent, to freq[-1], then the 1/f^2 tail
    high_dens = m1 * (p["a1a1"] + p["c1c1"]) + m0 * (p["a0a0"] + p["c0c0"])
    grid = np.concatenate(([f_fold], freq[freq > f_fold]))
    high = float(np.trapezoid(np.interp(grid, freq, high_dens), grid))
    tail = float(high_dens[-1] * freq[-1])
    if low < -1e-9 * (abs(high) + tail):
        raise lb.BenchError(f"the variance below the fold is negative ({low:g})")
    return low + high + tail, tail


def opposite(prods):
    """The generator sums with every generator's phi1 and phi2 charges of opposite sign (and the
    bits' charges adding at low frequency): no cancellation between the phases, the figure
    without the bench's sign assumption."""
    out = dict(prods)
    for name in ("a1c1", "a0c0", "a1c0", "c1a0"):
        out[name] = -np.asarray(prods[name])
    return out


def white_variance(freq, prods, bits):
    """Every sample independent: sum_b M_b int (S_Q1b + S_Q2b) df (plus the same tail)."""
    m1 = float(np.sum(np.asarray(bits) == 1))
    m0 = len(bits) - m1
    dens = m1 * (np.asarray(prods["a1a1"]) + prods["c1c1"]) + m0 * (np.asarray(prods["a0a0"]) + prods["c0c0"])
    dens = np.broadcast_to(dens, np.shape(freq))
    return float(np.trapezoid(dens, freq) + dens[-1] * freq[-1])


def count_slope(vbe, dvbe, alpha, dt):
    """dD/dT (counts/K) from D = N VBE/(VBE + alpha dVBE) at T0 - dt and T0 + dt."""
    d = [N * v / (v + alpha * dv) for v, dv in zip(vbe, dvbe)]
    return (d[1] - d[0]) / (2 * dt)


def sense_copy(netlist_text):
    """integ_core_sense: a copy of integ_core with a 0 V source between the top node and each
    top-plate switch (vsns1 to t1, vsns2 to t2), read by current-controlled sources on the
    ports q1 and q2, and vg as a port. On the schematic the switches are lt_tg instances (en on
    t1 or t2); extracted, they are the MOS devices whose gate is t1, t1b, t2 or t2b. A switch
    that does not touch top, or a switch not found, is an error."""
    import loopgain as lg
    lines = lg.subckt_lines(netlist_text, "integ_core")
    head = lines[0].split()
    if "vg" in (w.lower() for w in head[2:]):
        raise lb.BenchError("integ_core already has a port vg")
    body, moved = [], {"1": [], "2": []}
    seen_vg = False
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        seen_vg = seen_vg or "vg" in (w.lower() for w in words[1:])
        phase, terminals = None, ()
        if lg.is_mos(words) and words[2].lower() in ("t1", "t1b", "t2", "t2b"):
            phase, terminals = words[2].lower()[1], (1, 3)
        elif words[0][:1].lower() == "x":
            cells = [w for w in words[1:] if "=" not in w]
            if cells and cells[-1].lower() == "lt_tg" and len(cells) >= 7 and cells[2].lower() in ("t1", "t2"):
                phase, terminals = cells[2].lower()[1], (1, 2)
        if phase:
            hit = [i for i in terminals if words[i].lower() == "top"]
            if len(hit) != 1:
                raise lb.BenchError(f"integ_core: switch {words[0]} (gate {words[2] if lg.is_mos(words) else words[3]}) does not have one terminal on top")
            words[hit[0]] = f"top_t{phase}"
            moved[phase].append(words[0])
            line = " ".join(words)
        body.append(line)
    for phase, names in moved.items():
        if not names:
            raise lb.BenchError(f"integ_core: no switch t{phase} on the top node found to sense")
    if not seen_vg:
        raise lb.BenchError("integ_core: no net vg (the OTA's inverting input)")
    ports = head[2:] + ["vg", "q1", "q2"]
    text = "\n".join([f".subckt integ_core_sense {' '.join(ports)}", *body,
                      "vsns1 top top_t1 0", "vsns2 top top_t2 0",
                      f"hq1 q1 0 vsns1 {SENSE_GAIN:g}", f"hq2 q2 0 vsns2 {SENSE_GAIN:g}",
                      ".ends integ_core_sense"]) + "\n"
    return text, moved


def poly_resistors(netlist_text):
    """{deck path: label} of every res_high_po instance of lt_bias, lt_bjt and integ_core, as
    ngspice names their body resistor's noise (x<cell instance>.<instance>)."""
    import loopgain as lg
    out = {}
    for cell, inst in (("lt_bias", "xbias"), ("lt_bjt", "xbjt"), ("integ_core", "xdut")):
        for line in lg.subckt_lines(netlist_text, cell)[1:-1]:
            words = line.split()
            if len(words) > 3 and words[0][:1].lower() == "x" and any("res_high_po" in w.lower() for w in words[1:]):
                out[f"{inst}.{words[0].lower()}"] = f"{cell.replace('lt_', '').replace('integ_core', 'core')}_{words[0].lower()}"
    for cell in ("lt_bias", "lt_bjt"):
        if not any(path.startswith({"lt_bias": "xbias.", "lt_bjt": "xbjt."}[cell]) for path in out):
            raise lb.BenchError(f"{cell} has no res_high_po in the netlist")
    return out


def enables_text(levels):
    return "".join(f"alter vc{name} dc={level}\n" for name, level in zip(ENABLES, levels))


def static_enables():
    lines = [f"vc{name} c{name} 0 0" for name in ENABLES]
    lines += [f"b{name} {name} 0 v = v(c{name})*v(vdd)" for name in ENABLES]
    lines += [f"b{name}b {name}b 0 v = v(vdd) - v({name})" for name in ENABLES]
    return "\n".join(lines) + "\n"


def check_solver(log):
    """Every analysis on Sparse 1.3: a KLU line, or no solver line at all, is an error."""
    solvers = re.findall(r"Using (\S+(?: \S+)?) as Direct Linear Solver", log)
    if not solvers:
        raise lb.BenchError("the log names no linear solver: cannot tell that .noise ran without KLU")
    bad = [s for s in solvers if not s.upper().startswith("SPARSE")]
    if bad:
        raise lb.BenchError(f"an analysis ran on {bad[0]} where .noise needs Sparse 1.3 (KLU breaks .noise)")
    return len(solvers)


def main():
    try:
        env = lb.settings()
        temp = os.environ.get("SIGNOFF_TEMP")
        if temp is None:
            raise lb.BenchError("SIGNOFF_TEMP is not set: run this bench through signoff")
        temp = float(temp)
        folder = env["DIR"]
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        sense, moved = sense_copy(netlist)
        resistors = poly_resistors(netlist)
        runs = ""
        for name, t in (("lo", temp - DT_K), ("hi", temp + DT_K), ("t0", temp)):
            runs += OP.format(name=name, temp=f"{t:g}")
        for name, levels in AC_CONFIGS.items():
            runs += "alter iac ac=1u\n" + AC.format(name=name, enables=enables_text(levels)) + "alter iac ac=0\n"
        for node in SLOW_NODES:
            runs += f"alter {SLOW_NODES[node]} ac=1n\n"
            for name, (levels, out) in CONFIGS.items():
                runs += SIGN.format(enables=enables_text(levels), out=out, name=f"{node}_{name}")
            runs += f"alter {SLOW_NODES[node]} ac=0\n"
        raws = {}
        for name, (levels, out) in CONFIGS.items():
            raws[name] = folder / f"{name}.raw"
            runs += NOISE.format(enables=enables_text(levels), out=out, pts=PER_DECADE, fmin=f"{F_MIN:g}",
                                 fmax=f"{F_MAX:g}", raw=raws[name])
        raws["ktc"] = folder / "ktc.raw"
        runs += NOISE.format(enables="", out="qk", pts=PER_DECADE, fmin=f"{F_MIN:g}", fmax=f"{F_MAX:g}", raw=raws["ktc"])
        raws["rrep"] = folder / "rrep.raw"
        runs += NOISE.format(enables="", out="nrrep", pts=5, fmin="1", fmax="1k", raw=raws["rrep"])
        deck = folder / f"{BENCH}.sp"
        deck.write_text(DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], sense=sense,
                                    vdd=env["VDD"], enables=static_enables(), gain=f"{SENSE_GAIN:g}",
                                    rk=f"{RC_CHECK['r']:g}", ck=f"{RC_CHECK['c']:g}", irrep=f"{RC_REPLICA['i']:g}",
                                    wrep=RC_REPLICA["w"], lrep=RC_REPLICA["l"], runs=runs))
        for raw in raws.values():
            raw.unlink(missing_ok=True)
        log = lb.ngspice(deck, folder / f"{BENCH}.log")
        check_solver(log)
        got = lb.read_values(log, ["lo_vbe", "lo_dvbe", "hi_vbe", "hi_dvbe", "t0_vbe", "t0_dvbe", "t0_rrep"]
                             + [f"{c}_{k}" for c in AC_CONFIGS for k in ("qr", "qi", "v1r", "v1i", "v2r", "v2i")]
                             + [f"{n}_{c}_{k}" for n in SLOW_NODES for c in CONFIGS for k in ("sr", "si")])
        figures = evaluate(got, {name: read_raw(path) for name, path in raws.items()}, resistors, temp)
    except lb.BenchError as error:
        lb.fail(BENCH, str(error))
    for name, value in figures.items():
        if not math.isfinite(value):
            lb.fail(BENCH, f"{name} is not a finite number")
        lb.figure(name, value)


def capacitances(got):
    """C_V and C_A (F) from the two ac runs: Q = -(C_V v(vbe1) + C_A v(vbe2)) with C_V's bottom on
    vbe1, Q = -C_A v(vbe1) with C_A's; the charge's phase must be that of a capacitor."""
    # the top node's charge: the sensed current (SENSE_GAIN V/A) over j 2 pi f, at 1 kHz
    q = {c: -complex(got[f"{c}_qr"], got[f"{c}_qi"]) / (SENSE_GAIN * 2j * math.pi * AC_FREQ) for c in AC_CONFIGS}
    v1 = {c: complex(got[f"{c}_v1r"], got[f"{c}_v1i"]) for c in AC_CONFIGS}
    v2 = {c: complex(got[f"{c}_v2r"], got[f"{c}_v2i"]) for c in AC_CONFIGS}
    if min(abs(v1["cv"]), abs(v1["ca"])) <= 0:
        raise lb.BenchError("the ac drive did not move vbe1")
    c_a = -q["ca"] / v1["ca"]
    c_v = (-q["cv"] - c_a * v2["cv"]) / v1["cv"]
    for name, c in (("C_V", c_v), ("C_A", c_a)):
        if not (c.real > 0 and abs(c.imag) < 0.02 * c.real):
            raise lb.BenchError(f"{name} from the ac run is {c:g} F: not a capacitance")
    return c_v.real, c_a.real


def slow_node_signs(got):
    """The assumption that the correlation rests on: a drive into a slow node (vcm, vbp) moves the
    top node's charge the same way in phi1 and phi2 of each bit (their product has a positive
    real part); else an error. Returns |Q1 - Q2|/max(|Q1|, |Q2|) for each node and bit: how
    far the two phases cancel."""
    out = {}
    for node in SLOW_NODES:
        for bit in ("vbe", "dvbe"):
            q1 = complex(got[f"{node}_ph1_{bit}_sr"], got[f"{node}_ph1_{bit}_si"])
            q2 = complex(got[f"{node}_ph2_{bit}_sr"], got[f"{node}_ph2_{bit}_si"])
            if abs(q1) == 0 or abs(q2) == 0:
                raise lb.BenchError(f"a drive into {node} does not reach the top node's charge in bit {bit}")
            if (q1 * q2.conjugate()).real <= 0:
                raise lb.BenchError(f"a drive into {node} moves the top node's charge the opposite way in phi1 and phi2 "
                                    f"(bit {bit}): the same-sign assumption of this bench fails")
            out[f"cancel_{node}_{bit}"] = abs(q1 - q2) / max(abs(q1), abs(q2))
    return out


def ktc_check(plot, kt):
    """The known RC: its capacitor's charge, read through the sense and integrated as the
    configurations are, against sqrt(kT C). Returns the error in %, or fails past CHECK_KTC_PCT."""
    f = plot["frequency"]
    sq = (plot["onoise_spectrum"] / SENSE_GAIN) ** 2 / (2 * np.pi * f) ** 2
    var = np.trapezoid(sq, f) + sq[-1] * f[-1]
    err = 100 * (math.sqrt(var / (kt * RC_CHECK["c"])) - 1)
    if not abs(err) <= CHECK_KTC_PCT:
        raise lb.BenchError(f"the known RC reads {err:+.2f} % from sqrt(kT C): the charge sense or the integration is wrong")
    return err


def replica_check(plot, volts, kt):
    """The replica of R_c: its terminal's noise density at the lowest frequency over 4 k T R, R
    from its operating point (volts over the drive current). Fails past CHECK_4KTR_PCT."""
    r = volts / RC_REPLICA["i"]
    if not r > 0:
        raise lb.BenchError(f"the res_high_po replica of R_c reads {r:g} Ohm at its operating point")
    ratio = plot["onoise_spectrum"][0] ** 2 / (4 * kt * r)
    if not abs(ratio - 1) * 100 <= CHECK_4KTR_PCT:
        raise lb.BenchError(f"the res_high_po replica of R_c shows {ratio:.3f} x 4kTR at {plot['frequency'][0]:g} Hz: "
                            "poly resistors do not make their noise")
    return ratio


def evaluate(got, plots, resistors, temp):
    """The figures from the session's values and noise plots."""
    c_v, c_a = capacitances(got)
    alpha = c_a / c_v
    vbe, dvbe = got["t0_vbe"], got["t0_dvbe"]
    vref = vbe + alpha * dvbe
    bits = bit_sequence(vbe / vref)
    slope = count_slope((got["lo_vbe"], got["hi_vbe"]), (got["lo_dvbe"], got["hi_dvbe"]), alpha, DT_K)
    if slope >= 0:
        raise lb.BenchError(f"dD/dT = {slope:g} counts/K: the count must fall as the temperature rises")
    kt = KB * (temp + 273.15)

    signs = slow_node_signs(got)
    ktc_err = ktc_check(plots["ktc"], kt)
    ratio = replica_check(plots["rrep"], got["t0_rrep"], kt)

    # the four configurations: charge densities of each white generator
    freq = None
    spec_a, spec_c = {1: {}, 0: {}}, {1: {}, 0: {}}
    flicker_a, flicker_c = {1: {}, 0: {}}, {1: {}, 0: {}}
    samples = {}
    for name, (_, out) in CONFIGS.items():
        plot = plots[name]
        f = plot["frequency"]
        if freq is None:
            freq = f
        elif len(f) != len(freq) or not np.allclose(f, freq):
            raise lb.BenchError(f"{name}: another frequency grid than the first run's")
        parsed = parse_generators(plot)
        dens = {key: v / (SENSE_GAIN * 2 * np.pi * f) for key, v in white(parsed).items()}
        bit = 1 if name.endswith("_vbe") else 0
        (spec_a if name.startswith("ph1") else spec_c)[bit] = dens
        (flicker_a if name.startswith("ph1") else flicker_c)[bit] = {
            (path, "1overf"): g["1overf"] / (SENSE_GAIN * 2 * np.pi * f) for path, g in parsed.items() if "1overf" in g}
        total = sum(v ** 2 for v in dens.values())
        samples[name] = math.sqrt(np.trapezoid(total, f) + total[-1] * f[-1]) / c_v

    keys = set()
    for spec in (spec_a, spec_c):
        for b in (0, 1):
            keys |= set(spec[b])
    unknown = {key[0] for key in keys if key[0].split(".")[0] not in GROUPS + CHECK_PARTS}
    if unknown:
        raise lb.BenchError(f"noise generators outside lt_bias, lt_bjt and integ_core: {sorted(unknown)[:3]}")
    group = {g: [k for k in keys if k[0].split(".")[0] == g] for g in GROUPS}
    fe = group["xbjt"] + group["xbias"]

    def sigma(keys_, only=None):
        var, _ = conversion_variance(freq, products(spec_a, spec_c, keys_), bits, only=only)
        return math.sqrt(max(var, 0.0)) / c_v

    all_keys = fe + group["xdut"]
    flicker_keys = [(path, "1overf") for path, _ in all_keys if any((path, "1overf") in s[b] for s in (flicker_a, flicker_c) for b in (0, 1))]
    flicker_keys = sorted(set(flicker_keys))
    prods = products(spec_a, spec_c, all_keys)
    var, tail = conversion_variance(freq, prods, bits)
    sigma_e = math.sqrt(var) / c_v
    sigma_d = sigma_e / vref
    sigma_white = math.sqrt(white_variance(freq, prods, bits)) / c_v / vref
    figures = {
        "res_c": sigma_d / abs(slope),
        "sigma_d_codes": sigma_d,
        "dd_dt_per_k": slope,
        "sigma_e_mv": 1e3 * sigma_e,
        "sigma_vbe_mv": 1e3 * sigma(fe, only=1),
        "sigma_dvbe_mv": 1e3 * sigma(fe, only=0),
        "sigma_fe_mv": 1e3 * sigma(fe),
        "sigma_integ_mv": 1e3 * sigma(group["xdut"]),
        "res_white_c": sigma_white / abs(slope),
        "res_nocancel_c": math.sqrt(conversion_variance(freq, opposite(prods), bits)[0]) / c_v / vref / abs(slope),
        "hf_tail_pct": 100 * tail / var,
        "res_flicker_c": math.sqrt(var + conversion_variance(
            freq, products(flicker_a, flicker_c, flicker_keys), bits)[0]) / c_v / vref / abs(slope),
    }
    for name, value in samples.items():
        figures[f"samp_{name}_uv"] = 1e6 * value
    figures.update(signs)
    figures["ktc_uv"] = 1e6 * math.sqrt(kt * (c_v + c_a)) / c_v
    for path, label in sorted(resistors.items()):
        # the kit's res_high_po is rhead and rbody; a fixed-width variant (res_high_po_1p41) wraps it once more
        mine = [k for k in keys if k[0].startswith(path + ".") and k[0].rsplit(".", 1)[-1] in ("rbody", "rhead")]
        if not mine:
            raise lb.BenchError(f"the poly resistor {path} has no noise generator in the runs")
        value = sigma(mine) * 1e6
        if not (math.isfinite(value) and value > 0):
            raise lb.BenchError(f"the poly resistor {path} adds {value} uV: poly resistors must make noise")
        figures[f"rnoise_{label}_uv"] = value
    figures.update({"vbe_mv": 1e3 * vbe, "dvbe_mv": 1e3 * dvbe, "d_count": float(np.sum(bits == 0)),
                    "cv_ff": 1e15 * c_v, "alpha": alpha, "temp_c": temp,
                    "check_ktc_err_pct": abs(ktc_err), "rc_4ktr_ratio": ratio})
    return figures


if __name__ == "__main__":
    sys.exit(main())
