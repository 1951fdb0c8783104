"""Bit order of the d_cosim wrapper of letherm_ctrl (rtl/letherm_cosim.sv).

vlnggen reorders a top module's ports, so the wrapper has one input vector and
one output vector, and d_cosim maps the first node of each list to the
vector's MSB. These tests hold the order in three places, and fail if a bit
moves in any of them:
  - the wrapper's source (din's mapping and dout's concatenation),
  - spice/letherm_logic.spice (the node lists of the bridges and d_cosim),
  - runs of spice/letherm_logic.spice in ngspice with the built library
    (make cosim: N = 64, WAIT = 4), whose outputs must read as a Python model
    of the sequence says, for bit patterns whose counts have distinct bits:
    one run from a calibration (D, D_c, hb, then CODE and VALID with a trim
    that puts CODE at 0b1011001110), one in test mode (dc and hb show
    dc_load = 0b0110101 and hb_load = 1; a negative trim with fraction bits),
    each CODE against model.calibration's arithmetic with the conversion's
    own bs_N+1. The wrapper carries 7-bit counts and dc_load, and a 16-bit
    TRIM16 (its header says why).
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import calibration as cal  # noqa: E402

WRAPPER = ROOT / "rtl" / "letherm_cosim.sv"
LOGIC = ROOT / "spice" / "letherm_logic.spice"
LIBRARY = ROOT / "build" / "cosim" / "letherm_cosim.so"
MODEL = ROOT / "build" / "cosim" / "letherm_cosim_model.spice"

# MSB first, as the d_cosim node lists run.
WIDTH = {"trim": 16, "dc_load": 7, "d": 7, "dc": 7, "code": 10}  # the wrapper carries 7-bit counts


def _bits(name):
    """A vector's bits from its MSB down (name[w-1] .. name[0]); one-bit names stay."""
    return [f"{name}[{i}]" for i in range(WIDTH[name] - 1, -1, -1)] if name in WIDTH else [name]


DIN = ["hb_load"] + _bits("dc_load") + _bits("trim") + ["test_conv", "bs", "rst_n", "clk"]
DOUT = (["valid"] + _bits("code") + ["cal", "rst_int", "d_valid", "dc_valid", "hb"]
        + _bits("d") + _bits("dc"))
PORTS = (["clk", "rst_n", "bs", "test_conv"] + [f"trim{i}" for i in range(16)]
         + [f"dc_load{i}" for i in range(7)] + ["hb_load", "cal", "rst_int", "d_valid", "dc_valid", "hb"]
         + [f"d{i}" for i in range(7)] + [f"dc{i}" for i in range(7)]
         + [f"code{i}" for i in range(10)] + ["valid"])
INPUTS = 28  # PORTS[:INPUTS] are the logic's inputs
N, WAIT = 64, 4


def _node(bit):
    """d[10] -> d10: the subcircuit's node for a bit."""
    return re.sub(r"^(\w+)\[(\d+)\]$", r"\1\2", bit)


def _part_bits(part):
    """The bits of one part of a concatenation, MSB first: name, or name[hi:lo]."""
    sliced = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", part)
    if sliced:
        return [f"{sliced[1]}[{i}]" for i in range(int(sliced[2]), int(sliced[3]) - 1, -1)]
    return _bits(part)


def test_wrapper_source_order():
    text = WRAPPER.read_text()
    widths = re.search(r"input\s+logic\s+\[(\d+):0\]\s+din\s*,\s*output\s+logic\s+\[(\d+):0\]\s+dout", text)
    assert widths, f"{WRAPPER}: no 'input logic [..:0] din, output logic [..:0] dout' ports"
    assert int(widths[1]) + 1 == len(DIN), f"din is {int(widths[1]) + 1} bits, not {len(DIN)}"
    assert int(widths[2]) + 1 == len(DOUT), f"dout is {int(widths[2]) + 1} bits, not {len(DOUT)}"
    found = {}
    for name, hi, lo in re.findall(r"\.(\w+)\s*\(\s*(?:\{4'b0000,\s*)?din\[(\d+)(?::(\d+))?\]\s*\}?\s*\)", text):
        hi, lo = int(hi), int(lo) if lo else int(hi)
        bits = _bits(name) if lo != hi else [name]
        assert len(bits) == hi - lo + 1, f".{name}(din[{hi}:{lo}]) is {hi - lo + 1} bits, not {len(bits)}"
        for k, bit in enumerate(bits):
            found[bit] = hi - k
    expected = {name: len(DIN) - 1 - k for k, name in enumerate(DIN)}
    assert found == expected, f"din mapping {found} is not {expected}"
    concat = re.search(r"assign\s+dout\s*=\s*\{([^}]*)\}\s*;", text)
    assert concat, f"{WRAPPER}: no 'assign dout = {{...}};'"
    order = [bit for part in concat[1].replace(" ", "").split(",") for bit in _part_bits(part)]
    assert order == DOUT, f"dout order {order} is not {DOUT}"
    # The comment at the top states the same order.
    assert "din[27:0]  = {hb_load, dc_load[6:0], trim[15:0], test_conv, bs, rst_n, clk}" in text
    # dc_load's four upper bits are tied to 0 (7-bit counts)
    assert ".dc_load  ({4'b0000, din[26:20]})" in text
    assert "dout[29:0] = {valid, code[9:0], cal, rst_int, d_valid, dc_valid, hb, d[6:0], dc[6:0]}" in text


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
    assert analog_in == [_node(bit) for bit in DIN], f"adc_bridge inputs {analog_in} are not {DIN}"
    cosim_in, cosim_out = _lists(lines["alog"])
    assert cosim_in == digital_in, "d_cosim inputs are not the adc_bridge's outputs in order"
    bridge_in, analog_out = _lists(lines["aout"])
    assert bridge_in == cosim_out, "dac_bridge inputs are not d_cosim's outputs in order"
    names = [_node(bit) for bit in DOUT]
    assert analog_out == names, f"dac_bridge outputs {analog_out} are not {names}"


