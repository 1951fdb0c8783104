"""The model benches' measurement (benches/model_extract.py, model_cal.py, model_temp.py) and the
behavioural converter (model/converter.py) against synthetic inputs with known answers.

Each known answer is tight enough that a factor of 2 or a swapped sign fails it; where a worst
is picked, unequal values are given in both orders; a missing or garbled input must fail.
"""

import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lt_bench as lb  # noqa: E402
import model_cal  # noqa: E402
import afe_terms as at  # noqa: E402
import model_extract as mx  # noqa: E402
from model import calibration as cal  # noqa: E402
from model import converter as mc  # noqa: E402
from model import transfer  # noqa: E402

N = 1024


def ideal_part(**changes):
    """A part with no offsets, a large gain, a fast OTA and the architecture's ratios."""
    values = dict(vbe=0.65, dvbe=0.0538, v_os=0.0, vcms=0.0, cmp_os=0.0, a0=1e8, gbw=1e9, sr=1e9, q_inj=0.0,
                  c_v=2.0, c_a=22.0, c_i=16.0, c_p=0.0, cu=50e-15, temp_c=25.0)
    values.update(changes)
    return mc.Part(**values)


# ---- counts, residues and the calibration's deviation from synthetic bitstreams ----

def test_fine_count_from_a_known_count_and_residue():
    # D = 600 and V_res = 30 mV: fine = 600 - 8 * 0.030 / VREF, VREF = 0.65 + 11 * 0.0538 = 1.2418 V.
    part = ideal_part()
    result = mc.RunResult(d=np.array([600]), v_res=np.array([0.030]), next_bit=np.array([0]), x_end=np.array([0.0]))
    assert mc.fine_count(part, result, N)[0] == pytest.approx(600 - 8 * 0.030 / 1.2418, abs=1e-9)
    result.v_res = np.array([-0.030])  # the other sign of residue moves the count the other way
    assert mc.fine_count(part, result, N)[0] == pytest.approx(600 + 8 * 0.030 / 1.2418, abs=1e-9)


def test_a_conversion_counts_n_vbe_over_vref():
    part = ideal_part()
    result = mc.run(part, N, mc.CONVERSION, 0, np.random.default_rng(1), noise=False)
    assert mc.fine_count(part, result, N)[0] == pytest.approx(N * 0.65 / 1.2418, abs=1e-6)
    assert abs(int(result.d[0]) - N * 0.65 / 1.2418) < 1.0


def test_calibration_deviation_carries_the_offset_with_its_sign():
    # An OTA offset of +1 mV: every transfer takes (C_V + C_A) * 1 mV, V_os = -12 mV on C_V, so
    # D_c = N/2 + N * 12 mV / (2 VBE) = 512 + 9.45 (model.charge_balance's sign).
    for v_os, expected in ((1e-3, 512 + N * 12e-3 / (2 * 0.65)), (-1e-3, 512 - N * 12e-3 / (2 * 0.65))):
        part = ideal_part(v_os=v_os)
        c = mc.calibrate(part, N, np.random.default_rng(1), noise=False)
        assert abs(int(c.d_c[0]) - expected) <= 1.0


def test_offsets_cancel_after_calibration_and_show_before_it():
    # The same +1 mV: uncalibrated the count is off by k D_0 with k = -V_os/VBE = +12 mV/0.65 V;
    # calibrated, what is left is the half step's quantisation and k^3 D_0 (under 0.35 code).
    part = ideal_part(v_os=1e-3)
    c = mc.calibrate(part, N, np.random.default_rng(1), noise=False)
    off_cal, off_uncal = model_cal.offsets(part, c.first, c.c16)
    d0 = N * 0.65 / 1.2418
    assert off_uncal[0] == pytest.approx(12e-3 / 0.65 * d0, rel=0.02)
    assert abs(off_cal[0]) < 0.35
    part = ideal_part(v_os=-1e-3)
    c = mc.calibrate(part, N, np.random.default_rng(1), noise=False)
    off_cal, off_uncal = model_cal.offsets(part, c.first, c.c16)
    assert off_uncal[0] == pytest.approx(-12e-3 / 0.65 * d0, rel=0.02)


