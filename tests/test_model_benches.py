"""The model benches' measurement (benches/model_extract.py, model_cal.py, model_temp.py) and the
behavioural converter (model/converter.py) against synthetic inputs with known answers.

Each known answer is tight enough that a factor of 2 or a swapped sign fails it; where a worst
is picked, unequal values are given in both orders; a missing or garbled input must fail.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lt_bench as lb  # noqa: E402
import model_cal  # noqa: E402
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


def test_injection_from_held_transfers():
    # x moves by -Q/(C_I) per held transfer with ideal offsets: Q = 0.01 Cu V on C_I = 16 Cu.
    integ = mx.cb.Integrator(a0=1e12)
    ns = mx.PERIOD * 1e9
    t = np.linspace(0, 3 * mx.PERIOD + mx.T2_ON * 1e-9, 3001)
    t2 = np.zeros_like(t)
    x = np.zeros_like(t)
    for k in range(3):
        on = (t > (k * ns + mx.T2_ON) * 1e-9) & (t < (k * ns + mx.T2_OFF) * 1e-9)
        t2[on] = 1.8
        x[t > (k * ns + mx.T2_ON + 5) * 1e-9] -= 0.01 / 16
    table = {"time": t, "v(vint)": 0.6 + x, "v(vp)": np.full_like(t, 0.6), "v(t2)": t2}
    q = mx.injection(table, integ, 1.8)
    assert q == pytest.approx([0.01, 0.01], rel=1e-6)
    table["v(t2)"] = np.where(t < 1.5 * mx.PERIOD, t2, 0.0)
    with pytest.raises(lb.BenchError, match="t2 pulses"):
        mx.injection(table, integ, 1.8)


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
    monkeypatch.setattr(mx.parasitics, "kit_cu", lambda corner: {"nom": 50e-15, "high": 55e-15}[corner])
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
    temps = np.array(mx.TEMPS, dtype=float)
    sweep = dict(vbe=0.7 - 2e-3 * (temps - 25), dvbe=0.0538 * (temps + 273.15) / 298.15,
                 v_os=np.full_like(temps, 1e-3), vcms=np.zeros_like(temps))
    params = {"temps": temps, 1.8: sweep, "a0": np.array([5000.0, 6000.0, 7000.0]), "gbw": np.array([5e7, 5e7, 5e7]),
              "sr": 3e7, "cmp_os": 0.0, "q_inj": 0.0,
              "caps": dict(cu=50e-15, c_v=100e-15, c_a=1100e-15, c_i=800e-15, c_p=0.0)}
    part = mx.part_at(params, 1.8, [27.5, -40.0])
    assert part.vbe[0] == pytest.approx(0.7 - 2e-3 * 2.5)
    assert part.a0[1] == pytest.approx(5000.0)
    assert part.a0[0] == pytest.approx(6000.0 * (7000.0 / 6000.0) ** (2.5 / 60.0), rel=1e-6)
    assert part.c_a == pytest.approx(22.0)
    with pytest.raises(lb.BenchError, match="outside the sweep"):
        mx.part_at(params, 1.8, [90.0])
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


def sweep_log(supplies=(1.80,), temps=None, drop=None, twice=None, garble=None):
    lines = []
    for supply in supplies:
        for temp in (temps or mx.TEMPS):
            if (supply, temp) == drop:
                continue
            line = f"sweep_value: {supply:.2f} {temp} {0.7 - 2e-3 * temp} {0.05 + 2e-4 * temp} 1e-3 -2e-4"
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
