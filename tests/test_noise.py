"""The noise bench's arithmetic (benches/noise.py): known spectra give known sigmas, a wrong
factor or a missing input fails, and the netlist, raw-file and log readers refuse what they
cannot read."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lt_bench  # noqa: E402
import noise  # noqa: E402

N = noise.N
T = noise.PERIOD
FREQ = np.logspace(0, 10, 251)


def prods(**given):
    """Generator sums: the ones given, the others zero."""
    out = {name: np.zeros_like(FREQ) for name in noise.PRODUCTS}
    for name, value in given.items():
        out[name] = np.broadcast_to(np.asarray(value, float), FREQ.shape).copy()
    return out


def lorentz(s0, fc, f=FREQ):
    return s0 / (1 + (f / fc) ** 2)


def lorentz_integral(s0, fc):
    return s0 * fc * math.pi / 2


def test_white_noise_adds_as_independent_samples():
    # one generator sampled in phi1 only, bit 1 in every cycle: N sigma^2
    bits = np.ones(N, dtype=int)
    s0, fc = 1e-40, 100e6
    var, tail = noise.conversion_variance(FREQ, prods(a1a1=lorentz(s0, fc)), bits)
    assert var == pytest.approx(N * lorentz_integral(s0, fc), rel=0.01, abs=0)
    assert 0 < tail < 0.01 * var


def test_white_noise_of_each_bit_counts_its_own_cycles():
    bits = noise.bit_sequence(0.54)
    m1, m0 = int(np.sum(bits == 1)), int(np.sum(bits == 0))
    s1, s0, fc = 1e-40, 3e-40, 50e6
    var, _ = noise.conversion_variance(FREQ, prods(a1a1=lorentz(s1, fc), c0c0=lorentz(s0, fc)), bits)
    assert var == pytest.approx((m1 * s1 + m0 * s0) * fc * math.pi / 2, rel=0.01, abs=0)
    assert var == pytest.approx(noise.white_variance(FREQ, prods(a1a1=lorentz(s1, fc), c0c0=lorentz(s0, fc)), bits), rel=0.01, abs=0)


def test_a_factor_of_two_in_the_spectrum_is_seen():
    bits = np.ones(N, dtype=int)
    one, _ = noise.conversion_variance(FREQ, prods(a1a1=lorentz(1e-40, 1e8)), bits)
    two, _ = noise.conversion_variance(FREQ, prods(a1a1=lorentz(2e-40, 1e8)), bits)
    assert two / one == pytest.approx(2, rel=1e-9, abs=0)
    # and the known sigma tells the right one from the doubled one
    assert one == pytest.approx(N * lorentz_integral(1e-40, 1e8), rel=0.01, abs=0)
    assert not math.isclose(two, N * lorentz_integral(1e-40, 1e8), rel_tol=0.5)


EDGE = 100.0  # Hz: a band well below 1/(N T) = 1 kHz


def band_shape(f, edge=EDGE):
    """A smooth band: cos^2 from 1 at 0 Hz to 0 at edge, nothing above."""
    return np.where(f < edge, np.cos(np.pi * np.minimum(f, edge) / (2 * edge)) ** 2, 0.0)


def slow_band(s0, edge=EDGE):
    freq = np.concatenate((np.logspace(0, math.log10(edge), 401), np.logspace(math.log10(edge) + 0.01, 10, 200)))
    return freq, s0 * band_shape(freq, edge)


def kernel_integral(n, edge=EDGE):
    """int_0^edge band_shape(f) |sum_k exp(j 2 pi f k T)|^2 df with the kernel in closed form,
    sin^2(pi f n T)/sin^2(pi f T), by a fine midpoint sum: about n^2 edge/2 for edge << 1/(n T)."""
    f = (np.arange(200000) + 0.5) * edge / 200000
    return float(np.sum(band_shape(f, edge) * np.sin(np.pi * f * n * T) ** 2 / np.sin(np.pi * f * T) ** 2) * edge / 200000)


def test_slow_noise_adds_coherently():
    freq, s = slow_band(1e-30)
    bits = np.ones(N, dtype=int)
    p = {name: np.zeros_like(freq) for name in noise.PRODUCTS}
    p["a1a1"] = s
    var, _ = noise.conversion_variance(freq, p, bits)
    want = 1e-30 * kernel_integral(N)
    assert want == pytest.approx(N ** 2 * 1e-30 * EDGE / 2, rel=0.02, abs=0)   # coherent: N^2, not N
    assert var == pytest.approx(want, rel=0.002, abs=0)


def test_slow_noise_common_to_both_phases_cancels():
    freq, s = slow_band(1e-30)
    bits = noise.bit_sequence(0.54)
    p = {name: np.zeros_like(freq) for name in noise.PRODUCTS}
    for name in noise.PRODUCTS:
        p[name] = s
    same, _ = noise.conversion_variance(freq, p, bits)
    added, _ = noise.conversion_variance(freq, noise.opposite(p), bits)
    # the same generator in phi1 and phi2 cancels as |1 - exp(j pi f T)|^2 ~ (pi f T)^2
    assert same < 1e-6 * added
    # opposite signs: the two phases and both bits add, (2 N)^2 times the coherent case
    assert added == pytest.approx(4 * 1e-30 * kernel_integral(N), rel=0.002, abs=0)


def test_fast_noise_in_both_phases_is_independent():
    # one white generator seen equally in phi1 and phi2: no correlation over T/2
    bits = np.ones(N, dtype=int)
    s = lorentz(1e-40, 200e6)
    var, _ = noise.conversion_variance(FREQ, prods(a1a1=s, c1c1=s, a1c1=s), bits)
    assert var == pytest.approx(2 * N * lorentz_integral(1e-40, 200e6), rel=0.01, abs=0)


def test_missing_generator_sum_is_an_error():
    p = prods(a1a1=lorentz(1e-40, 1e8))
    del p["c1a0"]
    with pytest.raises(lt_bench.BenchError, match="c1a0"):
        noise.conversion_variance(FREQ, p, np.ones(N, dtype=int))


def test_nan_in_a_spectrum_is_an_error():
    p = prods(a1a1=lorentz(1e-40, 1e8))
    p["a1a1"][10] = np.nan
    with pytest.raises(lt_bench.BenchError, match="not finite"):
        noise.conversion_variance(FREQ, p, np.ones(N, dtype=int))


def test_grid_that_ends_below_the_fold_is_an_error():
    freq = np.logspace(0, 6, 61)
    p = {name: np.zeros_like(freq) for name in noise.PRODUCTS}
    with pytest.raises(lt_bench.BenchError, match="below the fold"):
        noise.conversion_variance(freq, p, np.ones(N, dtype=int))


def test_products_of_one_generator():
    spec_a = {1: {"g": np.array([2.0])}, 0: {"g": np.array([3.0])}}
    spec_c = {1: {"g": np.array([5.0])}, 0: {}}
    p = noise.products(spec_a, spec_c, ["g"])
    assert p["a1a1"] == 4 and p["c1c1"] == 25 and p["a1c1"] == 10
    assert p["a0a0"] == 9 and p["c0c0"] == 0 and p["a1a0"] == 6 and p["c1a0"] == 15 and p["a1c0"] == 0


def test_bit_sequence_counts_and_balance():
    for u in (0.45, 0.54, 0.637):
        bits = noise.bit_sequence(u)
        d = int(np.sum(bits == 0))
        balance = d * 1.0 - N * u
        assert abs(balance) < 1
    with pytest.raises(lt_bench.BenchError, match="outside"):
        noise.bit_sequence(1.2)


def test_count_slope_against_the_closed_form():
    alpha = 11.0
    def vbe(t):
        return 1.2 - 0.0017 * (t + 273.15)
    def dvbe(t):
        return 0.0001792 * (t + 273.15)
    t0, dt = 25.0, noise.DT_K
    got = noise.count_slope((vbe(t0 - dt), vbe(t0 + dt)), (dvbe(t0 - dt), dvbe(t0 + dt)), alpha, dt)
    # D = N v/(v + alpha d): dD/dT = N alpha (v' d - v d')/(v + alpha d)^2
    v, d = vbe(t0), dvbe(t0)
    want = N * alpha * (-0.0017 * d - v * 0.0001792) / (v + alpha * d) ** 2
    assert got == pytest.approx(want, rel=1e-3, abs=0)


def generators(scale=1.0, missing_total=False):
    f = np.array([1.0, 10.0])
    vec = {"frequency": f}
    id_ = np.array([3.0, 3.0])
    flick = np.array([4.0, 1.0])
    vec["onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt.id"] = id_
    vec["onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt.1overf"] = flick
    if not missing_total:
        vec["onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt"] = np.sqrt(id_ ** 2 + flick ** 2) * scale
    rb = np.array([1.0, 1.0])
    vec["onoise_r.xbias.xr1.rbody"] = rb
    vec["onoise_r.xbias.xr1.rbody_thermal"] = rb
    vec["onoise_r.xbias.xr1.rbody_1overf"] = 0 * rb
    vec["onoise_rk"] = rb
    vec["onoise_rk_thermal"] = rb
    vec["onoise_spectrum"] = np.sqrt(id_ ** 2 + flick ** 2 + 2 * rb ** 2)
    return vec


def test_generators_parsed_and_flicker_left_out():
    gens = noise.parse_generators(generators())
    assert set(gens) == {"xdut.x1.msky130_fd_pr__nfet_01v8_lvt", "xbias.xr1.rbody", "rk"}
    white = noise.white(gens)
    assert ("xdut.x1.msky130_fd_pr__nfet_01v8_lvt", "1overf") not in white
    assert np.allclose(white[("xdut.x1.msky130_fd_pr__nfet_01v8_lvt", "id")], 3.0)


def test_generators_that_do_not_add_up_are_an_error():
    with pytest.raises(lt_bench.BenchError, match="do not add up"):
        noise.parse_generators(generators(scale=2.0))


def test_generator_without_its_device_is_an_error():
    with pytest.raises(lt_bench.BenchError, match="without the device's total"):
        noise.parse_generators(generators(missing_total=True))


def test_output_that_the_devices_do_not_make_is_an_error():
    vec = generators()
    vec["onoise_spectrum"] = vec["onoise_spectrum"] * 2
    with pytest.raises(lt_bench.BenchError, match="output"):
        noise.parse_generators(vec)


def test_unknown_vector_name_is_an_error():
    vec = generators()
    vec["onoise.x.nokit"] = vec["onoise_rk"]
    with pytest.raises(lt_bench.BenchError, match="onoise.x.nokit"):
        noise.parse_generators(vec)


def write_raw(path, names, table, truncate=0):
    head = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    data = np.asarray(table, "<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data[:len(data) - truncate])


def test_raw_file_read_back(tmp_path):
    table = np.array([[1.0, 2.0], [10.0, 3.0], [100.0, 4.0]])
    write_raw(tmp_path / "a.raw", ["frequency", "onoise_spectrum"], table)
    got = noise.read_raw(tmp_path / "a.raw")
    assert np.allclose(got["frequency"], [1, 10, 100]) and np.allclose(got["onoise_spectrum"], [2, 3, 4])


def test_short_or_missing_raw_file_is_an_error(tmp_path):
    table = np.array([[1.0, 2.0], [10.0, 3.0]])
    write_raw(tmp_path / "a.raw", ["frequency", "onoise_spectrum"], table, truncate=8)
    with pytest.raises(lt_bench.BenchError, match="bytes"):
        noise.read_raw(tmp_path / "a.raw")
    with pytest.raises(lt_bench.BenchError, match="not written"):
        noise.read_raw(tmp_path / "nothere.raw")


SCHEMATIC = """* cells
.subckt integ_core VDD VSS vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb
xota VDD VSS vcm vg vint vbp lt_ota
xt1 top vcm_s t1 t1b VDD VSS lt_tg Wn=2 Wp=2 L=0.15
xt2 top vg t2 t2b VDD VSS lt_tg Wn=2 Wp=2 L=0.15
xv1 cvb vbe1 v1 v1b VDD VSS lt_tg Wn=2 Wp=0.42 L=0.35
.ends integ_core
"""

EXTRACTED = """* cells
.subckt integ_core VDD VSS vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb
X0 top t1b vcm_s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X6 xota_n1d vg xota_tail VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X27 top t2b vg VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X133 vcm_s t1 top VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X154 vg t2 top VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends integ_core
"""


def test_sense_copy_of_the_schematic():
    text, moved = noise.sense_copy(SCHEMATIC)
    assert "xt1 top_t1 vcm_s t1 t1b VDD VSS lt_tg Wn=2 Wp=2 L=0.15" in text
    assert "xt2 top_t2 vg t2 t2b VDD VSS lt_tg Wn=2 Wp=2 L=0.15" in text
    assert "xv1 cvb vbe1 v1 v1b VDD VSS lt_tg Wn=2 Wp=0.42 L=0.35" in text
    assert "vsns1 top top_t1 0" in text and "vsns2 top top_t2 0" in text
    assert text.splitlines()[0].endswith("rs rsb vg q1 q2")
    assert moved == {"1": ["xt1"], "2": ["xt2"]}


def test_sense_copy_of_the_extracted_core():
    text, moved = noise.sense_copy(EXTRACTED)
    assert "X0 top_t1 t1b vcm_s VDD" in text and "X133 vcm_s t1 top_t1 VSS" in text
    assert "X27 top_t2 t2b vg VDD" in text and "X154 vg t2 top_t2 VSS" in text
    assert "X6 xota_n1d vg xota_tail VDD" in text
    assert moved == {"1": ["X0", "X133"], "2": ["X27", "X154"]}


def test_sense_copy_without_a_switch_is_an_error():
    with pytest.raises(lt_bench.BenchError, match="no switch t2"):
        noise.sense_copy("\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X27", "X154"))))


def test_sense_copy_with_a_switch_off_the_top_node_is_an_error():
    with pytest.raises(lt_bench.BenchError, match="X133"):
        noise.sense_copy(EXTRACTED.replace("X133 vcm_s t1 top", "X133 vcm_s t1 nokit"))


def test_poly_resistors_found_and_missing():
    cells = """.subckt lt_bias VDD VSS vbp vbn vcm vcm_s