def _expected(bits_cal, bits_conv):
    """Counts of a calibration and the first conversion, and hb, from the bits
    the logic samples on each fall (a Python model of letherm_ctrl's rules)."""
    dc = bits_cal.count(0)
    hb = bits_conv[0]
    d = bits_conv.count(0)
    return d, dc, hb


def _pwl(edges, bits, vdd, period):
    """bs as a PWL: each bit set 20 ns after the rise before its fall, held through the fall."""
    points = ["0 0"]
    for fall, bit in zip(edges, bits):
        rise = fall - period / 2
        points.append(f"{rise + 20e-9:.9g} {points[-1].split()[1]}")
        points.append(f"{rise + 21e-9:.9g} {vdd * bit:g}")
    return "pwl(" + " ".join(points) + ")"


def _run(tmp_path, name, test_conv, trim, dc_load, hb_load, bs_pwl, t_stop, vdd, period, t0, release):
    """One ngspice run of letherm_logic; the outputs' table as {name: column}."""
    outputs = PORTS[INPUTS:]
    # TRIM16 in two's complement (Python's >> keeps the sign), dc_load unsigned, LSB first.
    ties = ([f"vtrim{i} trim{i} 0 {vdd * ((trim >> i) & 1):g}" for i in range(16)]
            + [f"vdcl{i} dc_load{i} 0 {vdd * ((dc_load >> i) & 1):g}" for i in range(7)])
    deck = tmp_path / f"{name}.sp"
    table = tmp_path / f"{name}.txt"
    deck.write_text("\n".join([
        "* cosim bit order",
        f".param vdd={vdd}",
        f".include {LOGIC}",
        f"vclk clk 0 pulse(0 {vdd} {t0:g} 1n 1n {period / 2 - 1e-9:g} {period:g})",
        f"vrst rst_n 0 pwl(0 0 {release:g} 0 {release + 1e-9:g} {vdd})",
        f"vtc test_conv 0 {vdd if test_conv else 0}",
        f"vhbl hb_load 0 {vdd if hb_load else 0}",
        *ties,
        f"vbs bs 0 {bs_pwl}",
        "xlog " + " ".join(PORTS) + " letherm_logic",
        ".control",
        f"tran 10n {t_stop:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} " + " ".join(f"v({o})" for o in outputs),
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
    col = {h.lower(): data[:, k] for k, h in enumerate(header)}

    def level(node, when):
        return int(np.interp(when, col["time"], col[f"v({node})"]) > vdd / 2)

    def word_at(prefix, when, width=7):
        return sum(level(f"{prefix}{i}", when) << i for i in range(width))

    return level, word_at


def _code(d, hb_d, d_c, hb, trim16):
    """CODE of D1 = d with its own bs_N+1 hb_d after a calibration (D_c, hb), by the model's
    arithmetic (letherm_cal takes a D_c above N as N)."""
    return cal.code(d, hb_d, cal.correction16(min(d_c, N), hb, d, N), trim16, N)


LATENCY = 3 * 6 + 9  # D1's CODE: 3L + 9 falls after D1's last fall, L = 6 at N = 64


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
    # (hb = 1) and 22 zeros after it (0b0010110); bit 1 of the run after it, D1's
    # own bs_N+1, is 0 (the bs PWL holds its last bit).
    bits_cal = [0] * 37 + [1] * (N - 37)
    bits_conv = [1] + [0] * 22 + [1] * (N - 23)
    d_exp, dc_exp, hb_exp = _expected(bits_cal, bits_conv)
    assert (d_exp, dc_exp, hb_exp) == (22, 37, 1)
    hb_d1 = 0
    # The trim that puts D1's CODE at 0b1011001110 (its bits reversed read otherwise): whole
    # codes of TRIM16 move CODE code for code inside 0 ... 1023, and 7/16 more puts the sum
    # where D1's own half step decides the rounding (hb = 1 would give one code more).
    code_exp = 0b1011001110
    trim = 16 * (code_exp - _code(d_exp, hb_d1, dc_exp, hb_exp, 0)) + 7
    assert _code(d_exp, hb_d1, dc_exp, hb_exp, trim) == code_exp
    assert _code(d_exp, 1 - hb_d1, dc_exp, hb_exp, trim) == code_exp + 1
    t_last = conv_fall[-1] + 0.4e-6           # after the fall of the conversion's cycle N
    t_valid = conv_fall[-1] + 1.4e-6          # inside d_valid's pulse (next run's cycle 1)
    t_dcv = conv_fall[0] + 0.4e-6             # inside dc_valid's pulse
    t_cal = cal_fall[10] + 0.2e-6             # in the calibration run
    t_code = conv_fall[-1] + LATENCY * period + 0.4e-6   # after D1's CODE is published
    t_before = t_code - period                # the fall before it
    level, word = _run(tmp_path, "cal", False, trim, 0, 0,
                       _pwl(cal_fall + conv_fall + [conv_fall[-1] + period], bits_cal + bits_conv + [hb_d1],
                            vdd, period),
                       t_code + 0.1e-6, vdd, period, t0, release)

    # In the calibration run: cal high, rst_int low, no pulses, VALID low.
    assert (level("cal", t_cal), level("rst_int", t_cal), level("valid", t_cal)) == (1, 0, 0)
    # Cycle 1 of the first conversion: dc and hb arrive with dc_valid.
    assert level("dc_valid", t_dcv) == 1
    assert (word("dc", t_dcv), level("hb", t_dcv)) == (dc_exp, hb_exp)
    assert (level("cal", t_dcv), level("rst_int", t_dcv), level("d_valid", t_dcv)) == (0, 0, 0)
    # Cycle N of the first conversion: rst_int high for the next reset, d not yet published.
    assert (level("rst_int", t_last), level("d_valid", t_last), word("d", t_last)) == (1, 0, 0)
    # Cycle 1 of the next run: d with d_valid; rst_int low again; dc and hb held; no CODE yet.
    assert (level("d_valid", t_valid), level("dc_valid", t_valid)) == (1, 0)
    assert word("d", t_valid) == d_exp
    assert word("dc", t_valid) == dc_exp
    assert (level("cal", t_valid), level("rst_int", t_valid), level("hb", t_valid)) == (0, 0, 1)
    assert (level("valid", t_before), word("code", t_before, 10)) == (0, 0)
    # D1's CODE with VALID, 3L + 9 falls after D1's run.
    assert (level("valid", t_code), word("code", t_code, 10)) == (1, code_exp)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_cosim_run_test_mode_bits(tmp_path):
    if not LIBRARY.is_file() or not MODEL.is_file():
        pytest.fail(f"{LIBRARY} or {MODEL} is missing: run 'make cosim' first")
    vdd, period, t0 = 1.8, 1e-6, 0.5e-6
    # Test mode: the first run is a conversion whose cycle 1 falls at fall
    # number 4 after the release (two in the synchroniser, one to start).
    release = t0 + 0.7e-6
    first_fall = t0 + 1.5e-6
    conv_fall = [first_fall + (3 + k) * period for k in range(N)]
    bits_conv = [1] + [0] * 22 + [1] * (N - 23)   # D1's own bs_N+1: the last bit, held (1)
    dc_load, hb_load, trim = 0b0110101, 1, -325   # 53: dc shows it (7 bits); -20.3125 codes
    code_exp = _code(22, 1, dc_load, hb_load, trim)
    assert 0 < code_exp < 1023 and _code(22, 0, dc_load, hb_load, trim) == code_exp - 1  # D1's hb counts
    t_load = conv_fall[5]                     # dc, hb show the loads from the start
    t_code = conv_fall[-1] + LATENCY * period + 0.4e-6
    level, word = _run(tmp_path, "test", True, trim, dc_load, hb_load, _pwl(conv_fall, bits_conv, vdd, period),
                       t_code + 0.1e-6, vdd, period, t0, release)
    assert (word("dc", t_load), level("hb", t_load), level("cal", t_load)) == (dc_load, hb_load, 0)
    assert (level("valid", t_code - period), level("valid", t_code)) == (0, 1)
    assert word("d", t_code) == 22
    assert word("code", t_code, 10) == code_exp
