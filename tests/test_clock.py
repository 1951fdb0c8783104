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