XR1 r1 ns VSS sky130_fd_pr__res_high_po W=0.69 L=27 mult=1 m=1
.ends
.subckt lt_bjt VDD VSS vbp vbe1 vbe2
XRC e1 vbe1 VSS sky130_fd_pr__res_high_po W=2.85 L=6.6 mult=1 m=1
.ends
.subckt integ_core VDD VSS
X75 xota_nz xota_n1 VSS sky130_fd_pr__res_high_po_1p41 l=23
.ends
"""
    assert noise.poly_resistors(cells) == {"xbias.xr1": "bias_xr1", "xbjt.xrc": "bjt_xrc", "xdut.x75": "core_x75"}
    with pytest.raises(lt_bench.BenchError, match="lt_bjt has no res_high_po"):
        noise.poly_resistors(cells.replace("sky130_fd_pr__res_high_po W=2.85", "sky130_fd_pr__res_nokit W=2.85"))


def test_solver_check():
    assert noise.check_solver("Using SPARSE 1.3 as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n") == 2
    with pytest.raises(lt_bench.BenchError, match="KLU"):
        noise.check_solver("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n")
    with pytest.raises(lt_bench.BenchError, match="names no linear solver"):
        noise.check_solver("no analysis\n")


def ac_values(c_v=100e-15, c_a=1.1e-12, v2_share=0.01, phase=0.0):
    """What the two ac runs would echo for these capacitances (the sensed current is
    -j w Q SENSE_GAIN with Q = -(C_V v1 + C_A v2))."""
    w = 2 * math.pi * noise.AC_FREQ
    got = {}
    for name, q in (("cv", -(c_v * 1.0 + c_a * v2_share)), ("ca", -c_a * 1.0)):
        sensed = -1j * w * noise.SENSE_GAIN * q * np.exp(1j * phase)
        got.update({f"{name}_qr": sensed.real, f"{name}_qi": sensed.imag, f"{name}_v1r": 1.0, f"{name}_v1i": 0.0,
                    f"{name}_v2r": v2_share if name == "cv" else 0.0, f"{name}_v2i": 0.0})
    return got


def test_capacitances_from_the_ac_runs():
    c_v, c_a = noise.capacitances(ac_values())
    assert c_v == pytest.approx(100e-15, rel=1e-9, abs=0) and c_a == pytest.approx(1.1e-12, rel=1e-9, abs=0)


def test_capacitance_with_a_wrong_phase_is_an_error():
    with pytest.raises(lt_bench.BenchError, match="not a capacitance"):
        noise.capacitances(ac_values(phase=math.pi / 4))


def test_slow_node_signs():
    got = {}
    for node in noise.SLOW_NODES:
        for bit in ("vbe", "dvbe"):
            got.update({f"{node}_ph1_{bit}_sr": 1.0, f"{node}_ph1_{bit}_si": 0.0,
                        f"{node}_ph2_{bit}_sr": 0.99, f"{node}_ph2_{bit}_si": 0.0})
    out = noise.slow_node_signs(got)
    assert out["cancel_vcm_vbe"] == pytest.approx(0.01)
    got["vbp_ph2_dvbe_sr"] = -0.99
    with pytest.raises(lt_bench.BenchError, match="opposite way"):
        noise.slow_node_signs(got)


def test_known_rc_check():
    kt = noise.KB * 298.15
    c, r = noise.RC_CHECK["c"], noise.RC_CHECK["r"]
    f = np.logspace(0, 10, 251)
    # the sensed current of 4kTR through R into C, times the sense gain
    i = np.sqrt(4 * kt / r) * (2j * np.pi * f * r * c) / (1 + 2j * np.pi * f * r * c)
    plot = {"frequency": f, "onoise_spectrum": np.abs(i) * noise.SENSE_GAIN}
    assert abs(noise.ktc_check(plot, kt)) < noise.CHECK_KTC_PCT
    plot["onoise_spectrum"] = plot["onoise_spectrum"] * math.sqrt(2)
    with pytest.raises(lt_bench.BenchError, match="known RC"):
        noise.ktc_check(plot, kt)


def test_replica_check():
    kt = noise.KB * 298.15
    r = 4000.0
    plot = {"frequency": np.array([1.0, 10.0]), "onoise_spectrum": np.sqrt(4 * kt * r) * np.ones(2)}
    assert noise.replica_check(plot, r * noise.RC_REPLICA["i"], kt) == pytest.approx(1.0)
    plot["onoise_spectrum"] = 0 * plot["onoise_spectrum"]
    with pytest.raises(lt_bench.BenchError, match="poly resistors do not make their noise"):
        noise.replica_check(plot, r * noise.RC_REPLICA["i"], kt)


def test_noise_bench_outside_signoff_says_so():
    import os
    import subprocess
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    out = subprocess.run([sys.executable, "benches/noise.py"], cwd=ROOT, env=env, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    assert out.returncode != 0 and "SIGNOFF_HEADER is not set" in out.stdout
