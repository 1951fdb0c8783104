"""run64's measurement against synthetic waveforms with known counts (design review of
the first cut, FC6).

The waveforms are drawn as the front end makes them (architecture, "Timing"): CLK high
is phi1; a reset closes rs in the phi1 that is cycle 1's sample phase; bit k is decided
20 ns after the rise of cycle k's phi1 and held through its phi2, where x = vint - vcm
moves by the transfer; the logic's word changes with its valid pulse after the run.
Every sample instant sees a value that differs from the one at the neighbouring instant
(x differs before and after each transfer and after the next reset, the bits are not
periodic, vcm drifts, the word before the valid pulse is another), so a reading at the
wrong edge, one cycle late or one transfer short gives a wrong answer; the mutants at
the end show it on copies of the measurement with such slips.
"""

import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lt_bench as lb  # noqa: E402
import run64  # noqa: E402

VDD = 1.8
P = 1e-6  # clock period
EDGE = 2e-9
NAMES = (["time", "v(vint)", "v(vcm)", "v(phi1)", "v(phi2)", "v(bs)", "v(cal)", "v(xafe.rs)", "v(d_valid)", "v(dc_valid)"]
         + [f"v(d{i})" for i in range(run64.COUNT_BITS)] + [f"v(dc{i})" for i in range(run64.COUNT_BITS)])


def pulse(t, start, stop):
    """0..VDD between start and stop, with linear edges of EDGE."""
    return VDD * np.clip(np.minimum((t - start) / EDGE, (stop - t) / EDGE), 0.0, 1.0)


def synth(runs, wait=2):
    """A transient of `wait` reset cycles, then each run of runs (mode, bits, x_0..x_n), each
    opened by its reset, then a last reset. Returns the table as read_table gives it and,
    for each run, what the measurement must find."""
    n_cycles = wait + sum(len(r[1]) for r in runs) + 3
    t = np.arange(0.0, n_cycles * P, 1e-9)
    phi1 = sum(pulse(t, c * P + 5e-9, c * P + 490e-9) for c in range(n_cycles))
    phi2 = sum(pulse(t, c * P + 505e-9, c * P + 990e-9) for c in range(n_cycles))
    rs, cal, bs = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    vcm = 0.55 + 2e-3 * np.sin(2 * math.pi * t / (7.3 * P))  # a drift: x is vint - vcm, not vint
    x = np.full_like(t, 0.031)
    words = {"d": np.zeros_like(t, dtype=int), "dc": np.zeros_like(t, dtype=int)}
    valid = {"d": np.zeros_like(t), "dc": np.zeros_like(t)}
    for c in range(wait):
        rs += pulse(t, c * P + 45e-9, c * P + 490e-9)
    expected, cycle = [], wait
    for mode, bits, xs in runs:
        bits = list(bits)
        if expected:  # the old run's last decision is the new run's bit 1 (architecture, "Timing")
            bits[0] = expected[-1]["next_bit"]
        n = len(bits)
        r0, r1 = cycle, cycle + n
        rs += pulse(t, r0 * P + 45e-9, r0 * P + 490e-9)
        if mode == "cal":  # changed on the CLK fall before the reset cycle, back after the run
            cal += pulse(t, (r0 - 1) * P + 500e-9, (r1 - 1) * P + 500e-9)
        x[t >= r0 * P + 50e-9] = xs[0]
        for k, bit in enumerate(bits):  # transfer k + 1 in cycle r0 + k
            c = r0 + k
            bs[t >= c * P + 20e-9] = VDD * bit
            ramp = (t >= c * P + 510e-9) & (t < c * P + 610e-9)
            x[ramp] = xs[k] + (xs[k + 1] - xs[k]) * (t[ramp] - (c * P + 510e-9)) / 100e-9
            x[t >= c * P + 610e-9] = xs[k + 1]
        next_bit = 1 - bits[-1]  # differs from the last bit: a slip onto either is seen
        bs[t >= r1 * P + 20e-9] = VDD * next_bit
        x[t >= r1 * P + 50e-9] = xs[-1] + 0.017  # the next reset moves x again
        key = "dc" if mode == "cal" else "d"
        count = bits.count(0)
        valid[key] += pulse(t, r1 * P + 505e-9, (r1 + 1) * P + 505e-9)
        words[key][t >= r1 * P + 505e-9] = count
        words[key][(t >= r0 * P) & (t < r1 * P + 505e-9)] = (count + 5) % 128  # another word before valid
        expected.append(dict(bits=list(bits), x_reset=xs[0], x_end=xs[-1], next_bit=next_bit,
                             logic_count=count, start=r0 * P + 45e-9 + EDGE / 2))
        cycle = r1
    rs += pulse(t, cycle * P + 45e-9, cycle * P + 490e-9)
    table = {"time": t, "v(vint)": vcm + x, "v(vcm)": vcm, "v(phi1)": phi1, "v(phi2)": phi2, "v(bs)": bs,
             "v(cal)": cal, "v(xafe.rs)": rs, "v(d_valid)": valid["d"], "v(dc_valid)": valid["dc"]}
    for key in ("d", "dc"):
        for i in range(run64.COUNT_BITS):
            table[f"v({key}{i})"] = VDD * ((words[key] >> i) & 1).astype(float)
    return table, expected


