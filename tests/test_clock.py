"""benches/clock.py, the clock pin's one source: its instants, its pulse and PWL forms (the same
waveform), the settings from signoff's environment, bad input as clear errors, and the decks and
benches that must take their clock from it."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import clock  # noqa: E402


def pulse_wave(clk, t):
    """ngspice's pulse(v1=1, v2=0, td, tr, tf, pw, per), evaluated."""
    td, tr, pw, per = clk.high, clk.tedge, (1 - clk.duty) * clk.period - clk.tedge, clk.period
    u = np.where(t < td, -1.0, (t - td) % per)
    return np.select([u < 0, u < tr, u < tr + pw, u < tr + pw + tr], [1.0, 1 - u / tr, 0.0, (u - tr - pw) / tr], 1.0)


@pytest.mark.parametrize("freq,duty,tedge", [(1e6, 0.5, 20e-9), (1.05e6, 0.45, 100e-9), (0.95e6, 0.55, 10e-9)])
def test_pwl_is_the_pulse(freq, duty, tedge):
    clk = clock.Clock(freq=freq, duty=duty, tedge=tedge, rclk=5e3)
    t_stop = 6.3 * clk.period
    pts = np.array(clk.pwl_points(t_stop, 2e-9))
    t = np.linspace(0, t_stop, 20001)
    assert np.max(np.abs(np.interp(t, pts[:, 0], pts[:, 1]) - pulse_wave(clk, t))) < 1e-9
    # within each edge the points are at most edge_step apart
    edges = np.diff(pts[:, 1]) != 0
    assert np.all(np.diff(pts[:, 0])[edges] <= 2e-9 * (1 + 1e-9))
    assert np.all(np.diff(pts[:, 0]) > 0)


def test_instants_are_the_50_percent_crossings():
    clk = clock.Clock(freq=1.05e6, duty=0.45, tedge=100e-9)
    t = np.linspace(0, 5 * clk.period, 400001)
    v = pulse_wave(clk, t)
    rises = t[1:][(v[1:] >= 0.5) & (v[:-1] < 0.5)]
    falls = t[1:][(v[1:] < 0.5) & (v[:-1] >= 0.5)]
    assert np.allclose(rises[:3], [clk.rise(k) for k in (1, 2, 3)], atol=2e-11)
    assert np.allclose(falls[:3], [clk.fall(k) for k in (0, 1, 2)], atol=2e-11)
    assert np.allclose(np.mean(falls[1:4] - rises[:3]), clk.high, atol=2e-11)


def test_nominal_clock_is_the_benches_old_one():
    # conv64's deck had pulse({vdd} 0 0.5u 20n 20n 480n 1u) through 1 kOhm
    assert clock.Clock().pulse(1.8) == "vclk clks 0 pulse(1.8 0 5e-07 2e-08 2e-08 4.8e-07 1e-06)\nrclk clks clk_in 1000"


def test_from_env_reads_signoffs_at_values():
    clk = clock.from_env({"SIGNOFF_RCLK": "3.3k", "SIGNOFF_TEDGE": "80n", "SIGNOFF_DUTY": "0.45", "SIGNOFF_FREQ": "1.05meg"})
    assert (clk.rclk, clk.tedge, clk.duty, clk.freq) == pytest.approx((3.3e3, 80e-9, 0.45, 1.05e6))
    assert clock.from_env({}) == clock.Clock()


@pytest.mark.parametrize("env,what", [({"SIGNOFF_TEDGE": "fast"}, "SIGNOFF_TEDGE"), ({"SIGNOFF_DUTY": "1.5"}, "duty"),
                                      ({"SIGNOFF_TEDGE": "600n"}, "tedge"), ({"SIGNOFF_RCLK": "-1k"}, "rclk")])
def test_bad_clock_is_an_error_naming_it(env, what):
    with pytest.raises(ValueError, match=what):
        clock.from_env(env)


def test_solver_options_and_sources():
    clk = clock.Clock(tedge=80e-9)
    assert clock.REFERENCE.options() == "option reltol=1e-05" and clock.REFERENCE.tmax == 1e-9
    assert clock.TODAY.options() == "" and clock.TODAY.source(clk, 1.8, 3e-6).startswith("vclk clks 0 pulse(")
    assert clock.Solver(edge_step=2e-9).source(clk, 1.8, 3e-6).startswith("vclk clks 0 pwl(")
    with pytest.raises(ValueError, match="edge_step"):
        clk.pwl_points(3e-6, 0)


def test_decks_take_the_clock_in_clock_pys_form():
    sweep = (ROOT / "benches" / "clk_sweep.sp").read_text()
    assert clock.DECK_PARAMS in sweep
    assert clock.DECK_SOURCE in sweep
    kick = (ROOT / "benches" / "vcms_kick.sp").read_text()
    assert clock.DECK_PARAMS in kick and "rclk clks clk_in {rclk}" in kick
    for text in (sweep, kick):
        assert not re.search(r"(?m)^vclk .*\b1u\b", text), "a deck's clock with a fixed period"


