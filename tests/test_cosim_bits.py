"""Bit order of the d_cosim wrapper of letherm_ctrl (rtl/letherm_cosim.sv).

vlnggen reorders a top module's ports, so the wrapper has one input vector and
one output vector, and d_cosim maps the first node of each list to the
vector's MSB. These tests hold the order in three places, and fail if a bit
moves in any of them:
  - the wrapper's source (din's mapping and dout's concatenation),
  - spice/letherm_logic.spice (the node lists of the bridges and d_cosim),
  - a run of spice/letherm_logic.spice in ngspice with the built library
    (make cosim: N = 64, WAIT = 4), whose outputs must read as a Python model
    of the sequence says, for a bit pattern whose counts have distinct bits.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "rtl" / "letherm_cosim.sv"
LOGIC = ROOT / "spice" / "letherm_logic.spice"
LIBRARY = ROOT / "build" / "cosim" / "letherm_cosim.so"
MODEL = ROOT / "build" / "cosim" / "letherm_cosim_model.spice"

# MSB first, as the d_cosim node lists run.
DIN = ["test_conv", "bs", "rst_n", "clk"]
DOUT = (["cal", "rst_int", "d_valid", "dc_valid", "hb"]
        + [f"d[{i}]" for i in range(10, -1, -1)] + [f"dc[{i}]" for i in range(10, -1, -1)])
PORTS = (["clk", "rst_n", "bs", "test_conv", "cal", "rst_int", "d_valid", "dc_valid", "hb"]
         + [f"d{i}" for i in range(11)] + [f"dc{i}" for i in range(11)])
N, WAIT = 64, 4


def _expand(vector):
    """d -> d[10]..d[0], dc likewise; one-bit names stay."""
    return [f"{vector}[{i}]" for i in range(10, -1, -1)] if vector in ("d", "dc") else [vector]


def test_wrapper_source_order():
    text = WRAPPER.read_text()
    widths = re.search(r"input\s+logic\s+\[(\d+):0\]\s+din\s*,\s*output\s+logic\s+\[(\d+):0\]\s+dout", text)
    assert widths, f"{WRAPPER}: no 'input logic [..:0] din, output logic [..:0] dout' ports"
    assert int(widths[1]) + 1 == len(DIN), f"din is {int(widths[1]) + 1} bits, not {len(DIN)}"
    assert int(widths[2]) + 1 == len(DOUT), f"dout is {int(widths[2]) + 1} bits, not {len(DOUT)}"
    found = {name: int(bit) for name, bit in re.findall(r"\.(\w+)\s*\(\s*din\[(\d+)\]\s*\)", text)}
    expected = {name: len(DIN) - 1 - k for k, name in enumerate(DIN)}
    assert found == expected, f"din mapping {found} is not {expected}"
    concat = re.search(r"assign\s+dout\s*=\s*\{([^}]*)\}\s*;", text)
    assert concat, f"{WRAPPER}: no 'assign dout = {{...}};'"
    order = [bit for name in concat[1].replace(" ", "").split(",") for bit in _expand(name)]
    assert order == DOUT, f"dout order {order} is not {DOUT}"
    # The comment at the top states the same order.
    assert "din[3:0]   = {test_conv, bs, rst_n, clk}" in text
    assert "dout[26:0] = {cal, rst_int, d_valid, dc_valid, hb, d[10:0], dc[10:0]}" in text


def _logic_lines():
    text = LOGIC.read_text()
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    joined = "\n".join(lines).replace("\n+", " ")
    return {line.split()[0].lower(): line for line in joined.splitlines()}


def _lists(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def test_logic_subckt_order():
    lines = _logic_lines()
    ports = lines[".subckt"].split()[2:]
    assert ports == PORTS, f"letherm_logic ports {ports} are not {PORTS}"
    analog_in, digital_in = _lists(lines["ain"])
    assert analog_in == DIN, f"adc_bridge inputs {analog_in} are not {DIN}"
    cosim_in, cosim_out = _lists(lines["alog"])
    assert cosim_in == digital_in, "d_cosim inputs are not the adc_bridge's outputs in order"
    bridge_in, analog_out = _lists(lines["aout"])
    assert bridge_in == cosim_out, "dac_bridge inputs are not d_cosim's outputs in order"
    names = [re.sub(r"^(d|dc)\[(\d+)\]$", r"\1\2", bit) for bit in DOUT]
    assert analog_out == names, f"dac_bridge outputs {analog_out} are not {names}"


def _expected(bits_cal, bits_conv):
    """Counts of a calibration and the first conversion, and hb, from the bits
    the logic samples on each fall (a Python model of letherm_ctrl's rules)."""
    dc = bits_cal.count(0)
    hb = bits_conv[0]
    d = bits_conv.count(0)
    return d, dc, hb


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_cosim_run_bits(tmp_path):
    if not LIBRARY.is_file() or not MODEL.is_file():
        pytest.fail(f"{LIBRARY} or {MODEL} is missing: run 'make cosim' first")
    vdd, period, t0 = 1.8, 1e-6, 0.5e-6
    # CLK rises at t0 + k*period and falls half a period later. rst_n is
    # released between a fall and a rise; the synchroniser takes two falls,
    # the third fall starts the wait, and calibration cycle 1 falls at fall
    # number WAIT + 3 after the release (letherm_ctrl's header).
    release = t0 + 0.7e-6                      # after the first fall (t0 + 0.5 us)
    first_fall = t0 + 1.5e-6                   # first fall after the release
    cal_fall = [first_fall + (WAIT + 2 + k) * period for k in range(N)]
    conv_fall = [cal_fall[-1] + (1 + k) * period for k in range(N)]
    # bits: calibration zeros on 37 cycles (0b0100101), first conversion bit 1
    # (hb = 1) and 22 zeros after it (0b0010110).
    bits_cal = [0] * 37 + [1] * (N - 37)
    bits_conv = [1] + [0] * 22 + [1] * (N - 23)
    d_exp, dc_exp, hb_exp = _expected(bits_cal, bits_conv)
    assert (d_exp, dc_exp, hb_exp) == (22, 37, 1)
    # bs changes 20 ns after each rise, and holds through the fall.
    points = ["0 0"]
    for fall, bit in zip(cal_fall + conv_fall, bits_cal + bits_conv):
        rise = fall - period / 2
        level = vdd * bit
        points.append(f"{rise + 20e-9:.9g} {points[-1].split()[1]}")
        points.append(f"{rise + 21e-9:.9g} {level:g}")
    t_last = conv_fall[-1] + 0.4e-6           # after the fall of the conversion's cycle N
    t_valid = conv_fall[-1] + 1.4e-6          # inside d_valid's pulse (next run's cycle 1)
    t_dcv = conv_fall[0] + 0.4e-6             # inside dc_valid's pulse
    t_cal = cal_fall[10] + 0.2e-6             # in the calibration run
    t_stop = t_valid + 0.1e-6
    outputs = PORTS[4:]
    deck = tmp_path / "bits.sp"
    table = tmp_path / "bits.txt"
    deck.write_text("\n".join([
        "* cosim bit order",
        f".param vdd={vdd}",
        f".include {LOGIC}",
        f"vclk clk 0 pulse(0 {vdd} {t0:g} 1n 1n {period / 2 - 1e-9:g} {period:g})",
        f"vrst rst_n 0 pwl(0 0 {release:g} 0 {release + 1e-9:g} {vdd})",
        "vtc test_conv 0 0",
        "vbs bs 0 pwl(" + " ".join(points) + ")",
        "xlog clk rst_n bs test_conv " + " ".join(outputs) + " letherm_logic",
        ".control",
        f"tran 10n {t_stop:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} " + " ".join(f"v({name})" for name in outputs),
        ".endc",
        ".end",
    ]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert not re.search(r"(?i)failed to load|cannot open|error", log), log[-2000:]
    header = table.read_text().splitlines()[0].split()
    import numpy as np
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    col = {name.lower(): data[:, k] for k, name in enumerate(header)}

    def level(name, when):
        return int(np.interp(when, col["time"], col[f"v({name})"]) > vdd / 2)

    def word(prefix, when):
        return sum(level(f"{prefix}{i}", when) << i for i in range(11))

    # In the calibration run: cal high, rst_int low, no pulses.
    assert (level("cal", t_cal), level("rst_int", t_cal)) == (1, 0)
    # Cycle 1 of the first conversion: dc and hb arrive with dc_valid.
    assert level("dc_valid", t_dcv) == 1
    assert (word("dc", t_dcv), level("hb", t_dcv)) == (dc_exp, hb_exp)
    assert (level("cal", t_dcv), level("rst_int", t_dcv), level("d_valid", t_dcv)) == (0, 0, 0)
    # Cycle N of the first conversion: rst_int high for the next reset, d not yet published.
    assert (level("rst_int", t_last), level("d_valid", t_last), word("d", t_last)) == (1, 0, 0)
    # Cycle 1 of the next run: d with d_valid; rst_int low again; dc and hb held.
    assert (level("d_valid", t_valid), level("dc_valid", t_valid)) == (1, 0)
    assert word("d", t_valid) == d_exp
    assert word("dc", t_valid) == dc_exp
    assert (level("cal", t_valid), level("rst_int", t_valid), level("hb", t_valid)) == (0, 0, 1)