def test_the_correction_matches_the_logic_arithmetic():
    part = ideal_part(v_os=2e-3)
    c = mc.calibrate(part, N, np.random.default_rng(1), noise=False)
    assert c.c16[0] == cal.correction16(int(c.d_c[0]), int(c.hb[0]), int(c.d1[0]), N)
    assert mc.codes(c.d1, c.first.next_bit, c.c16, 85, N)[0] == cal.code(int(c.d1[0]), int(c.first.next_bit[0]), int(c.c16[0]), 85, N)


# ---- settling, slewing and noise ----

def test_linear_settling_leaves_the_exponential_tail():
    # 10 mV step, tau 10 ns, SR far above 1 V/us: left = 10 mV * exp(-50 ns / 10 ns).
    x = mc.settle(np.array([0.0]), np.array([0.010]), 10e-9, 1e9, t=50e-9)
    assert x[0] == pytest.approx(0.010 - 0.010 * math.exp(-5), rel=1e-9)


def test_slewing_then_settling():
    # 1 V step, tau 10 ns, SR 10 V/us: slews for 1/1e7 - 10 ns = 90 ns, then 10 ns * SR = 0.1 V
    # decays for the rest: at 150 ns, 0.1 V * exp(-6) is left; at 50 ns it is still slewing.
    x = mc.settle(np.array([0.0, 0.0]), np.array([1.0, -1.0]), 10e-9, 1e7, t=150e-9)
    assert x[0] == pytest.approx(1.0 - 0.1 * math.exp(-6), rel=1e-9)
    assert x[1] == pytest.approx(-(1.0 - 0.1 * math.exp(-6)), rel=1e-9)
    x = mc.settle(np.array([0.0]), np.array([1.0]), 10e-9, 1e7, t=50e-9)
    assert x[0] == pytest.approx(0.5, rel=1e-9)


def test_ktc_noise_of_the_sampled_plates():
    # sqrt(2 k 298.15 K * 1.2 pF) / 0.8 pF = 113.4 uV
    sigma = mc.ktc_sigma(ideal_part())
    assert float(np.squeeze(sigma)) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 298.15 * 1.2e-12) / 0.8e-12, rel=1e-9)


def test_noise_is_seeded():
    part = ideal_part()
    a = mc.run(part, 64, mc.CONVERSION, 0, np.random.default_rng(7))
    b = mc.run(part, 64, mc.CONVERSION, 0, np.random.default_rng(7))
    assert a.x_end[0] == b.x_end[0]


def test_a_part_out_of_range_is_refused():
    with pytest.raises(ValueError, match="vbe"):
        ideal_part(vbe=2.0)
    with pytest.raises(ValueError, match="gbw"):
        ideal_part(gbw=np.array([5e7, float("nan")]))


# ---- the extraction's readings ----

def test_gbw_of_a_single_pole():
    freq = np.logspace(1, 9, 161)
    gain = 5000.0 / np.abs(1 + 1j * freq / 1e4)  # A0 = 5000, GBW = 50 MHz
    a0, f_u = mx.gbw(freq, gain)
    assert a0 == pytest.approx(5000.0, rel=1e-4)
    assert f_u == pytest.approx(5e7, rel=0.01)
    with pytest.raises(lb.BenchError, match="does not fall through 1"):
        mx.gbw(freq, np.full_like(freq, 10.0))


PAIRS_ON = {"t1": (1, 0), "t2": (0, 1), "v1": (1, 0), "v0": (0, 1), "a1": (1, 1), "a2": (0, 0)}  # (phi1, phi2)