def known_run(n, seed):
    """Bits with no period and a distinct x after each transfer."""
    rng = np.random.default_rng(seed)
    bits = [int(b) for b in rng.integers(0, 2, n)]
    bits[1], bits[2] = 1, 0  # bits 2 and 3 differ: a one-cycle slip is seen even where bit 1 is forced
    xs = list(0.05 * rng.uniform(-1, 1, n + 1))
    return bits, xs


def check(got, want):
    assert got["bits"] == want["bits"]
    assert got["logic_count"] == want["logic_count"]
    assert got["next_bit"] == want["next_bit"]
    assert got["x_reset"] == pytest.approx(want["x_reset"], abs=1e-9)
    assert got["x_end"] == pytest.approx(want["x_end"], abs=1e-9)
    assert got["start"] == pytest.approx(want["start"], abs=2e-9)


def test_conversion_run_is_read_exactly():
    bits, xs = known_run(8, 1)
    table, want = synth([("conv", bits, xs)])
    check(run64.measure(table, VDD, "conv", n=8), want[0])


def test_calibration_run_is_found_among_others():
    # A calibration run between two conversion runs: mode cal takes it, mode conv the first one.
    runs = [("conv", *known_run(8, 2)), ("cal", *known_run(8, 3)), ("conv", *known_run(8, 4))]
    table, want = synth(runs)
    check(run64.measure(table, VDD, "cal", n=8), want[1])
    check(run64.measure(table, VDD, "conv", n=8), want[0])


def test_conversion_after_calibration():
    runs = [("cal", *known_run(8, 5)), ("conv", *known_run(8, 6))]
    table, want = synth(runs)
    check(run64.measure(table, VDD, "conv", n=8), want[1])


@pytest.mark.parametrize("length", [7, 9])
def test_a_run_of_the_wrong_length_is_an_error(length):
    # A reset in mid-run (7 transfers) or a missed one (9): the bench stops, naming the count.
    table, _ = synth([("conv", *known_run(length, 7))])
    with pytest.raises(lb.BenchError, match=f"{length} phi2 pulses"):
        run64.measure(table, VDD, "conv", n=8)


def test_no_run_of_the_mode_is_an_error():
    table, _ = synth([("conv", *known_run(8, 8))])
    with pytest.raises(lb.BenchError, match="no complete cal run"):
        run64.measure(table, VDD, "cal", n=8)


def test_missing_valid_pulse_is_an_error():
    table, _ = synth([("conv", *known_run(8, 9))])
    table["v(d_valid)"] = np.zeros_like(table["time"])
    with pytest.raises(lb.BenchError, match="no d_valid pulse"):
        run64.measure(table, VDD, "conv", n=8)