def test_run64_takes_its_clock_from_clock_py():
    import run64
    assert "{clock}" in run64.DECK and "vclk" not in run64.DECK
    assert re.search(r"(?m)^xlog clk_in ", run64.DECK), "the logic must be clocked from the pin clk_in"
    assert run64.SOLVER is clock.CHOSEN


# ---- clk_bits' reading of its tables (design review BR7) ----

import lt_bench as lb  # noqa: E402
import clk_bits  # noqa: E402

VDD = 1.8


def synth_clk_bits(clk, bits, swap_in=None, late_in=None, logic_off=0):
    """A table as clk_bits' deck writes it: cycle 0 is the start's phi1, cycles 1 and 2 the wait's
    resets, the calibration run cycles 3..6, the conversion 7..10, the reset of cycle 11 ends it;
    bit k (bits[k - 1]) is decided 20 ns after phi1's rise of cycle k and held until the next decision.
    swap_in: a cycle whose StrongARM swaps its outputs 200 ns into phi1; late_in: a cycle whose bs
    moves 300 ns into phi1 and back 50 ns later; logic_off: added to the logic's conversion count."""
    n = len(bits) + 1
    t = np.arange(0.0, clk.fall(n) + 0.3 * clk.period, 1e-9)
    high = lambda a, b: VDD * ((t >= a) & (t < b))
    table = {"time": t, "v(clks)": np.zeros_like(t), "v(clk_in)": np.zeros_like(t)}
    table["v(phi1)"] = high(0, clk.fall(0)) + sum(high(clk.rise(k) + 5e-9, clk.fall(k)) for k in range(1, n + 1))
    table["v(phi2)"] = sum(high(clk.fall(k) + 5e-9, clk.rise(k + 1) - 5e-9) for k in range(0, n + 1))
    bs, oa, ob = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for k, bit in enumerate(bits, start=1):
        bs += bit * high(clk.rise(k) + 20e-9, clk.rise(k + 1) + 20e-9 if k < len(bits) else np.inf)
        lo, hi = clk.rise(k) + 10e-9, clk.fall(k)
        oa += (1 - bit) * high(lo, hi)
        ob += bit * high(lo, hi)
    if swap_in is not None:
        mid = clk.rise(swap_in) + 200e-9
        cut = (t >= mid) & (t < clk.fall(swap_in))
        oa[cut], ob[cut] = ob[cut].copy(), oa[cut].copy()
    if late_in is not None:
        a = clk.rise(late_in) + 300e-9
        cut = (t >= a) & (t < a + 50e-9)
        bs[cut] = VDD - bs[cut]
    table["v(bs)"], table["v(xcmp.oa)"], table["v(xcmp.ob)"] = bs, oa, ob
    table["v(inn)"] = np.full_like(t, 0.58)
    table["v(rs)"] = sum(high(clk.rise(k) + 40e-9, clk.fall(k)) for k in (1, 2, 3, 7, 11))
    table["v(cal)"] = high(clk.fall(2) + 5e-9, clk.fall(6) + 5e-9)
    table["v(rst_int)"] = np.zeros_like(t)
    zeros_cal = sum(1 - b for b in bits[2:6])
    zeros_conv = sum(1 - b for b in bits[6:10]) + logic_off
    table["v(dc_valid)"] = high(clk.fall(7) + 5e-9, clk.fall(8) + 5e-9)
    table["v(d_valid)"] = high(clk.fall(11) + 5e-9, np.inf)
    for i in range(clk_bits.COUNT_BITS):
        table[f"v(dc{i})"] = VDD * ((zeros_cal >> i) & 1) * (t >= clk.fall(7) + 5e-9)
        table[f"v(d{i})"] = VDD * ((zeros_conv >> i) & 1) * (t >= clk.fall(11) + 5e-9)
    return table


BITS = [1, 0, 1, 1, 0, 0, 1, 0, 0, 0]  # cycles 1..10: the wait 1 0, calibration 1 1 0 0 (2 zeros), conversion 1 0 0 0 (3)


def test_clk_bits_reads_a_clean_run():
    clk = clock.Clock(freq=1.05e6, duty=0.45, tedge=100e-9)
    table = synth_clk_bits(clk, BITS)
    assert clk_bits.cycle_bits(table, VDD, clk, cycles=len(BITS) + 1) == BITS
    assert clk_bits.latch_flips(table, VDD) == []
    assert clk_bits.run_counts(table, VDD) == [(True, 2, 2), (False, 3, 3)]


def test_clk_bits_finds_a_swap_a_late_move_and_a_miscount():
    clk = clock.Clock(freq=0.95e6, duty=0.55, tedge=10e-9)
    flips = clk_bits.latch_flips(synth_clk_bits(clk, BITS, swap_in=4, late_in=8), VDD)
    assert [(round((rise - clk.rise(k)) * 1e9), swaps, len(late)) for (rise, swaps, late), k in zip(flips, (4, 8))] == [(5, 1, 0), (5, 0, 2)]
    assert clk_bits.run_counts(synth_clk_bits(clk, BITS, logic_off=1), VDD) == [(True, 2, 2), (False, 4, 3)]