def held_run(x_levels, vdd=1.8, reset_end=0.52e-6, ref="v(vp)", prefix="", grounded=True):
    """An injection run on the clock pin's 1 us cycle as lt_phases makes it: phi1 high to 0.5 us
    (C_I's reset, ending at reset_end), then phi2 from k + 0.53 to k + 0.99 us and phi1 from
    k + 1.03 to k + 1.49 us; x steps to x_levels[k] 100 ns after the k-th phi2 rise, and holds.
    The enables follow PAIRS_ON (one switch of each pair on in every phase). The run stops 20 ns
    before the clock's rise that follows the last level's phi2."""
    n = len(x_levels)
    t = np.arange(0.0, n * 1e-6 + 0.98e-6, 1e-9)
    phi1, phi2 = np.zeros_like(t), np.zeros_like(t)
    phi1[t < 0.5e-6] = vdd
    x = np.full_like(t, 0.003)
    for k in range(n):
        start = 0.53e-6 + k * 1e-6
        phi2[(t > start) & (t < start + 0.46e-6)] = vdd
        phi1[(t > start + 0.5e-6) & (t < start + 0.96e-6)] = vdd
        x[t > start + 0.1e-6] = x_levels[k]
    table = {"time": t, "v(vint)": 0.6 + x, ref: np.full_like(t, 0.6), "v(phi1)": phi1, "v(phi2)": phi2,
             f"v({prefix}rs)": np.where(t < reset_end, vdd, 0.0)}
    in_phi2 = phi2 > vdd / 2
    for name, (on1, on2) in PAIRS_ON.items():
        table[f"v({prefix}{name})"] = vdd * np.where(in_phi2, on2, on1).astype(float)
    vbe = np.zeros_like(t) if grounded else np.full_like(t, 0.7)
    table["v(vbe1)"] = table["v(vbe2)"] = vbe
    return table


def test_injection_from_held_cycles():
    # Forward with known Q_inj through the transfer equation, with the offsets, C_p and a finite
    # gain, then solved back: each held cycle's Q comes back, read from the reset's phi2 on.
    p = ideal_part(a0=10 ** (70 / 20), v_os=0.4e-3, vcms=-0.1e-3, c_v=2.1, c_a=23.1, c_i=16.9, c_p=1.3)
    qs = [0.002, -7.5e-4, 1.5e-3]

    def after(x, q):
        return at.cb.conserve(x, 0.0, p.c_v, p.c_a, p.c_i, p.c_p, float(p.a0), float(p.vcms), float(p.v_os), q)

    levels = [0.003 + 0.002]  # the reset's phi2: the reset switch's own charge is in it
    for q in qs:
        levels.append(after(levels[-1], q))
    steps = at.injection_steps(held_run(levels), 1.8, k=3, ref="v(vp)")
    assert len(steps) == 3
    assert steps[0][0] == pytest.approx(levels[0], abs=1e-15)  # read in the reset's phi2
    assert at.injection(p, steps) == pytest.approx(qs, rel=1e-9)
    # a sign error or a missing C_p term is seen
    assert at.injection(dataclasses.replace(p, c_p=0.0), steps) != pytest.approx(qs, rel=1e-6)
    # the same under run64's prefix
    assert at.injection_steps(held_run(levels, prefix="xafe."), 1.8, k=3, ref="v(vp)", prefix="xafe.") == steps


def test_injection_run_errors():
    levels = [0.005, 0.004, 0.003, 0.002]
    # four phi2 pulses after the reset's end, each read 0.4 us after its rise: three held cycles
    assert len(at.injection_steps(held_run(levels), 1.8, k=3, ref="v(vp)")) == 3
    with pytest.raises(lb.BenchError, match="readings after the last reset"):
        at.injection_steps(held_run(levels), 1.8, k=4, ref="v(vp)")
    cut = {name: v[held_run(levels)["time"] < 3.9e-6] for name, v in held_run(levels).items()}  # before the last reading
    with pytest.raises(lb.BenchError, match="readings after the last reset"):
        at.injection_steps(cut, 1.8, k=3, ref="v(vp)")
    with pytest.raises(lb.BenchError, match="reset never ends"):
        at.injection_steps(held_run(levels, reset_end=10.0), 1.8, k=2, ref="v(vp)")
    with pytest.raises(lb.BenchError, match="v\\(vbe1\\) reached"):
        at.injection_steps(held_run(levels, grounded=False), 1.8, k=2, ref="v(vp)")
    with pytest.raises(lb.BenchError, match="one temperature"):
        at.injection(ideal_part(a0=np.array([1e4, 2e4])), [(0.0, 0.001)])