def test_transient_cut_short_is_an_error():
    table, _ = synth([("conv", *known_run(8, 10))])
    # cut in the last transfer's phi2, before its fall: no phi2 fall and no phi1 rise follow
    keep = table["time"] < 2 * P + 8 * P - 0.3e-6
    cut = {name: v[keep] for name, v in table.items()}
    with pytest.raises(lb.BenchError):
        run64.measure(cut, VDD, "conv", n=8)


def injection_table(steps, grounded=True, extra_pulses=0):
    """An injection run: three resets (rs in phi1), then held cycles, x moving by steps[k] in the
    phi2 of cycle 2 + k; the enables of lt_phases (one switch of each pair on in every phase)."""
    n_cycles = 3 + len(steps) + 1 + extra_pulses
    t = np.arange(0.0, n_cycles * P, 1e-9)
    phi1 = sum(pulse(t, c * P + 5e-9, c * P + 495e-9) for c in range(n_cycles))
    phi2 = sum(pulse(t, c * P + 505e-9, c * P + 990e-9) for c in range(n_cycles))
    rs = sum(pulse(t, c * P + 45e-9, c * P + 490e-9) for c in range(3))
    x = np.full_like(t, 0.002)
    level = 0.002
    for k, step in enumerate(steps):
        c = 2 + k
        level += step
        x[t >= c * P + 610e-9] = level
    vbe = np.zeros_like(t) if grounded else np.full_like(t, 0.7)
    return {"time": t, "v(vint)": 0.55 + x, "v(vcm)": np.full_like(t, 0.55), "v(phi1)": phi1, "v(phi2)": phi2,
            "v(xafe.rs)": rs, "v(vbe1)": vbe, "v(vbe2)": vbe, "v(xafe.t1)": phi1, "v(xafe.t2)": phi2,
            "v(xafe.v1)": phi1, "v(xafe.v0)": phi2, "v(xafe.a1)": np.full_like(t, VDD), "v(xafe.a2)": np.zeros_like(t)}


def test_injection_steps_read_from_the_resets_phi2():
    # the reset's phi2 (cycle 2) holds the reset switch's own charge in its reading; the held
    # cycles read from there, one phi2 to the next
    steps = [50e-6] + [66e-6 + 1e-6 * k for k in range(8)]
    pairs, patterns = run64.injection_steps(injection_table(steps), VDD, k=7)
    assert len(pairs) == 7 and set(patterns) == {("v1", "v0")}
    assert pairs[0][0] == pytest.approx(0.002 + 50e-6, abs=1e-12)
    assert [b - a for a, b in pairs] == pytest.approx(steps[1:8], abs=1e-12)


def test_injection_needs_grounded_bottom_plates_and_enough_transfers():
    with pytest.raises(lb.BenchError, match="v\\(vbe1\\) reached"):
        run64.injection_steps(injection_table([60e-6] * 9, grounded=False), VDD, k=7)
    with pytest.raises(lb.BenchError, match="readings after the last reset"):
        run64.injection_steps(injection_table([60e-6] * 4), VDD, k=7)
    table = injection_table([60e-6] * 9)
    table["v(xafe.a2)"] = table["v(xafe.a1)"]  # both of C_A's switches on
    with pytest.raises(lb.BenchError, match="xafe.a1 and xafe.a2 are both on"):
        run64.injection_steps(table, VDD, k=7)


# ---- the files the measurement reads: a missing or garbled vector fails

def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")


def test_read_table_reads_a_good_file(tmp_path):
    write(tmp_path / "t.txt", ["time", "v(a)"], [[0, 1], [1e-9, 2]])
    assert list(lb.read_table(tmp_path / "t.txt", ["time", "v(a)"])["v(a)"]) == [1, 2]