def test_clk_bits_refuses_a_garbled_or_short_table(tmp_path):
    clk = clock.Clock()
    table = synth_clk_bits(clk, BITS)
    path = tmp_path / "clk_bits_chosen.txt"
    names = clk_bits.NAMES
    rows = np.column_stack([table[n] for n in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows[:50]) + "\n"
    path.write_text(text.replace("\n", "\n0.1 garbled\n", 20)[: len(text) // 2])
    with pytest.raises(lb.BenchError):
        lb.read_table(path, names)
    path.write_text(" ".join(names[:-1]) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row[:-1]) for row in rows[:50]))
    with pytest.raises(lb.BenchError, match=re.escape(names[-1])):
        lb.read_table(path, names)
    short = {name: values[: len(values) // 2] for name, values in table.items()}
    with pytest.raises(lb.BenchError, match="before cycle"):
        clk_bits.cycle_bits(short, VDD, clk, cycles=len(BITS) + 1)
    with pytest.raises(lb.BenchError, match="phi1 rises"):
        clk_bits.latch_flips({**table, "v(phi1)": np.zeros_like(table["time"])}, VDD)
    three = dict(table)
    three["v(phi2)"] = table["v(phi2)"] * ~((table["time"] > clk.fall(8)) & (table["time"] < clk.rise(9)))
    with pytest.raises(lb.BenchError, match="phi2 pulses"):
        clk_bits.run_counts(three, VDD)
    with pytest.raises(lb.BenchError, match="rusage"):
        clk_bits.cpu_seconds("No. of Data Rows : 12\n")


def is_end(value, ends):
    return any(value == pytest.approx(end, rel=1e-9) for end in ends)


def test_rows_take_the_clock_ranges_ends():
    """The rows at the duty's ends (design review BR4) and clk_bits' rows (BR7) sit at the ends of
    benches/clock.py's ranges, so that the datasheet's range and the rows agree."""
    import tomllib
    rows = tomllib.loads((ROOT / "signoff" / "letherm.toml").read_text())["spec"]
    dutied = [row for row in rows if "duty" in row.get("at", {})]
    assert {row["name"] for row in dutied} >= {"clk_bits_differ", "clk_bits_differ_fast", "clk_runs_duty", "clk_phase_duty", "vcms_residue_duty"}
    for row in dutied:
        at = row["at"]
        assert all(is_end(float(d), clock.DUTY_RANGE) for d in at["duty"]), row["name"]
        assert [clock.spice_number(f) for f in at["freq"]] == pytest.approx([clock.FREQ_RANGE[1]]), row["name"]
        for key, ends in (("rclk", clock.RCLK_RANGE), ("tedge", clock.TEDGE_RANGE)):
            assert all(is_end(clock.spice_number(v), ends) for v in at.get(key, [])), row["name"]
    bits = [row for row in rows if row["figure"].startswith("clk_bits.")]
    for key, ends in (("rclk", clock.RCLK_RANGE), ("tedge", clock.TEDGE_RANGE)):
        got = sorted({round(clock.spice_number(row["at"][key][0]) / ends[1], 9) for row in bits})
        assert got == pytest.approx([ends[0] / ends[1], 1.0]), key
    # the weak-buffer fault's row keeps one clock point: its points are the three kicks alone
    residue = [row for row in rows if row["name"] == "vcms_residue"]
    assert len(residue) == 1 and residue[0].get("at", {}) == {"kick": [1, 2, 3]}, "the weak-buffer fault's row keeps one clock point"


def test_clk_bits_fails_on_a_garbled_table_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    """The whole bench on a run that wrote a garbled table: an error and exit 2, never a figure."""
    env = {"VDD": VDD, "DIR": tmp_path, "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    monkeypatch.setattr(clk_bits.lb, "settings", lambda: env)
    monkeypatch.setattr(clk_bits, "logic_library", lambda: "* logic")
    monkeypatch.delenv("SIGNOFF_DUTY", raising=False)

    def fake_ngspice(deck, log):
        table = Path(deck).with_suffix(".txt")
        table.write_text(" ".join(clk_bits.NAMES) + "\n0 " + "1.8 " * (len(clk_bits.NAMES) - 2) + "\n1e-9 nan garbled\n")
        Path(log).write_text("Total analysis time (seconds) = 1.0\n")
        return Path(log).read_text()

    monkeypatch.setattr(clk_bits.lb, "ngspice", fake_ngspice)
    with pytest.raises(SystemExit) as stop:
        clk_bits.main()
    assert stop.value.code == 2
    out = capsys.readouterr()
    assert "clk_bits: error:" in out.err and " = " not in out.out