def test_a_flip_flop_that_flips_between_edges_is_an_error():
    # lt_phases' cal_d flipping 60 ns into a phi2 (as at -40 C, reltol 1e-4, design failures):
    # a1 falls while a2 stays off, C_A's bottom plate floats; each such break is an error
    levels = [0.005, 0.004, 0.003]
    table = held_run(levels)
    t = table["time"]
    table["v(a1)"] = np.where((t > 1.59e-6) & (t < 1.99e-6), 0.0, table["v(a1)"])
    with pytest.raises(lb.BenchError, match="a1 and a2 are both off in v\\(phi2\\)'s phase"):
        at.injection_steps(table, 1.8, k=2, ref="v(vp)")
    table = held_run(levels)
    table["v(a1)"] = np.where((t > 1.2e-6) & (t < 1.5e-6), 0.0, table["v(a1)"])  # later in phi1
    with pytest.raises(lb.BenchError, match="a1 changes within v\\(phi1\\)'s phase"):
        at.injection_steps(table, 1.8, k=2, ref="v(vp)")
    table = held_run(levels)
    table["v(a2)"] = table["v(a1)"].copy()  # both on through every phase
    with pytest.raises(lb.BenchError, match="a1 and a2 are both on"):
        at.injection_steps(table, 1.8, k=2, ref="v(vp)")
    table = held_run(levels)
    table["v(t2)"] = np.zeros_like(t)  # t2 never closes: t1 and t2 both off in phi2
    with pytest.raises(lb.BenchError, match="t1 and t2 are both off"):
        at.injection_steps(table, 1.8, k=2, ref="v(vp)")
    table = held_run(levels)
    table["v(rs)"] = np.where(t > 1.1e-6, 1.8, table["v(rs)"])  # rs on again from phi1 on
    with pytest.raises(lb.BenchError, match="rs is on"):
        at.injection_steps(table, 1.8, k=2, ref="v(vp)")
    table = held_run(levels)
    table["v(rs)"] = np.where((t > 1.1e-6) & (t < 1.4e-6), 1.8, table["v(rs)"])  # a reset between the readings
    with pytest.raises(lb.BenchError, match="readings after the last reset"):
        at.injection_steps(table, 1.8, k=2, ref="v(vp)")
    # the same table unbroken reads
    assert len(at.injection_steps(held_run(levels), 1.8, k=2, ref="v(vp)")) == 2


def test_an_unsettled_reading_and_an_injection_out_of_range_are_errors():
    levels = [0.005, 0.004, 0.003]
    table = held_run(levels)
    t = table["time"]
    # x still moving 50 uV in the 100 ns before the second reading (1.93 us)
    table["v(vint)"] = table["v(vint)"] + np.where((t > 1.85e-6) & (t < 1.95e-6), 5e-4 * (t - 1.85e-6) / 1e-7, 0.0)
    with pytest.raises(lb.BenchError, match="has not settled"):
        at.injection_steps(table, 1.8, k=2, ref="v(vp)")
    # a held cycle that moves x by 200 mV is no injection (a flip as in build/mcal_stress_tt, -223 mV)
    p = ideal_part()
    with pytest.raises(lb.BenchError, match="past"):
        at.injection(p, [(0.003, 0.203)])
    assert abs(at.injection(p, [(0.003, 0.003 - 1e-4)])[0] / p.c_v) < at.Q_CV_MAX


def test_held_cycles_that_disagree_are_an_error():
    assert at.agree([2e-4, 2.1e-4, 1.9e-4], 2.0, 1e-4, "here") == pytest.approx(2e-4)
    with pytest.raises(lb.BenchError, match="disagree by 0.150 mV"):
        at.agree([2e-4, 5e-4], 2.0, 1e-4, "here")