@pytest.mark.parametrize("header, rows, says", [
    (["time", "v(a)"], [[0, 1], [1e-9, "x1.2"]], "not a row of numbers"),
    (["time", "v(a)"], [[0, 1], [1e-9]], "not a row of numbers"),
    (["time", "v(a)"], [[0, 1], [1e-9, "nan"]], "finite"),
    (["time", "v(a)", "v(b)"], [[0, 1], [1e-9, 2]], "columns under"),
    (["time", "v(a)"], [], "no rows"),
])
def test_garbled_table_is_an_error(tmp_path, header, rows, says):
    write(tmp_path / "t.txt", header, rows)
    with pytest.raises(lb.BenchError, match=says):
        lb.read_table(tmp_path / "t.txt", ["time", "v(a)"])


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(lb.BenchError, match="was not written"):
        lb.read_table(tmp_path / "nokit.txt", ["time"])


def test_missing_vector_in_the_measurement_is_an_error():
    table, _ = synth([("conv", *known_run(8, 11))])
    del table["v(bs)"]
    with pytest.raises(KeyError):
        run64.measure(table, VDD, "conv", n=8)


def code_table(rises, words):
    """VALID and CODE: VALID high from each of rises on (to the next), CODE = words[k] from rise k
    on, and another word before the first."""
    t = np.arange(0.0, 20 * P, 1e-9)
    valid, code = np.zeros_like(t), np.full(t.shape, 0b0101010101, dtype=int)
    for k, (start, w) in enumerate(zip(rises, words)):
        stop = rises[k + 1] - 0.5 * P if k + 1 < len(rises) else t[-1] + 1
        valid += pulse(t, start, stop)
        code[t >= start] = w
    table = {"time": t, "v(valid)": valid}
    for i in range(run64.CODE_BITS):
        table[f"v(code{i})"] = VDD * ((code >> i) & 1).astype(float)
    return table


def test_code_is_read_at_valid_after_the_run():
    table = code_table([3.5 * P, 9.5 * P], [0b1011001110, 0b0110010001])
    assert run64.read_code(table, VDD, 0.0) == 0b1011001110
    assert run64.read_code(table, VDD, 5 * P) == 0b0110010001  # a rise before the run is not its CODE


def test_no_valid_after_the_run_is_an_error():
    table = code_table([3.5 * P], [0b1011001110])
    with pytest.raises(lb.BenchError, match="VALID did not rise"):
        run64.read_code(table, VDD, 5 * P)


# ---- mutants: copies of the measurement with a slip each (deliberate test bugs, applied
# ---- to a copy of run64's source in memory); each must give a wrong answer or an error.

MUTANTS = {
    "x after reset read at phi2's fall (swapped edge)":
        ('rises[0] - 1e-9', 'falls[0] - 1e-9'),
    "x after the run read at phi1's fall of the next cycle (swapped edge)":
        ('end = first_after(phi1_up, falls[-1], "phi1 rise")', 'end = first_after(phi1_up, falls[-1], "phi1 rise") + 0.49e-6'),
    "each bit read one cycle late":
        ('(rises + falls) / 2)]', '(rises + falls) / 2 + 1e-6)]'),
    "each bit read in phi1, before the decision":
        ('(rises + falls) / 2)]', 'rises - 0.5e-6 + 5e-9)]'),
    "the first transfer left out of the count":
        ('rises = phi2_up[(phi2_up > start) & (phi2_up < nxt)]', 'rises = phi2_up[(phi2_up > start) & (phi2_up < nxt)][1:]'),
    "the word read before the valid pulse":
        ('valid[0] + 100e-9', 'valid[0] - 100e-9'),
}


@pytest.mark.parametrize("name", list(MUTANTS))
def test_each_mutant_is_caught(name):
    old, new = MUTANTS[name]
    source = (ROOT / "benches" / "run64.py").read_text()
    assert source.count(old) == 1, f"the mutant's anchor is not in run64.py once: {old!r}"
    mutant = types.ModuleType("run64_mutant")
    mutant.__file__ = str(ROOT / "benches" / "run64_mutant.py")
    exec(compile(source.replace(old, new), mutant.__file__, "exec"), mutant.__dict__)
    bits, xs = known_run(8, 12)
    table, want = synth([("conv", bits, xs)])
    try:
        got = mutant.measure(table, VDD, "conv", n=8)
    except lb.BenchError:
        return
    with pytest.raises(AssertionError):
        check(got, want[0])
