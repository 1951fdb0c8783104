"""clk_sweep's measurement (benches/clk_sweep.py) on synthetic waveforms with known faults: a clean
sequence gives zeros and the timing it was drawn with; each planted fault moves its own figure; a
missing, short or inconsistent table is an error, never a figure."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import clk_sweep as cs  # noqa: E402
import lt_bench as lb  # noqa: E402

VDD = 1.8
T = cs.PERIOD
NS = 1e-9
RESET_CYCLES = {0} | {first for first, _, _ in cs.RUNS} | {cs.LAST_RESET}
BITS = [1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0]  # the comparator's bit of cycle k


def cal_of(k):
    for first, length, cal in cs.RUNS:
        if first <= k < first + length:
            return cal
    return 0


def waveforms(t_stop=15.6e-6):
    """The phases and enables that lt_phases should make: windows in ns after each source edge."""
    t = np.arange(0, t_stop, 0.5 * NS)
    k = np.floor(t / T).astype(int)
    u = (t - k * T) / NS  # ns into cycle k
    kb = np.floor((t - 17 * NS) / T).astype(int)  # the cycle whose cal the enables use (taken at B2's end)
    ub = (t - kb * T) / NS
    bit_k = np.array([BITS[min(max(i, 0), 15)] for i in np.floor((t - 38 * NS) / T).astype(int)], dtype=bool)
    cal_k = np.array([cal_of(i) for i in kb], dtype=bool)
    w = {}
    w["t1"] = (u >= 14) & (u < 502)
    w["phi1"] = (u >= 18) & (u < 506)
    w["t2"] = (u >= 515) | (u < 2)
    w["phi2"] = (u >= 519) | (u < 6)
    w["t2"][t < 0.5 * T], w["phi2"][t < 0.5 * T] = False, False
    b1 = (u >= 28) & (u < 518)
    b1d = (u >= 58) & (u < 518)
    b2 = (ub >= 528) & (ub < 1017)
    kk = cal_k & ~bit_k
    w["v1"] = (b1d & bit_k) | (b2 & kk)
    w["v0"] = (b1d & ~bit_k) | (b2 & ~kk)
    w["a1"] = ~cal_k & (b1 | bit_k)
    w["a2"] = cal_k | (b2 & ~bit_k)
    w["rs"] = np.isin(k, list(RESET_CYCLES)) & (u >= 58) & (u < 506)
    out = {"time": t}
    for name, on in w.items():
        out[f"v(xafe.{name})" if name not in ("phi1", "phi2") else f"v({name})"] = np.where(on, VDD, 0.0)
        if name not in ("phi1", "phi2"):
            out[f"v(xafe.{name}b)"] = np.where(on, 0.0, VDD)
    out["v(bs)"] = np.where(bit_k, VDD, 0.0)
    out["v(clk_in)"] = np.where(u < 500, VDD, 0.0)
    out["v(clks)"] = out["v(clk_in)"]
    # the deck's sources: changed 5 ns after each fall's source crossing
    fk = np.floor((t - 505 * NS) / T).astype(int)  # the last fall before t
    out["v(rst_int)"] = np.where(np.isin(fk + 1, list(RESET_CYCLES)) | (fk < 1), VDD, 0.0)
    out["v(cal)"] = np.where(np.array([cal_of(i + 1) for i in fk]) == 1, VDD, 0.0)
    out["v(cal)"][fk < 0] = VDD
    return out


def write(table, path):
    names = list(table)
    data = np.column_stack([table[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.6e")
    return path


def measure(table, tmp_path):
    return cs.measure(lb.read_table(write(table, tmp_path / "clk_sweep.txt"), cs.NAMES), VDD)


def pulse(table, name, start, width, level=VDD):
    t = table["time"]
    on = (t >= start) & (t < start + width)
    table[name] = np.where(on, level, table[name])


def test_clean_sequence(tmp_path):
    got = measure(waveforms(), tmp_path)
    assert got["bad_runs"] == 0 and got["glitches"] == 0
    assert got["min_phase_ns"] == pytest.approx(487, abs=1)
    assert got["nonoverlap_min_ns"] == pytest.approx(8, abs=0.6) and got["nonoverlap_max_ns"] == pytest.approx(9, abs=0.6)
    assert got["early_min_ns"] == pytest.approx(4, abs=0.6) and got["early_max_ns"] == pytest.approx(4, abs=0.6)
    assert got["p1d_min_ns"] == pytest.approx(40, abs=0.6)


def test_reset_in_mid_run(tmp_path):
    table = waveforms()
    pulse(table, "v(xafe.rs)", 5 * T + 500 * NS, 9 * NS)  # 9 ns at cycle 5's CLK fall, as FC4 saw
    assert measure(table, tmp_path)["bad_runs"] == 1


def test_missing_reset_spoils_both_runs(tmp_path):
    table = waveforms()
    pulse(table, "v(xafe.rs)", 8 * T, 0.51 * T, 0.0)
    assert measure(table, tmp_path)["bad_runs"] == 2


def test_reset_cut_short_counts_as_missing(tmp_path):
    table = waveforms()
    pulse(table, "v(xafe.rs)", 8 * T, 0.5 * T, 0.0)  # 6 ns of cycle 8's reset left at phi1's end
    got = measure(table, tmp_path)
    assert got["bad_runs"] == 2 and got["glitches"] == 1


def test_missing_transfer(tmp_path):
    table = waveforms()
    pulse(table, "v(phi2)", 4 * T + 510 * NS, 500 * NS, 0.0)
    assert measure(table, tmp_path)["bad_runs"] == 1


def test_misrouted_cycle(tmp_path):
    table = waveforms()
    pulse(table, "v(xafe.a2)", 9 * T + 100 * NS, 300 * NS, 0.0)  # calibration: C_A must rest on vbe2
    assert measure(table, tmp_path)["bad_runs"] == 1


def test_short_pulse_and_overlap(tmp_path):
    table = waveforms()
    pulse(table, "v(xafe.v1)", 1 * T + 14 * NS, 3.5 * NS)  # v1 on 3.5 ns at phi1's start, with v0 on
    got = measure(table, tmp_path)
    assert got["bad_runs"] == 0 and got["glitches"] == 2  # the short pulse and the v1/v0 overlap


def test_runt_on_reset(tmp_path):
    table = waveforms()
    pulse(table, "v(xafe.rs)", 5 * T + 200 * NS, 50 * NS, 0.6)  # rises past vdd/4, not to vdd/2
    got = measure(table, tmp_path)
    assert got["glitches"] == 1 and got["bad_runs"] == 0


def test_missing_column_is_an_error(tmp_path):
    table = waveforms()
    del table["v(xafe.a2b)"]
    with pytest.raises(lb.BenchError, match="a2b"):
        measure(table, tmp_path)


def test_sources_not_following_runs_is_an_error(tmp_path):
    table = waveforms()
    pulse(table, "v(rst_int)", 2.6 * T, 0.8 * T, 0.0)
    with pytest.raises(lb.BenchError, match="rst_int is low at the rise of cycle 3"):
        measure(table, tmp_path)


def test_short_run_is_an_error(tmp_path):
    with pytest.raises(lb.BenchError, match="before the reset of cycle 15"):
        measure(waveforms(10e-6), tmp_path)


def test_script_fails_without_its_table(tmp_path):
    out = subprocess.run([sys.executable, "benches/clk_sweep.py", str(tmp_path / "none.txt"), "1.8"], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert out.returncode != 0 and "none.txt" in out.stdout and "=" not in out.stdout.split("error")[0]


def test_edge_cut_by_the_end_is_no_runt(tmp_path):
    table = waveforms()
    t = table["time"]
    ramp = (t > t[-1] - 2 * NS)
    table["v(xafe.t1)"] = np.where(ramp, 0.6, table["v(xafe.t1)"])  # t1 rising as the run ends
    assert measure(table, tmp_path)["glitches"] == 0