def test_held_cycles_agree_within_their_switch_pattern():
    # Cycles that moved other switches (the bit changed) form their own group; each group must agree
    # within itself, and the groups' means are weighed alike (three cycles of one bit, one of the other).
    q = at.agree([2e-4, 2.02e-4, 1.98e-4, 4.4e-4], 2.0, 1e-4, "here", [("a1",)] * 3 + [("v1",)])
    assert q == pytest.approx((2e-4 + 4.4e-4) / 2)
    with pytest.raises(lb.BenchError, match=r"disagree by 0.150 mV .*same switches moved \(v1\)"):
        at.agree([2e-4, 2e-4, 5e-4], 2.0, 1e-4, "here", [("a1",), ("v1",), ("v1",)])
    with pytest.raises(lb.BenchError, match="3 held cycles but 2 switch patterns"):
        at.agree([2e-4, 2e-4, 5e-4], 2.0, 1e-4, "here", [("a1",), ("v1",)])


def test_bottom_pattern_names_the_switches_that_a_transfer_moved():
    levels = [0.005, 0.004, 0.003, 0.002, 0.001]
    table = held_run(levels)
    t = table["time"]
    # held_run moves the v pair (v1 off in phi2) in every cycle; from 3.5 us the a pair moves instead
    last = t > 3.5e-6
    steps, patterns = at.injection_steps(table, 1.8, k=3, ref="v(vp)", with_patterns=True)
    assert len(steps) == 3 and len(patterns) == 3
    assert set(patterns) == {("v1", "v0")}  # held_run moves the same switches every cycle
    swapped = dict(table)
    swapped["v(a1)"] = np.where(last, table["v(v1)"], table["v(a1)"])
    swapped["v(a2)"] = np.where(last, table["v(v0)"], table["v(a2)"])
    swapped["v(v1)"] = np.where(last, 1.8, table["v(v1)"])
    swapped["v(v0)"] = np.where(last, 0.0, table["v(v0)"])
    got = [at.bottom_pattern(swapped, 1.8, a, b) for a, b in ((0.93e-6, 1.93e-6), (3.93e-6, 4.93e-6))]
    assert got == [("v1", "v0"), ("a1", "a2")]


def test_comparator_search_windows_halve_and_read_back(tmp_path):
    # The successive approximation's windows: after decision k the middle moves by span / 2^(k+1),
    # each window's area (C dV) is that step; every window lies while vck is high, after its rise.
    assert at.cmp_resolution() == pytest.approx(19.53125e-6)
    text = at.comparator_probe(1.8)
    pwl = lambda name: np.array(re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", text, re.M)[1].split(), float).reshape(-1, 2)
    w, ck = pwl("vwacc"), pwl("vck")
    areas = [np.trapezoid(w[i:i + 4, 1], w[i:i + 4, 0]) / at.CMP_C for i in range(1, len(w), 4)]
    assert areas == pytest.approx([at.CMP_SPAN / 2 ** (k + 1) for k in range(at.CMP_STEPS)], rel=1e-4)
    # the largest step total plus the last interval's half is the span: no middle beyond it
    assert sum(areas) + at.cmp_resolution() / 2 == pytest.approx(at.CMP_SPAN, rel=1e-4)
    for i in range(1, len(w), 4):
        t_mid = 0.5 * (w[i, 0] + w[i + 3, 0])
        assert np.interp(w[i, 0], ck[:, 0], ck[:, 1]) == pytest.approx(1.8)
        assert np.interp(w[i + 3, 0], ck[:, 0], ck[:, 1]) == pytest.approx(1.8)
        assert t_mid < at.cmp_end()
    assert "i = (v(cq) > 0.9 ? 1 : -1) * v(wacc)" in text  # a high bit moves the middle up
    assert "ecin cin inp acc 0 1" in text  # inn = inp + v(acc)
    assert at.read_comparator("cmp_os_25_value: 3.1e-4\n", "25") == pytest.approx(3.1e-4)
    with pytest.raises(lb.BenchError, match="at its limit"):
        at.read_comparator("cmp_os_25_value: 0.019990234\n", "25")
    with pytest.raises(lb.BenchError, match="cmp_os_m40"):
        at.read_comparator("cmp_os_25_value: 3.1e-4\n", "m40")
    with pytest.raises(lb.BenchError, match="cmp_os_25"):
        at.read_comparator("cmp_os_25_value: 3.1e-4x\n", "25")  # a garbled value is no reading
    # the search's deck: one transient a temperature, inp at each level, lt_comp required
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lt_comp VDD VSS inp inn clk q\n.ends lt_comp\n")
    deck = at.comparator_deck("h.spice", netlist, 1.8, [("m40", -40, 0.61), ("25", 25, 0.6)])
    assert deck.count("\ntran ") == 2 and "option temp=-40\nalter vinp dc=0.61\n" in deck
    assert "echo cmp_os_m40_value: $&cmp_os" in deck and "xcq vdd 0 inp cin ck cq lt_comp" in deck
    with pytest.raises(lb.BenchError, match="outside"):
        at.comparator_deck("h.spice", netlist, 1.8, [("25", 25, 2.5)])
    netlist.write_text(".subckt lt_bias VDD VSS\n.ends\n")
    with pytest.raises(lb.BenchError, match="no .subckt lt_comp"):
        at.comparator_deck("h.spice", netlist, 1.8, [("25", 25, 0.6)])


def slew_table(up, down, t_end=0.3e-6):
    """vint following a 0.3 V step at SLEW_UP and back at SLEW_DOWN at the given slopes (V/s)."""
    t = np.sort(np.concatenate([np.arange(0, t_end, 0.5e-9), [at.SLEW_UP, at.SLEW_DOWN]]))
    v = 0.6 + np.clip((t - at.SLEW_UP) * up, 0, 0.3) - np.clip((t - at.SLEW_DOWN) * down, 0, 0.3)
    return {"time": t, "v(vint)": v}


def test_slew_rate_is_the_slower_direction():
    assert at.slew_rate(slew_table(28e6, 80e6), "here") == pytest.approx(28e6, rel=1e-6)
    assert at.slew_rate(slew_table(80e6, 28e6), "here") == pytest.approx(28e6, rel=1e-6)
    # a later edge elsewhere in the run (a transfer) is not read as slewing
    table = slew_table(28e6, 80e6)
    table["v(vint)"] = table["v(vint)"] + np.where(table["time"] > 0.2e-6, 0.5 * np.clip((table["time"] - 0.2e-6) / 1e-9, 0, 1), 0)
    assert at.slew_rate(table, "here") == pytest.approx(28e6, rel=1e-6)
    with pytest.raises(lb.BenchError, match="moved"):
        at.slew_rate({"time": np.arange(0, 0.3e-6, 1e-9), "v(vint)": np.full(300, 0.6)}, "here")


NETLIST = """* cells
.subckt lt_bias VDD VSS vbp vbn vcm vcm_s
.ends
.subckt integ_core VDD VSS vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb
X1 top cvb sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C1 cvb top 1f
C2 cab vg 2f
C3 vg vint 3f
C4 top VSS 4f
C5 vg VDD 5f
C6 top vg 6f
.ends integ_core
"""


def test_capacitors_of_the_extracted_core(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    monkeypatch.setattr(at.parasitics, "kit_cu", lambda corner: {"nom": 50e-15, "high": 55e-15}[corner])
    caps = mx.capacitors(path, "nom")
    assert caps["c_v"] == pytest.approx(2 * 50e-15 + 1e-15)
    assert caps["c_a"] == pytest.approx(22 * 50e-15 + 2e-15)
    assert caps["c_i"] == pytest.approx(16 * 50e-15 + 3e-15)
    assert caps["c_p"] == pytest.approx(9e-15)  # top-VSS and vg-VDD; top-vg is one node in phi2
    assert mx.capacitors(path, "high")["c_v"] == pytest.approx(2 * 55e-15 + 1e-15)
    path.write_text(NETLIST.replace("C3 vg vint 3f", "C3 vg vint"))
    with pytest.raises(lb.BenchError, match="not 'C a b value'"):
        mx.capacitors(path, "nom")
    path.write_text(NETLIST.replace("integ_core", "other_core"))
    with pytest.raises(lb.BenchError, match="no .subckt integ_core"):
        mx.capacitors(path, "nom")


def test_cap_corner_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/parameters_cap_high.spice\n")
    assert mx.cap_corner(header) == "high"
    header.write_text(".include /kit/parameters_res_high.spice\n")
    with pytest.raises(lb.BenchError, match="0 capacitor corners"):
        mx.cap_corner(header)


def test_worst_in_both_orders_and_refuses_nothing():
    assert mx.worst([0.2, -0.7], [0.5]) == 0.7
    assert mx.worst([0.5], [-0.7, 0.2]) == 0.7
    assert mx.worst(-3.0, 2.0) == 3.0
    with pytest.raises(lb.BenchError):
        mx.worst([])
    with pytest.raises(lb.BenchError):
        mx.worst([1.0, float("nan")])


def test_part_at_interpolates_the_sweep_and_refuses_outside_it():
    temps = np.array(mx.OP_TEMPS, dtype=float)
    sweep = dict(vbe=0.7 - 2e-3 * (temps - 25), dvbe=0.0538 * (temps + 273.15) / 298.15,
                 v_os=np.full_like(temps, 1e-3), vcms=np.zeros_like(temps))
    params = {"temps": temps, 1.8: sweep, "a0": np.array([5000.0, 6000.0, 7000.0]), "gbw": np.array([5e7, 5e7, 5e7]),
              "sr": np.array([2e7, 3e7, 4e7]), "cmp_os": np.array([0.4e-3, -0.2e-3, 0.1e-3]),
              "q_inj": np.array([0.002, 0.0, -0.004]),
              "caps": dict(cu=50e-15, c_v=100e-15, c_a=1100e-15, c_i=800e-15, c_p=0.0)}
    part = mx.part_at(params, 1.8, [27.5, -40.0, 85.0])
    assert part.vbe[0] == pytest.approx(0.7 - 2e-3 * 2.5)
    assert part.a0[1] == pytest.approx(5000.0)
    assert part.a0[0] == pytest.approx(6000.0 * (7000.0 / 6000.0) ** (2.5 / 60.0), rel=1e-6)
    assert part.c_a == pytest.approx(22.0)
    # the terms read at -40, 25 and 85 C: at the ends as read, between them linear (Q_inj and the
    # comparator's offset, either sign) or linear in the logarithm (the slew rate)
    assert part.q_inj == pytest.approx([-0.004 * 2.5 / 60, 0.002, -0.004])
    assert part.cmp_os == pytest.approx([-0.2e-3 + 0.3e-3 * 2.5 / 60, 0.4e-3, 0.1e-3])
    assert part.sr == pytest.approx([3e7 * (4.0 / 3.0) ** (2.5 / 60), 2e7, 4e7])
    mid = mx.part_at(params, 1.8, [-7.5])  # half way from -40 to 25 C
    assert mid.q_inj[0] == pytest.approx(0.001) and mid.cmp_os[0] == pytest.approx(0.1e-3)
    with pytest.raises(lb.BenchError, match="outside the sweep"):
        mx.part_at(params, 1.8, [90.0])
    # the swept values between the ops' seven temperatures: the spline through them, which a
    # parabola (VBE's curvature) passes exactly and which meets each point
    sweep["vbe"] = 0.7 - 2e-3 * (temps - 25) + 1e-6 * (temps - 25) ** 2
    fine = np.array(mx.TEMPS, dtype=float)
    got = mx.part_at(params, 1.8, fine).vbe
    assert got == pytest.approx(0.7 - 2e-3 * (fine - 25) + 1e-6 * (fine - 25) ** 2, abs=1e-12)
    assert mx.part_at(params, 1.8, temps).vbe == pytest.approx(sweep["vbe"], abs=1e-15)
    with pytest.raises(lb.BenchError, match="no temperature sweep"):
        mx.part_at(params, 1.62, [25.0])


# ---- the transfer and the trim ----

def test_transfer_round_trip_and_slope():
    code = transfer.code_at(25.0)
    assert abs(transfer.temperature(code) - 25.0) <= transfer.A_K / N / 2
    assert transfer.temperature(code + 1) - transfer.temperature(code) == pytest.approx(transfer.A_K / N)
    assert transfer.temperature(code + 100) > transfer.temperature(code)  # CODE rises with temperature


def test_transfer_fit_on_a_straight_line():
    # A code that is exactly linear in T gives back its line and no curvature error.
    temps = np.arange(-40.0, 90.0, 5.0)
    vbe = 0.7 - 2e-3 * (temps - 25)
    vref = 1.25
    dvbe = (vref - vbe) / 11.0
    a, b, worst = transfer.fit(temps, vbe, dvbe, 11.0)
    code = N - N * vbe / vref
    assert worst < 0.01
    assert np.allclose(b + a * code / N, temps, atol=0.01)


def sweep_log(supplies=(1.80,), temps=None, drop=None, twice=None, garble=None, short=None):
    lines = []
    for supply in supplies:
        for temp in (temps or mx.OP_TEMPS):
            if (supply, temp) == drop:
                continue
            line = f"sweep_value: {supply:.2f} {temp} {0.7 - 2e-3 * temp} {0.05 + 2e-4 * temp} 1e-3 -2e-4 0.6012"
            if (supply, temp) == short:
                line = line.rsplit(" ", 1)[0]
            if (supply, temp) == garble:
                line = line.replace("1e-3", "1e-3x")
            lines.append(line)
            if (supply, temp) == twice:
                lines.append(line)
    return "\n".join(lines) + "\n"


def test_read_sweeps_known_points_and_bad_logs():
    got = mx.read_sweeps(sweep_log((1.80, 1.62)), (1.80, 1.62))
    assert got[1.62]["vbe"][0] == pytest.approx(0.78)
    assert got[1.80]["dvbe"][-1] == pytest.approx(0.05 + 2e-4 * 85)
    assert got[1.80]["v_os"][3] == pytest.approx(1e-3) and got[1.80]["vcms"][3] == pytest.approx(-2e-4)
    assert got[1.80]["vcm_s"][3] == pytest.approx(0.6012) and len(got[1.80]["vbe"]) == len(mx.OP_TEMPS)
    with pytest.raises(lb.BenchError, match="without its 5 values"):
        mx.read_sweeps(sweep_log(short=(1.80, 25)), (1.80,))
    with pytest.raises(lb.BenchError, match="lacks the operating point at 1.80 V and 25 C"):
        mx.read_sweeps(sweep_log(drop=(1.80, 25)), (1.80,))
    with pytest.raises(lb.BenchError, match="twice"):
        mx.read_sweeps(sweep_log(twice=(1.80, 25)), (1.80,))
    with pytest.raises(lb.BenchError, match="unreadable"):
        mx.read_sweeps(sweep_log(garble=(1.80, 25)), (1.80,))
    with pytest.raises(lb.BenchError, match="1.98 V"):
        mx.read_sweeps(sweep_log(), (1.80, 1.98))


def test_budget_terms_from_known_readings():
    import model_temp
    ideal = {1.80: np.array([0.1, -0.2]), 1.62: np.array([0.15, -0.2]), 1.98: np.array([0.1, -0.5])}
    fine = {s: v + np.array([0.0, 0.3]) for s, v in ideal.items()}
    logic = {s: v + np.array([-0.4, 0.1]) for s, v in fine.items()}
    terms = model_temp.budget({"ideal": ideal, "calibrated": fine, "logic": logic})
    assert terms == pytest.approx({"ideal_180": 0.2, "supply": 0.3, "calibration": 0.3, "quantisation": 0.4})
    # the supply term is the move against 1.80 V, in either direction
    ideal[1.62] = np.array([0.1, 0.2])
    assert model_temp.budget({"ideal": ideal, "calibrated": fine, "logic": logic})["supply"] == pytest.approx(0.4)
